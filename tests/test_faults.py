"""Planted faults (nudrel.verify.faults): the fast subset must each be caught, the unfaulted design
must pass the same checks, and a weakened check (LVS verdict from netgen's exit code) must
let a fault through, so the harness can fail."""
import pytest

from nudrel.verify import faults
from nudrel.physical import layout
from nudrel.core.tools import run, tool

FAST = [f.name for f in faults.FAULTS if f.fast]


def test_fast_subset_is_the_cheap_checks():
    assert set(FAST) == {"d_stale_params", "d_edited_cd", "e_drc_spacing", "f_lvs_missized",
                         "g_lvs_short", "g_lvs_open", "j_spec_edited", "j_spec_removed",
                         "l_verilog_slow", "m_layout_no_rebuild"}


@pytest.mark.parametrize("name", FAST)
def test_fault_caught(name, tmp_path):
    status, line, _ = faults.plant(faults.get(name), root=tmp_path)
    assert status == "CAUGHT", line
    assert line.startswith(f"fault {name}: CAUGHT by ")


def test_f_is_a_property_error(tmp_path):
    """Topology matches (netgen's final line says so); only the W property differs."""
    f = faults.get("f_lvs_missized")
    status, line, _ = faults.plant(f, root=tmp_path)
    assert status == "CAUGHT", line
    assert "property" in line and "0.45" in line, line   # IN1 drawn at 0.9 x its W
    report = (tmp_path / f.name / "lvs" / "detector_lvs.out").read_text()
    assert "Final result: Circuits match uniquely." in report


def test_clean_detector_passes_every_check(tmp_path):
    """No false alarm: the unfaulted detector passes DRC, LVS and the 3.0 V spec rows."""
    dets = faults.clean_control(tmp_path)
    assert [d.caught for d in dets] == [False, False, False], [d.evidence for d in dets]


def _lvs_exit_code_only(block, out):
    """A weakened LVS: netgen's exit status decides (it is 0 on every outcome)."""
    layout.lvs(block, out=out)          # extraction + schematic netlist; verdict ignored
    d = out / "lvs"
    setup = layout._tech("netgen", "sky130A_setup.tcl")
    p = run([tool("netgen"), "-batch", "lvs", f"{d / (block + '_lay.spice')} {block}",
             f"{out / 'netlist_lvs' / (block + '.spice')} {block}", setup, "rc_only.out"],
            cwd=d, timeout=300)
    return faults.Detection("LVS (exit code)", p.returncode != 0, f"netgen rc={p.returncode}")


def test_weakened_lvs_misses_f_and_harness_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(faults, "lvs_check", _lvs_exit_code_only)
    status, line, _ = faults.plant(faults.get("f_lvs_missized"), root=tmp_path)
    assert status == "MISSED", line
    assert faults.main(["f_lvs_missized"], root=tmp_path, control=False) == 1
    assert "fault f_lvs_missized: MISSED" in capsys.readouterr().out


def test_missing_anchor_is_an_error_not_a_pass(tmp_path, monkeypatch):
    """A fault that cannot be planted (layout changed under it) is an ERROR, never CAUGHT."""
    def broken(d):
        faults.layout_fault("detector", d, [("no such line in layout.tcl", "x")])
    monkeypatch.setattr(faults.get("e_drc_spacing"), "fn", broken)
    status, line, _ = faults.plant(faults.get("e_drc_spacing"), root=tmp_path)
    assert status == "ERROR" and "fault anchor" in line, line
