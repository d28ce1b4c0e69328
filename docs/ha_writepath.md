# Write path: bitcell, precharge, column mux, split write driver, slice

Blocks: `blocks/bitcell`, `blocks/precharge`, `blocks/colmux`, `blocks/write_driver`,
`blocks/slice` (schematics written by `blocks/slice/gen_sch.py` from one SIZES table).
Benches: `blocks/slice/tb_write_time.spice`, `tb_energy.spice`, `tb_cbl.spice`.
Exploration: `blocks/slice/explore.py` (drives `nudrel.runner.run_bench`; the tables
below between the markers are rewritten by it). All devices sky130 g5v0d10v5, L = 0.5.

## Circuit

* **bitcell** (`bl blb wl vcc vss`): PD 1.0/0.5, PG 0.6/0.5, PU 0.42/0.5 (PD > PG > PU).
* **precharge** (`bl blb pcb vcc`): two 2.0/0.5 pfets to vcc + 1.0/0.5 equaliser, pcb active low.
  The same block precharges the data lines dl/dlb.
* **colmux** (`bl0 blb0 bl1 blb1 sel0 sel1 dl dlb vss`): nfet pass 4.0/0.5 per bitline.
* **write_driver** (`vcc vss din we full dl dlb`), paper Fig. 8: each data line is driven
  by two equal clocked inverters (data device at the rail, enable device at the output),
  half A enabled by `we`, half B by `we·full` (NAND2 + inverter predriver), so `full = 0`
  (detector: high supply) halves the drive. Half size n 6.0 / p 3.0 per device; enable
  predriver inverters n 2.0 / p 4.0; data buffers n 1.0 / p 2.0. we = 0 tri-states the outputs.
* **slice**: two columns, each bitline loaded by the accessed cell + a `m=127` bitcell
  instance with wl tied to vss (128 rows, all real bitcells, no ideal C), precharge/EQ per
  column, 2:1 mux, data-line precharge, write driver. `full` is a pin driven by the bench
  until `blocks/detector/detector.sym` exists (it did not during this work).

## Benches and definitions

* Cycle: precharged → pcb off at 1.0 ns → wl, sel0, we rise together at 1.3 ns (100 ps
  edges) → pulse of width tw → pcb back on 0.3 ns after → restored at 10.9 ns.
* Worst pattern: accessed cell of column 0 holds q = 1, din = 0 writes q = 0; column 1's
  cell on the same wordline is half-selected (a read disturb, and its bitline discharges).
* `t_write_*` = v(we) 50 % rise at the driver input → v(q) = v(qb) of the accessed cell
  (tw = 4 ns in this bench so slow variants still measure).
* `e_write_*` = vcc · ∫ i(Vvcc) over the whole cycle 0.9 → 10.9 ns (write + restore), with
  tw = 2 ns (≥ 3x the worst decision-appropriate write time, 0.60 ns). Wordline, select and
  din come from bench sources and are not counted. The deck fails (NaN) if the write fails,
  the half-selected cell flips or the 127 unselected rows flip — none did at any PVT point.
* `c_bl` (tb_cbl): charge to ramp one bitline 0 → vcc with 128 cells, precharge and mux
  attached, divided by vcc.

Runtime (8 cores, one ngspice process per corner+temperature, 3 supplies x 2 modes inside):
tb_write_time ≈ 9 s per process, 37 s for all 45 PVT points; tb_energy ≈ 11 s per
process, 42 s for 45 points; tb_cbl 3 s; explore.py (32 variants x 2 benches x 2 corners)
≈ 4 min.

## Results at the chosen sizes (schematic view)

Bitline capacitance, 128 rows, tt 27 °C: **C_bl = 53.9 fF at 3.3 V** (54.3 fF at 3.0 V,
53.5 fF at 3.6 V); 49.8 fF of it are the 128 cells (≈ 0.39 fF per access-device drain),
the rest the precharge/EQ and mux junctions. No wire C in the schematic view: a met1/met2
bitline over 128 rows x ≈ 5 µm adds very roughly 0.6–0.7 mm x 0.1–0.15 fF/µm ≈ 60–100 fF
(to be taken from PEX); `C_rows255` below shows a doubled bitline built from bitcells.

Write time (ns), full = both halves, half = half A only:

