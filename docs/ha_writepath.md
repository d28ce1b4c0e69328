# Write path: bitcell, precharge, column mux, split write driver, slice

Blocks: `blocks/bitcell`, `blocks/precharge`, `blocks/colmux`, `blocks/write_driver`,
`blocks/slice` (schematics written by `make schematics`, nudrel/netlist/schematics.py, from blocks/design.toml).
Benches: `blocks/slice/tb_write_time.spice`, `tb_energy.spice`, `tb_cbl.spice`.
Exploration: `blocks/slice/explore.py` (drives `nudrel.sim.runner.run_bench`; the tables
below between the markers are rewritten by it). All devices sky130 g5v0d10v5, L = 0.5.

## Circuit

* **bitcell** (`bl blb wl vcc vss`): PD 1.0/0.5, PG 0.6/0.5, PU 0.42/0.5 (PD > PG > PU).
* **precharge** (`bl blb pcb vcc`): two 2.0/0.5 pfets to vcc + 1.0/0.5 equaliser, pcb active low.
  The same block precharges the data lines dl/dlb.
* **colmux** (`bl0 blb0 bl1 blb1 sel0 sel1 dl dlb vss`): nfet pass 4.0/0.5 per bitline.
* **write_driver** (`vcc vss din we full dl dlb`), Bae, Ryu and Cho, section II.2, Fig. 8: each data line is driven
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
### tt / 27 C

