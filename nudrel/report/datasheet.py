"""docs/datasheet.md and its plots, generated from build/results (never typed by hand)."""
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..verify import check  # noqa: E402
from ..core import plots, results, spec
from . import verified
from ..sim import pex_view
from ..core.tools import REPO  # noqa: E402

DOCS = REPO / "docs"
PLOTS = DOCS / "plots"


def _cell(text):
    return str(text).replace("|", "\\|")


def _f(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.4g}"


def plot_trip(df):
    t = df[(df.figure == "trip_v") & (df.view == "schematic") & (df.run < 0)]
    if t.empty:
        return None
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for corner, g in t.groupby("corner"):
        g = g.sort_values("temp")
        ax.plot(g.temp, g.value, "o-", label=corner)
    row = next((r for r in spec.read() if r.id == "trip_v"), None)
    if row:   # the requirement's window and the limit, both from the spec row
        ax.axhspan(row.req_min, row.req_max, color="g", alpha=0.1, label="requirement window")
        for y in (row.limit_min, row.limit_max):
            ax.axhline(y, color="r", ls=":", lw=1)
        ax.plot([], [], "r:", label="limit")
    ax.set_xlabel("temperature (°C)"), ax.set_ylabel("trip point (V)")
    ax.set_title("Detector trip point (one strobe) per corner"), ax.legend(fontsize=7, ncol=3), ax.grid(alpha=.3)
    return _save(fig, "trip_point.png")


def plot_energy(df):
    e = df[df.figure.isin(["e_write_full", "e_write_half"]) & (df.view == "schematic")]
    if e.empty:
        return None
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for (fig_name, corner, temp), g in e.groupby(["figure", "corner", "temp"]):
        if (corner, temp) not in (("tt", 27.0), ("ss", 70.0), ("ff", 0.0)):
            continue
        g = g.sort_values("vcc")
        ax.plot(g.vcc, g.value * 1e12, "o-" if "full" in fig_name else "s--",
                label=f"{fig_name[8:]} {corner} {temp:g}°C")
    ax.set_xlabel("Vcc (V)"), ax.set_ylabel("energy per write (pJ)")
    ax.set_title("Energy per write: full vs half drive"), ax.legend(fontsize=7), ax.grid(alpha=.3)
    return _save(fig, "energy_vs_vcc.png")


