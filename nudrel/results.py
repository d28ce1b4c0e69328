"""The one tidy results table every step reads and writes.

One row per measured figure: bench, view (schematic/pex/hand), corner, temp, vcc,
run (Monte Carlo index, -1 for none), figure, value.  Figure names equal spec ids
where the figure is held against a spec row.
"""
from pathlib import Path

import pandas as pd

from .tools import BUILD

COLUMNS = ["bench", "view", "corner", "temp", "vcc", "run", "figure", "value"]
RESULTS = BUILD / "results"


def frame(rows) -> pd.DataFrame:
    df = pd.DataFrame(list(rows), columns=COLUMNS)
    return df.astype({"temp": float, "vcc": float, "run": int, "value": float})


def write(df: pd.DataFrame, name: str, folder: Path = RESULTS) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.csv"
    df[COLUMNS].to_csv(path, index=False)
    return path


def read_all(folder: Path = RESULTS) -> pd.DataFrame:
    files = sorted(folder.glob("*.csv")) if folder.is_dir() else []
    if not files:
        return frame([])
    parts = []
    for f in files:
        df = pd.read_csv(f)
        missing = set(COLUMNS) - set(df.columns)
        if missing:
            raise ValueError(f"{f}: not a results table (missing columns {sorted(missing)})")
        parts.append(df[COLUMNS])
    return pd.concat(parts, ignore_index=True)
