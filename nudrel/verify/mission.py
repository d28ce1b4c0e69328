"""The mission's items (spec/mission.csv): every block, view, bench and fault the mission names,
each with the rule that tells whether it is built.  An item not built must be on
spec/not_yet_met.csv; a listed item that is built must come off it (check says which, the test
suite holds the two files together).

Rules (built_when):
  path:A;B      every file named exists in the repository (a block's schematic and layout
                script, a patch file, ...)
  make:T        the top Makefile has a target T (the step that builds or runs the item)
  faults:patches  every fault of `make faults` (nudrel/verify/faults.py) is a patch file
                tests/cases/faults/<name>.patch
  check:ID      decided by check on a run (spec/not_yet_met.csv item ID: check.NYM_ITEMS)
"""
import re
from pathlib import Path

from ..core import spec
from ..core.spec import SpecError
from ..core.tools import REPO

MISSION = REPO / "spec" / "mission.csv"
COLUMNS = ["id", "kind", "item", "built_when"]
KINDS = ("block", "view", "bench", "fault")
RULES = ("path", "make", "faults", "check")


def read(path: Path = MISSION):
    out = []
    for d in spec.table(path, COLUMNS):   # header, column counts and duplicate ids checked
        where = f"{path} ({d['id']})"
        if not re.fullmatch(r"[a-z0-9_]+", d["id"]):
            raise SpecError(f"{where}: id empty or malformed")
        if d["kind"] not in KINDS:
            raise SpecError(f"{where}: kind '{d['kind']}' is not one of {', '.join(KINDS)}")
        rule, _, arg = d["built_when"].partition(":")
        if rule not in RULES or not arg:
            raise SpecError(f"{where}: built_when '{d['built_when']}' is not rule:argument "
                            f"(rules: {', '.join(RULES)})")
        if not d["item"]:
            raise SpecError(f"{where}: item is empty")
        out.append(d)
    if not out:
        raise SpecError(f"{path}: no items")
    return out


def _make_targets(makefile=REPO / "Makefile"):
    out = set()
    for names in re.findall(r"^([A-Za-z0-9_. -]+?)\s*:(?!=)", Path(makefile).read_text(), re.M):
        out |= set(names.split())   # 'drc lvs pex-rc png: gds' makes four targets
    return out


def built(item, repo: Path = REPO):
    """(True/False, why) for a static rule; (None, why) where check decides on a run."""
    rule, _, arg = item["built_when"].partition(":")
    if rule == "path":
        missing = [p for p in arg.split(";") if not (repo / p).is_file()]
        return (not missing, f"missing {', '.join(missing)}" if missing else f"{arg} present")
    if rule == "make":
        have = arg in _make_targets(repo / "Makefile")
        return have, f"make {arg} {'exists' if have else 'does not exist yet'}"
    if rule == "faults":
        from . import faults
        missing = [f.name for f in faults.FAULTS
                   if not (repo / "tests" / "cases" / "faults" / f"{f.name}.patch").is_file()]
        return (not missing, f"{len(missing)} of {len(faults.FAULTS)} faults of make faults are "
                f"not patch files yet ({', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''})"
                if missing else f"all {len(faults.FAULTS)} faults are patch files")
    return None, f"decided by check ({arg})"
