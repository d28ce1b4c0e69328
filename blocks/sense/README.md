# sense — latch-type sense amplifier on the data lines (read path of blocks/array8)

Pins (symbol and .subckt order): `vcc vss se dl dlb dout doutb`

| pin | dir | function |
|---|---|---|
| vcc, vss | inout | supply |
| se | in | sense enable, active high (fire after the bitline pair has split) |
| dl, dlb | inout | data lines after the 2:1 column mux (the latch nodes themselves) |
| dout | out | `!dlb`: after se, 1 = the cell holds q = 1 (blb side discharged) |
| doutb | out | `!dl` (dummy load that keeps dl and dlb equally loaded) |

| device | role | W/L (µm) |
|---|---|---|
| MNT | tail switch, gate se | 2 / 0.5 |
| MN1, MN2 | cross-coupled nfets (dl↔dlb) | 2 / 1 |
| MP1, MP2 | cross-coupled pfets to vcc (no head switch) | 1 / 1 |
| MO1_n/p, MO2_n/p | output inverters | 0.5 / 0.5, 1 / 0.5 |

9 devices, all g5v0d10v5. With se low the nfet half is off and the cross-coupled pfets only
hold the higher data line at vcc (a pfet turns on only when the other line falls), so the
block needs no head switch and does not fight the write driver or the precharge. When se
rises the tail pulls the lower line to 0 (through the mux this also restores the read
cell's 0 side). se must fall before the precharge (pcb) turns on again, or the
tail and the precharge pfets conduct together.

In the 8-row array the bitline pair has split by ~full swing when se fires 3 ns after the
wordline (|dl−dlb| ≥ 2.93 V at 3.0 V, ss/70 °C), so the latch only latches; its offset
matters only for long bitlines or an earlier se.  Note: the latch loads dl/dlb (two W=2
nfet drains, two W=1 pfet drains and the cross-coupled gates) also during writes.

Schematic and symbol written by `blocks/array8/gen_sch.py` (sizes in its SENSE table).
No layout yet.
