"""Hold every measured figure against spec/spec.csv.

For each row: the worst case over all results whose figure equals the row id (in
the chosen view), the limit, the brief's figure beside it, the margin, PASS/FAIL.
Exit status 1 on any FAIL or any row without a measurement; 2 on a malformed spec.
"""
import argparse
import math
import sys
from pathlib import Path

from . import results, spec

VIEWS = ("schematic", "pex", "layout", "hand")


def _fmt(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.4g}"


def _bounds(lo, hi):
    if math.isnan(lo):
        return f"<= {_fmt(hi)}"
    if math.isnan(hi):
        return f">= {_fmt(lo)}"
    return f"{_fmt(lo)} .. {_fmt(hi)}"


def evaluate(rows, df, view="schematic"):
    """Return a list of dicts, one per spec row, with worst case, margin and verdict."""
    out = []
    for r in rows:
        # layout figures (pitch) have one view whatever the electrical view checked
        sel = df[(df["figure"] == r.id) & df["view"].isin([view, "layout"])]
        rec = {"id": r.id, "parameter": r.parameter, "unit": r.unit, "n": len(sel),
               "limit": _bounds(r.limit_min, r.limit_max),
               "brief": _bounds(r.brief_min, r.brief_max)
               if not (math.isnan(r.brief_min) and math.isnan(r.brief_max)) else "(none)",
               "worst": math.nan, "where": "", "margin": math.nan, "verdict": "NO DATA"}
        if len(sel):
            vals = sel["value"] / r.scale
            margins = []
            if not math.isnan(r.limit_max):
                margins.append((r.limit_max - vals, vals.idxmax()))
            if not math.isnan(r.limit_min):
                margins.append((vals - r.limit_min, vals.idxmin()))
            # worst = the value with the smallest margin to whichever limit it approaches
            best = min(((m.min(), m.idxmin()) for m, _ in margins), key=lambda t: t[0])
            idx = best[1]
            w = sel.loc[idx]
            rec["worst"] = vals.loc[idx]
            rec["margin"] = best[0]
            rec["min"], rec["max"] = vals.min(), vals.max()
            # figures without a PVT point (layout, netlist structure) are placed by their view
            where = w["view"] if w["corner"] == "-" else f"{w['corner']} {w['temp']:g}C"
            if not math.isnan(w["vcc"]) and w["corner"] != "-":
                where += f" {w['vcc']:g}V"
            if w["run"] >= 0:
                where += f" run{int(w['run'])}"
            rec["where"] = where
            rec["verdict"] = "PASS" if best[0] >= 0 else "FAIL"
        out.append(rec)
    return out


def report(evals, file=None):
    file = file or sys.stdout
    hdr = f"{'id':<18} {'worst':>10} {'unit':<6} {'limit':<16} {'brief':<16} {'margin':>9}  {'verdict':<8} {'n':>4}  where"
    print(hdr, file=file)
    print("-" * len(hdr), file=file)
    for e in evals:
        print(f"{e['id']:<18} {_fmt(e['worst']):>10} {e['unit']:<6} {e['limit']:<16} "
              f"{e['brief']:<16} {_fmt(e['margin']):>9}  {e['verdict']:<8} {e['n']:>4}  {e['where']}",
              file=file)
    bad = [e for e in evals if e["verdict"] != "PASS"]
    print(f"\n{len(evals) - len(bad)}/{len(evals)} rows pass"
          + (f"; not passing: {', '.join(e['id'] + '=' + e['verdict'] for e in bad)}" if bad else ""),
          file=file)
    return not bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="nudrel check")
    ap.add_argument("--view", default="schematic", choices=VIEWS)
    ap.add_argument("--spec", default=str(spec.SPEC))
    ap.add_argument("--results", default=str(results.RESULTS))
    a = ap.parse_args(argv)
    try:
        rows = spec.read(a.spec)
    except spec.SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    df = results.read_all(Path(a.results))
    print(f"check: {a.spec} against {a.results} (view {a.view})")
    return 0 if report(evaluate(rows, df, a.view)) else 1


if __name__ == "__main__":
    sys.exit(main())
