# Nudrel top-level flow.  Every step names what it does; outputs go to build/.
SHELL := /bin/bash
PY_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PY      := $(VENV)/bin/python
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NUDREL  := $(PY) -m nudrel.cli
# generated output: build/, or NUDREL_BUILD (relative to here) as nudrel/core/tools.py reads it
BUILD   := $(or $(NUDREL_BUILD),build)
# make sim SCHEDULER=tcp://host:8786: the ngspice jobs on a Dask scheduler (the workers share the
# repository, build/ and the PDK at the same paths); unset: local processes
SCHEDULER ?=
ifneq ($(SCHEDULER),)
export NUDREL_SCHEDULER := $(SCHEDULER)
endif
# make sim FORCE=1 (also signoff): rerun benches whose tables' records match every input
FORCE ?=
ifneq ($(FORCE),)
export NUDREL_FORCE := 1
endif

.PHONY: help venv references schematics explore-detector explore-trip-drift explore-writepath explore-postlayout explore-rc explore-wl-strap explore-speed-window netlist devices params model-doc hand-analysis decision-report sim sim-short check \
        datasheet verilog test signoff decks clean pdk check-short bench gds drc lvs pex pex-rc png pitch rc-check \
        sim-pex check-pex faults pattern waves compare params-pex conventional release not-yet-met bench-readme \
        cace dask-timing tile input-driver elements

help:
	@echo "make signoff    -- the main job: everything that exists, held against spec/spec.csv"
	@echo "make test       -- the test suite (what CI runs), built in its own folder, never in build/"
	@echo "make schematics -- every .sch/.sym and README sizes table from blocks/design.toml"
	@echo "make netlist    -- xschem netlists of every block into build/netlist/"
	@echo "make elements   -- every block netlist: kit devices and our subcircuits only, no ideal element"
	@echo "make decks      -- every generated bench deck (Monte Carlo, wordline row) from nudrel/sim"
	@echo "make -C blocks/<block> sim summary -- one block's benches and its results summary"
	@echo "make devices    -- characterise the g5v0d10v5 devices at 15 corner/temp points"
	@echo "make params     -- derive the behavioural model's parameters (build/model/params.json)"
	@echo "make sim        -- every bench over 45 PVT points and Monte Carlo (SCHEDULER=tcp://host:8786: on Dask)"
	@echo "make sim-short  -- short form: tt + two extreme PVT points + short Monte Carlo"
	@echo "make gds drc lvs pex -- physical steps of every block with a layout (blocks/*/layout.tcl)"
	@echo "make pex [PEX=c] -- extraction of every laid-out block and the extracted view of every bench DUT (R+C; PEX=c: C-only)"
	@echo "make rc-check   -- R+C extraction against C-only (C per net), sheet R (bitline) and Elmore"
	@echo "make sim-pex    -- extracted view of every bench DUT, then every bench on it (view pex: R+C; PEX=c: C-only)"
	@echo "make check-pex  -- every spec row held against the extracted view's results"
	@echo "make pitch      -- detector and driver widths against two bitcells (GDS bounding boxes)"
	@echo "make tile       -- slices tiled at the pitch (mirrored, side by side; 2 and 16): DRC + LVS"
	@echo "make check      -- every spec row: worst case, limit, original requirement's figure, margin, PASS/FAIL"
	@echo "make release    -- signoff; refused while spec/not_yet_met.csv holds a row"
	@echo "make not-yet-met -- the figures not met yet (spec/not_yet_met.csv)"
	@echo "make bench      -- every bench's cost: processes, CPU per process, totals, wall on our cores"
	@echo "make bench-readme -- the README's cost section from make bench's table (docs/bench.csv)"
	@echo "make faults     -- planted faults in scratch copies (build/faults/): each check must catch its own"
	@echo "make pattern    -- write/read patterns on the 8x8 array (ngspice) against the Verilog"
	@echo "make compare    -- behavioural model against the extracted slice, 3.0-3.6 V, 3 PVT points"
	@echo "make conventional -- conventional drivers of several sizes against the split driver"
	@echo "make cace       -- CACE datasheets (cace/*.yaml) at their points, held against the runner"
	@echo "make verilog    -- behavioural Verilog slice test in Icarus"
	@echo "make hand-analysis -- regenerate docs/hand-analysis.md from the results"
	@echo "make decision-report -- regenerate docs/decision.md: the detector's rows on both views from the results"
	@echo "make input-driver -- the input drivers' loads, chain sizes and hand delays (blocks/input_driver)"
	@echo "make references -- copy ../shared/references into docs/references"

