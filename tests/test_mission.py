"""One complete list: every item of the mission's manifest (spec/mission.csv) is built or on
spec/not_yet_met.csv, never both; every id on the list is a spec row, 'pex:<row>', an item check
decides, or a manifest item."""
import pytest

from nudrel.core import spec
from nudrel.verify import check, mission

MISSION_NAMES = {   # what the mission names that is still to build: each must be an item
    "read_path", "word_slice", "pattern_16x16", "lef", "liberty", "option_5v"}


def _listed():
    return {d["id"] for d in spec.read_not_yet_met()}


def test_every_mission_item_is_built_or_listed_never_both():
    listed, wrong = _listed(), []
    for item in mission.read():
        done, why = mission.built(item)
        if done is None:
            assert item["built_when"].partition(":")[2] in check.NYM_ITEMS, item
        elif done and item["id"] in listed:
            wrong.append(f"{item['id']}: built ({why}) but still listed")
        elif not done and item["id"] not in listed:
            wrong.append(f"{item['id']}: not built ({why}) and not on spec/not_yet_met.csv")
    assert wrong == []


def test_manifest_names_what_the_mission_still_has_to_build():
    ids = {d["id"] for d in mission.read()}
    assert MISSION_NAMES <= ids
    kinds = {d["kind"] for d in mission.read()}
    assert kinds == set(mission.KINDS)


def test_every_listed_id_is_known():
    rows = {r.id for r in spec.read()}
    items = {d["id"] for d in mission.read()}
    bad = [i for i in _listed() if not (i in rows or i in items or i in check.NYM_ITEMS
                                        or (i.startswith("pex:") and i[4:] in rows))]
    assert bad == []


def test_unbuilt_item_unlisted_or_built_item_listed_is_named(tmp_path, monkeypatch):
    """The rule's two sides on a scratch manifest: a missing path is 'not built', a present
    one 'built'; check names a listed item that is built."""
    (tmp_path / "a.sch").write_text("x")
    items = [{"id": "a", "kind": "block", "item": "A", "built_when": "path:a.sch"},
             {"id": "b", "kind": "block", "item": "B", "built_when": "path:a.sch;b.sch"}]
    assert mission.built(items[0], tmp_path)[0] is True
    done, why = mission.built(items[1], tmp_path)
    assert done is False and "missing b.sch" in why
    monkeypatch.setattr(mission, "built", lambda it: (it["id"] == "a", "x"))
    nym = [{"id": "a"}, {"id": "b"}]
    probs = check.hold_not_yet_met([], [], None, "schematic", nym, False, items=items)
    assert probs == ["not-yet-met a: built now (x): take it off spec/not_yet_met.csv"]


@pytest.mark.parametrize("text,match", [
    ("id,kind,item\n", "header"),
    ("id,kind,item,built_when\n", "no items"),
    ("id,kind,item,built_when\na,thing,A,path:x\n", "kind 'thing'"),
    ("id,kind,item,built_when\na,block,A,exists x\n", "not rule:argument"),
    ("id,kind,item,built_when\na,block,A,path:x\na,block,B,path:y\n", "duplicate"),
    ("id,kind,item,built_when\na,block,,path:x\n", "item is empty"),
    (None, "missing"),
])
def test_manifest_removed_or_garbled_fails(tmp_path, text, match):
    p = tmp_path / "mission.csv"
    if text is not None:
        p.write_text(text)
    with pytest.raises(spec.SpecError, match=match):
        mission.read(p)


def test_listed_pex_row_is_held_on_the_extracted_view_only(tmp_path, capsys):
    """'pex:<row>' shows NOT YET MET on check --view pex and is not applied to the schematic."""
    from nudrel.core import results
    sp = tmp_path / "spec.csv"
    sp.write_text(",".join(spec.COLUMNS) + "\nt,time,,ns,,3,\n")
    req = tmp_path / "req.csv"
    req.write_text(",".join(spec.REQUIREMENT_COLUMNS) + "\nt,time,ns,,3,at most 3 ns\n")
    rec = tmp_path / "rec.csv"
    rec.write_text(",".join(spec.RECORD_COLUMNS) + "\nt,,3,,,\n")
    nym = tmp_path / "nym.csv"
    nym.write_text(",".join(spec.NYM_COLUMNS) + "\npex:t,fig,now,why,plan\n")
    res = tmp_path / "res"
    results.write(results.frame([("b", "schematic", "tt", 27.0, 3.3, -1, "t", 2e-9)]),
                  "schematic_b", res)
    args = ["--spec", str(sp), "--requirement", str(req), "--record", str(rec),
            "--not-yet-met", str(nym), "--results", str(res)]
    assert check.main(args) == 0                       # schematic: t passes, list not applied
    assert "held on the extracted view" in capsys.readouterr().out
    assert check.main(args + ["--view", "pex"]) == 0   # pex: no data, listed: NOT YET MET
    assert "NOT YET MET" in capsys.readouterr().out
    assert check.main(args + ["--view", "pex", "--short"]) == 1   # the short form holds it
    out = capsys.readouterr().out
    assert "NO DATA" in out and "the short form holds the row" in out
    results.write(results.frame([("b", "pex", "tt", 27.0, 3.3, -1, "t", 2e-9)]), "pex_b", res)
    assert check.main(args + ["--view", "pex", "--full"]) == 1   # met on pex: take it off
    assert "not-yet-met pex:t: passes its limit now (n=1, view pex)" in capsys.readouterr().out


def test_signoff_runs_every_step_readme_names():
    """make signoff runs every step the issue of completeness names, in README's order."""
    import inspect
    import re
    from nudrel import cli
    from nudrel.core.tools import REPO
    src = inspect.getsource(cli.cmd_signoff)
    steps = re.findall(r'^\s*\("([a-z-]+)", lambda', src, re.M)
    for s in ("sim", "check", "sim-pex", "check-pex", "compare", "pattern", "faults", "tile",
              "cace", "datasheet", "drc", "lvs", "pex", "rc-check"):
        assert s in steps, f"make signoff does not run step {s}"
    readme = " ".join((REPO / "README.md").read_text().split())
    assert ", ".join(steps) in readme, steps


def test_corner_lists_are_the_missions():
    """tt/ss/ff/sf/fs x 0/27/70 C x 3.0/3.3/3.6 V, as the mission states them."""
    from nudrel.sim import runner
    assert runner.CORNERS == ["tt", "ss", "ff", "sf", "fs"]
    assert runner.TEMPS == [0.0, 27.0, 70.0] and runner.VCCS == [3.0, 3.3, 3.6]
