"""Read spec/spec.csv: one row per specification item.

Columns: id,parameter,conditions,unit,brief_min,brief_max,limit_min,limit_max,reason.
The brief_* columns keep the brief's own figures; limit_* are what checks hold the
design to.  Empty min/max means no bound on that side; every row needs at least one
limit.  A malformed row is a SpecError naming the row and the column.
"""
import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .tools import REPO

COLUMNS = ["id", "parameter", "conditions", "unit", "brief_min", "brief_max",
           "limit_min", "limit_max", "reason"]
SPEC = REPO / "spec" / "spec.csv"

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
    brief_min: float
    brief_max: float
    limit_min: float
    limit_max: float
    reason: str

    @property
    def scale(self):
        return UNITS[self.unit]


def _num(text, where):
    text = text.strip()
    if text == "":
        return math.nan
    try:
        return float(text)
    except ValueError:
        raise SpecError(f"{where}: '{text}' is not a number")


def read(path: Path = SPEC):
    path = Path(path)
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
                    for k in ("brief_min", "brief_max", "limit_min", "limit_max")}
            if math.isnan(vals["limit_min"]) and math.isnan(vals["limit_max"]):
                raise SpecError(f"{path} line {n} ({rid}): columns limit_min/limit_max: no limit")
            if vals["limit_min"] > vals["limit_max"]:
                raise SpecError(f"{path} line {n} ({rid}): column limit_min above limit_max")
            revised = any(not _same(vals[f"brief_{s}"], vals[f"limit_{s}"]) for s in ("min", "max"))
            if revised and not d["reason"]:
                raise SpecError(f"{path} line {n} ({rid}): column reason: a limit differs from "
                                f"the brief's figure without a reason")
            rows.append(Row(rid, d["parameter"], d["conditions"], d["unit"], vals["brief_min"],
                            vals["brief_max"], vals["limit_min"], vals["limit_max"], d["reason"]))
    if not rows:
        raise SpecError(f"{path}: no rows")
    return rows


def _same(a, b):
    return (math.isnan(a) and math.isnan(b)) or a == b
