* an ideal resistor and capacitor: refused in a schematic view (two refusals); in an extracted
* view this is the form of Magic's wiring parasitics and passes
.subckt rc a b vss
XM1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
R1 a b 1k
C1 b vss 10f
.ends
