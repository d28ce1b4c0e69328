"""The behavioural model against the transistor view: write delay and energy per write.

Relative error |model - sim| / sim at every PVT point where both exist, written as
figures model_err_delay and model_err_energy (percent) that spec rows hold.  Only tables
`check` accepts are read, and the compare table's record holds their SHA-256 and the
parameter file's (check refuses it once an input changes).  A point whose error is not a
finite number (the model's prediction NaN, a simulated value of 0) is not written: it is a
problem named in the record, and check fails the row.
"""
import math
from collections import defaultdict
from pathlib import Path

import pandas as pd

from ..model import params
from ..core import plots, results
from ..model.write_path import Model
from . import check

PAIRS = (("t_write_full", "full", "delay"), ("t_write_half", "half", "delay"),
         ("e_write_full", "full", "energy"), ("e_write_half", "half", "energy"))


def _errors(df, model, pairs, bench, view):
    """(rows, problems) of model against sim for every (figure, drive, delay/energy) of pairs."""
    rows, problems = [], defaultdict(list)
    for fig, drive, what in pairs:
        fn = model.write_delay if what == "delay" else model.energy
        for r in df[df["figure"] == fig].itertuples():
            pred = float(fn(r.vcc, drive, r.corner, r.temp))
            err = 100.0 * abs(pred - r.value) / r.value if r.value else math.nan
            if not (math.isfinite(pred) and math.isfinite(err)):
                problems[f"model_err_{what}"].append(
                    f"{r.corner} {r.temp:g}C {r.vcc:g}V ({fig}): model error not a finite number "
                    f"(model {pred:.4g}, sim {r.value:.4g})")
                continue
            rows.append((bench, view, r.corner, r.temp, r.vcc, -1, f"model_err_{what}", err))
            rows.append((bench, view, r.corner, r.temp, r.vcc, -1, f"model_{fig}", pred))
    return results.frame(rows), dict(problems)


def compute(df: pd.DataFrame, model: Model, view="schematic"):
    """(rows, problems): model_err_delay/energy at every point of the column's benches."""
    df = df[(df["view"] == view) & (df["run"] < 0)]
    return _errors(df, model, PAIRS, "compare", view)


def accepted(folder, view, figures, short=None):
    """The tables check accepts in folder (view) that hold any of figures, and their rows."""
    ok, _ = check.provenance(folder, view, short)
    ok = [f for f in ok if (results.read_prov(f) or {}).get("jobs")]   # the benches' own tables
    frames = {f: results.read_table(f) for f in ok}
    used = [f for f, d in frames.items() if d["figure"].isin(figures).any()]
    df = pd.concat([frames[f] for f in used], ignore_index=True) if used else results.frame([])
    return used, df


def main(view="schematic", folder=results.RESULTS, params_file=params.PARAMS, short=None):
    model = Model(params.load(params_file))  # raises StaleParams if its inputs changed since derivation
    used, df = accepted(folder, view, [f for f, _, _ in PAIRS], short)
    out, problems = compute(df, model, view)
    results.write(out, f"{view}_compare", folder,
                  {"bench": "compare", "view": view, "problems": problems,
                   "inputs": results.file_inputs(used + [params_file])})
    return out, problems


# ---------------------------------------------------------------- make compare
SWEEP_PAIRS = (("t_slice_full", "full", "delay"), ("t_slice_half", "half", "delay"),
               ("e_slice_full", "full", "energy"), ("e_slice_half", "half", "energy"))
SWEEP_DECK = params.REPO / "blocks" / "slice" / "tb_write_sweep.spice"


class CompareError(RuntimeError):
    pass


