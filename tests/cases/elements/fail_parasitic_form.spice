* refused in the extracted view too: an R with a model of ours and a C with a parameter are
* not the form Magic writes (two nodes and a number)
.subckt ext a b vss
R1 a b rpoly
C1 b vss 1f m=2
.ends
