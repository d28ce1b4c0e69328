# wl_row: benches (sim sim-short summary) and physical steps (gds drc lvs pex pex-rc png bbox signoff)
include ../block.mk
