# colmux: physical sign-off steps (gds drc lvs pex pex-rc png bbox signoff)
include ../block.mk
