"""Schematic cell nodes of a bench mapped onto the slice's flat extraction, and the m=N fix
of extracted devices: each one shown to catch what it exists for."""
import pytest

from nudrel.netlist import nodemap
from nudrel.physical import layout
from nudrel.netlist import spice
from nudrel.core.tools import REPO

MAP = [("xcol.xcell0.q", "pair_on_0/row_on_0/bitcell_0.q", 1),
       ("xcol.xrows0.q", "pair_*/row_off_*/bitcell_0.q", 3)]
NODES = {"pair_on_0/row_on_0/bitcell_0.q", "pair_on_0/row_off_0/bitcell_0.q",
         "pair_off_1/row_off_0/bitcell_0.q", "pair_off_1/row_off_1/bitcell_0.q", "bl0"}
DECK = """* t
.ic v(xs.xcol.xcell0.q)={vcc} v(xs.xcol.xrows0.q)=0
+ v(other)=1
.control
let qd = v(xs.xcol.xcell0.q) - v(bl0)
meas tran a find v(xs.xcol.xcell0.q) at=1n
.endc
"""


def test_rewrite_expands_ic_and_renames_probes():
    table = nodemap.resolve(MAP, NODES)
    out = nodemap.rewrite(DECK, {"xs": table})
    assert out.count("=0") == 3 and "v(xs.pair_off_1/row_off_1/bitcell_0.q)=0" in out
    assert "v(other)=1" in out and "xcol" not in out
    # '/' is division in a let expression: the vector is quoted there, not in meas
    assert 'let qd = "xs.pair_on_0/row_on_0/bitcell_0.q" - v(bl0)' in out
    assert "find v(xs.pair_on_0/row_on_0/bitcell_0.q)" in out


def test_count_mismatch_and_unknown_node_refused():
    with pytest.raises(nodemap.NodeMapError, match="matches 4 nodes"):
        nodemap.resolve([("xcol.xrows0.q", "pair_*/row_*/bitcell_0.q", 3)], NODES)
    table = nodemap.resolve(MAP, NODES)
    with pytest.raises(nodemap.NodeMapError, match="does not list"):
        nodemap.rewrite(".ic v(xs.xcol.xcell1.q)=0\n", {"xs": table})
    with pytest.raises(nodemap.NodeMapError, match="only .ic"):
        nodemap.rewrite("meas tran a find v(xs.xcol.xrows0.q) at=1n\n", {"xs": table})


def test_slice_map_matches_its_extraction(tmp_path):
    """The committed map against the real flat extraction: 1 accessed + 127 cells per column."""
    g = layout.gds("slice", out=tmp_path)
    r = layout.pex("slice", "c", out=tmp_path)
    rows = nodemap.read_map(REPO / "blocks" / "slice" / "layout_nodes.map")
    table = nodemap.resolve(rows, nodemap.node_names(r["path"].read_text()))
    assert sum(len(v) for k, v in table.items() if k.endswith(".q")) == 256
    assert g


def test_extracted_devices_carry_m(tmp_path):
    """Without m=1 on each extracted device, ngspice applies an instance's m=127 to the
    wiring C but not to the devices (tb_cbl read 107 instead of 155 fF)."""
    layout.gds("bitcell", out=tmp_path)
    text = layout.pex("bitcell", "c", out=tmp_path)["path"].read_text()
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert devs and all(l.rstrip().endswith("m=1") for l in devs)


def test_wire_caps_follow_hierarchy_and_m(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt cell bl vss\nC0 bl vss 0.5f\nC1 bl x 0.25f\n.ends\n"
                   ".subckt top bl vss\nxa bl vss cell m=4\nxb bl vss cell\nC9 bl 0 1f\n.ends\n")
    w = spice.wire_caps("top", spice.read_subckts([net]))
    assert w["bl"] == pytest.approx((0.75 * 5 + 1) * 1e-15)
    assert w["xa.x"] == pytest.approx(1e-15) and w["vss"] == pytest.approx(2.5e-15)


def test_meas_min_max_over_a_multi_cell_node():
    """meas min|max on the m=127 rows becomes one meas per extracted cell and their extreme;
    find on it is still refused (which cell's value would it be?)."""
    table = nodemap.resolve(MAP, NODES)
    out = nodemap.rewrite("    meas tran m0 min v(xs.xcol.xrows0.q) from=1n to=2n\n", {"xs": table})
    lines = out.splitlines()
    assert [l.split()[2] for l in lines[:3]] == ["m0__0", "m0__1", "m0__2"]
    assert "v(xs.pair_off_1/row_off_1/bitcell_0.q) from=1n to=2n" in out
    assert lines[3:] == ["    let m0 = m0__0", "    let m0 = min(m0, m0__1)",
                         "    let m0 = min(m0, m0__2)"]
    out = nodemap.rewrite("meas tran p max v(xs.xcol.xrows0.q) from=1n to=2n\n", {"xs": table})
    assert "let p = max(p, p__2)" in out
    with pytest.raises(nodemap.NodeMapError, match="only .ic"):
        nodemap.rewrite("meas tran a find v(xs.xcol.xrows0.q) at=1n\n", {"xs": table})
