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
2 x pre_wn: the enable predrivers, mux_w: the column mux; a device drawn as fingers counts by
its fingers), and each class's total W is checked against the design.  Each point runs the project's own bench (blocks/slice/tb_write_sweep.spice, drive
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
    """{class: [(fet type, drawn W of one device, devices)]} from design.toml.  A class in
    FINGERED may be drawn as equal fingers (the write driver's output nfets are fingers of at
    most 12 um): it holds every device of its type whose W is the drawn W over a whole finger
    count; every class's total W must be the design's."""
    z = design.sizes()
    return {"drv_n": [("n", z["drv_wn"], 8)], "drv_p": [("p", z["drv_wp"], 8)],
            "pre": [("n", z["pre_wn"], 3)],
            "pre2": [("p", 2 * z["pre_wn"], 5), ("n", 2 * z["pre_wn"], 2)],
            "mux": [("n", z["mux_w"], 4)]}


# the classes a layout draws as fingers (blocks/write_driver/layout.tcl: the output devices),
# and at most how many; every other class is one device per schematic device
FINGERED = {"drv_n": 4, "drv_p": 4}


def _member(cls, kind, w, cls_entries):
    for t, wd, _ in cls_entries:
        k = wd / w
        if t == kind and abs(k - round(k)) < 1e-6 and 1 <= round(k) <= FINGERED.get(cls, 1):
            return True
    return False


def scaled(text: str, factors: dict) -> str:
    """The netlist with every device of a class scaled (W and its junction geometry)."""
    cls_all = classes()
    total = {c: 0.0 for c in cls_all}

    def one(m):
        line = m.group(0)
        w = re.search(r" w=([0-9.]+) l=0\.5 ", line)
        kind = re.search(r"sky130_fd_pr__([np])fet_g5v0d10v5", line)
        if not (w and kind):
            return line
        wv = float(w.group(1))
        hits = [c for c, e in cls_all.items() if _member(c, kind.group(1), wv, e)]
        if len(hits) > 1:
            raise SystemExit(f"explore.speed_window: a {kind.group(1)}fet of W {wv:g} belongs to "
                             f"classes {hits}: the table cannot tell them apart")
        if not hits:
            return line
        total[hits[0]] += wv
        f = factors.get(hits[0], 1.0)
        if f == 1.0:
            return line
        line = re.sub(r" w=[0-9.]+ ", f" w={wv * f:g} ", line)
        for k in ("ad", "as", "pd", "ps"):
            line = re.sub(rf" {k}=([0-9.e+-]+)", lambda mm: f" {k}={float(mm.group(1)) * f:.4g}", line)
        return line

    out = re.sub(r"^X\S*\s.*g5v0d10v5.*$", one, text, flags=re.M)
    want = {c: sum(w * n for _, w, n in e) for c, e in cls_all.items()}
    bad = {c: (round(total[c], 3), want[c]) for c in want if abs(total[c] - want[c]) > 1e-6}
    if bad:
        raise SystemExit(f"explore.speed_window: device W by class (found, design) differs: {bad}")
    return out


# variant: {class: factor}, relative to the design as drawn
VARIANTS = {
    "base": {},
    "mux0.75": {"mux": 0.75},
    "mux0.5": {"mux": 0.5},
    "drv1.33": {"drv_n": 4 / 3, "drv_p": 4 / 3},
    "drvpre1.33": {"drv_n": 4 / 3, "drv_p": 4 / 3, "pre": 4 / 3, "pre2": 4 / 3},
    "drvpre1.33_mux0.75": {"drv_n": 4 / 3, "drv_p": 4 / 3, "pre": 4 / 3, "pre2": 4 / 3, "mux": 0.75},
}
# make explore-speed-window's set (each variant is 6 R+C processes of 3-6 min)
DEFAULT = ["base", "mux0.75", "drvpre1.33"]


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
    names = argv or DEFAULT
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
