"""Slices tiled as a word places them (nudrel/physical/tile.py): two copies at the 4.22 um pitch, mirrored
about the shared edge and side by side; zero DRC on both decks and a unique LVS match of each
tile.  The 16-copy tiles run in `make tile`."""
import pytest

from nudrel.physical import layout as physical
from nudrel.physical import tile


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The slice GDS (and its sub-blocks) from the layout scripts, in a scratch build folder."""
    out = tmp_path_factory.mktemp("tile")
    physical.gds("slice", out=out)
    return out


@pytest.mark.parametrize("orient", tile.ORIENTS)
def test_two_slices_tile_clean(built, orient):
    r = tile.check(orient, 2, out=built / "tile", slice_out=built)
    assert r["klayout"] == 0 and r["magic"] == 0, r["verdict"]
    assert r["lvs"]["final"] == "Circuits match uniquely.", r["verdict"]
    assert r["lvs"]["pass"] and r["pass"], r["verdict"]


def test_mirrored_tile_mirrors_both_edges(built):
    """Two copies mirrored meet right edge to right edge only; three also meet left to left."""
    name, _ = tile.build("mirrored", 3, out=built / "tile", slice_out=built)
    g = physical.gds_path(name, built / "tile")
    kl = physical.drc_klayout(name, g.with_name(f"{name}_flat.gds"), built / "tile")
    assert sum(kl.values()) == 0, kl


def test_lvs_holds_the_shared_nets(built):
    """A tile that calls a net shared which the layout keeps apart (sel0: one pin label on each
    copy's net, one schematic net) must fail LVS."""
    wrong = tile.SHARED + ("sel0",)
    name, _ = tile.build("side", 2, out=built / "tile", slice_out=built, shared=wrong)
    wrong = tile.netlist(name, 2, built / "tile", shared=wrong)
    r = physical.lvs(name, built / "tile", sch=wrong, flat=False)
    assert not r["pass"], r["verdict"]
