v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vcc dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcon dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=detout dir=out}
T {vcc} 5 -65 0 0 0.2 0.2 {}
T {vss} 5 50 0 0 0.2 0.2 {}
T {vcon} -55 -5 0 0 0.2 0.2 {}
T {detout} 20 -5 0 0 0.2 0.2 {}
T {@name} -55 -45 0 0 0.2 0.2 {}
T {supply detector} -55 20 0 0 0.2 0.2 {}
