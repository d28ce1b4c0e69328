v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline driver: sel -> INV1 -> INV2 -> wl (fingers of one height: the row pitch)} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MP1
L=0.5
W=4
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
N 220 -170 220 -140 {lab=selb}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l1 sig_type=std_logic lab=selb}
N 220 -230 220 -260 {lab=vcc}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 sig_type=std_logic lab=vcc}
N 180 -200 140 -200 {lab=sel}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=sel}
N 220 -200 260 -200 {lab=vcc}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -200 0 0 {name=MN1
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
N 480 -230 480 -260 {lab=selb}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l5 sig_type=std_logic lab=selb}
N 480 -170 480 -140 {lab=vss}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
N 440 -200 400 -200 {lab=sel}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=sel}
N 480 -200 520 -200 {lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -200 0 0 {name=MP2
L=0.5
W=12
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
N 740 -170 740 -140 {lab=wl}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l9 sig_type=std_logic lab=wl}
N 740 -230 740 -260 {lab=vcc}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l10 sig_type=std_logic lab=vcc}
N 700 -200 660 -200 {lab=selb}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l11 sig_type=std_logic lab=selb}
N 740 -200 780 -200 {lab=vcc}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -200 0 0 {name=MN2
L=0.5
W=6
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
N 1000 -230 1000 -260 {lab=wl}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l13 sig_type=std_logic lab=wl}
N 1000 -170 1000 -140 {lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
N 960 -200 920 -200 {lab=selb}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 sig_type=std_logic lab=selb}
N 1000 -200 1040 -200 {lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p17 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l17b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p18 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l18b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=sel}
C {devices/ipin.sym} -100 -120 0 0 {name=p19 lab=sel}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l19b sig_type=std_logic lab=sel}
N -100 -80 -60 -80 {lab=wl}
C {devices/opin.sym} -100 -80 0 0 {name=p20 lab=wl}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l20b sig_type=std_logic lab=wl}
