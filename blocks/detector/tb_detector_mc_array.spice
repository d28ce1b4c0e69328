* detector: Monte Carlo array -- 50 detector instances on one swept vcc per ngspice process
* AGAUSS mismatch is drawn per device instance when the netlist is parsed, so the 50 instances
* are 50 independent Monte Carlo samples for the price of one model load; .option seed makes
* the whole set repeat (tests/test_mc.py).  Every instance has its own detout net d<k>; vcon is
* low (sensing, latch transparent) as in tb_detector_mc.spice.
* Each line carries a 4th token k (the instance); the runner files it as run = process run x 50 + k.
*   half_decisions vcc  1 when detout < vcc/2 (half drive) at that supply (wrong at 3.0 V)
*   full_decisions vcc  1 when detout > vcc/2 (full drive) at that supply (saving lost at 3.6 V)
*   trip_v_mc      -    rising-vcc trip: detout crosses vcc/2 falling.  detout switches within
*                       one step, so the DC sweep is done twice: 40 mV over 2.8-4.0 V to find the
*                       instances' span (each within one 40 mV step), then 3 mV over that span
*                       +-45 mV: the figure, rms quantisation 3/sqrt(12) = 0.9 mV.  A trip outside
*                       2.8-4.0 V does not measure and stops the run (the MC points trip at
*                       3.0-3.6 V).  KLU: same figures as Sparse 1.3 to the last digit, 17 % faster.
* figures: half_decisions full_decisions trip_v_mc
* instances: 50
* dut: detector
.options klu
.option seed=@SEED@
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.0
Vss vss 0 0
Vcon vcon 0 0
X0 vcc vss vcon d0 detector
X1 vcc vss vcon d1 detector
X2 vcc vss vcon d2 detector
X3 vcc vss vcon d3 detector
X4 vcc vss vcon d4 detector
X5 vcc vss vcon d5 detector
X6 vcc vss vcon d6 detector
X7 vcc vss vcon d7 detector
X8 vcc vss vcon d8 detector
X9 vcc vss vcon d9 detector
X10 vcc vss vcon d10 detector
X11 vcc vss vcon d11 detector
X12 vcc vss vcon d12 detector
X13 vcc vss vcon d13 detector
X14 vcc vss vcon d14 detector
X15 vcc vss vcon d15 detector
X16 vcc vss vcon d16 detector
X17 vcc vss vcon d17 detector
X18 vcc vss vcon d18 detector
X19 vcc vss vcon d19 detector
X20 vcc vss vcon d20 detector
X21 vcc vss vcon d21 detector
X22 vcc vss vcon d22 detector
X23 vcc vss vcon d23 detector
X24 vcc vss vcon d24 detector
X25 vcc vss vcon d25 detector
X26 vcc vss vcon d26 detector
X27 vcc vss vcon d27 detector
X28 vcc vss vcon d28 detector
X29 vcc vss vcon d29 detector
X30 vcc vss vcon d30 detector
X31 vcc vss vcon d31 detector
X32 vcc vss vcon d32 detector
X33 vcc vss vcon d33 detector
X34 vcc vss vcon d34 detector
X35 vcc vss vcon d35 detector
X36 vcc vss vcon d36 detector
X37 vcc vss vcon d37 detector
X38 vcc vss vcon d38 detector
X39 vcc vss vcon d39 detector
X40 vcc vss vcon d40 detector
X41 vcc vss vcon d41 detector
X42 vcc vss vcon d42 detector
X43 vcc vss vcon d43 detector
X44 vcc vss vcon d44 detector
X45 vcc vss vcon d45 detector
X46 vcc vss vcon d46 detector
X47 vcc vss vcon d47 detector
X48 vcc vss vcon d48 detector
X49 vcc vss vcon d49 detector
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  op
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
    let half = v(d$k) lt ($vcc/2)
    let full = 1 - half
    echo "half_decisions $vcc $&half $k" >> @OUT@
    echo "full_decisions $vcc $&full $k" >> @OUT@
  end
end
* coarse sweep: the span of the 50 trips
dc Vcc 2.8 4.0 0.04
let lo = 4.5
let hi = 2.5
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
  let dd = v(d$k) - v(vcc)/2
  meas dc tc when dd=0 fall=1
  if tc < lo
    let lo = tc
  end
  if tc > hi
    let hi = tc
  end
  unlet tc
end
let lo = lo - 0.045
let hi = hi + 0.045
set lo = $&lo
set hi = $&hi
* fine sweep over the span: the figure
dc Vcc $lo $hi 0.003
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
  let dd = v(d$k) - v(vcc)/2
  meas dc tr when dd=0 fall=1
  echo "trip_v_mc - $&tr $k" >> @OUT@
  unlet tr
end
.endc
.end
