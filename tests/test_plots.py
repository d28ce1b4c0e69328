"""Plots are saved one way, at 150 dpi or more (nudrel/core/plots.py); no module saves its own."""
import re

from nudrel.core import plots
from nudrel.core.tools import REPO


def test_one_save_route_at_150_dpi():
    assert plots.DPI >= 150
    others = [str(p.relative_to(REPO)) for p in (REPO / "nudrel").rglob("*.py")
              if p.name != "plots.py" and re.search(r"\.savefig\(", p.read_text())]
    assert others == [], f"{others} save figures themselves: use nudrel.core.plots.save"


def test_saved_png_carries_the_resolution(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(2, 1))
    ax.plot([0, 1], [0, 1])
    p = plots.save(fig, tmp_path / "x.png")
    head = p.read_bytes()
    i = head.index(b"pHYs")          # pixels per metre, x then y
    ppm = int.from_bytes(head[i + 4:i + 8], "big")
    assert round(ppm * 0.0254) >= 150
