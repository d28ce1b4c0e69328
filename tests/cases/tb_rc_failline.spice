* RC step test for the runner's failure line: tb_rc, and a deck that finds its point invalid
* above 1.5 V (a planted failure, whatever the RC does); above 2.5 V a .meas fails too (out
* never reaches 2 x vcc), so ngspice prints an error beside the deck's FAIL line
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
  meas tran t50 when v(out)=$&vh rise=1
  echo "t50 $vcc $&t50" >> @OUT@
  if $vcc > 1.5
    echo "FAIL $vcc planted failure above 1.5 V" >> @OUT@
  end
  if $vcc > 2.5
    let vtop = $vcc*2
    meas tran tnever when v(out)=$&vtop rise=1
  end
end
.endc
.end