| tag | corner | temp | t_full_3v0_ns | t_half_3v6_ns | rule1 | e_full_3v6_pJ | e_half_3v6_pJ | saving_pct | rule2 | drv_full_pJ | drv_half_pJ | bl_restore_pJ | dl_restore_pJ | cells_pJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A_d4_wp=wn | tt | 27.000 | 0.513 | 0.530 | False | 3.218 | 2.687 | 16.482 | True | 1.179 | 0.641 | 1.725 | 0.261 | 0.052 |
| A_d8_wp=wn | tt | 27.000 | 0.531 | 0.511 | True | 3.914 | 3.077 | 21.388 | True | 1.738 | 0.915 | 1.722 | 0.402 | 0.052 |
| C_mux2 | tt | 27.000 | 0.586 | 0.551 | True | 3.307 | 2.693 | 18.570 | True | 1.297 | 0.692 | 1.674 | 0.271 | 0.064 |
| C_mux8 | tt | 27.000 | 0.450 | 0.461 | False | 3.469 | 2.876 | 17.086 | True | 1.254 | 0.625 | 1.796 | 0.372 | 0.047 |
| C_pg0.5 | tt | 27.000 | 0.484 | 0.475 | True | 3.117 | 2.505 | 19.629 | True | 1.259 | 0.649 | 1.500 | 0.305 | 0.053 |
| C_pg0.8 | tt | 27.000 | 0.498 | 0.485 | True | 3.763 | 3.166 | 15.861 | True | 1.260 | 0.659 | 2.153 | 0.305 | 0.046 |
| C_pu0.6 | tt | 27.000 | 0.503 | 0.496 | True | 3.355 | 2.752 | 17.971 | True | 1.264 | 0.662 | 1.721 | 0.305 | 0.065 |
| C_rows255 | tt | 27.000 | 0.613 | 0.606 | True | 4.478 | 3.888 | 13.181 | False | 1.252 | 0.614 | 2.869 | 0.305 | 0.053 |
| C_tw1.5n | tt | 27.000 | 0.486 | 0.476 | True | 3.307 | 2.700 | 18.352 | True | 1.257 | 0.649 | 1.695 | 0.305 | 0.050 |
| C_tw1n | tt | 27.000 | 0.486 | 0.476 | True | 3.218 | 2.611 | 18.869 | True | 1.254 | 0.642 | 1.609 | 0.305 | 0.049 |
| C_tw3n | tt | 27.000 | 0.486 | 0.476 | True | 3.343 | 2.736 | 18.148 | True | 1.262 | 0.658 | 1.726 | 0.304 | 0.050 |
| G_d12_p0.5 | tt | 27.000 | 0.959 | 0.875 | True | 4.600 | 3.834 | 16.657 | True | 1.629 | 0.977 | 1.725 | 1.188 | 0.058 |
| G_d12_p1 | tt | 27.000 | 0.683 | 0.627 | True | 4.099 | 3.254 | 20.620 | True | 1.661 | 0.912 | 1.722 | 0.659 | 0.056 |
| G_d12_p2 | tt | 27.000 | 0.529 | 0.491 | True | 4.164 | 3.206 | 23.011 | True | 1.911 | 0.989 | 1.720 | 0.482 | 0.051 |
| G_d12_p4 | tt | 27.000 | 0.449 | 0.421 | True | 4.737 | 3.470 | 26.757 | True | 2.500 | 1.252 | 1.706 | 0.484 | 0.048 |
| G_d2_p0.5 | tt | 27.000 | 0.671 | 0.742 | False | 2.426 | 2.350 | 3.144 | False | 0.447 | 0.346 | 1.734 | 0.183 | 0.062 |
| G_d2_p1 | tt | 27.000 | 0.604 | 0.684 | False | 2.546 | 2.391 | 6.092 | False | 0.567 | 0.389 | 1.733 | 0.187 | 0.060 |
| G_d2_p2 | tt | 27.000 | 0.566 | 0.652 | False | 2.830 | 2.521 | 10.903 | False | 0.849 | 0.518 | 1.732 | 0.190 | 0.058 |
| G_d2_p4 | tt | 27.000 | 0.546 | 0.637 | False | 3.417 | 2.805 | 17.905 | True | 1.436 | 0.801 | 1.732 | 0.192 | 0.058 |
| G_d4_p0.5 | tt | 27.000 | 0.674 | 0.667 | True | 2.700 | 2.456 | 9.037 | False | 0.665 | 0.427 | 1.728 | 0.248 | 0.058 |
| G_d4_p1 | tt | 27.000 | 0.558 | 0.563 | False | 2.792 | 2.471 | 11.491 | False | 0.767 | 0.441 | 1.727 | 0.243 | 0.054 |
| G_d4_p2 | tt | 27.000 | 0.492 | 0.506 | False | 3.065 | 2.588 | 15.560 | True | 1.044 | 0.557 | 1.722 | 0.247 | 0.051 |
| G_d4_p4 | tt | 27.000 | 0.459 | 0.477 | False | 3.648 | 2.867 | 21.421 | True | 1.634 | 0.834 | 1.714 | 0.249 | 0.050 |
| G_d6_p0.5 | tt | 27.000 | 0.733 | 0.697 | True | 3.132 | 2.718 | 13.204 | False | 0.901 | 0.554 | 1.726 | 0.446 | 0.058 |
| G_d6_p1 | tt | 27.000 | 0.575 | 0.555 | True | 3.067 | 2.619 | 14.594 | False | 0.988 | 0.548 | 1.724 | 0.301 | 0.054 |
| G_d6_p2 | tt | 27.000 | 0.486 | 0.476 | True | 3.333 | 2.726 | 18.206 | True | 1.259 | 0.653 | 1.719 | 0.305 | 0.050 |
| G_d6_p4 | tt | 27.000 | 0.440 | 0.436 | True | 3.913 | 3.001 | 23.311 | True | 1.852 | 0.926 | 1.704 | 0.308 | 0.049 |
| G_d8_p0.5 | tt | 27.000 | 0.805 | 0.750 | True | 3.619 | 3.081 | 14.880 | False | 1.142 | 0.692 | 1.725 | 0.694 | 0.058 |
| G_d8_p1 | tt | 27.000 | 0.607 | 0.572 | True | 3.367 | 2.789 | 17.164 | True | 1.212 | 0.667 | 1.723 | 0.377 | 0.055 |
| G_d8_p2 | tt | 27.000 | 0.496 | 0.473 | True | 3.609 | 2.882 | 20.152 | True | 1.476 | 0.762 | 1.719 | 0.364 | 0.050 |
| G_d8_p4 | tt | 27.000 | 0.438 | 0.422 | True | 4.186 | 3.152 | 24.695 | True | 2.069 | 1.032 | 1.702 | 0.366 | 0.048 |
| base | tt | 27.000 | 0.486 | 0.476 | True | 3.333 | 2.726 | 18.206 | True | 1.259 | 0.653 | 1.719 | 0.305 | 0.050 |

