* tb_waveforms: write waveforms for the datasheet (run by nudrel/waves.py, `nudrel waves`)
* figures: wave_t_write_full wave_t_write_half
* dut: column
* Same column, stimulus and worst data pattern as tb_write_time (accessed cell q=1,
* din=0 writes q=0).  At each vcc, both drives (full=vcc, full=0) are simulated and
* v(we) v(bl0) v(blb0) v(q) v(qb) of the accessed cell written with wrdata to
*   build/waves/<corner>_<temp>C_<full|half>_<vcc>V.txt  (columns: t we t bl0 t blb0 t q t qb)
* The datasheet uses full drive at 3.0 V and half drive at 3.6 V, ss/70 C.
* Figure names are wave_* (not spec ids) so they never enter the spec check.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3 fl=1
.param t0=1.3n tw=4n tr=100p tcyc=10n
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vpcb pcb 0 pulse(0 {vcc} 1n {tr} {tr} {t0+tw+0.3n-1n} {tcyc})
Vwl  wl  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel0 sel0 0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vsel1 sel1 0 0
Vwe  we  0 pulse(0 {vcc} {t0} {tr} {tr} {tw} {tcyc})
Vdin din 0 0
Vfull full 0 {fl*vcc}
xs vcc vss pcb wl sel0 sel1 din we full bl0 blb0 bl1 blb1 dl dlb column
.ic v(xs.xcell0.q)={vcc} v(xs.xcell0.qb)=0 v(xs.xcell1.q)={vcc} v(xs.xcell1.qb)=0
+ v(xs.xrows0.q)=0 v(xs.xrows0.qb)={vcc} v(xs.xrows1.q)=0 v(xs.xrows1.qb)={vcc}
.control
set wr_singlescale
set wr_vecnames
foreach vcc @VCCS@
  foreach fl 1 0
    alterparam vcc=$vcc
    alterparam fl=$fl
    reset
    tran 2p 4n
    let vh = $vcc/2
    let qd = v(xs.xcell0.q) - v(xs.xcell0.qb)
    meas tran tw trig v(we) val=$&vh rise=1 targ qd val=0 fall=1
    let q = v(xs.xcell0.q)
    let qb = v(xs.xcell0.qb)
    if $fl = 1
      set mode = full
      echo "wave_t_write_full $vcc $&tw" >> @OUT@
    else
      set mode = half
      echo "wave_t_write_half $vcc $&tw" >> @OUT@
    end
    wrdata @REPO@/build/waves/@CORNER@_@TEMP@C_{$mode}_{$vcc}V.txt v(we) v(bl0) v(blb0) q qb
  end
end
quit
.endc
.end
