"""What the split driver saves against a conventional driver of the same worst-case speed.

A conventional write driver is one clocked inverter per data line, always fully enabled.  The
column with the split driver held in full drive (full = vcc) is exactly a conventional driver
of the split driver's total width (two equal halves in parallel), so each conventional size
here is a column netlist written by nudrel/netlist/schematics.py with the half-driver width
drv_wn = W/2 (pfet and predriver scaled as in the design: drv_wp = drv_wn/2, pre_wn =
0.375 drv_wn) and simulated in full drive.  For every size:

  t_worst  write time at the worst point, ss / 70 C / 3.0 V (tb_write_time, full drive)
  e_3v6    energy per write at 3.6 V, tt / 27 C and ss / 70 C (tb_energy, full drive)

and the split driver itself (the design's SIZES) in full drive at 3.0 V (its worst-case
speed) and half drive at 3.6 V (what it draws where the detector halves).  Schematic view:
the conventional sizes have no layout.  Results: build/results/schematic_conventional.csv;
the datasheet draws energy against worst-case time.
"""
import sys
import time
from pathlib import Path

import pandas as pd

from ..netlist import schematics
from ..core import results
from ..sim import runner
from ..core.tools import BUILD, REPO

HALF_WN = [4.0, 6.0, 8.0, 12.0, 16.0, 24.0]     # conventional driver W = 2 x these (nfet)
OUT = BUILD / "conventional"
POINTS_T = [("ss", 70.0, 3.0)]
POINTS_E = [("tt", 27.0, 3.6), ("ss", 70.0, 3.6)]
NAME = "schematic_conventional"


def variant_netlist(tag: str, sizes: dict) -> Path:
    return schematics.variant_netlist(OUT / tag, sizes)


def run(folder: Path = results.RESULTS):
    design = dict(schematics.SIZES)
    variants = {f"conv_{2 * w:g}": {"drv_wn": w, "drv_wp": w / 2, "pre_wn": 0.375 * w}
                for w in HALF_WN}
    variants["split"] = {}
    rows, t0, nets = [], time.time(), []
    for tag, z in variants.items():
        net = variant_netlist(tag, z)
        nets.append(net)
        for bench, pts in (("write_time", POINTS_T), ("energy", POINTS_E)):
            deck = REPO / "blocks" / "column" / f"tb_{bench}.spice"
            df = runner.run_bench(f"conv_{bench}", deck, pts, quiet=True, name=f"conv_{tag}_{bench}",
                                  folder=OUT / "results", netlists={"column": net},
                                  workdir=OUT / tag / "sim" / bench)
            for r in df.itertuples():
                rows.append((tag, r.corner, r.temp, r.vcc, r.figure, r.value))
        print(f"conventional: {tag} done ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
    raw = pd.DataFrame(rows, columns=["tag", "corner", "temp", "vcc", "figure", "value"])
    out = []
    for tag, g in raw.groupby("tag"):
        v = {(r.figure, r.corner, r.temp, r.vcc): r.value for r in g.itertuples()}
        width = 2 * (variants[tag].get("drv_wn") or design["drv_wn"])
        for mode in (("full", "half") if tag == "split" else ("full",)):
            t = v[(f"t_write_full", "ss", 70.0, 3.0)]       # worst-case speed: full at Vmin
            for c, tt in (("tt", 27.0), ("ss", 70.0)):
                e = v[(f"e_write_{mode}", c, tt, 3.6)]
                out.append(("conventional", "schematic", c, tt, 3.6, -1,
                            f"conv_{tag}_{mode}_w{width:g}_e", e))
            out.append(("conventional", "schematic", "ss", 70.0, 3.0, -1,
                        f"conv_{tag}_{mode}_w{width:g}_t", t))
    df = results.frame(out)
    # what it came from: each run's own table (with its record) and the variants' netlists
    runs = sorted((OUT / "results").glob("conv_*.csv"))
    results.write(df, NAME, folder, {
        "bench": "conventional", "view": "schematic", "inputs": results.file_inputs(runs),
        "netlists": {results.rel(n): results.netlist_digest(n) for n in nets}})
    return df


def table(df: pd.DataFrame) -> pd.DataFrame:
    """One row per driver: total nfet W, mode, worst-case time, energy at 3.6 V (tt, ss)."""
    recs = {}
    for r in df.itertuples():
        parts = r.figure.split("_")          # conv_<tag>_<mode>_w<W>_<e|t>
        key = ("_".join(parts[1:-3]), parts[-3], float(parts[-2][1:]))
        rec = recs.setdefault(key, {"driver": key[0], "mode": key[1], "w_total_um": key[2]})
        if parts[-1] == "t":
            rec["t_worst_ps"] = r.value * 1e12
        else:
            rec[f"e_3v6_{r.corner}_pJ"] = r.value * 1e12
    return pd.DataFrame(list(recs.values())).sort_values(["driver", "mode"]).reset_index(drop=True)
