* detector: DC trip point (vcon low = sensing, latch transparent)
* figures: trip_v trip_fall_v hyst_v
* dut: detector
* The die's trim code (TRIM placeholder: blocks/detector/tb_trim.spice at its FET x resistor corner) is
* wired on trim0..5; the trip is then held at every temperature.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.3
Vss vss 0 0
Vcon vcon 0 0
@TRIM@
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
Cl detout 0 5f
.control
* rising supply: detout falls from HIGH (full drive) to LOW (half drive)
dc Vcc 2.5 4.5 0.002
let dd = v(detout) - v(vcc)/2
meas dc trip when dd=0 fall=1
let trip_s = trip
setplot const
let vtrip = dc1.trip_s
setplot dc1
* falling supply sweep for hysteresis
dc Vcc 4.5 2.5 -0.002
let dd = v(detout) - v(vcc)/2
meas dc tripf when dd=0 rise=1
let hy = const.vtrip - tripf
let tr = const.vtrip
echo "trip_v - $&tr" >> @OUT@
echo "trip_fall_v - $&tripf" >> @OUT@
echo "hyst_v - $&hy" >> @OUT@
.endc
.end
