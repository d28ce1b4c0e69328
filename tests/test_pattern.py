"""Pattern test of the 8x8 array (nudrel/verify/pattern*.py), short form: checkerboard at
tt/27 C 3.6 V (half drive).  The transistor-level reads must all be right and agree with
the behavioural Verilog read by read; a stuck-at-0 cell planted in a scratch netlist and a
deliberately wrong expected value must each make the check FAIL at that cell."""
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from nudrel.verify import pattern, pattern_deck, pattern_verilog
from nudrel.core.tools import BUILD



def test_inputs_present():  # a missing tool or netlist fails, never skips
    assert shutil.which("ngspice"), "ngspice not on PATH"
    assert (BUILD / "netlist" / "array8.spice").is_file(), "run make netlist"

POINT = pattern_deck.SHORT_POINTS[0]
STUCK = (4, 3)          # row 4, column 3: checkerboard writes 1 there, the cell is stuck at 0


@pytest.fixture(scope="module")
def runs(tmp_path_factory, derived_params):
    tmp = tmp_path_factory.mktemp("pattern")
    ops = pattern_deck.operations(pattern_deck.SEQUENCES["short"])
    inc, _, _, tm = pattern_verilog.timing(tmp / "verilog", derived_params)
    stuck = pattern_deck.stuck_netlists(tmp / "stuck", STUCK[1], STUCK[0])
    # the detector trimmed as its die would be; the stuck cell is in the array, not the
    # detector, so the stuck run's die gets the same code: its trim table is the good run's
    pattern.trim_codes([POINT], tmp / "good")
    shutil.copytree(tmp / "good" / "trim", tmp / "stuck" / "trim", ignore=shutil.ignore_patterns("sim"))
    with ThreadPoolExecutor(2) as pool:
        good = pool.submit(pattern.run_point, ops, POINT, tm, None, tmp / "good")
        bad = pool.submit(pattern.run_point, ops, POINT, tm, stuck, tmp / "stuck", "_stuck")
        return ops, tm, inc, tmp, good.result(), bad.result()


def test_short_pattern_passes_and_verilog_agrees(runs):
    ops, tm, inc, tmp, good, _ = runs
    assert not good.full                                   # 3.6 V: half drive
    assert len(good.expected) == 64 and good.errors() == [] and good.state_err == []
    vfull, vreads = pattern_verilog.run_verilog(ops, [3600], tm, inc, tmp / "verilog")
    bad, lines = pattern_verilog.agreement(ops, [good], vfull, vreads)
    assert bad == 0, "\n".join(lines)


def test_stuck_cell_fails_at_that_cell(runs):
    ops, *_, bad = runs
    errs = bad.errors()
    assert errs and {(r, j) for _, r, j in errs} == {STUCK}
    total, lines = pattern.report([bad], ops)
    assert total == 1
    assert any(f"FAIL cell row {STUCK[0]} col {STUCK[1]}" in l for l in lines)


def test_wrong_expected_value_fails_at_that_cell(runs):
    ops, *_, good, _ = runs
    key = next(k for k in good.expected if k[1:] == (2, 5))      # row 2, column 5
    res = good.with_expected({key: 1 - good.expected[key]})
    assert res.errors() == [key]
    assert res.error_map()[2][5] == 1
    total, lines = pattern.report([res], ops)
    assert total == 1 and any("FAIL cell row 2 col 5" in l for l in lines)