def promise_section(df):
    """Write time over the whole supply range with the drive the detector decides, and the
    split driver against conventional drivers of several sizes (the promise as a system)."""
    from ..verify import conventional, derived
    lines = ["", "## The promise over the whole range", ""]
    sw = df[df.figure.isin(["t_slice_full", "t_slice_half"])]
    stats = {v: derived.trip_stats(df[df.view == v]) for v in ("schematic", "pex")}
    pts = [("ss", 70.0), ("tt", 27.0), ("ff", 0.0)]
    if sw.empty or not stats["schematic"]:
        lines.append("(no slice sweep or detector Monte Carlo results yet: run `make sim`)")
    else:
        fig, axes = plt.subplots(1, 2, figsize=(10, 3.8), sharey=True)
        for ax, view in zip(axes, ("schematic", "pex")):
            v = sw[sw.view == view]
            for (c, t), col in zip(pts, ("C3", "C0", "C2")):
                g = v[(v.corner == c) & (v.temp == t)]
                st = stats[view].get((c, t))
                if g.empty or st is None:
                    continue
                full = g[g.figure == "t_slice_full"].sort_values("vcc")
                half = g[g.figure == "t_slice_half"].sort_values("vcc")
                ref = full[full.vcc == 3.0].value.iloc[0] * 1e12
                ax.plot(full.vcc, full.value * 1e12, ":", color=col, lw=1)
                ax.plot(half.vcc, half.value * 1e12, "--", color=col, lw=1)
                for trip, ls in ((st["mean"], "-"), (st["lo"], "-.")):
                    dec = [(h if vv >= trip else f) * 1e12 for vv, f, h in
                           zip(full.vcc, full.value, half.value)]
                    ax.plot(full.vcc, dec, ls, color=col, lw=2 if ls == "-" else 1,
                            label=f"{c}/{t:g}°C decided" + (" (trip -4σ)" if ls == "-." else ""))
                ax.axhline(ref, color=col, lw=0.8, alpha=0.6)
            ax.set_title(f"{view}: write time, decided drive (dotted full, dashed half; "
                         "line = full at 3.0 V)", fontsize=8)
            ax.set_xlabel("Vcc (V)"), ax.grid(alpha=.3)
        axes[0].set_ylabel("write time (ps)"), axes[0].legend(fontsize=6)
        lines += ["Write time of the whole slice against the supply at ss/70, tt/27 and ff/0 °C "
                  "(tb_write_sweep), with the drive the detector decides at its Monte Carlo mean "
                  "trip and at mean - 4 sigma (and the lowest resistor corner): the decided write "
                  "never rises above the full-drive write at 3.0 V (thin line) of its own "
                  "corner and temperature (spec row speed_rule_range).", "",
                  f"![write time vs supply]({_save(fig, 'speed_rule_range.png')})", "",
                  "| corner | temp | trip mean | sigma | trip lo (-4σ) | trip hi (+4σ) | view |",
                  "|---|---|---|---|---|---|---|"]
        for view in ("schematic", "pex"):
            for (c, t), st in sorted(stats[view].items()):
                lines.append(f"| {c} | {t:g} | {st['mean']:.3f} | {st['sigma']*1e3:.1f} mV | "
                             f"{st['lo']:.3f} | {st['hi']:.3f} | {view} |")
    conv = df[df.bench == "conventional"]
    if conv.empty:
        lines += ["", "(no conventional-driver comparison yet: run `make conventional`)"]
    else:
        tab = conventional.table(conv)
        fig, ax = plt.subplots(figsize=(6, 3.8))
        c = tab[tab.driver != "split"].sort_values("t_worst_ps")
        ax.plot(c.t_worst_ps, c.e_3v6_tt_pJ, "o-", color="C0", label="conventional (full only)")
        for r in c.itertuples():
            ax.annotate(f"W {r.w_total_um:g}", (r.t_worst_ps, r.e_3v6_tt_pJ), fontsize=7)
        for r in tab[tab.driver == "split"].itertuples():
            ax.plot(r.t_worst_ps, r.e_3v6_tt_pJ, "s" if r.mode == "half" else "^", ms=9,
                    color="C3" if r.mode == "half" else "C1", label=f"split driver, {r.mode} drive")
        ax.set_xlabel("worst-case write time, ss/70 °C/3.0 V (ps)")
        ax.set_ylabel("energy per write at 3.6 V, tt/27 °C (pJ)"), ax.grid(alpha=.3)
        ax.legend(fontsize=7), ax.set_title("What the split driver saves", fontsize=9)
        lines += ["", "### The split driver against conventional drivers", "",
                  "A conventional driver is the same clocked inverter always fully enabled; its "
                  "total width W is two of the split driver's halves (nudrel/verify/conventional.py, "
                  "schematic column, `make conventional`).  The split driver's worst-case speed is "
                  "its full drive at 3.0 V; at 3.6 V the detector halves it.", "",
                  f"![energy vs worst-case time]({_save(fig, 'split_vs_conventional.png')})", "",
                  "| driver | mode | total nfet W (um) | worst-case write (ps) | E at 3.6 V tt (pJ) | "
                  "E at 3.6 V ss/70 (pJ) |", "|---|---|---|---|---|---|"]
        for r in tab.sort_values("t_worst_ps").itertuples():
            lines.append(f"| {r.driver} | {r.mode} | {r.w_total_um:g} | {r.t_worst_ps:.0f} | "
                         f"{r.e_3v6_tt_pJ:.2f} | {r.e_3v6_ss_pJ:.2f} |")
    return lines


def _save(fig, name):
    plots.save(fig, PLOTS / name)
    return f"plots/{name}"


def typical(df, rid):
    """The figure at tt, 27 C (3.3 V where the figure depends on supply)."""
    sel = df[(df.figure == rid) & (df.view == "schematic") & (df.run < 0)
             & (df.corner == "tt") & (df.temp == 27.0)]
    if sel.vcc.notna().any():
        sel = sel[sel.vcc == 3.3]
    return sel.value.iloc[0] if len(sel) else math.nan


