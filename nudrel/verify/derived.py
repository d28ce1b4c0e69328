"""Spec figures computed from bench figures (one rule each, written once).

(write_time is not here: the slice's write_decided bench measures it directly; nor is
write_time_clk, which tb_write_time_clk measures from the clock edge.)

  clk_chain_delay  write_time_clk - write_time at each PVT point: what the input drivers'
                 chains (and their real edges) add to the write (informational, no row)

  full_at_3v6    the detector's decision at 3.6 V, 27 and 70 C (1 = full: saving lost)
  half_vs_full   t_write_half(3.6 V) / t_write_full(3.0 V) at each corner/temp
                 (the spec row holds ss/70 C; the rest go to the datasheet)
  energy_saving  100 (e_full - e_half) / e_full at 3.6 V, each corner/temp (column benches,
                 and the whole slice's tb_write_sweep where it ran: both are held)
  mc_half_at_3v0 number of Monte Carlo runs deciding half drive at 3.0 V, per corner
  write_time_far the far cell of a 32-cell row written through wl_driver (tb_wl_write): the
                 slower of full and half drive at each point (either drive, the detector's
                 decision not assumed); far_unwritten: both drives' misses of the 1.5 ns pulse
  half_select_flips_mc, half_select_margin_mc  the write's half-selected cell under mismatch
  the system promise (promise() below): speed_rule_range, saving_delivered,
                 strobe_energy, and the detector's trip statistics they rest on
"""
import math

import pandas as pd

from ..core import results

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
    # the input drivers' cost: the clocked write (real chains) over the ideal-source write
    wc = _pivot(df, ["write_time", "write_time_clk"])
    if len(wc) and {"write_time", "write_time_clk"} <= set(wc.columns):
        for r in wc.dropna(subset=["write_time", "write_time_clk"]).itertuples():
            add("derived", r.corner, r.temp, r.vcc, "clk_chain_delay",
                r.write_time_clk - r.write_time)
    # where the revised trip window still promises the saving: 3.6 V at 27 and 70 C
    for (c, t, v), val in decision.items():
        if v == VMAX and t >= 27.0:
            add("derived", c, t, v, "full_at_3v6", val)
    # every Monte Carlo sample at 3.0 V (the array bench also decides at 3.6 V: that is the
    # saving, reported by nudrel/report/mc_yield.py, not a half decision at Vmin)
    mc = df[(df["figure"] == "half_decisions") & (df["vcc"] == VMIN)]
    for (c, t, v), g in mc.groupby(["corner", "temp", "vcc"]):
        add("derived", c, t, v, "mc_half_at_3v0", float(g["value"].sum()))
        add("derived", c, t, v, "mc_runs", float(len(g)))
    for fig, full, half, red in (("write_time_far", "t_far_full", "t_far_half", max),
                                 ("far_unwritten", "far_unwritten_full", "far_unwritten_half",
                                  lambda a, b: a + b)):
        wt = _pivot(df, [full, half])
        if len(wt) and {full, half} <= set(wt.columns):
            for _, r in wt.dropna(subset=[full, half]).iterrows():
                add("derived", r.corner, r.temp, r.vcc, fig, red(r[full], r[half]))
    rows += read_snm_tail(df, view)
    rows += half_select_mc(df, view)
    rows += promise(df, view)
    return results.frame(rows)


def main(view="schematic", folder=results.RESULTS):
    df = results.read_all(folder)
    out = compute(df[df["bench"] != "derived"], view)
    results.write(out, f"{view}_derived", folder)
    return out


def speed_mc(df, view, stats):
    out = []
    full = df[(df["figure"] == "t_mc_full") & (df["vcc"] == VMIN)]
    half = df[df["figure"] == "t_mc_half"]
    if not len(full) or not len(half):
        return out
    for (c, t), g in half.groupby(["corner", "temp"]):
        st = stats.get((c.split("_")[0], float(t)))
        if st is None:
            continue
        vlow = st["lo"]
        ref = full[(full["corner"] == c) & (full["temp"] == t)].set_index("run")["value"]
        ratios = []
        for run, h in g.groupby("run"):
            h = h.sort_values("vcc")
            vs, ts = list(h["vcc"]), list(h["value"])
            if run not in ref.index:
                continue
            if vlow < vs[0] - 1e-9:
                ratios.append(math.inf)
                continue
            th = ts[-1]
            for (v0, t0), (v1, t1) in zip(zip(vs, ts), zip(vs[1:], ts[1:])):
                if v0 <= vlow <= v1:
                    th = t0 + (t1 - t0) * (vlow - v0) / (v1 - v0)
                    break
            ratios.append(th / float(ref[run]))
        if len(ratios) >= 2:
            ser = pd.Series(ratios)
            val = float(ser.mean() + 3.0 * ser.std(ddof=1)) if ser.notna().all() else math.inf
            out.append(("derived", view, c, t, vlow, -1, "speed_rule_mc", val))
    return out


