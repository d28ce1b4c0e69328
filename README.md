# Nudrel — an open SRAM write path on SKY130 thick-oxide devices

Nudrel is one SRAM column-slice write path built on SKY130's 5 V-rated devices
(`sky130_fd_pr__pfet_g5v0d10v5` / `nfet_g5v0d10v5`) run at 3.3 V ± 10 %. It follows
Bae, Ryu and Cho's supply-detector scheme (docs/references/): the write driver is split
into two equal halves; the second half is a clocked inverter enabled by a VCON-strobed
supply detector. Above the detector's reference only half the driver drives, which saves
write energy at high supply; the rule the design lives by is that the half-drive write is
never slower than the full-drive write at Vmin, at every supply where the detector can choose
half drive.  The detector's pull-down is a poly resistor (temperature-flat by design) trimmed
per die by six static pins trim0..trim5 at test, and it is strobed once per access
(blocks/detector/README.md).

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
| `make check` / `make check-short` | holds every figure against `spec/spec.csv`, brief's figure beside each limit; exit 1 on any FAIL or missing row, on a results table it refuses (named, with the reason) or on a spec that differs from its record; prints `spec/not_yet_met.csv` after the table |
| `make release` | the sign-off, refused while `spec/not_yet_met.csv` holds a row |
| `make conventional` | conventional drivers of several widths against the split driver: energy at 3.6 V against worst-case write time (datasheet plot and table) |
| `make not-yet-met` | prints the figures not met yet (CI prints them on every run) |
| `make gds drc lvs pex` | physical steps of every laid-out block (`blocks/*/layout.tcl`); one verdict line per block; `make -C blocks/<block> drc` for one |
| `make pitch` | detector and driver widths against two bitcell widths, from the GDS |
| `make sim-pex` / `make check-pex` | the same benches on the extracted view, held against the same rows (`PEX=rc`: the R+C view) |
| `make pex PEX=rc` | R+C extraction of every laid-out block and the R+C view of every bench DUT (first line of each view says `R+C`; default `PEX=c` is C-only, what sign-off uses) |
| `make rc-check` | the R+C extraction held against the C-only one (total C of every net, 3 %), the kit's metal-2 sheet resistance (slice bitline R, 10 %) and an Elmore estimate (bitline delay, 15 %); blocks/slice/README.md |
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
    spec/spec_record.csv   the frozen record of every row (see below)
    spec/not_yet_met.csv   figures not met yet: id, figure, now, why, plan
    verilog/           behavioural Verilog of the slice and its Icarus testbench
    docs/              hand analysis, model, datasheet, references
    tests/             pytest; tests/cases = inputs we write, tests/fixtures = taken from elsewhere
    build/             every generated output (ignored by git)

## Specification rows, the record, and what is not met yet

`spec/spec.csv` is held against `spec/spec_record.csv` (check and the test suite): every row
id with its origin (brief or project), brief figures, limits and reason.  **Adding a row
means adding it to both files; changing a limit or a reason means changing the record too**,
so the change shows in review.  `stated_min`/`stated_max` hold the limit as the row's reason
states it (an expression of numbers written in the reason and `min`/`max`, e.g.
`min + 0.60 + 0.04 + 0.06`); a limit that differs from it fails.  A row the design does not
meet yet goes on `spec/not_yet_met.csv` (shown NOT YET MET instead of failing; once met it
must come off the list); nothing else is waived.

Every results table (`build/results*/<view>_<bench>.csv`) has a `.prov.json` beside it: the
SHA-256 of its deck, DUT netlists and model sections, and the runner's point list.  check
refuses, by name, a table whose inputs changed, that was edited, that lacks a point, whose
bench failed in its last run, or that was run over other points than `nudrel/benches.py`
lists; a Monte Carlo row must come from `*_mm` sections with spread.  A GDS records its
layout scripts: DRC, LVS, extraction and pitch refuse a GDS older than its script.

