import pytest

from nudrel.verify import check
from nudrel.core import results
from nudrel.core import spec

HEAD = ",".join(spec.COLUMNS)


def write(tmp_path, body, name="spec.csv"):
    p = tmp_path / name
    p.write_text(HEAD + "\n" + body)
    return p


def test_project_spec_reads_and_keeps_every_brief_row():
    rows = {r.id: r for r in spec.read()}
    # every row of the brief's table is there, brief figures untouched
    assert rows["trip_v"].brief_min == 3.15 and rows["trip_v"].brief_max == 3.50
    assert rows["mc_half_at_3v0"].brief_max == 0
    assert rows["det_idle_i"].brief_max == 1
    assert rows["write_time"].brief_max == 3
    assert rows["half_vs_full"].brief_max == 1
    assert rows["energy_saving"].brief_min == 15
    assert "pitch_ratio" in rows


@pytest.mark.parametrize("body,match", [
    ("a,p,c,V,1,2,1,2\n", "8 columns"),
    ("a,p,c,volts,1,2,1,2,\n", "column unit"),
    ("a,p,c,V,1,2,x,2,\n", "column limit_min"),
    ("a,p,c,V,1,2,,,\n", "no limit"),
    ("a,p,c,V,1,2,1,3,\n", "column reason"),
    ("a,p,c,V,1,2,1,2,\na,q,c,V,1,2,1,2,\n", "duplicate"),
    ("a b,p,c,V,1,2,1,2,\n", "column id"),
    ("a,p,c,V,1,2,3,2,\n", "limit_min above"),
])
def test_malformed_row_names_row_and_column(tmp_path, body, match):
    with pytest.raises(spec.SpecError, match=match) as e:
        spec.read(write(tmp_path, body))
    assert "line" in str(e.value)


def test_bad_header(tmp_path):
    p = tmp_path / "s.csv"
    p.write_text("id,parameter\n")
    with pytest.raises(spec.SpecError, match="header"):
        spec.read(p)


def _results(tmp_path, rows):
    df = results.frame([("b", "schematic", c, t, v, -1, f, x) for c, t, v, f, x in rows])
    results.write(df, "r", tmp_path)


def _frozen(sp):
    """--record and --not-yet-met for a scratch spec: its record as written, an empty list."""
    d = sp.parent
    (d / "record.csv").write_text(",".join(spec.RECORD_COLUMNS) + "\n" + "".join(
        f"{r.id},project,{_n(r.brief_min)},{_n(r.brief_max)},{_n(r.limit_min)},"
        f"{_n(r.limit_max)},,,{r.reason}\n" for r in spec.read(sp)))
    (d / "nym.csv").write_text(",".join(spec.NYM_COLUMNS) + "\n")
    return ["--spec", str(sp), "--record", str(d / "record.csv"),
            "--not-yet-met", str(d / "nym.csv")]


def _n(x):
    return "" if x != x else f"{x:g}"


def test_check_pass_fail_and_missing(tmp_path, capsys):
    sp = write(tmp_path, "t,time,,ns,,3,,3,\nv,trip,,V,3.15,3.5,3.15,3.5,\n")
    res = tmp_path / "res"
    fz = _frozen(sp)
    _results(res, [("tt", 27, 3.3, "t", 2.0e-9), ("ss", 70, 3.0, "t", 2.9e-9),
                   ("tt", 27, float("nan"), "v", 3.3)])
    assert check.main(fz + ["--results", str(res)]) == 0
    out = capsys.readouterr().out
    assert "ss 70C 3V" in out and "PASS" in out
    # worst case beyond the limit fails, and the margin is negative
    _results(res, [("ss", 70, 3.0, "t", 3.1e-9), ("tt", 27, float("nan"), "v", 3.3)])
    ev = check.evaluate(spec.read(sp), results.read_all(res))
    assert ev[0]["verdict"] == "FAIL" and ev[0]["margin"] == pytest.approx(-0.1)
    assert check.main(fz + ["--results", str(res)]) == 1
    # a row without measurement fails the check
    _results(res, [("tt", 27, 3.3, "t", 1e-9)])
    assert check.main(fz + ["--results", str(res)]) == 1
    assert "NO DATA" in capsys.readouterr().out


def test_two_sided_limit_worst_is_the_nearer_edge(tmp_path):
    sp = write(tmp_path, "v,trip,,V,3.15,3.5,3.15,3.5,\n")
    res = tmp_path / "res"
    _results(res, [("ff", 0, float("nan"), "v", 3.17), ("ss", 70, float("nan"), "v", 3.45)])
    ev = check.evaluate(spec.read(sp), results.read_all(res))[0]
    assert ev["worst"] == pytest.approx(3.17) and ev["margin"] == pytest.approx(0.02)
    assert ev["where"] == "ff 0C"


def test_malformed_spec_exits_2(tmp_path):
    sp = write(tmp_path, "a,p,c,V,1,2,x,2,\n")
    assert check.main(["--spec", str(sp), "--results", str(tmp_path)]) == 2