# ---------------------------------------------------------------- bitcell read stability
# read_snm_mc_6s  mean - 6 sigma (sample standard deviation) of the Monte Carlo read SNM
#                 (tb_read_snm_mc, every sample at one corner/temp/supply); spec row
#                 read_snm_mc_6s.  Needs at least 20 samples for a sigma worth holding.
def read_snm_tail(df: pd.DataFrame, view="schematic"):
    out = []
    mc = df[df["figure"] == "read_snm_mc"]
    for (c, t, v), g in mc.groupby(["corner", "temp", "vcc"]):
        if len(g) >= 20:
            out.append(("derived", view, c, t, v, -1, "read_snm_mc_6s",
                        float(g["value"].mean() - 6.0 * g["value"].std(ddof=1))))
    return out


# ---------------------------------------------------------------- the write's half-selected cell
# half_select_flips_mc   cells that lost their data over every Monte Carlo sample
#                        (tb_half_select_mc: hs_mc_flips per column sample, summed)
# half_select_margin_mc  mean - 6 sigma (sample standard deviation) of hs_mc_margin, the trip
#                        of the half-selected cell less the peak of its '0' node; needs at
#                        least 20 samples, as read_snm_mc_6s
HS_SIGMAS = 6.0


def half_select_mc(df: pd.DataFrame, view="schematic"):
    out = []
    for fig, name in (("hs_mc_flips", "half_select_flips_mc"),
                      ("hs_mc_margin", "half_select_margin_mc")):
        for (c, t, v), g in df[df["figure"] == fig].groupby(["corner", "temp", "vcc"]):
            if fig == "hs_mc_flips":
                val = float(g["value"].sum())
            elif len(g) >= 20:
                val = float(g["value"].mean() - HS_SIGMAS * g["value"].std(ddof=1))
            else:
                continue
            out.append(("derived", view, c, t, v, -1, name, val))
    return out


# ---------------------------------------------------------------- the system promise
# The detector decides by one strobe per access.  At each corner/temp its strobed trip is
# taken from the trimmed nominal die at every resistor corner (tb_trip_strobed, <c>, <c>_rl,
# <c>_rh) and from the Monte Carlo of trimmed dies (tb_detector_mc_array, <c>_mm):
#   trip_mean  the Monte Carlo mean;  sigma  its sample standard deviation
#   trip_lo    min(nominal over resistor corners, trip_mean) - 4 sigma  (halves soonest)
#   trip_hi    max(nominal over resistor corners, trip_mean) + 4 sigma  (halves latest)
# speed_rule_range  max over the supply grid of t(decided drive, V) / t_full(3.0 V) on the
#                   whole slice (tb_write_sweep, bench energy_slice), the decision being half
#                   where V >= trip, for trip = trip_mean, trip_lo and trip_hi; and at the trip
#                   itself, t_half interpolated linearly between its two grid supplies (the
#                   lowest supply that halves lies between grid points: 50 mV apart, the grid
#                   alone could step over a ratio above 1 just above the trip)
# saving_delivered  per corner/temp: 1 if trip_hi >= 3.6 V, plus the nominal strobed decisions
#                   at 3.6 V that are full, plus the Monte Carlo dies deciding full at 3.6 V
# strobe_energy     100 x strobe_e(3.6 V) / (16 x per-bit saving at 3.6 V), the saving being the
#                   smaller of the column's (tb_energy) and the slice's (tb_write_sweep)
# speed_rule_mc     mean + 3 sigma over the Monte Carlo columns (tb_speed_mc, ss_mm 70 C) of
#                   t_half(V_low) / t_full(3.0 V), V_low = trip_lo at ss/70 C (the lowest supply
#                   the detector can halve at), each sample's t_half interpolated linearly in
#                   V; a V_low below the bench's lowest supply cannot be held (the row fails),
#                   one above its highest takes the highest (t_half falls with V: conservative)
SIGMAS = 4.0
WORD_BITS = 16


