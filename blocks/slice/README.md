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
* `slice.sch` / `.sym` — written with every other block's by `make schematics` (nudrel/netlist/schematics.py from blocks/design.toml; edit sizes there, then `make schematics netlist`).
* `tb_write_decided.spice` (`* dut: slice`) — the real write: vcon strobes low 0.2–2.2 µs,
  detector latches, then the worst-pattern write at 2.5 µs. Figures `write_time`
  (WE 50 % at the driver input → q = qb, as tb_write_time; this is the spec's write_time)
  and `drive_full` (1 = latched detout high = full drive).
* `tb_write_time_clk.spice` (`* dut: slice input_driver`) — the same write launched by a
  clock edge: one ideal clock source with a real gate's edge (0.3 ns 10-90 %, the FO4 edge of
  blocks/input_driver/tb_fo4.spice at tt/27 °C/3.3 V), every slice input through its own
  inverter chain (blocks/input_driver: we, wl, sel0 from the clock; vcon, pcb, din from timing
  phases a designer derives from the clock; sel1 held low).  Figure `write_time_clk` (clock
  50 % at the first gate's input → q = qb; spec row write_time_clk) with `t_clk_we` (the we
  chain), `t_write_we` (we 50 % at the pin → q = qb, with the chain's edge), `t_pcb_wl`
  (precharge off before the word line) and `drv_swing` (every chain rail to rail).
  write_time keeps its bench and definition; the derived `clk_chain_delay` is
  write_time_clk − write_time at each point.
* `tb_write_sweep.spice` (`* dut: slice`, run by `make compare`) — write delay and energy per
  write of the whole slice with the drive set through the strobe (strobe at 3.0 V latches full,
  at 4.2 V half; then vcc ramps to the supply under test), 1.5 ns write cycle as tb_energy.
* `tb_half_select.spice` (`* dut: slice`) — the write's half-selected column and the unwritten
  bitline's sag, the design's 1.5 ns cycle as tb_energy, worst data; full drive at every supply,
  half drive at 3.3 and 3.6 V (the drive fixed in the detector by its trim pins with vcon low:
  code 63 full, code 0 half; checked on detout). Figures: `half_select_flips` (the half-selected
  cell and the 127 unaccessed rows of both columns), `half_select_margin` (its trip less the peak
  of its '0' node), `half_select_snm` (read SNM with blb at the sag), `hs_sag_v` (blb0's minimum
  while the word line is up), `hs_sag_cycle_v`, `hs_t_flip`, `hs_disturb_v`, `hs_trip_v`,
  `hs_droop_v`. Hand analysis: docs/hand-analysis.md section 10.
* `layout_nodes.map` — the slice's flat extraction names cell nodes by layout instance
  (pair_on_0/row_on_0/bitcell_0.q); this table maps the benches' schematic names
  (xcol.xcell0.q, and the m=127 xcol.xrows0.q onto its 127 cells) so the same decks run on
  the pex view (nudrel/netlist/nodemap.py; a count that no longer matches stops the run).
* The driver's design-space sweeps live in explore/ (`make explore-writepath`, `make explore-postlayout`); tables in docs/ha_writepath.md and docs/ha_postlayout.md.

The forced-drive benches (t_write_full/half, e_write_full/half, c_bl) are in blocks/column.

Results: docs/datasheet.md (every row, worst case and where), and `make -C blocks/slice summary`.

## Tiling (a word of slices)

The slice's abutment box is 4.22 µm wide (two bitcells of 2.11 µm) and a word places copies of
it at that pitch.  `make tile` (nudrel/physical/tile.py) builds the slice's GDS, places N = 2 and 16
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
  `nudrel tile (make tile) --n 2 --orient mirrored`.  tests/test_tile.py runs the two-copy tiles,
  a three-copy mirrored tile (left-to-left seam) and an LVS that must fail (a net called shared
  that the layout keeps apart).

## R+C extraction (`make pex`, `make rc-check`)

Sign-off holds every row on the R+C extracted view (`make signoff`: `pex --rc`, then the
benches, `compare --rc` and `check-pex`; `make pex` / `make sim-pex` build it by default, `PEX=c`
the C-only view); the first line of each view says which.  The C-only extraction stays as the
cross-check (`make rc-check`, below) and is what `make test`'s extracted short forms run on
(a third of the run time).

**Supply pins and straps** (2026-12-17).  The R+C view puts the supply network's resistance
between each device and the slice's pin, so where the pin sits is a design statement: the
word's periphery rails cross the slice at the write driver, so vcc is labelled on the met3 jog
at the driver (yv_drv) and vss on the met3 vss strap where it meets the driver's vss strap
(ys0); before, vcc sat at the array's top (750 µm of 0.34 µm met3, ~100 Ω, in series with the
driver) and vss at the driver's bottom rail (its output rows, at the top, ~100 µm of met2
away).  (Drawn in the row cells instead, the plane made each abutting row pair an interaction
area in which Magic wrote the psdm without the rows' mask hints: 0.05 µm slivers at every tiled
seam, 127 KLayout psdm.1 errors on two slices side by side; tests/test_tile.py caught it.)  A vcc met4 plane (x 0.9-3.0, drawn in the slice cell with a via3 every row pair; clear of the
wordline strap landings on the left seam and 1.05 µm from the pcb strap, whose wire C it
raised to 108 fF at 0.55 µm) parallels the met3 strap over the array, and via2 stacks every 5 µm join the
driver's vss strap to the met3 one.  The write driver's own li columns went onto met1
(blocks/write_driver/README.md).  `python -m explore.rc_runtime --supply-r`: the devices ≥ 8 µm
wide are 10-61 Ω (vss) and 37-51 Ω (vcc) from the pins, against 152-354 and 299-658 Ω before.

