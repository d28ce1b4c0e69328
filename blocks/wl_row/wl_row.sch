v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one wordline row: 32 bitcells, poly wordline strapped in met5} 0 -60 0 0 0.3 0.3 {}
T {generated from blocks/design.toml by nudrel/netlist/schematics.py (make schematics): edit sizes there, not here} 0 -20 0 0 0.2 0.2 {}
C {bitcell/bitcell.sym} 200 -200 0 0 {name=xc0 }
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
C {bitcell/bitcell.sym} 460 -200 0 0 {name=xc1 }
N 540 -230 570 -230 {lab=bl1}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l6 sig_type=std_logic lab=bl1}
N 540 -210 570 -210 {lab=blb1}
C {devices/lab_pin.sym} 570 -210 0 1 {name=l7 sig_type=std_logic lab=blb1}
N 380 -200 350 -200 {lab=wl}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l8 sig_type=std_logic lab=wl}
N 540 -190 570 -190 {lab=vcc}
C {devices/lab_pin.sym} 570 -190 0 1 {name=l9 sig_type=std_logic lab=vcc}
N 540 -170 570 -170 {lab=vss}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 720 -200 0 0 {name=xc2 }
N 800 -230 830 -230 {lab=bl2}
C {devices/lab_pin.sym} 830 -230 0 1 {name=l11 sig_type=std_logic lab=bl2}
N 800 -210 830 -210 {lab=blb2}
C {devices/lab_pin.sym} 830 -210 0 1 {name=l12 sig_type=std_logic lab=blb2}
N 640 -200 610 -200 {lab=wl}
C {devices/lab_pin.sym} 610 -200 0 0 {name=l13 sig_type=std_logic lab=wl}
N 800 -190 830 -190 {lab=vcc}
C {devices/lab_pin.sym} 830 -190 0 1 {name=l14 sig_type=std_logic lab=vcc}
N 800 -170 830 -170 {lab=vss}
C {devices/lab_pin.sym} 830 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 980 -200 0 0 {name=xc3 }
N 1060 -230 1090 -230 {lab=bl3}
C {devices/lab_pin.sym} 1090 -230 0 1 {name=l16 sig_type=std_logic lab=bl3}
N 1060 -210 1090 -210 {lab=blb3}
C {devices/lab_pin.sym} 1090 -210 0 1 {name=l17 sig_type=std_logic lab=blb3}
N 900 -200 870 -200 {lab=wl}
C {devices/lab_pin.sym} 870 -200 0 0 {name=l18 sig_type=std_logic lab=wl}
N 1060 -190 1090 -190 {lab=vcc}
C {devices/lab_pin.sym} 1090 -190 0 1 {name=l19 sig_type=std_logic lab=vcc}
N 1060 -170 1090 -170 {lab=vss}
C {devices/lab_pin.sym} 1090 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1240 -200 0 0 {name=xc4 }
N 1320 -230 1350 -230 {lab=bl4}
C {devices/lab_pin.sym} 1350 -230 0 1 {name=l21 sig_type=std_logic lab=bl4}
N 1320 -210 1350 -210 {lab=blb4}
C {devices/lab_pin.sym} 1350 -210 0 1 {name=l22 sig_type=std_logic lab=blb4}
N 1160 -200 1130 -200 {lab=wl}
C {devices/lab_pin.sym} 1130 -200 0 0 {name=l23 sig_type=std_logic lab=wl}
N 1320 -190 1350 -190 {lab=vcc}
C {devices/lab_pin.sym} 1350 -190 0 1 {name=l24 sig_type=std_logic lab=vcc}
N 1320 -170 1350 -170 {lab=vss}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l25 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1500 -200 0 0 {name=xc5 }
N 1580 -230 1610 -230 {lab=bl5}
C {devices/lab_pin.sym} 1610 -230 0 1 {name=l26 sig_type=std_logic lab=bl5}
N 1580 -210 1610 -210 {lab=blb5}
C {devices/lab_pin.sym} 1610 -210 0 1 {name=l27 sig_type=std_logic lab=blb5}
N 1420 -200 1390 -200 {lab=wl}
C {devices/lab_pin.sym} 1390 -200 0 0 {name=l28 sig_type=std_logic lab=wl}
N 1580 -190 1610 -190 {lab=vcc}
C {devices/lab_pin.sym} 1610 -190 0 1 {name=l29 sig_type=std_logic lab=vcc}
N 1580 -170 1610 -170 {lab=vss}
C {devices/lab_pin.sym} 1610 -170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1760 -200 0 0 {name=xc6 }
N 1840 -230 1870 -230 {lab=bl6}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l31 sig_type=std_logic lab=bl6}
N 1840 -210 1870 -210 {lab=blb6}
C {devices/lab_pin.sym} 1870 -210 0 1 {name=l32 sig_type=std_logic lab=blb6}
N 1680 -200 1650 -200 {lab=wl}
C {devices/lab_pin.sym} 1650 -200 0 0 {name=l33 sig_type=std_logic lab=wl}
N 1840 -190 1870 -190 {lab=vcc}
C {devices/lab_pin.sym} 1870 -190 0 1 {name=l34 sig_type=std_logic lab=vcc}
N 1840 -170 1870 -170 {lab=vss}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 2020 -200 0 0 {name=xc7 }
N 2100 -230 2130 -230 {lab=bl7}
C {devices/lab_pin.sym} 2130 -230 0 1 {name=l36 sig_type=std_logic lab=bl7}
N 2100 -210 2130 -210 {lab=blb7}
C {devices/lab_pin.sym} 2130 -210 0 1 {name=l37 sig_type=std_logic lab=blb7}
N 1940 -200 1910 -200 {lab=wl}
C {devices/lab_pin.sym} 1910 -200 0 0 {name=l38 sig_type=std_logic lab=wl}
N 2100 -190 2130 -190 {lab=vcc}
C {devices/lab_pin.sym} 2130 -190 0 1 {name=l39 sig_type=std_logic lab=vcc}
N 2100 -170 2130 -170 {lab=vss}
C {devices/lab_pin.sym} 2130 -170 0 1 {name=l40 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 200 -420 0 0 {name=xc8 }
N 280 -450 310 -450 {lab=bl8}
C {devices/lab_pin.sym} 310 -450 0 1 {name=l41 sig_type=std_logic lab=bl8}
N 280 -430 310 -430 {lab=blb8}
C {devices/lab_pin.sym} 310 -430 0 1 {name=l42 sig_type=std_logic lab=blb8}
N 120 -420 90 -420 {lab=wl}
C {devices/lab_pin.sym} 90 -420 0 0 {name=l43 sig_type=std_logic lab=wl}
N 280 -410 310 -410 {lab=vcc}
C {devices/lab_pin.sym} 310 -410 0 1 {name=l44 sig_type=std_logic lab=vcc}
N 280 -390 310 -390 {lab=vss}
C {devices/lab_pin.sym} 310 -390 0 1 {name=l45 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 460 -420 0 0 {name=xc9 }
N 540 -450 570 -450 {lab=bl9}
C {devices/lab_pin.sym} 570 -450 0 1 {name=l46 sig_type=std_logic lab=bl9}
N 540 -430 570 -430 {lab=blb9}
C {devices/lab_pin.sym} 570 -430 0 1 {name=l47 sig_type=std_logic lab=blb9}
N 380 -420 350 -420 {lab=wl}
C {devices/lab_pin.sym} 350 -420 0 0 {name=l48 sig_type=std_logic lab=wl}
N 540 -410 570 -410 {lab=vcc}
C {devices/lab_pin.sym} 570 -410 0 1 {name=l49 sig_type=std_logic lab=vcc}
N 540 -390 570 -390 {lab=vss}
C {devices/lab_pin.sym} 570 -390 0 1 {name=l50 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 720 -420 0 0 {name=xc10 }
N 800 -450 830 -450 {lab=bl10}
C {devices/lab_pin.sym} 830 -450 0 1 {name=l51 sig_type=std_logic lab=bl10}
N 800 -430 830 -430 {lab=blb10}
C {devices/lab_pin.sym} 830 -430 0 1 {name=l52 sig_type=std_logic lab=blb10}
N 640 -420 610 -420 {lab=wl}
C {devices/lab_pin.sym} 610 -420 0 0 {name=l53 sig_type=std_logic lab=wl}
N 800 -410 830 -410 {lab=vcc}
C {devices/lab_pin.sym} 830 -410 0 1 {name=l54 sig_type=std_logic lab=vcc}
N 800 -390 830 -390 {lab=vss}
C {devices/lab_pin.sym} 830 -390 0 1 {name=l55 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 980 -420 0 0 {name=xc11 }
N 1060 -450 1090 -450 {lab=bl11}
C {devices/lab_pin.sym} 1090 -450 0 1 {name=l56 sig_type=std_logic lab=bl11}
N 1060 -430 1090 -430 {lab=blb11}
C {devices/lab_pin.sym} 1090 -430 0 1 {name=l57 sig_type=std_logic lab=blb11}
N 900 -420 870 -420 {lab=wl}
C {devices/lab_pin.sym} 870 -420 0 0 {name=l58 sig_type=std_logic lab=wl}
N 1060 -410 1090 -410 {lab=vcc}
C {devices/lab_pin.sym} 1090 -410 0 1 {name=l59 sig_type=std_logic lab=vcc}
N 1060 -390 1090 -390 {lab=vss}
C {devices/lab_pin.sym} 1090 -390 0 1 {name=l60 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1240 -420 0 0 {name=xc12 }
N 1320 -450 1350 -450 {lab=bl12}
C {devices/lab_pin.sym} 1350 -450 0 1 {name=l61 sig_type=std_logic lab=bl12}
N 1320 -430 1350 -430 {lab=blb12}
C {devices/lab_pin.sym} 1350 -430 0 1 {name=l62 sig_type=std_logic lab=blb12}
N 1160 -420 1130 -420 {lab=wl}
C {devices/lab_pin.sym} 1130 -420 0 0 {name=l63 sig_type=std_logic lab=wl}
N 1320 -410 1350 -410 {lab=vcc}
C {devices/lab_pin.sym} 1350 -410 0 1 {name=l64 sig_type=std_logic lab=vcc}
N 1320 -390 1350 -390 {lab=vss}
C {devices/lab_pin.sym} 1350 -390 0 1 {name=l65 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1500 -420 0 0 {name=xc13 }
N 1580 -450 1610 -450 {lab=bl13}
C {devices/lab_pin.sym} 1610 -450 0 1 {name=l66 sig_type=std_logic lab=bl13}
N 1580 -430 1610 -430 {lab=blb13}
C {devices/lab_pin.sym} 1610 -430 0 1 {name=l67 sig_type=std_logic lab=blb13}
N 1420 -420 1390 -420 {lab=wl}
C {devices/lab_pin.sym} 1390 -420 0 0 {name=l68 sig_type=std_logic lab=wl}
N 1580 -410 1610 -410 {lab=vcc}
C {devices/lab_pin.sym} 1610 -410 0 1 {name=l69 sig_type=std_logic lab=vcc}
N 1580 -390 1610 -390 {lab=vss}
C {devices/lab_pin.sym} 1610 -390 0 1 {name=l70 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1760 -420 0 0 {name=xc14 }
N 1840 -450 1870 -450 {lab=bl14}
C {devices/lab_pin.sym} 1870 -450 0 1 {name=l71 sig_type=std_logic lab=bl14}
N 1840 -430 1870 -430 {lab=blb14}
C {devices/lab_pin.sym} 1870 -430 0 1 {name=l72 sig_type=std_logic lab=blb14}
N 1680 -420 1650 -420 {lab=wl}
C {devices/lab_pin.sym} 1650 -420 0 0 {name=l73 sig_type=std_logic lab=wl}
N 1840 -410 1870 -410 {lab=vcc}
C {devices/lab_pin.sym} 1870 -410 0 1 {name=l74 sig_type=std_logic lab=vcc}
N 1840 -390 1870 -390 {lab=vss}
C {devices/lab_pin.sym} 1870 -390 0 1 {name=l75 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 2020 -420 0 0 {name=xc15 }
N 2100 -450 2130 -450 {lab=bl15}
C {devices/lab_pin.sym} 2130 -450 0 1 {name=l76 sig_type=std_logic lab=bl15}
N 2100 -430 2130 -430 {lab=blb15}
C {devices/lab_pin.sym} 2130 -430 0 1 {name=l77 sig_type=std_logic lab=blb15}
N 1940 -420 1910 -420 {lab=wl}
C {devices/lab_pin.sym} 1910 -420 0 0 {name=l78 sig_type=std_logic lab=wl}
N 2100 -410 2130 -410 {lab=vcc}
C {devices/lab_pin.sym} 2130 -410 0 1 {name=l79 sig_type=std_logic lab=vcc}
N 2100 -390 2130 -390 {lab=vss}
C {devices/lab_pin.sym} 2130 -390 0 1 {name=l80 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 200 -640 0 0 {name=xc16 }
N 280 -670 310 -670 {lab=bl16}
C {devices/lab_pin.sym} 310 -670 0 1 {name=l81 sig_type=std_logic lab=bl16}
N 280 -650 310 -650 {lab=blb16}
C {devices/lab_pin.sym} 310 -650 0 1 {name=l82 sig_type=std_logic lab=blb16}
N 120 -640 90 -640 {lab=wl}
C {devices/lab_pin.sym} 90 -640 0 0 {name=l83 sig_type=std_logic lab=wl}
N 280 -630 310 -630 {lab=vcc}
C {devices/lab_pin.sym} 310 -630 0 1 {name=l84 sig_type=std_logic lab=vcc}
N 280 -610 310 -610 {lab=vss}
C {devices/lab_pin.sym} 310 -610 0 1 {name=l85 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 460 -640 0 0 {name=xc17 }
N 540 -670 570 -670 {lab=bl17}
C {devices/lab_pin.sym} 570 -670 0 1 {name=l86 sig_type=std_logic lab=bl17}
N 540 -650 570 -650 {lab=blb17}
C {devices/lab_pin.sym} 570 -650 0 1 {name=l87 sig_type=std_logic lab=blb17}
N 380 -640 350 -640 {lab=wl}
C {devices/lab_pin.sym} 350 -640 0 0 {name=l88 sig_type=std_logic lab=wl}
N 540 -630 570 -630 {lab=vcc}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l89 sig_type=std_logic lab=vcc}
N 540 -610 570 -610 {lab=vss}
C {devices/lab_pin.sym} 570 -610 0 1 {name=l90 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 720 -640 0 0 {name=xc18 }
N 800 -670 830 -670 {lab=bl18}
C {devices/lab_pin.sym} 830 -670 0 1 {name=l91 sig_type=std_logic lab=bl18}
N 800 -650 830 -650 {lab=blb18}
C {devices/lab_pin.sym} 830 -650 0 1 {name=l92 sig_type=std_logic lab=blb18}
N 640 -640 610 -640 {lab=wl}
C {devices/lab_pin.sym} 610 -640 0 0 {name=l93 sig_type=std_logic lab=wl}
N 800 -630 830 -630 {lab=vcc}
C {devices/lab_pin.sym} 830 -630 0 1 {name=l94 sig_type=std_logic lab=vcc}
N 800 -610 830 -610 {lab=vss}
C {devices/lab_pin.sym} 830 -610 0 1 {name=l95 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 980 -640 0 0 {name=xc19 }
N 1060 -670 1090 -670 {lab=bl19}
C {devices/lab_pin.sym} 1090 -670 0 1 {name=l96 sig_type=std_logic lab=bl19}
N 1060 -650 1090 -650 {lab=blb19}
C {devices/lab_pin.sym} 1090 -650 0 1 {name=l97 sig_type=std_logic lab=blb19}
N 900 -640 870 -640 {lab=wl}
C {devices/lab_pin.sym} 870 -640 0 0 {name=l98 sig_type=std_logic lab=wl}
N 1060 -630 1090 -630 {lab=vcc}
C {devices/lab_pin.sym} 1090 -630 0 1 {name=l99 sig_type=std_logic lab=vcc}
N 1060 -610 1090 -610 {lab=vss}
C {devices/lab_pin.sym} 1090 -610 0 1 {name=l100 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1240 -640 0 0 {name=xc20 }
N 1320 -670 1350 -670 {lab=bl20}
C {devices/lab_pin.sym} 1350 -670 0 1 {name=l101 sig_type=std_logic lab=bl20}
N 1320 -650 1350 -650 {lab=blb20}
C {devices/lab_pin.sym} 1350 -650 0 1 {name=l102 sig_type=std_logic lab=blb20}
N 1160 -640 1130 -640 {lab=wl}
C {devices/lab_pin.sym} 1130 -640 0 0 {name=l103 sig_type=std_logic lab=wl}
N 1320 -630 1350 -630 {lab=vcc}
C {devices/lab_pin.sym} 1350 -630 0 1 {name=l104 sig_type=std_logic lab=vcc}
N 1320 -610 1350 -610 {lab=vss}
C {devices/lab_pin.sym} 1350 -610 0 1 {name=l105 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1500 -640 0 0 {name=xc21 }
N 1580 -670 1610 -670 {lab=bl21}
C {devices/lab_pin.sym} 1610 -670 0 1 {name=l106 sig_type=std_logic lab=bl21}
N 1580 -650 1610 -650 {lab=blb21}
C {devices/lab_pin.sym} 1610 -650 0 1 {name=l107 sig_type=std_logic lab=blb21}
N 1420 -640 1390 -640 {lab=wl}
C {devices/lab_pin.sym} 1390 -640 0 0 {name=l108 sig_type=std_logic lab=wl}
N 1580 -630 1610 -630 {lab=vcc}
C {devices/lab_pin.sym} 1610 -630 0 1 {name=l109 sig_type=std_logic lab=vcc}
N 1580 -610 1610 -610 {lab=vss}
C {devices/lab_pin.sym} 1610 -610 0 1 {name=l110 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1760 -640 0 0 {name=xc22 }
N 1840 -670 1870 -670 {lab=bl22}
C {devices/lab_pin.sym} 1870 -670 0 1 {name=l111 sig_type=std_logic lab=bl22}
N 1840 -650 1870 -650 {lab=blb22}
C {devices/lab_pin.sym} 1870 -650 0 1 {name=l112 sig_type=std_logic lab=blb22}
N 1680 -640 1650 -640 {lab=wl}
C {devices/lab_pin.sym} 1650 -640 0 0 {name=l113 sig_type=std_logic lab=wl}
N 1840 -630 1870 -630 {lab=vcc}
C {devices/lab_pin.sym} 1870 -630 0 1 {name=l114 sig_type=std_logic lab=vcc}
N 1840 -610 1870 -610 {lab=vss}
C {devices/lab_pin.sym} 1870 -610 0 1 {name=l115 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 2020 -640 0 0 {name=xc23 }
N 2100 -670 2130 -670 {lab=bl23}
C {devices/lab_pin.sym} 2130 -670 0 1 {name=l116 sig_type=std_logic lab=bl23}
N 2100 -650 2130 -650 {lab=blb23}
C {devices/lab_pin.sym} 2130 -650 0 1 {name=l117 sig_type=std_logic lab=blb23}
N 1940 -640 1910 -640 {lab=wl}
C {devices/lab_pin.sym} 1910 -640 0 0 {name=l118 sig_type=std_logic lab=wl}
N 2100 -630 2130 -630 {lab=vcc}
C {devices/lab_pin.sym} 2130 -630 0 1 {name=l119 sig_type=std_logic lab=vcc}
N 2100 -610 2130 -610 {lab=vss}
C {devices/lab_pin.sym} 2130 -610 0 1 {name=l120 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 200 -860 0 0 {name=xc24 }
N 280 -890 310 -890 {lab=bl24}
C {devices/lab_pin.sym} 310 -890 0 1 {name=l121 sig_type=std_logic lab=bl24}
N 280 -870 310 -870 {lab=blb24}
C {devices/lab_pin.sym} 310 -870 0 1 {name=l122 sig_type=std_logic lab=blb24}
N 120 -860 90 -860 {lab=wl}
C {devices/lab_pin.sym} 90 -860 0 0 {name=l123 sig_type=std_logic lab=wl}
N 280 -850 310 -850 {lab=vcc}
C {devices/lab_pin.sym} 310 -850 0 1 {name=l124 sig_type=std_logic lab=vcc}
N 280 -830 310 -830 {lab=vss}
C {devices/lab_pin.sym} 310 -830 0 1 {name=l125 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 460 -860 0 0 {name=xc25 }
N 540 -890 570 -890 {lab=bl25}
C {devices/lab_pin.sym} 570 -890 0 1 {name=l126 sig_type=std_logic lab=bl25}
N 540 -870 570 -870 {lab=blb25}
C {devices/lab_pin.sym} 570 -870 0 1 {name=l127 sig_type=std_logic lab=blb25}
N 380 -860 350 -860 {lab=wl}
C {devices/lab_pin.sym} 350 -860 0 0 {name=l128 sig_type=std_logic lab=wl}
N 540 -850 570 -850 {lab=vcc}
C {devices/lab_pin.sym} 570 -850 0 1 {name=l129 sig_type=std_logic lab=vcc}
N 540 -830 570 -830 {lab=vss}
C {devices/lab_pin.sym} 570 -830 0 1 {name=l130 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 720 -860 0 0 {name=xc26 }
N 800 -890 830 -890 {lab=bl26}
C {devices/lab_pin.sym} 830 -890 0 1 {name=l131 sig_type=std_logic lab=bl26}
N 800 -870 830 -870 {lab=blb26}
C {devices/lab_pin.sym} 830 -870 0 1 {name=l132 sig_type=std_logic lab=blb26}
N 640 -860 610 -860 {lab=wl}
C {devices/lab_pin.sym} 610 -860 0 0 {name=l133 sig_type=std_logic lab=wl}
N 800 -850 830 -850 {lab=vcc}
C {devices/lab_pin.sym} 830 -850 0 1 {name=l134 sig_type=std_logic lab=vcc}
N 800 -830 830 -830 {lab=vss}
C {devices/lab_pin.sym} 830 -830 0 1 {name=l135 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 980 -860 0 0 {name=xc27 }
N 1060 -890 1090 -890 {lab=bl27}
C {devices/lab_pin.sym} 1090 -890 0 1 {name=l136 sig_type=std_logic lab=bl27}
N 1060 -870 1090 -870 {lab=blb27}
C {devices/lab_pin.sym} 1090 -870 0 1 {name=l137 sig_type=std_logic lab=blb27}
N 900 -860 870 -860 {lab=wl}
C {devices/lab_pin.sym} 870 -860 0 0 {name=l138 sig_type=std_logic lab=wl}
N 1060 -850 1090 -850 {lab=vcc}
C {devices/lab_pin.sym} 1090 -850 0 1 {name=l139 sig_type=std_logic lab=vcc}
N 1060 -830 1090 -830 {lab=vss}
C {devices/lab_pin.sym} 1090 -830 0 1 {name=l140 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1240 -860 0 0 {name=xc28 }
N 1320 -890 1350 -890 {lab=bl28}
C {devices/lab_pin.sym} 1350 -890 0 1 {name=l141 sig_type=std_logic lab=bl28}
N 1320 -870 1350 -870 {lab=blb28}
C {devices/lab_pin.sym} 1350 -870 0 1 {name=l142 sig_type=std_logic lab=blb28}
N 1160 -860 1130 -860 {lab=wl}
C {devices/lab_pin.sym} 1130 -860 0 0 {name=l143 sig_type=std_logic lab=wl}
N 1320 -850 1350 -850 {lab=vcc}
C {devices/lab_pin.sym} 1350 -850 0 1 {name=l144 sig_type=std_logic lab=vcc}
N 1320 -830 1350 -830 {lab=vss}
C {devices/lab_pin.sym} 1350 -830 0 1 {name=l145 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1500 -860 0 0 {name=xc29 }
N 1580 -890 1610 -890 {lab=bl29}
C {devices/lab_pin.sym} 1610 -890 0 1 {name=l146 sig_type=std_logic lab=bl29}
N 1580 -870 1610 -870 {lab=blb29}
C {devices/lab_pin.sym} 1610 -870 0 1 {name=l147 sig_type=std_logic lab=blb29}
N 1420 -860 1390 -860 {lab=wl}
C {devices/lab_pin.sym} 1390 -860 0 0 {name=l148 sig_type=std_logic lab=wl}
N 1580 -850 1610 -850 {lab=vcc}
C {devices/lab_pin.sym} 1610 -850 0 1 {name=l149 sig_type=std_logic lab=vcc}
N 1580 -830 1610 -830 {lab=vss}
C {devices/lab_pin.sym} 1610 -830 0 1 {name=l150 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 1760 -860 0 0 {name=xc30 }
N 1840 -890 1870 -890 {lab=bl30}
C {devices/lab_pin.sym} 1870 -890 0 1 {name=l151 sig_type=std_logic lab=bl30}
N 1840 -870 1870 -870 {lab=blb30}
C {devices/lab_pin.sym} 1870 -870 0 1 {name=l152 sig_type=std_logic lab=blb30}
N 1680 -860 1650 -860 {lab=wl}
C {devices/lab_pin.sym} 1650 -860 0 0 {name=l153 sig_type=std_logic lab=wl}
N 1840 -850 1870 -850 {lab=vcc}
C {devices/lab_pin.sym} 1870 -850 0 1 {name=l154 sig_type=std_logic lab=vcc}
N 1840 -830 1870 -830 {lab=vss}
C {devices/lab_pin.sym} 1870 -830 0 1 {name=l155 sig_type=std_logic lab=vss}
C {bitcell/bitcell.sym} 2020 -860 0 0 {name=xc31 }
N 2100 -890 2130 -890 {lab=bl31}
C {devices/lab_pin.sym} 2130 -890 0 1 {name=l156 sig_type=std_logic lab=bl31}
N 2100 -870 2130 -870 {lab=blb31}
C {devices/lab_pin.sym} 2130 -870 0 1 {name=l157 sig_type=std_logic lab=blb31}
N 1940 -860 1910 -860 {lab=wl}
C {devices/lab_pin.sym} 1910 -860 0 0 {name=l158 sig_type=std_logic lab=wl}
N 2100 -850 2130 -850 {lab=vcc}
C {devices/lab_pin.sym} 2130 -850 0 1 {name=l159 sig_type=std_logic lab=vcc}
N 2100 -830 2130 -830 {lab=vss}
C {devices/lab_pin.sym} 2130 -830 0 1 {name=l160 sig_type=std_logic lab=vss}
N -100 -200 -60 -200 {lab=wl}
C {devices/ipin.sym} -100 -200 0 0 {name=p161 lab=wl}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l161b sig_type=std_logic lab=wl}
N -100 -160 -60 -160 {lab=vcc}
C {devices/iopin.sym} -100 -160 0 0 {name=p162 lab=vcc}
C {devices/lab_pin.sym} -60 -160 0 1 {name=l162b sig_type=std_logic lab=vcc}
N -100 -120 -60 -120 {lab=vss}
C {devices/iopin.sym} -100 -120 0 0 {name=p163 lab=vss}
C {devices/lab_pin.sym} -60 -120 0 1 {name=l163b sig_type=std_logic lab=vss}
N -100 -80 -60 -80 {lab=bl0}
C {devices/iopin.sym} -100 -80 0 0 {name=p164 lab=bl0}
C {devices/lab_pin.sym} -60 -80 0 1 {name=l164b sig_type=std_logic lab=bl0}
N -100 -40 -60 -40 {lab=blb0}
C {devices/iopin.sym} -100 -40 0 0 {name=p165 lab=blb0}
C {devices/lab_pin.sym} -60 -40 0 1 {name=l165b sig_type=std_logic lab=blb0}
N -100 0 -60 0 {lab=bl1}
C {devices/iopin.sym} -100 0 0 0 {name=p166 lab=bl1}
C {devices/lab_pin.sym} -60 0 0 1 {name=l166b sig_type=std_logic lab=bl1}
N -100 40 -60 40 {lab=blb1}
C {devices/iopin.sym} -100 40 0 0 {name=p167 lab=blb1}
C {devices/lab_pin.sym} -60 40 0 1 {name=l167b sig_type=std_logic lab=blb1}
N -100 80 -60 80 {lab=bl2}
C {devices/iopin.sym} -100 80 0 0 {name=p168 lab=bl2}
C {devices/lab_pin.sym} -60 80 0 1 {name=l168b sig_type=std_logic lab=bl2}
N -100 120 -60 120 {lab=blb2}
C {devices/iopin.sym} -100 120 0 0 {name=p169 lab=blb2}
C {devices/lab_pin.sym} -60 120 0 1 {name=l169b sig_type=std_logic lab=blb2}
N -100 160 -60 160 {lab=bl3}
C {devices/iopin.sym} -100 160 0 0 {name=p170 lab=bl3}
C {devices/lab_pin.sym} -60 160 0 1 {name=l170b sig_type=std_logic lab=bl3}
N -100 200 -60 200 {lab=blb3}
C {devices/iopin.sym} -100 200 0 0 {name=p171 lab=blb3}
C {devices/lab_pin.sym} -60 200 0 1 {name=l171b sig_type=std_logic lab=blb3}
N -100 240 -60 240 {lab=bl4}
C {devices/iopin.sym} -100 240 0 0 {name=p172 lab=bl4}
C {devices/lab_pin.sym} -60 240 0 1 {name=l172b sig_type=std_logic lab=bl4}
N -100 280 -60 280 {lab=blb4}
C {devices/iopin.sym} -100 280 0 0 {name=p173 lab=blb4}
C {devices/lab_pin.sym} -60 280 0 1 {name=l173b sig_type=std_logic lab=blb4}
N -100 320 -60 320 {lab=bl5}
C {devices/iopin.sym} -100 320 0 0 {name=p174 lab=bl5}
C {devices/lab_pin.sym} -60 320 0 1 {name=l174b sig_type=std_logic lab=bl5}
N -100 360 -60 360 {lab=blb5}
C {devices/iopin.sym} -100 360 0 0 {name=p175 lab=blb5}
C {devices/lab_pin.sym} -60 360 0 1 {name=l175b sig_type=std_logic lab=blb5}
N -100 400 -60 400 {lab=bl6}
C {devices/iopin.sym} -100 400 0 0 {name=p176 lab=bl6}
C {devices/lab_pin.sym} -60 400 0 1 {name=l176b sig_type=std_logic lab=bl6}
N -100 440 -60 440 {lab=blb6}
C {devices/iopin.sym} -100 440 0 0 {name=p177 lab=blb6}
C {devices/lab_pin.sym} -60 440 0 1 {name=l177b sig_type=std_logic lab=blb6}
N -100 480 -60 480 {lab=bl7}
C {devices/iopin.sym} -100 480 0 0 {name=p178 lab=bl7}
C {devices/lab_pin.sym} -60 480 0 1 {name=l178b sig_type=std_logic lab=bl7}
N -100 520 -60 520 {lab=blb7}
C {devices/iopin.sym} -100 520 0 0 {name=p179 lab=blb7}
C {devices/lab_pin.sym} -60 520 0 1 {name=l179b sig_type=std_logic lab=blb7}
N -100 560 -60 560 {lab=bl8}
C {devices/iopin.sym} -100 560 0 0 {name=p180 lab=bl8}
C {devices/lab_pin.sym} -60 560 0 1 {name=l180b sig_type=std_logic lab=bl8}
N -100 600 -60 600 {lab=blb8}
C {devices/iopin.sym} -100 600 0 0 {name=p181 lab=blb8}
C {devices/lab_pin.sym} -60 600 0 1 {name=l181b sig_type=std_logic lab=blb8}
N -100 640 -60 640 {lab=bl9}
C {devices/iopin.sym} -100 640 0 0 {name=p182 lab=bl9}
C {devices/lab_pin.sym} -60 640 0 1 {name=l182b sig_type=std_logic lab=bl9}
N -100 680 -60 680 {lab=blb9}
C {devices/iopin.sym} -100 680 0 0 {name=p183 lab=blb9}
C {devices/lab_pin.sym} -60 680 0 1 {name=l183b sig_type=std_logic lab=blb9}
N -100 720 -60 720 {lab=bl10}
C {devices/iopin.sym} -100 720 0 0 {name=p184 lab=bl10}
C {devices/lab_pin.sym} -60 720 0 1 {name=l184b sig_type=std_logic lab=bl10}
N -100 760 -60 760 {lab=blb10}
C {devices/iopin.sym} -100 760 0 0 {name=p185 lab=blb10}
C {devices/lab_pin.sym} -60 760 0 1 {name=l185b sig_type=std_logic lab=blb10}
N -100 800 -60 800 {lab=bl11}
C {devices/iopin.sym} -100 800 0 0 {name=p186 lab=bl11}
C {devices/lab_pin.sym} -60 800 0 1 {name=l186b sig_type=std_logic lab=bl11}
N -100 840 -60 840 {lab=blb11}
C {devices/iopin.sym} -100 840 0 0 {name=p187 lab=blb11}
C {devices/lab_pin.sym} -60 840 0 1 {name=l187b sig_type=std_logic lab=blb11}
N -100 880 -60 880 {lab=bl12}
C {devices/iopin.sym} -100 880 0 0 {name=p188 lab=bl12}
C {devices/lab_pin.sym} -60 880 0 1 {name=l188b sig_type=std_logic lab=bl12}
N -100 920 -60 920 {lab=blb12}
C {devices/iopin.sym} -100 920 0 0 {name=p189 lab=blb12}
C {devices/lab_pin.sym} -60 920 0 1 {name=l189b sig_type=std_logic lab=blb12}
N -100 960 -60 960 {lab=bl13}
C {devices/iopin.sym} -100 960 0 0 {name=p190 lab=bl13}
C {devices/lab_pin.sym} -60 960 0 1 {name=l190b sig_type=std_logic lab=bl13}
N -100 1000 -60 1000 {lab=blb13}
C {devices/iopin.sym} -100 1000 0 0 {name=p191 lab=blb13}
C {devices/lab_pin.sym} -60 1000 0 1 {name=l191b sig_type=std_logic lab=blb13}
N -100 1040 -60 1040 {lab=bl14}
C {devices/iopin.sym} -100 1040 0 0 {name=p192 lab=bl14}
C {devices/lab_pin.sym} -60 1040 0 1 {name=l192b sig_type=std_logic lab=bl14}
N -100 1080 -60 1080 {lab=blb14}
C {devices/iopin.sym} -100 1080 0 0 {name=p193 lab=blb14}
C {devices/lab_pin.sym} -60 1080 0 1 {name=l193b sig_type=std_logic lab=blb14}
N -100 1120 -60 1120 {lab=bl15}
C {devices/iopin.sym} -100 1120 0 0 {name=p194 lab=bl15}
C {devices/lab_pin.sym} -60 1120 0 1 {name=l194b sig_type=std_logic lab=bl15}
N -100 1160 -60 1160 {lab=blb15}
C {devices/iopin.sym} -100 1160 0 0 {name=p195 lab=blb15}
C {devices/lab_pin.sym} -60 1160 0 1 {name=l195b sig_type=std_logic lab=blb15}
N -100 1200 -60 1200 {lab=bl16}
C {devices/iopin.sym} -100 1200 0 0 {name=p196 lab=bl16}
C {devices/lab_pin.sym} -60 1200 0 1 {name=l196b sig_type=std_logic lab=bl16}
N -100 1240 -60 1240 {lab=blb16}
C {devices/iopin.sym} -100 1240 0 0 {name=p197 lab=blb16}
C {devices/lab_pin.sym} -60 1240 0 1 {name=l197b sig_type=std_logic lab=blb16}
N -100 1280 -60 1280 {lab=bl17}
C {devices/iopin.sym} -100 1280 0 0 {name=p198 lab=bl17}
C {devices/lab_pin.sym} -60 1280 0 1 {name=l198b sig_type=std_logic lab=bl17}
N -100 1320 -60 1320 {lab=blb17}
C {devices/iopin.sym} -100 1320 0 0 {name=p199 lab=blb17}
C {devices/lab_pin.sym} -60 1320 0 1 {name=l199b sig_type=std_logic lab=blb17}
N -100 1360 -60 1360 {lab=bl18}
C {devices/iopin.sym} -100 1360 0 0 {name=p200 lab=bl18}
C {devices/lab_pin.sym} -60 1360 0 1 {name=l200b sig_type=std_logic lab=bl18}
N -100 1400 -60 1400 {lab=blb18}
C {devices/iopin.sym} -100 1400 0 0 {name=p201 lab=blb18}
C {devices/lab_pin.sym} -60 1400 0 1 {name=l201b sig_type=std_logic lab=blb18}
N -100 1440 -60 1440 {lab=bl19}
C {devices/iopin.sym} -100 1440 0 0 {name=p202 lab=bl19}
C {devices/lab_pin.sym} -60 1440 0 1 {name=l202b sig_type=std_logic lab=bl19}
N -100 1480 -60 1480 {lab=blb19}
C {devices/iopin.sym} -100 1480 0 0 {name=p203 lab=blb19}
C {devices/lab_pin.sym} -60 1480 0 1 {name=l203b sig_type=std_logic lab=blb19}
N -100 1520 -60 1520 {lab=bl20}
C {devices/iopin.sym} -100 1520 0 0 {name=p204 lab=bl20}
C {devices/lab_pin.sym} -60 1520 0 1 {name=l204b sig_type=std_logic lab=bl20}
N -100 1560 -60 1560 {lab=blb20}
C {devices/iopin.sym} -100 1560 0 0 {name=p205 lab=blb20}
C {devices/lab_pin.sym} -60 1560 0 1 {name=l205b sig_type=std_logic lab=blb20}
N -100 1600 -60 1600 {lab=bl21}
C {devices/iopin.sym} -100 1600 0 0 {name=p206 lab=bl21}
C {devices/lab_pin.sym} -60 1600 0 1 {name=l206b sig_type=std_logic lab=bl21}
N -100 1640 -60 1640 {lab=blb21}
C {devices/iopin.sym} -100 1640 0 0 {name=p207 lab=blb21}
C {devices/lab_pin.sym} -60 1640 0 1 {name=l207b sig_type=std_logic lab=blb21}
N -100 1680 -60 1680 {lab=bl22}
C {devices/iopin.sym} -100 1680 0 0 {name=p208 lab=bl22}
C {devices/lab_pin.sym} -60 1680 0 1 {name=l208b sig_type=std_logic lab=bl22}
N -100 1720 -60 1720 {lab=blb22}
C {devices/iopin.sym} -100 1720 0 0 {name=p209 lab=blb22}
C {devices/lab_pin.sym} -60 1720 0 1 {name=l209b sig_type=std_logic lab=blb22}
N -100 1760 -60 1760 {lab=bl23}
C {devices/iopin.sym} -100 1760 0 0 {name=p210 lab=bl23}
C {devices/lab_pin.sym} -60 1760 0 1 {name=l210b sig_type=std_logic lab=bl23}
N -100 1800 -60 1800 {lab=blb23}
C {devices/iopin.sym} -100 1800 0 0 {name=p211 lab=blb23}
C {devices/lab_pin.sym} -60 1800 0 1 {name=l211b sig_type=std_logic lab=blb23}
N -100 1840 -60 1840 {lab=bl24}
C {devices/iopin.sym} -100 1840 0 0 {name=p212 lab=bl24}
C {devices/lab_pin.sym} -60 1840 0 1 {name=l212b sig_type=std_logic lab=bl24}
N -100 1880 -60 1880 {lab=blb24}
C {devices/iopin.sym} -100 1880 0 0 {name=p213 lab=blb24}
C {devices/lab_pin.sym} -60 1880 0 1 {name=l213b sig_type=std_logic lab=blb24}
N -100 1920 -60 1920 {lab=bl25}
C {devices/iopin.sym} -100 1920 0 0 {name=p214 lab=bl25}
C {devices/lab_pin.sym} -60 1920 0 1 {name=l214b sig_type=std_logic lab=bl25}
N -100 1960 -60 1960 {lab=blb25}
C {devices/iopin.sym} -100 1960 0 0 {name=p215 lab=blb25}
C {devices/lab_pin.sym} -60 1960 0 1 {name=l215b sig_type=std_logic lab=blb25}
N -100 2000 -60 2000 {lab=bl26}
C {devices/iopin.sym} -100 2000 0 0 {name=p216 lab=bl26}
C {devices/lab_pin.sym} -60 2000 0 1 {name=l216b sig_type=std_logic lab=bl26}
N -100 2040 -60 2040 {lab=blb26}
C {devices/iopin.sym} -100 2040 0 0 {name=p217 lab=blb26}
C {devices/lab_pin.sym} -60 2040 0 1 {name=l217b sig_type=std_logic lab=blb26}
N -100 2080 -60 2080 {lab=bl27}
C {devices/iopin.sym} -100 2080 0 0 {name=p218 lab=bl27}
C {devices/lab_pin.sym} -60 2080 0 1 {name=l218b sig_type=std_logic lab=bl27}
N -100 2120 -60 2120 {lab=blb27}
C {devices/iopin.sym} -100 2120 0 0 {name=p219 lab=blb27}
C {devices/lab_pin.sym} -60 2120 0 1 {name=l219b sig_type=std_logic lab=blb27}
N -100 2160 -60 2160 {lab=bl28}
C {devices/iopin.sym} -100 2160 0 0 {name=p220 lab=bl28}
C {devices/lab_pin.sym} -60 2160 0 1 {name=l220b sig_type=std_logic lab=bl28}
N -100 2200 -60 2200 {lab=blb28}
C {devices/iopin.sym} -100 2200 0 0 {name=p221 lab=blb28}
C {devices/lab_pin.sym} -60 2200 0 1 {name=l221b sig_type=std_logic lab=blb28}
N -100 2240 -60 2240 {lab=bl29}
C {devices/iopin.sym} -100 2240 0 0 {name=p222 lab=bl29}
C {devices/lab_pin.sym} -60 2240 0 1 {name=l222b sig_type=std_logic lab=bl29}
N -100 2280 -60 2280 {lab=blb29}
C {devices/iopin.sym} -100 2280 0 0 {name=p223 lab=blb29}
C {devices/lab_pin.sym} -60 2280 0 1 {name=l223b sig_type=std_logic lab=blb29}
N -100 2320 -60 2320 {lab=bl30}
C {devices/iopin.sym} -100 2320 0 0 {name=p224 lab=bl30}
C {devices/lab_pin.sym} -60 2320 0 1 {name=l224b sig_type=std_logic lab=bl30}
N -100 2360 -60 2360 {lab=blb30}
C {devices/iopin.sym} -100 2360 0 0 {name=p225 lab=blb30}
C {devices/lab_pin.sym} -60 2360 0 1 {name=l225b sig_type=std_logic lab=blb30}
N -100 2400 -60 2400 {lab=bl31}
C {devices/iopin.sym} -100 2400 0 0 {name=p226 lab=bl31}
C {devices/lab_pin.sym} -60 2400 0 1 {name=l226b sig_type=std_logic lab=bl31}
N -100 2440 -60 2440 {lab=blb31}
C {devices/iopin.sym} -100 2440 0 0 {name=p227 lab=blb31}
C {devices/lab_pin.sym} -60 2440 0 1 {name=l227b sig_type=std_logic lab=blb31}