def trip_stats(df: pd.DataFrame) -> dict:
    """{(corner, temp): dict(mean, sigma, n, lo, hi, nominal)} where the data exist."""
    out = {}
    nom = df[df["figure"] == "trip_strobed_v"]
    mc = df[df["figure"] == "trip_strobed_mc"]
    for (c, t), g in mc.groupby(["corner", "temp"]):
        fet = c.split("_")[0]
        n = nom[(nom["temp"] == t) & nom["corner"].isin([fet, f"{fet}_rl", f"{fet}_rh"])]
        if len(g) < 2 or not len(n):
            continue
        mean, sd = float(g["value"].mean()), float(g["value"].std(ddof=1))
        lo = min(float(n["value"].min()), mean) - SIGMAS * sd
        hi = max(float(n["value"].max()), mean) + SIGMAS * sd
        out[(fet, float(t))] = dict(mean=mean, sigma=sd, n=len(g), lo=lo, hi=hi,
                                    nominal=sorted(float(x) for x in n["value"]))
    return out


def promise(df: pd.DataFrame, view="schematic"):
    out = []

    def add(c, t, v, fig, val):
        out.append(("derived", view, c, t, v, -1, fig, float(val)))

    stats = trip_stats(df)
    for (c, t), st in stats.items():
        add(c, t, math.nan, "trip_mc_mean", st["mean"])
        add(c, t, math.nan, "trip_mc_sigma", st["sigma"])
        add(c, t, math.nan, "trip_lo", st["lo"])
        add(c, t, math.nan, "trip_hi", st["hi"])
    # speed rule over the range, on the whole slice
    sw = _pivot(df, ["t_slice_full", "t_slice_half"])
    if len(sw) and {"t_slice_full", "t_slice_half"} <= set(sw.columns):
        for (c, t), g in sw.groupby(["corner", "temp"]):
            st = stats.get((c, float(t)))
            ref = g[g.vcc == VMIN]
            if st is None or not len(ref):
                continue
            tf0 = float(ref["t_slice_full"].iloc[0])
            worst, at = -math.inf, math.nan
            g = g.sort_values("vcc")
            vs, th = list(g["vcc"]), list(g["t_slice_half"])
            for trip in (st["mean"], st["lo"], st["hi"]):
                for r in g.itertuples():
                    tw = r.t_slice_half if r.vcc >= trip else r.t_slice_full
                    if tw / tf0 > worst:
                        worst, at = tw / tf0, r.vcc
                if vs[0] <= trip <= vs[-1]:
                    k = max(i for i in range(len(vs)) if vs[i] <= trip)
                    k = min(k, len(vs) - 2)
                    f = (trip - vs[k]) / (vs[k + 1] - vs[k])
                    tw = th[k] + f * (th[k + 1] - th[k])
                    if tw / tf0 > worst:
                        worst, at = tw / tf0, trip
            add(c, t, at, "speed_rule_range", worst)
    # the saving where it is claimed: every corner/temp at 3.6 V
    dec = df[(df["figure"] == "decision") & (df["vcc"] == VMAX)]
    mcfull = df[(df["figure"] == "full_decisions") & (df["vcc"] == VMAX)]
    for (c, t), st in stats.items():
        nominal = dec[(dec["temp"] == t) & dec["corner"].isin([c, f"{c}_rl", f"{c}_rh"])]
        mcf = mcfull[(mcfull["temp"] == t) & (mcfull["corner"] == f"{c}_mm")]
        count = float(st["hi"] >= VMAX) + float(nominal["value"].sum()) + float(mcf["value"].sum())
        add(c, t, VMAX, "saving_delivered", count)
    # the strobe's cost against what a 16-bit word write saves on the same view
    se = df[(df["figure"] == "strobe_e") & (df["vcc"] == VMAX)]
    savings = {}
    for ef, eh in (("e_write_full", "e_write_half"), ("e_slice_full", "e_slice_half")):
        en = _pivot(df, [ef, eh])
        if len(en) and {ef, eh} <= set(en.columns):
            for r in en[en.vcc == VMAX].itertuples():
                d = getattr(r, ef) - getattr(r, eh)
                key = (r.corner, float(r.temp))
                savings[key] = min(savings.get(key, math.inf), d)
    for r in se.itertuples():
        d = savings.get((r.corner, float(r.temp)))
        if d is not None:
            val = 100.0 * r.value / (WORD_BITS * d) if d > 0 else math.inf
            add(r.corner, r.temp, VMAX, "strobe_energy", val)
    out += speed_mc(df, view, stats)
    return out
