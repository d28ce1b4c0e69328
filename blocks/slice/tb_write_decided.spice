* tb_write_decided: the write as it really happens - detector strobe, latched decision, write
* figures: write_time drive_full
* dut: slice
* The slice = column + detector; the detector's detout drives the driver's full input.
* One strobe per access (blocks/detector/strobe.spice, as tb_trip_strobed): vcon low from 5 ns
* for tstrobe (sense, latch transparent), then high (decision latched, sense path off).  The
* die's trim code is wired on trim0..5 (TRIM placeholder: tb_trim's code at this corner).
* The write follows at t0 = 5 ns + tstrobe + 2 tvr + tdec (the contract's earliest write edge)
* with the worst data pattern of tb_write_time: the
* accessed cell (column 0) holds q=1, din=0 writes q=0; precharge is on (pcb low) until
* 0.2 ns before the write and comes back 0.3 ns after it.
* write_time = v(we) 50 % rising (driver input) -> q = qb of the accessed cell (as in
* blocks/column/tb_write_time.spice), with whichever drive the latched detector gives.
* drive_full = 1 if detout (read just before the write) is high (full drive), else 0.
* write_time assumes the write: the point fails (a FAIL line, nudrel/sim/runner.py) if q and qb
* have not swapped by the end of the run (36 ns, some 4 ns after the pulse) or the crossing does
* not measure.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option trtol=1 klu
.include @REPO@/blocks/detector/strobe.spice
.param vcc=3.3
.param t0={5n+tstrobe+2*tvr+tdec} tw=4n tr=100p tpre=0.2n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vcon vcon 0 pwl(0 {vcc} 5n {vcc} {5n+tvr} 0 {5n+tvr+tstrobe} 0 {5n+2*tvr+tstrobe} {vcc})
@TRIM@
Vpcb pcb 0 pulse(0 {vcc} {t0-tpre-tr} {tr} {tr} {tw+tpre+0.3n} 10u)
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel1 sel1 0 0
Vwe  we  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vdin din 0 0
xs vcc vss pcb wl sel0 sel1 din we vcon trim0 trim1 trim2 trim3 trim4 trim5 bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
* t0 as a node voltage (1 V = 1 s): .control reads the write edge from the contract
Vt0 pt0 0 {t0}
.ic v(xs.xcol.xcell0.q)={vcc} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)={vcc}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)={vcc}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)={vcc}
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
* trtol=1 (tight truncation-error control: small steps where nodes move), the KLU sparse
* solver and a 0.1 ns max step (the strobe and the write take ~36 ns in all)
  tran 2p 36n 0 0.1n
  let vh = $vcc/2
  let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
  let tdet = v(pt0)[0] - 0.1n
  meas tran dv find v(detout) at=tdet
  let dec = dv gt vh
  let qend = v(xs.xcol.xcell0.q)[length(time)-1]
  let qbend = v(xs.xcol.xcell0.qb)[length(time)-1]
  if qend > vh or qbend < vh
    echo "FAIL $vcc write failed: the written cell holds q $&qend V, qb $&qbend V at the end of the run (drive_full=$&dec)" >> @OUT@
  else
    let tw = -1
    meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
    if tw < 0
      echo "FAIL $vcc write time did not measure: no q = qb crossing after we rose (drive_full=$&dec)" >> @OUT@
    else
      echo "write_time $vcc $&tw" >> @OUT@
    end
  end
  echo "drive_full $vcc $&dec" >> @OUT@
end
quit
.endc
.end
