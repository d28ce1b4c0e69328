* detector: supply current idle (vcon high) and while sensing (vcon low)
* figures: det_idle_i det_sense_i
* dut: detector
* The die's trim code is wired on trim0..5 (TRIM placeholder, from tb_trim at this corner).
* Idle is measured as the detector idles in use: after a 20 ns strobe, vcon high, the latch
* holding the decision it took, averaged over 1.5-2 us.  A DC operating point with vcon high
* has no history: the latch (x -> y -> z -> TG2) is bistable and Newton may land on its
* metastable point, every latch inverter at mid-rail (72 uA at tt/70 C/3.0 V), a state the
* circuit cannot hold.  Sensing (vcon low) has one operating point: DC.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.3
Vss vss 0 0
Vcon vcon 0 dc 3.3 pulse(3.3 0 10n 1n 1n 20n 1)
@TRIM@
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  alter @Vcon[pulse] = [ $vcc 0 10n 1n 1n 20n 1 ]
  tran 1n 2u
  meas tran iidle avg i(Vcc) from=1.5u to=2u
  let ii = -iidle
  echo "det_idle_i $vcc $&ii" >> @OUT@
  alter Vcon dc = 0
  op
  let is = -i(Vcc)
  echo "det_sense_i $vcc $&is" >> @OUT@
end
.endc
.end
