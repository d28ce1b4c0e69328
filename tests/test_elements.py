"""No ideal element in a signed-off block: the static element check (nudrel/netlist/elements.py,
`make elements`) and LVS (layout.lvs), which fails on any line netgen ignores.

Planted bugs are patch files (tests/cases/faults/*.patch) applied to a scratch copy of the
tracked sources; the small netlists in tests/cases/elements/ hold each refusal kind and the
cases just inside it.  Everything is written under pytest's tmp folders, never build/."""
import re
import shutil
from pathlib import Path

import planted
import pytest

from nudrel import cli
from nudrel.core.tools import REPO
from nudrel.netlist import elements, xschem
from nudrel.physical import layout

CASES = REPO / "tests" / "cases" / "elements"
FAULTS = REPO / "tests" / "cases" / "faults"


def apply_patch(root: Path, patch: Path, target: str):
    before = (root / target).read_text()
    planted.apply(patch.name, root)
    assert (root / target).read_text() != before, f"{patch.name} changed nothing in {target}"


def test_patches_say_they_are_deliberate():
    for p in FAULTS.glob("*.patch"):
        assert p.read_text().startswith("# DELIBERATE TEST BUG: "), p


# ---------------------------------------------------------------- the design as it is
def test_current_build_passes(capsys):
    """No false alarm: every block's schematic and LVS netlist of the build (make netlist) and
    every extracted view present passes; a netlist missing fails, never skips."""
    rc = cli.main(["elements"])
    out = capsys.readouterr().out
    assert rc == 0, out
    from nudrel.core import results
    from nudrel.core.tools import BUILD
    for b in xschem.present():
        for folder in ("netlist", "netlist_lvs"):
            want = results.rel(BUILD / folder / f"{b}.spice")
            assert f"elements {want} (schematic): PASS" in out, out


@pytest.mark.parametrize("mode", ["c", "rc"])
def test_fresh_extractions_pass(tmp_path, mode):
    """Extracted views made now (C-only and R+C) of the detector and the write driver pass: kit
    devices and Magic's parasitics only."""
    for b in ("detector", "write_driver"):
        layout.gds(b, out=tmp_path)
        net = layout.pex(b, mode, out=tmp_path)["path"]
        r = elements.check(net, "extracted")
        assert r.ok and r.counts["kit"] > 0, r.line()


def test_fresh_netlists_pass(tmp_path):
    """The same on netlists written now from the sources (not whatever build/ holds)."""
    for lvs in (False, True):
        for b in ("detector", "slice", "wl_row"):
            r = elements.check(xschem.netlist(b, lvs=lvs, outdir=tmp_path / str(lvs)), "schematic")
            assert r.ok, r.line()
            assert r.counts["kit"] > 0


# ---------------------------------------------------------------- the planted B source
@pytest.fixture(scope="module")
def bsource(tmp_path_factory):
    """Scratch sources: the clean detector netlisted, then detector_bsource.patch applied and
    netlisted again; the detector's GDS built into the scratch build folder."""
    tmp = tmp_path_factory.mktemp("bsource")
    src = planted.copy_tree(tmp / "src")
    clean = xschem.netlist("detector", lvs=True, outdir=tmp / "clean", blocks_dir=src / "blocks")
    apply_patch(src, FAULTS / "detector_bsource.patch", "blocks/detector/detector.sch")
    bad = xschem.netlist("detector", lvs=True, outdir=tmp / "patched", blocks_dir=src / "blocks")
    out = tmp / "out"
    layout.gds("detector", src / "blocks" / "detector" / "layout.tcl", out=out)
    return {"clean": clean, "bad": bad, "out": out}


def _b_line(path):
    no = [i for i, l in enumerate(Path(path).read_text().splitlines(), 1) if l.startswith("B1 ")]
    assert len(no) == 1, "the patch should put one B1 line in the netlist"
    return no[0]


def test_bsource_refused_by_the_static_check(bsource):
    r = elements.check(bsource["bad"], "schematic")
    assert not r.ok
    assert len(r.refused) == 1, r.line()
    ref = r.refused[0]
    assert ref.line.startswith("B1 n2 vss") and ref.line_no == _b_line(bsource["bad"])
    assert str(bsource["bad"]) in str(ref) and "behavioural source" in ref.why
    assert elements.check(bsource["clean"], "schematic").ok


