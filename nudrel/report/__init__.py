"""Reports: datasheet, hand analysis, Monte Carlo yield, waveforms and plots."""
