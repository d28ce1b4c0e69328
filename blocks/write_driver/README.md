# write_driver — split write driver (Bae, Ryu and Cho, section II.2, Fig. 8)

Pins: `vcc vss din we full dl dlb`

* `we` = 1: write; `dl` = din, `dlb` = !din. `we` = 0: both outputs high-impedance
  (the data-line precharge owns dl/dlb).
* `full` = 1 (detector says low supply): both halves drive (full strength);
  `full` = 0: only half A drives (half strength).

Structure (all g5v0d10v5, L = 0.5; every width in the generated table below):

| part | devices |
|---|---|
| data buffers `din→dinb→dinbuf` | MID1, MID2 (inverters, `din_wn`) |
| half-A enable predriver `we→enab→ena` | MEA1, MEA2 (inverters, `pre_wn`, pfet 2x) |
| half-B enable predriver `nand(we,full)→enbb→enb` | MEB1_* (nand2), MEB2 (inverter) |
| half A | MA_DL_*, MA_DLB_*: clocked inverters, data device at the rail, enable device at the output (`drv_wn`, `drv_wp`) |
| half B | MB_DL_*, MB_DLB_*: identical clocked inverters, enabled by enb/enbb |

Halves A and B are equal. pfets are half the nfet width: they only hold the precharged
high line. Sizes: blocks/design.toml (chosen in docs/ha_writepath.md and docs/ha_detector.md).

## Layout (blocks/write_driver/layout.tcl)