def sweep(folder=results.RESULTS, params_file=params.PARAMS_PEX, deck=SWEEP_DECK, short=None):
    """Model (parameters refreshed from the extraction) against the extracted slice's
    tb_write_sweep at the same points.  Returns the tidy rows (figures model_err_delay /
    model_err_energy of bench compare_sweep, view pex, plus the model's own values)."""
    p = params.load(params_file)  # StaleParams if the extraction changed since 'params-pex'
    if p.get("view") != "pex":
        raise CompareError(f"{params_file}: parameters of view {p.get('view')!r}; the extracted "
                           f"slice needs the set refreshed from extraction (make params-pex)")
    # the model's write cycle must be the one the sweep simulates
    cyc = params._bench_params(deck, ["tw", "tcyc", "tr"])
    d = p["design"]
    for name, have, want in (("tw", d["t_wordline"], cyc["tw"]), ("tr", d["t_edge"], cyc["tr"]),
                             ("tcyc-tw", d["t_precharge"], cyc["tcyc"] - cyc["tw"])):
        if abs(have - want) > 1e-15:
            raise CompareError(f"{deck.name}: {name} = {want:g} s but the model's parameters "
                               f"hold {have:g} s (blocks/column/tb_energy.spice): same cycle needed")
    model = Model(p)
    # the extracted sweep only as check accepts it (current deck, netlists, values all numbers)
    ok, refused = check.provenance(folder, "pex", short)
    name = "pex_write_sweep.csv"
    why = [w for f, w in refused if f.name == name]
    if why:
        raise CompareError(f"{results.rel(Path(folder) / name)} refused by check: "
                           + "; ".join(why))
    used = [f for f in ok if f.name == name]
    df = results.read_all(files=used)
    df = df[(df["bench"] == "write_sweep") & (df["view"] == "pex") & (df["run"] < 0)]
    if df.empty:
        raise CompareError(f"no write_sweep results of the pex view in {folder} "
                           f"(run 'nudrel sim --bench write_sweep --view pex')")
    for fig, _, _ in SWEEP_PAIRS:
        if df[df["figure"] == fig].empty:
            raise CompareError(f"write_sweep results hold no {fig}")
    out, problems = _errors(df, model, SWEEP_PAIRS, "compare_sweep", "pex")
    results.write(out, "pex_compare_sweep", folder,
                  {"bench": "compare_sweep", "view": "pex", "problems": problems,
                   "inputs": results.file_inputs(used + [params_file])})
    return out, df


def report(out, sim, limits, file=None):
    """Worst error per figure (delay/energy x full/half) and where; True if all within.  A
    point whose error is not a finite number (no model value, no simulated value, NaN) fails
    by name: the worst is never taken over the rest."""
    import sys
    file = file or sys.stdout
    ok = True
    model = out[out["figure"].str.startswith("model_t_") | out["figure"].str.startswith("model_e_")]
    print(f"{'figure':<14} {'points':>6} {'worst err %':>12} {'limit %':>8}  {'where':<22} "
          f"{'sim':>10} {'model':>10}", file=file)
    for fig, drive, what in SWEEP_PAIRS:
        s = sim[sim["figure"] == fig].set_index(["corner", "temp", "vcc"])["value"]
        m = model[model["figure"] == f"model_{fig}"].set_index(["corner", "temp", "vcc"])["value"]
        err = 100.0 * (m - s).abs() / s
        nan = [k for k, e in err.items() if not math.isfinite(e)]
        if nan or err.empty:
            ok = False
            print(f"{fig:<14} {len(err):>6} {'-':>12} {limits[what]:>8g}  FAIL: no finite model "
                  "error at " + (", ".join(f"{c} {t:g}C {v:.1f}V" for c, t, v in nan[:6])
                                 + (f" ... ({len(nan)} points)" if len(nan) > 6 else "")
                                 if nan else "any point"), file=file)
            continue
        k = err.idxmax()
        lim = limits[what]
        bad = err.max() > lim
        ok &= not bad
        unit, sc = ("ps", 1e12) if what == "delay" else ("pJ", 1e12)
        print(f"{fig:<14} {len(err):>6} {err.max():>12.2f} {lim:>8g}  "
              f"{k[0]} {k[1]:g}C {k[2]:.1f}V{'':<8} {s[k]*sc:>8.3g}{unit} {m[k]*sc:>8.3g}{unit}"
              f"  {'FAIL' if bad else 'ok'}", file=file)
    return ok


def plot(sim, out, path):
    """Model against the extracted slice over Vcc: delay and energy, full and half drive."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    for ax, what, unit in ((axes[0], "t", "ps"), (axes[1], "e", "pJ")):
        for (c, t), colr in zip(sorted({(r.corner, r.temp) for r in sim.itertuples()}),
                                ("C0", "C1", "C2", "C3")):
            for drive, ls in (("full", "-"), ("half", "--")):
                f = f"{what}_slice_{drive}"
                s = sim[(sim.figure == f) & (sim.corner == c) & (sim.temp == t)].sort_values("vcc")
                m = out[(out.figure == f"model_{f}") & (out.corner == c) & (out.temp == t)].sort_values("vcc")
                ax.plot(s.vcc, s.value * 1e12, "o" + ls, color=colr, ms=4,
                        label=f"extracted {c}/{t:g}C {drive}")
                ax.plot(m.vcc, m.value * 1e12, "x:", color=colr, ms=5)
        ax.set_xlabel("Vcc (V)")
        ax.set_ylabel(("write delay" if what == "t" else "energy per write") + f" ({unit})")
        ax.grid(alpha=0.3)
    axes[1].legend(fontsize=6, ncol=2, title="o = extracted slice, x = model", title_fontsize=7)
    fig.suptitle("Behavioural model against the extracted slice (tb_write_sweep)")
    plots.save(fig, path)
    return path
