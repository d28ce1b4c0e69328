* detector: supply current idle (vcon high) and while sensing (vcon low)
* figures: det_idle_i det_sense_i
* dut: detector
* The die's trim code is wired on trim0..5 (TRIM placeholder, from tb_trim at this corner).
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.3
Vss vss 0 0
Vcon vcon 0 3.3
@TRIM@
Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  alter Vcon dc = $vcc
  op
  let ii = -i(Vcc)
  echo "det_idle_i $vcc $&ii" >> @OUT@
  alter Vcon dc = 0
  op
  let is = -i(Vcc)
  echo "det_sense_i $vcc $&is" >> @OUT@
end
.endc
.end
