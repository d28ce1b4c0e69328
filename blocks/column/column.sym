v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -90 60 90 {}
L 4 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=vcc dir=inout}
T {vcc} 56 -76 0 1 0.15 0.15 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vss dir=inout}
T {vss} 56 -56 0 1 0.15 0.15 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pcb dir=in}
T {pcb} -56 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=wl dir=in}
T {wl} -56 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sel0 dir=in}
T {sel0} -56 -26 0 0 0.15 0.15 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel1 dir=in}
T {sel1} -56 -6 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=din dir=in}
T {din} -56 14 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=we dir=in}
T {we} -56 34 0 0 0.15 0.15 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=full dir=in}
T {full} -56 54 0 0 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bl0 dir=inout}
T {bl0} 56 -36 0 1 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=blb0 dir=inout}
T {blb0} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=bl1 dir=inout}
T {bl1} 56 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=blb1 dir=inout}
T {blb1} 56 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=dl dir=inout}
T {dl} 56 44 0 1 0.15 0.15 {}
L 4 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=dlb dir=inout}
T {dlb} 56 64 0 1 0.15 0.15 {}
T {@symname} 0 -110 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 94 0 0 0.2 0.2 {hcenter=true}
