* just inside: a subcircuit of ours instanced by the top (defined after it, as xschem writes)
.subckt top in out vcc vss
xi1 in mid vcc vss inv m=1
xi2 mid out vcc vss inv m=1
.ends top

.subckt inv a y vcc vss
XMP y a vcc vcc sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends
.end
