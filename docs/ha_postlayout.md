# Post-layout: why the energy saving drops, and what restores it

## Applied (2026-12-16): X_d8_p3 with the laid-out driver

The recommendation below is now the design: half-driver nfet 8 um / pfet 4 um, predriver nfet
3 um (blocks/design.toml; driver layout 4.22 x 58.99 um, with an added p-tap strip
between the two output nfet rows for latch-up rule LU.2), write pulse 1.5 ns
(blocks/column/tb_energy.spice, blocks/slice/tb_write_sweep.spice). `make signoff` on the
extracted view (C-only; the slice's own flat extraction for tb_write_decided) holds every row:
energy_saving worst 16.5 % (ff/0 °C; the estimate above was 15.1 % + ~1 point for the driver's
own layout C), half_vs_full 0.977 at ss/70 °C, write_time worst 0.97 ns (fs/70 °C 3.3 V) inside
the 1.5 ns pulse (tb_energy fails a point whose write does not complete within the pulse).
Schematic view: 21.8 %, 0.953, 0.59 ns. Figures: docs/datasheet.md.

Also found on the way: the "open issue" at the end of this page (tb_cbl 113 vs 159 fF) was
ngspice, not the colmux. An instance's m=N multiplies the devices inside a subcircuit only where
they carry an m of their own; Magic's extracted devices had none, so `bitcell m=128` at the top
of tb_cbl counted its wiring C 128 times but its device junctions once. nudrel.physical.layout.pex now
writes m=1 on every extracted device: tb_cbl on the extracted column reads 161.6 fF (cells only
155.3 fF = 128 x 1.213 fF). The column benches (m=127 inside the column subckt) were not affected
(their energies did not change with the fix).

The tables below are the exploration as it was run, before these changes.

Exploration only: no design change is committed. Every number below comes from
`make explore-postlayout` (explore/postlayout.py; runs in about 15 min on 8 cores; `--report` re-summarises
`build/postlayout/raw.csv`). The tables between the markers are rewritten by that script.

## Views simulated

* C-only extraction (Magic, `nudrel.sim.pex_view.Extractor`, outputs under `build/postlayout/ext`)
  of the blocks named in each row's view; the column wiring stays schematic. `S0` = all
  schematic; `S1` = bitcell + write_driver extracted (the view described in the original requirement);
  `B0` = today's column view: bitcell, precharge, colmux and write_driver extracted, i.e.
  what `nudrel.cli pex --block column` now gives. The precharge and colmux layouts are new
  and were not yet committed when this ran. The precharge extraction has a substrate node
  `VSUBS` that is not a pin and floats, which makes the matrix singular. The script ties it
  to ground; the same fault is in `build/pex/column_pex.spice`.
* Resized drivers (`D_*`, `X_*`) have no layout, so their driver is the schematic and the
  rest is extracted. `B1` (today's sizes, schematic driver) calibrates this: the laid-out
  driver adds 0.33 pJ of its own wiring C (drv_full 1.40 → 1.73 pJ at tt) and **+1.3
  points** of saving (10.6 → 11.9 % at the worst corner). A resized driver, once laid
  out, should therefore gain about 1 point over its `D_*` row. That is an estimate, not a
  simulation.
* Energy: `blocks/column/tb_energy.spice` at 3.6 V, all 15 corner/temperature points. 0 V
  ammeters sit in the driver and cell supplies and between each precharge and the line it
  restores. Write time: `tb_write_time.spice`. `t_worst` is the slowest
  decision-appropriate write time (full at 3.0 V, half at 3.6 V, the slower of the two
  modes at 3.3 V). `B0` and `S0` run at all 15 points; the other rows run at ss/70 and
  fs/70 only, the slowest points in every run so far. `hvf_ss70` = t_half(3.6 V) /
  t_full(3.0 V) at ss/70 °C.

## Why the saving drops (tt 27 °C, 3.6 V, full drive; split table below)

| part | schematic S0 | extracted B0 | why |
|---|---|---|---|
| written bitline bl0 restore | 0.76 pJ | 1.97 pJ | C_bl 54 → 159 fF (0.84 fF wire per cell, 0.33 fF of it bl–blb coupling); full swing |
| half-selected blb1 (column 1) | 0.71 pJ | 1.33 pJ | its cell discharges it during the whole wordline pulse: it reached 0 V in the schematic; with 3x the C it reaches only 1.28 V in tw = 2 ns, but C·V·ΔV is still 1.9x larger |
| partner blb0 sag via nfet mux | 0.25 pJ | 0.25 pJ | unchanged: the sag (to 2.18 V) is set by the mux and cell, not the wire |
| data lines dl/dlb | 0.30 pJ | 0.32 pJ | small; dl undershoots to −0.45 V in both views |
| cells | 0.05 pJ | 0.09 pJ | |
| driver (saved part ≈ half) | 1.26 / 0.65 pJ | 1.73 / 1.03 pJ | the driver layout adds C inside the driver, which helps the saving |
| total full / half | 3.33 / 2.73 pJ | 5.69 / 5.00 pJ | |

saving = ΔE_drv / E_full = 0.70 / 5.69 = 12.2 % at tt, and 11.9 % at the worst corner
(ff/0 °C). About 4 pJ of bitline energy (written line plus half-selected line) does not
depend on the drive mode, and it grew by 1.8 pJ while the saved driver energy grew by only
0.09 pJ. The worst corner moved from fs/0 to ff/0, where the fast cell discharges the
half-selected bitline furthest.

**Finding that goes beyond the original requirement:** in today's full extracted view (B0, with the new
precharge and colmux layouts) **half_vs_full at ss/70 °C is 1.0012: the spec row fails**.
The original requirement's view (S1) gives 0.9987. The margin was 0.07 % and the new layouts' junction and
wire C used it up.

## Options (the tables)

<!-- postlayout:begin -->
#### Bitline capacitance (tb_cbl, tt 27 C, 3.3 V)

| view | c_bl_fF | c_bl_cells_fF |
|---|---|---|
| S0_schematic | 53.904 | 49.847 |
| S1_pex_cell+drv | 159.307 | 155.250 |
| B0_pex | 113.498 | 107.217 |

#### Options (energy at 3.6 V; worst = lowest saving of the 15 corner/temp points)

| tag | saving_worst_pct | worst_at | saving_tt27_pct | hvf_ss70 | t_worst_ns | t_points | e_full_worst_pJ | e_half_worst_pJ | e_full_tt_pJ | e_half_tt_pJ |
|---|---|---|---|---|---|---|---|---|---|---|
| B0_pex | 11.913 | ff/0 | 12.199 | 1.001 | 1.048 | all 15 | 5.854 | 5.157 | 5.693 | 4.998 |
| B1_pex_drvsch | 10.571 | ff/0 | 10.842 | 0.991 | 0.997 | ss70+fs70 | 5.495 | 4.914 | 5.348 | 4.768 |
| D_conv_d2_p0.5 | 0.540 | ff/0 | 1.560 | 1.147 | 1.702 | ss70+fs70 | 4.643 | 4.618 | 4.494 | 4.424 |
| D_conv_d3_p1 | 3.984 | ff/0 | 4.352 | 1.086 | 1.334 | ss70+fs70 | 4.850 | 4.657 | 4.704 | 4.499 |
| D_d10_p2 | 13.741 | ff/0 | 14.045 | 0.941 | 0.928 | ss70+fs70 | 6.034 | 5.205 | 5.889 | 5.062 |
| D_d10_p3 | 15.575 | ff/0 | 15.915 | 0.945 | 0.880 | ss70+fs70 | 6.314 | 5.331 | 6.173 | 5.191 |
| D_d10_p4 | 17.214 | ff/0 | 17.563 | 0.948 | 0.856 | ss70+fs70 | 6.605 | 5.468 | 6.465 | 5.330 |
| D_d12_p2 | 14.992 | ff/0 | 15.325 | 0.928 | 0.924 | ss70+fs70 | 6.307 | 5.361 | 6.163 | 5.219 |
| D_d12_p3 | 16.726 | ff/0 | 17.075 | 0.932 | 0.869 | ss70+fs70 | 6.586 | 5.485 | 6.447 | 5.346 |
| D_d12_p4 | 18.260 | ff/0 | 18.616 | 0.934 | 0.840 | ss70+fs70 | 6.876 | 5.621 | 6.738 | 5.484 |
| D_d16_p4 | 20.048 | ff/0 | 20.403 | 0.918 | 0.836 | ss70+fs70 | 7.421 | 5.933 | 7.287 | 5.800 |
| D_d6_p2 | 10.571 | ff/0 | 10.842 | 0.991 | 0.997 | ss70+fs70 | 5.495 | 4.914 | 5.348 | 4.768 |
| D_d6_p3 | 12.686 | ff/0 | 12.997 | 0.997 | 0.966 | ss70+fs70 | 5.780 | 5.046 | 5.635 | 4.903 |
| D_d6_p4 | 14.597 | ff/0 | 14.922 | 1.000 | 0.950 | ss70+fs70 | 6.073 | 5.187 | 5.929 | 5.044 |
| D_d8_p2 | 12.298 | ff/0 | 12.592 | 0.960 | 0.946 | ss70+fs70 | 5.762 | 5.053 | 5.616 | 4.909 |
| D_d8_p3 | 14.257 | ff/0 | 14.585 | 0.965 | 0.907 | ss70+fs70 | 6.044 | 5.183 | 5.902 | 5.041 |
| D_d8_p4 | 16.020 | ff/0 | 16.360 | 0.968 | 0.887 | ss70+fs70 | 6.337 | 5.321 | 6.194 | 5.181 |
| L_cpl_to_gnd | 11.209 | ff/0 | 11.445 | 1.010 | 1.121 | ss70+fs70 | 6.097 | 5.414 | 5.929 | 5.251 |
| L_wire0.7 | 12.837 | fs/0 | 13.030 | 1.000 | 0.978 | ss70+fs70 | 5.416 | 4.720 | 5.350 | 4.653 |
| S0_schematic | 17.241 | fs/0 | 18.206 | 0.972 | 0.639 | all 15 | 3.496 | 2.893 | 3.333 | 2.726 |
| S1_pex_cell+drv | 12.065 | ff/0 | 12.342 | 0.999 | 1.040 | ss70+fs70 | 5.795 | 5.096 | 5.641 | 4.945 |
| W_tw1.2n | 13.522 | ff/0 | 14.171 |  |  |  | 5.302 | 4.585 | 5.181 | 4.447 |
| W_tw1.5n | 12.724 | ff/0 | 13.111 |  |  |  | 5.528 | 4.825 | 5.383 | 4.678 |
| W_tw1n | 14.481 | ff/0 | 15.696 |  |  |  | 5.141 | 4.396 | 5.031 | 4.242 |
| W_tw3n | 11.049 | fs/0 | 11.242 |  |  |  | 6.225 | 5.537 | 6.140 | 5.450 |
| X_d10_p3_tw1.5n | 16.455 | ff/0 | 16.809 | 0.945 | 0.880 | ss70+fs70 | 5.989 | 5.004 | 5.865 | 4.879 |
| X_d8_p3_tw1.5n | 15.119 | ff/0 | 15.478 | 0.965 | 0.907 | ss70+fs70 | 5.719 | 4.855 | 5.594 | 4.728 |

#### Energy split, full drive, tt 27 C, 3.6 V (pJ): driver supply, precharge restore of each line, cells

| tag | drv_full_tt | drv_half_tt | bl0_tt | blb0_tt | bl1_tt | blb1_tt | dl_tt | dlb_tt | cells_tt | e_full_tt_pJ |
|---|---|---|---|---|---|---|---|---|---|---|
| B0_pex | 1.733 | 1.033 | 1.965 | 0.245 | 0.000 | 1.332 | 0.302 | 0.022 | 0.092 | 5.693 |
| B1_pex_drvsch | 1.402 | 0.810 | 1.966 | 0.243 | 0.000 | 1.332 | 0.289 | 0.024 | 0.091 | 5.348 |
| D_conv_d2_p0.5 | 0.614 | 0.449 | 1.958 | 0.280 | 0.000 | 1.332 | 0.179 | 0.016 | 0.115 | 4.494 |
| D_conv_d3_p1 | 0.821 | 0.569 | 1.965 | 0.258 | 0.000 | 1.332 | 0.208 | 0.016 | 0.103 | 4.704 |
| D_d10_p2 | 1.831 | 1.019 | 1.963 | 0.242 | 0.000 | 1.332 | 0.390 | 0.041 | 0.089 | 5.889 |
| D_d10_p3 | 2.118 | 1.149 | 1.964 | 0.239 | 0.000 | 1.332 | 0.395 | 0.038 | 0.087 | 6.173 |
| D_d10_p4 | 2.411 | 1.287 | 1.965 | 0.237 | 0.000 | 1.332 | 0.398 | 0.036 | 0.086 | 6.465 |
| D_d12_p2 | 2.047 | 1.130 | 1.963 | 0.242 | 0.000 | 1.332 | 0.439 | 0.051 | 0.089 | 6.163 |
| D_d12_p3 | 2.333 | 1.257 | 1.963 | 0.239 | 0.000 | 1.332 | 0.446 | 0.047 | 0.087 | 6.447 |
| D_d12_p4 | 2.626 | 1.394 | 1.964 | 0.237 | 0.000 | 1.332 | 0.449 | 0.044 | 0.086 | 6.738 |
| D_d16_p4 | 3.057 | 1.613 | 1.963 | 0.237 | 0.000 | 1.332 | 0.551 | 0.061 | 0.086 | 7.287 |
| D_d6_p2 | 1.402 | 0.810 | 1.966 | 0.243 | 0.000 | 1.332 | 0.289 | 0.024 | 0.091 | 5.348 |
| D_d6_p3 | 1.690 | 0.944 | 1.966 | 0.241 | 0.000 | 1.332 | 0.293 | 0.023 | 0.090 | 5.635 |
| D_d6_p4 | 1.983 | 1.085 | 1.966 | 0.240 | 0.001 | 1.332 | 0.294 | 0.023 | 0.089 | 5.929 |
| D_d8_p2 | 1.616 | 0.912 | 1.964 | 0.242 | 0.000 | 1.332 | 0.340 | 0.032 | 0.090 | 5.616 |
| D_d8_p3 | 1.903 | 1.043 | 1.965 | 0.239 | 0.000 | 1.332 | 0.344 | 0.030 | 0.088 | 5.902 |
| D_d8_p4 | 2.196 | 1.182 | 1.965 | 0.238 | 0.001 | 1.332 | 0.346 | 0.029 | 0.087 | 6.194 |
| L_cpl_to_gnd | 1.579 | 0.823 | 2.163 | 0.448 | 0.000 | 1.341 | 0.303 | 0.023 | 0.073 | 5.929 |
| L_wire0.7 | 1.696 | 0.998 | 1.690 | 0.262 | 0.000 | 1.293 | 0.302 | 0.022 | 0.085 | 5.350 |
| S0_schematic | 1.259 | 0.653 | 0.756 | 0.249 | 0.000 | 0.713 | 0.270 | 0.034 | 0.050 | 3.333 |
| S1_pex_cell+drv | 1.723 | 1.023 | 1.938 | 0.242 | 0.000 | 1.330 | 0.284 | 0.033 | 0.093 | 5.641 |
| W_tw1.2n | 1.682 | 0.944 | 1.945 | 0.301 | 0.000 | 0.841 | 0.302 | 0.024 | 0.085 | 5.181 |
| W_tw1.5n | 1.708 | 0.992 | 1.957 | 0.272 | 0.000 | 1.032 | 0.302 | 0.023 | 0.089 | 5.383 |
| W_tw1n | 1.654 | 0.897 | 1.925 | 0.332 | 0.000 | 0.712 | 0.302 | 0.024 | 0.081 | 5.031 |
| W_tw3n | 1.757 | 1.067 | 1.972 | 0.219 | 0.000 | 1.772 | 0.302 | 0.022 | 0.096 | 6.140 |
| X_d10_p3_tw1.5n | 2.097 | 1.121 | 1.958 | 0.261 | 0.000 | 1.032 | 0.395 | 0.039 | 0.084 | 5.865 |
| X_d8_p3_tw1.5n | 1.882 | 1.013 | 1.959 | 0.262 | 0.000 | 1.032 | 0.344 | 0.031 | 0.085 | 5.594 |

#### Lowest voltage of each line in the cycle, full drive, tt 27 C, 3.6 V (V)

| tag | vmin_bl0_tt | vmin_blb0_tt | vmin_bl1_tt | vmin_blb1_tt | vmin_dl_tt | vmin_dlb_tt |
|---|---|---|---|---|---|---|
| B0_pex | -0.102 | 2.175 | 2.995 | 1.281 | -0.452 | 3.033 |
| B1_pex_drvsch | -0.102 | 2.194 | 2.995 | 1.281 | -0.493 | 3.088 |
| D_conv_d2_p0.5 | -0.105 | 2.099 | 2.994 | 1.281 | -0.419 | 2.972 |
| D_conv_d3_p1 | -0.108 | 2.150 | 2.995 | 1.281 | -0.470 | 3.061 |
| D_d10_p2 | -0.098 | 2.184 | 2.995 | 1.281 | -0.404 | 3.075 |
| D_d10_p3 | -0.097 | 2.207 | 2.995 | 1.281 | -0.496 | 3.092 |
| D_d10_p4 | -0.097 | 2.219 | 2.995 | 1.281 | -0.518 | 3.101 |
| D_d12_p2 | -0.097 | 2.175 | 2.994 | 1.281 | -0.302 | 3.068 |
| D_d12_p3 | -0.096 | 2.202 | 2.995 | 1.281 | -0.475 | 3.083 |
| D_d12_p4 | -0.096 | 2.216 | 2.995 | 1.281 | -0.509 | 3.096 |
| D_d16_p4 | -0.094 | 2.208 | 2.995 | 1.281 | -0.481 | 3.078 |
| D_d6_p2 | -0.102 | 2.194 | 2.995 | 1.281 | -0.493 | 3.088 |
| D_d6_p3 | -0.101 | 2.209 | 2.994 | 1.281 | -0.522 | 3.093 |
| D_d6_p4 | -0.101 | 2.216 | 2.994 | 1.281 | -0.539 | 3.096 |
| D_d8_p2 | -0.099 | 2.191 | 2.995 | 1.281 | -0.465 | 3.085 |
| D_d8_p3 | -0.099 | 2.210 | 2.995 | 1.281 | -0.509 | 3.096 |
| D_d8_p4 | -0.099 | 2.220 | 2.994 | 1.281 | -0.527 | 3.103 |
| L_cpl_to_gnd | -0.088 | 2.868 | 3.352 | 1.421 | -0.452 | 3.034 |
| L_wire0.7 | -0.114 | 2.202 | 3.016 | 0.920 | -0.452 | 3.033 |
| S0_schematic | -0.170 | 2.330 | 3.230 | -0.001 | -0.480 | 3.082 |
| S1_pex_cell+drv | -0.097 | 2.173 | 2.993 | 1.251 | -0.438 | 3.025 |
| W_tw1.2n | -0.093 | 2.175 | 3.221 | 2.144 | -0.452 | 3.027 |
| W_tw1.5n | -0.100 | 2.175 | 3.135 | 1.808 | -0.452 | 3.030 |
| W_tw1n | -0.073 | 2.131 | 3.278 | 2.373 | -0.452 | 3.025 |
| W_tw3n | -0.103 | 2.175 | 2.788 | 0.522 | -0.452 | 3.036 |
| X_d10_p3_tw1.5n | -0.096 | 2.207 | 3.135 | 1.809 | -0.496 | 3.089 |
| X_d8_p3_tw1.5n | -0.098 | 2.210 | 3.135 | 1.809 | -0.508 | 3.094 |
<!-- postlayout:end -->

## Reading the options

1. **Larger driver (D_*).** With a schematic driver and the rest extracted, the smallest
   sizes that reach ≥ 15 % at the worst corner (ff/0) are **d10_p3** (15.6 %; ff/0 full
   6.31 / half 5.33 pJ; tt 6.17 / 5.19 pJ) and d8_p4 (16.0 %, about the same energy). d12_p2
   reaches 14.99 %. Compared with today (B0: tt 5.69 / 5.00 pJ), d10_p3 spends **+0.48 pJ
   in full mode and +0.19 pJ in half mode**. With the driver's own layout C (+1.3 points,
   see B1), d8_p3 (14.3 %) would probably pass once laid out; that needs its layout to
   confirm. Larger drivers also make half_vs_full safe (0.93–0.97, against today's 1.001)
   and the write faster (t_worst 0.88 ns). **Would a designer sign it? Not on energy.** The
   smallest conventional driver (D_conv_d2_p0.5, always full) uses 4.49 pJ at tt / 3.6 V
   and 4.64 pJ at ff/0. That is 0.70 pJ (13 %) *less* than d10_p3 in its saving mode, and it
   still writes in 1.70 ns, well inside 3 ns. The 15 % row is met by making the reference
   (full mode) bigger, not by saving energy.
2. **Write pulse / wordline width (W_*; energy bench only, so write time and
   half_vs_full do not change).** Shortening tw from 2 ns cuts the half-selected bitline's
   discharge (blb1 restore 1.33 → 1.03 pJ at 1.5 ns, 0.71 pJ at 1 ns) in both modes alike,
   so the saving rises: 12.7 % (1.5 ns), 13.5 % (1.2 ns), 14.5 % (1 ns). Longer pulses
   lower it (11.0 % at 3 ns). tw alone cannot reach 15 %. At 1 ns it is already shorter
   than the worst write time (1.05 ns, B0, fs/70 full 3.0 V), so the write has no margin.
   About 1.5 ns (1.4x the worst write time) is the shortest pulse a designer would accept.
   tw is the only lever here that lowers both absolute energies.
3. **Other physical levers.**
   * *Bitline wire C* (L_wire0.7: every bl/blb wire capacitor −30 %, what-if): 12.8 %,
     total −0.34 pJ. That helps, but not enough. Shielding bl from blb (L_cpl_to_gnd: the
     bl–blb coupling moved to ground on each line) is **worse**: 11.2 %, +0.24 pJ, and
     half_vs_full 1.010 (fails), because the ground C now swings the full V² on the written
     line. Do not add a shield between bl and blb.
   * *Partner bitline sag through the nfet mux* (blb0, 0.25 pJ) and the *data-line
     restore* (0.30 pJ) are small and the same in both modes. They do not decide the row.
   * The half-selected column's discharge is the largest lever that does not depend on
     the driver (1.33 pJ). Only the pulse width (or a self-timed wordline, which would
     shorten the pulse per corner) or a smaller C_bl changes it.
4. **Combination (X_*).** d8_p3 with tw = 1.5 ns: **15.1 %** at ff/0, half_vs_full 0.965,
   t_worst 0.91 ns (so tw/t_worst = 1.65). Energy at tt is **5.59 / 4.73 pJ, lower than
   today's layout in both modes** (5.69 / 5.00 pJ). d10_p3 with 1.5 ns gives 16.5 %
   (5.87 / 4.88 pJ).

## Recommendation

Restore the row with the **combination**: half-driver nfet 8 µm (pfet 4 µm), predriver
nfet 3 µm, and a write pulse / wordline width of **1.5 ns** instead of 2 ns. It is the only
option explored that meets energy_saving ≥ 15 % at the worst corner (15.1 %, ff/0 °C)
**without** raising the absolute energy of either mode above today's extracted design. It
also fixes the half_vs_full failure of today's extracted view (1.001 → 0.965 at ss/70 °C)
and keeps the write at 0.91 ns ≪ 3 ns. The engineering reason: the wire C made the
mode-independent bitline energy about 70 % of the total. Cutting the part of it that the
write does not need (the half-selected column discharging for longer than the write takes)
helps the saving and the absolute energy together. A bigger driver alone (d10_p3) meets the
row only by spending more energy in both modes.

Caveats a designer must close before signing:
* The margin is thin (15.1 % against 15 %) and rests on the schematic driver. The laid-out
  driver adds about +1 point (B1 → B0), so expect about 16 %. Re-run with the d8_p3
  layout, and fix the precharge VSUBS pin first.
* The 1.5 ns pulse is 1.65x the worst write time at these sizes. Write time must be
  re-checked at all 45 points with the slice bench (tb_write_decided).
* Even then the split driver in half mode (4.73 pJ) uses about as much as a minimal
  conventional driver (4.49 pJ at tt, which would also gain from the shorter pulse). The
  spec row measures the saving against the driver's own full mode, not against the
  cheapest way to write.

## Open issue found on the way

`tb_cbl` with today's extracted view (B0) gives C_bl = 113 fF and a cells-only C (a circuit
that contains no colmux) of 107 fF, against 159 / 155 fF in S1, which has the identical
bitcell subckt. Bisection (build/postlayout/dbg): putting the schematic colmux back gives
161 / 155 fF. So including the *extracted colmux* subckt changes the result of a separate
part of the deck. This looks like an ngspice/netlist interaction that has not been
explained. The energy bench is not visibly affected: the half-selected bitline restore is
1.332 pJ in B0 and 1.330 pJ in S1, the same C_bl. C_bl from the S1 view (159 fF) is the
credible figure until this is explained.
