* tb_device: DC and charge characterisation of the kit's g5v0d10v5 nfet and pfet
* figures: vtn vtp vtn_b1 vtp_b1 kpn kpp idn_sat idp_sat alphan alphap cgn cgp cjn cjp cjn0 cjp0 coxn coxp
*
* Devices are instantiated directly (no DUT netlist).  The pfet is biased with
* source and body at 0 V and negative gate/drain voltages (same physics as
* source/body at Vcc), so every figure below is reported as a positive magnitude.
*
*   vtn vtp    |Vt| by constant current: |Id| = 100 nA * W/L at |Vds| = 0.1 V (W=1 L=0.5)  [V]
*   vtn_b1     the same with the source-body junction reverse-biased by 1 V (body effect:
*   vtp_b1     the model's gamma; a stacked device's source sits above ground)     [V]
*   kpn kpp    k' = max(gm) / ((W/L) * |Vds|) at |Vds| = 0.1 V, linear region (W=1 L=0.5) [A/V^2]
*   idn_sat    |Id| / W at |Vgs| = |Vds| = vcc (W=1 L=0.5)                                 [A/um]
*   alphan/p   alpha-power exponent from Id(Vgs=vcc) and Id(Vgs=0.75 vcc) at |Vds| = vcc,
*              alpha = ln(I1/I2) / ln((vcc-Vt)/(0.75 vcc-Vt)), Vt = vtn/vtp above
*   cgn cgp    gate charge / (vcc * W * L): gate ramped 0..vcc with S/D/B tied at 0
*              (W=10 L=0.5 nf=1; includes overlap and fringe: the effective switching Cg) [F/um^2]
*   cjn cjp    drain charge / (vcc * W): drain ramped 0..vcc, gate/source/body at 0 (device off),
*              ad = W*0.29, as = W*0.29, pd = ps = 2*(W+0.29) (W=10 L=0.5): total drain
*              capacitance per um of width (junction + gate-drain overlap)           [F/um]
*   cjn0 cjp0  the same with ad=as=pd=ps=0: overlap + gate-edge sidewall only, so the
*              area+perimeter junction part is cjn - cjn0                             [F/um]
*   coxn coxp  small-signal gate capacitance dQg/dVg / (W*L) of a long device (W=10 L=4) in
*              strong inversion at |Vgs| = 3.3 V, S/D/B tied: approximately Cox          [F/um^2]

.lib @LIB@ @CORNER@
.temp @TEMP@
.option klu
.option reltol=1e-4 method=gear

* --- DC devices: W=1 L=0.5 ---
Vdn dn 0 0.1
Vgn gn 0 0
Vbn bn 0 0
XMN dn gn 0 bn sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Vdp dp 0 -0.1
Vgp gp 0 0
Vbp bp 0 0
XMP dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* --- gate charge: W=10 L=0.5, S/D/B tied to 0, gate ramp 1 V/ns ---
Vgcn gcn 0 PWL(0 0 4n 4)
XCGN 0 gcn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vgcp gcp 0 PWL(0 0 4n -4)
XCGP 0 gcp 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* --- long-channel gate capacitance (Cox): W=10 L=4, same ramp ---
Vxcn xcn 0 PWL(0 0 4n 4)
XXCN 0 xcn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vxcp xcp 0 PWL(0 0 4n -4)
XXCP 0 xcp 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1

* --- drain charge: W=10 L=0.5, gate/source/body at 0, drain ramp 1 V/ns ---
Vdjn djn 0 PWL(0 0 4n 4)
XCJN djn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vdjp djp 0 PWL(0 0 4n -4)
XCJP djp 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vdon don 0 PWL(0 0 4n 4)
XCON don 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=0 as=0 pd=0 ps=0 m=1
Vdop dop 0 PWL(0 0 4n -4)
XCOP dop 0 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=0 as=0 pd=0 ps=0 m=1

