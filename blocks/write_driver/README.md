# write_driver — split write driver (paper Fig. 8)

Pins: `vcc vss din we full dl dlb`

* `we` = 1: write; `dl` = din, `dlb` = !din. `we` = 0: both outputs high-impedance
  (the data-line precharge owns dl/dlb).
* `full` = 1 (detector says low supply): both halves drive (full strength);
  `full` = 0: only half A drives (half strength).

Structure (all g5v0d10v5, L = 0.5):

| part | devices | W (µm) |
|---|---|---|
| data buffers `din→dinb→dinbuf` (MID1, MID2) | inverters | n 1.0 / p 2.0 |
| half-A enable predriver `we→enab→ena` (MEA1, MEA2) | inverters | n 2.0 / p 4.0 |
| half-B enable predriver `nand(we,full)→enbb→enb` (MEB1_*, MEB2) | nand2 + inverter | nand n 4.0 (stacked) p 4.0; inv n 2.0 / p 4.0 |
| half A: MA_DL_*, MA_DLB_* | clocked inverters (data device at rail, enable device at output) | n 6.0, p 3.0 each device |
| half B: MB_DL_*, MB_DLB_* | identical clocked inverters, enabled by enb/enbb | n 6.0, p 3.0 |

Halves A and B are equal. pfets are half the nfet width: they only hold the precharged
high line. Sizes chosen by blocks/slice/explore.py (docs/ha_writepath.md).
