v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write-path column: 2 columns x 128 rows (127 off cells as m=127 + accessed cell)} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {bitcell/bitcell.sym} 200 -200 0 0 {name=xcell0 }
N 280 -230 310 -230 {lab=bl0}
C {devices/lab_pin.sym} 310 -230 0 1 {name=l1 sig_type=std_logic lab=bl0}
N 280 -210 310 -210 {lab=blb0}
C {devices/lab_pin.sym} 310 -210 0 1 {name=l2 sig_type=std_logic lab=blb0}
N 120 -200 90 -200 {lab=wl}
C {devices/lab_pin.sym} 90 -200 0 0 {name=l3 sig_type=std_logic lab=wl}
N 280 -190 310 -190 {lab=vcc}
C {devices/lab_pin.sym} 310 -190 0 1 {name=l4 sig_type=std_logic lab=vcc}
N 280 -170 310 -170 {lab=vss}
C {devices/lab_pin.sym} 310 -170 0 1 {name=l5 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 460 -200 0 0 {name=xrows0 m=127}
N 540 -230 570 -230 {lab=bl0}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l6 sig_type=std_logic lab=bl0}
N 540 -210 570 -210 {lab=blb0}
C {devices/lab_pin.sym} 570 -210 0 1 {name=l7 sig_type=std_logic lab=blb0}
N 380 -200 350 -200 {lab=vss}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
N 540 -190 570 -190 {lab=vcc}
C {devices/lab_pin.sym} 570 -190 0 1 {name=l9 sig_type=std_logic lab=vcc}
N 540 -170 570 -170 {lab=vss}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {precharge/precharge.sym} 720 -200 0 0 {name=xpre0 }
N 800 -220 830 -220 {lab=bl0}
C {devices/lab_pin.sym} 830 -220 0 1 {name=l11 sig_type=std_logic lab=bl0}
N 800 -200 830 -200 {lab=blb0}
C {devices/lab_pin.sym} 830 -200 0 1 {name=l12 sig_type=std_logic lab=blb0}
N 640 -200 610 -200 {lab=pcb}
C {devices/lab_pin.sym} 610 -200 0 0 {name=l13 sig_type=std_logic lab=pcb}
N 800 -180 830 -180 {lab=vcc}
C {devices/lab_pin.sym} 830 -180 0 1 {name=l14 sig_type=std_logic lab=vcc}
C {bitcell/bitcell.sym} 980 -200 0 0 {name=xcell1 }
N 1060 -230 1090 -230 {lab=bl1}
C {devices/lab_pin.sym} 1090 -230 0 1 {name=l15 sig_type=std_logic lab=bl1}
N 1060 -210 1090 -210 {lab=blb1}
C {devices/lab_pin.sym} 1090 -210 0 1 {name=l16 sig_type=std_logic lab=blb1}
N 900 -200 870 -200 {lab=wl}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l17 sig_type=std_logic lab=wl}
N 1060 -190 1090 -190 {lab=vcc}
C {devices/lab_pin.sym} 1090 -190 0 1 {name=l18 sig_type=std_logic lab=vcc}
N 1060 -170 1090 -170 {lab=vss}
C {devices/lab_pin.sym} 1090 -170 0 1 {name=l19 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1240 -200 0 0 {name=xrows1 m=127}
N 1320 -230 1350 -230 {lab=bl1}
C {devices/lab_pin.sym} 1350 -230 0 1 {name=l20 sig_type=std_logic lab=bl1}
N 1320 -210 1350 -210 {lab=blb1}
C {devices/lab_pin.sym} 1350 -210 0 1 {name=l21 sig_type=std_logic lab=blb1}
N 1160 -200 1130 -200 {lab=vss}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
N 1320 -190 1350 -190 {lab=vcc}
C {devices/lab_pin.sym} 1350 -190 0 1 {name=l23 sig_type=std_logic lab=vcc}
N 1320 -170 1350 -170 {lab=vss}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l24 sig_type=std_logic lab=vss}
C {precharge/precharge.sym} 1500 -200 0 0 {name=xpre1 }
N 1580 -220 1610 -220 {lab=bl1}
C {devices/lab_pin.sym} 1610 -220 0 1 {name=l25 sig_type=std_logic lab=bl1}
N 1580 -200 1610 -200 {lab=blb1}
C {devices/lab_pin.sym} 1610 -200 0 1 {name=l26 sig_type=std_logic lab=blb1}
N 1420 -200 1390 -200 {lab=pcb}
C {devices/lab_pin.sym} 1390 -200 0 0 {name=l27 sig_type=std_logic lab=pcb}
N 1580 -180 1610 -180 {lab=vcc}
C {devices/lab_pin.sym} 1610 -180 0 1 {name=l28 sig_type=std_logic lab=vcc}
C {colmux/colmux.sym} 1760 -200 0 0 {name=xmux }
N 1840 -260 1870 -260 {lab=bl0}
C {devices/lab_pin.sym} 1870 -260 0 1 {name=l29 sig_type=std_logic lab=bl0}
N 1840 -240 1870 -240 {lab=blb0}
C {devices/lab_pin.sym} 1870 -240 0 1 {name=l30 sig_type=std_logic lab=blb0}
N 1840 -220 1870 -220 {lab=bl1}
C {devices/lab_pin.sym} 1870 -220 0 1 {name=l31 sig_type=std_logic lab=bl1}
N 1840 -200 1870 -200 {lab=blb1}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l32 sig_type=std_logic lab=blb1}
N 1680 -210 1650 -210 {lab=sel0}
C {devices/lab_pin.sym} 1650 -210 0 0 {name=l33 sig_type=std_logic lab=sel0}
N 1680 -190 1650 -190 {lab=sel1}
C {devices/lab_pin.sym} 1650 -190 0 0 {name=l34 sig_type=std_logic lab=sel1}
N 1840 -180 1870 -180 {lab=dl}
C {devices/lab_pin.sym} 1870 -180 0 1 {name=l35 sig_type=std_logic lab=dl}
N 1840 -160 1870 -160 {lab=dlb}
C {devices/lab_pin.sym} 1870 -160 0 1 {name=l36 sig_type=std_logic lab=dlb}
N 1840 -140 1870 -140 {lab=vss}
C {devices/lab_pin.sym} 1870 -140 0 1 {name=l37 sig_type=std_logic lab=vss}
C {precharge/precharge.sym} 2020 -200 0 0 {name=xdpre }
N 2100 -220 2130 -220 {lab=dl}
C {devices/lab_pin.sym} 2130 -220 0 1 {name=l38 sig_type=std_logic lab=dl}
N 2100 -200 2130 -200 {lab=dlb}
C {devices/lab_pin.sym} 2130 -200 0 1 {name=l39 sig_type=std_logic lab=dlb}
N 1940 -200 1910 -200 {lab=pcb}
C {devices/lab_pin.sym} 1910 -200 0 0 {name=l40 sig_type=std_logic lab=pcb}
N 2100 -180 2130 -180 {lab=vcc}
C {devices/lab_pin.sym} 2130 -180 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {write_driver/write_driver.sym} 200 -420 0 0 {name=xdrv }
N 280 -450 310 -450 {lab=vcc}
C {devices/lab_pin.sym} 310 -450 0 1 {name=l42 sig_type=std_logic lab=vcc}
N 280 -430 310 -430 {lab=vss}
C {devices/lab_pin.sym} 310 -430 0 1 {name=l43 sig_type=std_logic lab=vss}
N 120 -440 90 -440 {lab=din}
C {devices/lab_pin.sym} 90 -440 0 0 {name=l44 sig_type=std_logic lab=din}
N 120 -420 90 -420 {lab=we}
C {devices/lab_pin.sym} 90 -420 0 0 {name=l45 sig_type=std_logic lab=we}
N 120 -400 90 -400 {lab=full}
C {devices/lab_pin.sym} 90 -400 0 0 {name=l46 sig_type=std_logic lab=full}
N 280 -410 310 -410 {lab=dl}
C {devices/lab_pin.sym} 310 -410 0 1 {name=l47 sig_type=std_logic lab=dl}
N 280 -390 310 -390 {lab=dlb}
C {devices/lab_pin.sym} 310 -390 0 1 {name=l48 sig_type=std_logic lab=dlb}
N -100 -200 -60 -200 {lab=vcc}
C {devices/iopin.sym} -100 -200 0 0 {name=p49 lab=vcc}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l49b sig_type=std_logic lab=vcc}
N -100 -160 -60 -160 {lab=vss}
C {devices/iopin.sym} -100 -160 0 0 {name=p50 lab=vss}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l50b sig_type=std_logic lab=vss}
N -100 -120 -60 -120 {lab=pcb}
C {devices/ipin.sym} -100 -120 0 0 {name=p51 lab=pcb}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l51b sig_type=std_logic lab=pcb}
N -100 -80 -60 -80 {lab=wl}
C {devices/ipin.sym} -100 -80 0 0 {name=p52 lab=wl}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l52b sig_type=std_logic lab=wl}
N -100 -40 -60 -40 {lab=sel0}
C {devices/ipin.sym} -100 -40 0 0 {name=p53 lab=sel0}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l53b sig_type=std_logic lab=sel0}
N -100 0 -60 0 {lab=sel1}
C {devices/ipin.sym} -100 0 0 0 {name=p54 lab=sel1}
C {devices/lab_pin.sym} -60 0 0 1 {name=l54b sig_type=std_logic lab=sel1}
N -100 40 -60 40 {lab=din}
C {devices/ipin.sym} -100 40 0 0 {name=p55 lab=din}
C {devices/lab_pin.sym} -60 40 0 1 {name=l55b sig_type=std_logic lab=din}
N -100 80 -60 80 {lab=we}
C {devices/ipin.sym} -100 80 0 0 {name=p56 lab=we}
C {devices/lab_pin.sym} -60 80 0 1 {name=l56b sig_type=std_logic lab=we}
N -100 120 -60 120 {lab=full}
C {devices/ipin.sym} -100 120 0 0 {name=p57 lab=full}
C {devices/lab_pin.sym} -60 120 0 1 {name=l57b sig_type=std_logic lab=full}
N -100 160 -60 160 {lab=bl0}
C {devices/iopin.sym} -100 160 0 0 {name=p58 lab=bl0}
C {devices/lab_pin.sym} -60 160 0 1 {name=l58b sig_type=std_logic lab=bl0}
N -100 200 -60 200 {lab=blb0}
C {devices/iopin.sym} -100 200 0 0 {name=p59 lab=blb0}
C {devices/lab_pin.sym} -60 200 0 1 {name=l59b sig_type=std_logic lab=blb0}
N -100 240 -60 240 {lab=bl1}
C {devices/iopin.sym} -100 240 0 0 {name=p60 lab=bl1}
C {devices/lab_pin.sym} -60 240 0 1 {name=l60b sig_type=std_logic lab=bl1}
N -100 280 -60 280 {lab=blb1}
C {devices/iopin.sym} -100 280 0 0 {name=p61 lab=blb1}
C {devices/lab_pin.sym} -60 280 0 1 {name=l61b sig_type=std_logic lab=blb1}
N -100 320 -60 320 {lab=dl}
C {devices/iopin.sym} -100 320 0 0 {name=p62 lab=dl}
C {devices/lab_pin.sym} -60 320 0 1 {name=l62b sig_type=std_logic lab=dl}
N -100 360 -60 360 {lab=dlb}
C {devices/iopin.sym} -100 360 0 0 {name=p63 lab=dlb}
C {devices/lab_pin.sym} -60 360 0 1 {name=l63b sig_type=std_logic lab=dlb}
