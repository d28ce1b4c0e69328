v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T thick-oxide bitcell: PD > PG > PU} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MPU1
L=0.5
W=0.42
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
N 220 -170 220 -140 {lab=q}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l1 sig_type=std_logic lab=q}
N 220 -230 220 -260 {lab=vcc}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 sig_type=std_logic lab=vcc}
N 180 -200 140 -200 {lab=qb}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=qb}
N 220 -200 260 -200 {lab=vcc}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -200 0 0 {name=MPD1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -230 480 -260 {lab=q}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l5 sig_type=std_logic lab=q}
N 480 -170 480 -140 {lab=vss}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
N 440 -200 400 -200 {lab=qb}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=qb}
N 480 -200 520 -200 {lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -200 0 0 {name=MPU2
L=0.5
W=0.42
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
N 740 -170 740 -140 {lab=qb}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l9 sig_type=std_logic lab=qb}
N 740 -230 740 -260 {lab=vcc}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l10 sig_type=std_logic lab=vcc}
N 700 -200 660 -200 {lab=q}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l11 sig_type=std_logic lab=q}
N 740 -200 780 -200 {lab=vcc}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -200 0 0 {name=MPD2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1000 -230 1000 -260 {lab=qb}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l13 sig_type=std_logic lab=qb}
N 1000 -170 1000 -140 {lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
N 960 -200 920 -200 {lab=q}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 sig_type=std_logic lab=q}
N 1000 -200 1040 -200 {lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -200 0 0 {name=MPG1
L=0.5
W=0.6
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
N 1260 -230 1260 -260 {lab=bl}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l17 sig_type=std_logic lab=bl}
N 1260 -170 1260 -140 {lab=q}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l18 sig_type=std_logic lab=q}
N 1220 -200 1180 -200 {lab=wl}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l19 sig_type=std_logic lab=wl}
N 1260 -200 1300 -200 {lab=vss}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPG2
L=0.5
W=0.6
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
N 1520 -230 1520 -260 {lab=blb}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l21 sig_type=std_logic lab=blb}
N 1520 -170 1520 -140 {lab=qb}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l22 sig_type=std_logic lab=qb}
N 1480 -200 1440 -200 {lab=wl}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l23 sig_type=std_logic lab=wl}
N 1520 -200 1560 -200 {lab=vss}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
N -100 -200 -60 -200 {lab=bl}
C {devices/iopin.sym} -100 -200 0 0 {name=p25 lab=bl}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l25b sig_type=std_logic lab=bl}
N -100 -160 -60 -160 {lab=blb}
C {devices/iopin.sym} -100 -160 0 0 {name=p26 lab=blb}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l26b sig_type=std_logic lab=blb}
N -100 -120 -60 -120 {lab=wl}
C {devices/ipin.sym} -100 -120 0 0 {name=p27 lab=wl}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l27b sig_type=std_logic lab=wl}
N -100 -80 -60 -80 {lab=vcc}
C {devices/iopin.sym} -100 -80 0 0 {name=p28 lab=vcc}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l28b sig_type=std_logic lab=vcc}
N -100 -40 -60 -40 {lab=vss}
C {devices/iopin.sym} -100 -40 0 0 {name=p29 lab=vss}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l29b sig_type=std_logic lab=vss}
