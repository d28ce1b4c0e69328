# Supply detector — hand analysis and simulation summary

Block: blocks/detector (pins `vcc vss vcon detout`). Topology = paper Fig. 9: MP1 (VCON switch) →
pfet diode D1 → node N2 → MN2 pull-down (gate vcc) ; INV1 senses N2; a vcon-clocked latch
holds the decision. detout HIGH = supply low = full drive.

## Trip-point equation

While sensing, the chain current I is set by MN2 (saturated, Vgs = Vcc):
I ≈ ½ β_MN2 (Vcc − Vtn)²,   N2 = Vcc − V_MP1 − V_SG,D1(I),   V_SG,D1 = |Vtp|(body) + √(2I/β_D1).

INV1 flips when N2 reaches its logic threshold V_M (for the ratioed inverter
V_M ≈ (Vcc − |Vtp| + r·Vtn)/(1+r), r = √(β_IN1/β_IP1)). Note IP1 has the same V_SG as D1
(both gate N2, source ≈ vcc), so IP1 mirrors the chain current: I_IP1 = a·I (a ≈ (W/L)_IP1/(W/L)_D1 = 0.5)
and the trip is where IN1 (Vgs = N2) can sink a·I:

  **Vcc_trip = V_MP1 + V_SG,D1(I_trip) + V_N2,trip**,  with  I_IN1(V_N2,trip) = a · I_MN2(Vcc_trip).

Numbers at tt (simulated operating point at the trip):

| T | Vcc_trip | V_MP1 | V_SG,D1 | V_N2,trip | I(vcc) at trip |
|---|---|---|---|---|---|
| 0 °C | 3.737 | 0.068 | 2.634 | 1.035 | 35 µA |
| 27 °C | 3.507 | 0.059 | 2.460 | 0.988 | 29 µA |
| 70 °C | 3.143 | 0.047 | 2.186 | 0.910 | 20 µA |

