"""Pinned Monte Carlo: every Monte Carlo bench's seed, processes, instances and samples at every
point, full and short form, are those of the committed table tests/cases/mc_pinned.csv.  A moved
seed or count fails here until the table is changed on purpose (a rerun with another seed gives
a table that check accepts: only this holds the seed).  The original requirement's 40-run Monte
Carlo of mc_half_at_3v0 is held too."""
import csv
import subprocess
import sys

from planted import planted
from nudrel.sim import benches, mc_plan
from nudrel.core.tools import REPO

PINNED = REPO / "tests" / "cases" / "mc_pinned.csv"
KEY = ("bench", "form", "corner", "temp", "vcc")


def _pinned():
    with open(PINNED, newline="") as fh:
        rows = list(csv.DictReader(fh))
    assert rows and list(rows[0]) == mc_plan.COLUMNS, f"{PINNED.name}: header must be {mc_plan.COLUMNS}"
    return rows


def differences(have, want):
    """Lines naming each bench/point whose plan differs from the pinned table."""
    h = {tuple(r[k] for k in KEY): r for r in have}
    w = {tuple(r[k] for k in KEY): r for r in want}
    out = [f"{' '.join(k)}: not in {PINNED.name}" for k in h if k not in w]
    out += [f"{' '.join(k)}: pinned in {PINNED.name} but no longer run" for k in w if k not in h]
    for k in [k for k in h if k in w]:
        out += [f"{' '.join(k)}: {c} {h[k][c]}, pinned {w[k][c]}" for c in mc_plan.COLUMNS
                if h[k][c] != w[k][c]]
    return out


def test_every_monte_carlo_bench_is_pinned():
    assert differences(mc_plan.rows(), _pinned()) == []


def test_every_mc_bench_has_a_plan():
    names = {r["bench"] for r in mc_plan.rows()}
    assert names == {b.name for b in benches.BENCHES if b.sweep == "mc"} and names


def test_requirement_40_runs_at_every_point_of_mc_half_at_3v0():
    """The original requirement asks for a 40-run fixed-seed Monte Carlo (spec/requirement.csv,
    mc_half_at_3v0): every full-form point of the detector's Monte Carlo holds 40 or more."""
    full = [r for r in mc_plan.rows() if r["bench"] == "detector_mc" and r["form"] == "full"]
    assert full and all(int(r["samples"]) >= 40 for r in full), full


def test_differences_name_seed_and_count():
    base = [dict(r) for r in _pinned()]
    moved = [dict(r) for r in base]
    moved[0]["seed"], moved[-1]["processes"] = "1001", "3"
    d = differences(moved, base)
    assert len(d) == 2 and "seed 1001, pinned 1000" in d[0] and "processes 3, pinned" in d[1]
    assert differences(base[1:], base) == [f"{' '.join(base[0][k] for k in KEY)}: pinned in "
                                           f"{PINNED.name} but no longer run"]


def test_planted_seed_change_fails_this_test(tmp_path):
    """The sign-off engineer's defect (read_snm_mc 5000 -> 5518), as a patch on a scratch copy:
    this very test, run in the copy, fails naming the bench and both seeds."""
    tree = planted("mc_seed_changed.patch", tmp_path)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "tests/test_mc_pinned.py::test_every_monte_carlo_bench_is_pinned"],
                       cwd=tree, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "read_snm_mc full sf_mm 70 3.6: seed 5518, pinned 5000" in p.stdout, p.stdout


def test_datasheet_quotes_every_pinned_full_run_seed():
    from nudrel.report import datasheet
    text = "\n".join(datasheet.mc_plan_section())
    for r in _pinned():
        if r["form"] == "full":
            assert (f"| {r['bench']} | {r['deck']} | {r['corner']} | {r['temp']} | {r['vcc']} | "
                    f"{r['seed']} | {r['processes']} |") in text, r
