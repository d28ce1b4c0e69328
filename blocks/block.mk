# Shared physical sign-off rules for one block; a block's Makefile sets nothing and includes this.
#   make -C blocks/<block> gds drc lvs pex pex-rc png bbox signoff
# Each step prints one verdict line and exits non-zero on any error (nudrel/physical.py).
BLOCK  ?= $(notdir $(patsubst %/,%,$(CURDIR)))
ROOT   := $(abspath $(CURDIR)/../..)
PY     ?= $(ROOT)/.venv/bin/python
PHYS    = cd $(ROOT) && $(PY) -m nudrel.physical

.PHONY: gds drc lvs pex pex-rc png bbox signoff
gds:
	$(PHYS) gds $(BLOCK)
drc: gds
	$(PHYS) drc $(BLOCK)
lvs: gds
	$(PHYS) lvs $(BLOCK)
pex: gds
	$(PHYS) pex $(BLOCK)
pex-rc: gds
	$(PHYS) pex-rc $(BLOCK)
png: gds
	$(PHYS) png $(BLOCK)
bbox: gds
	$(PHYS) bbox $(BLOCK)
# everything in one go (gds once)
signoff:
	$(PHYS) all $(BLOCK)