# the venv is made on demand from the pinned requirements
$(VENV)/.done: requirements.txt
	$(PY_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(VENV)/.done

pdk:
	@test -n "$(PDK_ROOT)" || { echo "ERROR: PDK_ROOT is not set (the folder holding sky130A)"; exit 2; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "ERROR: $(PDK_ROOT)/sky130A not found"; exit 2; }

# the reference documents under their readable names, with their INDEX.md: docs/references/ is
# made exactly ../shared/references/ (tests/test_hygiene.py compares them file for file)
REFS := ../shared/references
references:
	@test -d $(REFS) || { echo "ERROR: $(REFS) not found (the shared documents beside the clone)"; exit 2; }
	rm -rf docs/references
	mkdir -p docs/references
	cp $(REFS)/* docs/references/
	chmod 644 docs/references/*

netlist: venv pdk
	$(NUDREL) netlist

# every block netlist (schematic, LVS and every extracted view present in build/) holds kit
# devices and our subcircuits only: no ideal element (nudrel/netlist/elements.py)
elements: venv pdk netlist
	$(NUDREL) elements

# every .sch/.sym and each block README's sizes table from blocks/design.toml
schematics: venv
	$(NUDREL) schematics

# design-space explorations (explore/); their tables are quoted in docs/ha_*.md
explore-detector: pex
	$(PY) -m explore.detector
explore-trip-drift: venv pdk netlist
	$(PY) -m explore.trip_drift $(if $(wildcard build/pex/detector_pex_rc.spice),schematic pex,schematic)
explore-writepath: venv pdk
	$(PY) -m explore.writepath
explore-postlayout: venv pdk
	$(PY) -m explore.postlayout
explore-rc: venv pdk netlist
	$(PY) -m explore.rc_runtime
# the speed rule's V* on the extracted slice, devices widened or narrowed in its netlist (docs/ha_detector.md)
explore-speed-window: pex
	$(PY) -m explore.speed_window
# the wordline row's strap interval (blocks/wl_row/README.md); needs the row's C-only extraction
explore-wl-strap: venv pdk netlist
	$(PHYS) gds wl_row
	$(PHYS) pex wl_row
	$(PY) -m explore.wl_strap

devices: venv pdk
	$(NUDREL) sim --bench device

# the model's parameters; runs the device and C_bl benches first on a clean clone
params: venv netlist
	$(NUDREL) params

# the generated bench decks (nudrel/sim/mc_decks.py, wl_write_deck.py; tests hold them current)
decks: venv pdk netlist
	$(NUDREL) decks

# conventional drivers of several sizes against the split driver (energy vs worst-case speed)
conventional: venv netlist
	$(NUDREL) conventional

sim: venv netlist
	$(NUDREL) sim --full

sim-short: venv netlist
	$(NUDREL) sim --short

check: venv
	$(NUDREL) params
	$(NUDREL) check

check-short: venv
	$(NUDREL) check --short

# every bench's cost: one process of each bench timed on the schematic and the extracted view
# (R+C unless PEX=c), times the processes the sign-off starts (build/bench/bench.csv); make
# bench-readme makes that table the committed record (docs/bench.csv) the README quotes
bench: pex
	$(NUDREL) bench

bench-readme: venv
	$(NUDREL) bench-readme

# write_margin_mc's 200 samples: local processes against a Dask LocalCluster (README)
dask-timing: venv netlist
	NUDREL_JOBS=$${NUDREL_JOBS:-4} $(NUDREL) dask-timing --bench write_margin_mc

datasheet: venv
	$(NUDREL) datasheet

# physical steps over every block that has a layout script; one verdict line per block
LAYOUT_BLOCKS := $(patsubst blocks/%/layout.tcl,%,$(wildcard blocks/*/layout.tcl))
PHYS := $(PY) -m nudrel.physical
gds: venv pdk netlist
	$(PHYS) gds $(LAYOUT_BLOCKS)
