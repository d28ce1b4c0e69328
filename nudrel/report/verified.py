"""The results a report may quote: the tables `check` accepts, never a stale or partial one."""
from ..core import results
from ..verify import check


class StaleResults(RuntimeError):
    pass


def read(folder=results.RESULTS, views=("schematic", "pex")):
    """Every table of folder that passes check's provenance test in one of views (with the
    physical 'layout' tables), concatenated.  A refused table is an error naming the table and
    why (rerun what made it): a report never quotes a result that check would refuse."""
    files, refused = set(), []
    for view in views:
        ok, bad = check.provenance(folder, view)
        files |= set(ok)
        refused += [(f, w) for f, w in bad if (f, w) not in refused]
    if refused:
        lines = "\n".join(f"  {f.name}: {w}" for f, w in refused)
        raise StaleResults(f"results the report would quote are refused by check:\n{lines}")
    return results.read_all(files=sorted(files))


def problems(folder=results.RESULTS, view="schematic"):
    """{row id: [why, ...]} the accepted derived and compare tables of view name as not
    computed (check fails those rows; a report must not show them passing)."""
    return check.by_row(check.table_problems(check.provenance(folder, view)[0]))
