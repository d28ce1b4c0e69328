"""Behavioural Verilog of the column slice: the testbench passes with plausible
timing and fails when the half-drive write time exceeds the write pulse."""
import os
import shutil
from pathlib import Path

import pytest

from nudrel.core.tools import run

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "verilog" / "run.sh"



def test_iverilog_present():  # a missing tool is a failure, never a skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog/vvp not on PATH"


def _run(tmp_path, full_ps, half_ps, pre_ps, *extra):
    (tmp_path / "timing.vh").write_text(
        f"`define T_WRITE_FULL_PS {full_ps}\n"
        f"`define T_WRITE_HALF_PS {half_ps}\n"
        f"`define T_PRECHARGE_PS {pre_ps}\n")
    env = dict(os.environ, VVP_OUT=str(tmp_path / "tb_slice.vvp"))
    return run(["sh", RUN, tmp_path, *extra], cwd=ROOT, env=env, timeout=120)


def test_slice_pass(tmp_path):
    r = _run(tmp_path, 1200.0, 2600.0, 800.0)
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    assert "PASS" in lines and "FAIL" not in r.stdout
    assert any(l.startswith("reads checked 135/135") for l in lines)
    assert "short write at high supply not taken" in r.stdout


def test_slice_fails_when_half_write_too_slow(tmp_path):
    # half-drive write time longer than the testbench's 10 ns write pulse:
    # writes at high supply must not take, so the testbench must report FAIL
    r = _run(tmp_path, 1200, 20000, 800)
    assert r.returncode != 0
    assert "FAIL" in r.stdout and "PASS" not in r.stdout.splitlines()


def test_slice_fails_when_pulse_too_short(tmp_path):
    # same timing as the passing case, but a write pulse below T_WRITE_HALF_PS
    r = _run(tmp_path, 1200, 2600, 800, "-Ptb_slice.WPULSE_PS=2000.0")
    assert r.returncode != 0
    assert "FAIL" in r.stdout
