# precharge — bitline precharge and equaliser

Pins: `bl blb pcb vcc` — `pcb` active low (precharge while pcb = 0).

| device | role | W (µm) | L (µm) |
|---|---|---|---|
| MP1, MP2 | pfet_g5v0d10v5 precharge bl / blb to vcc | 2.0 | 0.5 |
| MEQ | pfet_g5v0d10v5 equaliser bl–blb | 1.0 | 0.5 |

Bodies at vcc. Also used on the data lines dl/dlb in the slice (`xdpre`).
Bench `tb_precharge.spice` (`* dut: precharge bitcell`, 128 bitcells as the bitline load):
`t_restore_bl`, `t_restore_blb` (both lines from 0 V: the equaliser sees no voltage and each
pfet restores its own line; pcb 50 % fall to 99 % of vcc) and `t_eq` (bl 0 V, blb vcc, the state
a write leaves: |bl - blb| < 1 % of vcc).  Limits from tb_energy's cycle (pcb on 7.8 ns):
spec rows and hand-analysis section 9.  One gate (pcb) drives all three devices, so the
equaliser cannot be timed with the precharge pfets off; that needs a separate equaliser gate.
