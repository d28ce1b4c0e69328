* tb_trip_strobed: the detector as the chip uses it - one strobe, decision latched, its energy
* figures: detout_v decision strobe_e trip_v
* dut: detector
* One strobe per access (blocks/detector/README.md, timing in blocks/detector/strobe.spice):
* vcon falls at 5 ns, stays low for tstrobe (sense, latch transparent), rises (latch closed,
* sense path off); the decision is read tdec after vcon rises.  The die's trim code is wired on
* trim0..5 (TRIM placeholder: the code tb_trim gave this corner's die).
*   detout_v  decision (V) at each supply; decision = 1 for full drive (detout high)
*   strobe_e  energy the detector draws from vcc for one strobe: from 1 ns before vcon falls to
*             tdec + 5 ns after it rises (sense current, INV1 crowbar, N2 charge, the latch and
*             vcon buffers switching); vcon's own source charges only the buffer input gate
*   trip_v    the supply above which one strobe decides half drive (spec row trip_v: the chip
*             decides by strobe): bisection of the strobed decision over 2.9-4.3 V, 12 steps
*             (0.34 mV, under a millivolt as the window's edges are read); each step is a fresh
*             transient from the idle operating point, as every access strobes from idle
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.include @REPO@/blocks/detector/strobe.spice
.param vcc=3.3
Vcc vcc 0 {vcc}
Vss vss 0 0
Vcon vcon 0 pwl(0 {vcc} 5n {vcc} {5n+tvr} 0 {5n+tvr+tstrobe} 0 {5n+2*tvr+tstrobe} {vcc})
@TRIM@
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
Cl detout 0 20f
* tdec as a node voltage (1 V = 1 s) so that .control reads the contract from strobe.spice
Vtdec ptdec 0 {tdec}
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  tran 20p 60n
  let vh = $vcc / 2
  meas tran trise when v(vcon)=vh rise=1
  let tread = trise + v(ptdec)[0]
  meas tran dv find v(detout) at=tread
  let t1 = tread + 5n
  meas tran qv integ i(Vcc) from=4n to=t1
  let e = -qv * $vcc
  let dec = dv gt ($vcc/2)
  echo "detout_v $vcc $&dv" >> @OUT@
  echo "decision $vcc $&dec" >> @OUT@
  echo "strobe_e $vcc $&e" >> @OUT@
  setplot const
  destroy tran1
end
* bisection of the strobed decision: lo decides full, hi decides half
let lo = 2.9
let hi = 4.3
let ok = 1
let k = 0
while k < 12
  let mid = (lo + hi) / 2
  alterparam vcc = $&mid
  reset
  tran 20p 60n
  let vh = mid / 2
  meas tran trise when v(vcon)=vh rise=1
  let tread = trise + v(ptdec)[0]
  meas tran dv find v(detout) at=tread
  setplot const
  let dv = tran1.dv
  destroy tran1
  if dv gt const.mid / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let tr = (lo + hi) / 2
echo "trip_v - $&tr" >> @OUT@
quit
.endc
.end