.control
set wr_singlescale
* ---------- charges (one transient serves every supply: charge up to t = vcc ns) ----------
tran 2p 3.7n
* dQ/dV = -i(source) / (1 V/ns) at t = 3.3 ns
meas tran ixn find i(vxcn) at=3.3n
meas tran ixp find i(vxcp) at=3.3n
let cox_n = abs(ixn) / 1e9 / (10 * 4)
let cox_p = abs(ixp) / 1e9 / (10 * 4)
echo "coxn - $&cox_n" >> @OUT@
echo "coxp - $&cox_p" >> @OUT@
foreach vcc @VCCS@
  let tend = $vcc * 1e-9
  meas tran qgn integ i(vgcn) from=0 to=$&tend
  meas tran qgp integ i(vgcp) from=0 to=$&tend
  meas tran qjn integ i(vdjn) from=0 to=$&tend
  meas tran qjp integ i(vdjp) from=0 to=$&tend
  meas tran qon integ i(vdon) from=0 to=$&tend
  meas tran qop integ i(vdop) from=0 to=$&tend
  let cg_n = abs(qgn) / ($vcc * 10 * 0.5)
  let cg_p = abs(qgp) / ($vcc * 10 * 0.5)
  let cj_n = abs(qjn) / ($vcc * 10)
  let cj_p = abs(qjp) / ($vcc * 10)
  let co_n = abs(qon) / ($vcc * 10)
  let co_p = abs(qop) / ($vcc * 10)
  echo "cgn $vcc $&cg_n" >> @OUT@
  echo "cgp $vcc $&cg_p" >> @OUT@
  echo "cjn $vcc $&cj_n" >> @OUT@
  echo "cjp $vcc $&cj_p" >> @OUT@
  echo "cjn0 $vcc $&co_n" >> @OUT@
  echo "cjp0 $vcc $&co_p" >> @OUT@
end

* ---------- threshold and k' at |Vds| = 0.1 V ----------
alter vdn dc = 0.1
alter vdp dc = -0.1
dc vgn 0 3.7 0.001
let idn = -i(vdn)
let gmn = deriv(idn)
meas dc vt_n find v(gn) when idn=2e-7
let kp_n = vecmax(gmn) / (2 * 0.1)
echo "vtn - $&vt_n" >> @OUT@
echo "kpn - $&kp_n" >> @OUT@
set vtn_s = "$&vt_n"

dc vgp 0 -3.7 -0.001
let idp = i(vdp)
let gmp = deriv(idp)
let vgpm = -v(gp)
meas dc vt_p find vgpm when idp=2e-7
let kp_p = vecmax(abs(gmp)) / (2 * 0.1)
echo "vtp - $&vt_p" >> @OUT@
echo "kpp - $&kp_p" >> @OUT@
set vtp_s = "$&vt_p"

* ---------- threshold with 1 V of source-body reverse bias ----------
alter vbn dc = -1
dc vgn 0 3.7 0.001
let idn = -i(vdn)
meas dc vt_n1 find v(gn) when idn=2e-7
echo "vtn_b1 - $&vt_n1" >> @OUT@
alter vbn dc = 0
alter vbp dc = 1
dc vgp 0 -3.7 -0.001
let idp = i(vdp)
let vgpm = -v(gp)
meas dc vt_p1 find vgpm when idp=2e-7
echo "vtp_b1 - $&vt_p1" >> @OUT@
alter vbp dc = 0

* ---------- saturation current and alpha at |Vds| = vcc ----------
foreach vcc @VCCS@
  alter vdn dc = $vcc
  dc vgn 0 3.7 0.001
  let v1 = $vcc
  let v2 = 0.75 * $vcc
  let idn = -i(vdn)
  meas dc i1n find idn at=$&v1
  meas dc i2n find idn at=$&v2
  let an = ln(i1n / i2n) / ln(($&v1 - $vtn_s) / ($&v2 - $vtn_s))
  echo "idn_sat $vcc $&i1n" >> @OUT@
  echo "alphan $vcc $&an" >> @OUT@

  alter vdp dc = -$vcc
  dc vgp 0 -3.7 -0.001
  let v1 = $vcc
  let v2 = 0.75 * $vcc
  let v1m = -$vcc
  let v2m = -0.75 * $vcc
  let idp = i(vdp)
  meas dc i1p find idp at=$&v1m
  meas dc i2p find idp at=$&v2m
  let ap = ln(i1p / i2p) / ln(($&v1 - $vtp_s) / ($&v2 - $vtp_s))
  echo "idp_sat $vcc $&i1p" >> @OUT@
  echo "alphap $vcc $&ap" >> @OUT@
end
quit
.endc
.end
