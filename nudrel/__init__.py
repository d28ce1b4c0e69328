"""Nudrel: an open SRAM write path on SKY130 thick-oxide devices.

Layers (nothing imports upward):
  results, spec, tools          -- tidy results table, spec reader, PDK/tool locator
  runner, model, params         -- ngspice PVT/MC runner, behavioural model and its parameters
  check, datasheet, compare     -- hold figures against the spec, report
  cli                           -- what the Makefile calls
"""
