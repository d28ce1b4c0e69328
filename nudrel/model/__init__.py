"""Behavioural model: equation (1-1) and the write path's delay and energy, its parameters, timing for the Verilog."""
