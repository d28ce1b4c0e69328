"""Reports: datasheet, hand analysis, device tables, Monte Carlo yield, waveforms and plots."""
