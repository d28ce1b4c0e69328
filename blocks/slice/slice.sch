v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write-path slice: column (2 x 128 rows, precharge, mux, split driver) + detector} 0 -60 0 0 0.3 0.3 {}
C {column/column.sym} 200 -200 0 0 {name=xcol }
N 280 -270 310 -270 {lab=vcc}
C {devices/lab_pin.sym} 310 -270 0 1 {name=l1 sig_type=std_logic lab=vcc}
N 280 -250 310 -250 {lab=vss}
C {devices/lab_pin.sym} 310 -250 0 1 {name=l2 sig_type=std_logic lab=vss}
N 120 -260 90 -260 {lab=pcb}
C {devices/lab_pin.sym} 90 -260 0 0 {name=l3 sig_type=std_logic lab=pcb}
N 120 -240 90 -240 {lab=wl}
C {devices/lab_pin.sym} 90 -240 0 0 {name=l4 sig_type=std_logic lab=wl}
N 120 -220 90 -220 {lab=sel0}
C {devices/lab_pin.sym} 90 -220 0 0 {name=l5 sig_type=std_logic lab=sel0}
N 120 -200 90 -200 {lab=sel1}
C {devices/lab_pin.sym} 90 -200 0 0 {name=l6 sig_type=std_logic lab=sel1}
N 120 -180 90 -180 {lab=din}
C {devices/lab_pin.sym} 90 -180 0 0 {name=l7 sig_type=std_logic lab=din}
N 120 -160 90 -160 {lab=we}
C {devices/lab_pin.sym} 90 -160 0 0 {name=l8 sig_type=std_logic lab=we}
N 120 -140 90 -140 {lab=detout}
C {devices/lab_pin.sym} 90 -140 0 0 {name=l9 sig_type=std_logic lab=detout}
N 280 -230 310 -230 {lab=bl0}
C {devices/lab_pin.sym} 310 -230 0 1 {name=l10 sig_type=std_logic lab=bl0}
N 280 -210 310 -210 {lab=blb0}
C {devices/lab_pin.sym} 310 -210 0 1 {name=l11 sig_type=std_logic lab=blb0}
N 280 -190 310 -190 {lab=bl1}
C {devices/lab_pin.sym} 310 -190 0 1 {name=l12 sig_type=std_logic lab=bl1}
N 280 -170 310 -170 {lab=blb1}
C {devices/lab_pin.sym} 310 -170 0 1 {name=l13 sig_type=std_logic lab=blb1}
N 280 -150 310 -150 {lab=dl}
C {devices/lab_pin.sym} 310 -150 0 1 {name=l14 sig_type=std_logic lab=dl}
N 280 -130 310 -130 {lab=dlb}
C {devices/lab_pin.sym} 310 -130 0 1 {name=l15 sig_type=std_logic lab=dlb}
C {detector/detector.sym} 460 -200 0 0 {name=xdet }
N 460 -270 460 -300 {lab=vcc}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l16 sig_type=std_logic lab=vcc}
N 460 -130 460 -100 {lab=vss}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
N 380 -200 350 -200 {lab=vcon}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l18 sig_type=std_logic lab=vcon}
N 540 -200 570 -200 {lab=detout}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l19 sig_type=std_logic lab=detout}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p20 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l20b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p21 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l21b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=pcb}
C {devices/ipin.sym} -100 -120 0 0 {name=p22 lab=pcb}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l22b sig_type=std_logic lab=pcb}
N -100 -80 -60 -80 {lab=wl}
C {devices/ipin.sym} -100 -80 0 0 {name=p23 lab=wl}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l23b sig_type=std_logic lab=wl}
N -100 -40 -60 -40 {lab=sel0}
C {devices/ipin.sym} -100 -40 0 0 {name=p24 lab=sel0}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l24b sig_type=std_logic lab=sel0}
N -100 0 -60 0 {lab=sel1}
C {devices/ipin.sym} -100 0 0 0 {name=p25 lab=sel1}
C {devices/lab_pin.sym} -60 0 0 1 {name=l25b sig_type=std_logic lab=sel1}
N -100 40 -60 40 {lab=din}
C {devices/ipin.sym} -100 40 0 0 {name=p26 lab=din}
C {devices/lab_pin.sym} -60 40 0 1 {name=l26b sig_type=std_logic lab=din}
N -100 80 -60 80 {lab=we}
C {devices/ipin.sym} -100 80 0 0 {name=p27 lab=we}
C {devices/lab_pin.sym} -60 80 0 1 {name=l27b sig_type=std_logic lab=we}
N -100 120 -60 120 {lab=vcon}
C {devices/ipin.sym} -100 120 0 0 {name=p28 lab=vcon}
C {devices/lab_pin.sym} -60 120 0 1 {name=l28b sig_type=std_logic lab=vcon}
N -100 160 -60 160 {lab=bl0}
C {devices/iopin.sym} -100 160 0 0 {name=p29 lab=bl0}
C {devices/lab_pin.sym} -60 160 0 1 {name=l29b sig_type=std_logic lab=bl0}
N -100 200 -60 200 {lab=blb0}
C {devices/iopin.sym} -100 200 0 0 {name=p30 lab=blb0}
C {devices/lab_pin.sym} -60 200 0 1 {name=l30b sig_type=std_logic lab=blb0}
N -100 240 -60 240 {lab=bl1}
C {devices/iopin.sym} -100 240 0 0 {name=p31 lab=bl1}
C {devices/lab_pin.sym} -60 240 0 1 {name=l31b sig_type=std_logic lab=bl1}
N -100 280 -60 280 {lab=blb1}
C {devices/iopin.sym} -100 280 0 0 {name=p32 lab=blb1}
C {devices/lab_pin.sym} -60 280 0 1 {name=l32b sig_type=std_logic lab=blb1}
N -100 320 -60 320 {lab=dl}
C {devices/iopin.sym} -100 320 0 0 {name=p33 lab=dl}
C {devices/lab_pin.sym} -60 320 0 1 {name=l33b sig_type=std_logic lab=dl}
N -100 360 -60 360 {lab=dlb}
C {devices/iopin.sym} -100 360 0 0 {name=p34 lab=dlb}
C {devices/lab_pin.sym} -60 360 0 1 {name=l34b sig_type=std_logic lab=dlb}
N -100 400 -60 400 {lab=detout}
C {devices/opin.sym} -100 400 0 0 {name=p35 lab=detout}
C {devices/lab_pin.sym} -60 400 0 1 {name=l35b sig_type=std_logic lab=detout}
