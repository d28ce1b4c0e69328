* tb_energy: energy drawn from vcc over one whole write cycle (write + precharge restore)
* figures: e_write_full e_write_half
* dut: column
* Same column and worst data pattern as tb_write_time.  Cycle: precharged state at
* t=0.9 ns -> pcb off (1 ns) -> wl/sel0/we pulse of width tw at t0 -> pcb on 0.3 ns
* after -> restored state at 0.9 ns + tcyc.  E = vcc * charge out of Vvcc over the cycle.
* E assumes the write: the point fails (a FAIL line, nudrel/sim/runner.py) if the written cell's
* q and qb have not swapped by the cycle end, the half-selected cell of column 1 flips (read
* stability) or the 127 unselected rows flip; no energy is written for it.
* Excluded (bench sources, not vcc): wordline and select drivers, din.
* tw = write pulse (wordline/select/we) width the design uses: 1.5 ns = 1.4-1.7x the slowest
* extracted write (docs/ha_postlayout.md); was 2 ns until the extracted bitline (3x the schematic
* C) made the half-selected column's discharge during an over-long pulse ~25 % of a write.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3 fl=1
.param t0=1.3n tw=1.5n tr=100p tcyc=10n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vpcb pcb 0 pulse(0 {vcc} 1n {tr} {tr} {t0+tw+0.3n-1n} {tcyc})
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel1 sel1 0 0
Vwe  we  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vdin din 0 0
Vfull full 0 {fl*vcc}
xs vcc vss pcb wl sel0 sel1 din we full bl0 blb0 bl1 blb1 dl dlb column
.ic v(xs.xcell0.q)={vcc} v(xs.xcell0.qb)=0 v(xs.xcell1.q)={vcc} v(xs.xcell1.qb)=0
+ v(xs.xrows0.q)=0 v(xs.xrows0.qb)={vcc} v(xs.xrows1.q)=0 v(xs.xrows1.qb)={vcc}
.control
foreach vcc @VCCS@
  foreach fl 1 0
    alterparam vcc=$vcc
    alterparam fl=$fl
    reset
    tran 2p 11n
    meas tran qv integ i(Vvcc) from=0.9n to=10.9n
    meas tran qend find v(xs.xcell0.q) at=10.9n
    meas tran qbend find v(xs.xcell0.qb) at=10.9n
    meas tran qhs find v(xs.xcell1.q) at=10.9n
    meas tran qoff find v(xs.xrows0.qb) at=10.9n
    let e = -qv * $vcc
    let vh = $vcc/2
    let ok = 1
    if qend > vh or qbend < vh
      echo "FAIL $vcc write failed: the written cell holds q $&qend V, qb $&qbend V at the cycle end (full=$fl)" >> @OUT@
      let ok = 0
    end
    if qhs < vh
      echo "FAIL $vcc half-selected cell (column 1) lost its data: q $&qhs V at the cycle end (full=$fl)" >> @OUT@
      let ok = 0
    end
    if qoff < vh
      echo "FAIL $vcc unselected rows lost their data: qb $&qoff V at the cycle end (full=$fl)" >> @OUT@
      let ok = 0
    end
    if ok > 0
      if $fl = 1
        echo "e_write_full $vcc $&e" >> @OUT@
      else
        echo "e_write_half $vcc $&e" >> @OUT@
      end
    end
  end
end
quit
.endc
.end
