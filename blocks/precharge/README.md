# precharge — bitline precharge and equaliser

Pins: `bl blb pcb vcc` — `pcb` active low (precharge while pcb = 0).

| device | role | W (µm) | L (µm) |
|---|---|---|---|
| MP1, MP2 | pfet_g5v0d10v5 precharge bl / blb to vcc | 2.0 | 0.5 |
| MEQ | pfet_g5v0d10v5 equaliser bl–blb | 1.0 | 0.5 |

Bodies at vcc. Also used on the data lines dl/dlb in the slice (`xdpre`).
Restores a fully discharged 128-row bitline in < 2 ns (tb_energy restore window 5.7 ns).
