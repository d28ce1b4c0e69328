* just inside for the extracted view: Magic's wiring R and C (two nodes and a number) beside
* kit devices, as ext2spice writes them (ngspice format, R+C)
.subckt ext a y vcc vss
X0 y.t0 a.t1 vcc.t3 vcc.t2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.2226 pd=2.21 as=0.126 ps=1.14 w=0.84 l=0.5 m=1
X1 y.t1 a.t0 vss.t1 vss.t0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.126 pd=1.44 as=0.126 ps=1.44 w=0.42 l=0.5 m=1
R0 a a.t0 349.342
R1 a.t0 a.t1 12.5
C0 y vss 0.01995f
C1 a.t1 y.t0 0
C2 a y 1.2e-16
.ends
