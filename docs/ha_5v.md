# Hand analysis: the 5 V option's first check (its first item: device limits)

Hand-written; no figure here comes from a bench yet. The 5 V option (4.5–5.5 V, the mission's later
release) is not built: this page holds the check that decides whether it can be built on the
same devices at all, and the choice it leaves to the team.

## The kit's limits for the g5v0d10v5 devices

The kit's device pages (skywater-pdk `docs/rules/device-details/nfet_g5v0d10v5` and
`pfet_g5v0d10v5`, "operating voltages where SPICE models are valid"):

| device | V_DS | V_GS | V_BS |
|---|---|---|---|
| nfet_g5v0d10v5 | 0 to 11.0 V | 0 to 5.5 V | 0 to −5.5 V |
| pfet_g5v0d10v5 | 0 to −11.0 V | 0 to −5.5 V | 0 to +5.5 V |

The "d10" drain (LDD, 10.5 V) is not what binds: in this write path every device sits between
vcc and vss, so the drain-source voltage is at most Vcc in magnitude, half the drain limit at 5.5 V.

## Which limit binds

Every gate in the write path swings rail to rail (driver, predrivers, clocked inverter, input
chains, bitcell, detector inverter and latch), so the gate-source voltage reaches Vcc in magnitude, and the bodies are
tied to the rails, so the body-source voltage reaches Vcc less a threshold on every stacked device (the clocked half's series
devices, the access devices, the detector's diode stack).

| supply | largest V_GS magnitude | gate headroom to 5.5 V | largest V_DS magnitude | drain headroom to 11 V |
|---|---|---|---|---|
| 4.5 V | 4.5 V | 1.0 V | 4.5 V | 6.5 V |
| 5.0 V | 5.0 V | 0.5 V | 5.0 V | 6.0 V |
| 5.5 V | 5.5 V | **0 V** | 5.5 V | 5.5 V |
| 5.5 V + 10 % overshoot | 6.05 V | **−0.55 V** | 6.05 V | 4.95 V |

The gate (and body) limit binds: the mission's 5.5 V top is exactly the models' V_GS ceiling,
so any supply overshoot, ground bounce or bootstrapped node (a bitline or storage node pushed
above vcc by coupling) puts the gate oxide outside the range the models are valid for. At
3.3 V ± 10 % the same devices have 1.9 V of gate headroom.

## What that leaves the team to choose

1. **Range 4.5–5.5 V on these devices with the supply held to 5.5 V** (no overshoot
   allowed): the spec must state the supply's overshoot limit as 0 V above 5.5 V, and every
   bench must show no internal node above vcc (a row: the largest gate-source magnitude over all devices ≤ 5.5 V
   through every transient, corners × temperatures). It keeps one device family and the
   pitch; it carries no margin for a real supply.
2. **Cap the option at 5.0 V ± 10 %** minus the overshoot the team wants to allow (e.g.
   4.5–5.25 V with 0.25 V overshoot), or keep 4.5–5.5 V and derate: both change the mission's
   figure and need its owner.

A device family with a higher gate limit is not in the mission (g5v0d10v5 only). Bae, Ryu and Cho's
section II.3, Tables 4 and 5 (5 V: 23.99 % power, 25.85 % PDP saved at 3.77 ns) are on a different
process and say nothing about this limit.

Nothing of the 5 V option's later items (5 V detector with one more diode, its rows, benches,
layout, faults) is built.
