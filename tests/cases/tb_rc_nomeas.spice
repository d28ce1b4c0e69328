* RC step test for the runner: tau = R*C = 1 ns; the 50% delay is ln2 * tau
* figures: t50
* corner @CORNER@ temp @TEMP@ (unused: no model library needed)
.param rval=1k cval=1p
V1 in 0 pulse(0 1 0 1p 1p 20n 40n)
R1 in out {rval}
C1 out 0 {cval}
.control
foreach vcc @VCCS@
  alter v1 pulse = [ 0 $vcc 0 1p 1p 20n 40n ]
  tran 5p 10n
  let vh = $vcc/2
  let vtop = $vcc*2
  meas tran t50 when v(out)=$&vtop rise=1
  echo "t50 $vcc $&t50" >> @OUT@
end
.endc
.end