| corner/T | full 3.0 V | full 3.3 V | full 3.6 V | half 3.0 V | half 3.3 V | half 3.6 V | rule 1: half 3.6 ≤ full 3.0 |
|---|---|---|---|---|---|---|---|
| tt 27 | 0.486 | 0.441 | 0.407 | 0.569 | 0.516 | 0.476 | yes (−0.010) |
| ss 70 | 0.591 | 0.533 | 0.489 | 0.696 | 0.627 | 0.575 | yes (−0.016) |
| ff 0 | 0.414 | 0.378 | 0.351 | 0.483 | 0.441 | 0.409 | yes (−0.005) |
| fs 70 | 0.600 | 0.539 | 0.494 | 0.713 | 0.639 | 0.584 | yes (−0.016) |
| sf 0 | 0.412 | 0.376 | 0.349 | 0.477 | 0.435 | 0.404 | yes (−0.008) |

Rule 1 holds at all 15 corner/temperature points (margin 3–16 ps, i.e. 1–3 %: thin).
Worst decision-appropriate write time (full at 3.0 V, half at 3.6 V, any of 45 points):
**0.600 ns (fs 70 °C, full, 3.0 V)** ≪ 3 ns. Slowest of all, half at 3.0 V (never used):
0.713 ns. fs/ss are slowest because the flip ends with the cell's weak pfet pulling qb up.

Energy per write cycle (pJ):

| corner/T | full 3.0 | full 3.3 | full 3.6 | half 3.0 | half 3.3 | half 3.6 | rule 2: 1 − half3.6/full3.6 |
|---|---|---|---|---|---|---|---|
| tt 27 | 2.316 | 2.801 | 3.333 | 1.899 | 2.294 | 2.726 | 18.2 % yes |
| ss 70 | 2.361 | 2.866 | 3.416 | 1.943 | 2.357 | 2.808 | 17.8 % yes |
| ff 0 | 2.246 | 2.715 | 3.232 | 1.829 | 2.208 | 2.622 | 18.9 % yes |
| fs 70 | 2.430 | 2.952 | 3.521 | 2.010 | 2.441 | 2.909 | 17.4 % yes |
| sf 0 | 2.170 | 2.622 | 3.118 | 1.757 | 2.119 | 2.516 | 19.3 % yes |

Full tables for all 45 points: `build/results/schematic_write_time.csv`,
`schematic_energy.csv` (make them with run_bench over `full_points()`).

## Where the energy goes (tt 27 °C, 3.6 V, chosen sizes; ammeters per block)

