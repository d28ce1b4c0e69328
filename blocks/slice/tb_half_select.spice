* tb_half_select: the half-selected column and the unwritten bitline's sag during a write (block slice)
* figures: half_select_flips half_select_margin half_select_snm hs_sag_v hs_sag_drive hs_sag_cycle_v hs_t_flip hs_disturb_v hs_trip_v hs_droop_v
* dut: slice
* aux: bitcell
* companion: tb_half_select_cells.spice
* The design's write cycle (blocks/column/tb_energy.spice): precharged at 0.9 ns, pcb off at
* 1 ns, wl/sel0/we high from t0 = 1.3 ns for tw = 1.5 ns, pcb back on 0.3 ns after, cycle end
* 0.9 ns + tcyc.  Worst data (tb_write_time): column 0's cell holds q = 1, din = 0 writes q = 0,
* so bl0 is the written (driven-low) bitline and blb0 the unwritten one, which the cell's
* '0' node (qb) discharges through its access device until the write flips the cell, and
* which the nfet mux can hold no higher than vcc - Vtn(body) from the driven-high dlb.
* Column 1's cell on the same word line (q = 1, qb = 0) is half-selected: wl high, sel1 low,
* its bitlines precharged then floating (a read whose bitline is never sensed).  The 127
* unaccessed rows of each column (q = 0, qb = 1, wl = 0) hold their '1' node on blb0 (the
* sagging line) and on blb1 (the line the half-selected cell discharges).
* Drive: full at every supply, half at the supplies the detector may halve at (vcc >= vhalf =
* 3.1 V, spec trip_v's lower limit; 3.0 V is never halved), both fixed in the detector
* without a strobe (an 11 ns cycle in place of tb_write_sweep's 55 ns): vcon held low (the
* latch transparent, detout follows the comparator) with all six trim pins at vcc (code 63,
* the highest trip: full drive) or at 0 (code 0, the lowest trip: half drive).  detout is
* read before the write; a drive other than the one forced fails the point (a FAIL line).
* Figures at each supply (flips and margins over both drives):
*   hs_sag_v            minimum of blb0 while the word line is up (t0 to its fall, 50 %), the
*                       lower of the drives: the sag a cell on the word line sees (the written
*                       cell after its flip); hs_sag_drive: the drive that gave it (1 = full)
*   hs_sag_cycle_v      minimum of blb0 over the whole cycle (also the select/word-line fall
*                       and the equaliser sharing bl0's 0 V as pcb comes back on)
*   hs_t_flip           word line 50 % to q = qb of the written cell, at hs_sag_drive: the time
*                       the cell's '0' node discharges blb0 before the write flips it
*   hs_disturb_v        peak of the half-selected cell's '0' node (qb) from t0 to the cycle end
*   hs_trip_v           its trip: the '0' node voltage at which the other half-cell switches
*                       under read (wl = vcc, bitlines at vcc), as tb_read_disturb (xt)
*   half_select_margin  hs_trip_v - hs_disturb_v, the smaller over both drives
*   half_select_flips   cells that lost their data by the cycle end: the half-selected cell,
*                       the unaccessed rows of either column (the m=127 instance counts 127),
*                       summed over both drives; a write that fails fails the point (FAIL)
*   hs_droop_v          largest drop of an unaccessed row's '1' node below vcc (hold cells on
*                       the sagging or the discharged bitline)
*   half_select_snm     read SNM (method of blocks/bitcell/tb_snm.spice: rotated axes, smaller
*                       lobe) of a cell with wl = vcc, bl = vcc and blb at hs_sag_v just
*                       measured (cell pair xsa/xsb; blb at the sag is the '1' side of the
*                       written state, as the written cell sees it until the word line falls)
* The trip and SNM cells (xt, xsa, xsb) run in a circuit of their own, tb_half_select_cells.spice
* ('* companion:'), loaded once into this ngspice process: their DC sweeps then solve three cells,
* not the slice (the slice's flat R+C extraction needed gmin stepping at every DC point, ~5 s).
* They are the bitcell subckt of the same includes: in the schematic view the slice netlist's
* own (so a cell changed in a slice copy shows in both), in the pex view the extracted bitcell
* ('* aux: bitcell': the slice's flat extraction has no bitcell subckt; ngspice does not take a
* second definition of one gracefully, so it is included only where none is).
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
Vcon vcon 0 0
Vtc tc 0 {fl*vcc}
xs vcc vss pcb wl sel0 sel1 din we vcon tc tc tc tc tc tc bl0 blb0 bl1 blb1 dl dlb detout slice
Cl detout 0 5f
.ic v(xs.xcol.xcell0.q)={vcc} v(xs.xcol.xcell0.qb)=0 v(xs.xcol.xcell1.q)={vcc}
+ v(xs.xcol.xcell1.qb)=0 v(xs.xcol.xrows0.q)=0 v(xs.xcol.xrows0.qb)={vcc}
+ v(xs.xcol.xrows1.q)=0 v(xs.xcol.xrows1.qb)={vcc}
.control
* the cells' circuit: loaded once, set by alter, never reset (alterparam + reset with two
* circuits loaded re-loaded the wrong one in a trial).  setcirc numbers circuits from the most
* recently (re)loaded: after source this one is 2; after each reset below 1, the cells' 2
source tb_half_select_cells.spice
setcirc 2
* accumulators cross plots (tran, dc), so they are shell variables (set), not vectors
* vhalf: the lowest supply the detector may choose half drive at (spec trip_v's lower limit)
set vhalf = 3.1
foreach vcc @VCCS@
  set flips = 0
  set disturb = -1e9
  set droop = -1e9
  set sagmin = 1e9
  set sagcmin = 1e9
  set sagdrive = 1
  set tflip = 0
* the trip comes after the drives (a reload per drive, none more per supply): each drive's
* tran plot is kept for the margin
  set tplots = ( )
* below the detector's lowest trip (spec trip_v) half drive is never chosen
  if $vcc < $vhalf
    set drives = ( 1 )
  else
    set drives = ( 1 0 )
  end
  foreach fl $drives
    alterparam vcc=$vcc
    alterparam fl=$fl
    reset
    tran 2p 11n 0 20p
    let vh = $vcc/2
    let twl = 1.3n + 0.1n + 1.5n + 0.05n
    meas tran dv find v(detout) at=1.2n
    meas tran sag min v(blb0) from=1.3n to=$&twl
    meas tran sagc min v(blb0) from=1.3n to=10.9n
    meas tran pk max v(xs.xcol.xcell1.qb) from=1.3n to=10.9n
    meas tran qend find v(xs.xcol.xcell0.q) at=10.9n
    meas tran qhs find v(xs.xcol.xcell1.q) at=10.9n
*   the rows' '1' nodes as min (the pex view has 127 cells per row instance: the lowest of them)
    meas tran r0 min v(xs.xcol.xrows0.qb) from=10.8n to=10.9n
    meas tran r1 min v(xs.xcol.xrows1.qb) from=10.8n to=10.9n
    meas tran m0 min v(xs.xcol.xrows0.qb) from=1.3n to=10.9n
    meas tran m1 min v(xs.xcol.xrows1.qb) from=1.3n to=10.9n
    let qd = v(xs.xcol.xcell0.q) - v(xs.xcol.xcell0.qb)
    meas tran tfl trig v(wl) val=vh rise=1 targ qd val=0 fall=1
    let full = dv gt vh
    if full ne $fl
      echo "FAIL $vcc drive not as forced (detout $&dv V, full=$fl)" >> @OUT@
    end
    if qend > vh
      echo "FAIL $vcc write failed (q $&qend V at the cycle end, full=$fl)" >> @OUT@
    end
    let nf = $flips + (qhs lt vh) + 127 * (r0 lt vh) + 127 * (r1 lt vh)
    set flips = "$&nf"
    let dr = max($droop, max($vcc - m0, $vcc - m1))
    set droop = "$&dr"
    let ds = max($disturb, pk)
    set disturb = "$&ds"
    if sag < $sagmin
      set sagmin = "$&sag"
      set sagdrive = $fl
      set tflip = "$&tfl"
    end
    let sc = min($sagcmin, sagc)
    set sagcmin = "$&sc"
    set tplots = ( $tplots $curplot )
  end
* the trip (DC, no driver involved: one per supply), in the cells' circuit
  setcirc 2
  alter Vvcc dc = $vcc
  alter Vsag dc = $vcc
  dc Vtq 0 $vcc 0.01
  let dd = v(xt.q) - v(xt.qb)
  meas dc trip find v(xt.qb) when dd=0 fall=1
  set tripv = "$&trip"
  set worst_m = 1e9
  foreach tp $tplots
    setplot $tp
    let m = min($worst_m, $tripv - pk)
    set worst_m = "$&m"
  end
* read SNM of a cell with blb at the lowest sag of the drives (bl and wl at vcc)
  alter Vsag dc = $sagmin
  let ulim = 0.75 * $vcc
  let ustep = $vcc / 400
  dc Vu -$&ulim $&ulim $&ustep
  let top = $vcc + 1e-3
  let d = (v(xsa.q) + v(xsa.qb) - v(xsb.q) - v(xsb.qb)) / 1.41421356
  let in = (v(xsa.q) ge -1e-3) * (v(xsa.q) le top) * (v(xsb.qb) ge -1e-3) * (v(xsb.qb) le top)
  let lobe1 = vecmax(d * in * (v(uu) lt 0))
  let lobe2 = vecmax(-d * in * (v(uu) gt 0))
  let snm = abs(min(lobe1, lobe2)) / 1.41421356
  set worst_snm = "$&snm"
  setcirc 1
  echo "half_select_flips $vcc $flips" >> @OUT@
  echo "half_select_margin $vcc $worst_m" >> @OUT@
  echo "half_select_snm $vcc $worst_snm" >> @OUT@
  echo "hs_sag_v $vcc $sagmin" >> @OUT@
  echo "hs_sag_drive $vcc $sagdrive" >> @OUT@
  echo "hs_sag_cycle_v $vcc $sagcmin" >> @OUT@
  echo "hs_t_flip $vcc $tflip" >> @OUT@
  echo "hs_disturb_v $vcc $disturb" >> @OUT@
  echo "hs_trip_v $vcc $tripv" >> @OUT@
  echo "hs_droop_v $vcc $droop" >> @OUT@
end
quit
.endc
.end
