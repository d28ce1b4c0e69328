* tb_cbl: capacitance of one bitline of 128 rows (128 bitcells, wordlines low, plus the
* precharge/EQ and column-mux junctions on it), from the charge to swing it 0 -> vcc.
* figures: c_bl c_bl_cells
* dut: column
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vpcb pcb 0 {vcc}
Vsel vsel 0 0
* full column: 128 cells + precharge + mux (the other bitline blb held at vcc)
Vbl bl 0 pwl(0 0 1n 0 3n {vcc} 5n {vcc})
Vblb blb vcc 0
xc bl blb vss vcc vss bitcell m=128
xp bl blb pcb vcc precharge
xm bl blb o1 o2 vsel vss dl dlb vss colmux
Vdl dl vcc 0
Vdlb dlb vcc 0
* cells only
Vbl2 bl2 0 pwl(0 0 1n 0 3n {vcc} 5n {vcc})
xc2 bl2 vcc vss vcc vss bitcell m=128
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  tran 5p 5n
  meas tran q1 integ i(Vbl) from=0.9n to=4n
  meas tran q2 integ i(Vbl2) from=0.9n to=4n
  let c1 = -q1/$vcc
  let c2 = -q2/$vcc
  echo "c_bl $vcc $&c1" >> @OUT@
  echo "c_bl_cells $vcc $&c2" >> @OUT@
end
quit
.endc
.end
