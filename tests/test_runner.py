import json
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


def test_companion_circuit_rendered_and_switched(tmp_path):
    """'* companion:': the runner renders the file beside the deck into the job folder with the
    same placeholders; the deck sources it and switches with setcirc around its own resets."""
    df = runner.run_bench("t_comp", CASES / "tb_rc_companion.spice",
                          [("tt", 27, 1.0), ("tt", 27, 2.0)], view="test", quiet=True,
                          folder=tmp_path / "res", workdir=tmp_path / "work")
    got = {(r.figure, r.vcc): r.value for r in df.itertuples()}
    for v in (1.0, 2.0):
        assert got[("t50", v)] == pytest.approx(math.log(2) * 1e-9, rel=0.02)
        assert got[("half", v)] == pytest.approx(v / 2, rel=1e-6)
    assert "temp 27" in (tmp_path / "work" / "tt_27C" / "tb_rc_companion_cells.spice").read_text()
    rec = json.loads((tmp_path / "res" / "test_t_comp.prov.json").read_text())
    assert any(k.endswith("tb_rc_companion_cells.spice") for k in rec["inputs"])


@pytest.mark.parametrize("text, err", [
    (None, r"companion circuit 'c\.spice' missing"),
    (b"\x00\x9f\xff garbage", r"companion circuit 'c\.spice' garbled: not text"),
    (b"* cut short\nVd top 0 1\n", r"garbled: no '\.end' line last"),
    (b"Vd top 0 1\nRa top 0 1k\n.end\n", r"garbled: no '\*' title line first"),
    (b"* c\nVd top 0 1\n.control\nop\n.endc\n.end\n", r"garbled: a \.control section"),
])
def test_missing_or_garbled_companion_fails_naming_it(tmp_path, text, err):
    deck = tmp_path / "tb_c.spice"
    deck.write_text((CASES / "tb_rc_companion.spice").read_text()
                    .replace("tb_rc_companion_cells.spice", "c.spice"))
    if text is not None:
        (tmp_path / "c.spice").write_bytes(text)
    with pytest.raises(runner.SimulationError, match=err):
        runner.run_bench("t_c", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "res", workdir=tmp_path / "work")


def test_companion_never_sourced_or_unloadable_fails(tmp_path):
    deck = tmp_path / "tb_c.spice"
    text = (CASES / "tb_rc_companion.spice").read_text()
    deck.write_text(text.replace("source tb_rc_companion_cells.spice", "* (not loaded)"))
    (tmp_path / "tb_rc_companion_cells.spice").write_text(
        (CASES / "tb_rc_companion_cells.spice").read_text())
    with pytest.raises(runner.SimulationError, match="never loaded: no 'source tb_rc_companion"):
        runner.run_bench("t_c", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "res", workdir=tmp_path / "work")
    # a companion ngspice cannot load (an unknown subckt) fails the point like the deck would
    deck.write_text(text)
    (tmp_path / "tb_rc_companion_cells.spice").write_text(
        "* c\nVd top 0 1\nX1 top mid nosuchcell\n.end\n")
    with pytest.raises(runner.SimulationError, match=r"tt_27C.*unknown subckt"):
        runner.run_bench("t_c", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "res", workdir=tmp_path / "work")


def test_fail_line_planted_in_a_passing_deck_fails_it(tmp_path):
    """A deck line 'FAIL <vcc> <what>' (ngspice 45 has no NaN to carry a failure) planted in
    the passing RC deck: the point fails, named."""
    deck = tmp_path / "tb_f.spice"
    fail = '  echo "FAIL $vcc planted: the write did not happen" >> @OUT@\n'
    deck.write_text((CASES / "tb_rc.spice").read_text().replace('  echo "t50', fail + '  echo "t50'))
    with pytest.raises(runner.SimulationError,
                       match=r"tt_27C: planted: the write did not happen at vcc=1"):
        runner.run_bench("t_f", deck, [("tt", 27, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "res", workdir=tmp_path / "work")


def test_short_trim_covers_every_short_bench_wired_with_the_codes():
    """The short form trims only the corners its benches wired with the codes run at: each of
    those benches' short points (and compare's short sweep) has its corner's code."""
    from nudrel.sim import benches, corners
    trimmed = {c for c, _, _ in benches.get("trim").points(short=True)}
    need = set()
    for b in benches.BENCHES:
        if b.needs_trim(True) and (not b.on_demand or b.name == "write_sweep"):
            need |= {corners.split(p[0])[0] for p in b.points(short=True)}
    assert need and need <= trimmed, (need, trimmed)
    assert trimmed == set(benches.SHORT_TRIM)
