"""The behavioural model against the transistor view: write delay and energy per write.

Relative error |model - sim| / sim at every PVT point where both exist, written as
figures model_err_delay and model_err_energy (percent) that spec rows hold.
"""
import pandas as pd

from . import params, results
from .model import Model

PAIRS = (("t_write_full", "full", "delay"), ("t_write_half", "half", "delay"),
         ("e_write_full", "full", "energy"), ("e_write_half", "half", "energy"))


def compute(df: pd.DataFrame, model: Model, view="schematic") -> pd.DataFrame:
    df = df[(df["view"] == view) & (df["run"] < 0)]
    rows = []
    for fig, drive, what in PAIRS:
        for r in df[df["figure"] == fig].itertuples():
            fn = model.write_delay if what == "delay" else model.energy
            pred = fn(r.vcc, drive, r.corner, r.temp)
            rows.append(("compare", view, r.corner, r.temp, r.vcc, -1, f"model_err_{what}",
                         100.0 * abs(pred - r.value) / r.value))
            rows.append(("compare", view, r.corner, r.temp, r.vcc, -1, f"model_{fig}", pred))
    return results.frame(rows)


def main(view="schematic", folder=results.RESULTS, params_file=params.PARAMS):
    model = Model(params.load(params_file))  # raises StaleParams if its inputs changed since derivation
    df = results.read_all(folder)
    out = compute(df[df["bench"] != "compare"], model, view)
    results.write(out, f"{view}_compare", folder)
    return out