**Recipe** (nudrel/physical/layout.py, mode `rc`): GDS → `flatten` → `extract all` → `extresist
tolerance 10; extresist all` (Magic 8.3.629 reads the .ext itself: `ext2sim` makes no
difference, measured) → `rc_merge` rewrites `<cell>.ext` and `<cell>.res.ext` → second Magic
session `ext2spice extresist on` (cthresh/rthresh 0) → ` **FLOATING` stripped.  Magic's own
files are kept beside as `*.magic`, its own netlist as `<cell>_rc_magic.spice`.

Why Magic's own R+C netlist is wrong (measured on these blocks):
* extresist gives each subnode a share (by area) of the net's **coupling** total, never of its
  ground C (it adds every coupling cap to both nets' node C and does not read the node's own
  C); ext2spice then keeps the lumped ground C on the subnode named like the net, keeps the
  coupling caps, and adds the subnodes' C to ground: ground + 2 × coupling on every labelled
  net (bitcell 6.82 fF against 4.01 fF C-only);
* a net without a label (`a_106_21230#`) is `killnode`d: its ground C and coupling caps vanish,
  only the subnodes' share (its coupling) is left (detector net a_21_120#: −80 %).  Subtracting
  "the subnode share" from the lumped C, as tried before, mixes the two cases: hence the
  inconsistent +29 / +50 / −8 %;
* extresist names a subnode at every label of a net by the label's name; in a flattened cell
  those are the net's aliases (`pair_off_62/row_off_1/bitcell_0.bl` = `bl0`), and ext2spice
  merges them all back into one node: the slice's bitline came out as **1.6 Ω** from top to
  bottom (its 128 cell labels short it).

`rc_merge` puts each net's ground C on its subnodes in extresist's area shares (node line C
set to 0), splits each coupling cap between the two nets' subnodes near each other (half from
each side, one piece per 2.5 µm grid square, to the other net's nearest subnode; a cap below
2 aF stays whole on the closest pair, because ext2spice writes a capacitor below 1 aF as 0),
and renames label subnodes `<net>.l<k>`.

**Checks** (nudrel/physical/rc_check.py, tests/test_rc.py; each passes on ours and fails on Magic's own
netlist).  Figures from `make rc-check` on the layout of 2026-12-17 (extractions in build/rc_check):

| block | nets | C-only total C (fF) | R+C total C (fF) | worst net | C-only elements | R+C elements |
|---|---|---|---|---|---|---|
| bitcell | 7 | 4.01 | 4.01 | +0.00 % (wl) | 21 C | 34 R, 71 C |
| colmux | 9 | 5.24 | 5.24 | +0.00 % (dlb) | 34 C | 17 R, 86 C |
| detector | 24 | 45.56 | 45.56 | +0.00 % | 112 C | 1026 R, 731 C |
| precharge | 5 | 5.60 | 5.60 | −0.00 % (bl) | 10 C | 31 R, 51 C |
| slice | 563 | 1348.22 | 1348.21 | +0.01 % | 5040 C | 13474 R, 27741 C |
| write_driver | 22 | 140.01 | 140.00 | +0.01 % | 111 C | 1679 R, 879 C |
| wl_driver | 5 | 9.83 | 9.83 | −0.00 % (vss) | 10 C | 287 R, 182 C |
| wl_row | 131 | 131.45 | 131.40 | −0.11 % (vcc) | 925 C | 1355 R, 4012 C |

