"""Physical sign-off of the bitcell (Magic layout -> GDS -> KLayout+Magic DRC -> netgen LVS),
plus negative tests proving the verdicts come from the reports, not from exit codes."""
import re
import shutil

import pytest

from nudrel.physical import layout
from nudrel.core.tools import REPO

# a missing tool is a failure, never a silent skip: the machine kind has them all
MISSING = [t for t in ("magic", "netgen", "klayout", "xschem") if not shutil.which(t)]


def test_tools_present():
    assert not MISSING, f"physical tools not on PATH: {MISSING}"

LAYOUT = REPO / "blocks" / "bitcell" / "layout.tcl"


def faulty_copy(tmp_path, old, new):
    """A scratch copy of the bitcell layout script with one line changed."""
    text = LAYOUT.read_text()
    assert old in text, f"fault anchor {old!r} not in layout.tcl"
    f = tmp_path / "layout.tcl"
    f.write_text(text.replace(old, new, 1))
    return f


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("phys")
    layout.gds("bitcell", out=out)
    return out


def test_bitcell_drc_clean(built):
    r = layout.drc("bitcell", out=built)
    assert r["klayout"] == 0 and r["magic"] == 0, r["verdict"]
    assert r["pass"]


def test_bitcell_lvs_clean(built):
    r = layout.lvs("bitcell", out=built)
    assert r["pass"], r["verdict"]
    assert r["final"] == "Circuits match uniquely."


def test_bitcell_pitch(built):
    bb = layout.bbox("bitcell", out=built)
    assert bb["pitch"] and bb["width"] == pytest.approx(2.11) and bb["height"] == pytest.approx(5.23)


def test_pex_pin_order(built):
    r = layout.pex("bitcell", "c", out=built)
    head = re.search(r"^\.subckt .*$", r["path"].read_text(), re.M).group(0)
    assert head.split() == [".subckt", "bitcell", "bl", "blb", "wl", "vcc", "vss"]
    assert "FLOATING" not in r["path"].read_text()


def test_lvs_fails_on_short(tmp_path):
    """An extra met1 strap from the bl pad to the vss pad: netgen exits 0, LVS must FAIL."""
    lay = faulty_copy(tmp_path, "    # ---- via1 (drawn 0.26) ----",
                      "    r metal1 0.91 1.605 1.2 3.415\n    # ---- via1 (drawn 0.26) ----")
    layout.gds("bitcell", layout=lay, out=tmp_path)
    r = layout.lvs("bitcell", out=tmp_path)
    assert not r["pass"], r["verdict"]


def test_lvs_fails_on_missized_device(tmp_path):
    """Pull-down strip 0.9 um instead of 1.0: topology matches, properties must not."""
    lay = faulty_copy(tmp_path, "r mvndiff 0.15 2.785 1.96 3.785", "r mvndiff 0.15 2.785 1.96 3.685")
    layout.gds("bitcell", layout=lay, out=tmp_path)
    r = layout.lvs("bitcell", out=tmp_path)
    assert not r["pass"], r["verdict"]
    assert "property" in " ".join(r["problems"]).lower(), r["verdict"]


def test_drc_catches_poly_spacing(tmp_path):
    """A poly stub 0.1 um from a gate: both decks must count it."""
    lay = faulty_copy(tmp_path, "    # ---- poly contacts ----",
                      "    r poly 1.015 4.5 1.095 4.6\n    # ---- poly contacts ----")
    layout.gds("bitcell", layout=lay, out=tmp_path)
    r = layout.drc("bitcell", out=tmp_path)
    assert r["klayout"] > 0 and r["magic"] > 0, r["verdict"]
    assert not r["pass"]