# each step on GDS built from the current layout scripts (a stale GDS is refused, never used)
drc lvs pex-rc png: gds
	$(PHYS) $@ $(LAYOUT_BLOCKS)

# extraction: PEX=rc (default: the view make signoff holds every row on) R+C, PEX=c C-only (the
# cross-check, and make test's short forms: a third of the run time).  Every laid-out block's extraction, then
# the extracted view of every bench DUT (build/pex/<dut>_pex.spice, first line says which)
PEX ?= rc
PEX_FLAG = $(if $(filter rc,$(PEX)),--rc,$(if $(filter c,$(PEX)),,$(error PEX must be c or rc, not $(PEX))))
pex: gds
	$(PHYS) $(if $(PEX_FLAG),pex-rc,pex) $(LAYOUT_BLOCKS)
	$(NUDREL) pex $(PEX_FLAG)

# the R+C extraction held against the C-only one, the kit's sheet resistance and an Elmore
# estimate (nudrel/physical/rc_check.py; its own extractions in build/rc_check)
rc-check: venv pdk netlist
	$(NUDREL) rc-check

# the same benches on the extracted view (laid-out blocks extracted, the rest schematic);
# PEX=c for the C-only view
sim-pex: gds
	$(NUDREL) pex $(PEX_FLAG) && $(NUDREL) sim --full --view pex

check-pex: venv
	$(NUDREL) check --view pex

pitch: venv
	$(PHYS) gds bitcell write_driver detector
	$(PHYS) pitch waves

# tiles of the slice as a word places them: N = 2 and 16 copies at the 4.22 um pitch, mirrored
# about each shared edge and side by side; KLayout + Magic DRC and LVS of each tile (nudrel/physical/tile.py)
tile: venv pdk netlist
	$(PHYS) gds slice
	$(NUDREL) tile --n 2 16

# planted faults: a copy of a layout, netlist or params file is broken under build/faults/<name>/
# and the check that should catch it must fail (one line per fault; exit 1 on any miss)
faults: venv netlist
	$(NUDREL) faults

model-doc: venv
	$(NUDREL) model-doc

hand-analysis: venv
	$(NUDREL) hand-analysis $(if $(SECTION),--section $(SECTION))
# the detector's rows on both views (the decision, the speed rule over the range) from the
# results check accepts: docs/decision.md
decision-report: venv
	$(NUDREL) decision-report

# the input drivers (blocks/input_driver): each slice input's load (gate C + the slice
# extraction's wire C), the FO4 chain for it, its hand delay, the FO4 calibration; README table
input-driver: venv pdk netlist
	$(NUDREL) input-driver

waves: venv netlist
	$(NUDREL) waves

pattern: venv netlist params
	$(NUDREL) pattern

# the model, its parameters refreshed from the extraction, against the extracted slice
# over 3.0-3.6 V (0.1 V) at tt/27, ss/70, ff/0 C; tolerance = spec rows model_err_*
compare: gds
	$(NUDREL) compare $(PEX_FLAG)

# CACE 2.13 on cace/detector.yaml and cace/slice.yaml (generated from spec/spec.csv): trim codes,
# CACE's command line at the datasheets' points, our runner at the same points, both side by side
# (build/cace/compare.csv), then CACE's DRC and LVS on the GDS (cace/README.md)
cace: venv pdk netlist
	$(NUDREL) cace --physical

# regenerate cace/*.yaml from spec/spec.csv and the blocks' symbols
cace-datasheets: venv
	$(NUDREL) cace-datasheets

params-pex: venv
	$(NUDREL) params-pex

verilog: venv params
	$(NUDREL) vtiming
	bash verilog/run.sh $(BUILD)/verilog

# the tests build what they need (netlists, GDS) in a folder of their own, never in build/
# (tests/conftest.py)
test: venv pdk
	$(PY) -m pytest -q tests

signoff: venv pdk
	$(NUDREL) signoff

# a release is a signoff with nothing left on spec/not_yet_met.csv
release: venv pdk
	$(NUDREL) release

not-yet-met: venv
	$(NUDREL) not-yet-met

clean:
	rm -rf build
	@if [ -n "$$NUDREL_BUILD" ] && [ -d "$$NUDREL_BUILD" ]; then echo "rm -rf $$NUDREL_BUILD"; rm -rf "$$NUDREL_BUILD"; fi
