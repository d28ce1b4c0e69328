* tb_write_decided: the write as it really happens - detector strobe, latched decision, write
* figures: write_time drive_full
* dut: slice
* The slice = column + detector; the detector's detout drives the driver's full input.
* vcon strobes low 0.2-2.2 us (sense, latch transparent; same strobe as
* blocks/detector/tb_trip_strobed.spice), then high (decision latched, sense path off).
* The write follows at t0 = 2.5 us with the worst data pattern of tb_write_time: the
* accessed cell (column 0) holds q=1, din=0 writes q=0; precharge is on (pcb low) until
* 0.2 ns before the write and comes back 0.3 ns after it.
* write_time = v(we) 50 % rising (driver input) -> q = qb of the accessed cell (as in
* blocks/column/tb_write_time.spice), with whichever drive the latched detector gives.
* drive_full = 1 if detout (read just before the write) is high (full drive), else 0.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option trtol=1 klu
.param vcc=3.3
.param t0=2.5u tw=4n tr=100p tpre=0.2n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vcon vcon 0 pulse({vcc} 0 0.2u 2n 2n 2u 10u)
Vpcb pcb 0 pulse(0 {vcc} {t0-tpre-tr} {tr} {tr} {tw+tpre+0.3n} 10u)
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vsel1 sel1 0 0
Vwe  we  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} 10u)
Vdin din 0 0
xs vcc vss pcb wl sel0 sel1 din we vcon bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
.ic v(xs.xcol.xcell0.q)={vcc} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)={vcc}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)={vcc}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)={vcc}
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
* 2.5 us of simulated time: trtol=1 (tight truncation-error control: small steps where nodes
* move) with a 10 ns max step, and the KLU sparse solver.  On the flat extracted slice (1596
* devices, 5237 C; tt/27 full 3.0 V) one transient took > 6 min with the default solver and
* 0.5 ns max step, 144 s with KLU, 37 s with KLU and 10 ns; write_time 744.9 / 744.9 / 744.1 ps.
* Schematic, 2 ps max step (tb_write_time) against 0.5 ns here: 486.0 vs 488.4 ps.
  tran 2p 2.508u 0 10n
  let vh = $vcc/2
  let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
  meas tran dv find v(detout) at=2.49u
  meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
  let dec = dv gt vh
  echo "write_time $vcc $&tw" >> @OUT@
  echo "drive_full $vcc $&dec" >> @OUT@
end
quit
.endc
.end
