"""Hold every measured figure against spec/spec.csv.

For each row: the worst case over all results whose figure equals the row id (in
the chosen view), the limit, the original requirement's figure beside it, the margin, PASS/FAIL.
Before any figure is trusted:
  * spec.csv is held against its frozen record (spec/spec_record.csv): a row removed or
    added, a limit or reason changed, a limit its own reason contradicts: named, exit 1;
  * every results table of the view must carry a clean record (results.verify): made by the
    current deck, netlists and model sections, not edited, every point of its run present,
    its bench not failed in its last run, run over the point list nudrel/sim/benches.py
    gives the bench now, and every value in it a finite number (an empty, NaN, infinite or
    unparsable value is named with its line).  A refused table is named with the reason and
    its figures are not used (its rows then show NO DATA);
  * a row's worst case over a set holding a value that is not a finite number is a FAIL
    naming the point, never a worst case over the rest;
  * a figure derived from others (derived, compare) that could not be computed at a point its
    inputs call for (a missing corner, sample or reference) is named in the table's record:
    the row fails (`check: derived row <id> FAILS: <why>`);
  * a Monte Carlo row (conditions say Monte Carlo) must come from *_mm sections and its
    samples must spread; otherwise the row fails.
Rows on spec/not_yet_met.csv show NOT YET MET instead of failing; a listed row that meets its
limit is an error (take it off the list).  The list is printed after the table every time.
Exit status 1 on any FAIL, missing row, refused table or record problem; 2 on a malformed spec.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from ..core import results, spec

VIEWS = ("schematic", "pex", "layout", "hand")
NYM_MET = "take it off spec/not_yet_met.csv"


def _fmt(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.4g}"


def _bounds(lo, hi):
    if math.isnan(lo):
        return f"<= {_fmt(hi)}"
    if math.isnan(hi):
        return f">= {_fmt(lo)}"
    return f"{_fmt(lo)} .. {_fmt(hi)}"


def _has_requirement(r):
    return not (math.isnan(r.req_min) and math.isnan(r.req_max))


def _where(w):
    """Where one result row lies: its PVT point, or its view for a figure without one."""
    # figures without a PVT point (layout, netlist structure) are placed by their view
    where = w["view"] if w["corner"] == "-" else f"{w['corner']} {w['temp']:g}C"
    if not math.isnan(w["vcc"]) and w["corner"] != "-":
        where += f" {w['vcc']:g}V"
    if w["run"] >= 0:
        where += f" run{int(w['run'])}"
    return where


def evaluate(rows, df, view="schematic"):
    """Return a list of dicts, one per spec row, with worst case, margin and verdict."""
    out = []
    for r in rows:
        # layout figures (pitch) have one view whatever the electrical view checked
        sel = df[(df["figure"] == r.id) & df["view"].isin([view, "layout"])]
        rec = {"id": r.id, "parameter": r.parameter, "unit": r.unit, "n": len(sel),
               "limit": _bounds(r.limit_min, r.limit_max),
               "requirement": _bounds(r.req_min, r.req_max) if _has_requirement(r) else "(none)",
               "worst": math.nan, "where": "", "margin": math.nan, "verdict": "NO DATA"}
        if len(sel):
            vals = pd.to_numeric(sel["value"], errors="coerce") / r.scale
            bad = ~np.isfinite(vals.to_numpy(dtype=float))
            if bad.any():
                # a worst case over the rest would pass what was never measured: the row fails
                # and names the points (the readers refuse such a table; a frame built in
                # memory may still carry one)
                pts = [_where(sel.loc[i]) for i in vals.index[bad]]
                rec["where"] = ("not a finite number at " + ", ".join(pts[:4])
                                + (f" (+{len(pts) - 4} more)" if len(pts) > 4 else ""))
                rec["verdict"] = "FAIL"
                out.append(rec)
                continue
            margins = []
            if not math.isnan(r.limit_max):
                margins.append((r.limit_max - vals, vals.idxmax()))
            if not math.isnan(r.limit_min):
                margins.append((vals - r.limit_min, vals.idxmin()))
            # worst = the value with the smallest margin to whichever limit it approaches
            best = min(((m.min(), m.idxmin()) for m, _ in margins), key=lambda t: t[0])
            idx = best[1]
            rec["worst"] = vals.loc[idx]
            rec["margin"] = best[0]
            rec["min"], rec["max"] = vals.min(), vals.max()
            rec["where"] = _where(sel.loc[idx])
            rec["verdict"] = "PASS" if best[0] >= 0 else "FAIL"
        out.append(rec)
    return out


def apply_problems(evals, problems):
    """Rows whose figure could not be computed everywhere its inputs say it should be
    (problems: {row id: [why, ...]}, from the derived and compare tables' records) fail."""
    for e in evals:
        why = problems.get(e["id"])
        if why and e["verdict"] == "PASS":
            e["verdict"] = "FAIL"
            e["where"] += f" ({len(why)} point(s) not computed)"
    return evals


def table_problems(files):
    """[(table, bench, row id, why)] that the accepted tables' records carry (derived and
    compare write what they could not compute there, instead of a value)."""
    out = []
    for f in files:
        rec = results.read_prov(f) or {}
        for rid, whys in sorted((rec.get("problems") or {}).items()):
            out += [(f, rec.get("bench", "?"), rid, w) for w in whys]
    return out


def by_row(problems):
    """{row id: [why, ...]} of table_problems' list (what apply_problems takes)."""
    out = {}
    for _, _, rid, why in problems:
        out.setdefault(rid, []).append(why)
    return out


# ---------------------------------------------------------------- provenance of the tables
def _norm_points(pts):
    return sorted((str(p[0]), float(p[1]), float(p[2]), *[int(x) for x in p[3:]]) for p in pts)


def _pt(p):
    return f"{p[0]} {p[1]:g}C {p[2]:g}V" + (f" x{p[3]} runs" if len(p) > 3 else "")


def bench_list_problem(rec, short):
    """Why a bench's table was not run over the point list benches.py gives it now."""
    from ..sim import benches
    try:
        b = benches.get(rec.get("bench", ""))
    except KeyError:
        return None
    want, have = _norm_points(b.points(short)), _norm_points(rec.get("points") or [])
    why = []
    if want != have:
        miss = [p for p in want if p not in have]
        extra = [p for p in have if p not in want]
        why.append(f"run over {len(have)} point(s), benches.py lists {len(want)} for bench "
                   f"{b.name} ({'short' if short else 'full'} form)"
                   + (f"; missing {', '.join(map(_pt, miss[:4]))}" + (" ..." if len(miss) > 4 else "")
                      if miss else "") + (f"; not listed {', '.join(map(_pt, extra[:3]))}" if extra else ""))
    if b.sweep == "mc" and (rec.get("mc_runs"), rec.get("mc_seed")) != (b.runs(short), b.mc_seed):
        why.append(f"Monte Carlo runs/seed {rec.get('mc_runs')}/{rec.get('mc_seed')}, benches.py "
                   f"gives {b.runs(short)}/{b.mc_seed}")
    return "; ".join(why) or None


def _in_view(csv, rec, view):
    name = csv.name[:-4]
    if name.startswith((f"{view}_", "layout_")):
        return True
    if rec and rec.get("view") in (view, "layout"):
        return True
    if csv.is_file():
        try:
            v = results.read_table(csv)["view"]
        except results.ResultsError:
            return True   # unreadable: refused by name in every view, never passed over
        return bool(v.isin([view, "layout"]).any())
    return False


def provenance(folder, view="schematic", short=None):
    """(accepted tables, [(table, reason)]) of the view's tables in folder.  short: compare
    every bench's table with benches.py's short (True) or full (False) point list; None: not."""
    ok, refused = [], []
    for csv in results.tables(folder):
        rec = results.read_prov(csv)
        if not _in_view(csv, rec, view):
            continue
        why = results.verify(csv)
        if not why and short is not None and rec and csv.name == f"{rec.get('view')}_{rec.get('bench')}.csv":
            p = bench_list_problem(rec, short)
            if p:
                why.append(p)
        if why:
            refused += [(csv, w) for w in why]
        else:
            ok.append(csv)
    return ok, refused


# ---------------------------------------------------------------- Monte Carlo rows
def is_mc(row):
    return "monte carlo" in row.conditions.lower()


def mc_problems(rows, files, view="schematic"):
    """{row id: why} for Monte Carlo rows whose samples do not prove mismatch.

    files: the accepted tables.  A row's samples are its own figure's rows, or (a figure
    derived from samples, e.g. a count) the sampled rows (run >= 0) of other tables at the
    same corner/temp; each source table must come from *_mm sections and its samples spread
    at every point."""
    frames = {f: results.read_table(f) for f in files}
    out = {}
    for r in [r for r in rows if is_mc(r)]:
        sel = [(f, d[(d.figure == r.id) & d.view.isin([view, "layout"])]) for f, d in frames.items()]
        sel = [(f, s) for f, s in sel if len(s)]
        if not sel:
            continue
        why = []
        plain = sorted({c for _, s in sel for c in s.corner if not str(c).endswith("_mm")})
        if plain:
            why.append(f"samples at section(s) {', '.join(plain)}, not *_mm (no mismatch drawn)")
        points = {(c, float(t)) for _, s in sel for c, t in zip(s.corner, s.temp)}
        sources = [(f, s[s.run >= 0]) for f, s in sel if (s.run >= 0).any()]
        if not sources:  # a figure derived from samples: the sampled tables at its points
            for f, d in frames.items():
                s = d[(d.run >= 0) & (d.view == view) & (d.bench != "derived")]
                s = s[[(c, float(t)) in points for c, t in zip(s.corner, s.temp)]]
                if len(s):
                    sources.append((f, s))
        if not sources:
            why.append("no Monte Carlo samples behind it (no table with runs at its points)")
        for f, s in sources:
            secs = (results.read_prov(f) or {}).get("model", {}).get("sections", {})
            bad = [x for x in secs if not x.endswith("_mm")]
            if bad:
                why.append(f"{results.rel(f)} ran model section(s) {', '.join(sorted(bad))}, not *_mm")
            for (c, t), g in s.groupby(["corner", "temp"]):
                n = g.run.nunique()
                if n <= 1:
                    why.append(f"{results.rel(f)}: one sample at {c} {t:g}C (no spread shown)")
                elif g.groupby(["figure", g.vcc.fillna(-1.0)]).value.nunique().max() <= 1:
                    why.append(f"{results.rel(f)}: all {n} samples identical at {c} {t:g}C "
                               f"(no spread: no mismatch drawn)")
        if why:
            out[r.id] = "; ".join(dict.fromkeys(why))
    return out


# ---------------------------------------------------------------- figures not yet met
def _pex_rc_now(evals, view, short):
    """(met, where it stands) of the R+C sign-off: every bench DUT's pex view is R+C and, on
    a full (not short) check of the pex view, every row passes."""
    from ..sim import pex_view, runner
    heads = {}
    for b in pex_view.dut_blocks():
        p = runner.netlist_path(b, "pex")
        heads[b] = p.read_text().splitlines()[0] if p.is_file() else "(no pex view)"
    rc = [b for b, h in heads.items() if "R+C" in h]
    views = f"R+C view for {len(rc)}/{len(heads)} bench DUTs"
    if view != "pex":
        return False, views
    passed = sum(e["verdict"] == "PASS" for e in evals)
    all_rc = len(rc) == len(heads) and bool(heads)
    met = all_rc and not short and passed == len(evals)
    form = "short form" if short else "full run"
    return met, f"{views}; {passed}/{len(evals)} rows pass on this pex check ({form})"


# list entries that are not spec rows, each with the test that says whether it is met
NYM_ITEMS = {"pex_rc": _pex_rc_now}


def hold_not_yet_met(rows, evals, df, view, nym, short, items=None):
    """Listed rows become NOT YET MET (held against their limit); returns problems.

    An id on the list is a spec row (held on every view), 'pex:<row>' (a spec row listed on the
    full check of the extracted view only: a row the R+C view has no data for yet; the short
    form holds it as any other row), an item check decides
    (NYM_ITEMS), or an item of the mission's manifest (spec/mission.csv) whose rule says
    whether it is built: a listed item that is built is an error (take it off)."""
    from . import mission
    items = {d["id"]: d for d in (mission.read() if items is None else items)}
    by = {r.id: r for r in rows}
    problems = []
    for d in nym:
        i = d["id"]
        if i in NYM_ITEMS:
            met, now = NYM_ITEMS[i](evals, view, short)
            d["live"] = now
            if met:
                problems.append(f"not-yet-met {i}: met now ({now}): {NYM_MET}")
            continue
        if i in items:
            done, now = mission.built(items[i])
            d["live"] = now
            if done:
                problems.append(f"not-yet-met {i}: built now ({now}): {NYM_MET}")
            continue
        if i.startswith("pex:"):
            if i[4:] not in by:
                problems.append(f"not-yet-met {i}: {i[4:]} is not a spec row")
                continue
            if view != "pex":
                d["live"] = "held on the extracted view (check --view pex)"
                continue
            if short:   # the short form's few C-only points hold the row as any other: a
                # listing for want of R+C data must not hide a failure CI would see
                d["live"] = "held on the full check of the extracted view; the short form holds the row"
                continue
            i = i[4:]
        elif i not in by:
            problems.append(f"not-yet-met {i}: neither a spec row, pex:<row>, nor a known item "
                            f"({', '.join([*NYM_ITEMS, *items])})")
            continue
        r = by[i]
        e = next(e for e in evals if e["id"] == i)
        # no limit is looser than the original requirement's figure (spec.read refuses one), so
        # meeting the limit is meeting the requirement
        met = e["verdict"] == "PASS"
        d["live"] = (f"worst {_fmt(e['worst'])} {r.unit} at {e['where']} against {e['limit']}"
                     if e["n"] else "no data yet")
        if met:
            if short:
                d["live"] += " (meets it on the short form's points; the full run decides)"
            else:
                problems.append(f"not-yet-met {d['id']}: passes its limit now "
                                f"(n={e['n']}{', view ' + view if d['id'] != i else ''}): {NYM_MET}")
        e["verdict"] = "NOT YET MET"
    return problems


def print_not_yet_met(nym, file=None, path=None):
    file = file or sys.stdout
    print(f"\nFigures not yet met ({results.rel(path or spec.NOT_YET_MET)}, {len(nym)} row(s)):",
          file=file)
    if not nym:
        print("  (none)", file=file)
    for d in nym:
        print(f"  {d['id']}: {d['figure']}", file=file)
        print(f"      now:  {d['now']}" + (f"  [this run: {d['live']}]" if d.get("live") else ""),
              file=file)
        print(f"      why:  {d['why']}", file=file)
        print(f"      plan: {d['plan']}", file=file)


def report(evals, file=None):
    file = file or sys.stdout
    hdr = (f"{'id':<18} {'worst':>10} {'unit':<6} {'limit':<18} {'requirement':<16} {'margin':>9}  "
           f"{'verdict':<11} {'n':>4}  where")
    print(hdr, file=file)
    print("-" * len(hdr), file=file)
    for e in evals:
        print(f"{e['id']:<18} {_fmt(e['worst']):>10} {e['unit']:<6} {e['limit']:<18} "
              f"{e['requirement']:<16} {_fmt(e['margin']):>9}  {e['verdict']:<11} {e['n']:>4}  {e['where']}",
              file=file)
    bad = [e for e in evals if e["verdict"] not in ("PASS", "NOT YET MET")]
    nym = [e for e in evals if e["verdict"] == "NOT YET MET"]
    print(f"\n{len(evals) - len(bad) - len(nym)}/{len(evals)} rows pass"
          + (f", {len(nym)} not yet met (listed)" if nym else "")
          + (f"; not passing: {', '.join(e['id'] + '=' + e['verdict'] for e in bad)}" if bad else ""),
          file=file)
    return not bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="nudrel check")
    ap.add_argument("--view", default="schematic", choices=VIEWS)
    ap.add_argument("--spec", default=str(spec.SPEC))
    ap.add_argument("--record", default=str(spec.RECORD))
    ap.add_argument("--requirement", default=str(spec.REQUIREMENT),
                    help="the original requirement's figures (no limit may be looser)")
    ap.add_argument("--not-yet-met", dest="nym", default=str(spec.NOT_YET_MET))
    ap.add_argument("--results", default=str(results.RESULTS))
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--short", dest="short", action="store_true", default=None,
                   help="benches' tables are held against their short point lists")
    g.add_argument("--full", dest="short", action="store_false",
                   help="... against their full point lists")
    a = ap.parse_args(argv)
    try:
        rows = spec.read(a.spec, a.requirement)
        record = spec.verify_record(rows, record_path=a.record)
        nym = spec.read_not_yet_met(a.nym)
    except spec.SpecError as e:
        print(f"spec error: {e}", file=sys.stderr)
        return 2
    files, refused = provenance(Path(a.results), a.view, a.short)
    df = results.read_all(files=files)
    print(f"check: {a.spec} against {a.results} (view {a.view})")
    evals = evaluate(rows, df, a.view)
    mc = mc_problems(rows, files, a.view)
    for e in evals:
        if e["id"] in mc and e["verdict"] == "PASS":
            e["verdict"] = "FAIL"
            e["where"] += " (Monte Carlo without mismatch)"
    derived = table_problems(files)
    apply_problems(evals, by_row(derived))
    nym_problems = hold_not_yet_met(rows, evals, df, a.view, nym, a.short)
    ok = report(evals)
    for rid, why in mc.items():
        print(f"check: Monte Carlo row {rid} FAILS: {why}")
    ids = {r.id for r in rows}
    for _, bench, rid, why in derived:
        what = "row" if rid in ids else "figure (no spec row)"
        print(f"check: {bench} {what} {rid} FAILS: {why}")
    for f, why in refused:
        print(f"check: REFUSED {results.rel(f)}: {why}")
    for p in record:
        print(f"check: spec record: {p}")
    for p in nym_problems:
        print(f"check: {p}")
    print_not_yet_met(nym, path=a.nym)
    bad = (not ok) or refused or record or nym_problems or derived
    if bad:
        print(f"\ncheck: FAIL ({len(refused)} refused table(s), {len(record)} spec record "
              f"problem(s), {len(nym_problems)} not-yet-met problem(s)"
              + (f", {len(derived)} figure(s) not computed" if derived else "") + ")")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
