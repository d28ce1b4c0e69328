"""The short form of every bench, held against the specification: fails when a row fails."""
import subprocess
import sys

from nudrel import physical
from nudrel.tools import BUILD, REPO

SHORT = BUILD / "results_short"


def cli(*args):
    p = subprocess.run([sys.executable, "-m", "nudrel.cli", *args], cwd=REPO,
                       capture_output=True, text=True, timeout=3000)
    return p.returncode, p.stdout + p.stderr


def test_short_form_meets_every_spec_row():
    for f in SHORT.glob("*.csv"):
        f.unlink()
    rc, out = cli("netlist")
    assert rc == 0, out
    rc, out = cli("sim", "--short")
    assert rc == 0, out
    for block in ("bitcell", "write_driver", "detector"):
        physical.gds(block)
    physical.pitch(out=SHORT)
    rc, out = cli("check", "--short")
    print(out)
    assert rc == 0, "spec rows fail in the short form:\n" + out