| part | full | half | note |
|---|---|---|---|
| bitline restore (both columns' precharge) | 1.72 pJ | 1.72 pJ | written bl0 full swing (C_bl·V² = 0.70 pJ), blb0 sag to ≈2.3 V through the nfet mux, half-selected blb1 fully discharged by its cell within ≈1.5 ns |
| data-line restore | 0.31 pJ | 0.31 pJ | dl/dlb + mux/driver drain junctions |
| cells | 0.05 pJ | 0.05 pJ | flip |
| write driver (predriver + halves) | 1.26 pJ | 0.65 pJ | enable-gate C (ena/enab swing 6+3 µm gates per line per half), predriver short-circuit, internal stack nodes |
| total | 3.33 pJ | 2.73 pJ | |

So about 2.07 pJ per write (62 %) is bitline/data-line C·V² that no driver size removes;
halving removes almost exactly half of the driver's own energy (0.61 of 1.26 pJ). The drain
junctions of the disabled half B stay on dl/dlb, so halving does **not** remove that self-load.

Rule 2 therefore reads: saving ≈ ½·E_drv / E_total ≥ 15 % ⇔ E_drv ≥ 0.43·E_rest
≈ 0.9 pJ at 3.6 V. Rule 1 needs the driver-dependent part of the write time (data-line and
bitline discharge) to be small beside the parts that speed up with vcc (predriver, cell
flip): half drive at 3.6 V has ≈ 0.5 x 1.3 = 0.65 of the full-drive current at 3.0 V.
Both rules push towards a **large** driver (and a predriver strong enough not to become the
bottleneck), i.e. they are met by spending energy in the driver.

## Exploration

`G_d<n>_p<m>`: half-driver nfet W = n µm (pfet n/2) x enable-predriver nfet W = m µm
(pfet 2m). `A_*`: pfet = nfet width. `C_*`: one change from the chosen point (`base` =
G_d6_p2): access width `pg`, pull-up `pu`, mux W, write pulse `tw` in the energy bench,
`rows255` = bitline twice as heavy (255 off cells, stand-in for wire C). Energy columns at
3.6 V; drv/bl/dl/cells = split of the full-drive energy (drv for both modes).

<!-- explore:begin -->
<!-- explore:end -->

### Boundary

* Rule 1 fails for d ≤ 4 at p ≥ 1 (half 3.6 V slower by up to 0.11 ns at d2): the
  driver-dependent part dominates. It is met from d = 6 (p = 1…4) and for d = 4 only with a
  weak predriver (p0.5), where it holds because *full* drive becomes predriver-limited
  (0.67 ns), not because half drive got faster.
* Rule 2 fails whenever E_drv(full) < ≈ 0.9–1.0 pJ: all d2 except p4, d4 at p ≤ 1, d6 at
  p ≤ 1 (14.6 % / 14.4 % at tt / ss70 for d6_p1), d8_p0.5.
* Both hold together from about d6_p2 (18.2 %, margins 10/16 ps at tt/ss70), d8_p1
  (17.2 %) and everything bigger. **d6_p2 is the smallest-energy point with both rules at
  tt and ss/70 °C**, and it is the chosen size; it also holds both rules at every PVT point.
* Cost of meeting the rules: a small conventional driver (d2_p0.5, full drive always)
  writes in 0.84 ns at ss/70 °C/3.0 V and uses 2.43 pJ at 3.6 V tt — **less** than the
  chosen split driver in half mode (2.73 pJ). The split driver saves 18 % against its own
  full mode, not against the minimum-energy conventional driver. With the 3 ns write-time
  budget so loose (≈ 0.6 ns needed), the energy-optimal design ignores rule 1/rule 2 and
  shrinks the driver; the rules are only satisfiable by a driver big enough that its own
  energy is ≥ 30 % of the cycle.
* A heavier bitline (wire C, C_rows255) adds to E_rest: saving drops and write time grows
  (see table); PEX will move the boundary to a larger driver.
* Wordline pulse tw (1–3 ns) changes the energy little: the half-selected bitline is fully
  discharged within ≈ 1.5 ns anyway (cell read current ≈ 0.15 mA into 54 fF).
* Cell: PG 0.5 is slightly better on every column (faster, −5 % energy, beta 2.0) than the
  chosen PG 0.6; PG 0.6 was kept because the bitcell layout in progress
  (blocks/bitcell/layout.tcl, another helper) is drawn with W = 0.6. PU 0.6 slows the write.

## Bitcell width estimate (thick oxide, logic rules)

Rule values from the kit's Magic tech file (sky130A.tech, MV = g5v0d10v5 devices):
MV diffusion width ≥ 0.29 (diff/tap.14); MV diff–diff spacing 0.30 (diff/tap.15a);
nwell enclosure of MV p-diff 0.33 (diff/tap.17); MV n-diff to nwell 0.34 (diff/tap.9);
MV n-tap enclosure by nwell 0.33 (diff/tap.19); MV diff in nwell to p-tap 0.76 (diff/tap.20);
poly endcap 0.13 (poly.8), diff extension past gate 0.25 (poly.7); licon 0.17, contact to
MV gate 0.055 (licon.11); poly contact to diff 0.19 (licon.14); HV nwell to HV nwell 2.0
(nwell.8 — same-net vcc wells merge in the array); hvi to LV nwell 0.7 (hvi.5, only at the
array edge).

*Vertical-strip ("thin") cell*, diffusion strips along the bitline, widths across the
wordline: ½·0.30 (to mirrored neighbour) + 1.0 (PD/PG n-strip) + 0.34 + 0.33 (n-diff →
nwell → p-diff, widened to ≈ 0.71 to fit the cross-coupling poly contact: 0.19 + 0.33 +
0.19) + 0.42 (PU1) + 0.30 + 0.42 (PU2) + 0.71 + 1.0 + ½·0.30 ≈ **4.9 µm per cell,
≈ 9.8 µm for two cells** (one 2:1 mux column pair); height ≈ 3–3.5 µm.

*Horizontal-strip cell* (devices in series along the wordline): one strip holds
contact | gate | contact | gate | contact = 3 x 0.17 + 2 x 0.5 + 4 x 0.055 + 2 x 0.06
(contact enclosure) ≈ 1.9 µm, so ≈ 2.0–2.1 µm wide (the layout in progress uses a
2.11 x 5.15 µm pitch, i.e. **≈ 4.2 µm for two cells**) at the price of ≈ 5.2 µm height.
Area either way ≈ 11–17 µm² per bit.

## Open points

* Data-line wire C and bitline wire C come only from PEX; the chosen point has 10–16 ps of
  rule-1 margin and ≈ 3 % of rule-2 margin, which a heavier bitline erodes (C_rows255).
* The nfet mux lets blb0 sag to ≈ 2.3 V while the cell is being written (energy and a
  slower flip); a transmission gate would need complementary selects.
* Precharge turn-off kicks bitlines ≈ 0.13 V and data lines ≈ 0.3 V above vcc (pfet
  gate-drain overlap); harmless but visible in the restore energy.
* Hook up the detector when `blocks/detector/detector.sym` exists (detout → full).
