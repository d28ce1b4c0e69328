# colmux — 2:1 column mux (write path), nfet pass

Pins: `bl0 blb0 bl1 blb1 sel0 sel1 dl dlb vss` — `sel0`/`sel1` active high, one at a time.

| device | role | W (µm) | L (µm) |
|---|---|---|---|
| MS0, MS0B | nfet_g5v0d10v5 bl0→dl, blb0→dlb | 4.0 | 0.5 |
| MS1, MS1B | nfet_g5v0d10v5 bl1→dl, blb1→dlb | 4.0 | 0.5 |

nfet pass: passes the low level the write needs; the high side of the written pair is
held by its precharge and only reaches vcc−Vtn through the mux (blb0 sags to ~2.3 V
during a write at 3.6 V while the cell's qb=0 discharges it; see docs/ha_writepath.md).
A full transmission gate would need sel0b/sel1b and adds pfet junction C on the bitline.
