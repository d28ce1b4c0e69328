# slice: physical sign-off steps (gds drc lvs pex pex-rc png bbox signoff).
# layout.tcl regenerates the sub-block layouts (bitcell precharge colmux write_driver detector)
# into build/mag itself, so `make gds` here never assembles stale cells.
include ../block.mk
