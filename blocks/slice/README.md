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

## Tiling (a word of slices)

The slice's abutment box is 4.22 µm wide (two bitcells of 2.11 µm) and a word places copies of
it at that pitch.  `make tile` (nudrel/tile.py) builds the slice's GDS, places N = 2 and 16
copies of it with KLayout and checks each tile as one layout: KLayout's full deck (feol, beol,
offgrid, floating_met; run on a flattened copy, because in its deep mode the deck missed spacing
errors between mirrored instances), Magic drc(full), and LVS (Magic extraction of the tile GDS
against N `slice` instances).  One verdict line per tile.

* Orientation: **mirrored** — copy i at x = 4.22·i, odd copies mirrored about the y axis
  (`Trans.M90`), so neighbours mirror about every shared edge (right edge meets right edge, left
  meets left); this is the word's placement.  **Side by side** (all R0) is checked as well, so
  either placement is clean.
* Shared at the edge (by abutment, held by LVS): `vcc`, `vss` (the bitcell rows' and blocks'
  met1 rails; the vss met3 strap and its via1/via2 on the array's vss rails are centred on the
  right edge, so mirrored neighbours' straps coincide), `wl` (the accessed row's poly word line),
  `pcb` (the precharges' met1 line; its met4 strap also runs on the right edge).  A shared net
  carries its pin label on copy 0 only (Magic joins same-named ports whether or not the layout
  does), so the LVS match shows the abutment itself joins the copies.  Every other pin
  is per slice (`<pin>_<copy>` in the tile): bitlines, `dl`/`dlb`, `din`, `sel0`/`sel1`, `we`,
  `vcon`, `trim*`, `detout` (control pins are joined by routing above the slices, not by
  abutment).
* What makes the edges tile (blocks/slice/layout.tcl, "edges"): hvi over the whole abutment box;
  nsdm/psdm/hvntm across the full width of each array row at the bitcell's implant heights; the
  other blocks' nsdm/psdm/hvntm/npc that stop short of an edge by less than their spacing rule
  carried to the edge (a measured table; Magic mask hints, which exist only in the session that
  writes the GDS); xdpre's nwell 0.19 µm past the right edge like the precharge's on the left.
  The write driver's right-edge p-tap piece sits 0.28 µm above its nwell so that a right
  neighbour's n-tap piece is 0.776 µm away (MV diffusion in nwell to p-tap, 0.76 µm).
* Run: `make tile` (2 and 16 copies, both orientations), or
  `python -m nudrel.tile --n 2 --orient mirrored`.  tests/test_tile.py runs the two-copy tiles,
  a three-copy mirrored tile (left-to-left seam) and an LVS that must fail (a net called shared
  that the layout keeps apart).
