"""The slice's edge fills are measured from the blocks' GDS (nudrel/physical/edges.py): a shape
short of an edge gets its strip, one far inside gets none, and a strip that would land on the
other implant is an error naming the block."""
import klayout.db as db
import pytest

from nudrel.physical import edges


def _gds(tmp_path, shapes, name="blk"):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for (l, d), (x0, y0, x1, y1) in shapes:
        top.shapes(ly.layer(l, d)).insert(db.DBox(x0, y0, x1, y1))
    p = tmp_path / f"{name}.gds"
    ly.write(str(p))
    return p


NSDM, PSDM = (93, 44), (94, 20)


def test_a_shape_short_of_the_edge_gets_a_strip(tmp_path):
    g = _gds(tmp_path, [(NSDM, (0.2, 1.0, 1.5, 2.0)),     # 0.2 short of the left edge
                        (NSDM, (1.0, 5.0, 2.0, 6.0)),     # far from both edges: no strip
                        (PSDM, (3.0, 3.0, 3.9, 3.5))])    # 0.1 short of the right edge (W 4)
    got = edges.measure(g, "blk", 4.0)
    assert ("nsdm", "L", 1.0, 2.0, 0.38) in got
    assert ("psdm", "R", 3.0, 3.5, 0.38) in got
    assert not [s for s in got if s[0] == "nsdm" and s[2] == 5.0]


def test_a_strip_onto_the_other_implant_is_refused(tmp_path):
    g = _gds(tmp_path, [(NSDM, (0.3, 1.0, 1.5, 2.0)), (PSDM, (0.0, 1.5, 0.25, 1.8))])
    with pytest.raises(edges.EdgeError, match="blk: the nsdm strip at its L edge"):
        edges.measure(g, "blk", 4.0)


def test_the_tcl_names_each_block(tmp_path):
    p = edges.write_tcl({"detector": [("nsdm", "L", 1.0, 2.0, 0.38)], "colmux": []},
                        tmp_path / "e.tcl")
    text = p.read_text()
    assert "GENERATED" in text.splitlines()[0]
    assert "set edge_fill(detector) {nsdm L 1 2 0.38}" in text
    assert "set edge_fill(colmux) {}" in text