### ss / 70 C

| tag | corner | temp | t_full_3v0_ns | t_half_3v6_ns | rule1 | e_full_3v6_pJ | e_half_3v6_pJ | saving_pct | rule2 | drv_full_pJ | drv_half_pJ | bl_restore_pJ | dl_restore_pJ | cells_pJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A_d4_wp=wn | ss | 70.000 | 0.628 | 0.646 | False | 3.301 | 2.770 | 16.082 | True | 1.176 | 0.629 | 1.802 | 0.271 | 0.052 |
| A_d8_wp=wn | ss | 70.000 | 0.642 | 0.613 | True | 4.000 | 3.159 | 21.013 | True | 1.733 | 0.901 | 1.802 | 0.415 | 0.050 |
| C_mux2 | ss | 70.000 | 0.719 | 0.670 | True | 3.389 | 2.774 | 18.131 | True | 1.287 | 0.678 | 1.761 | 0.280 | 0.061 |
| C_mux8 | ss | 70.000 | 0.545 | 0.555 | False | 3.555 | 2.961 | 16.729 | True | 1.261 | 0.618 | 1.860 | 0.386 | 0.048 |
| C_pg0.5 | ss | 70.000 | 0.590 | 0.575 | True | 3.193 | 2.580 | 19.191 | True | 1.260 | 0.637 | 1.564 | 0.315 | 0.053 |
| C_pg0.8 | ss | 70.000 | 0.605 | 0.586 | True | 3.854 | 3.256 | 15.499 | True | 1.261 | 0.644 | 2.232 | 0.315 | 0.046 |
| C_pu0.6 | ss | 70.000 | 0.613 | 0.600 | True | 3.438 | 2.835 | 17.552 | True | 1.262 | 0.649 | 1.796 | 0.315 | 0.065 |
| C_rows255 | ss | 70.000 | 0.753 | 0.740 | True | 4.470 | 3.880 | 13.195 | False | 1.259 | 0.619 | 2.841 | 0.315 | 0.054 |
| C_tw1.5n | ss | 70.000 | 0.591 | 0.575 | True | 3.355 | 2.748 | 18.111 | True | 1.259 | 0.636 | 1.731 | 0.316 | 0.050 |
| C_tw1n | ss | 70.000 | 0.591 | 0.575 | True | 3.216 | 2.607 | 18.947 | True | 1.258 | 0.628 | 1.593 | 0.316 | 0.049 |
| C_tw3n | ss | 70.000 | 0.591 | 0.575 | True | 3.449 | 2.842 | 17.613 | True | 1.263 | 0.646 | 1.822 | 0.315 | 0.050 |
| G_d12_p0.5 | ss | 70.000 | 1.163 | 1.051 | True | 4.793 | 4.016 | 16.207 | True | 1.616 | 0.954 | 1.813 | 1.306 | 0.058 |
| G_d12_p1 | ss | 70.000 | 0.821 | 0.748 | True | 4.254 | 3.401 | 20.046 | True | 1.645 | 0.890 | 1.809 | 0.746 | 0.055 |
| G_d12_p2 | ss | 70.000 | 0.636 | 0.585 | True | 4.258 | 3.291 | 22.717 | True | 1.906 | 0.974 | 1.799 | 0.503 | 0.049 |
| G_d12_p4 | ss | 70.000 | 0.541 | 0.502 | True | 4.833 | 3.561 | 26.305 | True | 2.516 | 1.254 | 1.769 | 0.499 | 0.048 |
| G_d2_p0.5 | ss | 70.000 | 0.839 | 0.924 | False | 2.507 | 2.434 | 2.927 | False | 0.435 | 0.334 | 1.820 | 0.191 | 0.061 |
| G_d2_p1 | ss | 70.000 | 0.754 | 0.851 | False | 2.628 | 2.475 | 5.806 | False | 0.555 | 0.377 | 1.818 | 0.195 | 0.059 |
| G_d2_p2 | ss | 70.000 | 0.707 | 0.813 | False | 2.913 | 2.607 | 10.486 | False | 0.840 | 0.508 | 1.816 | 0.198 | 0.058 |
| G_d2_p4 | ss | 70.000 | 0.683 | 0.793 | False | 3.505 | 2.896 | 17.381 | True | 1.434 | 0.796 | 1.815 | 0.200 | 0.057 |
| G_d4_p0.5 | ss | 70.000 | 0.828 | 0.815 | True | 2.822 | 2.555 | 9.454 | False | 0.649 | 0.409 | 1.815 | 0.301 | 0.057 |
| G_d4_p1 | ss | 70.000 | 0.683 | 0.686 | False | 2.870 | 2.550 | 11.144 | False | 0.755 | 0.426 | 1.810 | 0.252 | 0.053 |
| G_d4_p2 | ss | 70.000 | 0.603 | 0.618 | False | 3.146 | 2.670 | 15.145 | True | 1.044 | 0.545 | 1.795 | 0.256 | 0.051 |
| G_d4_p4 | ss | 70.000 | 0.563 | 0.583 | False | 3.735 | 2.954 | 20.920 | True | 1.644 | 0.827 | 1.781 | 0.258 | 0.051 |
| G_d6_p0.5 | ss | 70.000 | 0.895 | 0.845 | True | 3.301 | 2.875 | 12.918 | False | 0.884 | 0.534 | 1.813 | 0.547 | 0.057 |
| G_d6_p1 | ss | 70.000 | 0.698 | 0.669 | True | 3.153 | 2.698 | 14.426 | False | 0.974 | 0.530 | 1.809 | 0.318 | 0.052 |
| G_d6_p2 | ss | 70.000 | 0.591 | 0.575 | True | 3.416 | 2.808 | 17.789 | True | 1.261 | 0.641 | 1.790 | 0.315 | 0.050 |
| G_d6_p4 | ss | 70.000 | 0.536 | 0.527 | True | 4.002 | 3.088 | 22.830 | True | 1.865 | 0.924 | 1.769 | 0.318 | 0.049 |
| G_d8_p0.5 | ss | 70.000 | 0.980 | 0.905 | True | 3.796 | 3.250 | 14.404 | False | 1.124 | 0.670 | 1.812 | 0.802 | 0.058 |
| G_d8_p1 | ss | 70.000 | 0.734 | 0.686 | True | 3.492 | 2.891 | 17.217 | True | 1.197 | 0.647 | 1.809 | 0.433 | 0.053 |
| G_d8_p2 | ss | 70.000 | 0.600 | 0.568 | True | 3.692 | 2.964 | 19.722 | True | 1.476 | 0.749 | 1.792 | 0.375 | 0.049 |
| G_d8_p4 | ss | 70.000 | 0.531 | 0.507 | True | 4.277 | 3.241 | 24.224 | True | 2.084 | 1.033 | 1.767 | 0.378 | 0.049 |
| base | ss | 70.000 | 0.591 | 0.575 | True | 3.416 | 2.808 | 17.789 | True | 1.261 | 0.641 | 1.790 | 0.315 | 0.050 |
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
* A heavier bitline breaks rule 2 at the chosen size: with 255 off cells per bitline
  (≈ 100 fF, a stand-in for wire C) the saving falls to 13.2 % (tt and ss/70) while rule 1
  still holds (0.613/0.606 ns tt, 0.753/0.740 ns ss70). E_rest grows, E_drv does not, so
  the driver would have to grow again (toward d8–d12 or p4) — PEX will move the boundary.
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
  rule-1 margin and ≈ 3 % of rule-2 margin; a bitline twice as heavy (C_rows255) already
  drops the saving to 13 %.
* The nfet mux lets blb0 sag to ≈ 2.3 V while the cell is being written (energy and a
  slower flip); a transmission gate would need complementary selects.
* Precharge turn-off kicks bitlines ≈ 0.13 V and data lines ≈ 0.3 V above vcc (pfet
  gate-drain overlap); harmless but visible in the restore energy.
* Hook up the detector when `blocks/detector/detector.sym` exists (detout → full).
