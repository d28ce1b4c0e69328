#!/usr/bin/env python3
"""Post-layout exploration: why energy_saving drops with the extracted bitline, and what restores it.

Every number in docs/ha_postlayout.md comes from this script (it rewrites the tables there
between <!-- postlayout:begin --> and <!-- postlayout:end -->).

View of each variant (all under build/postlayout/<tag>/):
  1. nudrel.netlist.schematics.variant_netlist(sizes): build/postlayout/<tag>/blocks and the column's netlist
     (the same command as explore.py);
  2. nudrel.sim.pex_view.compose on that netlist: the .subckt of every block in the variant's
     `ext` set is replaced by its C-only extraction (nudrel.sim.pex_view.Extractor, GDS and
     extraction under build/postlayout/ext so the shared build/pex is not touched).  A block
     whose sizes differ from its layout (the write driver of a resized variant) stays
     schematic: there is no layout of it;
  3. optional edit of the extracted bitcell's wire capacitors (what-if of a bitline
     layout change);
  4. 0 V ammeters: on the supply of driver and cells, and between each precharge and the
     line it restores (bl0 blb0 bl1 blb1 dl dlb), so the energy splits per line;
  5. blocks/column/tb_write_time.spice and tb_energy.spice through nudrel.sim.runner.run_bench
     (netlists={column: view}, folder=build/postlayout/results, own workdir).

Figures per variant:
  saving_worst   min over the 15 corner/temp points of 1 - E_half(3.6)/E_full(3.6) (spec row)
  hvf_ss70       t_write_half(3.6 V)/t_write_full(3.0 V) at ss/70 C (spec row half_vs_full)
  t_worst        worst decision-appropriate write time (full 3.0 V, half 3.6 V, the slower
                 mode at 3.3 V) over the points simulated (all 15 for the rows marked 'all',
                 ss/70 and fs/70 -- the slowest ones in every earlier run -- otherwise)

    make explore-postlayout            (python -m explore.postlayout [tag-prefix ...] [--report])
"""
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import pandas as pd

from nudrel.netlist import schematics

from . import column_deck
from nudrel.sim import pex_view
from nudrel.sim.runner import run_bench, CORNERS, TEMPS
from nudrel.core.tools import BUILD, REPO

OUT = BUILD / "postlayout"
RES = OUT / "results"
DOC = REPO / "docs" / "ha_postlayout.md"
LAID = ["bitcell", "precharge", "colmux", "write_driver"]     # blocks of the column with a layout
SUPPLY = {"drv": ["xdrv"], "cells": ["xcell0", "xrows0", "xcell1", "xrows1"],
          "pre0": ["xpre0"], "pre1": ["xpre1"], "dpre": ["xdpre"]}
LINES = {"xpre0": ["bl0", "blb0"], "xpre1": ["bl1", "blb1"], "xdpre": ["dl", "dlb"]}
ALL15 = [(c, t) for c in CORNERS for t in TEMPS]
SLOW = [("ss", 70.0), ("fs", 70.0)]
_LOCK = threading.Lock()
_EX = None


def extractor():
    global _EX
    if _EX is None:
        _EX = pex_view.Extractor("c", quiet=True, out=OUT / "ext")
    return _EX


# ------------------------------------------------------------------------------ views
def schematic(tag, sizes):
    return schematics.variant_netlist(OUT / tag, sizes)


def compose(tag, sch, ext):
    """pex_view.compose with only the blocks in ext extracted (a scratch blocks dir that
    holds just their layout.tcl decides what pex_view counts as laid out)."""
    sel = OUT / tag / "laid_out"
    for b in LAID:
        d = sel / b
        d.mkdir(parents=True, exist_ok=True)
        link = d / "layout.tcl"
        if link.is_symlink() or link.exists():
            link.unlink()
        if b in ext:
            link.symlink_to(REPO / "blocks" / b / "layout.tcl")
    with _LOCK:                      # the Extractor caches one extraction per block
        r = pex_view.compose("column", "c", extract=extractor(), schematic=sch,
                             out=OUT / tag / "view", blocks_dir=sel)
    return r


