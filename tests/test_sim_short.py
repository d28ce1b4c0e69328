"""The short form of every bench, held against the specification: fails when a row fails."""
import sys
from pathlib import Path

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


# --- the short forms print the figures they printed before the run-time levers -------------
# tests/cases/short_before/: the short forms' tables as the flow made them before the levers
# (model library cut, KLU, DC cells in their own circuit, reduced saves); its README names the
# run.  The schematic's values must be the same to the last printed digit.  The extracted
# view's within PEX_TOL: Magic writes the parasitic capacitors of a layout in a different
# order on every extraction (ext2spice's hash order), which reorders the circuit matrix; two
# extractions of the same layout gave every figure the same to the last digit except
# write_margin_mc's Monte Carlo margins, up to 0.14 % apart (tests/cases/short_before/README.md).
BEFORE = REPO / "tests" / "cases" / "short_before"
KEY = ["corner", "temp", "vcc", "run", "figure", "n"]
PEX_TOL = 0.005   # relative, extracted view only
# figures read off tb_trip's 25 mV/us ramp on the extracted view: its 20 ns time step is 0.5 mV
# of vcc, and the extraction's capacitor order moves where a step falls (hyst_v, the ramp's
# ~1 mV lag, moved 0.3 mV between two extractions of the same layout): two steps, absolute
PEX_ABS = {"trip_ramp_v": 0.001, "trip_fall_v": 0.001, "hyst_v": 0.001}


def differences(before, after):
    """Lines naming every figure and point whose value differs (on the extracted view: by
    more than PEX_TOL of the larger) or that one table lacks."""
    import pandas as pd
    from nudrel.core import results
    out = []
    for old in sorted(Path(before).glob("*.csv")):
        new = Path(after) / old.name
        if not new.is_file():
            out.append(f"{old.name}: no such table from the short form")
            continue
        a, b = results.read_table(old), results.read_table(new)
        for t in (a, b):   # a figure a deck writes twice at one point: its 1st, 2nd ... value
            t["n"] = t.groupby(KEY[:-1], dropna=False).cumcount()
        pex = old.name.startswith("pex_")
        tol = PEX_TOL if pex else 0.0
        m = pd.merge(a, b, on=KEY, how="outer", suffixes=("_before", "_after"), indicator="side")
        for r in m.itertuples():
            where = f"{old.name}: {r.figure} at {r.corner} {r.temp:g}C {r.vcc:g}V run {r.run}"
            allowed = max(tol * max(abs(r.value_before), abs(r.value_after)),
                          PEX_ABS.get(r.figure, 0.0) if pex else 0.0) if r.side == "both" else 0
            if r.side != "both":
                out.append(f"{where}: only {'before' if r.side == 'left_only' else 'after'}")
            elif abs(r.value_after - r.value_before) > allowed:
                out.append(f"{where}: {r.value_before:g} before, {r.value_after:g} after")
    if not any(Path(before).glob("*.csv")):
        out.append(f"{before}: no table to compare with")
    return out


# points the short form no longer runs, each with its reason (tests/cases/short_before/README.md):
# none since the tables were replaced by the run of 2026-12-18
NOT_RUN_NOW = {}


def test_short_forms_print_the_figures_they_printed_before():
    """After both short forms above: every table of tests/cases/short_before is unchanged but
    for the points listed in NOT_RUN_NOW, which must be gone, not moved."""
    diff = differences(BEFORE, SHORT)
    gone = {k: [d for d in diff if d.startswith(k + " ") and d.endswith(": only before")]
            for k in NOT_RUN_NOW}
    assert all(len(v) == 1 for v in gone.values()), {k: v for k, v in gone.items() if len(v) != 1}
    diff = [d for d in diff if not any(d in v for v in gone.values())]
    assert not diff, f"{len(diff)} figures differ from the run before the levers:\n" + "\n".join(diff[:40])


def test_trim_codes_agree_between_views():
    """After both short forms above: the tester's code, picked on a settled decision, rests on
    the die's static trip, so the schematic and the extracted detector get the same code at
    each corner the short form trims, within one (the wiring's resistance moves the static
    trip by a few mV, a step is 10-38 mV)."""
    from nudrel.core import results
    codes = {}
    for view in ("schematic", "pex"):
        t = results.read_table(SHORT / f"{view}_trim.csv")
        codes[view] = {r.corner: r.value for r in t[t.figure == "trim_code"].itertuples()}
    assert codes["schematic"] and set(codes["schematic"]) == set(codes["pex"]), codes
    far = {c: (codes["schematic"][c], codes["pex"][c]) for c in codes["schematic"]
           if abs(codes["schematic"][c] - codes["pex"][c]) > 1}
    assert not far, f"trim codes (schematic, extracted) more than one apart: {far}"


