import pytest

from nudrel.verify import check
from nudrel.core import results
from nudrel.core import spec

HEAD = ",".join(spec.COLUMNS)
REQ_HEAD = ",".join(spec.REQUIREMENT_COLUMNS)


def write(tmp_path, body, name="spec.csv", req="a,p,V,1,2,as stated\n"):
    """A scratch spec and, beside it, a scratch original requirement (req.csv)."""
    p = tmp_path / name
    p.write_text(HEAD + "\n" + body)
    (tmp_path / "req.csv").write_text(REQ_HEAD + "\n" + req)
    return p


def read(p):
    return spec.read(p, p.parent / "req.csv")


# The original requirement's seven rows as its text states them (an independent copy of the
# figures: spec/requirement.csv must hold exactly these, and no limit may be looser)
ORIGINAL = {"trip_v": ("V", 3.15, 3.50), "mc_half_at_3v0": ("count", None, 0),
            "det_idle_i": ("uA", None, 1), "write_time": ("ns", None, 3),
            "half_vs_full": ("ratio", None, 1), "energy_saving": ("%", 15, None),
            "pitch_ratio": ("ratio", None, 1)}


def test_requirement_file_holds_the_original_requirement():
    req = spec.read_requirement()
    assert set(req) == set(ORIGINAL)
    for rid, (unit, lo, hi) in ORIGINAL.items():
        u, rlo, rhi, stated = req[rid]
        assert u == unit and stated, rid
        assert (rlo != rlo if lo is None else rlo == lo), rid
        assert (rhi != rhi if hi is None else rhi == hi), rid


def test_project_spec_reads_and_keeps_every_requirement_row():
    rows = {r.id: r for r in spec.read()}
    for rid, (unit, lo, hi) in ORIGINAL.items():
        r = rows[rid]
        assert r.unit == unit
        if lo is not None:
            assert r.req_min == lo and r.limit_min >= lo, rid
        if hi is not None:
            assert r.req_max == hi and r.limit_max <= hi, rid


@pytest.mark.parametrize("body,match", [
    ("a,p,c,V,1,2\n", "6 columns"),
    ("a,p,c,volts,1,2,\n", "column unit"),
    ("a,p,c,V,x,2,\n", "column limit_min"),
    ("a,p,c,V,nan,2,\n", "not a finite number"),
    ("a,p,c,V,1,inf,\n", "not a finite number"),
    ("a,p,c,V,,,\n", "no limit"),
    ("a,p,c,V,1,1.9,\n", "column reason"),
    ("a,p,c,V,1,2,\na,q,c,V,1,2,\n", "duplicate"),
    ("a b,p,c,V,1,2,\n", "column id"),
    ("a,p,c,V,3,2,\n", "limit_min above"),
    ("a,p,c,mV,1,2,\n", "states it in 'V'"),
])
def test_malformed_row_names_row_and_column(tmp_path, body, match):
    with pytest.raises(spec.SpecError, match=match) as e:
        read(write(tmp_path, body))
    assert "line" in str(e.value)


@pytest.mark.parametrize("lo,hi,ok", [
    ("1", "2", True),             # the requirement's own figures
    ("1.001", "1.999", True),     # tighter on both sides (with a reason)
    ("0.999", "2", False),        # just below the requirement's minimum
    ("1", "2.001", False),        # just above its maximum
    ("", "2", False),             # the minimum dropped: no bound is looser than any
    ("1", "", False),             # the maximum dropped
])
def test_limit_looser_than_the_requirement_is_refused(tmp_path, lo, hi, ok):
    p = write(tmp_path, f"a,p,c,V,{lo},{hi},tighter\nb,q,c,V,,5,\n")
    if ok:
        assert [r.id for r in read(p)] == ["a", "b"]
        return
    with pytest.raises(spec.SpecError, match="looser than the original requirement") as e:
        read(p)
    assert "row a:" in str(e.value) and "row b" not in str(e.value)


def test_requirement_row_missing_from_the_spec_is_refused(tmp_path):
    p = write(tmp_path, "b,q,c,V,,5,\n")
    with pytest.raises(spec.SpecError, match="row a: a row of the original requirement"):
        read(p)


