v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=M1
W=0.42
L=0.5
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
N 220 -630 280 -630 {lab=vcc}
C {devices/lab_pin.sym} 280 -630 2 0 {name=l1 sig_type=std_logic lab=vcc}
N 180 -600 120 -600 {lab=vcon}
C {devices/lab_pin.sym} 120 -600 0 0 {name=l2 sig_type=std_logic lab=vcon}
N 220 -570 280 -570 {lab=vconb}
C {devices/lab_pin.sym} 280 -570 2 0 {name=l3 sig_type=std_logic lab=vconb}
N 220 -600 280 -600 {lab=vcc}
C {devices/lab_pin.sym} 280 -600 2 0 {name=l4 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -600 0 0 {name=M2
W=0.42
L=0.5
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
N 520 -630 580 -630 {lab=vconb}
C {devices/lab_pin.sym} 580 -630 2 0 {name=l5 sig_type=std_logic lab=vconb}
N 480 -600 420 -600 {lab=vcon}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l6 sig_type=std_logic lab=vcon}
N 520 -570 580 -570 {lab=vss}
C {devices/lab_pin.sym} 580 -570 2 0 {name=l7 sig_type=std_logic lab=vss}
N 520 -600 580 -600 {lab=vss}
C {devices/lab_pin.sym} 580 -600 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -600 0 0 {name=M3
W=0.42
L=0.5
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
N 820 -630 880 -630 {lab=vcc}
C {devices/lab_pin.sym} 880 -630 2 0 {name=l9 sig_type=std_logic lab=vcc}
N 780 -600 720 -600 {lab=vconb}
C {devices/lab_pin.sym} 720 -600 0 0 {name=l10 sig_type=std_logic lab=vconb}
N 820 -570 880 -570 {lab=vcond}
C {devices/lab_pin.sym} 880 -570 2 0 {name=l11 sig_type=std_logic lab=vcond}
N 820 -600 880 -600 {lab=vcc}
C {devices/lab_pin.sym} 880 -600 2 0 {name=l12 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -600 0 0 {name=M4
W=0.42
L=0.5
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
N 1120 -630 1180 -630 {lab=vcond}
C {devices/lab_pin.sym} 1180 -630 2 0 {name=l13 sig_type=std_logic lab=vcond}
N 1080 -600 1020 -600 {lab=vconb}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l14 sig_type=std_logic lab=vconb}
N 1120 -570 1180 -570 {lab=vss}
C {devices/lab_pin.sym} 1180 -570 2 0 {name=l15 sig_type=std_logic lab=vss}
N 1120 -600 1180 -600 {lab=vss}
C {devices/lab_pin.sym} 1180 -600 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -600 0 0 {name=MP1
W=1
L=0.5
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
N 1420 -630 1480 -630 {lab=vcc}
C {devices/lab_pin.sym} 1480 -630 2 0 {name=l17 sig_type=std_logic lab=vcc}
N 1380 -600 1320 -600 {lab=vcond}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l18 sig_type=std_logic lab=vcond}
N 1420 -570 1480 -570 {lab=a}
C {devices/lab_pin.sym} 1480 -570 2 0 {name=l19 sig_type=std_logic lab=a}
N 1420 -600 1480 -600 {lab=vcc}
C {devices/lab_pin.sym} 1480 -600 2 0 {name=l20 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -600 0 0 {name=D1
W=1
L=4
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
N 1720 -630 1780 -630 {lab=a}
C {devices/lab_pin.sym} 1780 -630 2 0 {name=l21 sig_type=std_logic lab=a}
N 1680 -600 1620 -600 {lab=n2}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l22 sig_type=std_logic lab=n2}
N 1720 -570 1780 -570 {lab=n2}
C {devices/lab_pin.sym} 1780 -570 2 0 {name=l23 sig_type=std_logic lab=n2}
N 1720 -600 1780 -600 {lab=vcc}
C {devices/lab_pin.sym} 1780 -600 2 0 {name=l24 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -350 0 0 {name=MN2
W=0.42
L=10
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
N 220 -380 280 -380 {lab=n2}
C {devices/lab_pin.sym} 280 -380 2 0 {name=l25 sig_type=std_logic lab=n2}
N 180 -350 120 -350 {lab=vcc}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l26 sig_type=std_logic lab=vcc}
N 220 -320 280 -320 {lab=vss}
C {devices/lab_pin.sym} 280 -320 2 0 {name=l27 sig_type=std_logic lab=vss}
N 220 -350 280 -350 {lab=vss}
C {devices/lab_pin.sym} 280 -350 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -350 0 0 {name=IP1
W=0.5
L=4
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
N 520 -380 580 -380 {lab=vcc}
C {devices/lab_pin.sym} 580 -380 2 0 {name=l29 sig_type=std_logic lab=vcc}
N 480 -350 420 -350 {lab=n2}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l30 sig_type=std_logic lab=n2}
N 520 -320 580 -320 {lab=o1}
C {devices/lab_pin.sym} 580 -320 2 0 {name=l31 sig_type=std_logic lab=o1}
N 520 -350 580 -350 {lab=vcc}
C {devices/lab_pin.sym} 580 -350 2 0 {name=l32 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -350 0 0 {name=IN1
W=2
L=1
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
N 820 -380 880 -380 {lab=o1}
C {devices/lab_pin.sym} 880 -380 2 0 {name=l33 sig_type=std_logic lab=o1}
N 780 -350 720 -350 {lab=n2}
C {devices/lab_pin.sym} 720 -350 0 0 {name=l34 sig_type=std_logic lab=n2}
N 820 -320 880 -320 {lab=vss}
C {devices/lab_pin.sym} 880 -320 2 0 {name=l35 sig_type=std_logic lab=vss}
N 820 -350 880 -350 {lab=vss}
C {devices/lab_pin.sym} 880 -350 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -350 0 0 {name=TN1
W=0.42
L=0.5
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
N 1120 -380 1180 -380 {lab=x}
C {devices/lab_pin.sym} 1180 -380 2 0 {name=l37 sig_type=std_logic lab=x}
N 1080 -350 1020 -350 {lab=vconb}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l38 sig_type=std_logic lab=vconb}
N 1120 -320 1180 -320 {lab=o1}
C {devices/lab_pin.sym} 1180 -320 2 0 {name=l39 sig_type=std_logic lab=o1}
N 1120 -350 1180 -350 {lab=vss}
C {devices/lab_pin.sym} 1180 -350 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -350 0 0 {name=TP1
W=0.42
L=0.5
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
N 1420 -380 1480 -380 {lab=o1}
C {devices/lab_pin.sym} 1480 -380 2 0 {name=l41 sig_type=std_logic lab=o1}
N 1380 -350 1320 -350 {lab=vcon}
C {devices/lab_pin.sym} 1320 -350 0 0 {name=l42 sig_type=std_logic lab=vcon}
N 1420 -320 1480 -320 {lab=x}
C {devices/lab_pin.sym} 1480 -320 2 0 {name=l43 sig_type=std_logic lab=x}
N 1420 -350 1480 -350 {lab=vcc}
C {devices/lab_pin.sym} 1480 -350 2 0 {name=l44 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -350 0 0 {name=I2P
W=0.42
L=0.5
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
N 1720 -380 1780 -380 {lab=vcc}
C {devices/lab_pin.sym} 1780 -380 2 0 {name=l45 sig_type=std_logic lab=vcc}
N 1680 -350 1620 -350 {lab=x}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l46 sig_type=std_logic lab=x}
N 1720 -320 1780 -320 {lab=y}
C {devices/lab_pin.sym} 1780 -320 2 0 {name=l47 sig_type=std_logic lab=y}
N 1720 -350 1780 -350 {lab=vcc}
C {devices/lab_pin.sym} 1780 -350 2 0 {name=l48 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=I2N
W=0.42
L=0.5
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
N 220 -130 280 -130 {lab=y}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l49 sig_type=std_logic lab=y}
N 180 -100 120 -100 {lab=x}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l50 sig_type=std_logic lab=x}
N 220 -70 280 -70 {lab=vss}
C {devices/lab_pin.sym} 280 -70 2 0 {name=l51 sig_type=std_logic lab=vss}
N 220 -100 280 -100 {lab=vss}
C {devices/lab_pin.sym} 280 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=I3P
W=0.84
L=0.5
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
N 520 -130 580 -130 {lab=vcc}
C {devices/lab_pin.sym} 580 -130 2 0 {name=l53 sig_type=std_logic lab=vcc}
N 480 -100 420 -100 {lab=y}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l54 sig_type=std_logic lab=y}
N 520 -70 580 -70 {lab=detout}
C {devices/lab_pin.sym} 580 -70 2 0 {name=l55 sig_type=std_logic lab=detout}
N 520 -100 580 -100 {lab=vcc}
C {devices/lab_pin.sym} 580 -100 2 0 {name=l56 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=I3N
W=0.42
L=0.5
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
N 820 -130 880 -130 {lab=detout}
C {devices/lab_pin.sym} 880 -130 2 0 {name=l57 sig_type=std_logic lab=detout}
N 780 -100 720 -100 {lab=y}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l58 sig_type=std_logic lab=y}
N 820 -70 880 -70 {lab=vss}
C {devices/lab_pin.sym} 880 -70 2 0 {name=l59 sig_type=std_logic lab=vss}
N 820 -100 880 -100 {lab=vss}
C {devices/lab_pin.sym} 880 -100 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -100 0 0 {name=TN2
W=0.42
L=1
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
N 1120 -130 1180 -130 {lab=x}
C {devices/lab_pin.sym} 1180 -130 2 0 {name=l61 sig_type=std_logic lab=x}
N 1080 -100 1020 -100 {lab=vcon}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l62 sig_type=std_logic lab=vcon}
N 1120 -70 1180 -70 {lab=detout}
C {devices/lab_pin.sym} 1180 -70 2 0 {name=l63 sig_type=std_logic lab=detout}
N 1120 -100 1180 -100 {lab=vss}
C {devices/lab_pin.sym} 1180 -100 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=TP2
W=0.42
L=1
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
N 1420 -130 1480 -130 {lab=detout}
C {devices/lab_pin.sym} 1480 -130 2 0 {name=l65 sig_type=std_logic lab=detout}
N 1380 -100 1320 -100 {lab=vconb}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l66 sig_type=std_logic lab=vconb}
N 1420 -70 1480 -70 {lab=x}
C {devices/lab_pin.sym} 1480 -70 2 0 {name=l67 sig_type=std_logic lab=x}
N 1420 -100 1480 -100 {lab=vcc}
C {devices/lab_pin.sym} 1480 -100 2 0 {name=l68 sig_type=std_logic lab=vcc}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vcc}
N -200 -600 -140 -600 {lab=vcc}
C {devices/lab_pin.sym} -140 -600 2 0 {name=l69 sig_type=std_logic lab=vcc}
C {devices/iopin.sym} -200 -540 0 0 {name=p2 lab=vss}
N -200 -540 -140 -540 {lab=vss}
C {devices/lab_pin.sym} -140 -540 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/ipin.sym} -200 -480 0 0 {name=p3 lab=vcon}
N -200 -480 -140 -480 {lab=vcon}
C {devices/lab_pin.sym} -140 -480 2 0 {name=l71 sig_type=std_logic lab=vcon}
C {devices/opin.sym} -200 -420 0 0 {name=p4 lab=detout}
N -200 -420 -140 -420 {lab=detout}
C {devices/lab_pin.sym} -140 -420 2 0 {name=l72 sig_type=std_logic lab=detout}
