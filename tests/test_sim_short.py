"""The short form of every bench, held against the specification: fails when a row fails."""
import sys

from nudrel.physical import layout
from nudrel.core.tools import BUILD, REPO, run

SHORT = BUILD / "results_short"


def cli(*args):
    # hang guard only: the short benches take minutes to an hour, with the cores the machine gives
    p = run([sys.executable, "-m", "nudrel.cli", *args], cwd=REPO, timeout=4 * 3600)
    return p.returncode, p.stdout + p.stderr


def test_short_form_meets_every_spec_row():
    for f in [*SHORT.glob("*.csv"), *SHORT.glob("*.prov.json")]:  # tables and their records
        f.unlink()
    rc, out = cli("netlist")
    assert rc == 0, out
    rc, out = cli("sim", "--short")
    assert rc == 0, out
    for block in ("bitcell", "write_driver", "detector"):
        layout.gds(block)
    layout.pitch(out=SHORT)
    rc, out = cli("check", "--short")
    print(out)
    assert rc == 0, "spec rows fail in the short form:\n" + out


def test_short_form_post_layout_meets_every_spec_row():
    """Extraction of every laid-out block, the same short benches on the extracted view
    (the slice's own flat extraction for tb_write_decided), every row held again."""
    rc, out = cli("pex")
    assert rc == 0, out
    rc, out = cli("sim", "--short", "--view", "pex")
    assert rc == 0, out
    rc, out = cli("check", "--short", "--view", "pex")
    print(out)
    assert rc == 0, "spec rows fail post-layout in the short form:\n" + out


def test_short_compare_passes_and_a_stale_extraction_fails_it():
    """make compare's short form: model (refreshed from extraction) against the extracted
    slice at tt/27 C, 3.0/3.3/3.6 V; then a changed extraction must make it refuse."""
    rc, out = cli("compare", "--short")
    print(out)
    assert rc == 0, out
    assert "t_slice_half" in out and "e_slice_full" in out and "PASS" in out
    from nudrel.verify import compare
    from nudrel.model import params
    view = BUILD / "pex" / "slice_pex.spice"
    keep = view.read_bytes()
    try:
        view.write_bytes(keep + b"* layout changed after the parameters were derived\n")
        import pytest
        with pytest.raises(params.StaleParams, match="slice_pex.spice"):
            compare.sweep(SHORT, SHORT / "params_pex.json")
    finally:
        view.write_bytes(keep)
    compare.sweep(SHORT, SHORT / "params_pex.json")  # restored: accepted again
