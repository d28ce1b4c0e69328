* bitcell: read and hold static noise margin (butterfly, largest square by rotated axes)
* figures: read_snm hold_snm
* dut: bitcell
* Read: word line at vcc, both bitlines held at vcc (the precharged state a read starts from).
* Hold: word line at 0, bitlines at vcc.
* Method (Seevinck, List & Lohstroh, IEEE JSSC 22(5) 1987, rotated axes): in the butterfly plane
* (X = q, Y = qb) take u = (X - Y)/sqrt2 along the lobes and w = (X + Y)/sqrt2 across them.
* Each half-cell curve is single-valued in u, so each is traced by a DC sweep of u with its
* input node forced by a controlled source:
*   curve A (half 2: MPU2/MPD2/MPG2, qb = f2(q)):  cell Xa, q forced to qb + sqrt2 u
*   curve B (half 1: MPU1/MPD1/MPG1, q = f1(qb)):  cell Xb, qb forced to q - sqrt2 u
* (the forcing source breaks the loop: the other half's output current is absorbed by it).
* Where the two curves are d = wA - wB apart at the same u, the largest axis-parallel square
* in that lobe has its diagonal along w, so its side is max d/sqrt2; the SNM is the smaller
* of the two lobes' squares.  A bistable cell has curve A above curve B (d > 0) between the
* metastable crossing (u = 0 without mismatch) and the stable state on the u < 0 side, and
* d < 0 on the u > 0 side: lobe 1 = max of d over u < 0, lobe 2 = max of -d over u > 0.
* Only points whose forced node lies within the rails count (beyond the stable states the
* curves cross and diverge again).  A cell with one stable state under read (no lobe: d
* has the wrong sign throughout) gives 0 -- e.g. the planted fault with 3x wider access
* devices at sf/70 C, 3.6 V, where the masked |d| alone would have read 0.35 V.
* Checked against a brute-force largest-square search on the traced curves (tt/27 C, 3.3 V,
* read: 0.4379 V brute force, 0.4380 V here at a vcc/400 = 8 mV step in u).
* The forced nodes are the instance's internal nodes named hierarchically (xa.q, xb.qb):
* ngspice flattens Xa's q to "xa.q", the node the E source names.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
.option klu
.param vcc=3.3
Vvcc vcc 0 {vcc}
Vvss vss 0 0
Vu uu 0 0
* read pair: wl at vcc
Xreada vcc vcc vcc vcc vss bitcell
Xreadb vcc vcc vcc vcc vss bitcell
Era xreada.q 0 vol='v(xreada.qb) + 1.41421356*v(uu)'
Erb xreadb.qb 0 vol='v(xreadb.q) - 1.41421356*v(uu)'
* hold pair: wl at 0
Xholda vcc vcc vss vcc vss bitcell
Xholdb vcc vcc vss vcc vss bitcell
Eha xholda.q 0 vol='v(xholda.qb) + 1.41421356*v(uu)'
Ehb xholdb.qb 0 vol='v(xholdb.q) - 1.41421356*v(uu)'
.control
foreach vcc @VCCS@
  alterparam vcc=$vcc
  reset
  let ulim = 0.75 * $vcc
  let ustep = $vcc / 400
  dc Vu -$&ulim $&ulim $&ustep
  let top = $vcc + 1e-3
  foreach m read hold
    let d = (v(x{$m}a.q) + v(x{$m}a.qb) - v(x{$m}b.q) - v(x{$m}b.qb)) / 1.41421356
    let in = (v(x{$m}a.q) ge -1e-3) * (v(x{$m}a.q) le top) * (v(x{$m}b.qb) ge -1e-3) * (v(x{$m}b.qb) le top)
    let lobe1 = vecmax(d * in * (v(uu) lt 0))
    let lobe2 = vecmax(-d * in * (v(uu) gt 0))
    let snm = lobe1
    if lobe2 < lobe1
      let snm = lobe2
    end
    let snm = abs(snm) / 1.41421356
    echo "{$m}_snm $vcc $&snm" >> @OUT@
  end
end
quit
.endc
.end