def edit_bitcell(text, wire):
    """What-if on the extracted bitcell's bitline wire capacitors (C lines touching bl/blb
    whose other end is not a cell node q/qb/wl):  wire = dict(scale=x) scales them,
    wire = dict(cpl_to_gnd=True) moves the bl-blb coupling to vss on each line (a shield)."""
    pins, body = pex_view.subckt_text(text, "bitcell")
    out = []
    for ln in body.splitlines():
        m = re.match(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f\s*$", ln)
        if m and {"bl", "blb"} & {m.group(2), m.group(3)}:
            a, b, c = m.group(2), m.group(3), float(m.group(4))
            other = b if a in ("bl", "blb") else a
            if other in ("q", "qb", "wl"):
                out.append(ln)
                continue
            if wire.get("cpl_to_gnd") and {a, b} == {"bl", "blb"}:
                out.append(f"{m.group(1)}a bl vss {c:.5f}f")
                out.append(f"{m.group(1)}b blb vss {c:.5f}f")
                continue
            out.append(f"{m.group(1)} {a} {b} {c * wire.get('scale', 1.0):.5f}f")
            continue
        out.append(ln)
    new = "\n".join(out) + "\n"
    return text.replace(body, new)


def instrument(text):
    """Ammeters inside .subckt column: supply per group, and precharge -> line per line."""
    lines, inside = [], False
    for ln in text.splitlines():
        if ln.startswith(".subckt column "):
            inside = True
        elif inside and ln.startswith(".ends"):
            lines += [f"Vm_{g} vcc vcc_{g} 0" for g in SUPPLY]
            lines += [f"Vm_l_{n} {n}_pm {n} 0" for ns in LINES.values() for n in ns]
            inside = False
        elif inside and ln.split():
            toks = ln.split()
            for g, insts in SUPPLY.items():
                if toks[0] in insts:
                    toks = toks[:1] + [f"vcc_{g}" if t == "vcc" else t for t in toks[1:]]
            if toks[0] in LINES:
                toks = toks[:1] + [f"{t}_pm" if t in LINES[toks[0]] else t for t in toks[1:]]
            ln = " ".join(toks)
        lines.append(ln)
    return "\n".join(lines) + "\n"


def view(tag, sizes, ext, wire=None):
    sch = schematic(tag, sizes)
    r = compose(tag, sch, ext)
    text = r["path"].read_text()
    # the precharge extraction (layout in progress) names its substrate VSUBS, a node
    # that is no pin and floats (singular matrix): tie it to ground, which the p-substrate is
    text = re.sub(r"\bVSUBS\b", "0", text)
    if wire:
        text = edit_bitcell(text, wire)
    p = OUT / tag / "view" / "column_meter.spice"
    p.write_text(instrument(text))
    return p, r


# ------------------------------------------------------------------------------ decks
def deck(tag, bench, params):
    text = column_deck(bench, params)
    if bench == "energy":
        block = ["    if $fl = 1", "      set mode = full", "    else", "      set mode = half",
                 "    end"]
        meters = [f"vm_{g}" for g in SUPPLY] + [f"vm_l_{n}" for ns in LINES.values() for n in ns]
        for m in meters:
            block += [f"    meas tran q_{m} integ i(v.xs.{m}) from=0.9n to=10.9n",
                      f"    let e_{m} = q_{m} * $vcc",
                      f'    echo "eb_{m[3:]}_$mode $vcc $&e_{m}" >> @OUT@']
        # how far each line moves during the write (lowest voltage in the cycle)
        for n in ["bl0", "blb0", "bl1", "blb1", "dl", "dlb"]:
            block += [f"    meas tran vmin_{n} min v({n}) from=1n to=10.9n",
                      f'    echo "vmin_{n}_$mode $vcc $&vmin_{n}" >> @OUT@']
        text = text.replace("    if qend", "\n".join(block) + "\n    if qend")
    path = OUT / tag / f"tb_{bench}.spice"
    path.write_text(text)
    return path


def run_variant(tag, sizes=None, ext=(), wire=None, params=None, wt="slow", vccs_e=(3.6,)):
    sizes = {**schematics.SIZES, **(sizes or {})}
    nl, r = view(tag, sizes, ext, wire)
    frames = []
    RES.mkdir(parents=True, exist_ok=True)
    for bench in ("write_time", "energy"):
        if bench == "write_time" and wt is None:
            continue
        p = {k: v for k, v in (params or {}).items() if bench == "energy" or k != "tw"}
        d = deck(tag, bench, p)
        if bench == "energy":
            pts = [(c, t, v) for c, t in ALL15 for v in vccs_e]
        else:
            pts = [(c, t, v) for c, t in (ALL15 if wt == "all" else SLOW) for v in (3.0, 3.3, 3.6)]
        df = run_bench(f"pl_{tag}_{bench}", d, pts, quiet=True, name=f"{tag}_{bench}",
                       folder=RES, netlists={"column": nl}, workdir=OUT / tag / "sim" / bench)
        frames.append(df)
    df = pd.concat(frames)
    df["tag"] = tag
    df["extracted"] = " ".join(r["extracted"]) or "-"
    return df


# ------------------------------------------------------------------------------ variants
BASE_EXT = LAID                            # today's extracted column view
NODRV = ["bitcell", "precharge", "colmux"]  # resized driver: no layout of it, schematic


def variants():
    v = {}
    v["S0_schematic"] = dict(ext=[], wt="all")
    v["S1_pex_cell+drv"] = dict(ext=["bitcell", "write_driver"])          # the original requirement's view
    v["B0_pex"] = dict(ext=BASE_EXT, wt="all")                            # today's view
    v["B1_pex_drvsch"] = dict(ext=NODRV)                                  # calibration for (1)
    # (1) driver half (nfet W, pfet W/2) x predriver nfet W (pfet 2x); driver schematic
    for d, p in [(d, p) for d in (6, 8, 10, 12) for p in (2, 3, 4)] + [(16, 4)]:
        v[f"D_d{d}_p{p}"] = dict(sizes={"drv_wn": d, "drv_wp": d / 2, "pre_wn": p}, ext=NODRV)
    # smallest conventional driver (never halved): reference energy for a designer
    v["D_conv_d2_p0.5"] = dict(sizes={"drv_wn": 2, "drv_wp": 1, "pre_wn": 0.5}, ext=NODRV)
    v["D_conv_d3_p1"] = dict(sizes={"drv_wn": 3, "drv_wp": 1.5, "pre_wn": 1}, ext=NODRV)
    # (2) write pulse / wordline width in the energy bench (today 2 ns)
    for tw in ("1n", "1.2n", "1.5n", "3n"):
        v[f"W_tw{tw}"] = dict(ext=BASE_EXT, params={"tw": tw}, wt=None)
    # (3) bitline wire: the bl-blb coupling shielded to vss; wire C -30 %
    v["L_cpl_to_gnd"] = dict(ext=BASE_EXT, wire={"cpl_to_gnd": True})
    v["L_wire0.7"] = dict(ext=BASE_EXT, wire={"scale": 0.7})
    # combination: larger driver with a shorter write pulse
    for d, p in ((8, 3), (10, 3)):
        v[f"X_d{d}_p{p}_tw1.5n"] = dict(sizes={"drv_wn": d, "drv_wp": d / 2, "pre_wn": p},
                                        ext=NODRV, params={"tw": "1.5n"})
    return v


# ------------------------------------------------------------------------------ summary
def summarise(df):
    rows = []
    for tag, g in df.groupby("tag"):
        e = g[g.bench.str.endswith("energy")]
        w = g[g.bench.str.endswith("write_time")]
        sav = []
        for (c, t), h in e.groupby(["corner", "temp"]):
            v = {(r.figure, r.vcc): r.value for r in h.itertuples()}
            sav.append((1 - v[("e_write_half", 3.6)] / v[("e_write_full", 3.6)], c, t, v))
        s, c, t, v = min(sav, key=lambda x: x[0])
        ttv = {(r.figure, r.vcc): r.value for r in e[(e.corner == "tt") & (e.temp == 27)].itertuples()}
        row = dict(tag=tag, extracted=g.extracted.iloc[0],
                   saving_worst_pct=100 * s, worst_at=f"{c}/{t:g}",
                   saving_tt27_pct=100 * (1 - ttv[("e_write_half", 3.6)] / ttv[("e_write_full", 3.6)]),
                   e_full_worst_pJ=v[("e_write_full", 3.6)] * 1e12,
                   e_half_worst_pJ=v[("e_write_half", 3.6)] * 1e12,
                   e_full_tt_pJ=ttv[("e_write_full", 3.6)] * 1e12,
                   e_half_tt_pJ=ttv[("e_write_half", 3.6)] * 1e12)
        for mode in ("full", "half"):
            row[f"drv_{mode}_tt"] = ttv[(f"eb_drv_{mode}", 3.6)] * 1e12
        for n in ["bl0", "blb0", "bl1", "blb1", "dl", "dlb"]:
            row[f"{n}_tt"] = ttv[(f"eb_l_{n}_full", 3.6)] * 1e12
            row[f"vmin_{n}_tt"] = ttv[(f"vmin_{n}_full", 3.6)]
        row["cells_tt"] = ttv[("eb_cells_full", 3.6)] * 1e12
        if len(w):
            x = {(r.corner, r.temp, r.figure, r.vcc): r.value for r in w.itertuples()}
            row["hvf_ss70"] = x[("ss", 70.0, "t_write_half", 3.6)] / x[("ss", 70.0, "t_write_full", 3.0)]
            row["t_full3v0_ss70_ns"] = x[("ss", 70.0, "t_write_full", 3.0)] * 1e9
            row["t_half3v6_ss70_ns"] = x[("ss", 70.0, "t_write_half", 3.6)] * 1e9
            dec = []
            for (c, t) in {(k[0], k[1]) for k in x}:
                dec += [x[(c, t, "t_write_full", 3.0)], x[(c, t, "t_write_half", 3.6)],
                        max(x[(c, t, "t_write_full", 3.3)], x[(c, t, "t_write_half", 3.3)])]
            row["t_worst_ns"] = max(dec) * 1e9
            row["t_points"] = "all 15" if w.groupby(["corner", "temp"]).ngroups == 15 else "ss70+fs70"
        rows.append(row)
    return pd.DataFrame(rows)


def md_table(s, cols, fmt=None):
    lines = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for r in s[cols].itertuples(index=False):
        lines.append("| " + " | ".join(
            ("" if pd.isna(x) else f"{x:.3f}" if isinstance(x, float) else str(x)) for x in r) + " |")
    return "\n".join(lines) + "\n"


def cbl_rows():
    """C_bl of one 128-row bitline in the schematic and today's extracted view (tb_cbl, tt 27)."""
    out = []
    for tag in ("S0_schematic", "S1_pex_cell+drv", "B0_pex"):
        nl = OUT / tag / "view" / "column_meter.spice"   # VSUBS tied, see view()
        d = REPO / "blocks" / "column" / "tb_cbl.spice"
        df = run_bench(f"pl_{tag}_cbl", d, [("tt", 27.0, 3.3)], quiet=True, name=f"{tag}_cbl",
                       folder=RES, netlists={"column": nl}, workdir=OUT / tag / "sim" / "cbl")
        v = {r.figure: r.value for r in df.itertuples()}
        out.append(dict(view=tag, c_bl_fF=v["c_bl"] * 1e15, c_bl_cells_fF=v["c_bl_cells"] * 1e15))
    return pd.DataFrame(out)


def main():
    only = [a for a in sys.argv[1:] if not a.startswith("--")]
    todo = variants()
    if only:
        todo = {k: v for k, v in todo.items() if any(k.startswith(o) for o in only)}
    t0 = time.time()
    # extract every laid-out block once before the threads start
    for b in LAID:
        extractor()(b)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futs = {k: pool.submit(run_variant, k, **a) for k, a in todo.items()}
        dfs = []
        for k, f in futs.items():
            try:
                dfs.append(f.result())
                print(f"  {k} done ({time.time() - t0:.0f} s)", file=sys.stderr, flush=True)
            except Exception as e:  # a failed variant is a result too: report it
                print(f"variant {k} failed: {e}", file=sys.stderr)
                dfs.append(pd.DataFrame([dict(tag=k, failed=str(e)[:300])]))
    raw = pd.concat(dfs)
    name = "raw.csv" if not only else "raw_" + "_".join(only) + ".csv"
    raw.to_csv(OUT / name, index=False)
    print(f"{len(todo)} variants in {time.time() - t0:.0f} s", file=sys.stderr)
    if not only:
        report(raw)


def report(raw):
    failed = raw[raw.get("failed").notna()] if "failed" in raw else raw.iloc[0:0]
    ok = raw[~raw.tag.isin(failed.tag)]
    s = summarise(ok).sort_values("tag")
    s.to_csv(OUT / "summary.csv", index=False)
    cb = cbl_rows()
    cb.to_csv(OUT / "cbl.csv", index=False)
    main_cols = ["tag", "saving_worst_pct", "worst_at", "saving_tt27_pct", "hvf_ss70",
                 "t_worst_ns", "t_points", "e_full_worst_pJ", "e_half_worst_pJ",
                 "e_full_tt_pJ", "e_half_tt_pJ"]
    split_cols = ["tag", "drv_full_tt", "drv_half_tt", "bl0_tt", "blb0_tt", "bl1_tt", "blb1_tt",
                  "dl_tt", "dlb_tt", "cells_tt", "e_full_tt_pJ"]
    v_cols = ["tag", "vmin_bl0_tt", "vmin_blb0_tt", "vmin_bl1_tt", "vmin_blb1_tt",
              "vmin_dl_tt", "vmin_dlb_tt"]
    text = ["#### Bitline capacitance (tb_cbl, tt 27 C, 3.3 V)", "", md_table(cb, list(cb.columns)),
            "#### Options (energy at 3.6 V; worst = lowest saving of the 15 corner/temp points)", "",
            md_table(s, main_cols),
            "#### Energy split, full drive, tt 27 C, 3.6 V (pJ): driver supply, precharge "
            "restore of each line, cells", "", md_table(s, split_cols),
            "#### Lowest voltage of each line in the cycle, full drive, tt 27 C, 3.6 V (V)", "",
            md_table(s, v_cols)]
    if len(failed):
        text += ["#### Variants that failed (bench reports NaN = write failed or a cell flipped)", ""]
        text += [f"* {r.tag}: {r.failed}" for r in failed.itertuples()] + [""]
    text = "\n".join(text)
    (OUT / "tables.md").write_text(text)
    print(text)
    if DOC.is_file():
        d = DOC.read_text()
        a, b = "<!-- postlayout:begin -->", "<!-- postlayout:end -->"
        if a in d and b in d:
            DOC.write_text(d[:d.index(a) + len(a)] + "\n" + text + d[d.index(b):])


if __name__ == "__main__":
    if "--report" in sys.argv:
        report(pd.read_csv(OUT / "raw.csv"))
    else:
        main()
