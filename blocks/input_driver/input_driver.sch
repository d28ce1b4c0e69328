v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input drivers: one thick-oxide inverter chain per slice input (bench stimuli)} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=MPCB1_p
L=0.5
W=0.84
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
N 220 -170 220 -140 {lab=pcb_1}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l1 sig_type=std_logic lab=pcb_1}
N 220 -230 220 -260 {lab=vcc}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 sig_type=std_logic lab=vcc}
N 180 -200 140 -200 {lab=pcb_in}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 sig_type=std_logic lab=pcb_in}
N 220 -200 260 -200 {lab=vcc}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l4 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -200 0 0 {name=MPCB1_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -230 480 -260 {lab=pcb_1}
C {devices/lab_pin.sym} 480 -260 0 1 {name=l5 sig_type=std_logic lab=pcb_1}
N 480 -170 480 -140 {lab=vss}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l6 sig_type=std_logic lab=vss}
N 440 -200 400 -200 {lab=pcb_in}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=pcb_in}
N 480 -200 520 -200 {lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -200 0 0 {name=MPCB2_p
L=0.5
W=2.36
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
N 740 -170 740 -140 {lab=pcb_2}
C {devices/lab_pin.sym} 740 -140 0 1 {name=l9 sig_type=std_logic lab=pcb_2}
N 740 -230 740 -260 {lab=vcc}
C {devices/lab_pin.sym} 740 -260 0 1 {name=l10 sig_type=std_logic lab=vcc}
N 700 -200 660 -200 {lab=pcb_1}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l11 sig_type=std_logic lab=pcb_1}
N 740 -200 780 -200 {lab=vcc}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l12 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -200 0 0 {name=MPCB2_n
L=0.5
W=1.18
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
N 1000 -230 1000 -260 {lab=pcb_2}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l13 sig_type=std_logic lab=pcb_2}
N 1000 -170 1000 -140 {lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
N 960 -200 920 -200 {lab=pcb_1}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l15 sig_type=std_logic lab=pcb_1}
N 1000 -200 1040 -200 {lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -200 0 0 {name=MPCB3_p
L=0.5
W=6.68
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
N 1260 -170 1260 -140 {lab=pcb_3}
C {devices/lab_pin.sym} 1260 -140 0 1 {name=l17 sig_type=std_logic lab=pcb_3}
N 1260 -230 1260 -260 {lab=vcc}
C {devices/lab_pin.sym} 1260 -260 0 1 {name=l18 sig_type=std_logic lab=vcc}
N 1220 -200 1180 -200 {lab=pcb_2}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l19 sig_type=std_logic lab=pcb_2}
N 1260 -200 1300 -200 {lab=vcc}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l20 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPCB3_n
L=0.5
W=3.34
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
N 1520 -230 1520 -260 {lab=pcb_3}
C {devices/lab_pin.sym} 1520 -260 0 1 {name=l21 sig_type=std_logic lab=pcb_3}
N 1520 -170 1520 -140 {lab=vss}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l22 sig_type=std_logic lab=vss}
N 1480 -200 1440 -200 {lab=pcb_2}
C {devices/lab_pin.sym} 1440 -200 0 0 {name=l23 sig_type=std_logic lab=pcb_2}
N 1520 -200 1560 -200 {lab=vss}
C {devices/lab_pin.sym} 1560 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -200 0 0 {name=MPCB4_p
L=0.5
W=18.82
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
N 1780 -170 1780 -140 {lab=pcb}
C {devices/lab_pin.sym} 1780 -140 0 1 {name=l25 sig_type=std_logic lab=pcb}
N 1780 -230 1780 -260 {lab=vcc}
C {devices/lab_pin.sym} 1780 -260 0 1 {name=l26 sig_type=std_logic lab=vcc}
N 1740 -200 1700 -200 {lab=pcb_3}
C {devices/lab_pin.sym} 1700 -200 0 0 {name=l27 sig_type=std_logic lab=pcb_3}
N 1780 -200 1820 -200 {lab=vcc}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -200 0 0 {name=MPCB4_n
L=0.5
W=9.41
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
N 2040 -230 2040 -260 {lab=pcb}
C {devices/lab_pin.sym} 2040 -260 0 1 {name=l29 sig_type=std_logic lab=pcb}
N 2040 -170 2040 -140 {lab=vss}
C {devices/lab_pin.sym} 2040 -140 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2000 -200 1960 -200 {lab=pcb_3}
C {devices/lab_pin.sym} 1960 -200 0 0 {name=l31 sig_type=std_logic lab=pcb_3}
N 2040 -200 2080 -200 {lab=vss}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -420 0 0 {name=MWL1_p
L=0.5
W=0.84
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
N 220 -390 220 -360 {lab=wl_1}
C {devices/lab_pin.sym} 220 -360 0 1 {name=l33 sig_type=std_logic lab=wl_1}
N 220 -450 220 -480 {lab=vcc}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l34 sig_type=std_logic lab=vcc}
N 180 -420 140 -420 {lab=wl_in}
C {devices/lab_pin.sym} 140 -420 0 0 {name=l35 sig_type=std_logic lab=wl_in}
N 220 -420 260 -420 {lab=vcc}
C {devices/lab_pin.sym} 260 -420 0 1 {name=l36 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -420 0 0 {name=MWL1_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -450 480 -480 {lab=wl_1}
C {devices/lab_pin.sym} 480 -480 0 1 {name=l37 sig_type=std_logic lab=wl_1}
N 480 -390 480 -360 {lab=vss}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l38 sig_type=std_logic lab=vss}
N 440 -420 400 -420 {lab=wl_in}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l39 sig_type=std_logic lab=wl_in}
N 480 -420 520 -420 {lab=vss}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -420 0 0 {name=MWL2_p
L=0.5
W=1.4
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
N 740 -390 740 -360 {lab=wl}
C {devices/lab_pin.sym} 740 -360 0 1 {name=l41 sig_type=std_logic lab=wl}
N 740 -450 740 -480 {lab=vcc}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l42 sig_type=std_logic lab=vcc}
N 700 -420 660 -420 {lab=wl_1}
C {devices/lab_pin.sym} 660 -420 0 0 {name=l43 sig_type=std_logic lab=wl_1}
N 740 -420 780 -420 {lab=vcc}
C {devices/lab_pin.sym} 780 -420 0 1 {name=l44 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -420 0 0 {name=MWL2_n
L=0.5
W=0.7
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
N 1000 -450 1000 -480 {lab=wl}
C {devices/lab_pin.sym} 1000 -480 0 1 {name=l45 sig_type=std_logic lab=wl}
N 1000 -390 1000 -360 {lab=vss}
C {devices/lab_pin.sym} 1000 -360 0 1 {name=l46 sig_type=std_logic lab=vss}
N 960 -420 920 -420 {lab=wl_1}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l47 sig_type=std_logic lab=wl_1}
N 1000 -420 1040 -420 {lab=vss}
C {devices/lab_pin.sym} 1040 -420 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -420 0 0 {name=MSEL01_p
L=0.5
W=0.84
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
N 1260 -390 1260 -360 {lab=sel0_1}
C {devices/lab_pin.sym} 1260 -360 0 1 {name=l49 sig_type=std_logic lab=sel0_1}
N 1260 -450 1260 -480 {lab=vcc}
C {devices/lab_pin.sym} 1260 -480 0 1 {name=l50 sig_type=std_logic lab=vcc}
N 1220 -420 1180 -420 {lab=sel0_in}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l51 sig_type=std_logic lab=sel0_in}
N 1260 -420 1300 -420 {lab=vcc}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l52 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -420 0 0 {name=MSEL01_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1520 -450 1520 -480 {lab=sel0_1}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l53 sig_type=std_logic lab=sel0_1}
N 1520 -390 1520 -360 {lab=vss}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l54 sig_type=std_logic lab=vss}
N 1480 -420 1440 -420 {lab=sel0_in}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l55 sig_type=std_logic lab=sel0_in}
N 1520 -420 1560 -420 {lab=vss}
C {devices/lab_pin.sym} 1560 -420 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -420 0 0 {name=MSEL02_p
L=0.5
W=2.34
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
N 1780 -390 1780 -360 {lab=sel0}
C {devices/lab_pin.sym} 1780 -360 0 1 {name=l57 sig_type=std_logic lab=sel0}
N 1780 -450 1780 -480 {lab=vcc}
C {devices/lab_pin.sym} 1780 -480 0 1 {name=l58 sig_type=std_logic lab=vcc}
N 1740 -420 1700 -420 {lab=sel0_1}
C {devices/lab_pin.sym} 1700 -420 0 0 {name=l59 sig_type=std_logic lab=sel0_1}
N 1780 -420 1820 -420 {lab=vcc}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l60 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -420 0 0 {name=MSEL02_n
L=0.5
W=1.17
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
N 2040 -450 2040 -480 {lab=sel0}
C {devices/lab_pin.sym} 2040 -480 0 1 {name=l61 sig_type=std_logic lab=sel0}
N 2040 -390 2040 -360 {lab=vss}
C {devices/lab_pin.sym} 2040 -360 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2000 -420 1960 -420 {lab=sel0_1}
C {devices/lab_pin.sym} 1960 -420 0 0 {name=l63 sig_type=std_logic lab=sel0_1}
N 2040 -420 2080 -420 {lab=vss}
C {devices/lab_pin.sym} 2080 -420 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -640 0 0 {name=MSEL11_p
L=0.5
W=0.84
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
N 220 -610 220 -580 {lab=sel1_1}
C {devices/lab_pin.sym} 220 -580 0 1 {name=l65 sig_type=std_logic lab=sel1_1}
N 220 -670 220 -700 {lab=vcc}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l66 sig_type=std_logic lab=vcc}
N 180 -640 140 -640 {lab=sel1_in}
C {devices/lab_pin.sym} 140 -640 0 0 {name=l67 sig_type=std_logic lab=sel1_in}
N 220 -640 260 -640 {lab=vcc}
C {devices/lab_pin.sym} 260 -640 0 1 {name=l68 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -640 0 0 {name=MSEL11_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -670 480 -700 {lab=sel1_1}
C {devices/lab_pin.sym} 480 -700 0 1 {name=l69 sig_type=std_logic lab=sel1_1}
N 480 -610 480 -580 {lab=vss}
C {devices/lab_pin.sym} 480 -580 0 1 {name=l70 sig_type=std_logic lab=vss}
N 440 -640 400 -640 {lab=sel1_in}
C {devices/lab_pin.sym} 400 -640 0 0 {name=l71 sig_type=std_logic lab=sel1_in}
N 480 -640 520 -640 {lab=vss}
C {devices/lab_pin.sym} 520 -640 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -640 0 0 {name=MSEL12_p
L=0.5
W=2.32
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
N 740 -610 740 -580 {lab=sel1}
C {devices/lab_pin.sym} 740 -580 0 1 {name=l73 sig_type=std_logic lab=sel1}
N 740 -670 740 -700 {lab=vcc}
C {devices/lab_pin.sym} 740 -700 0 1 {name=l74 sig_type=std_logic lab=vcc}
N 700 -640 660 -640 {lab=sel1_1}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l75 sig_type=std_logic lab=sel1_1}
N 740 -640 780 -640 {lab=vcc}
C {devices/lab_pin.sym} 780 -640 0 1 {name=l76 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -640 0 0 {name=MSEL12_n
L=0.5
W=1.16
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
N 1000 -670 1000 -700 {lab=sel1}
C {devices/lab_pin.sym} 1000 -700 0 1 {name=l77 sig_type=std_logic lab=sel1}
N 1000 -610 1000 -580 {lab=vss}
C {devices/lab_pin.sym} 1000 -580 0 1 {name=l78 sig_type=std_logic lab=vss}
N 960 -640 920 -640 {lab=sel1_1}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l79 sig_type=std_logic lab=sel1_1}
N 1000 -640 1040 -640 {lab=vss}
C {devices/lab_pin.sym} 1040 -640 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -640 0 0 {name=MDIN1_p
L=0.5
W=0.84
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
N 1260 -610 1260 -580 {lab=din_1}
C {devices/lab_pin.sym} 1260 -580 0 1 {name=l81 sig_type=std_logic lab=din_1}
N 1260 -670 1260 -700 {lab=vcc}
C {devices/lab_pin.sym} 1260 -700 0 1 {name=l82 sig_type=std_logic lab=vcc}
N 1220 -640 1180 -640 {lab=din_in}
C {devices/lab_pin.sym} 1180 -640 0 0 {name=l83 sig_type=std_logic lab=din_in}
N 1260 -640 1300 -640 {lab=vcc}
C {devices/lab_pin.sym} 1300 -640 0 1 {name=l84 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -640 0 0 {name=MDIN1_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1520 -670 1520 -700 {lab=din_1}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l85 sig_type=std_logic lab=din_1}
N 1520 -610 1520 -580 {lab=vss}
C {devices/lab_pin.sym} 1520 -580 0 1 {name=l86 sig_type=std_logic lab=vss}
N 1480 -640 1440 -640 {lab=din_in}
C {devices/lab_pin.sym} 1440 -640 0 0 {name=l87 sig_type=std_logic lab=din_in}
N 1520 -640 1560 -640 {lab=vss}
C {devices/lab_pin.sym} 1560 -640 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -640 0 0 {name=MDIN2_p
L=0.5
W=1.4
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
N 1780 -610 1780 -580 {lab=din}
C {devices/lab_pin.sym} 1780 -580 0 1 {name=l89 sig_type=std_logic lab=din}
N 1780 -670 1780 -700 {lab=vcc}
C {devices/lab_pin.sym} 1780 -700 0 1 {name=l90 sig_type=std_logic lab=vcc}
N 1740 -640 1700 -640 {lab=din_1}
C {devices/lab_pin.sym} 1700 -640 0 0 {name=l91 sig_type=std_logic lab=din_1}
N 1780 -640 1820 -640 {lab=vcc}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=l92 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -640 0 0 {name=MDIN2_n
L=0.5
W=0.7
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
N 2040 -670 2040 -700 {lab=din}
C {devices/lab_pin.sym} 2040 -700 0 1 {name=l93 sig_type=std_logic lab=din}
N 2040 -610 2040 -580 {lab=vss}
C {devices/lab_pin.sym} 2040 -580 0 1 {name=l94 sig_type=std_logic lab=vss}
N 2000 -640 1960 -640 {lab=din_1}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l95 sig_type=std_logic lab=din_1}
N 2040 -640 2080 -640 {lab=vss}
C {devices/lab_pin.sym} 2080 -640 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -860 0 0 {name=MWE1_p
L=0.5
W=0.84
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
N 220 -830 220 -800 {lab=we_1}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l97 sig_type=std_logic lab=we_1}
N 220 -890 220 -920 {lab=vcc}
C {devices/lab_pin.sym} 220 -920 0 1 {name=l98 sig_type=std_logic lab=vcc}
N 180 -860 140 -860 {lab=we_in}
C {devices/lab_pin.sym} 140 -860 0 0 {name=l99 sig_type=std_logic lab=we_in}
N 220 -860 260 -860 {lab=vcc}
C {devices/lab_pin.sym} 260 -860 0 1 {name=l100 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -860 0 0 {name=MWE1_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -890 480 -920 {lab=we_1}
C {devices/lab_pin.sym} 480 -920 0 1 {name=l101 sig_type=std_logic lab=we_1}
N 480 -830 480 -800 {lab=vss}
C {devices/lab_pin.sym} 480 -800 0 1 {name=l102 sig_type=std_logic lab=vss}
N 440 -860 400 -860 {lab=we_in}
C {devices/lab_pin.sym} 400 -860 0 0 {name=l103 sig_type=std_logic lab=we_in}
N 480 -860 520 -860 {lab=vss}
C {devices/lab_pin.sym} 520 -860 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -860 0 0 {name=MWE2_p
L=0.5
W=2.36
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
N 740 -830 740 -800 {lab=we_2}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l105 sig_type=std_logic lab=we_2}
N 740 -890 740 -920 {lab=vcc}
C {devices/lab_pin.sym} 740 -920 0 1 {name=l106 sig_type=std_logic lab=vcc}
N 700 -860 660 -860 {lab=we_1}
C {devices/lab_pin.sym} 660 -860 0 0 {name=l107 sig_type=std_logic lab=we_1}
N 740 -860 780 -860 {lab=vcc}
C {devices/lab_pin.sym} 780 -860 0 1 {name=l108 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -860 0 0 {name=MWE2_n
L=0.5
W=1.18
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
N 1000 -890 1000 -920 {lab=we_2}
C {devices/lab_pin.sym} 1000 -920 0 1 {name=l109 sig_type=std_logic lab=we_2}
N 1000 -830 1000 -800 {lab=vss}
C {devices/lab_pin.sym} 1000 -800 0 1 {name=l110 sig_type=std_logic lab=vss}
N 960 -860 920 -860 {lab=we_1}
C {devices/lab_pin.sym} 920 -860 0 0 {name=l111 sig_type=std_logic lab=we_1}
N 1000 -860 1040 -860 {lab=vss}
C {devices/lab_pin.sym} 1040 -860 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -860 0 0 {name=MWE3_p
L=0.5
W=6.64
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
N 1260 -830 1260 -800 {lab=we_3}
C {devices/lab_pin.sym} 1260 -800 0 1 {name=l113 sig_type=std_logic lab=we_3}
N 1260 -890 1260 -920 {lab=vcc}
C {devices/lab_pin.sym} 1260 -920 0 1 {name=l114 sig_type=std_logic lab=vcc}
N 1220 -860 1180 -860 {lab=we_2}
C {devices/lab_pin.sym} 1180 -860 0 0 {name=l115 sig_type=std_logic lab=we_2}
N 1260 -860 1300 -860 {lab=vcc}
C {devices/lab_pin.sym} 1300 -860 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -860 0 0 {name=MWE3_n
L=0.5
W=3.32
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
N 1520 -890 1520 -920 {lab=we_3}
C {devices/lab_pin.sym} 1520 -920 0 1 {name=l117 sig_type=std_logic lab=we_3}
N 1520 -830 1520 -800 {lab=vss}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l118 sig_type=std_logic lab=vss}
N 1480 -860 1440 -860 {lab=we_2}
C {devices/lab_pin.sym} 1440 -860 0 0 {name=l119 sig_type=std_logic lab=we_2}
N 1520 -860 1560 -860 {lab=vss}
C {devices/lab_pin.sym} 1560 -860 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -860 0 0 {name=MWE4_p
L=0.5
W=18.66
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
N 1780 -830 1780 -800 {lab=we}
C {devices/lab_pin.sym} 1780 -800 0 1 {name=l121 sig_type=std_logic lab=we}
N 1780 -890 1780 -920 {lab=vcc}
C {devices/lab_pin.sym} 1780 -920 0 1 {name=l122 sig_type=std_logic lab=vcc}
N 1740 -860 1700 -860 {lab=we_3}
C {devices/lab_pin.sym} 1700 -860 0 0 {name=l123 sig_type=std_logic lab=we_3}
N 1780 -860 1820 -860 {lab=vcc}
C {devices/lab_pin.sym} 1820 -860 0 1 {name=l124 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -860 0 0 {name=MWE4_n
L=0.5
W=9.33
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
N 2040 -890 2040 -920 {lab=we}
C {devices/lab_pin.sym} 2040 -920 0 1 {name=l125 sig_type=std_logic lab=we}
N 2040 -830 2040 -800 {lab=vss}
C {devices/lab_pin.sym} 2040 -800 0 1 {name=l126 sig_type=std_logic lab=vss}
N 2000 -860 1960 -860 {lab=we_3}
C {devices/lab_pin.sym} 1960 -860 0 0 {name=l127 sig_type=std_logic lab=we_3}
N 2040 -860 2080 -860 {lab=vss}
C {devices/lab_pin.sym} 2080 -860 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -1080 0 0 {name=MVCON1_p
L=0.5
W=0.84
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
N 220 -1050 220 -1020 {lab=vcon_1}
C {devices/lab_pin.sym} 220 -1020 0 1 {name=l129 sig_type=std_logic lab=vcon_1}
N 220 -1110 220 -1140 {lab=vcc}
C {devices/lab_pin.sym} 220 -1140 0 1 {name=l130 sig_type=std_logic lab=vcc}
N 180 -1080 140 -1080 {lab=vcon_in}
C {devices/lab_pin.sym} 140 -1080 0 0 {name=l131 sig_type=std_logic lab=vcon_in}
N 220 -1080 260 -1080 {lab=vcc}
C {devices/lab_pin.sym} 260 -1080 0 1 {name=l132 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 460 -1080 0 0 {name=MVCON1_n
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 480 -1110 480 -1140 {lab=vcon_1}
C {devices/lab_pin.sym} 480 -1140 0 1 {name=l133 sig_type=std_logic lab=vcon_1}
N 480 -1050 480 -1020 {lab=vss}
C {devices/lab_pin.sym} 480 -1020 0 1 {name=l134 sig_type=std_logic lab=vss}
N 440 -1080 400 -1080 {lab=vcon_in}
C {devices/lab_pin.sym} 400 -1080 0 0 {name=l135 sig_type=std_logic lab=vcon_in}
N 480 -1080 520 -1080 {lab=vss}
C {devices/lab_pin.sym} 520 -1080 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 -1080 0 0 {name=MVCON2_p
L=0.5
W=1.82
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
N 740 -1050 740 -1020 {lab=vcon}
C {devices/lab_pin.sym} 740 -1020 0 1 {name=l137 sig_type=std_logic lab=vcon}
N 740 -1110 740 -1140 {lab=vcc}
C {devices/lab_pin.sym} 740 -1140 0 1 {name=l138 sig_type=std_logic lab=vcc}
N 700 -1080 660 -1080 {lab=vcon_1}
C {devices/lab_pin.sym} 660 -1080 0 0 {name=l139 sig_type=std_logic lab=vcon_1}
N 740 -1080 780 -1080 {lab=vcc}
C {devices/lab_pin.sym} 780 -1080 0 1 {name=l140 sig_type=std_logic lab=vcc}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 -1080 0 0 {name=MVCON2_n
L=0.5
W=0.91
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
N 1000 -1110 1000 -1140 {lab=vcon}
C {devices/lab_pin.sym} 1000 -1140 0 1 {name=l141 sig_type=std_logic lab=vcon}
N 1000 -1050 1000 -1020 {lab=vss}
C {devices/lab_pin.sym} 1000 -1020 0 1 {name=l142 sig_type=std_logic lab=vss}
N 960 -1080 920 -1080 {lab=vcon_1}
C {devices/lab_pin.sym} 920 -1080 0 0 {name=l143 sig_type=std_logic lab=vcon_1}
N 1000 -1080 1040 -1080 {lab=vss}
C {devices/lab_pin.sym} 1040 -1080 0 1 {name=l144 sig_type=std_logic lab=vss}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p145 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l145b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p146 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l146b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=pcb_in}
C {devices/ipin.sym} -100 -120 0 0 {name=p147 lab=pcb_in}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l147b sig_type=std_logic lab=pcb_in}
N -100 -80 -60 -80 {lab=wl_in}
C {devices/ipin.sym} -100 -80 0 0 {name=p148 lab=wl_in}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l148b sig_type=std_logic lab=wl_in}
N -100 -40 -60 -40 {lab=sel0_in}
C {devices/ipin.sym} -100 -40 0 0 {name=p149 lab=sel0_in}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l149b sig_type=std_logic lab=sel0_in}
N -100 0 -60 0 {lab=sel1_in}
C {devices/ipin.sym} -100 0 0 0 {name=p150 lab=sel1_in}
C {devices/lab_pin.sym} -60 0 0 1 {name=l150b sig_type=std_logic lab=sel1_in}
N -100 40 -60 40 {lab=din_in}
C {devices/ipin.sym} -100 40 0 0 {name=p151 lab=din_in}
C {devices/lab_pin.sym} -60 40 0 1 {name=l151b sig_type=std_logic lab=din_in}
N -100 80 -60 80 {lab=we_in}
C {devices/ipin.sym} -100 80 0 0 {name=p152 lab=we_in}
C {devices/lab_pin.sym} -60 80 0 1 {name=l152b sig_type=std_logic lab=we_in}
N -100 120 -60 120 {lab=vcon_in}
C {devices/ipin.sym} -100 120 0 0 {name=p153 lab=vcon_in}
C {devices/lab_pin.sym} -60 120 0 1 {name=l153b sig_type=std_logic lab=vcon_in}
N -100 160 -60 160 {lab=pcb}
C {devices/opin.sym} -100 160 0 0 {name=p154 lab=pcb}
C {devices/lab_pin.sym} -60 160 0 1 {name=l154b sig_type=std_logic lab=pcb}
N -100 200 -60 200 {lab=wl}
C {devices/opin.sym} -100 200 0 0 {name=p155 lab=wl}
C {devices/lab_pin.sym} -60 200 0 1 {name=l155b sig_type=std_logic lab=wl}
N -100 240 -60 240 {lab=sel0}
C {devices/opin.sym} -100 240 0 0 {name=p156 lab=sel0}
C {devices/lab_pin.sym} -60 240 0 1 {name=l156b sig_type=std_logic lab=sel0}
N -100 280 -60 280 {lab=sel1}
C {devices/opin.sym} -100 280 0 0 {name=p157 lab=sel1}
C {devices/lab_pin.sym} -60 280 0 1 {name=l157b sig_type=std_logic lab=sel1}
N -100 320 -60 320 {lab=din}
C {devices/opin.sym} -100 320 0 0 {name=p158 lab=din}
C {devices/lab_pin.sym} -60 320 0 1 {name=l158b sig_type=std_logic lab=din}
N -100 360 -60 360 {lab=we}
C {devices/opin.sym} -100 360 0 0 {name=p159 lab=we}
C {devices/lab_pin.sym} -60 360 0 1 {name=l159b sig_type=std_logic lab=we}
N -100 400 -60 400 {lab=vcon}
C {devices/opin.sym} -100 400 0 0 {name=p160 lab=vcon}
C {devices/lab_pin.sym} -60 400 0 1 {name=l160b sig_type=std_logic lab=vcon}