(The current at the trip includes INV1's crowbar current; away from the trip the sense current is 5–15 µA.)
The paper's numbers (D1 drop 1.7 V, N2 reference 1.6 V) are for a 0.6 µm process; here the
thick-oxide pfet with body at vcc drops ≈2.46 V and N2 only needs ≈1.0 V (just above Vtn ≈ 0.85 V).

## Spread over the 15 PVT points (tb_trip, schematic)

| corner | 0 °C | 27 °C | 70 °C |
|---|---|---|---|
| tt | 3.745 | 3.515 | 3.150 |
| ss | 3.721 | 3.503 | 3.157 |
| ff | 3.729 | 3.491 | 3.113 |
| sf | 3.733 | 3.503 | 3.137 |
| fs | 3.737 | 3.507 | 3.140 |

min 3.113 V (ff 70 °C), max 3.745 V (tt 0 °C): **0.63 V spread; the 3.15–3.50 V window is not met.**
No hysteresis (DC rising = falling, latch transparent while vcon low).

What dominates:
- **Process is well cancelled**: at fixed temperature the five corners lie within ±0.02 V. D1's |Vtp| and
  IP1's |Vtp| cancel (IP1 mirrors D1), and MN2 / IN1 are both nfets, so the trip is set by ratios of like devices.
- **Temperature is everything**: −8.6 mV/K (tt: 3.745 → 3.150 over 70 K). Split by the table above:
  diode drop V_SG,D1 −6.5 mV/K, N2 threshold −1.8 mV/K, MP1 −0.3 mV/K. Causes: Vt of both types falls
  ≈1.5–2 mV/K; IN1 works at Vgs ≈ 1.0 V, below the nfet zero-TC point (≈1.3 V for this device),
  so its current grows with T and N2_trip falls; D1 runs at high current density with its body at vcc
  (body effect, Vsb ≈ 2.4 V) whose threshold TC adds up; and the loop is regenerative: a lower trip
  means less MN2 gate drive → less I → lower V_SG,D1.
- ZTC points measured (tt, L=2): nfet Vgs ≈ 1.3 V, pfet Vsg ≈ 1.85 V. Their sum (3.15 V) is the only
  Vcc at which a one-diode detector of this kind could have near-zero TC; the 3.3 V target forces
  both devices slightly off it, and with the pull-down current itself falling ~20 % over 0–70 °C, no sizing found
  went below ≈ −5.8 mV/K with a pfet diode.

## Exploration (build/det_sweep/*.py, ~1,400 candidates × 15 PVT points, DC sweep each)

- pfet diode (body vcc or own n-well), nfet pull-down L 4–20, INV1 ratio 0.25–8: process spread 0.03–0.15 V,
  temperature −6 to −9 mV/K → best 15-point spread 0.43–0.55 V, but those all trip at 2.2–2.9 V at tt;
  the candidates centred near 3.3–3.5 V have 0.60–0.65 V spread.
- nfet diodes (one or two): TC better (−0.6 to −3 mV/K) but sf/fs corners shift the trip by 0.7–2.5 V
  (the nfet diode Vt does not track INV1's threshold): far worse.
- pfet+nfet, two pfets, pfet pull-down, added nfet-diode pull-down (a current that increases with T),
  two-series pull-downs: none better than 0.53 V spread.
- A window of 0.35 V over 0–70 °C needs |TC| < ≈ 4 mV/K including process. That needs a temperature-
  compensated reference (a PTAT/CTAT combination, e.g. a bipolar/bandgap reference or a resistor whose TC
  cancels) — outside "g5v0d10v5 FETs only, no resistors".

## Chosen placement of the window

Since the spread cannot fit, the trip is centred high (3.11–3.75 V) so that the safety rule holds: at
3.0 V the detector never chooses half drive. Cost: at 3.3 V, 0 °C and 27 °C it keeps full drive
(no power saving there); at 3.6 V, 0 °C as well (trip 3.72–3.75). At 70 °C, 3.3 V already gets half drive.
Moving the window 0.1 V lower (IN1 wider) would gain 3.6 V/0 °C but leave only ≈2σ margin at 3.0 V/70 °C/ff.

## Mismatch (tb_detector_mc, 40 runs each, .option seed)

| section | T | mean trip | σ | min | half decisions at 3.0 V |
|---|---|---|---|---|---|
| tt_mm | 27 °C | 3.524 | 0.030 | 3.469 | 0/40 |
| tt_mm | 70 °C | 3.147 | 0.023 | 3.099 | 0/40 |
| ss_mm | 70 °C | 3.155 | 0.022 | 3.108 | 0/40 |
| ff_mm | 70 °C | 3.110 | 0.024 | 3.059 | 0/40 |
| sf_mm | 70 °C | 3.134 | 0.023 | 3.087 | 0/40 |
| fs_mm | 70 °C | 3.136 | 0.024 | 3.086 | 0/40 |

Worst case ff 70 °C: (3.110 − 3.0)/0.024 ≈ 4.6 σ margin.

## Currents (tb_detector_current)

- Idle (vcon high): max 1.2 nA (sf, 70 °C, 3.6 V); ff 70 °C 3.6 V: 0.4 nA. Spec < 1 µA met by ~1000×.
- Sensing (vcon low), DC: 4.8–15 µA (3.0 V: 4.8–7.7 µA; 3.3 V: 6.9–10.8 µA; 3.6 V: 10–15 µA),
  MN2 current ≈ 5–9 µA plus INV1's partial conduction. Near the trip INV1 crowbar raises it to 20–35 µA.
  Strobed, the charge per sense is tiny (µA × strobe width).

## Sizes and reasons

- D1 pfet 1/4, body at vcc: one diode suffices (body effect raises its drop to ≈2.4 V); body at vcc shares
  the n-well with the other pfets (area) and changed the trip by < 0.01 V versus a separate well.
- MN2 0.42/10: sets I ≈ 5–9 µA; longer (L=20) lowers current but puts D1 near threshold and the trip drops to ≈2.7 V.
- IP1 0.5/4 (same L as D1: IP1 mirrors D1, which cancels |Vtp| corners), IN1 2/1: sets V_N2,trip ≈ 1.0 V
  and the trip centre; IN1 W is the fine trim (wider → lower trip).
- MP1 1/0.5: ≈ 50–70 mV drop only.
- Latch and buffers minimum 0.42/0.5 (feedback TG L=1 weak); vcon delayed through two inverters to MP1
  so the latch closes before the sense path opens.