@pytest.mark.parametrize("req,match", [
    ("", "no rows"),
    ("a,p,V,,,as stated\n", "no figure"),
    ("a,p,V,1,2,\n", "stated is empty"),
    ("a,p,V,one,2,x\n", "not a number"),
    (None, "missing"),
])
def test_requirement_file_removed_or_garbled_fails(tmp_path, req, match):
    p = write(tmp_path, "a,p,c,V,1,2,\n")
    if req is None:
        (tmp_path / "req.csv").unlink()
    else:
        (tmp_path / "req.csv").write_text(REQ_HEAD + "\n" + req)
    with pytest.raises(spec.SpecError, match=match):
        read(p)


def test_bad_header(tmp_path):
    p = write(tmp_path, "")
    p.write_text("id,parameter\n")
    with pytest.raises(spec.SpecError, match="header"):
        read(p)


def _results(tmp_path, rows):
    df = results.frame([("b", "schematic", c, t, v, -1, f, x) for c, t, v, f, x in rows])
    results.write(df, "r", tmp_path)


def _frozen(sp):
    """--requirement, --record and --not-yet-met for a scratch spec: its record as written, an
    empty list."""
    d = sp.parent
    (d / "record.csv").write_text(",".join(spec.RECORD_COLUMNS) + "\n" + "".join(
        f"{r.id},{_n(r.limit_min)},{_n(r.limit_max)},,,{r.reason}\n" for r in read(sp)))
    (d / "nym.csv").write_text(",".join(spec.NYM_COLUMNS) + "\n")
    return ["--spec", str(sp), "--requirement", str(d / "req.csv"),
            "--record", str(d / "record.csv"), "--not-yet-met", str(d / "nym.csv")]


def _n(x):
    return "" if x != x else f"{x:g}"


def test_check_pass_fail_and_missing(tmp_path, capsys):
    sp = write(tmp_path, "t,time,,ns,,3,\nv,trip,,V,3.15,3.5,\n", req="v,trip,V,3.15,3.5,as stated\n")
    res = tmp_path / "res"
    fz = _frozen(sp)
    _results(res, [("tt", 27, 3.3, "t", 2.0e-9), ("ss", 70, 3.0, "t", 2.9e-9),
                   ("tt", 27, float("nan"), "v", 3.3)])
    assert check.main(fz + ["--results", str(res)]) == 0
    out = capsys.readouterr().out
    assert "ss 70C 3V" in out and "PASS" in out
    # worst case beyond the limit fails, and the margin is negative
    _results(res, [("ss", 70, 3.0, "t", 3.1e-9), ("tt", 27, float("nan"), "v", 3.3)])
    ev = check.evaluate(read(sp), results.read_all(res))
    assert ev[0]["verdict"] == "FAIL" and ev[0]["margin"] == pytest.approx(-0.1)
    assert check.main(fz + ["--results", str(res)]) == 1
    # a row without measurement fails the check
    _results(res, [("tt", 27, 3.3, "t", 1e-9)])
    assert check.main(fz + ["--results", str(res)]) == 1
    assert "NO DATA" in capsys.readouterr().out


def test_two_sided_limit_worst_is_the_nearer_edge(tmp_path):
    sp = write(tmp_path, "v,trip,,V,3.15,3.5,\n", req="v,trip,V,3.15,3.5,as stated\n")
    res = tmp_path / "res"
    _results(res, [("ff", 0, float("nan"), "v", 3.17), ("ss", 70, float("nan"), "v", 3.45)])
    ev = check.evaluate(read(sp), results.read_all(res))[0]
    assert ev["worst"] == pytest.approx(3.17) and ev["margin"] == pytest.approx(0.02)
    assert ev["where"] == "ff 0C"


def test_malformed_spec_exits_2(tmp_path):
    sp = write(tmp_path, "a,p,c,V,x,2,\n")
    assert check.main(["--spec", str(sp), "--requirement", str(tmp_path / "req.csv"),
                       "--results", str(tmp_path)]) == 2
