"""One bench at one PVT point, run in the work tree this file lies in (a scratch copy with a
planted defect, tests/planted.py): the cheap run tests/test_planted_defects.py holds a deck to.

    python tests/one_point.py BENCH CORNER TEMP VCC

Runs the bench's deck (nudrel/sim/benches.py) through nudrel.sim.runner.run_bench at that one
point, into one_point/<bench>/ of the build folder (NUDREL_BUILD: in a test, the session's),
whose DUT netlists it uses.  A deck wired with the die's trim code gets code 32, written as the
trim bench's table (as tests/test_input_driver.py gives its die; one trim run would cost a
minute of CPU): at code 32 the schematic detector trips at 3.18-3.58 V over ff, tt and ss at
27 C (the trim bench's trip_code32_v), between the drives tb_write_sweep forces through the
strobe (vdec 3.0 V full, 4.2 V half).  Prints each figure, or 'FAILED: ' and the runner's
error and exits 1.
"""
import sys
from pathlib import Path

TREE = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(TREE))   # the tree's own nudrel, not another checkout's

from nudrel.core import results  # noqa: E402
from nudrel.core.tools import BUILD  # noqa: E402
from nudrel.sim import benches, runner  # noqa: E402

TRIM_CODE = 32


def main(argv):
    name, corner, temp, vcc = argv
    b = benches.get(name)
    point = (corner, float(temp), float(vcc))
    out = BUILD / "one_point" / name
    if b.needs_trim():
        results.write(results.frame([("trim", "schematic", corner, 27.0, 3.3, -1, "trim_code",
                                      float(TRIM_CODE))]), "schematic_trim", out, {"bench": "trim"})
    try:
        df = runner.run_bench(b.name, b.path, [point], folder=out, workdir=out / "sim",
                              split_vcc=b.split_vcc, quiet=True)
    except runner.SimulationError as e:
        print(f"FAILED: {e}")
        return 1
    for r in df.itertuples():
        print(f"{r.figure} {r.corner} {r.temp:g} {r.vcc:g} {r.value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
