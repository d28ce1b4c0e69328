"""Run hygiene: what a sign-off engineer found once and each test here keeps from coming back."""
import ast
import subprocess
from types import SimpleNamespace

import pytest

from nudrel.core import tools
from nudrel.core.tools import REPO
from nudrel.sim import runner


def _git(*args):
    p = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr   # 1: check-ignore matched nothing
    return p.stdout


# --- generated output stays out of git ---------------------------------------------------

def test_gitignore_hides_generated_outputs():
    samples = ["build/x.csv", "blocks/slice/slice.spef", "blocks/slice/slice.def",
               "blocks/slice/magic.log", "a/b.gds", "a/b.raw", "a/b.ext", "a/b.lyrdb",
               "a/b.vcd", "a/b_pex.spice", "a/.spiceinit"]
    hidden = set(_git("check-ignore", "--no-index", *samples).split())
    assert hidden == set(samples), f"not ignored: {sorted(set(samples) - hidden)}"
    tracked = _git("ls-files", "-i", "-c", "--exclude-standard").split()
    assert not tracked, f"tracked files that .gitignore hides: {tracked}"


# --- time-outs are hang guards, never limits -------------------------------------------------

def _py_files():
    return [REPO / f for f in _git("ls-files", "*.py").split()
            if f.split("/")[0] in ("nudrel", "explore", "tests", "cace")]


def test_a_hang_guard_expiry_is_a_failure_naming_the_command():
    with pytest.raises(tools.HangGuardError,
                       match=r"^sleep: timed out after 0\.2 s \(hang guard\): sleep 5$"):
        tools.run(["sleep", "5"], timeout=0.2)


def test_a_hung_ngspice_job_fails_its_bench(tmp_path, monkeypatch):
    """An ngspice process past the runner's hang guard fails the bench at that point."""
    deck = tmp_path / "tb_hang.spice"
    deck.write_text("* figures: x\nR1 a 0 1k\n.control\nshell sleep 3\n.endc\n.end\n")
    monkeypatch.setattr(runner, "HANG_GUARD_S", 0.5)
    with pytest.raises(runner.SimulationError,
                       match=r"bench t_hang .* at tt_27C: ngspice: timed out after 0\.5 s "
                             r"\(hang guard\): .*ngspice -b deck\.spice"):
        runner.run_bench("t_hang", deck, [("tt", 27.0, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "results", workdir=tmp_path / "sim")


def test_every_time_out_is_the_one_hang_guard():
    """A subprocess time-out anywhere but core.tools.run would raise TimeoutExpired, whose
    message says nothing of a hang guard: every tool starts through tools.run."""
    bad = []
    for f in _py_files():
        if f == REPO / "nudrel" / "core" / "tools.py":
            continue
        for node in ast.walk(ast.parse(f.read_text())):
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                    and isinstance(node.func.value, ast.Name) and node.func.value.id == "subprocess"
                    and any(k.arg == "timeout" for k in node.keywords)):
                bad.append(f"{f.relative_to(REPO)}:{node.lineno}")
    assert not bad, f"subprocess time-outs outside nudrel.core.tools.run: {bad}"


def test_bench_reports_its_wall_time_and_fails_only_on_its_benches(monkeypatch, capsys):
    """make bench times the run; a long run is no failure, a failed bench is."""
    from nudrel import cli
    monkeypatch.setattr(runner, "model_load_time", lambda: 5.0)
    monkeypatch.setattr(runner, "STATS", [("b", "j", 20.0)] * 3)
    for sim_rc in (0, 1):
        monkeypatch.setattr(cli, "cmd_sim", lambda a: sim_rc)
        monkeypatch.setattr(cli, "time", SimpleNamespace(time=iter([0.0, 10_000.0]).__next__))
        assert cli.cmd_bench(None) == sim_rc
        out = capsys.readouterr().out
        assert "in 10000 s wall" in out and "MET" not in out, out
