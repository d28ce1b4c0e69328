"""The behavioural Verilog's timing is the model's: timing.vh's required write
times equal Model.write_delay at the same PVT point, and tb_slice shows a pulse just longer
than each required time writes and one just shorter does not, at half and at full drive."""
import os

import pytest

from nudrel.model import verilog_timing
from nudrel.model.write_path import Model
from nudrel.model import params
from nudrel.core.tools import REPO, run


def test_timing_vh_equals_the_model(derived_params, tmp_path):
    vh, tf, th = verilog_timing.write(tmp_path / "timing.vh", derived_params)
    got = verilog_timing.read(vh)
    m = Model(params.load(derived_params))
    p = verilog_timing.POINT
    assert got["T_WRITE_FULL_PS"] == pytest.approx(
        m.write_delay(p["lo"], "full", p["corner"], p["temp"]) * 1e12, abs=0.05)
    assert got["T_WRITE_HALF_PS"] == pytest.approx(
        m.write_delay(p["hi"], "half", p["corner"], p["temp"]) * 1e12, abs=0.05)
    assert got["T_PRECHARGE_PS"] == pytest.approx(m.d["t_precharge"] * 1e12, abs=0.05)
    assert verilog_timing.verify(vh, derived_params) == []
    # a Verilog timing 3x slower than the model at half drive is named
    text = vh.read_text().replace(f"T_WRITE_HALF_PS {got['T_WRITE_HALF_PS']:.1f}",
                                  f"T_WRITE_HALF_PS {3 * got['T_WRITE_HALF_PS']:.1f}")
    vh.write_text(text)
    why = verilog_timing.verify(vh, derived_params)
    assert len(why) == 1 and why[0].startswith("T_WRITE_HALF_PS")


def test_testbench_edges_at_the_model_timing(derived_params, tmp_path):
    verilog_timing.write(tmp_path / "timing.vh", derived_params)
    env = dict(os.environ, VVP_OUT=str(tmp_path / "tb.vvp"))
    p = run(["sh", REPO / "verilog" / "run.sh", tmp_path], cwd=REPO, env=env, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    for drive in ("half", "full"):
        assert any(l.startswith(f"ok: {drive} drive") and l.endswith(") writes")
                   for l in p.stdout.splitlines()), p.stdout
        assert any(l.startswith(f"ok: {drive} drive") and "does not write" in l
                   for l in p.stdout.splitlines()), p.stdout