One finger per device except the output nfets (two fingers of 12 µm at `drv_wn` 24, see
below), the rows stacked along the 4.22 µm pitch (floor plan in the script's header). What the R+C extraction asked of it (`make rc-check`, `python -m explore.rc_runtime
--supply-r`): every contact column of the output rows and of the predrivers was li only, fed
from one end, so the far end of a 16 µm row sat hundreds of ohms from its rail (li is
12.8 Ω/sq at 0.17 µm), and the output drains reached their met2 tracks the same way. Now:

* the output rows' supply contact columns (vcc on the P rows, vss on the N rows) and drain
  columns (dl, dlb) carry met1 with an mcon every 0.36 µm; the right supply columns run on met1
  to their rails, the right vss column drops onto the vss strap TI every 2 µm; the left vcc
  column takes the TB vcc strap (met2, via1 every 2 µm), the left vss column reaches the top
  rail through widened li (the dinbuf taps at gr/gt cross the left edge on met1);
* the predriver rows' supply columns carry met1 where their own routing leaves room, and the
  din inverter's long supply li strips are strapped;
* dl is tapped in the P_dl / N_dl gap (its drain columns joined on met1 through it).

With the slice's supply pins at the driver (blocks/slice/README.md) the output devices' supply
terminals are 10-61 Ω (vss) and 38-51 Ω (vcc) from the pins, the predrivers' 36-40 Ω (vcc) and
up to 124 Ω (vss: the NAND's `full` nfet, whose vss column meets met1 only between the dinb
and enbb taps), against 152-354 and 299-658 Ω before.

### At 24/12/9 (drv_wn / drv_wp / pre_wn)

Drawn with the 16/8/6 script's single fingers, the 1.5x driver was slower on the R+C slice
than the 16 µm one (ff 0 °C, write time full / half at 3.0 V: 778 / 869 ps against 705 / 785),
while the same devices scaled inside the 16 µm layout's extracted netlist gave 705 / 767 ps.
The time was lost in the enable path (`dl` reached 50 % 63 ps late). Magic's extresist ties a
device's gate and source/drain terminals to the middle of its diffusion, so every resistive
path grew with the row:

* output nfets' en gates, contacted at one end: 1.35 kΩ of poly to the middle of a 24 µm gate
  (1.09 kΩ at 16 µm); their vss terminals 150-210 Ω from the vss pin (47-100 Ω at 16 µm);
* MEA2_p / MEB2_p (18 µm, gates enab / enbb contacted below the row only): 0.91 kΩ;
* MEA1_n's drain (enab, in N2) reached its only mcon 7 µm up the li strip: 0.5 kΩ in series
  with the pull-down that starts the half-A enable (the largest single term at half drive).

Changes:

* Output nfets in fingers of at most 12 µm, stacked in their row. The en gates (c2, c3) run
  through the finger gap and are contacted there as well as at the row ends (0.52 / 0.90 kΩ
  per finger now). Met1 straps join every en contact of both N rows: ena at x 1.60, enb at
  x 2.60, 0.14 µm wide between the contacts and away from the drain columns, which fall while
  the straps rise. The data/en mid nodes are contacted and joined on li across the gap,
  because netgen merges parallel fingers only when they share the mid node. The ena feed jogs
  from TF to its strap in the P_dl / N_dl gap, where the dl drain column's met1 is cut, so the
  N_dl drain columns join dl on a met2 strap (x 2.11) instead. The N vss terminals are now
  63-125 Ω per finger.
* Between N2 and P2 the shared gates are split: N2's are contacted above the row and P2's
  below it, joined on met1, with n-tap pieces between them. This fixes LU.3: at pre_wn 9 the
  bottom of P2 was 18.5 µm from the vcc rail, a Magic drc(full) error the 24/12/9 layout
  already had. P1's top and N1's bottom had the same error; they now have an n-tap piece under
  MID1p and a p-tap piece over MID1n. The enab / enbb gates of P2 are also contacted above the
  row (met2 jog to TD, met1 jog to TE), so MEA2_p / MEB2_p see 0.58 kΩ.
* MEA1's enab drain column carries met1 (an mcon on every contact) from N2 up to its tap.

Driver height: 152.31 µm (149.85 before this change; 107.31 at 16/8/6, which builds DRC and
LVS clean, as do 12/6/4, 18/9/7 and 20/10/7.5). The script's limit is the LU rules: at
30/15/11 the P rows and P1/N1 reach more than 15 µm from a tap.

Slice write bench (blocks/slice/tb_write_sweep.spice, figures t_slice_*) on the R+C view:

| corner | full 3.0 V | half 3.0 V | full 3.4 V | half 3.4 V |
|---|---|---|---|---|
| ff 0 °C, before | 778 ps | 869 ps | (3.35 V: 708) | (3.35 V: 793) |
| ff 0 °C, now | 710 ps | 769 ps | 636 ps | 690 ps |
| ff 0 °C, netlist-scaled target | 705 ps | 767 ps | | 688 ps |
| ss 70 °C, before / now | 1018 / 952 ps | 1141 / 1036 ps | | |

Against the netlist-scaled figures the remainder is wire capacitance that the 16 µm layout
does not have: ena / enb carry 37 / 39 fF against 23 / 24 fF. Most of it is the ~85 µm TF/TG
met2 run from the predriver, coupled to each other and to TE (enbb, which falls while ena
rises at full drive). Energy per write rose 2.4 % / 1.2 % (full / half at ff 3.0 V: 7.94 /
5.57 pJ against 7.75 / 5.50).

## Device sizes

<!-- sizes: generated by make schematics from blocks/design.toml -->
| device | model | W (um) | L (um) | m |
|---|---|---|---|---|
| MID1_p | pfet_g5v0d10v5 | 2 | 0.5 | 1 |
| MID1_n | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MID2_p | pfet_g5v0d10v5 | 2 | 0.5 | 1 |
| MID2_n | nfet_g5v0d10v5 | 1 | 0.5 | 1 |
| MEA1_p | pfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEA1_n | nfet_g5v0d10v5 | 9 | 0.5 | 1 |
| MEA2_p | pfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEA2_n | nfet_g5v0d10v5 | 9 | 0.5 | 1 |
| MEB1_pa | pfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEB1_pb | pfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEB1_na | nfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEB1_nb | nfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEB2_p | pfet_g5v0d10v5 | 18 | 0.5 | 1 |
| MEB2_n | nfet_g5v0d10v5 | 9 | 0.5 | 1 |
| MA_DL_pd | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MA_DL_pe | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MA_DL_ne | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MA_DL_nd | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MA_DLB_pd | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MA_DLB_pe | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MA_DLB_ne | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MA_DLB_nd | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MB_DL_pd | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MB_DL_pe | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MB_DL_ne | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MB_DL_nd | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MB_DLB_pd | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MB_DLB_pe | pfet_g5v0d10v5 | 12 | 0.5 | 1 |
| MB_DLB_ne | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
| MB_DLB_nd | nfet_g5v0d10v5 | 24 | 0.5 | 1 |
<!-- /sizes -->
