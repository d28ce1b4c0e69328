v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write-path slice: column (2 x 128 rows, precharge, mux, split driver) + detector} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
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
N 540 -220 570 -220 {lab=vcc}
C {devices/lab_pin.sym} 570 -220 0 1 {name=l16 sig_type=std_logic lab=vcc}
N 540 -200 570 -200 {lab=vss}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
N 380 -260 350 -260 {lab=vcon}
C {devices/lab_pin.sym} 350 -260 0 0 {name=l18 sig_type=std_logic lab=vcon}
N 380 -240 350 -240 {lab=trim0}
C {devices/lab_pin.sym} 350 -240 0 0 {name=l19 sig_type=std_logic lab=trim0}
N 380 -220 350 -220 {lab=trim1}
C {devices/lab_pin.sym} 350 -220 0 0 {name=l20 sig_type=std_logic lab=trim1}
N 380 -200 350 -200 {lab=trim2}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l21 sig_type=std_logic lab=trim2}
N 380 -180 350 -180 {lab=trim3}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l22 sig_type=std_logic lab=trim3}
N 380 -160 350 -160 {lab=trim4}
C {devices/lab_pin.sym} 350 -160 0 0 {name=l23 sig_type=std_logic lab=trim4}
N 380 -140 350 -140 {lab=trim5}
C {devices/lab_pin.sym} 350 -140 0 0 {name=l24 sig_type=std_logic lab=trim5}
N 540 -180 570 -180 {lab=detout}
C {devices/lab_pin.sym} 570 -180 0 1 {name=l25 sig_type=std_logic lab=detout}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p26 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l26b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p27 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l27b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=pcb}
C {devices/ipin.sym} -100 -120 0 0 {name=p28 lab=pcb}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l28b sig_type=std_logic lab=pcb}
N -100 -80 -60 -80 {lab=wl}
C {devices/ipin.sym} -100 -80 0 0 {name=p29 lab=wl}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l29b sig_type=std_logic lab=wl}
N -100 -40 -60 -40 {lab=sel0}
C {devices/ipin.sym} -100 -40 0 0 {name=p30 lab=sel0}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l30b sig_type=std_logic lab=sel0}
N -100 0 -60 0 {lab=sel1}
C {devices/ipin.sym} -100 0 0 0 {name=p31 lab=sel1}
C {devices/lab_pin.sym} -60 0 0 1 {name=l31b sig_type=std_logic lab=sel1}
N -100 40 -60 40 {lab=din}
C {devices/ipin.sym} -100 40 0 0 {name=p32 lab=din}
C {devices/lab_pin.sym} -60 40 0 1 {name=l32b sig_type=std_logic lab=din}
N -100 80 -60 80 {lab=we}
C {devices/ipin.sym} -100 80 0 0 {name=p33 lab=we}
C {devices/lab_pin.sym} -60 80 0 1 {name=l33b sig_type=std_logic lab=we}
N -100 120 -60 120 {lab=vcon}
C {devices/ipin.sym} -100 120 0 0 {name=p34 lab=vcon}
C {devices/lab_pin.sym} -60 120 0 1 {name=l34b sig_type=std_logic lab=vcon}
N -100 160 -60 160 {lab=trim0}
C {devices/ipin.sym} -100 160 0 0 {name=p35 lab=trim0}
C {devices/lab_pin.sym} -60 160 0 1 {name=l35b sig_type=std_logic lab=trim0}
N -100 200 -60 200 {lab=trim1}
C {devices/ipin.sym} -100 200 0 0 {name=p36 lab=trim1}
C {devices/lab_pin.sym} -60 200 0 1 {name=l36b sig_type=std_logic lab=trim1}
N -100 240 -60 240 {lab=trim2}
C {devices/ipin.sym} -100 240 0 0 {name=p37 lab=trim2}
C {devices/lab_pin.sym} -60 240 0 1 {name=l37b sig_type=std_logic lab=trim2}
N -100 280 -60 280 {lab=trim3}
C {devices/ipin.sym} -100 280 0 0 {name=p38 lab=trim3}
C {devices/lab_pin.sym} -60 280 0 1 {name=l38b sig_type=std_logic lab=trim3}
N -100 320 -60 320 {lab=trim4}
C {devices/ipin.sym} -100 320 0 0 {name=p39 lab=trim4}
C {devices/lab_pin.sym} -60 320 0 1 {name=l39b sig_type=std_logic lab=trim4}
N -100 360 -60 360 {lab=trim5}
C {devices/ipin.sym} -100 360 0 0 {name=p40 lab=trim5}
C {devices/lab_pin.sym} -60 360 0 1 {name=l40b sig_type=std_logic lab=trim5}
N -100 400 -60 400 {lab=bl0}
C {devices/iopin.sym} -100 400 0 0 {name=p41 lab=bl0}
C {devices/lab_pin.sym} -60 400 0 1 {name=l41b sig_type=std_logic lab=bl0}
N -100 440 -60 440 {lab=blb0}
C {devices/iopin.sym} -100 440 0 0 {name=p42 lab=blb0}
C {devices/lab_pin.sym} -60 440 0 1 {name=l42b sig_type=std_logic lab=blb0}
N -100 480 -60 480 {lab=bl1}
C {devices/iopin.sym} -100 480 0 0 {name=p43 lab=bl1}
C {devices/lab_pin.sym} -60 480 0 1 {name=l43b sig_type=std_logic lab=bl1}
N -100 520 -60 520 {lab=blb1}
C {devices/iopin.sym} -100 520 0 0 {name=p44 lab=blb1}
C {devices/lab_pin.sym} -60 520 0 1 {name=l44b sig_type=std_logic lab=blb1}
N -100 560 -60 560 {lab=dl}
C {devices/iopin.sym} -100 560 0 0 {name=p45 lab=dl}
C {devices/lab_pin.sym} -60 560 0 1 {name=l45b sig_type=std_logic lab=dl}
N -100 600 -60 600 {lab=dlb}
C {devices/iopin.sym} -100 600 0 0 {name=p46 lab=dlb}
C {devices/lab_pin.sym} -60 600 0 1 {name=l46b sig_type=std_logic lab=dlb}
N -100 640 -60 640 {lab=detout}
C {devices/opin.sym} -100 640 0 0 {name=p47 lab=detout}
C {devices/lab_pin.sym} -60 640 0 1 {name=l47b sig_type=std_logic lab=detout}
