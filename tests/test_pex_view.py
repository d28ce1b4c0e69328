"""The extracted ('pex') view: laid-out blocks swapped in by name, pins checked, and a
short tt/27 C detector trip on the extracted view against the schematic one."""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from nudrel.sim import benches
from nudrel.sim import pex_view
from nudrel.sim import runner
from nudrel.core.tools import BUILD, REPO


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    """Column and detector views built from scratch GDS/extraction (build/ untouched)."""
    root = tmp_path_factory.mktemp("pexview")
    ex = pex_view.Extractor("c", quiet=True, out=root)
    return root, {top: pex_view.compose(top, "c", extract=ex, out=root / "view")
                  for top in ("column", "detector")}


def _body(text, name):
    return pex_view.subckt_text(text, name)[1]


def test_column_view_swaps_laid_out_blocks(views):
    _, v = views
    r = v["column"]
    text = r["path"].read_text()
    subs = ["bitcell", "colmux", "precharge", "write_driver"]
    laid = [b for b in subs if (REPO / "blocks" / b / "layout.tcl").is_file()]
    assert sorted(r["extracted"]) == laid
    assert sorted(r["schematic"]) == [b for b in subs if b not in laid]
    for name in ("bitcell", "write_driver", "precharge", "colmux", "column"):
        assert len(re.findall(rf"^\.subckt\s+{name}\b", text, re.M)) == 1, name
    # extracted devices (Magic names X0, X1 ...) and parasitic caps, no schematic devices
    cell, drv = _body(text, "bitcell"), _body(text, "write_driver")
    assert "XMPU1" not in cell and re.search(r"^X0 ", cell, re.M) and re.search(r"^C\d+ ", cell, re.M)
    assert "XMID1_p" not in drv and re.search(r"^X0 ", drv, re.M)
    # every sub-block is either its extraction (Magic's X0 ...) or its schematic (XM...)
    for b, sch_dev in (("precharge", "XMP1 "), ("colmux", "XMS0 ")):
        body = _body(text, b)
        assert (re.search(r"^X0 ", body, re.M) and sch_dev not in body) if b in laid \
            else sch_dev in body, b
    head = "".join(text.splitlines(True)[:5])
    line = next(l for l in head.splitlines() if "extracted from layout:" in l)
    assert sorted(line.split(":", 1)[1].split()) == laid
    rest = next(l for l in head.splitlines() if "still schematic (no layout yet):" in l)
    assert sorted(rest.split(":", 1)[1].split()) == (sorted(set(subs) - set(laid)) or ["(none)"])
    # pin order of the extracted subckts is the schematic's
    sch = (BUILD / "netlist" / "column.spice").read_text()
    for name in ("bitcell", "write_driver"):
        assert pex_view.subckt_text(text, name)[0] == pex_view.subckt_text(sch, name)[0]


def test_detector_view_is_its_own_extraction(views):
    _, v = views
    r = v["detector"]
    assert r["extracted"] == ["detector"] and r["schematic"] == []
    assert "XM1 " not in r["path"].read_text()


def test_pin_order_mismatch_raises(tmp_path):
    sch = (BUILD / "netlist" / "column.spice").read_text()
    fakes = {}
    for name in ("bitcell", "write_driver"):
        pins, body = pex_view.subckt_text(sch, name)
        if name == "bitcell":  # same pins, bl and blb swapped
            body = body.replace(".subckt bitcell bl blb", ".subckt bitcell blb bl", 1)
        f = tmp_path / f"{name}_fake.spice"
        f.write_text(body)
        fakes[name] = f
    with pytest.raises(pex_view.PexViewError, match="bitcell: extracted pins"):
        pex_view.compose("column", extract=fakes.__getitem__, out=tmp_path / "view")


def test_detector_trip_pex_near_schematic(views, tmp_path):
    root, v = views
    # the trip as the chip decides it (one strobe): the extraction's capacitance slows the
    # decision, so this also holds the extracted detector's settling near the schematic's
    b = benches.get("trip_strobed")
    figs, _ = runner.header(b.path)
    (job,) = runner.jobs_for("trip_strobed", b.path, [("tt", 27.0, 3.3)])
    job.trim = 32   # one trim code for both views (the pins are static inputs)
    nets = {"schematic": BUILD / "netlist" / "detector.spice", "pex": v["detector"]["path"]}
    with ThreadPoolExecutor(2) as pool:  # the two ngspice runs side by side
        futs = {view: pool.submit(runner.run_job, job, figs, f".include {net}", tmp_path / view,
                                  view) for view, net in nets.items()}
    trip = {view: [r[-1] for r in f.result() if r[-2] == "trip_v"][0]
            for view, f in futs.items()}
    assert 3.0 < trip["schematic"] < 3.8
    assert abs(trip["pex"] - trip["schematic"]) < 0.05, trip


def test_view_mode_reads_the_header(tmp_path):
    """The datasheet names the extraction it quotes from the view's first line."""
    from nudrel.sim.pex_view import view_mode
    assert view_mode("slice", tmp_path) == "none"
    (tmp_path / "slice_pex.spice").write_text("* slice: pex view (R+C extraction, Magic)\n")
    assert view_mode("slice", tmp_path) == "R+C"
    (tmp_path / "slice_pex.spice").write_text("* slice: pex view (C-only extraction, Magic)\n")
    assert view_mode("slice", tmp_path) == "C-only"
