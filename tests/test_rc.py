"""The R+C extraction (physical.pex(block, 'rc')): one capacitance, a connected network.

Each check of nudrel.physical.rc_check passes on our R+C netlists and fails on Magic's own R+C
netlist of the same run (<block>_rc_magic.spice: ext2spice straight after extresist), which
double counts the coupling C and shorts the slice's bitline through its cells' labels.
"""
import re

import pytest

from nudrel.netlist import nodemap
from nudrel.physical import layout as physical
from nudrel.physical import rc_check
from nudrel.sim import pex_view
from nudrel.core.tools import REPO

BLOCKS = rc_check.laid_out_blocks()


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Every laid-out block extracted C-only and R+C into a scratch build folder (the slice's
    layout script writes the GDS of its sub-blocks too)."""
    return rc_check.extract_all(tmp_path_factory.mktemp("rc"))


def magic_raw(out, block):
    return physical._rundir(block, "ext_rc", out) / f"{block}_rc_magic.spice"


def test_every_laid_out_block_is_checked():
    assert {"bitcell", "colmux", "detector", "precharge", "slice", "write_driver"} <= set(BLOCKS)


@pytest.mark.parametrize("block", BLOCKS)
def test_total_c_per_net_matches_c_only(extracted, block):
    r = rc_check.total_c(block, out=extracted)
    assert r["pass"], r["line"]
    rc_text = (extracted / "pex" / f"{block}_pex_rc.spice").read_text()
    assert "R+C" in rc_text.splitlines()[0]
    assert re.search(r"^R\S*\s", rc_text, re.M), "an R+C netlist without a resistor"
    assert "FLOATING" not in rc_text


@pytest.mark.parametrize("block", ["bitcell", "colmux", "slice"])
def test_magic_own_rc_netlist_fails_the_c_check(extracted, block):
    """Magic's own R+C output books the coupling C twice (and drops unlabelled nets' ground C)."""
    r = rc_check.total_c(block, rc_path=magic_raw(extracted, block), out=extracted)
    assert not r["pass"] and abs(r["worst"][3]) > 0.5, r["line"]
    assert r["total_rc"] > 1.5 * r["total_c"], r["line"]


def test_bitline_resistance_against_sheet_resistance(extracted):
    r = rc_check.bitline_r(out=extracted)
    assert r["pass"], r["line"]
    assert 600 < r["length"] < 800, r["line"]          # the array's bitline, not a stub
    assert 0.05 < r["rsh"] < 0.5                        # ohm/sq of a metal, read from the kit
    bad = rc_check.bitline_r(out=extracted, rc_path=magic_raw(extracted, "slice"))
    assert not bad["pass"] and bad["r_ext"] < 10, bad["line"]   # shorted through the labels


def test_bitline_elmore_against_ngspice(extracted):
    r = rc_check.elmore(out=extracted)
    assert r["pass"], r["line"]
    bad = rc_check.elmore(out=extracted, rc_path=magic_raw(extracted, "slice"))
    assert not bad["pass"], bad["line"]


EXT = """scale 1000 1 500000
node "a" 10 100 0 0 m2 0 0
node "b_1_1#" 10 40 0 2000 m1 0 0
node "c" 10 10 0 0 m1 0 0
substrate "gnd" 0 0 0 0 m1 0 0
equiv "a" "x/a"
cap "a" "b_1_1#" 30
cap "a" "c" 0.5
"""
RES = """scale 1000 1 500000
rnode "a" 0 10 0 0 0
rnode "a.n0" 0 30 0 2000 0
rnode "x/a" 0 20 0 4000 0
resist "a" "a.n0" 50
resist "a.n0" "x/a" 50
rnode "b_1_1.t0" 0 1 0 1000 0
rnode "b_1_1.t1" 0 3 0 3000 0
resist "b_1_1.t0" "b_1_1.t1" 10
killnode "b_1_1#"
"""


def caps_of(ext, res):
    """{net: aF} of the rewritten pair, each cap on both nets, subnodes onto their net."""
    out = {}
    for text in (ext, res):
        for l in text.splitlines():
            kw, names, rest = physical._ext_fields(l)
            if kw in ("node", "substrate"):
                out[names[0]] = out.get(names[0], 0) + float(rest[1])
            elif kw == "rnode":
                n = rc_check.net_of(names[0], {"a", "b_1_1#", "c", "gnd"})
                out[n] = out.get(n, 0) + float(rest[1])
            elif kw == "cap":
                for x in names:
                    n = rc_check.net_of(x, {"a", "b_1_1#", "c", "gnd"})
                    out[n] = out.get(n, 0) + float(rest[0])
    return out


def test_rc_merge_keeps_each_nets_c_and_names_labels_apart():
    ext, res, info = physical.rc_merge(EXT, RES)
    got = caps_of(ext, res)
    assert got["a"] == pytest.approx(100 + 30 + 0.5)
    assert got["b_1_1#"] == pytest.approx(40 + 30)      # an unlabelled (killed) net too
    assert got["c"] == pytest.approx(10 + 0.5)
    # ground C in extresist's shares (10:30:20 of a's 100 aF), none left on the node line
    assert '"a.n0" 0 50 ' in res and re.search(r'^node "a" 10 0 ', ext, re.M)
    # the label's subnode 'x/a' is no longer a name of net a (ext2spice would merge it)
    assert '"x/a"' not in res and '"a.l0"' in res and info["labels_renamed"] == 1
    # the small cap stays whole, on the closest pair (a at y 0, c at y 0)
    assert re.search(r'^cap "a" "c" 0.5$', res, re.M)


def test_rc_view_first_line_and_slice_node_map(extracted, tmp_path):
    ex = pex_view.Extractor("rc", quiet=True, out=extracted)
    r = pex_view.compose("slice", "rc", extract=ex, out=tmp_path)
    text = r["path"].read_text()
    assert "R+C" in text.splitlines()[0]
    rows = nodemap.read_map(REPO / "blocks" / "slice" / "layout_nodes.map")
    table = nodemap.resolve(rows, nodemap.node_names(text))
    assert sum(len(v) for k, v in table.items() if k.endswith(".q")) == 256
