* detector: Monte Carlo (mismatch library section); decision at each vcc and trip point
* figures: half_decisions trip_v_mc
* dut: detector
.option seed=@SEED@
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.0
Vss vss 0 0
Vcon vcon 0 0
Xdut vcc vss vcon detout detector
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  op
  let half = v(detout) lt ($vcc/2)
  echo "half_decisions $vcc $&half" >> @OUT@
end
dc Vcc 2.5 4.5 0.002
let dd = v(detout) - v(vcc)/2
meas dc trip when dd=0 fall=1
echo "trip_v_mc - $&trip" >> @OUT@
.endc
.end
