"""Every laid-out block: GDS from its script, zero DRC on both decks, LVS unique match with sizes."""
import pytest

from nudrel.physical import layout
from nudrel.core.tools import BUILD, REPO

LAID_OUT = sorted(p.parent.name for p in (REPO / "blocks").glob("*/layout.tcl"))


def test_the_blocks_the_issue_names_are_laid_out():
    assert {"bitcell", "write_driver", "detector", "slice"} <= set(LAID_OUT)


@pytest.mark.parametrize("block", LAID_OUT)
def test_drc_and_lvs_clean(block):
    layout.gds(block)
    d = layout.drc(block)
    assert d["pass"], d["verdict"]
    assert d["klayout"] == 0 and d["magic"] == 0
    lv = layout.lvs(block)
    assert lv["pass"], lv["verdict"]


def test_pitch_row_from_gds():
    for b in ("bitcell", "write_driver", "detector"):
        layout.gds(b)
    widths, ratio = layout.pitch(out=BUILD / "test_pitch")
    assert ratio <= 1.0, widths
