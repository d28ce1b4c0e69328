# The short forms' tables before the run-time levers

What the flow printed at the short points (`nudrel/sim/runner.py` SHORT, each bench's short
points in `nudrel/sim/benches.py`) before the run-time levers: the model library cut to the
two g5v0d10v5 FETs, KLU in every deck, the DC cells of half_select and read_disturb in their
own circuit, the Monte Carlo decks saving only what they read, the failed-write lines.

Made at commit 5d5ce61 (2026-12-17) in a clean worktree by

    NUDREL_JOBS=4 python -m nudrel.cli netlist
    NUDREL_JOBS=4 python -m nudrel.cli sim --short              # schematic_*.csv
    NUDREL_JOBS=4 python -m nudrel.cli pex                      # C-only extracted view
    NUDREL_JOBS=4 python -m nudrel.cli sim --short --view pex   # pex_*.csv

and copied here unchanged (build/results_short/*.csv).  tests/test_sim_short.py holds every
value of the short forms `make test` runs against these, to the last printed digit.  A change
of design or of a bench's definition changes figures on purpose: it replaces these tables by
the new run's, naming that run here.
