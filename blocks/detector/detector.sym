v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vcc dir=inout}
T {vcc} 56 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vss dir=inout}
T {vss} 56 -6 0 1 0.15 0.15 {}
L 4 -60 -60 -80 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcon dir=in}
T {vcon} -56 -66 0 0 0.15 0.15 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim0 dir=in}
T {trim0} -56 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim1 dir=in}
T {trim1} -56 -26 0 0 0.15 0.15 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim2 dir=in}
T {trim2} -56 -6 0 0 0.15 0.15 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim3 dir=in}
T {trim3} -56 14 0 0 0.15 0.15 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim4 dir=in}
T {trim4} -56 34 0 0 0.15 0.15 {}
L 4 -60 60 -80 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim5 dir=in}
T {trim5} -56 54 0 0 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=detout dir=out}
T {detout} 56 14 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 84 0 0 0.2 0.2 {hcenter=true}