(a) every net of every laid-out block within 3 % of the C-only extraction (worst −0.11 %, the
wordline row's vcc; the rest within 0.01 %, ext2spice's print rounding).  Total C of a net =
every capacitor on any of its subnodes, the other end anywhere (ground or another net).
Magic's own R+C netlist, measured on the layout of 2026-12-16, booked ground + 2 × coupling
(bitcell 6.82 fF, colmux 10.61 fF, slice 2193.58 fF: +108 to +212 % on vss; detector −80 % on
an unlabelled net).

(b) bitline bl0 of the slice, its metal-2 run from the top junction node (bl0.n0, y 856.61 µm,
at the precharge) to the bottom one (bl0.n64, y 187.06 µm, at the column mux): extracted
**580.3 Ω** (nodal analysis of the R+C network) against hand **575.5 Ω** = 0.124 Ω/sq
(sky130_fd_pr__res_generic_m2 nominal, read from the kit's parameters_res_nom.spice) ×
4641 squares (669.6 µm of 0.14 µm line with 0.26 µm pads at the via1s, 257 slabs cut from
the GDS's met2 polygon); +0.8 % (limit 10 %; Magic's tech file uses 0.125 Ω/sq).  No via on
the path (both ends on the met2 line).

(c) Elmore: that bitline as a uniform RC line, R = 576 Ω (b), C = 113.9 fF (the net's total
C-only C, couplings counted to quiet neighbours), driven through 1 kΩ (the order of the write
driver's pull-down through the column mux; driver and wire both matter), no load at the top
(device junctions are in the device models, not here): τ = 1 kΩ × 113.9 fF + 576 Ω × 113.9 fF
/ 2 = 146.6 ps, t50 = ln2 τ = **101.6 ps**; ngspice on the extracted ladder (391 nodes, step
into the driver, 50 % at bl0.n0): **105.4 ps**, −3.6 %.  Limit 15 %: ln2 × Elmore is exact for
a lumped RC and 9 % low for a bare distributed line (0.347 against 0.38 RC; measured here
−10.4 % with no driver), so the formula alone can be ~9 % off, plus what (a) and (b) allow.

**Run time and write time** (`make explore-rc` on the layout of 2026-12-17: tb_trim then
tb_write_decided at tt/27 °C/3.3 V, one ngspice process each, on a machine shared with two
sign-off runs; CPU time is the figure to compare):

| slice view | R | C | tb_write_decided CPU | write_time | drive_full | tb_trim CPU (detector view) | trim code | trip at code 32 |
|---|---|---|---|---|---|---|---|---|
| C-only | 0 | 5040 | 34.8 s | 639.1 ps | 1 | 77.8 s | 27 | 3.3691 V |
| R+C | 13474 | 27739 | 134.1 s (×3.85) | 732.8 ps (+93.8 ps, +14.7 %) | 1 | 463.4 s (×6.0) | 27 | 3.3769 V |
| R+C, vcc/vss R shorted (diagnostic) | 13474 | 27739 | 87.5 s | 714.9 ps | 1 | 372.8 s | 27 | 3.3769 V |

Of the +94 ps, 18 ps go when the supply nets' resistors are shorted (127 of +210 ps before the
pins moved and the driver's columns went onto met1).  Shorting other nets' resistors in the
earlier view (a diagnostic run of tb_write_decided at the same point) said where the rest lay:
dl/dlb −59 ps (their drains then reached the tracks through 16 µm of li: now met1), the control
pins (wl, we, sel, pcb, din) −22 ps, the bitlines none (the written cell is next to the mux).
R+C runs of the same view differ by ~0.2 ps (Magic numbers extresist's subnodes differently
from run to run; a few shares move in the 6th digit).

**R+C benches run so far.** Since the detector's redesign (2026-12-18) the R+C view has run
the detector's own benches (trim, trip, trip_strobed, detector_current, powerup) and the
column's energy bench: their figures, with the schematic's, are in docs/decision.md (`make
decision-report`, which names its run). The extracted dies now trim to the schematic's code
within one at every FET x resistor corner (the tester's settled trim, and n2's chain current in
metal: the first redrawn layout's 4.6 kOhm of poly on n2 had put the R+C codes 2-3 lower).
The R+C figures of 2026-12-17 (write_time, write_decided, energy, snm, precharge,
read_disturb) are of the detector before the redesign; spec/not_yet_met.csv (row pex_rc)
says what has no R+C data.

## Device sizes

<!-- sizes: generated by make schematics from blocks/design.toml -->
(no devices of its own: sub-blocks only)
<!-- /sizes -->
