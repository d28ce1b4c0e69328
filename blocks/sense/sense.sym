v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
L 4 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vcc dir=inout}
T {vcc} 56 -56 0 1 0.15 0.15 {}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vss dir=inout}
T {vss} 56 -36 0 1 0.15 0.15 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=se dir=in}
T {se} -56 -6 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=dl dir=inout}
T {dl} 56 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=dlb dir=inout}
T {dlb} 56 4 0 1 0.15 0.15 {}
L 4 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=dout dir=out}
T {dout} 56 24 0 1 0.15 0.15 {}
L 4 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=doutb dir=out}
T {doutb} 56 44 0 1 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 74 0 0 0.2 0.2 {hcenter=true}
