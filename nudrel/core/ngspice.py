"""The one place the repository starts ngspice (benches, checks, explorations, tests).

run() writes the run folder's .spiceinit before every start: one thread per process (the flow
runs jobs() processes side by side, so threads inside each would oversubscribe the cores and
make timings and results depend on the machine) and the kit's parse mode (ngbehavior=hsa, which
moves the detector's trip by tens of mV).  CACE starts its own ngspice with cace/spiceinit,
which holds the same text (tests/test_hygiene.py)."""
from pathlib import Path

from .tools import run as run_tool, tool

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(deck, cwd, *, timeout: float, what: str = "ngspice"):
    """`ngspice -b deck` in cwd with the .spiceinit above; timeout is a hang guard
    (core.tools.run).  Returns the CompletedProcess: the caller reads its log and outputs."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / ".spiceinit").write_text(SPICEINIT)
    return run_tool([tool("ngspice"), "-b", deck], cwd=cwd, timeout=timeout, what=what)
