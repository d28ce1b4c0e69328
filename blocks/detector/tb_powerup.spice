* tb_powerup: the detector's decision at power-up, before any strobe (spec row powerup_drive)
* figures: powerup_drive
* dut: detector
* vcc ramps 0 -> each supply in 1 us and in 100 us with vcon tied to vcc (idle, latch closed:
* no strobe yet), trim bits as the die's code holds them (TRIM placeholder; a 1 bit rises with
* vcc).  The latch is skewed (I2 and I3 sizes, blocks/design.toml; XCY, XCZ) so that it
* settles holding full drive.  powerup_drive = 1 if detout ends low (half drive): a write
* before the first strobe would then be 17-19 % slower at 3.0 V.  One line per ramp.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3 tramp=1u
Vcc vcc 0 pwl(0 0 {tramp} {vcc})
Vss vss 0 0
@TRIM@
Xdut vcc vss vcc trim0 trim1 trim2 trim3 trim4 trim5 detout detector
Cl detout 0 20f
.control
* the run starts from 0 V everywhere (uic): a real supply ramp, not an operating point
foreach vcc @VCCS@
  alterparam vcc=$vcc
  alterparam tramp=1u
  reset
  tran 1n 1.2u uic
  meas tran dv find v(detout) at=1.19u
  let half = dv lt ($vcc / 2)
  echo "powerup_drive $vcc $&half" >> @OUT@
  alterparam tramp=100u
  reset
  tran 100n 110u uic
  meas tran dv find v(detout) at=109u
  let half = dv lt ($vcc / 2)
  echo "powerup_drive $vcc $&half" >> @OUT@
end
quit
.endc
.end
