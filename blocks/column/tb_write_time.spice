* tb_write_time: write time of the split write driver into a 128-row column (block column)
* figures: t_write_full t_write_half
* dut: column
* Worst data pattern: the accessed cell (column 0) holds q=1, din=0 writes q=0.
* Write time = v(we) 50 % rising (driver input) -> q = qb of the accessed cell.
* full drive: full=vcc (both halves), half drive: full=0 (half A only).
* The time assumes the write: the point fails (a FAIL line, nudrel/sim/runner.py) if q and qb
* have not swapped by the end of the run (8 ns: after the pulse and the precharge's return) or
* the crossing does not measure.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3 fl=1
.param t0=1.3n tw=4n tr=100p tcyc=10n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
* precharge off 0.2 ns before the write, back on 0.3 ns after it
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
    tran 2p 8n
    let vh = $vcc/2
    let qd = v(xs.xcell0.q) - v(xs.xcell0.qb)
    let qend = v(xs.xcell0.q)[length(time)-1]
    let qbend = v(xs.xcell0.qb)[length(time)-1]
    if qend > vh or qbend < vh
      echo "FAIL $vcc write failed: the written cell holds q $&qend V, qb $&qbend V at the end of the run (full=$fl)" >> @OUT@
    else
      let tw = -1
      meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
      if tw < 0
        echo "FAIL $vcc write time did not measure: no q = qb crossing after we rose (full=$fl)" >> @OUT@
      else
        if $fl = 1
          echo "t_write_full $vcc $&tw" >> @OUT@
        else
          echo "t_write_half $vcc $&tw" >> @OUT@
        end
      end
    end
  end
end
quit
.endc
.end
