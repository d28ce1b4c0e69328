"""The frozen specification and the not-yet-met list (issue 11).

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


def test_record_keeps_the_brief_rows_and_issue_10_rows():
    rec = {d["id"]: d for d in spec.read_record()}
    brief = {i for i, d in rec.items() if d["origin"] == "brief"}
    assert brief == {"trip_v", "mc_half_at_3v0", "det_idle_i", "write_time", "half_vs_full",
                     "energy_saving", "pitch_ratio"}
    for i in ("speed_rule_range", "saving_delivered", "strobe_energy", "powerup_drive",
              "speed_rule_mc"):
        assert rec[i]["origin"] == "project"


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


def _problems(tmp_path, spec_fn=None, rec_fn=None):
    sp, rec = _copy(tmp_path, spec_fn, rec_fn)
    return spec.verify_record(spec.read(sp), record_path=rec)


def test_relaxed_limit_is_named(tmp_path):
    p = _problems(tmp_path, _set("energy_saving", limit_min="5", reason="relaxed"))
    assert "row energy_saving: limit_min 5 differs from its record 15 (spec_record.csv)" in p
    assert "row energy_saving: reason differs from its record (spec_record.csv)" in p


def test_limit_raised_in_both_files_is_held_by_its_reason(tmp_path):
    raise_ = _set("t_eq", limit_max="4.20")
    assert "row t_eq: limit_max 4.2 differs from its record 3.9 (spec_record.csv)" in \
        _problems(tmp_path, raise_)
    assert _problems(tmp_path, raise_, raise_) == [
        "row t_eq: limit_max 4.2 differs from 3.9 that its reason states (7.8 / 2)"]


@pytest.mark.parametrize("rid", ["det_idle_i", "write_margin_mc", "speed_rule_mc"])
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
    """A two-row spec (t: <= 3 ns, brief 3; v: limit 3.1-3.8 V, brief 3.15-3.5), its record,
    a not-yet-met list and results."""
    sp = tmp_path / "spec.csv"
    sp.write_text(HEAD + "\nt,time,,ns,,3,,3,\nv,trip,,V,3.15,3.5,3.1,3.8,revised\n")
    rec = tmp_path / "record.csv"
    rec.write_text(",".join(spec.RECORD_COLUMNS) + "\nt,brief,,3,,3,,,\n"
                   "v,brief,3.15,3.5,3.1,3.8,,,revised\n")
    nym = tmp_path / "nym.csv"
    nym.write_text(",".join(spec.NYM_COLUMNS) + "\n"
                   + "".join(f"{i},fig,now,why,plan\n" for i in nym_rows))
    res = tmp_path / "res"
    results.write(results.frame([("b", "schematic", "tt", 27.0, 3.3, -1, f, x)
                                 for f, x in values]), "schematic_b", res)
    return ["--spec", str(sp), "--record", str(rec), "--not-yet-met", str(nym),
            "--results", str(res)]


def test_listed_row_shows_not_yet_met_and_the_list_follows_the_table(tmp_path, capsys):
    args = _project(tmp_path, ["v"], [("t", 2e-9), ("v", 3.7)])
    assert check.main(args) == 0
    out = capsys.readouterr().out
    assert "NOT YET MET" in out and "1/2 rows pass, 1 not yet met (listed)" in out
    assert out.index("rows pass") < out.index("Figures not yet met")
    assert "v: fig" in out and "against brief 3.15 .. 3.5" in out


def test_listed_row_without_data_is_not_yet_met(tmp_path, capsys):
    assert check.main(_project(tmp_path, ["v"], [("t", 2e-9)])) == 0
    assert "no data yet" in capsys.readouterr().out


def test_listed_row_that_is_met_is_an_error(tmp_path, capsys):
    args = _project(tmp_path, ["v"], [("t", 2e-9), ("v", 3.3)])
    assert check.main(args) == 1
    assert "not-yet-met v: passes its limit and the brief's figure now" in capsys.readouterr().out
    # the short form's few points do not decide it
    assert check.main(args + ["--short"]) == 0


def test_unlisted_failing_row_still_fails(tmp_path, capsys):
    assert check.main(_project(tmp_path, [], [("t", 4e-9), ("v", 3.3)])) == 1
    assert "t=FAIL" in capsys.readouterr().out


def test_unknown_listed_id_is_an_error(tmp_path, capsys):
    assert check.main(_project(tmp_path, ["nope"], [("t", 2e-9), ("v", 3.3)])) == 1
    assert "not-yet-met nope: neither a spec row nor a known item" in capsys.readouterr().out


def test_project_list_names_rows_or_known_items():
    """Every id on the project's list is a spec row or a known item; which rows are on it is
    decided by the check (a listed row that passes fails)."""
    ids = [d["id"] for d in spec.read_not_yet_met()]
    rows = {r.id for r in spec.read()}
    assert all(i in rows or i in check.NYM_ITEMS for i in ids), ids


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
