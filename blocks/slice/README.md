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

## R+C extraction (`make pex PEX=rc`, `make rc-check`)

Sign-off uses the C-only extracted view (`make pex`, `make sim-pex`).  An R+C view of every
bench DUT is available with `make pex PEX=rc` (and `make sim-pex PEX=rc`); the first line of
each view says `R+C`.  The lead decides whether sign-off switches (run time below).

**Recipe** (nudrel/physical.py, mode `rc`): GDS → `flatten` → `extract all` → `extresist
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

**Checks** (nudrel/rc_check.py, tests/test_rc.py; each passes on ours and fails on Magic's own
netlist).  Figures from `make rc-check` (extractions in build/rc_check):

| block | nets | C-only total C (fF) | R+C total C (fF) | worst net | Magic's own R+C (fF) | C-only elements | R+C elements |
|---|---|---|---|---|---|---|---|
| bitcell | 7 | 4.01 | 4.01 | +0.00 % (wl) | 6.82 (+108 % on vss) | 21 C | 34 R, 71 C |
| colmux | 9 | 5.24 | 5.24 | +0.00 % (dlb) | 10.61 (+209 % on vss) | 34 C | 17 R, 86 C |
| detector | 24 | 43.92 | 43.92 | −0.00 % | 44.45 (−80 % on a_21_120#) | 112 C | 868 R, 675 C |
| precharge | 5 | 5.44 | 5.44 | −0.00 % (bl) | (VSUBS unnamed) | 10 C | 27 R, 48 C |
| slice | 563 | 1248.44 | 1248.43 | −0.01 % | 2193.58 (+143 % on vss) | 5296 C | 11990 R, 27286 C |
| write_driver | 22 | 115.34 | 115.34 | +0.01 % | 166.48 (+212 % on vss) | 112 C | 341 R, 444 C |

(a) every net of every laid-out block within 3 % of the C-only extraction (all within 0.01 %;
the rest is ext2spice's print rounding).  Total C of a net = every capacitor on any of its
subnodes, the other end anywhere (ground or another net).

(b) bitline bl0 of the slice, its metal-2 run from the top junction node (bl0.n0, y 854.14 µm,
at the precharge) to the bottom one (bl0.n64, y 184.59 µm, at the column mux): extracted
**580.3 Ω** (nodal analysis of the R+C network) against hand **575.5 Ω** = 0.124 Ω/sq
(sky130_fd_pr__res_generic_m2 nominal, read from the kit's parameters_res_nom.spice) ×
4641 squares (669.6 µm of 0.14 µm line with 0.26 µm pads at the via1s, 257 slabs cut from
the GDS's met2 polygon); +0.8 % (limit 10 %; Magic's tech file uses 0.125 Ω/sq).  No via on
the path (both ends on the met2 line).

(c) Elmore: that bitline as a uniform RC line, R = 576 Ω (b), C = 110.9 fF (the net's total
C-only C, couplings counted to quiet neighbours), driven through 1 kΩ (the order of the write
driver's pull-down through the column mux; driver and wire both matter), no load at the top
(device junctions are in the device models, not here): τ = 1 kΩ × 110.9 fF + 576 Ω × 110.9 fF
/ 2 = 142.8 ps, t50 = ln2 τ = **99.0 ps**; ngspice on the extracted ladder (391 nodes, step
into the driver, 50 % at bl0.n0): **102.8 ps**, −3.7 %.  Limit 15 %: ln2 × Elmore is exact for
a lumped RC and 9 % low for a bare distributed line (0.347 against 0.38 RC; measured here
−10.4 % with no driver), so the formula alone can be ~9 % off, plus what (a) and (b) allow.

**Run time and write time** (`blocks/slice/rc_runtime.py`: tb_trim then tb_write_decided at
tt/27 °C/3.3 V, one ngspice process each, on a shared machine at load ~20 on 8 cores; CPU
time is the figure to compare, wall time moves with the load):

| slice view | R | C | tb_write_decided CPU | write_time | drive_full | tb_trim CPU (detector view) | trim code | trip at code 32 |
|---|---|---|---|---|---|---|---|---|
| C-only | 0 | 5296 | 94 s | 627.0 ps | 1 | 325 s | 31 | 3.3824 V |
| R+C | 11990 | 27285 | 262 s (×2.8) | 837.4 ps (+210 ps, +33.6 %) | 1 | 1110 s (×3.4) | 31 | 3.3908 V |
| R+C, vcc/vss R shorted (diagnostic) | 11990 | 27285 | 175 s | 709.9 ps | 1 | 852 s | 31 | 3.3908 V |

Of the +210 ps, 127 ps go when only the supply nets' resistors are shorted: in the R+C
extraction the source/drain terminals on vcc of the devices ≥ 8 µm wide (the write driver's
outputs) sit 299–658 Ω from the vcc pin, those on vss 152–354 Ω from the vss pin
(`rc_runtime.py --supply-r`, nodal analysis of the two networks).  The rest (+83 ps) is the
resistance of the signal nets (not split further here).  A write_time of 837 ps at tt is inside the 1.5 ns pulse, but
the worst corner on the C-only view was 0.97 ns (fs/70 °C): the R+C view at that corner has
not been run.  R+C runs of the same view differ by ~0.2 ps (Magic numbers extresist's
subnodes differently from run to run; a few shares move in the 6th digit).
