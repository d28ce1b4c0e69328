"""The test session's own build folder, and shared fixtures.

make test never writes into the build/ that make signoff uses.  nudrel's modules take the build
folder once, at import, from NUDREL_BUILD (nudrel/core/tools.py): pytest_configure points it at
a folder of this session's own, under pytest's temporary folder, before any test module imports
nudrel (so nudrel is imported here only inside functions); the CLI and make that tests start
inherit it.  The session builds there what the tests need (every block's netlists); the tests
build their GDS and extractions themselves.  At the end, anything created, changed or removed
under the repository's build/ during the session fails it, named.
"""
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
REPO_BUILD = REPO / "build"


def snapshot(root: Path) -> dict:
    """{path: mtime_ns} of root and every file, link and folder under it (links not followed)."""
    out = {str(root): os.lstat(root).st_mtime_ns} if os.path.lexists(root) else {}
    for d, dirs, files in os.walk(root):
        for name in dirs + files:
            p = os.path.join(d, name)
            try:
                out[p] = os.lstat(p).st_mtime_ns
            except FileNotFoundError:   # removed while walking: absent from this snapshot
                pass
    return out


def changes(before: dict, after: dict) -> list:
    """What differs between two snapshots, one line each: created, changed, removed."""
    return ([f"created {p}" for p in sorted(after.keys() - before.keys())]
            + [f"changed {p}" for p in sorted(before.keys() & after.keys()) if before[p] != after[p]]
            + [f"removed {p}" for p in sorted(before.keys() - after.keys())])


@pytest.hookimpl(trylast=True)   # after pytest's own tmp_path set-up
def pytest_configure(config):
    if "nudrel.core.tools" in sys.modules:
        raise pytest.UsageError("nudrel was imported before tests/conftest.py set the session's "
                                "build folder: tests would write into the repository's build/")
    build = config._tmp_path_factory.mktemp("build", numbered=False)
    os.environ["NUDREL_BUILD"] = str(build)
    # matplotlib's cache and config here, not in HOME (a test passes with an empty HOME)
    os.environ["MPLCONFIGDIR"] = str(config._tmp_path_factory.mktemp("mplconfig", numbered=False))
    config.stash[_BEFORE] = snapshot(REPO_BUILD)


_BEFORE = pytest.StashKey[dict]()


def pytest_report_header(config):
    return f"nudrel build folder of this session: {os.environ['NUDREL_BUILD']}"


def pytest_sessionfinish(session, exitstatus):
    if _BEFORE not in session.config.stash:
        return
    diff = changes(session.config.stash[_BEFORE], snapshot(REPO_BUILD))
    if diff:
        tr = session.config.pluginmanager.get_plugin("terminalreporter")
        msg = (f"FAILED: the test session wrote into the repository's build folder {REPO_BUILD} "
               f"({len(diff)} path(s); tests must write into their own folders, "
               f"NUDREL_BUILD={os.environ['NUDREL_BUILD']}):\n  " + "\n  ".join(diff[:40])
               + ("\n  ..." if len(diff) > 40 else ""))
        if tr:
            tr.ensure_newline()
            tr.write_line(msg, red=True, bold=True)
        else:
            print(msg, file=sys.stderr)
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


@pytest.fixture(scope="session", autouse=True)
def session_netlists():
    """Every drawn block's netlists (simulation and LVS views) in the session's build folder,
    as make netlist writes them into build/."""
    from nudrel.netlist import xschem
    return {b: [xschem.netlist(b, lvs=lvs) for lvs in (False, True)] for b in xschem.present()}


@pytest.fixture(scope="session")
def derived_params(tmp_path_factory):
    """Characterise the devices at three corner/temp points and derive parameters from them."""
    from nudrel.model import params
    from nudrel.netlist import xschem
    from nudrel.sim import runner
    tmp = tmp_path_factory.mktemp("params")
    pts = [(c, t, v) for c, t in (("tt", 27.0), ("ss", 70.0), ("ff", 0.0)) for v in runner.VCCS]
    runner.run_bench("device", REPO / "blocks/devices/tb_device.spice", pts, view="test",
                     quiet=True, name="test_device", folder=tmp / "results",
                     workdir=tmp / "sim")
    net = xschem.netlist("slice", lvs=True, outdir=tmp / "netlist")
    return params.derive(device_csv=tmp / "results" / "test_device.csv", netlist=net,
                         out=tmp / "params.json")


@pytest.fixture(scope="session")
def model(derived_params):
    from nudrel.model import params
    from nudrel.model.write_path import Model
    return Model(params.load(derived_params))
