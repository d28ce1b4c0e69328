"""Nudrel: an open SRAM write path on SKY130 thick-oxide devices.

Subpackages by concern, lowest first; a module imports only from its own subpackage and from
those above it in this list (tests/test_layers.py holds it):
  core      paths, PDK and tool locator, the results table and its provenance, the spec reader
  netlist   xschem netlisting, SPICE reading, node maps of extracted views, driver structure
  physical  GDS, DRC, LVS, extraction, bounding boxes, pitch
  sim       bench list and points, ngspice runner, corner libraries, trim codes, extracted views
  model     equation (1-1), the write path's delay and energy, parameters, Verilog timing
  verify    spec check, derived figures, model against simulation, pattern test, planted faults
  report    datasheet, hand analysis, Monte Carlo yield, waveforms and plots
  cli       the one command line the Makefile calls
"""
import os as _os

from .core.tools import BUILD as _BUILD

# matplotlib keeps its cache and config in the build folder, not in HOME (the flow passes with an
# empty HOME); set here, before any module imports matplotlib; a caller's own (the test
# session's) is kept
_os.environ.setdefault("MPLCONFIGDIR", str(_BUILD / "mplconfig"))
