"""Results provenance: a table is held against the spec only if its record says
it came from the current deck, netlists and model sections, was not edited, holds every
point of its run, its bench did not fail last, and it ran over the bench's point list."""
import json
import math
import shutil

import pandas as pd
import pytest

from nudrel.verify import check
from nudrel.core import results
from nudrel.sim import runner
from nudrel.core import spec
from nudrel.core.tools import REPO

CASES = REPO / "tests" / "cases"
PTS = [("tt", 27.0, 1.0), ("tt", 27.0, 2.0)]


@pytest.fixture
def rc_run(tmp_path):
    """tb_rc (no models, < 1 s) run from a scratch copy of the deck into tmp_path/res."""
    deck = tmp_path / "tb_rc.spice"
    shutil.copy(CASES / "tb_rc.spice", deck)
    res = tmp_path / "res"

    def go(d=deck):
        return runner.run_bench("t_rc", d, PTS, view="schematic", quiet=True, folder=res,
                                workdir=tmp_path / "sim")
    go()
    return deck, res, res / "schematic_t_rc.csv", go


def reasons(res, short=None):
    return [w for _, w in check.provenance(res, "schematic", short)[1]]


def test_record_names_inputs_and_points(rc_run):
    deck, res, csv, _ = rc_run
    rec = results.read_prov(csv)
    assert rec["status"] == "ok" and rec["figures"] == ["t50"]
    assert rec["inputs"] == {str(deck): results.sha256(deck)}
    assert rec["jobs"] == [{"corner": "tt", "temp": 27.0, "vccs": [1.0, 2.0], "run": -1, "seed": 0}]
    assert reasons(res) == []


def test_changed_deck_refuses_the_table(rc_run):
    deck, res, csv, _ = rc_run
    deck.write_text(deck.read_text().replace("rval=1k", "rval=2k"))
    assert reasons(res) == [f"input {deck} changed since the run"]


def test_failed_bench_removes_its_table(rc_run, tmp_path):
    deck, res, csv, go = rc_run
    deck.write_text(deck.read_text().replace("meas tran t50", "meas tran t50_renamed"))
    with pytest.raises(runner.SimulationError):
        go()
    assert not csv.exists()
    why = reasons(res)
    assert len(why) == 1 and why[0].startswith("bench t_rc FAILED in its last run")


def test_deleted_point_refused_edited_or_forged(rc_run):
    deck, res, csv, _ = rc_run
    df = pd.read_csv(csv)
    df[df.vcc != 2.0].to_csv(csv, index=False)
    assert reasons(res) == ["the table was edited after it was written (SHA-256 differs from its record)"]
    rec = results.read_prov(csv)
    rec["output_sha256"] = results.sha256(csv)
    results.prov_path(csv).write_text(json.dumps(rec))
    assert reasons(res) == ["1 point(s) of its run missing: t50 at tt 27C 2V"]


def test_table_without_record_is_refused(tmp_path):
    results.frame([("b", "schematic", "tt", 27.0, 3.0, -1, "x", 1.0)]).to_csv(
        tmp_path / "schematic_b.csv", index=False)
    assert reasons(tmp_path)[0].startswith("no provenance record")


def test_other_views_are_not_held(rc_run, tmp_path):
    # a test bench's failed marker (view test) in the same folder is not the schematic's
    runner.run_bench("t_rc", CASES / "tb_rc.spice", PTS, view="test", quiet=True,
                     folder=rc_run[1], workdir=tmp_path / "sim2")
    assert reasons(rc_run[1]) == []


def test_model_section_recorded_and_checked(tmp_path):
    lib = tmp_path / "lib.spice"
    lib.write_text(".lib tt\n.param a=1\n.endl tt\n.lib tt_mm\n.param a=2\n.endl tt_mm\n")
    assert results.lib_section(lib, "tt_mm").strip() == ".param a=2"
    res = tmp_path / "res"
    results.write(results.frame([("b", "schematic", "tt", 27.0, 3.0, -1, "x", 1.0)]),
                  "schematic_b", res,
                  {"model": {"sections": {"tt": {"lib": str(lib),
                                                 "sha256": results.section_sha(lib, "tt")}}}})
    assert reasons(res) == []
    lib.write_text(lib.read_text().replace("a=1", "a=3"))
    assert reasons(res) == [f"model section tt of {lib} changed since the run"]


