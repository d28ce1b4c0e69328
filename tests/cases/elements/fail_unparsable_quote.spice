* unparsable: a quoted expression that never closes
.subckt q a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad='int((nf+1)/2) * W/nf
.ends
