"""The short form of every bench, held against the specification: fails when a row fails."""
import subprocess
import sys

import pandas as pd

from nudrel import benches, physical, runner
from nudrel.tools import BUILD, REPO

SHORT = BUILD / "results_short"


def cli(*args):
    p = subprocess.run([sys.executable, "-m", "nudrel.cli", *args], cwd=REPO,
                       capture_output=True, text=True, timeout=3000)
    return p.returncode, p.stdout + p.stderr


def test_short_form_meets_every_spec_row():
    for f in SHORT.glob("*.csv"):
        f.unlink()
    rc, out = cli("netlist")
    assert rc == 0, out
    rc, out = cli("sim", "--short")
    assert rc == 0, out
    for block in ("bitcell", "write_driver", "detector"):
        physical.gds(block)
    physical.pitch(out=SHORT)
    rc, out = cli("check", "--short")
    print(out)
    assert rc == 0, "spec rows fail in the short form:\n" + out


def test_fixed_seed_monte_carlo_repeats(tmp_path):
    b = benches.get("detector_mc")
    pts = [("ff", 70.0, 3.0)]
    first = runner.run_bench("mc_a", b.path, pts, mc_runs=3, mc_seed=b.mc_seed, quiet=True,
                             folder=tmp_path)
    second = runner.run_bench("mc_b", b.path, pts, mc_runs=3, mc_seed=b.mc_seed, quiet=True,
                              folder=tmp_path)
    trips = lambda df: df[df.figure == "trip_v_mc"].sort_values("run").value.to_numpy()
    assert len(trips(first)) == 3
    assert (trips(first) == trips(second)).all(), "same seed, different draws"
    # and a different seed really draws differently (the seed is not ignored)
    other = runner.run_bench("mc_c", b.path, pts, mc_runs=3, mc_seed=b.mc_seed + 100,
                             quiet=True, folder=tmp_path)
    assert not (trips(first) == trips(other)).all()
    assert pd.Series(trips(first)).nunique() == 3, "runs of one seed series must differ"
