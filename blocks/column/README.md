# column — write-path column (2 columns x 128 rows, precharge, mux, split driver)

What blocks/slice was before the detector went in: the slice without its supply detector.
The driver's `full` input is a pin, so benches can force the drive (full=vcc: both
halves; full=0: half A only). blocks/slice = column + detector.

Pins (symbol and .subckt order): `vcc vss pcb wl sel0 sel1 din we full bl0 blb0 bl1 blb1 dl dlb`

| instance | block | notes |
|---|---|---|
| xcell0, xcell1 | bitcell | the accessed row (wordline `wl`) of column 0 / 1 |
| xrows0, xrows1 | bitcell, **m=127** | the other 127 rows of each column, wordline tied to vss |
| xpre0, xpre1 | precharge | bitline precharge/EQ, `pcb` active low |
| xmux | colmux | 2:1 nfet column mux onto dl/dlb |
| xdpre | precharge | data-line precharge (same block) |
| xdrv | write_driver | split driver; `full` high = both halves |

Instance names are fixed: nudrel/params.py finds the devices by them (flatten('column')).
The bitline load is made only of bitcells (no ideal C); the schematic view has no wire C
(tb_cbl: 53.9 fF per bitline at 3.3 V tt, 49.8 fF of it the 128 cells).

The .sch/.sym are written by `blocks/slice/gen_sch.py` (one SIZES table for every
write-path block); rerun it after changing a size, then `make netlist`.

Benches (`* dut: column`, forced drive)
* `tb_write_time.spice` — t_write_full, t_write_half (we 50 % → q = qb of the accessed cell).
* `tb_energy.spice` — e_write_full, e_write_half (J per write cycle from vcc);
  NaN (fails) if the write fails, the half-selected cell flips or the unselected rows flip.
* `tb_cbl.spice` — c_bl, c_bl_cells (F).
* `tb_read_disturb.spice` — read_disturb_v, read_trip_v, read_disturb_margin: both accessed
  cells read through the design's 1.5 ns word-line pulse (we = 0), peak of the '0' node against
  the trip of the opposite half-cell under read (row read_disturb_margin).
* `tb_waveforms.spice` — traces v(we) v(bl0) v(blb0) v(q) v(qb) into build/waves/ for
  docs/plots/write_waveforms.png (`nudrel waves`, nudrel/waves.py); not part of `make sim`.
