"""make builds what a target needs: each target run in a clean copy of the work tree (no build/,
the venv shared) either succeeds, building its inputs through make's own dependencies, or
stops with a one-line error naming the command that makes the missing input."""
import os
import shutil
import subprocess

import pytest

from nudrel.core.tools import REPO, run


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The tracked files as they are in the work tree, timestamps kept (so the shared venv's
    stamp stays newer than requirements.txt), and the venv linked in."""
    dst = tmp_path_factory.mktemp("clean") / "repo"
    files = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for f in filter(None, files):
        if (REPO / f).is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(REPO / f, dst / f)
    (dst / ".venv").symlink_to(REPO / ".venv")
    assert not (dst / "build").exists()
    return dst


def make(repo, *args, timeout=4 * 3600):   # a hang guard: make verilog runs benches for minutes
    env = dict(os.environ, NUDREL_JOBS=os.environ.get("NUDREL_JOBS", str(len(os.sched_getaffinity(0)))))
    env.pop("NUDREL_BUILD", None)   # the clean copy builds into its own build/, as a clone does
    p = run(["make", "--no-print-directory", *args], cwd=repo, timeout=timeout, env=env)
    return p.returncode, p.stdout + p.stderr


def test_block_drc_from_clean(clean):
    rc, log = make(clean, "-C", "blocks/bitcell", "drc")
    assert rc == 0 and "drc bitcell: PASS" in log, log[-2000:]


def test_verilog_from_clean(clean):
    """verilog -> params -> the device and C_bl benches, all by make's dependencies."""
    rc, log = make(clean, "verilog")
    assert rc == 0, log[-2000:]
    assert "schematic_device.csv missing: running the device bench first" in log, log[-2000:]
    assert "\nPASS\n" in log, log[-2000:]            # verilog/run.sh: the testbench's verdict


def test_datasheet_from_clean_names_the_command(clean):
    """(runs after test_verilog_from_clean: some tables exist, most do not)"""
    rc, log = make(clean, "datasheet")
    err = [l for l in log.splitlines() if l.startswith("datasheet:")]
    assert rc != 0 and len(err) == 1 and "make signoff" in err[0], log


@pytest.mark.parametrize("target,needs", [("pattern", ["netlist", "params"]),
                                          ("compare", ["netlist"])])
def test_long_targets_build_their_inputs(clean, target, needs):
    """pattern and compare run for many minutes: their dependency chains are read, not run."""
    rc, log = make(clean, "-n", target)
    assert rc == 0, log
    for n in needs:
        assert f"nudrel.cli {n}" in log, f"make {target} does not build '{n}' first:\n{log}"