def test_point_list_held_against_benches_py(tmp_path):
    rec = {"bench": "detector_current", "view": "schematic",
           "points": [["ss", 70.0, 3.0], ["ss", 70.0, 3.6]], "mc_runs": 0, "mc_seed": 1}
    why = check.bench_list_problem(rec, short=True)
    assert "run over 2 point(s), benches.py lists 4" in why and "tt 27C 3.3V" in why
    from nudrel.sim import benches
    rec["points"] = [list(p) for p in benches.get("detector_current").points(True)]
    assert check.bench_list_problem(rec, short=True) is None
    mc = benches.get("detector_mc")
    rec = {"bench": "detector_mc", "points": [list(p) for p in mc.points(True)],
           "mc_runs": 0, "mc_seed": mc.mc_seed}
    assert "Monte Carlo runs/seed 0/" in check.bench_list_problem(rec, short=True)


# ------------------------------------------------------------------ Monte Carlo rows
MC_ROW = "m,margin,200-run fixed-seed Monte Carlo; ss 70 C,V,0.5,,test row\n"


def _mc_table(folder, corner, values, sections):
    rows = [("mcb", "schematic", corner, 70.0, 3.6, k, "m", v) for k, v in enumerate(values)]
    results.write(results.frame(rows), "schematic_mcb", folder,
                  {"model": {"sections": {s: {"lib": "x", "sha256": "0"} for s in sections}}})
    return folder / "schematic_mcb.csv"


def _mc(folder):
    rows = _read(_spec(folder.parent, MC_ROW))
    return check.mc_problems(rows, [folder / "schematic_mcb.csv"])


def _spec(d, body):
    """A scratch spec of project rows, with an original requirement of its own (one row the
    spec keeps as stated)."""
    p = d / "spec.csv"
    p.write_text(",".join(spec.COLUMNS) + "\n" + body + "r,req,,V,,1,\n")
    (d / "req.csv").write_text(",".join(spec.REQUIREMENT_COLUMNS) + "\nr,req,V,,1,at most 1 V\n")
    return p


def _read(p):
    return [r for r in spec.read(p, p.parent / "req.csv") if r.id != "r"]


def test_mc_row_with_mismatch_passes(tmp_path):
    _mc_table(tmp_path / "r", "ss_mm", [1.0, 1.1, 0.9], ["ss_mm"])
    assert _mc(tmp_path / "r") == {}


def test_mc_row_without_mm_section_fails(tmp_path):
    _mc_table(tmp_path / "r", "ss", [1.0, 1.1, 0.9], ["ss"])
    why = _mc(tmp_path / "r")["m"]
    assert "section(s) ss, not *_mm" in why and "ran model section(s) ss" in why


def test_mc_row_without_spread_fails(tmp_path):
    _mc_table(tmp_path / "r", "ss_mm", [1.0, 1.0, 1.0], ["ss_mm"])
    assert "all 3 samples identical at ss_mm 70C" in _mc(tmp_path / "r")["m"]


def test_derived_mc_count_traced_to_its_samples(tmp_path):
    """A count (run -1, bench derived) proves its mismatch through the sampled table."""
    res = tmp_path / "r"
    body = "c,count,fixed-seed Monte Carlo on *_mm corners,count,,0,\n"
    rows = _read(_spec(tmp_path, body))
    results.write(results.frame([("derived", "schematic", "tt_mm", 27.0, 3.0, -1, "c", 0.0)]),
                  "schematic_derived", res)
    for vals, want in (([3.1, 3.2, 3.15], {}), ([3.1, 3.1, 3.1], "identical")):
        results.write(results.frame([("mcb", "schematic", "tt_mm", 27.0, math.nan, k, "trip", v)
                                     for k, v in enumerate(vals)]), "schematic_mcb", res,
                      {"model": {"sections": {"tt_mm": {"lib": "x", "sha256": "0"}}}})
        got = check.mc_problems(rows, sorted(res.glob("*.csv")))
        assert got == want if isinstance(want, dict) else want in got["c"]


def test_project_mc_rows_are_the_monte_carlo_ones():
    ids = {r.id for r in spec.read() if check.is_mc(r)}
    assert {"mc_half_at_3v0", "write_margin_mc", "speed_rule_mc"} <= ids
    assert "trip_v" not in ids and "write_time" not in ids


