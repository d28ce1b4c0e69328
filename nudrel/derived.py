"""Spec figures computed from bench figures (one rule each, written once).

(write_time is not here: the slice's write_decided bench measures it directly.)

  full_at_3v6    the detector's decision at 3.6 V, 27 and 70 C (1 = full: saving lost)
  half_vs_full   t_write_half(3.6 V) / t_write_full(3.0 V) at each corner/temp
                 (the spec row holds ss/70 C; the rest go to the datasheet)
  energy_saving  100 (e_full - e_half) / e_full at 3.6 V, each corner/temp (column benches,
                 and the whole slice's tb_write_sweep where it ran: both are held)
  mc_half_at_3v0 number of Monte Carlo runs deciding half drive at 3.0 V, per corner
"""
import math

import pandas as pd

from . import results

VMIN, VMAX = 3.0, 3.6


def _pivot(df, figs):
    sel = df[df["figure"].isin(figs)]
    return sel.pivot_table(index=["corner", "temp", "vcc"], columns="figure", values="value",
                           aggfunc="first").reset_index()


def compute(df: pd.DataFrame, view="schematic") -> pd.DataFrame:
    df = df[df["view"] == view]
    rows = []

    def add(bench, corner, temp, vcc, fig, val, run=-1):
        rows.append((bench, view, corner, temp, vcc, run, fig, val))

    # write_time itself is measured, not derived: blocks/slice/tb_write_decided.spice
    # (strobed detector inside the slice decides the drive, then the write)
    dec = df[df["figure"] == "decision"]
    decision = {(r.corner, r.temp, r.vcc): r.value for r in dec.itertuples()}
    # the column's forced-drive benches (tb_write_time, tb_energy) and the whole slice's
    # (tb_write_sweep: drive latched through the strobe): the same two rules on each
    for t_, e_ in (("t_write", "e_write"), ("t_slice", "e_slice")):
        tf, th, ef, eh = f"{t_}_full", f"{t_}_half", f"{e_}_full", f"{e_}_half"
        wt = _pivot(df, [tf, th])
        if len(wt) and {tf, th} <= set(wt.columns):
            for (c, t), g in wt.groupby(["corner", "temp"]):
                hi, lo = g[g.vcc == VMAX], g[g.vcc == VMIN]
                if len(hi) and len(lo):
                    fig = "half_vs_full" if (c, t) == ("ss", 70.0) else "half_vs_full_other"
                    add("derived", c, t, math.nan, fig, hi[th].iloc[0] / lo[tf].iloc[0])
        en = _pivot(df, [ef, eh])
        if len(en) and {ef, eh} <= set(en.columns):
            for _, r in en[en.vcc == VMAX].iterrows():
                add("derived", r.corner, r.temp, r.vcc, "energy_saving",
                    100.0 * (r[ef] - r[eh]) / r[ef])
    # where the revised trip window still promises the saving: 3.6 V at 27 and 70 C
    for (c, t, v), val in decision.items():
        if v == VMAX and t >= 27.0:
            add("derived", c, t, v, "full_at_3v6", val)
    # every Monte Carlo sample at 3.0 V (the array bench also decides at 3.6 V: that is the
    # saving, reported by nudrel/yield_report.py, not a half decision at Vmin)
    mc = df[(df["figure"] == "half_decisions") & (df["vcc"] == VMIN)]
    for (c, t, v), g in mc.groupby(["corner", "temp", "vcc"]):
        add("derived", c, t, v, "mc_half_at_3v0", float(g["value"].sum()))
        add("derived", c, t, v, "mc_runs", float(len(g)))
    return results.frame(rows)


def main(view="schematic", folder=results.RESULTS):
    df = results.read_all(folder)
    out = compute(df[df["bench"] != "derived"], view)
    results.write(out, f"{view}_derived", folder)
    return out
