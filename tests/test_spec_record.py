"""The frozen specification and the not-yet-met list.

spec/spec.csv is held against spec/spec_record.csv: a row removed or added, a figure or a
reason changed, or a limit its own reason contradicts, is named.  spec/not_yet_met.csv:
listed rows show NOT YET MET, a listed row that is met is an error, make release refuses."""
import csv
import sys

import pytest

from nudrel.verify import check
from nudrel.core import results
from nudrel.core import spec
from nudrel.core.tools import REPO, run


def test_project_spec_matches_its_record():
    assert spec.verify_record(spec.read()) == []


def test_record_keeps_the_requirement_rows_and_the_promise_rows():
    rec = {d["id"]: d for d in spec.read_record()}
    for i in [*spec.read_requirement(), "speed_rule_range", "saving_delivered", "strobe_energy",
              "powerup_drive", "speed_rule_mc"]:
        assert i in rec, i


def _copy(tmp_path, spec_fn=None, rec_fn=None):
    out = []
    for src, fn in ((spec.SPEC, spec_fn), (spec.RECORD, rec_fn)):
        with open(src, newline="") as fh:
            rows = list(csv.DictReader(fh))
        rows = fn(rows) if fn else rows
        dst = tmp_path / src.name
        with open(dst, "w", newline="") as fh:
            w = csv.DictWriter(fh, fieldnames=list(rows[0]), lineterminator="\n")
            w.writeheader()
            w.writerows(rows)
        out.append(dst)
    return out


def _set(rid, **kw):
    def fn(rows):
        for r in rows:
            if r["id"] == rid:
                r.update(kw)
        return rows
    return fn


@pytest.mark.parametrize("rid,col,value", [
    ("write_time", "limit_max", "3.5"), ("trip_v", "limit_max", "4.2"),
    ("energy_saving", "limit_min", "5"), ("det_idle_i", "limit_max", "2"),
    ("trip_v", "limit_min", "3.1")])
def test_eased_requirement_row_fails_check_even_with_its_record(tmp_path, capsys, rid, col, value):
    """The sign-off engineer's planted defect: a limit of an original-requirement row eased in
    spec.csv AND spec_record.csv, with a plausible reason.  make check exits 2 naming it."""
    ease = _set(rid, **{col: value, "reason": "eased after review: the design cannot meet it "
                                               "at every corner"})
    sp, rec = _copy(tmp_path, ease, ease)
    assert check.main(["--spec", str(sp), "--record", str(rec),
                       "--results", str(tmp_path / "none")]) == 2
    err = capsys.readouterr().err
    assert f"row {rid}: {col} {value}" in err and "looser than the original requirement" in err


def _problems(tmp_path, spec_fn=None, rec_fn=None):
    sp, rec = _copy(tmp_path, spec_fn, rec_fn)
    return spec.verify_record(spec.read(sp), record_path=rec)


def test_relaxed_limit_is_named(tmp_path):
    p = _problems(tmp_path, _set("det_sense_i", limit_max="60", reason="relaxed"))
    assert "row det_sense_i: limit_max 60 differs from its record 50 (spec_record.csv)" in p
    assert "row det_sense_i: reason differs from its record (spec_record.csv)" in p


def test_relaxed_requirement_row_is_refused_before_its_record(tmp_path):
    with pytest.raises(spec.SpecError, match="row energy_saving: limit_min 5 % is looser"):
        _problems(tmp_path, _set("energy_saving", limit_min="5", reason="relaxed"),
                  _set("energy_saving", limit_min="5", reason="relaxed"))


def test_limit_raised_in_both_files_is_held_by_its_reason(tmp_path):
    raise_ = _set("t_eq", limit_max="4.20")
    assert "row t_eq: limit_max 4.2 differs from its record 3.9 (spec_record.csv)" in \
        _problems(tmp_path, raise_)
    assert _problems(tmp_path, raise_, raise_) == [
        "row t_eq: limit_max 4.2 differs from 3.9 that its reason states (7.8 / 2)"]


@pytest.mark.parametrize("rid", ["det_sense_i", "write_margin_mc", "speed_rule_mc"])
def test_removed_row_is_named(tmp_path, rid):
    p = _problems(tmp_path, lambda rows: [r for r in rows if r["id"] != rid])
    assert len(p) == 1 and p[0].startswith(f"row {rid}: removed from spec.csv")


def test_new_row_needs_its_record(tmp_path):
    def add(rows):
        return rows + [dict(rows[-1], id="snm_read")]
    p = _problems(tmp_path, add)
    assert p == ["row snm_read: not in spec_record.csv (a new row is added to both files, in review)"]


def test_stated_number_must_be_written_in_the_reason(tmp_path):
    p = _problems(tmp_path, None, _set("det_sense_i", stated_max="60"))
    assert p == ["row det_sense_i: 60 (stated_*) is not written in its reason"]


# ------------------------------------------------------------------ check.main and the list
HEAD = ",".join(spec.COLUMNS)


