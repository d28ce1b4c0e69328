# detector — VCON-strobed supply-voltage detector (paper Figs 9-10)

Pins (symbol and .subckt order): `vcc vss vcon detout`

| pin | dir | function |
|---|---|---|
| vcc | inout | supply being sensed (3.0 / 3.3 / 3.6 V) |
| vss | inout | ground |
| vcon | in | strobe. LOW = sense (latch transparent); HIGH = idle, sense path off, decision held |
| detout | out | HIGH = supply below trip → full drive (both halves); LOW = supply above trip → half drive |

Function: while vcon is low, MP1 connects vcc through the diode-connected pfet D1 to N2;
MN2 (long nfet, gate at vcc) pulls N2 down so it never floats and sets the sensing current;
INV1 (IP1/IN1) compares N2 with its logic threshold; INV1's output o1 goes through a
transmission-gate latch (TN1/TP1 open while vcon low, feedback TN2/TP2 closes while vcon high)
and two inverters to detout (same polarity as o1). MP1's gate is vcon delayed by two inverters
(M1-M4) so the latch closes before the sense path turns off. With vcon high: MP1 off, N2 = 0,
o1 = vcc, all gates at the rails → only leakage.

Sizes (W/L in µm, all g5v0d10v5):

| device | role | W/L |
|---|---|---|
| M1/M2, M3/M4 | vcon → vconb → vcond buffers | 0.42/0.5 |
| MP1 (pfet) | sense switch (gate vcond) | 1/0.5 |
| D1 (pfet, body vcc) | diode, gate=drain=N2 | 1/4 |
| MN2 (nfet, gate vcc) | N2 pull-down / bias | 0.42/10 |
| IP1 / IN1 | INV1 trip inverter | 0.5/4 / 2/1 |
| TN1/TP1 | latch input TG (on when vcon low) | 0.42/0.5 |
| I2P/I2N | latch inverter | 0.42/0.5 |
| I3P/I3N | output inverter | 0.84/0.5 / 0.42/0.5 |
| TN2/TP2 | latch feedback TG (on when vcon high) | 0.42/1 |

17 devices, all narrow; the long ones (MN2 L=10, D1/IP1 L=4) stack vertically.

Benches (`* dut: detector`): tb_trip.spice (trip_v, trip_fall_v, hyst_v), tb_trip_strobed.spice
(detout_v, decision), tb_detector_current.spice (det_idle_i, det_sense_i), tb_detector_mc_array.spice (50 mismatched detectors per process)
(half_decisions, trip_v). Results and analysis: docs/ha_detector.md.

Summary (schematic): trip 3.11–3.75 V over tt/ss/ff/sf/fs × 0/27/70 °C (process ±0.02 V,
temperature −8.5 mV/K dominates) — the 3.15–3.50 V window is NOT met (see docs).
Idle ≤ 1.2 nA (sf 70 °C 3.6 V), sense 4.8–15 µA, MC σ(trip) 22–30 mV, 0/240 half decisions at 3.0 V.

The .sch was written as text by a generator script (kept under build/, not in the repo); edit the .sch directly.