def test_netlist_digest_ignores_extraction_order_not_content(tmp_path):
    """Magic writes the same parasitics in another order, names and node order each run."""
    a, b, c = (tmp_path / f"{x}.spice" for x in "abc")
    a.write_text(".subckt s x y\nX1 x y 0 0 nfet W=1\nC0 x y 1f\nC1 y 0 2f\n.ends\n")
    b.write_text(".subckt s x y\nX1 x y 0 0 nfet W=1\nC0 0 y 2f\nC1 y x 1f\n.ends\n")
    c.write_text(".subckt s x y\nX1 x y 0 0 nfet W=1\nC0 0 y 2f\nC1 y x 1.1f\n.ends\n")
    assert results.netlist_digest(a) == results.netlist_digest(b)
    assert results.netlist_digest(a) != results.netlist_digest(c)


def _reruns(deck, pts, tmp_path):
    """run_bench with reuse, as make sim runs it: True when it ran ngspice again."""
    from nudrel.sim import runner
    n = len(runner.STATS)
    runner.run_bench("rc", deck, pts, reuse=True, quiet=True, folder=tmp_path / "res",
                     workdir=tmp_path / "sim")
    return len(runner.STATS) > n


def test_sim_reuses_a_table_only_when_every_input_matches(tmp_path):
    """make sim takes a table as up to date only when its record matches the run exactly;
    a changed deck, an edited table or other points run ngspice again."""
    from nudrel.sim import runner
    deck = tmp_path / "tb_rc.spice"
    deck.write_text((REPO / "tests" / "cases" / "tb_rc.spice").read_text())
    pts = [("tt", 27.0, 3.3)]
    runner.STATS.clear()
    assert _reruns(deck, pts, tmp_path)                # no table yet: run
    assert not _reruns(deck, pts, tmp_path)            # same inputs: not re-run
    assert _reruns(deck, pts + [("ss", 70.0, 3.0)], tmp_path)   # other points: run
    deck.write_text(deck.read_text() + "* changed\n")
    assert _reruns(deck, pts, tmp_path)                # changed deck: run
    csv = tmp_path / "res" / "schematic_rc.csv"
    csv.write_text(csv.read_text() + "rc,schematic,tt,27.0,3.3,-1,extra,1.0\n")
    assert _reruns(deck, pts, tmp_path)                # edited table: run


def test_a_file_the_deck_includes_is_an_input(tmp_path, monkeypatch):
    """A deck's own .include @REPO@/... (the detector's strobe contract) is recorded with the
    deck: changing it (vtest) makes the table stale, as a changed deck does."""
    from nudrel.sim import runner
    repo = tmp_path / "repo"
    (repo / "blocks").mkdir(parents=True)
    contract = repo / "blocks" / "contract.spice"
    contract.write_text(".param rval=1k\n")
    deck = tmp_path / "tb_rc.spice"
    text = (REPO / "tests" / "cases" / "tb_rc.spice").read_text()
    deck.write_text(text.replace("\n.control", "\n.include @REPO@/blocks/contract.spice\n.control", 1))
    monkeypatch.setattr(runner, "REPO", repo)
    assert runner.deck_includes(deck) == [contract]
    pts = [("tt", 27.0, 3.3)]
    runner.STATS.clear()
    assert _reruns(deck, pts, tmp_path)                # no table yet: run
    assert not _reruns(deck, pts, tmp_path)            # nothing changed: not re-run
    contract.write_text(".param rval=1k vtest=3.44\n")
    assert _reruns(deck, pts, tmp_path)                # the included file changed: run
    contract.unlink()
    with pytest.raises(runner.SimulationError, match="included file missing"):
        runner.deck_includes(deck)


def test_reports_quote_only_what_check_accepts(rc_run):
    """The datasheet and the hand analysis read through report.verified: a table that check
    refuses stops the report with the table's name and why."""
    from nudrel.report import verified
    deck, res, csv, _ = rc_run
    assert set(verified.read(res, views=("schematic",)).figure) == {"t50"}
    deck.write_text(deck.read_text().replace("rval=1k", "rval=2k"))
    with pytest.raises(verified.StaleResults, match=r"schematic_t_rc.csv: input .* changed"):
        verified.read(res, views=("schematic",))
