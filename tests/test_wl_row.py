"""The wordline row: its bench deck is what the generator writes from a fresh
extraction, its RC ladder holds against the row's R+C extraction, and the far cell's figures at
one point (tt, 27 C, 3.3 V) meet their spec rows, while the same row without its strap fails
wl_delay_far (the bench sees a missing strap).  About 1.5 minutes on two cores."""
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from nudrel.core import design, spec
from nudrel.core.tools import REPO
from nudrel.physical import layout, wl_ladder
from nudrel.sim import benches, runner, wl_write_deck
from nudrel.verify import derived

POINT = [("tt", 27.0, 3.3)]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("wl_row_phys")
    layout.gds("wl_row", out=out)
    layout.pex("wl_row", "c", out=out)
    layout.pex("wl_row", "rc", out=out)
    return out


def test_deck_is_the_generator_output(extracted):
    want = wl_write_deck.deck(wl_ladder.wire_c(extracted))
    assert (REPO / "blocks/wl_row/tb_wl_write.spice").read_text() == want, \
        "tb_wl_write.spice is stale: run make decks"


def test_ladder_against_extraction(extracted):
    c = wl_ladder.check(extracted)
    assert c["pass"], c["line"]
    # and the comparison can fail: the ladder without its strap is far above the extraction
    bare = wl_ladder.ladder_r(strap=False)
    assert max(bare.values()) > (1 + wl_ladder.RMAX_OVER) * max(r[2] for r in c["rows"])


def _limit(row_id):
    return next(r for r in spec.read() if r.id == row_id)


def test_far_cell_meets_its_rows_and_a_missing_strap_fails(tmp_path):
    bare = tmp_path / "tb_wl_write_nostrap.spice"
    bare.write_text(_bare_from_committed())
    deck = benches.get("wl_write").path

    def run(args):
        name, d = args
        return runner.run_bench("wl_write", d, POINT, name=name, folder=tmp_path,
                                workdir=tmp_path / name, quiet=True)

    with ThreadPoolExecutor(2) as pool:
        ok, nostrap = pool.map(run, [("strapped", deck), ("nostrap", bare)])
    d, _ = derived.compute(ok)
    val = {f: float(g["value"].iloc[0]) for f, g in ok.groupby("figure")}
    val.update({f: float(g["value"].iloc[0]) for f, g in d.groupby("figure")})
    for row_id in ("wl_delay_far", "wl_delay_max", "write_time_far", "far_unwritten"):
        r = _limit(row_id)
        assert val[row_id] / r.scale <= r.limit_max, (row_id, val[row_id])
    far_bare = float(nostrap[nostrap.figure == "wl_delay_far"]["value"].iloc[0])
    r = _limit("wl_delay_far")
    assert far_bare / r.scale > r.limit_max, f"no strap, yet wl_delay_far {far_bare} passes"
    assert not math.isnan(val["wl_near"]) and val["wl_near"] > 0


def _bare_from_committed():
    """The no-strap deck with the committed deck's wire C (no extraction needed)."""
    import re
    text = (REPO / "blocks/wl_row/tb_wl_write.spice").read_text()
    c_cell = float(re.search(r"^Cw0 c0 0 (\S+)$", text, re.M).group(1))
    n = design.wordline()["row_cells"]
    return wl_write_deck.deck(c_cell * n, strap=False)
