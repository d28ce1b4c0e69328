v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vcc dir=inout}
T {vcc} 56 -86 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vss dir=inout}
T {vss} 56 -66 0 1 0.15 0.15 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pcb_in dir=in}
T {pcb_in} -56 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=wl_in dir=in}
T {wl_in} -56 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=sel0_in dir=in}
T {sel0_in} -56 -26 0 0 0.15 0.15 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sel1_in dir=in}
T {sel1_in} -56 -6 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=din_in dir=in}
T {din_in} -56 14 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=we_in dir=in}
T {we_in} -56 34 0 0 0.15 0.15 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vcon_in dir=in}
T {vcon_in} -56 54 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=pcb dir=out}
T {pcb} 56 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=wl dir=out}
T {wl} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=sel0 dir=out}
T {sel0} 56 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=sel1 dir=out}
T {sel1} 56 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=din dir=out}
T {din} 56 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=we dir=out}
T {we} 56 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=vcon dir=out}
T {vcon} 56 74 0 1 0.15 0.15 {}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 104 0 0 0.2 0.2 {hcenter=true}
