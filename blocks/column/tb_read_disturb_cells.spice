* tb_read_disturb's trip cell: a circuit of its own, loaded by that deck's .control (source) and
* set by alter (its supply tvcc); the figure and method are described there
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
Vvss vss 0 0
* trip: q of a separate cell forced (node named hierarchically), wl and bitlines at vcc
Xt tvcc tvcc tvcc tvcc vss bitcell
Vtv tvcc 0 3.3
Vtq xt.q 0 0
.end
