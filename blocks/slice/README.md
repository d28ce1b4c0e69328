# slice — column + supply detector (the write path as it operates)

Pins (symbol and .subckt order): `vcc vss pcb wl sel0 sel1 din we vcon bl0 blb0 bl1 blb1 dl dlb detout`

| instance | block | notes |
|---|---|---|
| xcol | column | 2 columns x 128 rows, precharge/EQ, mux, data-line precharge, split driver (blocks/column) |
| xdet | detector | VCON-strobed supply detector; its `detout` drives the column's `full` |

| pin | dir | function |
|---|---|---|
| vcon | in | detector strobe: LOW = sense, HIGH = idle with the decision latched |
| detout | out | the latched decision (HIGH = supply below trip = full drive); brought out for observation |
| others | | as blocks/column (minus `full`, which is internal: net detout) |

Inside the slice, hierarchical names are xs.xcol.xcell0.q etc. (one level deeper than in column).

Files
* `gen_sch.py` — writes the .sch/.sym of bitcell, precharge, colmux, write_driver, column,
  slice from one SIZES table (rerun after changing a size, then `make netlist`).
  The detector's .sch/.sym are drawn separately (blocks/detector); gen_sch only places its symbol.
* `tb_write_decided.spice` (`* dut: slice`) — the real write: vcon strobes low 0.2–2.2 µs,
  detector latches, then the worst-pattern write at 2.5 µs. Figures `write_time`
  (WE 50 % at the driver input → q = qb, as tb_write_time; this is the spec's write_time)
  and `drive_full` (1 = latched detout high = full drive).
* `tb_write_sweep.spice` (`* dut: slice`, run by `make compare`) — write delay and energy per
  write of the whole slice with the drive set through the strobe (strobe at 3.0 V latches full,
  at 4.2 V half; then vcc ramps to the supply under test), 1.5 ns write cycle as tb_energy.
* `layout_nodes.map` — the slice's flat extraction names cell nodes by layout instance
  (pair_on_0/row_on_0/bitcell_0.q); this table maps the benches' schematic names
  (xcol.xcell0.q, and the m=127 xcol.xrows0.q onto its 127 cells) so the same decks run on
  the pex view (nudrel/nodemap.py; a count that no longer matches stops the run).
* `explore.py` — design-space sweep of the column through nudrel.runner; tables in docs/ha_writepath.md.

The forced-drive benches (t_write_full/half, e_write_full/half, c_bl) are in blocks/column.

Schematic results before the post-layout resize (driver 6 um, see docs/ha_postlayout.md; current
figures in docs/datasheet.md): write_time 0.35–0.64 ns (worst fs/70 °C/3.3 V, half drive);
drive_full agrees with blocks/detector/tb_trip_strobed's decision at all 45 points; write_time
within 0.7 % of the forced-drive bench's figure for the same drive.
