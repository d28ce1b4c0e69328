# array8 — 8 rows x 8 columns of bitcells with the write and read path (pattern-test array)

4 column pairs; each pair = 2 columns x 8 bitcells, precharge/EQ per column, a 2:1 nfet
column mux onto its data lines dl/dlb, a data-line precharge, the split write driver and
the sense amplifier (blocks/sense).  One supply detector (blocks/detector) is shared: its
latched `detout` drives every driver's `full` input.  An access (row, col) reads or writes
one 4-bit word, bit p in array column j = 2p + col.

Pins (symbol and .subckt order):
`vcc vss pcb vcon we se sel0 sel1 wl0 … wl7 din0 … din3 dout0 … dout3 detout`

| pin | dir | function |
|---|---|---|
| vcc, vss | inout | supply |
| pcb | in | precharge/EQ of bitlines and data lines, active low |
| vcon | in | detector strobe (LOW = sense, HIGH = decision latched) |
| we | in | write enable (all four drivers) |
| se | in | sense enable (all four sense amplifiers), active high |
| sel0, sel1 | in | 2:1 column select (one at a time) |
| wl0 … wl7 | in | wordlines, shared by all 8 columns |
| din0 … din3 | in | write data of pairs 0 … 3 |
| dout0 … dout3 | out | read data of pairs 0 … 3 (valid while se is high) |
| detout | out | detector decision (HIGH = full drive) |

| instances | block |
|---|---|
| xc{j}_{r} (j = 0…7, r = 0…7) | bitcell, on bl{j}/blb{j}, wordline wl{r} |
| xpre{j} | precharge of column j |
| xmux{p}, xdpre{p}, xdrv{p}, xsa{p} (p = 0…3) | colmux, data-line precharge, write_driver, sense |
| xdet | detector |

Hierarchical cell nodes in a bench with the array as `xa`: `xa.xc{j}_{r}.q` / `.qb`.
Each bitline carries 8 cells (not 128): no wire C, so this is a logic/pattern vehicle, not a
timing one.

Files
* `gen_sch.py` — writes blocks/sense and blocks/array8 .sch/.sym (reuses the writer of
  blocks/slice/gen_sch.py; sub-block pin order read from their .sym).  Rerun, then `make netlist`.
* The pattern test that drives it is `nudrel/pattern.py` (`make pattern`): checkerboard,
  inverse checkerboard, march (w0, r, w1, r) at 3.0 V (full drive) and 3.6 V (half drive)
  at tt/27 °C and ss/70 °C, compared cell by cell with the written data and read by read with
  the behavioural Verilog (verilog/array8.v, verilog/tb_pattern.v).  Map: docs/plots/pattern_map.png.
