* tb_fo4: fan-out-of-4 inverter of the input drivers' devices (g5v0d10v5, L 0.5, pfet 2x nfet)
* figures: fo4_tphl fo4_tplh fo4_trise fo4_tfall
* Calibrates the hand rule of blocks/input_driver/README.md (R_eq C per stage) and gives the
* edge of a real gate (the clock edge of tb_write_time_clk).  Kit devices only (no DUT).
* A chain 0.42 -> 1.68 -> 6.72 -> 26.88 um (nfet) -> 107.52 um load stage: the third
* inverter (x3) drives four times its own size and is driven by a stage that does the same,
* so its input edge is an FO4 edge too.  tphl/tplh: x3 input 50 % -> output 50 %;
* trise/tfall: x3 output 10-90 %.
.lib @LIB@ @CORNER@
.temp @TEMP@
.option klu
.param vcc=3.3
.subckt fo4inv a y vcc vss wn=0.42
XP y a vcc vcc sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W={2*wn} nf=1 ad={2*wn*0.29} as={2*wn*0.29}
+ pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} nrd={0.29/(2*wn)} nrs={0.29/(2*wn)} sa=0 sb=0 sd=0 m=1
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={wn} nf=1 ad={wn*0.29} as={wn*0.29}
+ pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 m=1
.ends
Vvcc vcc 0 {vcc}
Vin in 0 pwl(0 0 1n 0 1.1n {vcc} 5n {vcc} 5.1n 0)
x1 in a vcc 0 fo4inv wn=0.42
x2 a b vcc 0 fo4inv wn=1.68
x3 b c vcc 0 fo4inv wn=6.72
x4 c d vcc 0 fo4inv wn=26.88
x5 d e vcc 0 fo4inv wn=107.52
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  tran 1p 10n
  let vh = $vcc/2
  let v10 = $vcc*0.1
  let v90 = $vcc*0.9
  meas tran tphl trig v(b) val=$&vh rise=1 targ v(c) val=$&vh fall=1
  meas tran tplh trig v(b) val=$&vh fall=1 targ v(c) val=$&vh rise=1
  meas tran r10 when v(c)=$&v10 rise=1
  meas tran r90 when v(c)=$&v90 rise=1
  meas tran f90 when v(c)=$&v90 fall=1
  meas tran f10 when v(c)=$&v10 fall=1
  let trise = r90 - r10
  let tfall = f10 - f90
  echo "fo4_tphl $vcc $&tphl" >> @OUT@
  echo "fo4_tplh $vcc $&tplh" >> @OUT@
  echo "fo4_trise $vcc $&trise" >> @OUT@
  echo "fo4_tfall $vcc $&tfall" >> @OUT@
end
quit
.endc
.end
