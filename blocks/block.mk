# Rules for one block; a block's Makefile sets nothing and includes this.
#   make -C blocks/<block> sim sim-short summary      benches of this folder through the one runner
#   make -C blocks/<block> gds drc lvs pex pex-rc png bbox signoff   physical steps (layout.tcl)
# Each step builds what it needs (the venv, the netlists) and exits non-zero on any error
# (nudrel/cli.py, nudrel/physical/layout.py).
BLOCK  ?= $(notdir $(patsubst %/,%,$(CURDIR)))
ROOT   := $(abspath $(CURDIR)/../..)
PY     ?= $(ROOT)/.venv/bin/python
PHYS    = cd $(ROOT) && $(PY) -m nudrel.physical
NUDREL  = cd $(ROOT) && $(PY) -m nudrel.cli
# SCHEDULER=tcp://host:8786: the benches' ngspice jobs on a Dask scheduler (README)
ifneq ($(SCHEDULER),)
export NUDREL_SCHEDULER := $(SCHEDULER)
endif

.PHONY: prereq sim sim-short summary gds drc lvs pex pex-rc png bbox signoff
prereq:
	$(MAKE) -C $(ROOT) --no-print-directory venv pdk netlist
# every bench deck in this folder over its full points (corners and Monte Carlo), then the summary
sim: prereq
	$(NUDREL) sim --full --block $(BLOCK)
	$(NUDREL) summary $(BLOCK)
sim-short: prereq
	$(NUDREL) sim --short --block $(BLOCK)
	$(NUDREL) summary --short $(BLOCK)
# min/typ/max and where, from the results table, into this README's results section
summary: prereq
	$(NUDREL) summary $(BLOCK)
gds: prereq
	$(PHYS) gds $(BLOCK)
# each step on the block's GDS, built first
drc lvs pex pex-rc png bbox: gds
	$(PHYS) $@ $(BLOCK)
# every physical step in one go (gds once)
signoff: prereq
	$(PHYS) all $(BLOCK)