def test_bsource_fails_lvs(bsource):
    """netgen still matches uniquely; LVS fails, naming the line netgen ignored and the element
    the check refused, both in the schematic netlist."""
    ok = layout.lvs("detector", out=bsource["out"], sch=bsource["clean"])
    assert ok["pass"], ok["verdict"]   # the scratch GDS against the clean netlist: the control
    r = layout.lvs("detector", out=bsource["out"], sch=bsource["bad"])
    assert not r["pass"], r["verdict"]
    assert r["final"] == "Circuits match uniquely.", r["verdict"]
    n = _b_line(bsource["bad"])
    ignored = [p for p in r["problems"]
               if p.startswith(f"netgen ignored line {n} of the schematic netlist")]
    assert ignored and str(bsource["bad"]) in ignored[0] and "B1 n2 vss" in ignored[0], r["problems"]
    assert any(p.startswith("schematic netlist element refused:") and "B1" in p
               for p in r["problems"]), r["problems"]
    print(r["verdict"])


def test_lvs_netgen_log_alone_fails_the_bsource(bsource, monkeypatch):
    """With the static check made blind (every netlist passes it), netgen's ignored line alone
    fails LVS."""
    monkeypatch.setattr(elements, "check", lambda p, view, *a, **k: elements.Report(str(p), view))
    r = layout.lvs("detector", out=bsource["out"], sch=bsource["bad"])
    assert not r["pass"] and all("element refused" not in p for p in r["problems"]), r["verdict"]
    assert any(p.startswith("netgen ignored line") for p in r["problems"]), r["verdict"]


def test_lvs_static_check_alone_fails_the_bsource(bsource, monkeypatch):
    """With netgen's messages unread (a log format that changed), the static check alone fails
    LVS, naming B1."""
    monkeypatch.setattr(layout, "netgen_dropped", lambda log, netlists: [])
    r = layout.lvs("detector", out=bsource["out"], sch=bsource["bad"])
    assert not r["pass"], r["verdict"]
    assert not any(p.startswith("netgen") for p in r["problems"]), r["verdict"]
    assert any(p.startswith("schematic netlist element refused:") and "B1 n2 vss" in p
               for p in r["problems"]), r["verdict"]


def test_empty_netgen_log_fails_lvs(bsource, monkeypatch):
    """netgen's report is written but its log comes back empty: a failure, never a pass."""
    real = layout._run

    def blank_netgen(cmd, cwd, timeout=600, env=None, what="tool"):
        rc, log = real(cmd, cwd, timeout, env, what)
        return (rc, "") if what == "netgen" else (rc, log)

    monkeypatch.setattr(layout, "_run", blank_netgen)
    r = layout.lvs("detector", out=bsource["out"], sch=bsource["clean"])
    assert not r["pass"] and "netgen log empty" in r["verdict"], r["verdict"]


def test_netgen_log_read_rules():
    sch, lay = Path("/x/sch.spice"), Path("/x/lay.spice")
    names = {lay: ("layout netlist", {"top"}), sch: ("schematic netlist", {"top", "inv"})}
    read = ("Reading netlist file /x/lay.spice for /x/lay.spice top\n"
            "Reading netlist file /x/sch.spice for /x/sch.spice top\n")
    assert layout.netgen_dropped(read, names) == []
    assert layout.netgen_dropped("", names) == ["netgen log empty: what netgen read is unknown"]
    # a log that does not show the schematic read
    assert any("does not show the schematic netlist" in p for p in
               layout.netgen_dropped(read.splitlines()[0], names))
    # stderr after stdout: the warning named by the "read with" line that follows it
    log = read + ("Ignoring line starting with token: E1\nline number 9 = 'E1 a b c d 2'\n"
                  "File /x/sch.spice read with 1 warning.\n")
    assert layout.netgen_dropped(log, names) == \
        ["netgen ignored line 9 of the schematic netlist (/x/sch.spice): E1 a b c d 2"]
    # a call netgen leaves a black box (not kit, not defined in that netlist)
    log = read.replace("top\nReading netlist file /x/sch",
                       "top\nCall to undefined subcircuit inv\nReading netlist file /x/sch")
    assert layout.netgen_dropped(log, names) == \
        ["netgen left inv a black box in the layout netlist (/x/lay.spice): neither a kit "
         "device nor defined there"]
    log = read + "Call to undefined subcircuit sky130_fd_pr__nfet_g5v0d10v5\n" \
                 "Call to undefined subcircuit inv\n"
    assert layout.netgen_dropped(log, names) == []   # kit device; inv defined in the schematic
    log = read + "Too many warnings. . . will not report any more.\n"
    assert len(layout.netgen_dropped(log, names)) == 1


