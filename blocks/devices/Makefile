# devices: benches (sim sim-short summary) and physical steps (gds drc lvs pex pex-rc png bbox signoff)
include ../block.mk

# the device figures' markdown tables for docs/ha_devices.md, from the device bench's results
# (make devices), on stdout: make -s -C blocks/devices tables > tables.md
.PHONY: tables
tables:
	@$(MAKE) -s -C $(ROOT) --no-print-directory venv
	@$(NUDREL) device-tables
