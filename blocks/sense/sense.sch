v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch-type sense amplifier on dl/dlb, enable se (active high)} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -200 0 0 {name=MNT
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 220 -230 220 -260 {lab=tail}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l1 sig_type=std_logic lab=tail}
N 220 -170 220 -140 {lab=vss}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l2 sig_type=std_logic lab=vss}
N 180 -200 140 -200 {lab=se}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=se}
N 220 -200 260 -200 {lab=vss}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -200 0 0 {name=MN1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -230 480 -260 {lab=dl}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l5 sig_type=std_logic lab=dl}
N 480 -170 480 -140 {lab=tail}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6 sig_type=std_logic lab=tail}
N 440 -200 400 -200 {lab=dlb}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=dlb}
N 480 -200 520 -200 {lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -200 0 0 {name=MN2
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 740 -230 740 -260 {lab=dlb}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l9 sig_type=std_logic lab=dlb}
N 740 -170 740 -140 {lab=tail}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l10 sig_type=std_logic lab=tail}
N 700 -200 660 -200 {lab=dl}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l11 sig_type=std_logic lab=dl}
N 740 -200 780 -200 {lab=vss}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 -200 0 0 {name=MP1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1000 -170 1000 -140 {lab=dl}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l13 sig_type=std_logic lab=dl}
N 1000 -230 1000 -260 {lab=vcc}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l14 sig_type=std_logic lab=vcc}
N 960 -200 920 -200 {lab=dlb}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 sig_type=std_logic lab=dlb}
N 1000 -200 1040 -200 {lab=vcc}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l16 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -200 0 0 {name=MP2
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1260 -170 1260 -140 {lab=dlb}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l17 sig_type=std_logic lab=dlb}
N 1260 -230 1260 -260 {lab=vcc}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l18 sig_type=std_logic lab=vcc}
N 1220 -200 1180 -200 {lab=dl}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l19 sig_type=std_logic lab=dl}
N 1260 -200 1300 -200 {lab=vcc}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l20 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MO1_p
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1520 -170 1520 -140 {lab=dout}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l21 sig_type=std_logic lab=dout}
N 1520 -230 1520 -260 {lab=vcc}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l22 sig_type=std_logic lab=vcc}
N 1480 -200 1440 -200 {lab=dlb}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l23 sig_type=std_logic lab=dlb}
N 1520 -200 1560 -200 {lab=vcc}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l24 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -200 0 0 {name=MO1_n
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1780 -230 1780 -260 {lab=dout}
C {devices/lab_pin.sym} 1780 -260 0 1 {name=l25 sig_type=std_logic lab=dout}
N 1780 -170 1780 -140 {lab=vss}
C {devices/lab_pin.sym} 1780 -140 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1740 -200 1700 -200 {lab=dlb}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l27 sig_type=std_logic lab=dlb}
N 1780 -200 1820 -200 {lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2020 -200 0 0 {name=MO2_p
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2040 -170 2040 -140 {lab=doutb}
C {devices/lab_pin.sym} 2040 -140 0 1 {name=l29 sig_type=std_logic lab=doutb}
N 2040 -230 2040 -260 {lab=vcc}
C {devices/lab_pin.sym} 2040 -260 0 1 {name=l30 sig_type=std_logic lab=vcc}
N 2000 -200 1960 -200 {lab=dl}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l31 sig_type=std_logic lab=dl}
N 2040 -200 2080 -200 {lab=vcc}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l32 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -420 0 0 {name=MO2_n
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 220 -450 220 -480 {lab=doutb}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l33 sig_type=std_logic lab=doutb}
N 220 -390 220 -360 {lab=vss}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l34 sig_type=std_logic lab=vss}
N 180 -420 140 -420 {lab=dl}
C {devices/lab_pin.sym} 140 -420 0 0 {name=l35 sig_type=std_logic lab=dl}
N 220 -420 260 -420 {lab=vss}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p37 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l37b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p38 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l38b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=se}
C {devices/ipin.sym} -100 -120 0 0 {name=p39 lab=se}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l39b sig_type=std_logic lab=se}
N -100 -80 -60 -80 {lab=dl}
C {devices/iopin.sym} -100 -80 0 0 {name=p40 lab=dl}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l40b sig_type=std_logic lab=dl}
N -100 -40 -60 -40 {lab=dlb}
C {devices/iopin.sym} -100 -40 0 0 {name=p41 lab=dlb}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l41b sig_type=std_logic lab=dlb}
N -100 0 -60 0 {lab=dout}
C {devices/opin.sym} -100 0 0 0 {name=p42 lab=dout}
C {devices/lab_pin.sym} -60 0 0 1 {name=l42b sig_type=std_logic lab=dout}
N -100 40 -60 40 {lab=doutb}
C {devices/opin.sym} -100 40 0 0 {name=p43 lab=doutb}
C {devices/lab_pin.sym} -60 40 0 1 {name=l43b sig_type=std_logic lab=doutb}
