"""The behavioural model against the transistor view: write delay and energy per write.

Relative error |model - sim| / sim at every PVT point where both exist, written as
figures model_err_delay and model_err_energy (percent) that spec rows hold.
"""

import pandas as pd

from ..model import params
from ..core import plots, results
from ..model.write_path import Model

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


# ---------------------------------------------------------------- make compare
SWEEP_PAIRS = (("t_slice_full", "full", "delay"), ("t_slice_half", "half", "delay"),
               ("e_slice_full", "full", "energy"), ("e_slice_half", "half", "energy"))
SWEEP_DECK = params.REPO / "blocks" / "slice" / "tb_write_sweep.spice"


class CompareError(RuntimeError):
    pass


def sweep(folder=results.RESULTS, params_file=params.PARAMS_PEX, deck=SWEEP_DECK):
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
    df = results.read_all(folder)
    df = df[(df["bench"] == "write_sweep") & (df["view"] == "pex") & (df["run"] < 0)]
    if df.empty:
        raise CompareError(f"no write_sweep results of the pex view in {folder} "
                           f"(run 'nudrel sim --bench write_sweep --view pex')")
    rows = []
    for fig, drive, what in SWEEP_PAIRS:
        sel = df[df["figure"] == fig]
        if sel.empty:
            raise CompareError(f"write_sweep results hold no {fig}")
        for r in sel.itertuples():
            fn = model.write_delay if what == "delay" else model.energy
            pred = fn(r.vcc, drive, r.corner, r.temp)
            rows.append(("compare_sweep", "pex", r.corner, r.temp, r.vcc, -1,
                         f"model_err_{what}", 100.0 * abs(pred - r.value) / r.value))
            rows.append(("compare_sweep", "pex", r.corner, r.temp, r.vcc, -1, f"model_{fig}", pred))
    out = results.frame(rows)
    results.write(out, "pex_compare_sweep", folder)
    return out, df


def report(out, sim, limits, file=None):
    """Worst error per figure (delay/energy x full/half) and where; True if all within."""
    import sys
    file = file or sys.stdout
    ok = True
    model = out[out["figure"].str.startswith("model_t_") | out["figure"].str.startswith("model_e_")]
    print(f"{'figure':<14} {'points':>6} {'worst err %':>12} {'limit %':>8}  {'where':<22} "
          f"{'sim':>10} {'model':>10}", file=file)
    for fig, drive, what in SWEEP_PAIRS:
        s = sim[sim["figure"] == fig].set_index(["corner", "temp", "vcc"])["value"]
        m = model[model["figure"] == f"model_{fig}"].set_index(["corner", "temp", "vcc"])["value"]
        err = (100.0 * (m - s).abs() / s).dropna()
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
