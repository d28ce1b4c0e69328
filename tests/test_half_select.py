"""The write's half-selected column and the unwritten bitline's sag.

Cheap checks of the rows, benches and hand-derived limits, and one simulation: a cell with a
weak '0'-side half (pull-down narrow, access device wide) planted in a scratch copy of the slice
netlist must make tb_half_select count a flip and lose its margin at one PVT point (fault p of
nudrel/verify/faults.py).  The clean design's figures run in test_sim_short's short flow."""
import math
import os
import re
import shutil

import pandas as pd

from nudrel.core import results, spec
from nudrel.report import hand
from nudrel.sim import benches, runner
from nudrel.verify import derived, faults


def test_rows_exist_with_hand_derived_limits():
    rows = {r.id: r for r in spec.read()}
    lim = hand.half_select_limits()
    for rid in hand.HS_ROWS:
        r = rows[rid]
        assert math.isnan(r.req_min) and math.isnan(r.req_max), rid
        assert r.reason.startswith("Added (no figure in the original requirement; Hand analysis, section 10)"), rid
        got = r.limit_min if not math.isnan(r.limit_min) else r.limit_max
        assert math.isclose(got, lim[rid] / r.scale, rel_tol=1e-9, abs_tol=1e-12), (rid, got)
    # the PVT rows must not read as Monte Carlo rows (check.mc_problems), the MC rows must
    for rid in hand.HS_ROWS:
        assert ("monte carlo" in rows[rid].conditions.lower()) == rid.endswith("_mc"), rid


def test_benches_declare_their_figures():
    b = benches.get("half_select")
    figs, dut = runner.header(b.path)
    assert {"half_select_flips", "half_select_margin", "half_select_snm", "hs_sag_v"} <= set(figs)
    assert dut == ["slice"] and runner.aux_blocks(b.path) == ["bitcell"]
    assert not b.on_demand and b.sweep == "pvt"
    assert len(b.points()) == 45 and b.points(short=True) == [("ss", 70.0, 3.0)]
    mc = benches.get("half_select_mc")
    figs, dut = runner.header(mc.path)
    assert {"hs_mc_flips", "hs_mc_margin"} <= set(figs) and dut == ["column"]
    assert mc.sweep == "mc" and mc.mc_runs * runner.instances(mc.path) == 200
    # the short form keeps the 20 samples half_select_margin_mc needs (derived.half_select_mc)
    assert mc.runs(short=True) * runner.instances(mc.path) == 20
    assert "@SEED@" in mc.path.read_text()


def test_dc_cells_run_in_a_circuit_of_their_own():
    """tb_half_select's trip and SNM cells and tb_read_disturb's trip cell sit in a companion
    circuit with the deck's @INCLUDES@ (the same bitcell subckt), so no DC point solves the
    slice or column; the invalid-point guards are FAIL lines (let x = 0/0 does nothing)."""
    def cells(text):
        return {l.split()[0].lower() for l in text.splitlines()
                if re.match(r"x\S*\s.*\sbitcell\s*$", l, re.I)}
    for name, want in (("half_select", {"xt", "xsa", "xsb"}), ("read_disturb", {"xt"})):
        deck = benches.get(name).path
        comp = runner.companions(deck)
        assert [c.name for c in comp] == [f"tb_{name}_cells.spice"], name
        main, side = deck.read_text(), comp[0].read_text()
        assert cells(main) == set() and cells(side) == want, name
        assert "@INCLUDES@" in side and re.search(r"^\s*dc\s", side, re.M) is None, name
        assert "0/0" not in main, name
    hs = benches.get("half_select").path.read_text()
    assert len(re.findall(r'echo "FAIL \$vcc [^"]+" >> @OUT@', hs)) == 2


def test_mc_reduction_counts_flips_and_takes_mean_less_six_sigma():
    rows = [("half_select_mc", "schematic", "sf_mm", 70.0, 3.0, k, f, v)
            for k in range(25) for f, v in (("hs_mc_margin", 0.9 + 0.01 * (k % 5)),
                                            ("hs_mc_flips", 127.0 if k == 3 else 0.0))]
    df = results.frame(rows)
    got = {r[6]: r[7] for r in derived.half_select_mc(df, "schematic")}
    m = pd.Series([0.9 + 0.01 * (k % 5) for k in range(25)])
    assert got["half_select_flips_mc"] == 127.0
    assert math.isclose(got["half_select_margin_mc"], m.mean() - 6 * m.std(ddof=1))
    # fewer than 20 samples: no sigma worth holding, no margin row
    few = results.frame([r for r in rows if r[5] < 10])
    assert {r[6] for r in derived.half_select_mc(few, "schematic")} == {"half_select_flips_mc"}


def test_hand_sag_pieces():
    """The mux clamp solves V = vcc - Vt(V) and rises with vcc; no body effect gives vcc - Vt."""
    v = hand.mux_clamp(3.0, 0.8, 1.0)
    assert math.isclose(v, 3.0 - hand.body_vt(0.8, 1.0, v), abs_tol=1e-6)
    assert hand.mux_clamp(3.6, 0.8, 1.0) > v
    assert math.isclose(hand.mux_clamp(3.0, 0.8, 0.8), 2.2, abs_tol=1e-6)
    v0, i = hand.read_current(3.3, 0.8, 135e-6, {"cell_pd_w": 1.0, "cell_pg_w": 0.6, "cell_l": 0.5})
    assert 0 < v0 < 1.0 and 0 < i < 1e-3


def test_planted_weak_cell_is_caught(tmp_path):
    """Fault p at one point: tb_half_select on a slice whose cells have a weak '0'-side half
    (MPD2 0.42 x W, MPG2 6 x W) must
    fail half_select_flips and half_select_margin (the measurement sees a flip)."""
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    assert runner.netlist_path("slice", "schematic").is_file(), "run 'make netlist'"
    dets = faults.fault_p(tmp_path)
    assert [d.check for d in dets] == ["spec half_select_flips", "spec half_select_margin"]
    assert all(d.caught for d in dets), [d.evidence for d in dets]
    df = results.read_all(tmp_path / "results")
    assert df[df.figure == "half_select_flips"].value.max() >= 1


def test_aux_block_included_only_where_no_dut_netlist_defines_it(tmp_path):
    """'* aux: bitcell': the schematic slice carries the bitcell (no second definition: ngspice
    fails on the slice's m= parameters after one), the flat extraction does not."""
    deck = benches.get("half_select").path
    sch = runner.include_paths("t", deck, ["slice"], "schematic")
    assert sch == [runner.netlist_path("slice", "schematic")]
    flat = tmp_path / "slice_flat.spice"
    flat.write_text(".subckt slice a b\nC1 a b 1f\n.ends\n")
    cell = tmp_path / "bitcell.spice"
    cell.write_text(".subckt bitcell bl blb wl vcc vss\n.ends\n")
    got = runner.include_paths("t", deck, ["slice"], "pex", {"slice": flat, "bitcell": cell})
    assert got == [flat, cell]
