* tb_half_select's trip and read-SNM cells: a circuit of their own, loaded by that deck's .control
* (source) and set by alter (supplies vcc, sag); the figures and methods are described there
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
Vvcc vcc 0 3.3
Vvss vss 0 0
* trip: half 1 (q = f1(qb)) of a separate cell with its qb forced, wl and bitlines at vcc
Xt vcc vcc vcc vcc vss bitcell
Vtq xt.qb 0 0
* read SNM with blb at the sag: curve A (half 2) on xsa with q forced, curve B (half 1) on xsb
Vsag nsag 0 3.3
Vu uu 0 0
Xsa vcc nsag vcc vcc vss bitcell
Xsb vcc nsag vcc vcc vss bitcell
Esa xsa.q 0 vol='v(xsa.qb) + 1.41421356*v(uu)'
Esb xsb.qb 0 vol='v(xsb.q) - 1.41421356*v(uu)'
.end
