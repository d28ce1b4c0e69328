import math

import pytest

from nudrel.sim import runner
from nudrel.core.tools import REPO

CASES = REPO / "tests" / "cases"


def test_rc_delay_matches_ln2_tau():
    df = runner.run_bench("t_rc", CASES / "tb_rc.spice", [("tt", 27, 1.0), ("tt", 27, 2.0)],
                          view="test", quiet=True)
    assert len(df) == 2
    for v in df["value"]:
        assert v == pytest.approx(math.log(2) * 1e-9, rel=0.02)


def test_failed_measurement_names_deck_and_point():
    with pytest.raises(runner.SimulationError, match=r"tb_rc_nomeas.*tt_27C.*t50"):
        runner.run_bench("t_nomeas", CASES / "tb_rc_nomeas.spice", [("tt", 27, 1.0)],
                         view="test", quiet=True)


def test_ngspice_error_is_raised():
    with pytest.raises(runner.SimulationError, match="tb_rc_fail"):
        runner.run_bench("t_fail", CASES / "tb_rc_fail.spice", [("ss", 70, 3.0)],
                         view="test", quiet=True)


def _failline(tmp_path, vccs):
    return runner.run_bench("t_failline", CASES / "tb_rc_failline.spice",
                            [("tt", 27, v) for v in vccs], view="test", quiet=True,
                            folder=tmp_path / "results", workdir=tmp_path / "sim")


def test_fail_line_fails_the_point_naming_it(tmp_path):
    """A deck's 'FAIL <vcc> <what>' line fails the point, naming bench, deck, job, the deck's
    words and the supply; no table is left (its figure at 1 V, valid, is not kept either)."""
    df = _failline(tmp_path, [1.0])           # no FAIL line: the point passes
    assert list(df["figure"]) == ["t50"]
    assert df["value"].iloc[0] == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    with pytest.raises(runner.SimulationError) as e:
        _failline(tmp_path, [1.0, 2.0])
    msg = str(e.value)
    assert ("bench t_failline (tb_rc_failline.spice) at tt_27C: planted failure above 1.5 V "
            "at vcc=2") in msg, msg
    assert "ngspice" not in msg.split("[log:")[0], msg
    assert not (tmp_path / "results" / "test_t_failline.csv").exists()


def test_fail_line_is_named_before_ngspice_errors(tmp_path):
    """A point the deck finds invalid often fails a .meas too: the deck's own words come first,
    ngspice's error beside them."""
    with pytest.raises(runner.SimulationError) as e:
        _failline(tmp_path, [3.0])
    msg = str(e.value)
    assert "at tt_27C: planted failure above 1.5 V at vcc=3 (ngspice also: Error: measure" in msg, msg


def test_unknown_placeholder(tmp_path):
    deck = tmp_path / "tb_bad.spice"
    deck.write_text("* figures: x\n@NOPE@\n.end\n")
    with pytest.raises(runner.SimulationError, match="NOPE"):
        runner.run_bench("t_bad", deck, [("tt", 27, 1.0)], view="test", quiet=True)


def test_jobs_group_points_per_corner_and_temp():
    jobs = runner.jobs_for("b", CASES / "tb_rc.spice", runner.full_points())
    assert len(jobs) == 15 and all(len(j.vccs) == 3 for j in jobs)
    mc = runner.jobs_for("b", CASES / "tb_rc.spice", [("ss", 27, 3.0)], mc_runs=4, mc_seed=7)
    assert [j.corner for j in mc] == ["ss_mm"] * 4 and [j.seed for j in mc] == [7, 8, 9, 10]


def test_sim_counts_a_bench_that_raises_anything(monkeypatch, capsys):
    """A bench whose run raises something other than SimulationError (a setup error, say) is
    named and fails the sim step; it is never lost in the thread pool."""
    import argparse
    from nudrel import cli
    from nudrel.core.tools import SetupError

    def boom(name, *a, **k):
        if name == "snm":
            raise SetupError("planted: no PDK")
        return None
    monkeypatch.setattr(cli.runner, "run_bench", boom)
    rc = cli.cmd_sim(argparse.Namespace(bench=["snm", "precharge"], short=True, view="schematic",
                                        block=None, scheduler=None))
    out = capsys.readouterr().out
    assert rc == 1
    assert "sim snm: FAILED: SetupError: planted: no PDK" in out
    assert "1/2 benches" in out
