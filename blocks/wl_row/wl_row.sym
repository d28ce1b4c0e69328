v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -670 60 670 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=wl dir=in}
T {wl} -56 -6 0 0 0.15 0.15 {}
L 4 60 -650 80 -650 {}
B 5 77.5 -652.5 82.5 -647.5 {name=vcc dir=inout}
T {vcc} 56 -656 0 1 0.15 0.15 {}
L 4 60 -630 80 -630 {}
B 5 77.5 -632.5 82.5 -627.5 {name=vss dir=inout}
T {vss} 56 -636 0 1 0.15 0.15 {}
L 4 60 -610 80 -610 {}
B 5 77.5 -612.5 82.5 -607.5 {name=bl0 dir=inout}
T {bl0} 56 -616 0 1 0.15 0.15 {}
L 4 60 -590 80 -590 {}
B 5 77.5 -592.5 82.5 -587.5 {name=blb0 dir=inout}
T {blb0} 56 -596 0 1 0.15 0.15 {}
L 4 60 -570 80 -570 {}
B 5 77.5 -572.5 82.5 -567.5 {name=bl1 dir=inout}
T {bl1} 56 -576 0 1 0.15 0.15 {}
L 4 60 -550 80 -550 {}
B 5 77.5 -552.5 82.5 -547.5 {name=blb1 dir=inout}
T {blb1} 56 -556 0 1 0.15 0.15 {}
L 4 60 -530 80 -530 {}
B 5 77.5 -532.5 82.5 -527.5 {name=bl2 dir=inout}
T {bl2} 56 -536 0 1 0.15 0.15 {}
L 4 60 -510 80 -510 {}
B 5 77.5 -512.5 82.5 -507.5 {name=blb2 dir=inout}
T {blb2} 56 -516 0 1 0.15 0.15 {}
L 4 60 -490 80 -490 {}
B 5 77.5 -492.5 82.5 -487.5 {name=bl3 dir=inout}
T {bl3} 56 -496 0 1 0.15 0.15 {}
L 4 60 -470 80 -470 {}
B 5 77.5 -472.5 82.5 -467.5 {name=blb3 dir=inout}
T {blb3} 56 -476 0 1 0.15 0.15 {}
L 4 60 -450 80 -450 {}
B 5 77.5 -452.5 82.5 -447.5 {name=bl4 dir=inout}
T {bl4} 56 -456 0 1 0.15 0.15 {}
L 4 60 -430 80 -430 {}
B 5 77.5 -432.5 82.5 -427.5 {name=blb4 dir=inout}
T {blb4} 56 -436 0 1 0.15 0.15 {}
L 4 60 -410 80 -410 {}
B 5 77.5 -412.5 82.5 -407.5 {name=bl5 dir=inout}
T {bl5} 56 -416 0 1 0.15 0.15 {}
L 4 60 -390 80 -390 {}
B 5 77.5 -392.5 82.5 -387.5 {name=blb5 dir=inout}
T {blb5} 56 -396 0 1 0.15 0.15 {}
L 4 60 -370 80 -370 {}
B 5 77.5 -372.5 82.5 -367.5 {name=bl6 dir=inout}
T {bl6} 56 -376 0 1 0.15 0.15 {}
L 4 60 -350 80 -350 {}
B 5 77.5 -352.5 82.5 -347.5 {name=blb6 dir=inout}
T {blb6} 56 -356 0 1 0.15 0.15 {}
L 4 60 -330 80 -330 {}
B 5 77.5 -332.5 82.5 -327.5 {name=bl7 dir=inout}
T {bl7} 56 -336 0 1 0.15 0.15 {}
L 4 60 -310 80 -310 {}
B 5 77.5 -312.5 82.5 -307.5 {name=blb7 dir=inout}
T {blb7} 56 -316 0 1 0.15 0.15 {}
L 4 60 -290 80 -290 {}
B 5 77.5 -292.5 82.5 -287.5 {name=bl8 dir=inout}
T {bl8} 56 -296 0 1 0.15 0.15 {}
L 4 60 -270 80 -270 {}
B 5 77.5 -272.5 82.5 -267.5 {name=blb8 dir=inout}
T {blb8} 56 -276 0 1 0.15 0.15 {}
L 4 60 -250 80 -250 {}
B 5 77.5 -252.5 82.5 -247.5 {name=bl9 dir=inout}
T {bl9} 56 -256 0 1 0.15 0.15 {}
L 4 60 -230 80 -230 {}
B 5 77.5 -232.5 82.5 -227.5 {name=blb9 dir=inout}
T {blb9} 56 -236 0 1 0.15 0.15 {}
L 4 60 -210 80 -210 {}
B 5 77.5 -212.5 82.5 -207.5 {name=bl10 dir=inout}
T {bl10} 56 -216 0 1 0.15 0.15 {}
L 4 60 -190 80 -190 {}
B 5 77.5 -192.5 82.5 -187.5 {name=blb10 dir=inout}
T {blb10} 56 -196 0 1 0.15 0.15 {}
L 4 60 -170 80 -170 {}
B 5 77.5 -172.5 82.5 -167.5 {name=bl11 dir=inout}
T {bl11} 56 -176 0 1 0.15 0.15 {}
L 4 60 -150 80 -150 {}
B 5 77.5 -152.5 82.5 -147.5 {name=blb11 dir=inout}
T {blb11} 56 -156 0 1 0.15 0.15 {}
L 4 60 -130 80 -130 {}
B 5 77.5 -132.5 82.5 -127.5 {name=bl12 dir=inout}
T {bl12} 56 -136 0 1 0.15 0.15 {}
L 4 60 -110 80 -110 {}
B 5 77.5 -112.5 82.5 -107.5 {name=blb12 dir=inout}
T {blb12} 56 -116 0 1 0.15 0.15 {}
L 4 60 -90 80 -90 {}
B 5 77.5 -92.5 82.5 -87.5 {name=bl13 dir=inout}
T {bl13} 56 -96 0 1 0.15 0.15 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=blb13 dir=inout}
T {blb13} 56 -76 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=bl14 dir=inout}
T {bl14} 56 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=blb14 dir=inout}
T {blb14} 56 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bl15 dir=inout}
T {bl15} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=blb15 dir=inout}
T {blb15} 56 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=bl16 dir=inout}
T {bl16} 56 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=blb16 dir=inout}
T {blb16} 56 44 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=bl17 dir=inout}
T {bl17} 56 64 0 1 0.15 0.15 {}
L 4 60 90 80 90 {}
B 5 77.5 87.5 82.5 92.5 {name=blb17 dir=inout}
T {blb17} 56 84 0 1 0.15 0.15 {}
L 4 60 110 80 110 {}
B 5 77.5 107.5 82.5 112.5 {name=bl18 dir=inout}
T {bl18} 56 104 0 1 0.15 0.15 {}
L 4 60 130 80 130 {}
B 5 77.5 127.5 82.5 132.5 {name=blb18 dir=inout}
T {blb18} 56 124 0 1 0.15 0.15 {}
L 4 60 150 80 150 {}
B 5 77.5 147.5 82.5 152.5 {name=bl19 dir=inout}
T {bl19} 56 144 0 1 0.15 0.15 {}
L 4 60 170 80 170 {}
B 5 77.5 167.5 82.5 172.5 {name=blb19 dir=inout}
T {blb19} 56 164 0 1 0.15 0.15 {}
L 4 60 190 80 190 {}
B 5 77.5 187.5 82.5 192.5 {name=bl20 dir=inout}
T {bl20} 56 184 0 1 0.15 0.15 {}
L 4 60 210 80 210 {}
B 5 77.5 207.5 82.5 212.5 {name=blb20 dir=inout}
T {blb20} 56 204 0 1 0.15 0.15 {}
L 4 60 230 80 230 {}
B 5 77.5 227.5 82.5 232.5 {name=bl21 dir=inout}
T {bl21} 56 224 0 1 0.15 0.15 {}
L 4 60 250 80 250 {}
B 5 77.5 247.5 82.5 252.5 {name=blb21 dir=inout}
T {blb21} 56 244 0 1 0.15 0.15 {}
L 4 60 270 80 270 {}
B 5 77.5 267.5 82.5 272.5 {name=bl22 dir=inout}
T {bl22} 56 264 0 1 0.15 0.15 {}
L 4 60 290 80 290 {}
B 5 77.5 287.5 82.5 292.5 {name=blb22 dir=inout}
T {blb22} 56 284 0 1 0.15 0.15 {}
L 4 60 310 80 310 {}
B 5 77.5 307.5 82.5 312.5 {name=bl23 dir=inout}
T {bl23} 56 304 0 1 0.15 0.15 {}
L 4 60 330 80 330 {}
B 5 77.5 327.5 82.5 332.5 {name=blb23 dir=inout}
T {blb23} 56 324 0 1 0.15 0.15 {}
L 4 60 350 80 350 {}
B 5 77.5 347.5 82.5 352.5 {name=bl24 dir=inout}
T {bl24} 56 344 0 1 0.15 0.15 {}
L 4 60 370 80 370 {}
B 5 77.5 367.5 82.5 372.5 {name=blb24 dir=inout}
T {blb24} 56 364 0 1 0.15 0.15 {}
L 4 60 390 80 390 {}
B 5 77.5 387.5 82.5 392.5 {name=bl25 dir=inout}
T {bl25} 56 384 0 1 0.15 0.15 {}
L 4 60 410 80 410 {}
B 5 77.5 407.5 82.5 412.5 {name=blb25 dir=inout}
T {blb25} 56 404 0 1 0.15 0.15 {}
L 4 60 430 80 430 {}
B 5 77.5 427.5 82.5 432.5 {name=bl26 dir=inout}
T {bl26} 56 424 0 1 0.15 0.15 {}
L 4 60 450 80 450 {}
B 5 77.5 447.5 82.5 452.5 {name=blb26 dir=inout}
T {blb26} 56 444 0 1 0.15 0.15 {}
L 4 60 470 80 470 {}
B 5 77.5 467.5 82.5 472.5 {name=bl27 dir=inout}
T {bl27} 56 464 0 1 0.15 0.15 {}
L 4 60 490 80 490 {}
B 5 77.5 487.5 82.5 492.5 {name=blb27 dir=inout}
T {blb27} 56 484 0 1 0.15 0.15 {}
L 4 60 510 80 510 {}
B 5 77.5 507.5 82.5 512.5 {name=bl28 dir=inout}
T {bl28} 56 504 0 1 0.15 0.15 {}
L 4 60 530 80 530 {}
B 5 77.5 527.5 82.5 532.5 {name=blb28 dir=inout}
T {blb28} 56 524 0 1 0.15 0.15 {}
L 4 60 550 80 550 {}
B 5 77.5 547.5 82.5 552.5 {name=bl29 dir=inout}
T {bl29} 56 544 0 1 0.15 0.15 {}
L 4 60 570 80 570 {}
B 5 77.5 567.5 82.5 572.5 {name=blb29 dir=inout}
T {blb29} 56 564 0 1 0.15 0.15 {}
L 4 60 590 80 590 {}
B 5 77.5 587.5 82.5 592.5 {name=bl30 dir=inout}
T {bl30} 56 584 0 1 0.15 0.15 {}
L 4 60 610 80 610 {}
B 5 77.5 607.5 82.5 612.5 {name=blb30 dir=inout}
T {blb30} 56 604 0 1 0.15 0.15 {}
L 4 60 630 80 630 {}
B 5 77.5 627.5 82.5 632.5 {name=bl31 dir=inout}
T {bl31} 56 624 0 1 0.15 0.15 {}
L 4 60 650 80 650 {}
B 5 77.5 647.5 82.5 652.5 {name=blb31 dir=inout}
T {blb31} 56 644 0 1 0.15 0.15 {}
T {@symname} 0 -690 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 674 0 0 0.2 0.2 {hcenter=true}
