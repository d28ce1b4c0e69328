#!/usr/bin/env python3
"""Design-space exploration of the split write driver (blocks/slice).

For every variant (overrides of blocks/design.toml's sizes and of the bench timing) this script
  1. writes the schematics into build/explore/<tag>/blocks (nudrel.netlist.schematics),
  2. netlists the column (the slice without its detector) there with xschem (same command as the project netlister),
  3. runs tb_write_time.spice and tb_energy.spice through nudrel.sim.runner.run_bench with
     @INCLUDES@ pointing at the variant netlist; the energy deck is instrumented with
     0 V ammeters on the supply of each sub-block (driver, precharges, cells) so the
     energy splits into bitline/data-line restore vs driver,
  4. prints markdown tables (and writes build/explore/tables.md) that
     docs/ha_writepath.md quotes.

    make explore-writepath             (python -m explore.writepath [--quick] [tag ...])
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import pandas as pd

from nudrel.netlist import schematics

from . import column_deck
from nudrel.sim.runner import run_bench
from nudrel.core.tools import BUILD, REPO

OUT = BUILD / "explore"
RES = BUILD / "results" / "explore"
GROUPS = {"drv": ["xdrv"], "pre0": ["xpre0"], "pre1": ["xpre1"], "dpre": ["xdpre"],
          "cells": ["xcell0", "xrows0", "xcell1", "xrows1"]}
KEY = [("tt", 27.0), ("ss", 70.0)]



def netlist(tag, sizes):
    net = schematics.variant_netlist(OUT / tag, sizes)
    nl = net.parent
    text = net.read_text()
    # instrumented copy: a 0 V ammeter per supply group inside .subckt column
    lines, inside, extra = [], False, []
    for ln in text.splitlines():
        if ln.startswith(".subckt column "):
            inside = True
        elif inside and ln.startswith(".ends"):
            lines += [f"Vm_{g} vcc vcc_{g} 0" for g in GROUPS]
            inside = False
        elif inside:
            name = ln.split()[0] if ln.split() else ""
            for g, insts in GROUPS.items():
                if name in insts:
                    toks = ln.split()
                    ln = " ".join(toks[:1] + [f"vcc_{g}" if t == "vcc" else t for t in toks[1:]])
        lines.append(ln)
    (nl / "column_meter.spice").write_text("\n".join(lines) + "\n")
    return nl


def deck(tag, bench, nl, params):
    inc = nl / ("column_meter.spice" if bench == "energy" else "column.spice")
    text = column_deck(bench, params).replace("@INCLUDES@", f".include {inc}")
    if bench == "energy":
        block = ["    if $fl = 1", "      set mode = full", "    else", "      set mode = half",
                 "    end"]
        for g in GROUPS:
            block += [f"    meas tran q_{g} integ i(v.xs.vm_{g}) from=0.9n to=10.9n",
                      f"    let e_{g} = q_{g} * $vcc",
                      f'    echo "eb_{g}_$mode $vcc $&e_{g}" >> @OUT@']
        text = text.replace("    if qend", "\n".join(block) + "\n    if qend")
    path = OUT / tag / f"tb_{bench}.spice"
    path.write_text(text)
    return path


def run_variant(tag, sizes=None, params=None, points=None):
    nl = netlist(tag, sizes or {})
    points = points or [(c, t, v) for c, t in KEY for v in (3.0, 3.6)]
    frames = []
    RES.mkdir(parents=True, exist_ok=True)
    for bench in ("write_time", "energy"):
        p = {k: v for k, v in (params or {}).items() if bench == "energy" or k != "tw"}
        d = deck(tag, bench, nl, p)
        df = run_bench(f"x_{tag}_{bench}", d, points, quiet=True, name=f"explore/{tag}_{bench}")
        frames.append(df)
    df = pd.concat(frames)
    df["tag"] = tag
    return df


def summarise(df):
    """One row per (tag, corner, temp): the two rules and the energy split at 3.6 V."""
    rows = []
    for (tag, c, t), g in df.groupby(["tag", "corner", "temp"]):
        v = {(r.figure, r.vcc): r.value for r in g.itertuples()}
        tf30, th36 = v[("t_write_full", 3.0)], v[("t_write_half", 3.6)]
        ef, eh = v[("e_write_full", 3.6)], v[("e_write_half", 3.6)]
        rows.append(dict(
            tag=tag, corner=c, temp=t,
            t_full_3v0_ns=tf30 * 1e9, t_half_3v6_ns=th36 * 1e9,
            rule1=th36 <= tf30,
            e_full_3v6_pJ=ef * 1e12, e_half_3v6_pJ=eh * 1e12,
            saving_pct=100 * (1 - eh / ef), rule2=(1 - eh / ef) >= 0.15,
            drv_full_pJ=v[("eb_drv_full", 3.6)] * 1e12, drv_half_pJ=v[("eb_drv_half", 3.6)] * 1e12,
            bl_restore_pJ=(v[("eb_pre0_full", 3.6)] + v[("eb_pre1_full", 3.6)]) * 1e12,
            dl_restore_pJ=v[("eb_dpre_full", 3.6)] * 1e12,
            cells_pJ=v[("eb_cells_full", 3.6)] * 1e12,
        ))
    return pd.DataFrame(rows)


def table(s, cols, title):
    s = s[cols].copy()
    lines = [f"### {title}", "", "| " + " | ".join(cols) + " |",
             "|" + "---|" * len(cols)]
    for r in s.itertuples(index=False):
        lines.append("| " + " | ".join(f"{x:.3f}" if isinstance(x, float) else str(x)
                                       for x in r) + " |")
    return "\n".join(lines) + "\n"


COLS = ["tag", "corner", "temp", "t_full_3v0_ns", "t_half_3v6_ns", "rule1",
        "e_full_3v6_pJ", "e_half_3v6_pJ", "saving_pct", "rule2",
        "drv_full_pJ", "drv_half_pJ", "bl_restore_pJ", "dl_restore_pJ", "cells_pJ"]


def sweeps(quick=False):
    base = schematics.SIZES
    sw = {}
    # A: pfet width of the half (the pfets only hold the high line) at drv 4 and 8
    for wn in ([] if quick else [4, 8]):
        sw[f"A_d{wn:g}_wp=wn"] = ({"drv_wn": wn, "drv_wp": wn}, {})
    # G: grid driver half size (nfet W; pfet W = nfet/2) x predriver nfet W (pfet 2x)
    for wn in ([2, 4, 8] if quick else [2, 4, 6, 8, 12]):
        for pw in ([1] if quick else [0.5, 1, 2, 4]):
            sw[f"G_d{wn:g}_p{pw:g}"] = ({"drv_wn": wn, "drv_wp": wn / 2, "pre_wn": pw}, {})
    # C: cell access / pull-up, write-pulse width (energy bench)
    if not quick:
        sw["C_pg0.5"] = ({"cell_pg_w": 0.5}, {})
        sw["C_pg0.8"] = ({"cell_pg_w": 0.8}, {})
        sw["C_pu0.6"] = ({"cell_pu_w": 0.6}, {})
        for tw in ["1n", "1.5n", "3n"]:
            sw[f"C_tw{tw}"] = ({}, {"tw": tw})
        sw["C_mux2"] = ({"mux_w": 2.0}, {})
        sw["C_mux8"] = ({"mux_w": 8.0}, {})
        # bitline twice as heavy (stand-in for metal wire C, built from bitcells)
        sw["C_rows255"] = ({"rows_off": 255}, {})
    sw["base"] = ({}, {})
    return {k: ({**base, **a}, b) for k, (a, b) in sw.items()}


def main():
    quick = "--quick" in sys.argv
    only = [a for a in sys.argv[1:] if not a.startswith("--")]
    todo = sweeps(quick)
    if only:
        todo = {k: v for k, v in todo.items() if any(k.startswith(o) for o in only)}
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=4) as pool:
        futs = {k: pool.submit(run_variant, k, a, b) for k, (a, b) in todo.items()}
        dfs = []
        for k, f in futs.items():
            try:
                dfs.append(f.result())
            except Exception as e:  # a failed variant is a result too: report it
                print(f"variant {k} failed: {e}", file=sys.stderr)
    df = pd.concat(dfs)
    OUT.mkdir(parents=True, exist_ok=True)
    df.to_csv(OUT / "explore_raw.csv", index=False)
    s = summarise(df).sort_values(["corner", "tag"])
    s.to_csv(OUT / "explore_summary.csv", index=False)
    md = []
    for c, t in KEY:
        md.append(table(s[(s.corner == c) & (s.temp == t)], COLS, f"{c} / {t:g} C"))
    text = "\n".join(md)
    (OUT / ("tables.md" if not only else "tables_" + "_".join(only) + ".md")).write_text(text)
    print(text)
    doc = REPO / "docs" / "ha_writepath.md"
    if not only and doc.is_file():          # refresh the tables quoted in the doc
        d = doc.read_text()
        a, b = "<!-- explore:begin -->", "<!-- explore:end -->"
        if a in d and b in d:
            doc.write_text(d[:d.index(a) + len(a)] + "\n" + text + d[d.index(b):])
    print(f"{len(todo)} variants in {time.time() - t0:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
