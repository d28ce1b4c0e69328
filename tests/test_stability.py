"""The bitcell stability and precharge rows, their benches and faults
(cheap checks; the simulations themselves run in test_sim_short's short flow)."""
import math
import re

from nudrel.sim import benches
from nudrel.verify import faults
from nudrel.report import hand
from nudrel.sim import runner
from nudrel.core import spec


IDS = hand.STAB_ROWS


def test_rows_exist_with_hand_derived_limits():
    rows = {r.id: r for r in spec.read()}
    lim = hand.stability_limits()
    for rid in IDS:
        r = rows[rid]
        assert math.isnan(r.req_min) and math.isnan(r.req_max), rid
        assert r.reason.startswith("Added (no figure in the original requirement; Hand analysis, section 9)"), rid
        got = r.limit_min if not math.isnan(r.limit_min) else r.limit_max
        assert math.isclose(got, lim[rid] / r.scale, rel_tol=1e-9), (rid, got, lim[rid])


def test_benches_declare_their_figures_and_stay_short():
    figs = {"snm": {"read_snm", "hold_snm"}, "read_snm_mc": {"read_snm_mc"},
            "read_disturb": {"read_disturb_margin"},
            "precharge": {"t_restore_bl", "t_restore_blb", "t_eq"}}
    for name, want in figs.items():
        b = benches.get(name)
        have, dut = runner.header(b.path)
        assert want <= set(have), name
        assert not b.on_demand, name
        assert len(b.points(short=True)) <= len(runner.SHORT), name
    mc = benches.get("read_snm_mc")
    assert mc.sweep == "mc" and mc.mc_runs * runner.instances(mc.path) == 200
    assert mc.runs(short=True) == 1
    assert "@SEED@" in mc.path.read_text()


def test_fault_edits_plant_in_the_current_netlists():
    """The anchors of faults n and o hit the netlists make netlist writes, exactly."""
    for block, sub, edits in (("bitcell", "bitcell", faults.N_EDITS),
                              ("column", "bitcell", faults.N_EDITS),
                              ("precharge", "precharge", faults.O_EDITS)):
        src = runner.netlist_path(block, "schematic")
        text = src.read_text()
        body = re.search(rf"^\.subckt\s+{sub}\b.*?^\.ends\b", text, re.M | re.S | re.I).group(0)
        for pat, repl, count in edits:
            assert len(re.findall(pat, body, flags=re.M)) == count, (block, pat)
    names = [f.name for f in faults.FAULTS]
    assert "n_bitcell_access_3x" in names and "o_precharge_gate_vcc" in names
