"""Monte Carlo yield: detector decisions per corner, trip spread, bitcell write margin.

Reads the Monte Carlo rows of build/results (benches detector_mc and write_margin_mc):

  detection yield  a sample decides correctly when it gives full drive at 3.0 V
                   (half_decisions = 0) and half drive at 3.6 V (full_decisions = 0);
                   yield = correct / n with a two-sided 95 % Clopper-Pearson interval.
                   With 0 failures in n the report says so and gives the one-sided 95 %
                   upper bound on the failure rate, 1 - 0.05^(1/n) (about 3/n: rule of three).
  trip spread      mean and sigma of trip_v_mc per corner/temp, and the distance from the
                   mean to the supply it must not cross, in sigma (3.0 V at 70 C, 3.6 V at 27 C)
  write margin     write_margin_mc (V; vcc - word-line voltage at which the cell flips under
                   the half drive): mean, sigma, min, mean - 4 sigma

Writes docs/plots/mc_trip_hist.png (trip histograms) and returns markdown lines for the
datasheet; `python -m nudrel.report.mc_yield` prints the report.
"""
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ..core import plots, results  # noqa: E402
from ..core.tools import REPO  # noqa: E402

PLOT = REPO / "docs" / "plots" / "mc_trip_hist.png"
CONF = 0.95
VMIN, VMAX = 3.0, 3.6


# ------------------------------------------------------------------ binomial interval math
def _binom_cdf(k, n, p):
    """P(X <= k) for X ~ Binomial(n, p)."""
    if k < 0:
        return 0.0
    if k >= n:
        return 1.0
    if p <= 0.0:
        return 1.0
    if p >= 1.0:
        return 0.0
    lp, lq = math.log(p), math.log1p(-p)
    return min(1.0, sum(math.exp(math.lgamma(n + 1) - math.lgamma(i + 1) - math.lgamma(n - i + 1)
                                 + i * lp + (n - i) * lq) for i in range(k + 1)))


def _solve(f, target, lo=0.0, hi=1.0):
    """p in [lo, hi] with f(p) = target, f decreasing in p (bisection to 1e-12)."""
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if f(mid) > target:
            lo = mid
        else:
            hi = mid
        if hi - lo < 1e-12:
            break
    return 0.5 * (lo + hi)


def clopper_pearson(x, n, conf=CONF):
    """Exact two-sided interval (lower, upper) for a proportion: x successes in n trials."""
    if n <= 0:
        raise ValueError("n must be positive")
    if not 0 <= x <= n:
        raise ValueError("x must lie in 0..n")
    a = 1.0 - conf
    lower = 0.0 if x == 0 else _solve(lambda p: _binom_cdf(x - 1, n, p), 1.0 - a / 2)
    upper = 1.0 if x == n else _solve(lambda p: _binom_cdf(x, n, p), a / 2)
    return lower, upper


def zero_fail_upper(n, conf=CONF):
    """One-sided upper bound on the failure rate when 0 of n fail: 1 - (1-conf)^(1/n)."""
    return 1.0 - (1.0 - conf) ** (1.0 / n)


def yield_line(fails, n, conf=CONF):
    """dict: n, fails, yield, two-sided CI on the yield, one-sided failure bound (0 fails)."""
    lo, hi = clopper_pearson(n - fails, n, conf)
    out = {"n": n, "fails": fails, "yield": (n - fails) / n, "ci": (lo, hi), "p_fail_max": None}
    if fails == 0:
        out["p_fail_max"] = zero_fail_upper(n, conf)
    return out


def describe(y):
    pct = 100.0
    if y["fails"] == 0:
        return (f"{y['n']}/{y['n']} correct (0 failures); failure rate < "
                f"{pct*y['p_fail_max']:.2g} % (one-sided 95 %, ~3/n)")
    lo, hi = y["ci"]
    return (f"{y['n']-y['fails']}/{y['n']} correct, yield {pct*y['yield']:.1f} % "
            f"(95 % CI {pct*lo:.1f}-{pct*hi:.1f} %)")


# ------------------------------------------------------------------------ the report
def _mc(df, view):
    return df[(df.view == view) & (df.run >= 0)]


def detection(df, view="schematic"):
    """Rows per (corner, temp, vcc): the decision that is correct there and its yield."""
    d = _mc(df, view)
    rows = []
    for fig, vcc, what in (("half_decisions", VMIN, "full drive at 3.0 V"),
                           ("full_decisions", VMAX, "half drive at 3.6 V")):
        sel = d[(d.bench == "detector_mc") & (d.figure == fig) & (d.vcc == vcc)]
        for (c, t), g in sel.groupby(["corner", "temp"]):
            y = yield_line(int(g.value.sum()), len(g))
            rows.append({"corner": c, "temp": t, "vcc": vcc, "correct": what, **y})
    return rows


