* tb_write_sweep: write delay and energy per write of the whole slice, full and half drive, at any supply
* figures: t_slice_full t_slice_half e_slice_full e_slice_half
* dut: slice
* What `make compare` holds the behavioural model against (extracted slice, 3.0-3.6 V).
* The drive is set the way the chip sets it, through the detector's strobe: one strobe
* (blocks/detector/strobe.spice, as in tb_write_decided; the die's trim code wired on trim0..5)
* runs at vdec, then vcc ramps to the supply under test (28-38 ns) and the latch keeps its
* decision: vdec = 3.0 V latches full drive (3.0 V never halves: spec rows trip_v,
* mc_half_at_3v0), vdec = 4.2 V latches half drive (above the trim range's top trip).  The decision is read just before the
* write; a wrong one fails the point (a FAIL line, nudrel/sim/runner.py), never a silent mix
* of modes.  Both figures assume the write: the point fails too if the written cell's q and qb
* have not swapped by the cycle end, the half-selected cell flipped, or the time does not measure.
* Write cycle as in blocks/column/tb_energy.spice: precharge off 0.3 ns before the
* wordline/select/we pulse of width tw, back on 0.3 ns after it; worst data (cell q=1,
* din=0).  t = v(we) 50 % -> q = qb of the accessed cell; E = vcc x charge out of Vvcc
* from 0.4 ns before the pulse over tcyc = 10 ns (write + precharge restore), detector
* included (latched, vcon high: its idle current is < 1 nA, spec row det_idle_i).
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option trtol=1 klu
* solver and step as blocks/slice/tb_write_decided.spice
.include @REPO@/blocks/detector/strobe.spice
.param vcc=3.3 vdec=3.0
.param t0=45n tw=1.5n tr=100p tcyc=10n
Vvcc vcc 0 pwl(0 {vdec} 28n {vdec} 38n {vcc})
Vvss vss 0 0
Vcon vcon 0 pwl(0 {vdec} 5n {vdec} {5n+tvr} 0 {5n+tvr+tstrobe} 0 {5n+2*tvr+tstrobe} {vdec} 28n {vdec} 38n {vcc})
@TRIM@
Vpcb pcb 0 pulse(0 {vcc} {t0-0.3n} {tr} {tr} {tw+0.5n} 10u)
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel1 sel1 0 0
Vwe  we  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vdin din 0 0
xs vcc vss pcb wl sel0 sel1 din we vcon trim0 trim1 trim2 trim3 trim4 trim5 bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
* t0 as a node voltage (1 V = 1 s): .control places its windows from it
Vt0 pt0 0 {t0}
.ic v(xs.xcol.xcell0.q)={vdec} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)={vdec}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)={vdec}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)={vdec}
.control
foreach vcc @VCCS@
  foreach fl 1 0
    alterparam vcc=$vcc
    if $fl = 1
      alterparam vdec=3.0
    else
      alterparam vdec=4.2
    end
    reset
    tran 2p 55.5n 0 0.1n
    let vh = $vcc/2
    let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
    let tdet = v(pt0)[0] - 1n
    let ta = v(pt0)[0] - 0.4n
    let tb = ta + 10n
    meas tran dv find v(detout) at=tdet
    meas tran qv integ i(Vvcc) from=ta to=tb
    meas tran qend find v(xs.xcol.xcell0.q) at=tb
    meas tran qbend find v(xs.xcol.xcell0.qb) at=tb
    meas tran qhs find v(xs.xcol.xcell1.q) at=tb
    let e = -qv * $vcc
    let full = dv gt vh
    let ok = 1
    if full ne $fl
      echo "FAIL $vcc drive not latched as forced: detout $&dv V before the write (full=$fl)" >> @OUT@
      let ok = 0
    end
    if qend > vh or qbend < vh
      echo "FAIL $vcc write failed within the pulse: the written cell holds q $&qend V, qb $&qbend V at the cycle end (full=$fl)" >> @OUT@
      let ok = 0
    end
    if qhs < vh
      echo "FAIL $vcc half-selected cell (column 1) lost its data: q $&qhs V at the cycle end (full=$fl)" >> @OUT@
      let ok = 0
    end
    if ok > 0
      let tw = -1
      meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
      if tw < 0
        echo "FAIL $vcc write time did not measure: no q = qb crossing after we rose (full=$fl)" >> @OUT@
      else
        if $fl = 1
          echo "t_slice_full $vcc $&tw" >> @OUT@
          echo "e_slice_full $vcc $&e" >> @OUT@
        else
          echo "t_slice_half $vcc $&tw" >> @OUT@
          echo "e_slice_half $vcc $&e" >> @OUT@
        end
      end
    end
  end
end
quit
.endc
.end
