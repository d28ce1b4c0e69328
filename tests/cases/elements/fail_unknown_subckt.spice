* refused: an instance of a subcircuit defined nowhere, a kit-like name the kit does not have,
* and a kit device with a node missing (3 nodes for 4 pins)
.subckt top a b c vss
X1 a b mystery_cell
X2 a b c vss sky130_fd_pr__nfet_g5v0d10v5x L=0.5 W=1
X3 a b vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
