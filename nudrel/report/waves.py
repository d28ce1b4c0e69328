"""Write waveforms for the datasheet: full drive at Vmin and half drive at Vmax, ss/70 C.

Runs blocks/column/tb_waveforms.spice through the runner (same placeholders, one ngspice
process for ss/70 C looping both supplies and both drives); the deck writes its traces
with wrdata into build/waves/<corner>_<temp>C_<full|half>_<vcc>V.txt.  plot() draws
  (a) full drive at 3.0 V and (b) half drive at 3.6 V
into docs/plots/write_waveforms.png: v(we), v(bl0), v(blb0), v(q), v(qb) of the accessed cell.
"""
import numpy as np

from ..sim import runner
from ..core import plots
from ..core.tools import BUILD, REPO

DECK = REPO / "blocks" / "column" / "tb_waveforms.spice"
WAVES = BUILD / "waves"
CORNER, TEMP = "ss", 70.0
CASES = (("full", 3.0), ("half", 3.6))
PLOT = REPO / "docs" / "plots" / "write_waveforms.png"
SIGNALS = ("we", "bl0", "blb0", "q", "qb")


def wave_file(mode, vcc, corner=CORNER, temp=TEMP):
    return WAVES / f"{corner}_{temp:g}C_{mode}_{vcc:g}V.txt"


def run():
    """Simulate; return the write times {mode: seconds} of the two plotted cases."""
    WAVES.mkdir(parents=True, exist_ok=True)
    for mode, v in CASES:
        wave_file(mode, v).unlink(missing_ok=True)
    df = runner.run_bench("waves", DECK, [(CORNER, TEMP, v) for _, v in CASES],
                          quiet=True, name="../waves/waves")   # kept out of build/results
    for mode, v in CASES:
        if not wave_file(mode, v).is_file():
            raise runner.SimulationError(f"waves: ngspice wrote no {wave_file(mode, v)} "
                                         f"(see build/sim/schematic/waves/*/ngspice.log)")
    return {mode: float(df[(df.figure == f"wave_t_write_{mode}") & (df.vcc == v)].value.iloc[0])
            for mode, v in CASES}


def load(path):
    """wrdata with wr_singlescale + wr_vecnames: header line, then time and one column each."""
    d = np.loadtxt(path, skiprows=1)
    return d[:, 0], dict(zip(SIGNALS, d[:, 1:].T))


def plot(tw=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    styles = {"we": ("k", "-"), "bl0": ("tab:blue", "-"), "blb0": ("tab:blue", "--"),
              "q": ("tab:red", "-"), "qb": ("tab:red", "--")}
    for ax, (mode, v), tag in zip(axes, CASES, "ab"):
        t, sig = load(wave_file(mode, v))
        sel = (t >= 1.1e-9) & (t <= 2.6e-9)
        for name in SIGNALS:
            c, ls = styles[name]
            ax.plot(t[sel] * 1e9, sig[name][sel], color=c, ls=ls, lw=1.2, label=f"v({name})")
        title = f"({tag}) {mode} drive, {v:g} V, {CORNER}/{TEMP:g} °C"
        if tw and mode in tw:
            title += f": {tw[mode]*1e12:.0f} ps"
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("time (ns)")
        ax.grid(alpha=.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    fig.suptitle("Write of q=1 -> 0 into a 128-row column (WE 50 % -> q = qb)", fontsize=9)
    return plots.save(fig, PLOT)


def main():
    tw = run()
    return plot(tw), tw
