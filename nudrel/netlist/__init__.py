"""Netlists: xschem netlisting, reading SPICE (values, subcircuits, wiring C), node maps of extracted views, the driver's structure."""