def test_a_changed_last_digit_or_a_missing_row_is_a_difference(tmp_path):
    """The comparison itself: one value off in its last printed digit, a row gone, a table
    gone, an empty fixture folder, each named; the same tables compare equal."""
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir()
    new.mkdir()
    head = "bench,view,corner,temp,vcc,run,figure,value\n"
    rows = ["energy,schematic,tt,27.0,3.3,-1,e_write_full,5.75239e-12\n",
            "energy,schematic,ss,70.0,3.0,-1,e_write_full,4.1e-12\n"]
    (old / "schematic_energy.csv").write_text(head + "".join(rows))
    (new / "schematic_energy.csv").write_text(head + "".join(rows))
    assert differences(old, new) == []
    (new / "schematic_energy.csv").write_text(head + rows[0].replace("5.75239", "5.75238") + rows[1])
    (d,) = differences(old, new)
    assert "e_write_full at tt 27C 3.3V" in d and "5.75239e-12 before, 5.75238e-12 after" in d, d
    (new / "schematic_energy.csv").write_text(head + rows[0])
    assert differences(old, new) == ["schematic_energy.csv: e_write_full at ss 70C 3V run -1: only before"]
    (new / "schematic_energy.csv").write_text(head + "".join(rows) + rows[1].replace("ss", "ff"))
    assert differences(old, new) == ["schematic_energy.csv: e_write_full at ff 70C 3V run -1: only after"]
    # a figure written twice at one point is compared 1st with 1st, 2nd with 2nd
    (old / "schematic_energy.csv").write_text(head + "".join(rows) + rows[1].replace("4.1e", "4.2e"))
    (new / "schematic_energy.csv").write_text(head + "".join(rows) + rows[1].replace("4.1e", "4.2e"))
    assert differences(old, new) == []
    (new / "schematic_energy.csv").write_text(head + rows[0] + rows[1].replace("4.1e", "4.2e") + rows[1])
    assert len(differences(old, new)) == 2
    (old / "schematic_energy.csv").write_text(head + "".join(rows))
    # the extracted view within PEX_TOL (relative) on each side; the schematic exact
    for name in ("pex_energy.csv", "schematic_energy.csv"):
        (old / name).write_text(head + "".join(rows))
    for f, inside in ((1 + 0.99 * PEX_TOL, True), (1 + 1.01 * PEX_TOL, False),
                      (1 - 0.99 * PEX_TOL, True), (1 - 1.01 * PEX_TOL, False)):
        v = f"{4.1e-12 * f:.6e}"
        (new / "pex_energy.csv").write_text(head + rows[0] + rows[1].replace("4.1e-12", v))
        (new / "schematic_energy.csv").write_text(head + rows[0] + rows[1].replace("4.1e-12", v))
        diff = differences(old, new)
        assert [d.split(":")[0] for d in diff] == (["schematic_energy.csv"] if inside else
                                                   ["pex_energy.csv", "schematic_energy.csv"]), (f, diff)
    # a ramp figure on the extracted view: within PEX_ABS absolute, on the schematic exact
    ramp = "trip,schematic,tt,27.0,,-1,hyst_v,0.001002\n"
    for name in ("pex_trip.csv", "schematic_trip.csv"):
        (old / name).write_text(head + ramp)
    for v, inside in ((0.001002 + 0.99 * PEX_ABS["hyst_v"], True),
                      (0.001002 + 1.01 * PEX_ABS["hyst_v"], False)):
        for name in ("pex_trip.csv", "schematic_trip.csv"):
            (new / name).write_text(head + ramp.replace("0.001002", f"{v:.6g}"))
        diff = [d.split(":")[0] for d in differences(old, new) if "trip.csv" in d]
        assert diff == (["schematic_trip.csv"] if inside else ["pex_trip.csv", "schematic_trip.csv"]), (v, diff)
    (new / "schematic_energy.csv").unlink()
    assert "schematic_energy.csv: no such table from the short form" in differences(old, new)
    empty = tmp_path / "empty"
    empty.mkdir()
    assert differences(empty, old) == [f"{empty}: no table to compare with"]
