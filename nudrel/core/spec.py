"""Read spec/spec.csv: one row per specification item, with the original requirement's figures.

spec/spec.csv columns: id,parameter,conditions,unit,limit_min,limit_max,reason.  limit_* are
what checks hold the design to.  Empty min/max means no bound on that side; every row needs at
least one limit.

spec/requirement.csv is the one home of the original requirement's figures (its seven rows,
as the requirement states them): id,parameter,unit,min,max,stated.  Each of its rows must be a
row of spec.csv in the same unit, and no limit may be looser than the requirement's figure on
either side, whatever spec.csv and its record say (a limit never eases).  A tighter limit needs a
reason.  A malformed or eased row is a SpecError naming the row, the column and both figures.
"""
import ast
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .tools import REPO

COLUMNS = ["id", "parameter", "conditions", "unit", "limit_min", "limit_max", "reason"]
SPEC = REPO / "spec" / "spec.csv"
REQUIREMENT = REPO / "spec" / "requirement.csv"
REQUIREMENT_COLUMNS = ["id", "parameter", "unit", "min", "max", "stated"]

# unit -> factor to SI (results are stored in SI)
UNITS = {"V": 1.0, "mV": 1e-3, "A": 1.0, "uA": 1e-6, "nA": 1e-9, "s": 1.0, "ns": 1e-9,
         "ps": 1e-12, "J": 1.0, "pJ": 1e-12, "fJ": 1e-15, "%": 1.0, "ratio": 1.0,
         "count": 1.0, "um": 1.0, "F": 1.0, "fF": 1e-15}


class SpecError(ValueError):
    pass


@dataclass
class Row:
    id: str
    parameter: str
    conditions: str
    unit: str
    req_min: float      # the original requirement's figure (NaN: none on that side)
    req_max: float
    limit_min: float
    limit_max: float
    reason: str

    @property
    def scale(self):
        return UNITS[self.unit]


def _num(text, where):
    """A figure: empty is no bound (NaN); 'nan', 'inf' and anything not a finite number are
    refused (a NaN written as text would read as no bound)."""
    text = text.strip()
    if text == "":
        return math.nan
    try:
        x = float(text)
    except ValueError:
        raise SpecError(f"{where}: '{text}' is not a number")
    if not math.isfinite(x):
        raise SpecError(f"{where}: '{text}' is not a finite number (leave it empty for no bound)")
    return x


def read_requirement(path: Path = REQUIREMENT):
    """{id: (unit, min, max, stated)} of the original requirement's rows."""
    path = Path(path)
    out = {}
    for d in table(path, REQUIREMENT_COLUMNS):
        where = f"{path} ({d['id']})"
        if d["unit"] not in UNITS:
            raise SpecError(f"{where}: column unit: '{d['unit']}' unknown")
        lo, hi = (_num(d[k], f"{where}: column {k}") for k in ("min", "max"))
        if math.isnan(lo) and math.isnan(hi):
            raise SpecError(f"{where}: columns min/max: no figure")
        if not d["stated"]:
            raise SpecError(f"{where}: column stated is empty (the requirement's own words)")
        out[d["id"]] = (d["unit"], lo, hi, d["stated"])
    if not out:
        raise SpecError(f"{path}: no rows")
    return out


def eased(rid, unit, limit_min, limit_max, req_min, req_max, where=""):
    """Why a row's limits are looser than the original requirement's figures ([] if not)."""
    out = []
    if not math.isnan(req_min) and not (limit_min >= req_min):   # NaN limit: no bound = eased
        out.append(f"{where}row {rid}: limit_min {_show(limit_min)} {unit} is looser than the "
                   f"original requirement's {_show(req_min)} {unit} (spec/requirement.csv): a "
                   f"limit never eases")
    if not math.isnan(req_max) and not (limit_max <= req_max):
        out.append(f"{where}row {rid}: limit_max {_show(limit_max)} {unit} is looser than the "
                   f"original requirement's {_show(req_max)} {unit} (spec/requirement.csv): a "
                   f"limit never eases")
    return out