def trips(df, view="schematic"):
    d = _mc(df, view)
    sel = d[(d.bench == "detector_mc") & (d.figure == "trip_v_mc")]
    out = []
    for (c, t), g in sel.groupby(["corner", "temp"]):
        m, s = g.value.mean(), g.value.std(ddof=1)
        out.append({"corner": c, "temp": t, "n": len(g), "mean": m, "sigma": s,
                    "min": g.value.min(), "max": g.value.max(),
                    "z_vmin": (m - VMIN) / s, "z_vmax": (VMAX - m) / s, "values": g.value.values})
    return out


def write_margin(df, view="schematic"):
    d = _mc(df, view)
    sel = d[(d.bench == "write_margin_mc") & (d.figure == "write_margin_mc")]
    out = []
    for (c, t, v), g in sel.groupby(["corner", "temp", "vcc"]):
        m, s = g.value.mean(), g.value.std(ddof=1)
        out.append({"corner": c, "temp": t, "vcc": v, "n": len(g), "mean": m, "sigma": s,
                    "min": g.value.min(), "m4s": m - 4 * s})
    return out


def plot(tr):
    if not tr:
        return None
    fig, ax = plt.subplots(figsize=(6, 3.2))
    lo = min(t["values"].min() for t in tr)
    hi = max(t["values"].max() for t in tr)
    bins = [lo + i * (hi - lo) / 60 for i in range(61)]
    for t in tr:
        ax.hist(t["values"], bins=bins, histtype="step",
                label=f"{t['corner'][:2]} {t['temp']:g}°C (n={t['n']})")
    for v in (VMIN, VMAX):
        ax.axvline(v, color="r", ls=":", lw=1)
    ax.set_xlabel("trip point (V), rising vcc"), ax.set_ylabel("samples")
    ax.set_title("Detector trip under mismatch (Monte Carlo)", fontsize=9)
    ax.legend(fontsize=6, ncol=2), ax.grid(alpha=.3)
    return plots.save(fig, PLOT)


def markdown(df, view="schematic", make_plot=True):
    det, tr, wm = detection(df, view), trips(df, view), write_margin(df, view)
    if not (det or tr or wm):
        return []
    L = ["", "## Monte Carlo yield (mismatch, *_mm library sections)", "",
         "Detector: 50 instances per ngspice process (blocks/detector/tb_detector_mc_array.spice); "
         "correct = full drive at 3.0 V, half drive at 3.6 V. Interval: exact Clopper-Pearson, "
         "95 %; with no failure the one-sided 95 % upper bound on the failure rate "
         "(1 - 0.05^(1/n), about 3/n).", "",
         "| corner | temp (°C) | vcc (V) | correct decision | n | failures | yield | 95 % bound |",
         "|---|---|---|---|---|---|---|---|"]
    for r in det:
        lo, hi = r["ci"]
        bound = (f"p_fail < {100*r['p_fail_max']:.2g} %" if r["fails"] == 0
                 else f"{100*lo:.1f}-{100*hi:.1f} %")
        L.append(f"| {r['corner']} | {r['temp']:g} | {r['vcc']:g} | {r['correct']} | {r['n']} | "
                 f"{r['fails']} | {100*r['yield']:.1f} % | {bound} |")
    if tr:
        L += ["", "| corner | temp (°C) | n | trip mean (V) | sigma (mV) | min (V) | max (V) | "
              "(mean-3.0)/sigma | (3.6-mean)/sigma |", "|---|---|---|---|---|---|---|---|---|"]
        for t in tr:
            L.append(f"| {t['corner']} | {t['temp']:g} | {t['n']} | {t['mean']:.4f} | "
                     f"{1e3*t['sigma']:.1f} | {t['min']:.4f} | {t['max']:.4f} | {t['z_vmin']:.1f} | "
                     f"{t['z_vmax']:.1f} |")
    if wm:
        L += ["", "Bitcell write margin with the half drive (blocks/bitcell/tb_write_margin_mc.spice; "
              "vcc minus the word-line voltage at which the cell flips while the half driver holds "
              "the pair; informational, no spec row):", "",
              "| corner | temp (°C) | vcc (V) | n | mean (V) | sigma (mV) | min (V) | mean-4sigma (V) |",
              "|---|---|---|---|---|---|---|---|"]
        for w in wm:
            L.append(f"| {w['corner']} | {w['temp']:g} | {w['vcc']:g} | {w['n']} | {w['mean']:.3f} | "
                     f"{1e3*w['sigma']:.1f} | {w['min']:.3f} | {w['m4s']:.3f} |")
    if make_plot and plot(tr):
        L += ["", f"![trip histogram](plots/{PLOT.name})"]
    return L


def main(folder=results.RESULTS):
    from . import verified   # only the tables check accepts (StaleResults names the rest)
    lines = markdown(verified.read(folder, views=("schematic",)))
    print("\n".join(lines) if lines else "yield: no Monte Carlo results (run make sim)")
    return lines


if __name__ == "__main__":
    main()
