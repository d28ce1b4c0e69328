* detector: static trip point on a quasi-static supply ramp (vcon low = sensing, latch transparent)
* figures: trip_ramp_v trip_fall_v hyst_v
* A diagnostic: the chip decides by one strobe (spec row trip_v, tb_trip_strobed.spice); the
* strobed trip less this static one is the decision's settling (spec row trip_settle).
* dut: detector
* The die's trim code (TRIM placeholder: blocks/detector/tb_trim.spice at its FET x resistor corner) is
* wired on trim0..5; the trip is then held at every temperature.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
* vcc ramps 2.5 -> 4.5 V and back at 25 mV/us.  A ramp, not a DC sweep: on the R+C view ngspice's
* DC sweep fell back to gmin stepping at some points and landed on isolated non-physical
* solutions (detout low for one or two 2 mV steps at 2.69 V, sf_rh/27 C, where a transient
* through the same supplies never leaves full drive), so the first crossing was a glitch.
* A transient cannot jump between solutions.  The lag of the ramp is about 1 mV on each side
* (trip +1.3 / fall -1.1 mV against the DC sweep where that is clean; hyst_v is that lag, the
* latch being transparent); tmax 20 ns = 0.5 mV of vcc per step.
Vcc vcc 0 pwl(0 2.5 0.1u 2.5 80.1u 4.5 160.1u 2.5)
Vss vss 0 0
Vcon vcon 0 0
@TRIM@
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
Cl detout 0 5f
.control
tran 2n 160.1u 0 20n
* rising supply: detout falls from HIGH (full drive) to LOW (half drive); falling: back
let dd = v(detout) - v(vcc)/2
meas tran tr find v(vcc) when dd=0 fall=1
meas tran tripf find v(vcc) when dd=0 rise=1 from=80.1u
let hy = tr - tripf
echo "trip_ramp_v - $&tr" >> @OUT@
echo "trip_fall_v - $&tripf" >> @OUT@
echo "hyst_v - $&hy" >> @OUT@
.endc
.end
