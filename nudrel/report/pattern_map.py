"""The pattern test's result map: read errors per cell, one panel per PVT point."""
from ..core import plots
from ..core.tools import REPO

PLOT = REPO / "docs" / "plots" / "pattern_map.png"
ROWS, COLS = 8, 8   # the 8x8 array (nudrel/verify/pattern_deck.py)


def plot_map(results, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap
    n = len(results)
    fig, axes = plt.subplots(1, n, figsize=(2.1 * n + 0.4, 2.6), squeeze=False)
    for ax, res in zip(axes[0], results):
        m = res.error_map()
        st = [[0] * COLS for _ in range(ROWS)]
        for _, r, j in res.state_err:
            st[r][j] += 1
        show = [[2 if m[r][j] else (1 if st[r][j] else 0) for j in range(COLS)]
                for r in range(ROWS)]
        ax.imshow(show, cmap=ListedColormap(["#8fd18f", "#f2c14e", "#d9534f"]), vmin=0, vmax=2)
        for r in range(ROWS):
            for j in range(COLS):
                if m[r][j]:
                    ax.text(j, r, str(m[r][j]), ha="center", va="center", fontsize=6)
        ax.set_title(f"{res.tag}\n{'full' if res.full else 'half'} drive, "
                     f"{len(res.errors())} err", fontsize=7)
        ax.set_xticks(range(COLS))
        ax.set_yticks(range(ROWS))
        ax.tick_params(labelsize=5)
        ax.set_xlabel("column j", fontsize=6)
        ax.set_ylabel("row", fontsize=6)
    fig.suptitle("array8 pattern: read errors per cell (green ok, amber state only, red read)",
                 fontsize=7)
    return plots.save(fig, path)
