* unparsable: a .subckt cut off before its .ends
.subckt cut a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
