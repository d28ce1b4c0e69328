* bitcell: read static noise margin under mismatch -- 50 cells per process
* figures: read_snm_mc
* instances: 50
* dut: bitcell
* Read condition and method as tb_snm.spice (word line at vcc, bitlines at vcc; rotated-axes
* largest square, side = max|wA - wB|/sqrt2 in each lobe, the smaller lobe).  Sample k is
* traced on two instances: curve A (half 2, qb = f2(q)) on xa<k> with its q forced, curve B
* (half 1, q = f1(qb)) on xb<k> with its qb forced.  The forced half of each instance plays no
* part (its output is absorbed by the source), so sample k is half 2 of xa<k> with half 1 of
* xb<k>: six devices, each with its own mismatch draw (AGAUSS per device instance at parse
* time), which is what one cell with independent device mismatch is.
* One DC sweep traces all 100 curves at once (the forced loops are independent).
* Each line carries a 4th token k (the instance); the runner files it as run = process run x 50 + k.
.option seed=@SEED@ klu
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.param vcc=3.3
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vu uu 0 0
Xa0 vcc vcc vcc vcc vss bitcell
Xb0 vcc vcc vcc vcc vss bitcell
Ea0 xa0.q 0 vol='v(xa0.qb) + 1.41421356*v(uu)'
Eb0 xb0.qb 0 vol='v(xb0.q) - 1.41421356*v(uu)'
Xa1 vcc vcc vcc vcc vss bitcell
Xb1 vcc vcc vcc vcc vss bitcell
Ea1 xa1.q 0 vol='v(xa1.qb) + 1.41421356*v(uu)'
Eb1 xb1.qb 0 vol='v(xb1.q) - 1.41421356*v(uu)'
Xa2 vcc vcc vcc vcc vss bitcell
Xb2 vcc vcc vcc vcc vss bitcell
Ea2 xa2.q 0 vol='v(xa2.qb) + 1.41421356*v(uu)'
Eb2 xb2.qb 0 vol='v(xb2.q) - 1.41421356*v(uu)'
Xa3 vcc vcc vcc vcc vss bitcell
Xb3 vcc vcc vcc vcc vss bitcell
Ea3 xa3.q 0 vol='v(xa3.qb) + 1.41421356*v(uu)'
Eb3 xb3.qb 0 vol='v(xb3.q) - 1.41421356*v(uu)'
Xa4 vcc vcc vcc vcc vss bitcell
Xb4 vcc vcc vcc vcc vss bitcell
Ea4 xa4.q 0 vol='v(xa4.qb) + 1.41421356*v(uu)'
Eb4 xb4.qb 0 vol='v(xb4.q) - 1.41421356*v(uu)'
Xa5 vcc vcc vcc vcc vss bitcell
Xb5 vcc vcc vcc vcc vss bitcell
Ea5 xa5.q 0 vol='v(xa5.qb) + 1.41421356*v(uu)'
Eb5 xb5.qb 0 vol='v(xb5.q) - 1.41421356*v(uu)'
Xa6 vcc vcc vcc vcc vss bitcell
Xb6 vcc vcc vcc vcc vss bitcell
Ea6 xa6.q 0 vol='v(xa6.qb) + 1.41421356*v(uu)'
Eb6 xb6.qb 0 vol='v(xb6.q) - 1.41421356*v(uu)'
Xa7 vcc vcc vcc vcc vss bitcell
Xb7 vcc vcc vcc vcc vss bitcell
Ea7 xa7.q 0 vol='v(xa7.qb) + 1.41421356*v(uu)'
Eb7 xb7.qb 0 vol='v(xb7.q) - 1.41421356*v(uu)'
Xa8 vcc vcc vcc vcc vss bitcell
Xb8 vcc vcc vcc vcc vss bitcell
Ea8 xa8.q 0 vol='v(xa8.qb) + 1.41421356*v(uu)'
Eb8 xb8.qb 0 vol='v(xb8.q) - 1.41421356*v(uu)'
Xa9 vcc vcc vcc vcc vss bitcell
Xb9 vcc vcc vcc vcc vss bitcell
Ea9 xa9.q 0 vol='v(xa9.qb) + 1.41421356*v(uu)'
Eb9 xb9.qb 0 vol='v(xb9.q) - 1.41421356*v(uu)'
Xa10 vcc vcc vcc vcc vss bitcell
Xb10 vcc vcc vcc vcc vss bitcell
Ea10 xa10.q 0 vol='v(xa10.qb) + 1.41421356*v(uu)'
Eb10 xb10.qb 0 vol='v(xb10.q) - 1.41421356*v(uu)'
Xa11 vcc vcc vcc vcc vss bitcell
Xb11 vcc vcc vcc vcc vss bitcell
Ea11 xa11.q 0 vol='v(xa11.qb) + 1.41421356*v(uu)'
Eb11 xb11.qb 0 vol='v(xb11.q) - 1.41421356*v(uu)'
Xa12 vcc vcc vcc vcc vss bitcell
Xb12 vcc vcc vcc vcc vss bitcell
Ea12 xa12.q 0 vol='v(xa12.qb) + 1.41421356*v(uu)'
Eb12 xb12.qb 0 vol='v(xb12.q) - 1.41421356*v(uu)'
Xa13 vcc vcc vcc vcc vss bitcell
Xb13 vcc vcc vcc vcc vss bitcell
Ea13 xa13.q 0 vol='v(xa13.qb) + 1.41421356*v(uu)'
Eb13 xb13.qb 0 vol='v(xb13.q) - 1.41421356*v(uu)'
Xa14 vcc vcc vcc vcc vss bitcell
Xb14 vcc vcc vcc vcc vss bitcell
Ea14 xa14.q 0 vol='v(xa14.qb) + 1.41421356*v(uu)'
Eb14 xb14.qb 0 vol='v(xb14.q) - 1.41421356*v(uu)'
Xa15 vcc vcc vcc vcc vss bitcell
Xb15 vcc vcc vcc vcc vss bitcell
Ea15 xa15.q 0 vol='v(xa15.qb) + 1.41421356*v(uu)'
Eb15 xb15.qb 0 vol='v(xb15.q) - 1.41421356*v(uu)'
Xa16 vcc vcc vcc vcc vss bitcell
Xb16 vcc vcc vcc vcc vss bitcell
Ea16 xa16.q 0 vol='v(xa16.qb) + 1.41421356*v(uu)'
Eb16 xb16.qb 0 vol='v(xb16.q) - 1.41421356*v(uu)'
Xa17 vcc vcc vcc vcc vss bitcell
Xb17 vcc vcc vcc vcc vss bitcell
Ea17 xa17.q 0 vol='v(xa17.qb) + 1.41421356*v(uu)'
Eb17 xb17.qb 0 vol='v(xb17.q) - 1.41421356*v(uu)'
Xa18 vcc vcc vcc vcc vss bitcell
Xb18 vcc vcc vcc vcc vss bitcell
Ea18 xa18.q 0 vol='v(xa18.qb) + 1.41421356*v(uu)'
Eb18 xb18.qb 0 vol='v(xb18.q) - 1.41421356*v(uu)'
Xa19 vcc vcc vcc vcc vss bitcell
Xb19 vcc vcc vcc vcc vss bitcell
Ea19 xa19.q 0 vol='v(xa19.qb) + 1.41421356*v(uu)'
Eb19 xb19.qb 0 vol='v(xb19.q) - 1.41421356*v(uu)'
Xa20 vcc vcc vcc vcc vss bitcell
Xb20 vcc vcc vcc vcc vss bitcell
Ea20 xa20.q 0 vol='v(xa20.qb) + 1.41421356*v(uu)'
Eb20 xb20.qb 0 vol='v(xb20.q) - 1.41421356*v(uu)'
Xa21 vcc vcc vcc vcc vss bitcell
Xb21 vcc vcc vcc vcc vss bitcell
Ea21 xa21.q 0 vol='v(xa21.qb) + 1.41421356*v(uu)'
Eb21 xb21.qb 0 vol='v(xb21.q) - 1.41421356*v(uu)'
Xa22 vcc vcc vcc vcc vss bitcell
Xb22 vcc vcc vcc vcc vss bitcell
Ea22 xa22.q 0 vol='v(xa22.qb) + 1.41421356*v(uu)'
Eb22 xb22.qb 0 vol='v(xb22.q) - 1.41421356*v(uu)'
Xa23 vcc vcc vcc vcc vss bitcell
Xb23 vcc vcc vcc vcc vss bitcell
Ea23 xa23.q 0 vol='v(xa23.qb) + 1.41421356*v(uu)'
Eb23 xb23.qb 0 vol='v(xb23.q) - 1.41421356*v(uu)'
Xa24 vcc vcc vcc vcc vss bitcell
Xb24 vcc vcc vcc vcc vss bitcell
Ea24 xa24.q 0 vol='v(xa24.qb) + 1.41421356*v(uu)'
Eb24 xb24.qb 0 vol='v(xb24.q) - 1.41421356*v(uu)'
Xa25 vcc vcc vcc vcc vss bitcell
Xb25 vcc vcc vcc vcc vss bitcell
Ea25 xa25.q 0 vol='v(xa25.qb) + 1.41421356*v(uu)'
Eb25 xb25.qb 0 vol='v(xb25.q) - 1.41421356*v(uu)'
Xa26 vcc vcc vcc vcc vss bitcell
Xb26 vcc vcc vcc vcc vss bitcell
Ea26 xa26.q 0 vol='v(xa26.qb) + 1.41421356*v(uu)'
Eb26 xb26.qb 0 vol='v(xb26.q) - 1.41421356*v(uu)'
Xa27 vcc vcc vcc vcc vss bitcell
Xb27 vcc vcc vcc vcc vss bitcell
Ea27 xa27.q 0 vol='v(xa27.qb) + 1.41421356*v(uu)'
Eb27 xb27.qb 0 vol='v(xb27.q) - 1.41421356*v(uu)'
Xa28 vcc vcc vcc vcc vss bitcell
Xb28 vcc vcc vcc vcc vss bitcell
Ea28 xa28.q 0 vol='v(xa28.qb) + 1.41421356*v(uu)'
Eb28 xb28.qb 0 vol='v(xb28.q) - 1.41421356*v(uu)'
Xa29 vcc vcc vcc vcc vss bitcell
Xb29 vcc vcc vcc vcc vss bitcell
Ea29 xa29.q 0 vol='v(xa29.qb) + 1.41421356*v(uu)'
Eb29 xb29.qb 0 vol='v(xb29.q) - 1.41421356*v(uu)'
Xa30 vcc vcc vcc vcc vss bitcell
Xb30 vcc vcc vcc vcc vss bitcell
Ea30 xa30.q 0 vol='v(xa30.qb) + 1.41421356*v(uu)'
Eb30 xb30.qb 0 vol='v(xb30.q) - 1.41421356*v(uu)'
Xa31 vcc vcc vcc vcc vss bitcell
Xb31 vcc vcc vcc vcc vss bitcell
Ea31 xa31.q 0 vol='v(xa31.qb) + 1.41421356*v(uu)'
Eb31 xb31.qb 0 vol='v(xb31.q) - 1.41421356*v(uu)'
Xa32 vcc vcc vcc vcc vss bitcell
Xb32 vcc vcc vcc vcc vss bitcell
Ea32 xa32.q 0 vol='v(xa32.qb) + 1.41421356*v(uu)'
Eb32 xb32.qb 0 vol='v(xb32.q) - 1.41421356*v(uu)'
Xa33 vcc vcc vcc vcc vss bitcell
Xb33 vcc vcc vcc vcc vss bitcell
Ea33 xa33.q 0 vol='v(xa33.qb) + 1.41421356*v(uu)'
Eb33 xb33.qb 0 vol='v(xb33.q) - 1.41421356*v(uu)'
Xa34 vcc vcc vcc vcc vss bitcell
Xb34 vcc vcc vcc vcc vss bitcell
Ea34 xa34.q 0 vol='v(xa34.qb) + 1.41421356*v(uu)'
Eb34 xb34.qb 0 vol='v(xb34.q) - 1.41421356*v(uu)'
Xa35 vcc vcc vcc vcc vss bitcell
Xb35 vcc vcc vcc vcc vss bitcell
Ea35 xa35.q 0 vol='v(xa35.qb) + 1.41421356*v(uu)'
Eb35 xb35.qb 0 vol='v(xb35.q) - 1.41421356*v(uu)'
Xa36 vcc vcc vcc vcc vss bitcell
Xb36 vcc vcc vcc vcc vss bitcell
Ea36 xa36.q 0 vol='v(xa36.qb) + 1.41421356*v(uu)'
Eb36 xb36.qb 0 vol='v(xb36.q) - 1.41421356*v(uu)'
Xa37 vcc vcc vcc vcc vss bitcell
Xb37 vcc vcc vcc vcc vss bitcell
Ea37 xa37.q 0 vol='v(xa37.qb) + 1.41421356*v(uu)'
Eb37 xb37.qb 0 vol='v(xb37.q) - 1.41421356*v(uu)'
Xa38 vcc vcc vcc vcc vss bitcell
Xb38 vcc vcc vcc vcc vss bitcell
Ea38 xa38.q 0 vol='v(xa38.qb) + 1.41421356*v(uu)'
Eb38 xb38.qb 0 vol='v(xb38.q) - 1.41421356*v(uu)'
Xa39 vcc vcc vcc vcc vss bitcell
Xb39 vcc vcc vcc vcc vss bitcell
Ea39 xa39.q 0 vol='v(xa39.qb) + 1.41421356*v(uu)'
Eb39 xb39.qb 0 vol='v(xb39.q) - 1.41421356*v(uu)'
Xa40 vcc vcc vcc vcc vss bitcell
Xb40 vcc vcc vcc vcc vss bitcell
Ea40 xa40.q 0 vol='v(xa40.qb) + 1.41421356*v(uu)'
Eb40 xb40.qb 0 vol='v(xb40.q) - 1.41421356*v(uu)'
Xa41 vcc vcc vcc vcc vss bitcell
Xb41 vcc vcc vcc vcc vss bitcell
Ea41 xa41.q 0 vol='v(xa41.qb) + 1.41421356*v(uu)'
Eb41 xb41.qb 0 vol='v(xb41.q) - 1.41421356*v(uu)'
Xa42 vcc vcc vcc vcc vss bitcell
Xb42 vcc vcc vcc vcc vss bitcell
Ea42 xa42.q 0 vol='v(xa42.qb) + 1.41421356*v(uu)'
Eb42 xb42.qb 0 vol='v(xb42.q) - 1.41421356*v(uu)'
Xa43 vcc vcc vcc vcc vss bitcell
Xb43 vcc vcc vcc vcc vss bitcell
Ea43 xa43.q 0 vol='v(xa43.qb) + 1.41421356*v(uu)'
Eb43 xb43.qb 0 vol='v(xb43.q) - 1.41421356*v(uu)'
Xa44 vcc vcc vcc vcc vss bitcell
Xb44 vcc vcc vcc vcc vss bitcell
Ea44 xa44.q 0 vol='v(xa44.qb) + 1.41421356*v(uu)'
Eb44 xb44.qb 0 vol='v(xb44.q) - 1.41421356*v(uu)'
Xa45 vcc vcc vcc vcc vss bitcell
Xb45 vcc vcc vcc vcc vss bitcell
Ea45 xa45.q 0 vol='v(xa45.qb) + 1.41421356*v(uu)'
Eb45 xb45.qb 0 vol='v(xb45.q) - 1.41421356*v(uu)'
Xa46 vcc vcc vcc vcc vss bitcell
Xb46 vcc vcc vcc vcc vss bitcell
Ea46 xa46.q 0 vol='v(xa46.qb) + 1.41421356*v(uu)'
Eb46 xb46.qb 0 vol='v(xb46.q) - 1.41421356*v(uu)'
Xa47 vcc vcc vcc vcc vss bitcell
Xb47 vcc vcc vcc vcc vss bitcell
Ea47 xa47.q 0 vol='v(xa47.qb) + 1.41421356*v(uu)'
Eb47 xb47.qb 0 vol='v(xb47.q) - 1.41421356*v(uu)'
Xa48 vcc vcc vcc vcc vss bitcell
Xb48 vcc vcc vcc vcc vss bitcell
Ea48 xa48.q 0 vol='v(xa48.qb) + 1.41421356*v(uu)'
Eb48 xb48.qb 0 vol='v(xb48.q) - 1.41421356*v(uu)'
Xa49 vcc vcc vcc vcc vss bitcell
Xb49 vcc vcc vcc vcc vss bitcell
Ea49 xa49.q 0 vol='v(xa49.qb) + 1.41421356*v(uu)'
Eb49 xb49.qb 0 vol='v(xb49.q) - 1.41421356*v(uu)'
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  let ulim = 0.75 * $vcc
  let ustep = $vcc / 400
  dc Vu -$&ulim $&ulim $&ustep
  let top = $vcc + 1e-3
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
    let d = (v(xa{$k}.q) + v(xa{$k}.qb) - v(xb{$k}.q) - v(xb{$k}.qb)) / 1.41421356
    let in = (v(xa{$k}.q) ge -1e-3) * (v(xa{$k}.q) le top) * (v(xb{$k}.qb) ge -1e-3) * (v(xb{$k}.qb) le top)
    let lobe1 = vecmax(d * in * (v(uu) lt 0))
    let lobe2 = vecmax(-d * in * (v(uu) gt 0))
    let snm = lobe1
    if lobe2 < lobe1
      let snm = lobe2
    end
    let snm = abs(snm) / 1.41421356
    echo "read_snm_mc $vcc $&snm $k" >> @OUT@
  end
end
quit
.endc
.end
