# Nudrel — an open SRAM write path on SKY130 thick-oxide devices

Nudrel is one SRAM column-slice write path built on SKY130's 5 V-rated devices
(`sky130_fd_pr__pfet_g5v0d10v5` / `nfet_g5v0d10v5`) run at 3.3 V ± 10 %. It follows
Bae, Ryu and Cho's supply-detector scheme (docs/references/): the write driver is split
into two equal halves; the second half is a clocked inverter enabled by a VCON-strobed
supply detector. Above the detector's reference only half the driver drives, which saves
write energy at high supply; the rule the design lives by is that the half-drive write at
Vmax is never slower than the full-drive write at Vmin.

Two views are kept in agreement: the transistor view (xschem schematics, ngspice benches over
tt/ss/ff/sf/fs × 0/27/70 °C × 3.0/3.3/3.6 V and fixed-seed Monte Carlo, and — later — Magic
layout, DRC, LVS and extraction), and the behavioural view (a Python model of delay and energy
per write built on the paper's equation (1-1), and a behavioural Verilog slice).

## Two commands on a fresh machine (kind `chip`: EDA tools on PATH, PDK at `$PDK_ROOT`)

    make signoff     # the main job: sign-off of the slice (runs what exists, says what is not there yet)
    make test        # the test suite (CI runs this through .ci/run)

Both make their own Python environment (`.venv`, from the pinned `requirements.txt`:
numpy, pandas, pytest, matplotlib — the pinned versions are the ones PyPI serves here).
Nothing else needs setting up; `PDK_ROOT` must point at the folder holding `sky130A`.

## Other steps

| command | what it does |
|---|---|
| `make netlist` | xschem netlists of every block (simulation and LVS views) into `build/` |
| `make devices` | characterises both g5v0d10v5 devices at 15 corner/temperature points |
| `make sim` / `make sim-short` | every bench over 45 PVT points + Monte Carlo / the short form (`build/results_short/`) |
| `make params` | derives the behavioural model's parameters from simulation (`build/model/params.json`; records the SHA-256 of what it came from, so a stale set is refused) |
| `make check` / `make check-short` | holds every figure against `spec/spec.csv`, brief's figure beside each limit; exit 1 on any FAIL or missing row |
| `make gds drc lvs pex` | physical steps of every laid-out block (`blocks/*/layout.tcl`); one verdict line per block; `make -C blocks/<block> drc` for one |
| `make pitch` | detector and driver widths against two bitcell widths, from the GDS |
| `make sim-pex` / `make check-pex` | the same benches on the extracted view, held against the same rows |
| `make datasheet` | regenerates `docs/datasheet.md` and its plots (schematic and extracted side by side) |
| `make hand-analysis` | regenerates `docs/hand-analysis.md` from the results |
| `make bench` | times the full PVT run: wall time, ngspice processes, simulation/model-load ratio |
| `make compare` | extracts the slice, refreshes the model's parameters from the extraction (`build/model/params_pex.json`, with the SHA-256 of the extracted netlists) and holds the model against the extracted slice over 3.0–3.6 V in 0.1 V steps at tt/27, ss/70 and ff/0 °C, full and half drive; worst error per figure against spec rows model_err_delay/energy; plot docs/plots/compare_sweep.png |
| `make params-pex` | the model's parameters from the extracted view alone (after `make pex` and the pex tb_cbl run) |
| `make pattern` | checkerboard, inverse and march on an 8x8 array of our cells (ngspice, 3.0/3.6 V, tt and ss) against the behavioural Verilog, read by read |
| `make waves` | bitline and cell-node waveforms of the 3.0 V full-drive and 3.6 V half-drive writes (ss/70 °C) into docs/plots |
| `make faults` | plants each known fault in a scratch copy and shows the check that catches it |
| `make verilog` | behavioural Verilog slice in Icarus Verilog: PASS or FAIL |
| `make model-doc` | regenerates `docs/model.md` (equation (1-1) and the paper's worked example) |
| `make references` | copies `../shared/references/` into `docs/references/` |

## Layout of the repository

    blocks/<block>/    schematic (.sch), symbol (.sym), benches (tb_*.spice), README with pins
                       bitcell, precharge, colmux, write_driver, detector, column, slice; devices/ holds
                       the device-characterisation benches
    nudrel/            Python glue in layers: results, spec, tools at the bottom; runner, netlist,
                       physical, pex_view, model, params above; derived, compare, check, datasheet,
                       hand, faults above those; cli on top
    spec/spec.csv      the specification table (brief's figure beside every limit)
    verilog/           behavioural Verilog of the slice and its Icarus testbench
    docs/              hand analysis, model, datasheet, references
    tests/             pytest; tests/cases = inputs we write, tests/fixtures = taken from elsewhere
    build/             every generated output (ignored by git)
