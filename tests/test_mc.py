"""Monte Carlo at scale: array benches (N DUT instances per ngspice process) and yield math.

- runner: a deck with '* instances: N' writes 'figure vcc value k'; the row's run index is
  process run x N + k, and an instance without a value stops the run (tiny R decks, no models).
- tb_detector_mc_array.spice: the 50 instances draw independently (distinct trip points) and
  `.option seed` repeats the whole set (same seed twice: identical; another seed: different).
- yield_report: Clopper-Pearson and the zero-failure bound on hand-computable cases.
- a write that did not happen fails: the speed_mc deck writes a FAIL line per column and supply
  (a planted patch on the generator's deck); no deck relies on a 0/0 guard.
"""
import math
import os
import shutil

import pytest

import planted
from nudrel.sim import benches
from nudrel.sim import mc_decks
from nudrel.sim import runner
from nudrel.report import mc_yield
from nudrel.core.tools import BUILD, REPO

ARRAY_DECK = """* array test: instances 1 and 2 are dividers reading 1/2 and 2/3 of vcc; instance 0 writes 0
* figures: ratio
* instances: 3
R1a vin x1 1k
R1b x1 0 1k
R2a vin x2 1k
R2b x2 0 2k
Vin vin 0 1
.control
foreach vcc @VCCS@
  alter Vin dc = $vcc
  op
  foreach k 1 2
    let r = v(x$k) / $vcc
    echo "ratio $vcc $&r $k" >> @OUT@
  end
  echo "ratio $vcc 0 0" >> @OUT@
end
.endc
.end
"""


def test_instances_header_maps_runs(tmp_path):
    deck = tmp_path / "tb_array.spice"
    deck.write_text(ARRAY_DECK)
    assert runner.instances(deck) == 3
    df = runner.run_bench("t_array", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                          mc_runs=2, mc_seed=5, workdir=tmp_path / "sim", folder=tmp_path)
    assert sorted(df.run) == [0, 1, 2, 3, 4, 5]          # process run r, instance k -> 3r + k
    by_run = df.set_index("run").value
    assert by_run[1] == pytest.approx(0.5) and by_run[5] == pytest.approx(2 / 3)


def test_missing_instance_is_an_error(tmp_path):
    deck = tmp_path / "tb_array_short.spice"
    deck.write_text(ARRAY_DECK.replace('  echo "ratio $vcc 0 0" >> @OUT@\n', ""))
    with pytest.raises(runner.SimulationError, match="instances without a value"):
        runner.run_bench("t_array_short", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                         mc_runs=1, workdir=tmp_path / "sim", folder=tmp_path)


def test_plain_deck_keeps_three_tokens():
    assert runner.instances(runner.REPO / "tests/cases/tb_rc.spice") == 1


# --------------------------------------------------------------------------- yield math
def test_clopper_pearson_hand_cases():
    # x = n: lower = (alpha/2)^(1/n); x = 0: upper = 1 - (alpha/2)^(1/n)
    lo, hi = mc_yield.clopper_pearson(10, 10)
    assert hi == 1.0 and lo == pytest.approx(0.025 ** 0.1, abs=1e-9)
    lo, hi = mc_yield.clopper_pearson(0, 10)
    assert lo == 0.0 and hi == pytest.approx(1 - 0.025 ** 0.1, abs=1e-9)
    # 5 of 10: the textbook exact interval 0.1871-0.8129
    lo, hi = mc_yield.clopper_pearson(5, 10)
    assert lo == pytest.approx(0.18709, abs=1e-4) and hi == pytest.approx(0.81291, abs=1e-4)
    # 1 of 1: lower bound 0.025
    assert mc_yield.clopper_pearson(1, 1)[0] == pytest.approx(0.025, abs=1e-9)


def test_zero_failures_bound_is_rule_of_three():
    p = mc_yield.zero_fail_upper(200)
    assert p == pytest.approx(1 - 0.05 ** (1 / 200)) and p == pytest.approx(3 / 200, rel=0.01)
    y = mc_yield.yield_line(0, 200)
    assert y["yield"] == 1.0 and y["p_fail_max"] == p and "0 failures" in mc_yield.describe(y)
    y = mc_yield.yield_line(2, 200)
    assert y["p_fail_max"] is None and y["ci"][0] < 0.99 < y["ci"][1]


# ------------------------------------------------------- the detector array bench, for real
def test_generated_mc_decks_are_current():
    """The committed Monte Carlo decks are what nudrel/sim/mc_decks.py writes (edit it, then
    make decks)."""
    for rel, fn in mc_decks.DECKS.items():
        assert (REPO / rel).read_text() == fn(), f"{rel} is stale: run make decks"


