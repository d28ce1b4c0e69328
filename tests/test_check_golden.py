"""make check's table is the same after a restructuring: the check on the synthetic results of
tests/cases/check_golden.py prints exactly tests/cases/check_golden.txt (captured from the code
before the package was split by concern).  A change of the check's logic or format must show
here and be regenerated on purpose, in review."""
import contextlib
import importlib.util
import io

from nudrel.core import spec
from nudrel.core.tools import REPO
from nudrel.verify import check

CASES = REPO / "tests" / "cases"


def _golden_inputs():
    s = importlib.util.spec_from_file_location("check_golden", CASES / "check_golden.py")
    mod = importlib.util.module_from_spec(s)
    s.loader.exec_module(mod)
    return mod


def _table(rows):
    buf = io.StringIO()
    with contextlib.redirect_stdout(buf):
        check.report(check.evaluate(rows, _golden_inputs().frame(rows), "schematic"))
    return buf.getvalue()


def test_check_table_unchanged():
    assert _table(spec.read()) == (CASES / "check_golden.txt").read_text()


def test_golden_comparison_can_fail(tmp_path):
    """A limit moved in a scratch spec changes the table (the comparison is not blind)."""
    text = spec.SPEC.read_text().replace(",V,3.15,3.50,", ",V,3.20,3.45,", 1)  # tightened
    assert text != spec.SPEC.read_text()
    p = tmp_path / "spec.csv"
    p.write_text(text)
    assert _table(spec.read(p)) != (CASES / "check_golden.txt").read_text()