def pins():
    """Every block's pins in subcircuit order, read from its LVS netlist."""
    from ..netlist import xschem
    out = ["", "## Pins", "", "| block | pins (subcircuit order) |", "|---|---|"]
    for b in xschem.present():
        f = xschem.BUILD / "netlist_lvs" / f"{b}.spice"
        if not f.is_file():
            out.append(f"| {b} | (not netlisted: run make netlist) |")
            continue
        head = next((l for l in f.read_text().splitlines() if l.lower().startswith(f".subckt {b} ")), "")
        out.append(f"| {b} | `{' '.join(head.split()[2:])}` |")
    return out + ["", "Function of each pin: blocks/<block>/README.md."]


def mc_plan_section():
    """Every Monte Carlo bench's seed and counts (nudrel/sim/mc_plan.py; the committed copy in
    tests/cases/mc_pinned.csv is held equal by the tests)."""
    from ..sim import mc_plan
    out = ["", "## Monte Carlo: seeds and counts", "",
           "Every Monte Carlo bench of the full run (`make sim`): mismatch sections `*_mm`, process "
           "r of a point runs `.option seed = seed + r`; samples = processes x DUT instances per "
           "process.  The same plan is pinned in tests/cases/mc_pinned.csv: a moved seed or count "
           "fails `make test`.", "",
           "| bench | deck | corner | °C | Vcc | seed | processes | instances | samples |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in mc_plan.rows():
        if r["form"] == "full":
            out.append(f"| {r['bench']} | {r['deck']} | {r['corner']} | {r['temp']} | {r['vcc']} | "
                       f"{r['seed']} | {r['processes']} | {r['instances']} | {r['samples']} |")
    return out


def sweep_section(df):
    """The behavioural model against the extracted slice over Vcc (make compare)."""
    head = ["", "## Model against the extracted slice (`make compare`)", ""]
    sim = df[(df.bench == "write_sweep") & (df.view == "pex") & (df.run < 0)]
    mod = df[df.bench == "compare_sweep"]
    if sim.empty or mod.empty:
        return head + ["Not run yet: no accepted `make compare` results (the extracted slice's "
                       "tb_write_sweep and the model's errors) in build/results; `make compare` "
                       "is a step of `make signoff`, which this datasheet's results did not "
                       "reach."]
    lines = head + [
        "tb_write_sweep on the flat extraction of the slice's GDS (drive latched by the detector's "
        "strobe), against the model with parameters refreshed from the extraction "
        "(build/model/params_pex.json). Delay in ps, energy per write in pJ; err = |model - sim| / sim.",
        "", "| corner | °C | Vcc | t full sim | model | t half sim | model | E full sim | model | "
        "E half sim | model | worst err % |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, t, v), g in sim.groupby(["corner", "temp", "vcc"]):
        m = mod[(mod.corner == c) & (mod.temp == t) & (mod.vcc == v)]
        cell, errs = [], []
        for f in ("t_slice_full", "t_slice_half", "e_slice_full", "e_slice_half"):
            a = g[g.figure == f].value
            b = m[m.figure == f"model_{f}"].value
            a = a.iloc[0] * 1e12 if len(a) else math.nan
            b = b.iloc[0] * 1e12 if len(b) else math.nan
            cell += [f"{a:.4g}", f"{b:.4g}"]
            errs.append(100 * abs(b - a) / a)
        lines.append(f"| {c} | {t:g} | {v:.1f} | " + " | ".join(cell) + f" | {max(errs):.1f} |")
    if (PLOTS / "compare_sweep.png").is_file():
        lines += ["", "![model against extraction](plots/compare_sweep.png)"]
    return lines


def pattern_section(df):
    """The 8x8 write/read pattern test (make pattern), per PVT point."""
    head = ["", "## Pattern test: 8x8 array, write and read (`make pattern`)", ""]
    d = df[df.bench == "pattern"]
    if d.empty:
        return head + ["Not run yet: no accepted `make pattern` table in build/results; "
                       "`make pattern` is a step of `make signoff`, which this datasheet's "
                       "results did not reach."]
    p = d.pivot_table(index=["corner", "temp", "vcc"], columns="figure", values="value").reset_index()
    lines = head + ["Checkerboard, inverse checkerboard and march on an 8x8 array of our bitcells with "
                    "precharge, mux, split driver, detector and latch sense amplifier (ngspice), every "
                    "read against what was written and against the behavioural Verilog.", "",
                    "| corner | °C | Vcc | drive | reads | read errors | cell-state errors | "
                    "min sense dV (mV) | Verilog disagreements |", "|---|---|---|---|---|---|---|---|---|"]
    for r in p.itertuples():
        lines.append(f"| {r.corner} | {r.temp:g} | {r.vcc:g} | {'full' if r.pattern_drive_full else 'half'} | "
                     f"{r.pattern_reads:.0f} | {r.pattern_read_errors:.0f} | {r.pattern_state_errors:.0f} | "
                     f"{r.pattern_min_sense_mv:.0f} | {r.pattern_verilog_disagree:.0f} |")
    if (PLOTS / "pattern_map.png").is_file():
        lines += ["", "![pattern result map](plots/pattern_map.png)"]
    return lines


def source() -> str:
    """The commit the datasheet's runs belong to (the checkout it is generated in), so that a
    datasheet left behind by later commits says which design it describes."""
    from ..core.tools import REPO, run
    git = lambda *a: run(["git", *a], cwd=REPO, timeout=120, what="git")  # a hang guard only
    head = git("log", "-1", "--format=%h %cs").stdout.strip()
    if not head:
        return "a checkout without git history"
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def markdown(df, rows, problems=None):
    """problems: {view: {row id: [why]}} of figures not computed (verified.problems): those
    rows fail here as in check."""
    problems = problems or {}
    ev = check.apply_problems(check.evaluate(rows, df, "schematic"), problems.get("schematic", {}))
    evp = (check.apply_problems(check.evaluate(rows, df, "pex"), problems.get("pex", {}))
           if (df.view == "pex").any() else None)
    lines = ["# Nudrel column slice — datasheet", "",
             "Generated by `make datasheet` from `build/results/*.csv`; every figure comes from a "
             f"bench run by `make sim` (schematic) or `make sim-pex` (extracted view, {pex_view.view_mode()} "
             "extraction: the slice "
             "benches run on the flat extraction of the whole slice's GDS, the column benches on the "
             "extracted blocks wired as in the schematic — see the signoff log).", "",
             f"Generated in the checkout of {source()}.", "",
             "| id | parameter | conditions | unit | min | typ | max | worst | at | limit | requirement | margin | "
             "verdict | worst (extracted) | at (extracted) | verdict (extracted) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for i, (r, e) in enumerate(zip(rows, ev)):
        p = evp[i] if evp else {"worst": math.nan, "where": "", "verdict": "not run"}
        # a cell's own '|' (|model - sim|) would split the row: markdown's escape
        lines.append(f"| {r.id} | {_cell(r.parameter)} | {_cell(r.conditions)} | {r.unit} | {_f(e.get('min'))} | "
                     f"{_f(typical(df, r.id) / r.scale)} | {_f(e.get('max'))} | {_f(e['worst'])} | "
                     f"{e['where']} | {e['limit']} | {e['requirement']} | {_f(e['margin'])} | {e['verdict']} | "
                     f"{_f(p['worst'])} | {p['where']} | {p['verdict']} |")
    revised = [r for r in rows if r.reason]
    if revised:
        lines += ["", "## Limits that differ from the original requirement, and rows it does not have", ""]
        lines += [f"- **{r.id}**: {r.reason}" for r in revised]
    lines += pins()
    # Monte Carlo yield, trip spread and write margin (nudrel/report/mc_yield.py; writes
    # docs/plots/mc_trip_hist.png and links it)
    from . import mc_yield
    lines += mc_yield.markdown(df)
    lines += mc_plan_section()
    lines += sweep_section(df)
    lines += pattern_section(df)
    lines += promise_section(df)
    plots = [p for p in (plot_trip(df), plot_energy(df)) if p]
    if (PLOTS / "write_waveforms.png").is_file():   # from `nudrel waves` (nudrel/report/waves.py)
        plots.append("plots/write_waveforms.png")
    if plots:
        lines += ["", "## Plots", ""] + [f"![{p}]({p})" for p in plots]
    return "\n".join(lines) + "\n"


def main():
    df = verified.read()
    out = DOCS / "datasheet.md"
    out.write_text(markdown(df, spec.read(),
                            {v: verified.problems(view=v) for v in ("schematic", "pex")}))
    return out
