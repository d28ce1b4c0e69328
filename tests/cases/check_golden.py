"""Synthetic results for every spec row (tests/test_check_golden.py): three points per row,
values placed around the row's limits so that some rows pass and some fail, deterministic.
check_golden.txt is `make check`'s table for them as the code printed it before the package
was split by concern; the table must not change with a restructuring."""
import math

import pandas as pd

COLUMNS = ["bench", "view", "corner", "temp", "vcc", "run", "figure", "value"]
POINTS = [("tt", 27.0, 3.3), ("ss", 70.0, 3.0), ("ff", 0.0, 3.6)]


def frame(rows):
    out = []
    for i, r in enumerate(rows):
        lo = r.limit_min if not math.isnan(r.limit_min) else None
        hi = r.limit_max if not math.isnan(r.limit_max) else None
        base = lo if lo is not None else hi
        span = abs(base) * 0.1 + 0.5
        # every fourth row crosses its limit at the last point
        offs = [0.5 * span, 0.25 * span, (-0.2 if i % 4 == 0 else 0.1) * span]
        for (c, t, v), o in zip(POINTS, offs):
            val = (lo + o) if lo is not None else (hi - o)
            out.append(("synthetic", "schematic", c, t, v, -1, r.id, val * r.scale))
    return pd.DataFrame(out, columns=COLUMNS)
