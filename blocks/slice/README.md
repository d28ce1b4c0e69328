# slice — write-path column slice (2 columns x 128 rows)

Pins: `vcc vss pcb wl sel0 sel1 din we full bl0 blb0 bl1 blb1 dl dlb`

| instance | block | notes |
|---|---|---|
| xcell0, xcell1 | bitcell | the accessed row (wordline `wl`) of column 0 / 1 |
| xrows0, xrows1 | bitcell, **m=127** | the other 127 rows of each column, wordline tied to vss |
| xpre0, xpre1 | precharge | bitline precharge/EQ, `pcb` active low |
| xmux | colmux | 2:1 nfet column mux onto dl/dlb |
| xdpre | precharge | data-line precharge (same block) |
| xdrv | write_driver | split driver; `full` from the bench until blocks/detector exists |

The bitline load is made only of bitcells (no ideal C); the schematic view has no wire C
(tb_cbl: 53.9 fF per bitline at 3.3 V tt, 49.8 fF of it the 128 cells).

Files
* `gen_sch.py` — writes the .sch/.sym of bitcell, precharge, colmux, write_driver, slice
  from one SIZES table (rerun after changing a size, then `make netlist`).
* `tb_write_time.spice` — figures t_write_full, t_write_half (we 50 % → q = qb).
* `tb_energy.spice` — figures e_write_full, e_write_half (J per write cycle from vcc);
  NaN (fails) if the write fails, the half-selected cell flips or the unselected rows flip.
* `tb_cbl.spice` — figures c_bl, c_bl_cells (F).
* `explore.py` — design-space sweep through nudrel.runner; tables in docs/ha_writepath.md.

When the detector exists: instantiate `detector/detector.sym` (vcc vss vcon detout) and
connect detout to the driver's `full` (detout high = low supply = full drive).
