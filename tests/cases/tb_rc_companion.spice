* RC step with a companion circuit for the runner: t50 = ln2 * tau here, half = vcc/2 there
* figures: t50 half
* companion: tb_rc_companion_cells.spice
* corner @CORNER@ (unused: no model library needed)
.param vcc=1 rval=1k cval=1p
V1 in 0 pulse(0 {vcc} 0 1p 1p 20n 40n)
R1 in out {rval}
C1 out 0 {cval}
.control
* the pattern of the benches that use one: the companion set by alter, this circuit by
* alterparam + reset (1 after each reset, the companion 2)
source tb_rc_companion_cells.spice
setcirc 2
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  tran 5p 10n
  let vh = $vcc/2
  meas tran t50 when v(out)=$&vh rise=1
  echo "t50 $vcc $&t50" >> @OUT@
  setcirc 2
  alter Vd dc = $vcc
  op
  echo "half $vcc $&v(mid)" >> @OUT@
  setcirc 1
end
.endc
.end
