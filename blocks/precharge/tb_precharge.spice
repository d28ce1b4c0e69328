* tb_precharge: the precharge block on its own, on a 128-row bitline pair (block precharge)
* figures: t_restore_bl t_restore_blb t_eq
* dut: precharge bitcell
* Load: 128 bitcells on bl/blb (word line at vss), as one column of the slice (tb_cbl:
* 53.9 fF per bitline at 3.3 V tt in the schematic view).  pcb is high (off) and falls at
* 1 ns (edge 100 ps); every time is measured from pcb's 50 % fall.
* The block has one gate, pcb, for MP1, MP2 and MEQ, so a bench cannot turn one device off
* alone; each is isolated by the state the bitlines start from instead:
*   restore (equaliser idle): bl = blb = 0 V.  The pair is symmetric, so bl - blb stays 0 and
*     MEQ carries no current: each bitline is restored by its own pfet (MP1: bl, MP2: blb).
*     t_restore_bl / t_restore_blb: pcb 50 % fall -> that bitline at 99 % of vcc.  The deck
*     prints the largest |bl - blb| of this run: 2-3 mV in the schematic (the load cells hold
*     q = 0, so bl and blb see slightly different junction C), 75-90 mV on the extracted cells
*     (bl and blb are drawn differently), so there MEQ carries a little current and the two
*     times differ by ~0.1 ns.
*     Full discharge is the worst a write leaves (the driver takes one bitline to 0).
*   equalisation: bl = 0, blb = vcc (the state a write leaves).  blb starts at vcc, where
*     MP2 has no drain-source voltage, and bl is pulled up by MP1 and by MEQ from blb.
*     t_eq: pcb 50 % fall -> |bl - blb| < 1 % of vcc.  MP1 and MP2 conduct as well (one gate):
*     this is the equalisation the column sees, not the equaliser alone (see the block README).
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3 ibl=0 iblb=0
.param tr=100p
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vpcb pcb 0 pwl(0 {vcc} 1n {vcc} {1n+tr} 0)
Xp bl blb pcb vcc precharge
Xl bl blb vss vcc vss bitcell m=128
.ic v(bl)={ibl} v(blb)={iblb} v(xl.q)=0 v(xl.qb)={vcc}
.control
foreach vcc @VCCS@
  let vh = $vcc / 2
  let v99 = 0.99 * $vcc
  let v1 = 0.01 * $vcc
  alterparam vcc=$vcc
  alterparam ibl=0
  alterparam iblb=0
  reset
  tran 2p 8n uic
  meas tran tb trig v(pcb) val=$&vh fall=1 targ v(bl) val=$&v99 rise=1
  meas tran tbb trig v(pcb) val=$&vh fall=1 targ v(blb) val=$&v99 rise=1
  let dmax = vecmax(abs(v(bl) - v(blb)))
  echo "restore with bl = blb: largest |bl - blb| = $&dmax V"
  echo "t_restore_bl $vcc $&tb" >> @OUT@
  echo "t_restore_blb $vcc $&tbb" >> @OUT@
  alterparam vcc=$vcc
  alterparam ibl=0
  alterparam iblb=$vcc
  reset
  tran 2p 8n uic
  let dd = abs(v(bl) - v(blb))
  meas tran te trig v(pcb) val=$&vh fall=1 targ dd val=$&v1 fall=1
  echo "t_eq $vcc $&te" >> @OUT@
end
quit
.endc
.end
