* refused in either view: a behavioural source (what xschem's devices/bsource.sym writes)
.subckt det n2 vss
XM1 n2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
B1 n2 vss I = 'V(n2) * 1u' m=1
.ends
