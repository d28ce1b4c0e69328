* unparsable: a line that is neither an element, a dot card nor a comment
.subckt g a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
1XM2 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends
