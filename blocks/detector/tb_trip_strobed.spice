* detector: strobed decision; vcon pulses low 0.2-2.2 us, decision read at 3 us (latched, vcon high)
* figures: detout_v decision
* dut: detector
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.3
Vss vss 0 0
Vcon vcon 0 PULSE(3.3 0 0.2u 2n 2n 2u 10u)
Xdut vcc vss vcon detout detector
Cl detout 0 20f
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  alter @Vcon[pulse] = [ $vcc 0 0.2u 2n 2n 2u 10u ]
  tran 2n 3u
  meas tran dv find v(detout) at=3u
  let dec = dv gt ($vcc/2)
  echo "detout_v $vcc $&dv" >> @OUT@
  echo "decision $vcc $&dec" >> @OUT@
end
.endc
.end
