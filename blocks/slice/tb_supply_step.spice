* tb_supply_step: a fresh decision at each access follows the supply (3.6 -> 3.0 -> 3.6 V)
* figures: supply_step_follow step_write_time
* supplies: own
* dut: slice
* Three accesses, each one strobe (blocks/detector/strobe.spice) then one write, the die's trim
* code wired on trim0..5 (TRIM placeholder; a 1 bit follows vcc):
*   access 1 at 3.6 V  writes q=0 into the accessed cell   (strobe must decide half)
*   vcc steps 3.6 -> 3.0 V (20 ns ramp) between accesses 1 and 2
*   access 2 at 3.0 V  writes q=1                          (strobe must decide full)
*   vcc steps 3.0 -> 3.6 V between accesses 2 and 3
*   access 3 at 3.6 V  writes q=0                          (strobe must decide half)
* supply_step_follow  1 per access whose latched decision (detout read tdec after the strobe)
*                   is not the drive for its supply, else 0 (spec row supply_step_follow)
* step_write_time   write time of each access (we 50 % -> q = qb), the drive as decided; a
*                   write that does not complete fails the point (a FAIL line,
*                   nudrel/sim/runner.py): each access's data must be in the cell just before
*                   the next access's write (the last: at the end of the run), and each
*                   crossing must measure
* The vcc column of each line is the access's supply.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option trtol=1 klu
.include @REPO@/blocks/detector/strobe.spice
.param tp=60n tw=4n tr=100p
* access k starts at k*tp: strobe at +5 ns, write edge at +5 ns + tstrobe + 2 tvr + tdec;
* the supply steps in the last 20 ns before the next access
.param ts1={5n+tstrobe+2*tvr+tdec}
Vvcc vcc 0 pwl(0 3.6 {tp-25n} 3.6 {tp-5n} 3.0 {2*tp-25n} 3.0 {2*tp-5n} 3.6)
Vvss vss 0 0
Vcon vcon 0 pwl(0 3.6 5n 3.6 {5n+tvr} 0 {5n+tvr+tstrobe} 0 {5n+2*tvr+tstrobe} 3.6
+ {tp-25n} 3.6 {tp-5n} 3.0 {tp+5n} 3.0 {tp+5n+tvr} 0 {tp+5n+tvr+tstrobe} 0 {tp+5n+2*tvr+tstrobe} 3.0
+ {2*tp-25n} 3.0 {2*tp-5n} 3.6 {2*tp+5n} 3.6 {2*tp+5n+tvr} 0 {2*tp+5n+tvr+tstrobe} 0
+ {2*tp+5n+2*tvr+tstrobe} 3.6)
* precharge off 0.2 ns before each write, on again 0.3 ns after; wl, sel0, we pulse tw
Vpcb pcb 0 pwl(0 0 {ts1-0.3n} 0 {ts1-0.2n} 3.6 {ts1+tw+0.3n} 3.6 {ts1+tw+0.4n} 0
+ {tp+ts1-0.3n} 0 {tp+ts1-0.2n} 3.0 {tp+ts1+tw+0.3n} 3.0 {tp+ts1+tw+0.4n} 0
+ {2*tp+ts1-0.3n} 0 {2*tp+ts1-0.2n} 3.6 {2*tp+ts1+tw+0.3n} 3.6 {2*tp+ts1+tw+0.4n} 0)
Vwl wl 0 pwl(0 0 {ts1} 0 {ts1+tr} 3.6 {ts1+tw} 3.6 {ts1+tw+tr} 0
+ {tp+ts1} 0 {tp+ts1+tr} 3.0 {tp+ts1+tw} 3.0 {tp+ts1+tw+tr} 0
+ {2*tp+ts1} 0 {2*tp+ts1+tr} 3.6 {2*tp+ts1+tw} 3.6 {2*tp+ts1+tw+tr} 0)
Vsel0 sel0 0 pwl(0 0 {ts1} 0 {ts1+tr} 3.6 {ts1+tw} 3.6 {ts1+tw+tr} 0
+ {tp+ts1} 0 {tp+ts1+tr} 3.0 {tp+ts1+tw} 3.0 {tp+ts1+tw+tr} 0
+ {2*tp+ts1} 0 {2*tp+ts1+tr} 3.6 {2*tp+ts1+tw} 3.6 {2*tp+ts1+tw+tr} 0)
Vwe we 0 pwl(0 0 {ts1} 0 {ts1+tr} 3.6 {ts1+tw} 3.6 {ts1+tw+tr} 0
+ {tp+ts1} 0 {tp+ts1+tr} 3.0 {tp+ts1+tw} 3.0 {tp+ts1+tw+tr} 0
+ {2*tp+ts1} 0 {2*tp+ts1+tr} 3.6 {2*tp+ts1+tw} 3.6 {2*tp+ts1+tw+tr} 0)
* din: 0 for access 1, 1 for access 2, 0 for access 3 (changes between accesses)
Vdin din 0 pwl(0 0 {tp-30n} 0 {tp-29n} 3.0 {2*tp-30n} 3.0 {2*tp-29n} 0)
Vsel1 sel1 0 0
@TRIM@
xs vcc vss pcb wl sel0 sel1 din we vcon trim0 trim1 trim2 trim3 trim4 trim5 bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
* the contract's times as node voltages (1 V = 1 s) for .control
Vtp ptp 0 {tp}
Vts pts 0 {ts1}
.ic v(xs.xcol.xcell0.q)=3.6 v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)=3.6
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)=3.6
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)=3.6
.control
tran 2p 180n 0 0.1n
let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
let tp = v(ptp)[0]
let ts = v(pts)[0]
* access 1 (3.6 V, half), 2 (3.0 V, full), 3 (3.6 V, half)
let td = ts - 0.1n
meas tran d1 find v(detout) at=td
let td = tp + ts - 0.1n
meas tran d2 find v(detout) at=td
let td = 2 * tp + ts - 0.1n
meas tran d3 find v(detout) at=td
let bad1 = d1 gt 1.8
let bad2 = d2 lt 1.5
let bad3 = d3 gt 1.8
echo "supply_step_follow 3.6 $&bad1" >> @OUT@
echo "supply_step_follow 3.0 $&bad2" >> @OUT@
echo "supply_step_follow 3.6 $&bad3" >> @OUT@
* each access's data (q = 0, 1, 0) in the cell just before the next access's write (the
* instants d2 and d3 are read at), the last access's at the end of the run
let td = tp + ts - 0.1n
meas tran qd1 find qd at=td
let td = 2 * tp + ts - 0.1n
meas tran qd2 find qd at=td
let qd3 = qd[length(time)-1]
let ok = 1
if qd1 > 0
  echo "FAIL 3.6 write failed: access 1 left q - qb = $&qd1 V before access 2 (q=0 written)" >> @OUT@
  let ok = 0
end
if qd2 < 0
  echo "FAIL 3.0 write failed: access 2 left q - qb = $&qd2 V before access 3 (q=1 written)" >> @OUT@
  let ok = 0
end
if qd3 > 0
  echo "FAIL 3.6 write failed: access 3 left q - qb = $&qd3 V at the end of the run (q=0 written)" >> @OUT@
  let ok = 0
end
if ok > 0
  let w1 = -1
  let w2 = -1
  let w3 = -1
  meas tran w1 trig v(we) val=1.8 rise=1 targ qd val=0 fall=1
  meas tran w2 trig v(we) val=1.5 rise=2 targ qd val=0 rise=1
  meas tran w3 trig v(we) val=1.8 rise=3 targ qd val=0 fall=2
  if w1 < 0 or w2 < 0 or w3 < 0
    echo "FAIL - write time did not measure: access times $&w1 $&w2 $&w3 s (-1: no q = qb crossing)" >> @OUT@
  else
    echo "step_write_time 3.6 $&w1" >> @OUT@
    echo "step_write_time 3.0 $&w2" >> @OUT@
    echo "step_write_time 3.6 $&w3" >> @OUT@
  end
end
quit
.endc
.end
