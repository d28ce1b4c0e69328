# input_driver: benches' input chains (no bench of its own; sizing table: make -C ../.. input-driver)
include ../block.mk