# ---------------------------------------------------------------- the planted ideal capacitor
def test_ideal_cap_refused(tmp_path):
    src = planted.copy_tree(tmp_path / "src")
    apply_patch(src, FAULTS / "bitcell_ideal_cap.patch", "blocks/bitcell/bitcell.sch")
    for lvs in (False, True):
        net = xschem.netlist("bitcell", lvs=lvs, outdir=tmp_path / str(lvs), blocks_dir=src / "blocks")
        r = elements.check(net, "schematic")
        assert [x.line.split()[:3] for x in r.refused] == [["C1", "q", "vss"]], r.line()
        assert "ideal capacitor" in r.refused[0].why and str(net) in str(r.refused[0])


# ---------------------------------------------------------------- each refusal kind, and just inside
REFUSED = {   # case file: (view, [(line, words in the reason)])
    "fail_bsource.spice": ("schematic", [(4, "behavioural source")]),
    "fail_ideal_rc.spice": ("schematic", [(5, "ideal resistor"), (6, "ideal capacitor")]),
    "fail_parasitic_form.spice": ("extracted", [(4, "not Magic's wiring"), (5, "not Magic's wiring")]),
    "fail_unknown_subckt.spice": ("schematic", [(4, "unknown subcircuit 'mystery_cell'"),
                                                (5, "no such device in the kit"),
                                                (6, "3 nodes for")]),
    "fail_unparsable_quote.spice": ("schematic", [(3, "unbalanced quote")]),
    "fail_truncated.spice": ("schematic", [(2, ".subckt without .ends")]),
    "fail_empty.spice": ("schematic", [(0, "no .subckt defined")]),
    "fail_not_element.spice": ("schematic", [(4, "not an element name")]),
    "fail_outside.spice": ("schematic", [(2, "control card .include"), (3, "control card .param"),
                                         (4, "outside any .subckt")]),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refusal_kinds(case):
    view, want = REFUSED[case]
    r = elements.check(CASES / case, view)
    assert not r.ok
    assert [x.line_no for x in r.refused] == [n for n, _ in want], r.line()
    for x, (_, words) in zip(r.refused, want):
        assert words in x.why, r.line()
        assert x.path.endswith(case)


def test_every_ideal_letter_refused():
    """One refusal per element line of fail_letters.spice, in both views."""
    text = (CASES / "fail_letters.spice").read_text().splitlines()
    lines = [i for i, l in enumerate(text, 1) if l and l[0].isalpha()]
    for view in elements.VIEWS:
        r = elements.check(CASES / "fail_letters.spice", view)
        assert [x.line_no for x in r.refused] == lines, r.line()
        assert all("not a kit device" in x.why for x in r.refused)


def test_missing_netlist_refused(tmp_path):
    r = elements.check(tmp_path / "nothing.spice", "schematic")
    assert not r.ok and r.refused[0].why == "netlist missing"


@pytest.mark.parametrize("case,view", [("pass_kit.spice", "schematic"),
                                       ("pass_our_subckt.spice", "schematic"),
                                       ("pass_parasitic.spice", "extracted"),
                                       ("fail_ideal_rc.spice", "extracted")])
def test_just_inside(case, view):
    r = elements.check(CASES / case, view)
    assert r.ok, r.line()


def test_parasitics_only_in_an_extracted_block():
    """An extracted view's wiring R/C stand only in a laid-out block's subcircuit: in a
    subcircuit the composed view keeps schematic they are ideal elements."""
    assert elements.check(CASES / "pass_parasitic.spice", "extracted", parasitic={"ext"}).ok
    r = elements.check(CASES / "pass_parasitic.spice", "extracted", parasitic={"other"})
    assert len(r.refused) == 5 and all("keeps schematic" in x.why for x in r.refused)
    assert len(elements.check(CASES / "pass_parasitic.spice", "schematic").refused) == 5


def test_kit_devices_from_the_kit(tmp_path):
    kit = elements.kit_devices()
    assert kit.subckts["sky130_fd_pr__nfet_g5v0d10v5"] == 4
    assert kit.subckts["sky130_fd_pr__res_xhigh_po_0p35"] == 3
    assert kit.models["sky130_fd_pr__res_generic_m1"] == "r"
    with pytest.raises(elements.ElementError):
        elements.kit_devices(tmp_path / "nokit.lib.spice")


# ---------------------------------------------------------------- garbled input
def test_garbled_netlist_refused(tmp_path):
    """The detector's own netlist emptied, cut before its .ends, or cut inside a quoted
    expression: each refused, never passed."""
    net = xschem.netlist("detector", lvs=False, outdir=tmp_path / "n")
    text = net.read_text()
    assert elements.check(net, "schematic").ok
    cut_at = text.index("\n.ends")
    garbled = {"empty": "", "truncated": text[:cut_at] + "\n",
               "mid_quote": text[:text.index("ad='") + 10] + "\n.ends\n",
               "binary": text.replace("XM1_n", "XM1_\x00n", 1)}
    for what, t in garbled.items():
        p = tmp_path / f"{what}.spice"
        p.write_text(t)
        r = elements.check(p, "schematic")
        assert not r.ok, what
        assert any("unparsable" in x.why for x in r.refused), (what, r.line())


# ---------------------------------------------------------------- the command line
def test_cli_fails_on_missing_and_on_a_b_line(tmp_path, capsys):
    build = tmp_path / "out"
    for folder in ("netlist", "netlist_lvs"):
        for b in xschem.present():
            xschem.netlist(b, lvs=folder == "netlist_lvs", outdir=build / folder)
    assert cli.main(["elements", "--build", str(build)]) == 0, capsys.readouterr().out
    capsys.readouterr()
    (build / "netlist" / "sense.spice").unlink()
    assert cli.main(["elements", "--build", str(build)]) == 1
    out = capsys.readouterr().out
    assert re.search(r"elements \S+/netlist/sense\.spice \(schematic\): FAIL.*\n.*netlist missing",
                     out), out
    shutil.copy(build / "netlist_lvs" / "sense.spice", build / "netlist" / "sense.spice")
    p = build / "netlist_lvs" / "detector.spice"
    p.write_text(p.read_text().replace(".ends", "B1 n2 vss I='V(n2)*1u'\n.ends", 1))
    assert cli.main(["elements", "--build", str(build)]) == 1
    out = capsys.readouterr().out
    assert "netlist_lvs/detector.spice (schematic): FAIL 1 refused" in out and "B1 n2 vss" in out


def test_elements_in_signoff_after_lvs():
    src = Path(cli.__file__).read_text()
    steps = re.findall(r'^\s+\("([\w-]+)", lambda', src[src.index("def cmd_signoff"):], re.M)
    assert steps.index("elements") == steps.index("lvs") + 1, steps


def test_cace_lvs_log_read_as_ours(tmp_path):
    """make cace's LVS (netgen run by CACE) is read by the same rules: a line netgen ignored
    and an ideal element in the schematic netlist each fail it; a clean log passes; a missing
    log fails."""
    from nudrel.verify import cace_compare
    d = tmp_path / "RUN_1" / "parameters" / "netgen_lvs"
    d.mkdir(parents=True)
    lay, sch = tmp_path / "layout" / "x.spice", tmp_path / "schematic" / "x.spice"
    for p in (lay, sch):
        p.parent.mkdir()
        p.write_text((CASES / "pass_our_subckt.spice").read_text())
    top = next(l.split()[1] for l in lay.read_text().splitlines() if l.lower().startswith(".subckt"))
    head = "".join(f"Reading netlist file {p} for {p} {top}\n" for p in (lay, sch))
    (d / "netgen_stdout.out").write_text(head + "\nReading setup file setup.tcl\n")
    assert cace_compare.lvs_dropped(tmp_path / "RUN_1") == []
    (d / "netgen_stdout.out").write_text(head.replace(
        f"Reading netlist file {sch}", f"Ignoring line starting with token: B1 n2 vss I=1u\n"
        f"Reading netlist file {sch}") + "\nReading setup file setup.tcl\n")
    assert any("B1 n2 vss" in p for p in cace_compare.lvs_dropped(tmp_path / "RUN_1"))
    sch.write_text((CASES / "fail_bsource.spice").read_text())
    (d / "netgen_stdout.out").write_text(head + "\nReading setup file setup.tcl\n")
    assert any("schematic netlist element refused" in p
               for p in cace_compare.lvs_dropped(tmp_path / "RUN_1"))
    (d / "netgen_stdout.out").unlink()
    assert cace_compare.lvs_dropped(tmp_path / "RUN_1") == [
        f"no netgen log {d / 'netgen_stdout.out'}"]
