* tb_write_time_clk: the write of tb_write_decided launched by a clock edge, every slice input
* driven through its own inverter chain (blocks/input_driver) instead of an ideal source
* figures: write_time_clk t_write_we t_clk_we t_pcb_wl drv_swing drive_full_clk
* dut: slice input_driver
* One ideal clock source (clk) with a real gate's edge: a linear ramp of tck = 0.375 ns, i.e.
* 0.3 ns 10-90 %, the FO4 inverter's edge at tt/27 C/3.3 V (blocks/input_driver/tb_fo4.spice,
* make input-driver).  Its rising edge at tclk launches the write: clk is the first gate's
* input of the we, wl and sel0 chains.  The other inputs come from timing phases a designer
* derives from the clock, with the clock's edge, each through its own chain:
*   vcon  the strobe of tb_write_decided (blocks/detector/strobe.spice): low from 5 ns for
*         tstrobe; its phase rises tdec before the clock edge starts (the vcon chain, 2 stages,
*         is faster than the we chain, 4 stages, so the contract's tdec holds at the pins)
*   pcb   precharge off: its phase rises tpcb = 1 ns ahead of the clock edge (the contract of
*         tb_write_decided, pcb high 0.2 ns before the word line, + the pcb chain's hand
*         delay over the wl chain's at ss/70 C/3.0 V, 0.34 ns, x 1.5, rounded up: 0.7 ns, and
*         0.3 ns for the edges); back on 0.3 ns after the clock falls
*   din   data set up 2 ns before the clock (high before: the worst pattern writes q=0 over
*         q=1 as in tb_write_decided)
*   sel1  the other column's select, held low through its own chain
* The die's trim code on trim0..5 (TRIM placeholder), static pins set at test.
* write_time_clk = clk 50 % rising (the first gate's input) -> q = qb of the accessed cell.
* t_write_we     = we 50 % rising at the slice pin -> q = qb (write_time's definition, here
*                  with the chain's edge on we instead of an ideal 100 ps one).
* t_clk_we       = clk 50 % -> we 50 % at the pin (the we chain's delay).
* t_pcb_wl       = pcb 50 % rising -> wl 50 % rising, both at the pins (> 0: precharge is
*                  off before the word line opens).
* drv_swing      = the smallest swing of any chain output between its settled levels before
*                  and after its edge, over vcc (sel1: 1 - its highest level over vcc): 1 when
*                  every chain switches rail to rail.
* drive_full_clk = 1 if detout (read just before the write) is high (full drive), else 0.
* write_time_clk and t_write_we assume the write: the point fails (a FAIL line,
* nudrel/sim/runner.py) if q and qb have not swapped by the end of the run (36 ns, some 3 ns
* after the pulse) or either crossing does not measure.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option trtol=1 klu
.include @REPO@/blocks/detector/strobe.spice
.param vcc=3.3
.param tck=0.375n tw=4n tpcb=1n tsu=2n
.param tclk={5n+tstrobe+2*tck+tdec}
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vclk clk 0 pwl(0 0 {tclk} 0 {tclk+tck} {vcc} {tclk+tw} {vcc} {tclk+tw+tck} 0)
Vcon ph_vcon 0 pwl(0 {vcc} 5n {vcc} {5n+tck} 0 {5n+tck+tstrobe} 0 {5n+2*tck+tstrobe} {vcc})
Vpcb ph_pcb 0 pwl(0 0 {tclk-tpcb} 0 {tclk-tpcb+tck} {vcc} {tclk+tw+0.3n} {vcc}
+ {tclk+tw+0.3n+tck} 0)
Vdin ph_din 0 pwl(0 {vcc} {tclk-tsu} {vcc} {tclk-tsu+tck} 0)
@TRIM@
xd vcc vss ph_pcb clk clk vss ph_din clk ph_vcon pcb wl sel0 sel1 din we vcon input_driver
xs vcc vss pcb wl sel0 sel1 din we vcon trim0 trim1 trim2 trim3 trim4 trim5 bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
* times as node voltages (1 V = 1 s): .control reads the clock edge from the parameters
Vt0 pt0 0 {tclk}
.ic v(xs.xcol.xcell0.q)={vcc} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)={vcc}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)={vcc}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)={vcc}
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
* as tb_write_decided: tight truncation-error control, KLU, 0.1 ns max step
  tran 2p 36n 0 0.1n
  let vh = $vcc/2
  let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
  let tc = v(pt0)[0]
  let tdet = tc - 0.1n
  let tlo = tc - 0.05n
  let thi = tc + 2n
  let tpre = tc - 3n
  let tpcblo = tc - 1.5n
  let tvhi = 4n
  let tvlo = 15n
  meas tran dv find v(detout) at=tdet
  let qend = v(xs.xcol.xcell0.q)[length(time)-1]
  let qbend = v(xs.xcol.xcell0.qb)[length(time)-1]
  let ok = 1
  if qend > vh or qbend < vh
    echo "FAIL $vcc write failed: the written cell holds q $&qend V, qb $&qbend V at the end of the run" >> @OUT@
    let ok = 0
  else
    let twc = -1
    let tww = -1
    meas tran twc trig v(clk) val=$&vh rise=1 targ qd val=0 fall=1
    meas tran tww trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
    if twc < 0 or tww < 0
      echo "FAIL $vcc write time did not measure: no q = qb crossing after clk and we rose" >> @OUT@
      let ok = 0
    end
  end
  meas tran tcw trig v(clk) val=$&vh rise=1 targ v(we) val=$&vh rise=1
  meas tran tpw trig v(pcb) val=$&vh rise=1 targ v(wl) val=$&vh rise=1
* settled levels of every chain output before and after its edge
  meas tran we0 find v(we) at=tlo
  meas tran we1 find v(we) at=thi
  meas tran wl0 find v(wl) at=tlo
  meas tran wl1 find v(wl) at=thi
  meas tran s00 find v(sel0) at=tlo
  meas tran s01 find v(sel0) at=thi
  meas tran pc0 find v(pcb) at=tpcblo
  meas tran pc1 find v(pcb) at=thi
  meas tran di1 find v(din) at=tpre
  meas tran di0 find v(din) at=tlo
  meas tran vc1 find v(vcon) at=tvhi
  meas tran vc0 find v(vcon) at=tvlo
  meas tran s1max max v(sel1)
  let d1 = we1 - we0
  let d2 = wl1 - wl0
  let d3 = s01 - s00
  let d4 = pc1 - pc0
  let d5 = di1 - di0
  let d6 = vc1 - vc0
  let d7 = $vcc - s1max
  compose swings values $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7
  let sw = vecmin(swings) / $vcc
  let dec = dv gt vh
  if ok > 0
    echo "write_time_clk $vcc $&twc" >> @OUT@
    echo "t_write_we $vcc $&tww" >> @OUT@
  end
  echo "t_clk_we $vcc $&tcw" >> @OUT@
  echo "t_pcb_wl $vcc $&tpw" >> @OUT@
  echo "drv_swing $vcc $&sw" >> @OUT@
  echo "drive_full_clk $vcc $&dec" >> @OUT@
end
quit
.endc
.end
