# wl_row — one wordline row: 32 bitcells, poly wordline strapped in metal 5

Pins: `wl vcc vss bl0 blb0 .. bl31 blb31` (wl on the met5 strap; cell k's bitlines bl<k> / blb<k>)

The 16-bit word slice's row: 16 slices of two columns each, 32 bitcells at 2.11 µm, 67.52 µm
long.  The bitcell's wordline is bare poly 0.15 µm wide (blocks/bitcell/layout.tcl): 48.2 Ω/sq
x 2.11 / 0.15 = 678 Ω per cell, 21.7 kΩ along the row.  The signed-off bitcell is not changed:
this row block places it 32 times and draws the strap's landings on the cell seams.

## Layout (`layout.tcl`)

* Cells as `make tile` places the slices: slice s = cells 2s, 2s+1, plain for even s and
  mirrored for odd s.  Seams at x = 8.44 j have two mirrored cells meeting on their left edges:
  met2 free for ±0.455 µm (bitlines at ±0.595), met1 free between the rails below the wordline,
  no poly, li or diffusion for |x| < 0.4 µm below the wordline poly; the slice's vertical met3
  (vcc x 1.835, vss x 4.22) and met4 (pcb x 4.22) straps miss them.  The seams at 8.44 j + 4.22
  carry the cells' vss met1 and the slice's vss / pcb straps.  So a landing can sit every 4
  cells, no wider than the seam, at no area cost.
* Landing: poly stub from the wordline down to a poly contact (y 0.76), li, mcon + via1, met2 up
  the seam, via2, via3, via4 (met3 / met4 pads), the strap.
* Strap: **met5**, 1.6 µm (the layer's minimum width), centred on the row (y 1.815–3.415):
  mirrored rows above and below keep 3.63 µm ≥ 1.6 µm met5 spacing.  met1 is the bitcell's
  rails and wiring, met2 its bitlines, met3 / met4 the slice's vertical vcc / vss / pcb straps:
  met5 is the layer that crosses all of them.
* **Strap interval: a landing every 8 cells** (`strap_cells` in blocks/design.toml), both row
  ends included: 5 landings at x = 0, 16.88, 33.76, 50.64, 67.52 µm.

    make -C blocks/wl_row gds drc lvs        # KLayout full deck 0, Magic drc(full) 0, netgen unique

## Strap interval: why 8 cells

RC of the poly between straps against the metal's (kit values from parameters_res_nom.spice):

| piece | R | C | delay |
|---|---|---|---|
| met5 strap, whole row | 0.0275 Ω/sq x 67.52 / 1.6 = 1.16 Ω | a few fF of its own | 1.16 Ω x 90 fF ≈ 0.1 ps: nothing, at any interval |
| one landing (poly contact 145 + mcon 9.3 + via1 4.5 + via2..4 3.41 each + met2) | 170 Ω | | |
| poly per cell | 678 Ω | 2.83 fF (two access gates 1.92 + wire 0.91) | |
| a segment of N cells fed at both ends, its middle | N x 678 / 4 | | ≈ N² x 678 Ω x 2.83 fF / 8 = 0.24 N² ps |

so the poly between landings is the whole story: N = 4 → 4 ps, 8 → 15 ps, 16 → 61 ps, 32 (ends
only) → 245 ps of Elmore at the middle of a segment, and the bare line (driven at one end)
0.38 x 21.7 kΩ x 90 fF = 740 ps at the far cell.  8 cells keeps the worst cell within about
10 ps of the near one (simulated 10.3 ps at ss / 70 °C / 3.0 V, within 10 % of the driver's own
delay and 2 % of the write), and halving to 4 would buy back under 10 ps for twice the landings;
16 would spend most of the 60 ps limit (spec wl_delay_max).  The bench with every interval:

<!-- strap table: make explore-wl-strap -->
| landings every | worst-cell ladder R (ohm) | point | wl_near (ps) | wl_delay_far (ps) | wl_delay_max (ps) | t_far_full (ns) |
|---|---|---|---|---|---|---|
| 4 | 725 | tt 27 C 3.3 V | 234.2 | 0.3 | 2.1 | 0.448 |
| 4 | 725 | ss 70 C 3 V | 296.4 | 0.3 | 2.1 | 0.580 |
| 8 (design) | 1421 | tt 27 C 3.3 V | 231.8 | 0.2 | 10.4 | 0.449 |
| 8 (design) | 1421 | ss 70 C 3 V | 293.9 | 0.2 | 10.3 | 0.582 |
| 16 | 2787 | tt 27 C 3.3 V | 218.9 | 0.2 | 44.4 | 0.450 |
| 16 | 2787 | ss 70 C 3 V | 280.9 | 0.2 | 43.8 | 0.584 |
| 32 (ends only) | 5504 | tt 27 C 3.3 V | 188.7 | 0.2 | 170.3 | 0.444 |
| 32 (ends only) | 5504 | ss 70 C 3 V | 244.1 | 0.2 | 172.3 | 0.583 |
| none | 21527 | tt 27 C 3.3 V | 169.0 | 627.5 | 627.5 | 1.118 |
| none | 21527 | ss 70 C 3 V | 216.0 | 627.1 | 627.1 | 1.262 |
<!-- /strap table -->

(schematic view; the far cell 31 sits one cell from the last landing, so wl_delay_far stays
near zero whenever both ends are landed; wl_delay_max is the middle of a segment.  wl_near
falls as the landings thin out because the near cell's driver sees the far load through more
poly.  The write itself is bitline-limited: t_far_full moves by 4 ps from 4 to 32 cells, and
only the bare poly line (627 ps to the far cell) makes it slower, 1.26 ns at ss / 70 °C /
3.0 V, past write_time_far's 1.2 ns.)

## The bench (`tb_wl_write.spice`, bench `wl_write`, 45 PVT points)

Written by `nudrel/sim/wl_write_deck.py` (`make decks`; tests/test_wl_row.py checks it is current).  The row is an **RC
ladder, not the extraction**: R from the layout geometry and the kit's sheet and contact values
(the 0.15 µm band only, cell centre to cell centre, so conservative where the access gates'
stubs widen the poly), the wire C from the row's C-only extraction (29.1 fF on net wl, spread
over the 32 cell nodes); nudrel/physical/wl_ladder.py.  The ladder is held against the R+C
extraction (`make -C blocks/wl_row pex-rc`): R from the wl pin to each cell's access gates,
ladder at most 25 % above at the worst cell and nowhere more than 5 % below — measured 1420 Ω
against 1260 Ω (+12.7 %) at cell 3, the middle of the first segment.

wl_driver (schematic or extracted view) drives the strap at the near landing from a decoded
select (a thick-oxide inverter, Wn 2 / Wp 4, on an ideal 100 ps edge).  Cells 0–29 are
bitcells with their bitlines held at vcc (precharged); cells 30–31 are the column block's
accessed pair on the last ladder node (cell 30 one cell further out than drawn), cell 31 =
the column's xcell0 on its 128-row bitline pair with precharge, mux and split write driver,
written as in blocks/column/tb_write_time (q = 1, din = 0, full and half drive):

| figure | what |
|---|---|
| wl_near | sel 50 % → the near cell's wordline 50 % |
| wl_delay_far (spec) | near cell 50 % → far cell (31) 50 % |
| wl_delay_max (spec) | near cell 50 % → the latest cell's 50 % (a segment's middle) |
| t_far_full / t_far_half | we 50 % → q = qb of the far cell (select and we launched together) |
| write_time_far (spec, derived) | the slower of the two drives at each point |
| far_unwritten (spec, derived) | the same writes with the design's 1.5 ns pulse: 1 per drive that leaves the far cell unwritten |

    make -C blocks/wl_row sim                # 45 points (1083 s with NUDREL_JOBS=2 on the shared
                                             # machine), then the summary below
    .venv/bin/python -m pytest -q tests/test_wl_row.py   # deck current, ladder vs extraction,
                                             # tt/27 C/3.3 V figures and a row without its strap

Worst cases over the 45 points (schematic view, `build/results/schematic_wl_write.csv`):

| row | worst | at | limit |
|---|---|---|---|
| wl_delay_far | 0.51 ps | sf 0 °C 3.6 V | ≤ 60 ps |
| wl_delay_max | 10.5 ps | ff 0 °C 3.0 V | ≤ 60 ps |
| write_time_far | 0.615 ns (half drive; full 0.582 ns) | ss 70 °C 3.0 V | ≤ 1.2 ns |
| far_unwritten | 0 of 90 writes (45 points x 2 drives) with the 1.5 ns pulse | every point | 0 |
| wl_near (not a row) | 294 ps | ss 70 °C 3.0 V | |

The 1.5 ns pulse writes the far cell at the worst corner with 0.9 ns to spare (its write takes
0.615 ns from we, and the wordline is at the far cell 0.29 ns after the select).

Beside it, at ss / 70 °C / 3.0 V (one point each, not a sign-off table; build/spot_wl/):
the same cell with the ideal 100 ps wordline at the cell (blocks/column/tb_write_time) writes
in 0.518 ns full / 0.568 ns half, so the driver and the row add 64 / 46 ps; on the extracted
view (C-only wl_driver, bitcells, write driver, precharge and mux: `make pex`, view pex) the
far cell writes in 0.844 ns full / 0.929 ns half (the column's extracted write is slower in the
same way: write_time 0.971 ns extracted against 0.589 ns), wl_near 340 ps, wl_delay_max 12.8
ps, and the 1.5 ns pulse still writes it with either drive.

## Device sizes

<!-- sizes: generated by make schematics from blocks/design.toml -->
(no devices of its own: sub-blocks only)
<!-- /sizes -->

## Results

<!-- results: generated by make -C blocks/wl_row summary from build/results -->
| bench | figure | n | min | typ (tt 27C 3.3V) | max | min at | max at |
|---|---|---|---|---|---|---|---|
| wl_write | far_unwritten_full | 45 | 0 | 0 | 0 | ff 0C 3V | ff 0C 3V |
| wl_write | far_unwritten_half | 45 | 0 | 0 | 0 | ff 0C 3V | ff 0C 3V |
| wl_write | t_far_full | 45 | 3.686e-10 | 4.492e-10 | 5.816e-10 | ff 0C 3.6V | ss 70C 3V |
| wl_write | t_far_half | 45 | 3.866e-10 | 4.725e-10 | 6.146e-10 | ff 0C 3.6V | ss 70C 3V |
| wl_write | wl_delay_far | 45 | 2.01e-13 | 2.29e-13 | 5.1e-13 | fs 70C 3V | sf 0C 3.6V |
| wl_write | wl_delay_max | 45 | 1.02e-11 | 1.036e-11 | 1.053e-11 | ss 70C 3.6V | ff 0C 3V |
| wl_write | wl_near | 45 | 1.931e-10 | 2.318e-10 | 2.939e-10 | ff 0C 3.6V | ss 70C 3V |
<!-- /results -->