def _project(tmp_path, nym_rows, values):
    """A two-row spec (t: <= 3 ns as the requirement states; v: 3.15-3.45 V, the requirement's
    3.15-3.5 tightened), its requirement and record, a not-yet-met list and results."""
    sp = tmp_path / "spec.csv"
    sp.write_text(HEAD + "\nt,time,,ns,,3,\nv,trip,,V,3.15,3.45,tightened\n")
    req = tmp_path / "req.csv"
    req.write_text(",".join(spec.REQUIREMENT_COLUMNS) + "\nt,time,ns,,3,at most 3 ns\n"
                   "v,trip,V,3.15,3.5,3.15-3.50 V\n")
    rec = tmp_path / "record.csv"
    rec.write_text(",".join(spec.RECORD_COLUMNS) + "\nt,,3,,,\nv,3.15,3.45,,,tightened\n")
    nym = tmp_path / "nym.csv"
    nym.write_text(",".join(spec.NYM_COLUMNS) + "\n"
                   + "".join(f"{i},fig,now,why,plan\n" for i in nym_rows))
    res = tmp_path / "res"
    results.write(results.frame([("b", "schematic", "tt", 27.0, 3.3, -1, f, x)
                                 for f, x in values]), "schematic_b", res)
    return ["--spec", str(sp), "--requirement", str(req), "--record", str(rec),
            "--not-yet-met", str(nym), "--results", str(res)]


def test_listed_row_shows_not_yet_met_and_the_list_follows_the_table(tmp_path, capsys):
    args = _project(tmp_path, ["v"], [("t", 2e-9), ("v", 3.7)])
    assert check.main(args) == 0
    out = capsys.readouterr().out
    assert "NOT YET MET" in out and "1/2 rows pass, 1 not yet met (listed)" in out
    assert out.index("rows pass") < out.index("Figures not yet met")
    assert "v: fig" in out and "against 3.15 .. 3.45" in out


def test_listed_row_without_data_is_not_yet_met(tmp_path, capsys):
    assert check.main(_project(tmp_path, ["v"], [("t", 2e-9)])) == 0
    assert "no data yet" in capsys.readouterr().out


def test_listed_row_that_is_met_is_an_error(tmp_path, capsys):
    args = _project(tmp_path, ["v"], [("t", 2e-9), ("v", 3.3)])
    assert check.main(args) == 1
    assert "not-yet-met v: passes its limit now" in capsys.readouterr().out
    # the short form's few points do not decide it
    assert check.main(args + ["--short"]) == 0


def test_unlisted_failing_row_still_fails(tmp_path, capsys):
    assert check.main(_project(tmp_path, [], [("t", 4e-9), ("v", 3.3)])) == 1
    assert "t=FAIL" in capsys.readouterr().out


def test_unknown_listed_id_is_an_error(tmp_path, capsys):
    assert check.main(_project(tmp_path, ["nope"], [("t", 2e-9), ("v", 3.3)])) == 1
    assert "not-yet-met nope: neither a spec row, pex:<row>, nor a known item" in \
        capsys.readouterr().out


def test_release_refuses_while_the_list_holds_a_row(tmp_path):
    nym = tmp_path / "nym.csv"
    nym.write_text(",".join(spec.NYM_COLUMNS) + "\ntrip_v,the trip window,3.6 V,why,plan\n")
    p = run([sys.executable, "-m", "nudrel.cli", "release", "--not-yet-met", nym], cwd=REPO,
            timeout=120)
    assert p.returncode == 1, p.stdout + p.stderr
    assert f"release: REFUSED: {nym} holds 1 row(s) (trip_v)" in p.stdout
    assert "Figures not yet met" in p.stdout


def test_pex_rc_item_met_only_by_a_full_passing_check_on_rc_views(tmp_path, monkeypatch):
    """pex_rc (a listed item, not a row) is met only when every bench DUT's pex view is R+C and
    a full check of the pex view passes every row; then keeping it listed is an error."""
    from nudrel.sim import pex_view, runner
    heads = {"a": "* a: R+C extraction", "b": "* b: C-only extraction"}
    for b, h in heads.items():
        (tmp_path / f"{b}.spice").write_text(h + "\n")
    monkeypatch.setattr(pex_view, "dut_blocks", lambda: list(heads))
    monkeypatch.setattr(runner, "netlist_path", lambda b, v: tmp_path / f"{b}.spice")
    ok = [{"verdict": "PASS"}, {"verdict": "PASS"}]
    assert not check._pex_rc_now(ok, "pex", False)[0]          # one view still C-only
    heads["b"] = "* b: R+C extraction"
    (tmp_path / "b.spice").write_text(heads["b"] + "\n")
    met, now = check._pex_rc_now(ok, "pex", False)
    assert met and "2/2 bench DUTs" in now and "2/2 rows pass" in now
    assert not check._pex_rc_now(ok, "pex", True)[0]           # the short form does not decide
    assert not check._pex_rc_now(ok, "schematic", False)[0]    # nor the schematic view
    assert not check._pex_rc_now(ok[:1] + [{"verdict": "FAIL"}], "pex", False)[0]