def read(path: Path = SPEC, requirement: Path = REQUIREMENT):
    path = Path(path)
    req = read_requirement(requirement)
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        try:
            head = next(reader)
        except StopIteration:
            raise SpecError(f"{path}: empty file")
        if [h.strip() for h in head] != COLUMNS:
            raise SpecError(f"{path}: header must be {','.join(COLUMNS)}; got {','.join(head)}")
        rows, seen = [], set()
        for n, rec in enumerate(reader, start=2):
            if not rec or all(not c.strip() for c in rec):
                continue
            if len(rec) != len(COLUMNS):
                raise SpecError(f"{path} line {n}: {len(rec)} columns, expected {len(COLUMNS)}")
            d = dict(zip(COLUMNS, (c.strip() for c in rec)))
            rid = d["id"]
            if not rid or not rid.replace("_", "").isalnum():
                raise SpecError(f"{path} line {n}: column id: '{rid}' is not a valid id")
            if rid in seen:
                raise SpecError(f"{path} line {n} ({rid}): column id: duplicate")
            seen.add(rid)
            if d["unit"] not in UNITS:
                raise SpecError(f"{path} line {n} ({rid}): column unit: '{d['unit']}' unknown "
                                f"(known: {' '.join(UNITS)})")
            if not d["parameter"]:
                raise SpecError(f"{path} line {n} ({rid}): column parameter is empty")
            vals = {k: _num(d[k], f"{path} line {n} ({rid}): column {k}")
                    for k in ("limit_min", "limit_max")}
            r_unit, vals["req_min"], vals["req_max"], _ = req.get(rid, (d["unit"], math.nan,
                                                                        math.nan, ""))
            if r_unit != d["unit"]:
                raise SpecError(f"{path} line {n} ({rid}): column unit: '{d['unit']}' but the "
                                f"original requirement states it in '{r_unit}'")
            if math.isnan(vals["limit_min"]) and math.isnan(vals["limit_max"]):
                raise SpecError(f"{path} line {n} ({rid}): columns limit_min/limit_max: no limit")
            if vals["limit_min"] > vals["limit_max"]:
                raise SpecError(f"{path} line {n} ({rid}): column limit_min above limit_max")
            bad = eased(rid, d["unit"], vals["limit_min"], vals["limit_max"], vals["req_min"],
                        vals["req_max"], f"{path} line {n}: ")
            if bad:
                raise SpecError("; ".join(bad))
            revised = rid in req and any(not _same(vals[f"req_{s}"], vals[f"limit_{s}"])
                                         for s in ("min", "max"))
            if revised and not d["reason"]:
                raise SpecError(f"{path} line {n} ({rid}): column reason: a limit differs from "
                                f"the original requirement's figure without a reason")
            rows.append(Row(rid, d["parameter"], d["conditions"], d["unit"], vals["req_min"],
                            vals["req_max"], vals["limit_min"], vals["limit_max"], d["reason"]))
    if not rows:
        raise SpecError(f"{path}: no rows")
    missing = [i for i in req if i not in seen]
    if missing:
        raise SpecError("; ".join(f"{path}: row {i}: a row of the original requirement "
                                  f"({Path(requirement).name}) is missing (none is removed)"
                                  for i in missing))
    return rows


def _same(a, b):
    return (math.isnan(a) and math.isnan(b)) or a == b


# ---------------------------------------------------------------- the frozen record
# spec/spec_record.csv: every row the project must keep, with its limits and reason as
# reviewed.  spec.csv is held against it, so a limit is changed in both files, visibly (and a
# row of the original requirement can only tighten: read() refuses an eased one whatever the
# record says).
#   stated_min/stated_max  the limit as the row's reason states it: an expression of numbers
#               written in the reason and of min/max (the row's own limits), e.g.
#               'min + 0.60 + 0.04 + 0.06'; empty when the reason states none
RECORD = REPO / "spec" / "spec_record.csv"
RECORD_COLUMNS = ["id", "limit_min", "limit_max", "stated_min", "stated_max", "reason"]
NOT_YET_MET = REPO / "spec" / "not_yet_met.csv"
NYM_COLUMNS = ["id", "figure", "now", "why", "plan"]


