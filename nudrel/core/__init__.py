"""Bottom layer: paths, PDK and tool locator, the results table with its provenance, the spec reader."""
