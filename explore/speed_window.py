#!/usr/bin/env python3
"""Where the speed rule's supply V* sits on the extracted slice, and what moves it.

    make explore-speed-window          (python -m explore.speed_window [VARIANT ...])

V* is the supply at which the half-drive write equals the full-drive write at 3.0 V (same
corner and temperature): the detector may halve only above it, so the trimmed dies' low end
(speed_rule_range's trip_lo) must sit above it, with the margin the design keeps.  On the
extracted bitline (three times the schematic's C) V* moves up, and with it the floor of the
trip window.

Each variant is the R+C slice extraction (build/pex/slice_pex.spice, make pex) with some
device classes widened or narrowed in the netlist, ad/as/pd/ps scaled with W: the wiring stays
that of the drawn layout, so a variant tells what the devices alone do (a redrawn block adds
its own wiring; the drawn view is the one make sim-pex runs).  Classes are found by their
drawn W, which design.toml sets (drv_wn/drv_wp: the halves' output devices, pre_wn and
2 x pre_wn: the enable predrivers, mux_w: the column mux), and each class's device count is
checked.  Each point runs the project's own bench (blocks/slice/tb_write_sweep.spice, drive
forced through the strobe) through nudrel.sim.runner in a folder of its own
(build/explore/speed_window/<variant>), at 3.0 and 3.4 V:

    delta  t_half(3.0) - t_full(3.0), the half drive's penalty
    slope  (t_half(3.0) - t_half(3.4)) / 0.4 V
    V*     3.0 + delta / slope (linear in V: the sweep's own points are 50 mV apart)
    ratio  t_half(3.4) / t_full(3.0)

Writes build/explore/speed_window/table.md (and .csv) and prints it.
"""
import csv
import re
import shutil
import sys
from pathlib import Path

from nudrel.core import design
from nudrel.core.tools import BUILD, REPO
from nudrel.core import results
from nudrel.sim import runner, trim

OUT = BUILD / "explore" / "speed_window"
DECK = REPO / "blocks" / "slice" / "tb_write_sweep.spice"
POINTS = [("ff", 0.0), ("ff", 70.0), ("ss", 70.0)]
VS = (3.0, 3.4)


def classes():
    """{class: (drawn W, expected count)} from design.toml."""
    z = design.sizes()
    return {"drv_n": (z["drv_wn"], 8), "drv_p": (z["drv_wp"], 8),
            "pre": (z["pre_wn"], 3), "pre2": (2 * z["pre_wn"], 7), "mux": (z["mux_w"], 4)}


# variant: {class: factor}
VARIANTS = {
    "base": {},
    "mux0.75": {"mux": 0.75},
    "mux0.5": {"mux": 0.5},
    "drv1.5": {"drv_n": 1.5, "drv_p": 1.5},
    "drvpre1.5": {"drv_n": 1.5, "drv_p": 1.5, "pre": 1.5, "pre2": 1.5},
    "drvpre2": {"drv_n": 2, "drv_p": 2, "pre": 2, "pre2": 2},
    "drvpre1.5_mux0.75": {"drv_n": 1.5, "drv_p": 1.5, "pre": 1.5, "pre2": 1.5, "mux": 0.75},
    "drvpre1.5_mux0.875": {"drv_n": 1.5, "drv_p": 1.5, "pre": 1.5, "pre2": 1.5, "mux": 0.875},
}


