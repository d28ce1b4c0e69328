* just inside: kit devices only (X instances of kit subcircuits, an R with a kit .model),
* quoted expressions with spaces, a '+' continuation, xschem's comment lines
.subckt kitonly a b vcc vss
*.PININFO a:I b:O vcc:B vss:B
XM1 b a vcc vcc sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM2 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XR1 b r vss sky130_fd_pr__res_xhigh_po_0p35 L=9.5 mult=1 m=1
R2 r vss sky130_fd_pr__res_generic_m1 w=0.14 l=1
.ends
