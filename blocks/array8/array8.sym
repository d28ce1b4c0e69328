v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -250 60 250 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vcc dir=inout}
T {vcc} 56 -66 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vss dir=inout}
T {vss} 56 -46 0 1 0.15 0.15 {}
L 4 -60 -230 -80 -230 {}
B 5 -82.5 -232.5 -77.5 -227.5 {name=pcb dir=in}
T {pcb} -56 -236 0 0 0.15 0.15 {}
L 4 -60 -210 -80 -210 {}
B 5 -82.5 -212.5 -77.5 -207.5 {name=vcon dir=in}
T {vcon} -56 -216 0 0 0.15 0.15 {}
L 4 -60 -190 -80 -190 {}
B 5 -82.5 -192.5 -77.5 -187.5 {name=we dir=in}
T {we} -56 -196 0 0 0.15 0.15 {}
L 4 -60 -170 -80 -170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=se dir=in}
T {se} -56 -176 0 0 0.15 0.15 {}
L 4 -60 -150 -80 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=sel0 dir=in}
T {sel0} -56 -156 0 0 0.15 0.15 {}
L 4 -60 -130 -80 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=sel1 dir=in}
T {sel1} -56 -136 0 0 0.15 0.15 {}
L 4 -60 -110 -80 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=wl0 dir=in}
T {wl0} -56 -116 0 0 0.15 0.15 {}
L 4 -60 -90 -80 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=wl1 dir=in}
T {wl1} -56 -96 0 0 0.15 0.15 {}
L 4 -60 -70 -80 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=wl2 dir=in}
T {wl2} -56 -76 0 0 0.15 0.15 {}
L 4 -60 -50 -80 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=wl3 dir=in}
T {wl3} -56 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -80 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=wl4 dir=in}
T {wl4} -56 -36 0 0 0.15 0.15 {}
L 4 -60 -10 -80 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=wl5 dir=in}
T {wl5} -56 -16 0 0 0.15 0.15 {}
L 4 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=wl6 dir=in}
T {wl6} -56 4 0 0 0.15 0.15 {}
L 4 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=wl7 dir=in}
T {wl7} -56 24 0 0 0.15 0.15 {}
L 4 -60 50 -80 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=din0 dir=in}
T {din0} -56 44 0 0 0.15 0.15 {}
L 4 -60 70 -80 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=din1 dir=in}
T {din1} -56 64 0 0 0.15 0.15 {}
L 4 -60 90 -80 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=din2 dir=in}
T {din2} -56 84 0 0 0.15 0.15 {}
L 4 -60 110 -80 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=din3 dir=in}
T {din3} -56 104 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=dout0 dir=out}
T {dout0} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=dout1 dir=out}
T {dout1} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=dout2 dir=out}
T {dout2} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=dout3 dir=out}
T {dout3} 56 34 0 1 0.15 0.15 {}
L 4 -60 130 -80 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=trim0 dir=in}
T {trim0} -56 124 0 0 0.15 0.15 {}
L 4 -60 150 -80 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=trim1 dir=in}
T {trim1} -56 144 0 0 0.15 0.15 {}
L 4 -60 170 -80 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=trim2 dir=in}
T {trim2} -56 164 0 0 0.15 0.15 {}
L 4 -60 190 -80 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=trim3 dir=in}
T {trim3} -56 184 0 0 0.15 0.15 {}
L 4 -60 210 -80 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=trim4 dir=in}
T {trim4} -56 204 0 0 0.15 0.15 {}
L 4 -60 230 -80 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=trim5 dir=in}
T {trim5} -56 224 0 0 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=detout dir=out}
T {detout} 56 54 0 1 0.15 0.15 {}
T {@symname} 0 -270 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 254 0 0 0.2 0.2 {hcenter=true}
