"""The input drivers (blocks/input_driver) and the write from a clock edge
(spec row write_time_clk, blocks/slice/tb_write_time_clk.spice)."""
import math

import pandas as pd

from nudrel.core import design, results, spec
from nudrel.core.tools import BUILD, REPO
from nudrel.model import input_driver as drv
from nudrel.netlist import spice
from nudrel.sim import benches, pex_view, runner

POINT = ("tt", 27.0, 3.3)


def test_stage_count_is_even_and_minimises_the_delay():
    p = 0.39
    for F in (1.5, 3.0, 10.0, 41.0, 55.0, 300.0, 1000.0):
        n = drv.stage_count(F, p)
        assert n % 2 == 0 and n >= 2, F
        cost = n * (F ** (1 / n) + p)
        assert all(m * (F ** (1 / m) + p) >= cost for m in range(2, 13, 2)), F
    assert drv.stage_count(2.8, p) == 2 and drv.stage_count(41.0, p) == 4
    assert drv.stage_count(1000.0, p) == 6


def test_gate_loads_are_the_design_sizes_by_hand():
    """The netlist reader against the pins' gate sizes written out from design.toml."""
    z, cgn, cgp, L = design.sizes(), 3.2e-15, 2.7e-15, 0.5
    pw, dw = z["pre_wn"], z["din_wn"]
    want = {
        "pcb": 3 * (2 * z["pre_w"] + z["eq_w"]) * L * cgp,          # 2 precharges + data-line one
        "wl": 2 * 2 * z["cell_pg_w"] * z["cell_l"] * cgn,           # two accessed cells
        "sel0": 2 * z["mux_w"] * L * cgn, "sel1": 2 * z["mux_w"] * L * cgn,
        "din": dw * L * cgn + 2 * dw * L * cgp,                     # MID1
        "we": 3 * pw * L * cgn + 4 * pw * L * cgp,                  # MEA1 + nand MEB1
        "vcon": 0.42 * L * cgn + 0.84 * L * cgp + 0.42 * L * cgp + 0.42 * 1.0 * cgn,  # M1, TP1, TN2
    }
    got = drv.gate_loads(BUILD / "netlist_lvs" / "slice.spice", cgn, cgp)
    for pin in drv.PINS:
        assert math.isclose(got[pin], want[pin], rel_tol=1e-9), (pin, got[pin], want[pin])


def test_netlist_holds_the_design_chains():
    fets = list(spice.flatten("input_driver",
                              spice.read_subckts([BUILD / "netlist_lvs" / "input_driver.spice"])))
    for pin, wns in design.input_driver().items():
        assert len(wns) % 2 == 0 and wns[0] == drv.W_MIN, pin
        for i, wn in enumerate(wns):
            n = [f for f in fets if f.name.lower() == f"xm{pin}{i + 1}_n"]
            p = [f for f in fets if f.name.lower() == f"xm{pin}{i + 1}_p"]
            assert len(n) == len(p) == 1, (pin, i)
            assert math.isclose(n[0].w, wn) and math.isclose(p[0].w, 2 * wn), (pin, i)
        out = [f for f in fets if f.name.lower().startswith(f"xm{pin}{len(wns)}_")]
        assert {f.d for f in out} == {pin}, pin


def test_design_chains_are_the_rule_for_their_loads(tmp_path):
    """Each chain in design.toml is what the sizing rule gives for the pin's load (gate C +
    the slice extraction's wire C, device figures at tt/27 C/3.3 V)."""
    dev_df = runner.run_bench("device", REPO / "blocks/devices/tb_device.spice", [POINT],
                              view="test", folder=tmp_path, name="device", quiet=True)
    dev = drv.device(dev_df, *POINT)
    pex = pex_view.Extractor("c", quiet=True, out=tmp_path)("slice")   # build/pex untouched
    rows = drv.table(BUILD / "netlist_lvs" / "slice.spice", pex, dev, design.input_driver())
    assert [r["pin"] for r in rows if r["design"] != r["wn"]] == []
    by = {r["pin"]: r for r in rows}
    assert by["pcb"]["wire"] > 2 * by["pcb"]["gate"]   # the precharge line over the slice
    assert 2.0 < by["we"]["f"] < 4.5 and by["we"]["N"] == 4


def _trim_table(folder, code):
    """One die's trim code (the test's own: both benches below get the same die)."""
    results.write(results.frame([("trim", "schematic", POINT[0], 27.0, 3.3, -1, "trim_code",
                                  float(code))]), "schematic_trim", folder, {"bench": "trim"})


def test_clocked_write_short_form(tmp_path):
    """One PVT point: every chain switches rail to rail, precharge is off before the word
    line, the clocked write is slower than write_time at the same point (same die) by the
    we chain's delay, and inside its spec limit."""
    _trim_table(tmp_path, 32)
    got = {}
    for name in ("write_time_clk", "write_decided"):
        b = benches.get(name)
        df = runner.run_bench(name, b.path, [POINT], folder=tmp_path, quiet=True,
                              split_vcc=True, workdir=tmp_path / "sim" / name)
        got.update({r.figure: r.value for r in df.itertuples()})
    assert got["drv_swing"] > 0.95, got
    assert got["t_pcb_wl"] > 0.2e-9, got
    assert got["drive_full_clk"] == got["drive_full"], got
    assert got["t_clk_we"] > 0.1e-9, got
    assert got["write_time_clk"] > got["write_time"], got
    # the same q = qb crossing: clock -> we at the pin -> the cell
    assert math.isclose(got["write_time_clk"], got["t_clk_we"] + got["t_write_we"], abs_tol=2e-12)
    row = {r.id: r for r in spec.read()}["write_time_clk"]
    assert got["write_time_clk"] < row.limit_max * row.scale


def test_write_time_clk_row_is_measured_by_its_bench():
    figs, dut = runner.header(benches.get("write_time_clk").path)
    assert "write_time_clk" in figs and "write_time" not in figs   # write_time keeps its bench
    assert dut == ["slice", "input_driver"]
    assert len(benches.get("write_time_clk").points()) == 45
    rows = {r.id: r for r in spec.read()}
    assert math.isnan(rows["write_time_clk"].req_max)
    assert rows["write_time_clk"].limit_max > rows["write_time"].limit_max
    # the derived chain delay pairs the two benches point by point
    from nudrel.verify import derived
    df = pd.DataFrame([("write_decided", "schematic", "tt", 27.0, 3.3, -1, "write_time", 4e-10),
                       ("write_time_clk", "schematic", "tt", 27.0, 3.3, -1, "write_time_clk", 9e-10)],
                      columns=results.COLUMNS)
    d, problems = derived.compute(df)
    assert problems == {}
    v = d[d.figure == "clk_chain_delay"]["value"]
    assert len(v) == 1 and math.isclose(v.iloc[0], 5e-10)