def table(path, columns):
    """A small CSV table of the spec folder: header, column counts and unique ids checked."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: missing")
    with open(path, newline="") as fh:
        recs = [r for r in csv.reader(fh) if r and any(c.strip() for c in r)]
    if not recs or [h.strip() for h in recs[0]] != columns:
        raise SpecError(f"{path}: header must be {','.join(columns)}")
    out, seen = [], set()
    for n, rec in enumerate(recs[1:], start=2):
        if len(rec) != len(columns):
            raise SpecError(f"{path} line {n}: {len(rec)} columns, expected {len(columns)}")
        d = dict(zip(columns, (c.strip() for c in rec)))
        if d["id"] in seen:
            raise SpecError(f"{path} line {n} ({d['id']}): duplicate id")
        seen.add(d["id"])
        out.append(d)
    return out


def read_record(path: Path = RECORD):
    return table(path, RECORD_COLUMNS)


def _numbers(text):
    return {float(x) for x in re.findall(r"(?<![\w.])\d+(?:\.\d+)?", text)}


def stated_value(expr, row: Row):
    """Value of a stated_* expression; every number in it must be written in the row's reason."""
    tree = ast.parse(expr, mode="eval")
    names = {"min": row.limit_min, "max": row.limit_max}
    said = _numbers(row.reason)

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            if float(n.value) not in said:
                raise SpecError(f"row {row.id}: {n.value:g} (stated_*) is not written in its reason")
            return float(n.value)
        if isinstance(n, ast.Name) and n.id in names:
            return names[n.id]
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b,
                    ast.Div: a / b if b else math.nan}[type(n.op)]
        raise SpecError(f"row {row.id}: stated expression '{expr}' not understood "
                        f"(numbers, min, max, + - * /)")
    return ev(tree)


def verify_record(rows, record=None, record_path: Path = RECORD):
    """Problems of spec.csv against the frozen record, one line each naming the row."""
    record = read_record(record_path) if record is None else record
    have = {r.id: r for r in rows}
    want = {d["id"]: d for d in record}
    where = Path(record_path).name
    out = [f"row {i}: removed from spec.csv ({where} requires it)" for i in want if i not in have]
    out += [f"row {i}: not in {where} (a new row is added to both files, in review)"
            for i in have if i not in want]
    for i in [i for i in want if i in have]:
        r, d = have[i], want[i]
        for col in ("limit_min", "limit_max"):
            rec = _num(d[col], f"{where} ({i}): column {col}")
            if not _same(getattr(r, col), rec):
                out.append(f"row {i}: {col} {_show(getattr(r, col))} differs from its record "
                           f"{_show(rec)} ({where})")
        if " ".join(r.reason.split()) != " ".join(d["reason"].split()):
            out.append(f"row {i}: reason differs from its record ({where})")
        for side in ("min", "max"):
            expr = d[f"stated_{side}"]
            if not expr:
                continue
            try:
                val = stated_value(expr, r)
            except (SpecError, SyntaxError) as e:
                out.append(str(e) if isinstance(e, SpecError) else
                           f"row {i}: stated_{side} '{expr}': {e}")
                continue
            lim = getattr(r, f"limit_{side}")
            if not math.isclose(val, lim, rel_tol=1e-9, abs_tol=1e-12):
                out.append(f"row {i}: limit_{side} {_show(lim)} differs from {val:g} that its "
                           f"reason states ({expr})")
    return out


def _show(x):
    return "(empty)" if math.isnan(x) else f"{x:g}"


def read_not_yet_met(path: Path = NOT_YET_MET):
    """spec/not_yet_met.csv: the figures not met yet, each with where it stands and the plan."""
    recs = table(path, NYM_COLUMNS)
    for d in recs:
        empty = [c for c in NYM_COLUMNS if not d[c]]
        if empty:
            raise SpecError(f"{path} ({d['id']}): empty column(s) {', '.join(empty)}")
    return recs