def test_detector_array_seed_repeats_and_instances_independent(tmp_path):
    """The trimmed-die Monte Carlo deck (the generator's own text, 8 instances to keep it
    short): .option seed repeats the draws, instances draw independently, and every die is
    trimmed into the window below vtest."""
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    assert runner.netlist_path("detector", "schematic").is_file(), "run 'make netlist'"
    n = 8
    deck = tmp_path / "tb_detector_mc_small.spice"
    deck.write_text(mc_decks.detector_mc(N=n))
    assert runner.instances(deck) == n
    assert runner.instances(benches.get("detector_mc").path) == 50
    pt = [("tt", 27.0, 3.0)]
    base = BUILD / "sim" / "test" / "mc_seed"

    def trips(seed, tag):
        # view "test" would take the pex netlist: name the schematic one
        df = runner.run_bench("t_mc_seed", deck, pt, view="test", quiet=True, mc_runs=1,
                              mc_seed=seed, workdir=base / tag, folder=tmp_path, name=tag,
                              netlists={"detector": runner.netlist_path("detector", "schematic")})
        t = df[df.figure == "trip_strobed_mc"].sort_values("run")
        c = df[df.figure == "trim_code_mc"].sort_values("run")
        assert list(t.run) == list(range(n)) and list(c.run) == list(range(n))
        return list(t.value), list(c.value)

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as pool:
        (a, ca), (b2, cb), (c, cc) = pool.map(lambda s: trips(*s), [(77, "a"), (77, "b"), (78, "c")])
    assert a == b2 and ca == cb                      # .option seed repeats the whole set
    assert len(set(a)) >= n - 1                      # n instances, n different draws
    assert len(set(ca)) >= 2                         # mismatch moves the dies' trim codes
    assert sum(x != y for x, y in zip(a, c)) >= n - 1   # another seed, other draws
    # trimmed at 27 C on a settled decision to the last code still halving at vtest (3.43 V):
    # the static trip of every die lies within a step (<= 25 mV) below it, its strobed trip
    # above that by the settling (a few mV on the schematic)
    assert all(3.38 < x <= 3.46 for x in a + c), a + c


# ------------------------------------------------------------- a write that did not happen
def test_no_deck_guards_with_zero_over_zero():
    """ngspice 45's `let x = 0/0` leaves x as it was: a guard must write a FAIL line instead."""
    for rel, fn in mc_decks.DECKS.items():
        assert "0/0" not in fn(), f"{rel}: a 0/0 guard (a no-op in ngspice 45)"
    assert "echo \"FAIL $vcc write failed in column $k" in mc_decks.half_select_mc()


def test_speed_mc_failed_write_fails_the_point(tmp_path):
    """The generator's speed_mc deck (2 columns, to keep it short) with speed_mc_write_fails.patch
    applied (din held high: no cell flips) writes a FAIL line for each column and supply, and the
    runner fails the point naming them; the same deck unpatched gives every figure.  The patch
    applies to the committed 10-column deck as well (the lines it changes are the same)."""
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    column = runner.netlist_path("column", "schematic")
    assert column.is_file(), "run 'make netlist'"
    n, rel = 2, "blocks/column/tb_speed_mc.spice"
    committed = tmp_path / "committed"
    (committed / rel).parent.mkdir(parents=True)
    shutil.copy(REPO / rel, committed / rel)
    planted.apply("speed_mc_write_fails.patch", committed)

    decks = {}
    for tag in ("clean", "planted"):
        (tmp_path / tag / rel).parent.mkdir(parents=True)
        (tmp_path / tag / rel).write_text(mc_decks.speed_mc(N=n))
        decks[tag] = tmp_path / tag / rel
    planted.apply("speed_mc_write_fails.patch", tmp_path / "planted")
    b = benches.get("speed_mc")

    def run(tag):
        try:
            return runner.run_bench("t_speed_fail", decks[tag], [b.mc_points[0][:3]], view="test",
                                    quiet=True, mc_runs=1, mc_seed=b.mc_seed, name=tag,
                                    workdir=tmp_path / "sim" / tag, folder=tmp_path,
                                    netlists={"column": column})
        except runner.SimulationError as e:
            return e

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        clean, failed = pool.map(run, ["clean", "planted"])
    vccs = [3.0] + mc_decks.HALF_VCCS
    assert not isinstance(clean, Exception), clean
    assert len(clean) == n * len(vccs) and set(clean.run) == set(range(n))
    assert isinstance(failed, runner.SimulationError), "a write that did not happen passed"
    for k in range(n):
        for v in vccs:
            assert (f"write failed in column {k}: its cell did not flip (q not below qb at the end "
                    f"of the transient) at vcc={v}") in str(failed), str(failed)
