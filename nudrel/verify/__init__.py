"""Verification: spec check, derived figures, model against simulation, pattern test, planted faults."""