def scaled(text: str, factors: dict) -> str:
    """The netlist with every device of a class scaled (W and its junction geometry)."""
    want = {w: (cls, n) for cls, (w, n) in classes().items()}
    if len(want) != len(classes()):
        raise SystemExit("explore.speed_window: two device classes share a drawn W; the table "
                         "cannot tell them apart")
    seen = {cls: 0 for cls in classes()}

    def one(m):
        line = m.group(0)
        w = re.search(r" w=([0-9.]+) l=0\.5 ", line)
        hit = w and want.get(float(w.group(1)))
        if not hit:
            return line
        cls = hit[0]
        seen[cls] += 1
        f = factors.get(cls, 1.0)
        if f == 1.0:
            return line
        line = re.sub(r" w=[0-9.]+ ", f" w={float(w.group(1)) * f:g} ", line)
        for k in ("ad", "as", "pd", "ps"):
            line = re.sub(rf" {k}=([0-9.e+-]+)", lambda mm: f" {k}={float(mm.group(1)) * f:.4g}", line)
        return line

    out = re.sub(r"^X\S*\s.*g5v0d10v5.*$", one, text, flags=re.M)
    bad = {c: (seen[c], classes()[c][1]) for c in seen if seen[c] != classes()[c][1]}
    if bad:
        raise SystemExit(f"explore.speed_window: device counts by class differ from the design: {bad}")
    return out


def run(name, factors):
    src = BUILD / "pex" / "slice_pex.spice"
    if not src.is_file():
        raise SystemExit(f"explore.speed_window: {src} missing: run make pex")
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    net = folder / "slice_pex.spice"
    net.write_text(scaled(src.read_text(), factors))
    # the drive is forced through the strobe; the die's code only has to be one the trim gave
    codes = trim.table_path(results.RESULTS, "pex")
    if not codes.is_file():
        raise SystemExit(f"explore.speed_window: {codes} missing: run the trim bench on the "
                         "pex view (nudrel sim --full --view pex --bench trim)")
    for f in (codes, codes.with_suffix(".prov.json")):
        shutil.copy(f, folder / f.name)
    pts = [(c, t, v) for c, t in POINTS for v in VS]
    df = runner.run_bench("energy_slice", DECK, pts, view="pex", folder=folder,
                          name="pex_speed_window", workdir=folder / "work", split_vcc=True,
                          netlists={"slice": net})
    rows = []
    for c, t in POINTS:
        g = lambda fig, v: float(df[(df.corner == c) & (df.temp == t) & (df.vcc == v)
                                    & (df.figure == fig)].value.iloc[0])
        tf0, th0, th1 = g("t_slice_full", 3.0), g("t_slice_half", 3.0), g("t_slice_half", 3.4)
        delta, slope = th0 - tf0, (th0 - th1) / 0.4
        rows.append(dict(variant=name, point=f"{c}/{t:g} C", t_full_3v0_ps=tf0 * 1e12,
                         t_half_3v0_ps=th0 * 1e12, t_half_3v4_ps=th1 * 1e12,
                         delta_ps=delta * 1e12, slope_ps_per_v=slope * 1e12,
                         v_star=3.0 + delta / slope, ratio_3v4=th1 / tf0,
                         e_full_3v4_pj=g("e_slice_full", 3.4) * 1e12,
                         e_half_3v4_pj=g("e_slice_half", 3.4) * 1e12))
    return rows


def main(argv):
    names = argv or list(VARIANTS)
    unknown = [n for n in names if n not in VARIANTS]
    if unknown:
        raise SystemExit(f"explore.speed_window: unknown variant(s) {unknown}; known: {list(VARIANTS)}")
    rows = []
    for n in names:
        print(f"speed_window: {n} ({VARIANTS[n] or 'as drawn'})", flush=True)
        rows += run(n, VARIANTS[n])
    OUT.mkdir(parents=True, exist_ok=True)
    keys = list(rows[0])
    with open(OUT / "table.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, keys)
        w.writeheader()
        w.writerows(rows)
    fmt = lambda v: f"{v:.4g}" if isinstance(v, float) else str(v)
    md = ["| " + " | ".join(keys) + " |", "|" + "---|" * len(keys)]
    md += ["| " + " | ".join(fmt(r[k]) for k in keys) + " |" for r in rows]
    (OUT / "table.md").write_text("\n".join(md) + "\n")
    print("\n".join(md))


if __name__ == "__main__":
    main(sys.argv[1:])
