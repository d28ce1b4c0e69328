"""Simulation: the bench list and its PVT points, the ngspice runner, corner libraries, trim codes, extracted bench views."""
