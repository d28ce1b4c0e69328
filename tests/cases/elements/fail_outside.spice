* refused: an element outside any .subckt, and control cards (a block holds subcircuits only)
.include models.spice
.param wn=1
XM0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.subckt o a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends
