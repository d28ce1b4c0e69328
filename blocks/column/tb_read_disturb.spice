* tb_read_disturb: read disturb of the accessed cells on the 128-row bitline (block column)
* figures: read_disturb_v read_trip_v read_disturb_margin
* dut: column
* companion: tb_read_disturb_cells.spice
* The design's cycle (tb_energy): precharged at t=0.9 ns, pcb off at 1 ns, word line (and sel0,
* so the precharged data lines load bl0/blb0 as a read through the mux would) high from
* t0 = 1.3 ns for tw = 1.5 ns, pcb back on 0.3 ns after; we = 0 (driver off: a read).
* Both accessed cells hold data the read discharges a bitline through: column 0 q = 0
* (bl0 falls through MPG1/MPD1), column 1 qb = 0 (blb1 falls).  The '0' node rises while the
* word line is high (access device from the precharged bitline against the pull-down).
*   read_disturb_v      peak of the '0' node of either cell from t0 to the cycle end
*                       (0.9 ns + tcyc): a cell that flips shows its '0' node at ~vcc
*   read_trip_v         the '0' node voltage at which the other half-cell switches under the
*                       same read condition (wl = vcc, bitlines at vcc): the q at which
*                       qb = q on a DC sweep of a separate bitcell instance (xt) with q forced
*                       (its own half 2; the switching point of the opposite inverter)
*   read_disturb_margin read_trip_v - read_disturb_v (> 0: the read cannot flip the cell)
* The trip instance runs in a circuit of its own, tb_read_disturb_cells.spice ('* companion:'),
* loaded once into this ngspice process: its DC sweep then solves one cell, not the column.  It
* is the column netlist's own bitcell subckt (the same includes), so a changed cell shows in both.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3
.param t0=1.3n tw=1.5n tr=100p tcyc=10n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vpcb pcb 0 pulse(0 {vcc} 1n {tr} {tr} {t0+tw+0.3n-1n} {tcyc})
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel1 sel1 0 0
Vwe  we  0 0
Vdin din 0 0
Vfull full 0 {vcc}
xs vcc vss pcb wl sel0 sel1 din we full bl0 blb0 bl1 blb1 dl dlb column
.ic v(xs.xcell0.q)=0 v(xs.xcell0.qb)={vcc} v(xs.xcell1.q)={vcc} v(xs.xcell1.qb)=0
+ v(xs.xrows0.q)=0 v(xs.xrows0.qb)={vcc} v(xs.xrows1.q)=0 v(xs.xrows1.qb)={vcc}
.control
* the cell's circuit: loaded once, set by alter, never reset (alterparam + reset with two
* circuits loaded re-loaded the wrong one in a trial).  setcirc numbers circuits from the most
* recently (re)loaded: after source this one is 2; after each reset below 1, the cell's 2
source tb_read_disturb_cells.spice
setcirc 2
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  tran 2p 11n
  meas tran p0 max v(xs.xcell0.q) from=1.3n to=10.9n
  meas tran p1 max v(xs.xcell1.qb) from=1.3n to=10.9n
  let peak = p0
  if p1 > p0
    let peak = p1
  end
  set tp = $curplot
  setcirc 2
  alter Vtv dc = $vcc
  dc Vtq 0 $vcc 0.002
  let dd = v(xt.qb) - v(xt.q)
  meas dc trip find v(xt.q) when dd=0 fall=1
  set tripv = $&trip
  setcirc 1
* the margin against the peak as measured (the tran plot), not as printed
  setplot $tp
  let margin = $tripv - peak
  echo "read_disturb_v $vcc $&peak" >> @OUT@
  echo "read_trip_v $vcc $tripv" >> @OUT@
  echo "read_disturb_margin $vcc $&margin" >> @OUT@
end
quit
.endc
.end
