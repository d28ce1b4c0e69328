* tb_trim: the per-die trim of the detector, run the way the tester runs it (27 C)
* figures: trim_code trip_code32_v trim_step_v trim_lo_v
* dut: detector
* Procedure (blocks/detector/README.md): vcc = vtest (blocks/detector/strobe.spice), 27 C.
* For code = 0, 1, ... 63 (the trip rises with the code: a 1 bit shorts a pull-down segment)
* strobe once (vcon low for ttrim: the tester's long strobe, so that the decision has settled
* and the code rests on the static trip) and read detout after the latch has closed.  The die's
* icode is the last icode whose decision is still half drive: trip(icode) <= vtest < trip(icode+1).
* A scan that is not monotonic (half after full), or that finds no such icode (icode 0 already
* full, or icode 63 still half: the die is outside the trim range), writes no figure and the
* run fails.  The tester would do the same with a 6-step binary search; the full scan here
* also proves the code-to-trip map monotonic at every corner it runs.
* For the hand analysis (the trip's spread by cause), DC trips (vcon low, as tb_trip) at:
*   trip_code32_v  code 32 (mid-range, the same for every die): the untrimmed spread
*   trim_lo_v      code 0: the bottom of the trim range at this corner (its top, code 63,
*                  lies above 5 V at some corners: not swept)
*   trim_step_v    trip(code + 1) - trip(code): the step the trim leaves
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.include @REPO@/blocks/detector/strobe.spice
Vcc vcc 0 {vtest}
Vss vss 0 0
Vcon vcon 0 pwl(0 {vtest} 5n {vtest} {5n+tvr} 0 {5n+tvr+ttrim} 0 {5n+2*tvr+ttrim} {vtest})
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
Cl detout 0 20f
.control
* control vectors live in the const plot (every analysis opens a plot of its own, read back
* as <plot>.<vector> and destroyed so the next one reuses the name)
op
let vt = v(vcc)
setplot const
let vt = op1.vt
destroy op1
let best = -1
let bad = 0
let sawfull = 0
let icode = 0
while icode < 64
  let rest = icode
  let k = 0
  while k < 6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let vb = bit * vt
    alter Vt$&k dc = $&vb
    let k = k + 1
  end
  * tmax 0.2 ns: the long strobe's plateau needs no finer step (its edges are breakpoints)
  tran 20p 112n 0 0.2n
  meas tran dv find v(detout) at=110n
  setplot const
  let dv = tran1.dv
  destroy tran1
  if dv lt vt / 2
    if sawfull gt 0
      let bad = 1
    end
    let best = icode
  else
    let sawfull = 1
  end
  let icode = icode + 1
end
if bad gt 0
  echo "tb_trim: decisions not monotonic in the code (half after full)"
else
  if best ge 0
    if best lt 63
      echo "trim_code - $&best" >> @OUT@
    end
  end
end
* DC trips at codes 32, 0, best and best + 1 (vcon held low: the latch follows INV1)
alter @Vcon[pwl] = [ 0 0 1n 0 ]
let nb = best + 1
* (100 stands for the die's code, 101 for the next one)
foreach which 32 0 100 101
  let icode = $which
  if icode eq 100
    let icode = best
  end
  if icode eq 101
    let icode = nb
  end
  let rest = icode
  let k = 0
  while k < 6
    let bit = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alter Vt$&k dc = 0
    if bit gt 0
      alter Vt$&k dc = 5
    end
    let k = k + 1
  end
  dc Vcc 2.0 4.6 0.002
  let dd = v(detout) - v(vcc) / 2
  meas dc tr when dd=0 fall=1
  setplot const
  let tr_$which = dc1.tr
  destroy dc1
end
let step = tr_101 - tr_100
echo "trip_code32_v - $&tr_32" >> @OUT@
echo "trim_lo_v - $&tr_0" >> @OUT@
echo "trim_step_v - $&step" >> @OUT@
quit
.endc
.end
