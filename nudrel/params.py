"""Derive the behavioural model's parameters from simulation, never by hand.

Inputs (each recorded with its SHA-256 so a stale parameter set is detected):
  * device characterisation results (build/results/schematic_device.csv, or the
    extracted view later): Vt, k', alpha-power fit of Idsat(Vcc), Cg, Cj per corner/temp;
  * the slice netlist (build/netlist_lvs/slice.spice, or the extracted one later):
    device sizes and which devices hang on which net;
  * the write-cycle timing of the energy bench (blocks/slice/tb_energy.spice .param
    t_wl and t_pre): how long the wordline is open and the precharge lasts.
Output: build/model/params.json.
"""
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd

from . import spice
from .results import RESULTS
from .tools import BUILD, REPO

PARAMS = BUILD / "model" / "params.json"
DEVICE_CSV = RESULTS / "schematic_device.csv"
SLICE_NETLIST = BUILD / "netlist_lvs" / "slice.spice"
CYCLE_DECK = REPO / "blocks" / "slice" / "tb_energy.spice"


class StaleParams(RuntimeError):
    pass


def sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _rel(p: Path) -> str:
    p = Path(p).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else str(p)


def device_fits(df: pd.DataFrame) -> dict:
    """Per corner/temp: Vt, k', and Idsat(Vcc) = k (Vcc - Vt)^alpha fitted over the supplies."""
    out = {}
    for (corner, temp), g in df.groupby(["corner", "temp"]):
        rec = {}
        for kind in ("n", "p"):
            vt = float(g.loc[g.figure == f"vt{kind}", "value"].mean())
            sat = g[g.figure == f"id{kind}_sat"].sort_values("vcc")
            if len(sat) < 2 or math.isnan(vt):
                raise ValueError(f"device results at {corner}/{temp:g}: need vt{kind} and "
                                 f"id{kind}_sat at two or more supplies")
            x, y = np.log(sat["vcc"].to_numpy() - vt), np.log(sat["value"].to_numpy())
            alpha, lnk = np.polyfit(x, y, 1)
            rec[kind] = {"vt": vt, "alpha": float(alpha), "k": float(math.exp(lnk)),
                         "kp": float(g.loc[g.figure == f"kp{kind}", "value"].mean()),
                         "cg": float(g.loc[g.figure == f"cg{kind}", "value"].mean()),
                         "cj": float(g.loc[g.figure == f"cj{kind}", "value"].mean())}
        out[f"{corner}/{temp:g}"] = rec
    return out


def _bench_params(deck: Path, names):
    text = deck.read_text()
    vals = {}
    for n in names:
        m = re.search(rf"\b{n}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", text)
        if not m:
            raise ValueError(f"{deck}: no .param {n} (the write-cycle timing the model needs)")
        scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6, "f": 1e-15}[m.group(2).lower()[:1]]
        vals[n] = float(m.group(1)) * scale
    return vals


def design(fets, typ):
    """Capacitances and effective widths of the write path from the flattened slice."""
    rails = {"vcc", "vss", "0"}

    def cap(net, only=None):
        c = 0.0
        for f in fets:
            if only and not f.name.startswith(only):
                continue
            dev = typ[f.kind]
            if net in (f.d, f.s):
                c += f.w * f.m * dev["cj"]
            if f.g == net:
                c += f.w * f.l * f.m * dev["cg"]
        return c

    drv = [f for f in fets if f.name.lower().startswith("xdrv.")]
    out = [f for f in drv if {"dl", "dlb"} & {f.d, f.s}]
    if not out:
        raise ValueError("slice netlist: no write-driver device on dl/dlb (instance xdrv)")
    inner = {n for f in out for n in (f.d, f.s)} - rails - {"dl", "dlb"}
    stack = out + [f for f in drv if f not in out and inner & {f.d, f.s}]
    # pull-down chains from dl: output nfet in series with its partner on the inner node
    w_n = 0.0
    for f in out:
        if f.kind == "n" and "dl" in (f.d, f.s):
            mid = f.s if f.d == "dl" else f.d
            partner = [g for g in stack if g is not f and g.kind == "n" and mid in (g.d, g.s)]
            w_n += (1 / (1 / (f.w * f.m) + 1 / (partner[0].w * partner[0].m))
                    if partner and mid not in rails else f.w * f.m)
    gate_nets = {f.g for f in stack}
    pre = [f for f in drv if f.kind == "p" and f.d in gate_nets and f not in stack]
    mux = [f for f in fets if f.name.lower().startswith("xmux.") and f.kind == "n"
           and "dl" in (f.d, f.s)]
    cell = [f for f in fets if f.name.lower().startswith("xcell0.")]
    ax = [f for f in cell if f.kind == "n" and "bl0" in (f.d, f.s)]
    if not (pre and mux and ax):
        raise ValueError("slice netlist: predriver, column mux or cell access device not found")
    q = ax[0].s if ax[0].d == "bl0" else ax[0].d
    pd_ = [f for f in cell if f.kind == "n" and f.d == q and f.s in rails | {"vss"}]
    pu = [f for f in cell if f.kind == "p" and f.d == q]
    # the output-side devices carry the enable gates, which toggle only in the enabled
    # halves; the rail-side data gates are shared by both halves and toggle either way
    c_gate = sum(f.w * f.l * f.m * typ[f.kind]["cg"] for f in out) / 2
    c_inner = sum(cap(n, "xdrv.") for n in inner) / 2
    return {
        "c_bl": cap("bl0"), "c_dl": cap("dl"), "c_node": cap(q),
        "c_gate_half": c_gate, "c_self_half": c_gate + c_inner,
        # all gates of one half's stack: what the predriver chain must move before the write
        "c_pre_load": sum(f.w * f.l * f.m * typ[f.kind]["cg"] for f in stack) / 2,
        "w_drv_n_half": w_n / 2, "l_drv": out[0].l,
        "w_pre_p": min(f.w * f.m for f in pre), "w_mux_n": max(f.w * f.m for f in mux),
        "w_cell_ax": ax[0].w, "w_cell_pd": pd_[0].w if pd_ else ax[0].w,
        "w_cell_pu": pu[0].w if pu else math.nan,
    }


def derive(device_csv: Path = DEVICE_CSV, netlist: Path = SLICE_NETLIST,
           cycle_deck: Path = CYCLE_DECK, out: Path = PARAMS, view="schematic") -> Path:
    for p, how in ((device_csv, "make devices"), (netlist, "make netlist"), (cycle_deck, "")):
        if not Path(p).is_file():
            raise FileNotFoundError(f"params: {p} missing" + (f" (run '{how}')" if how else ""))
    df = pd.read_csv(device_csv)
    devices = device_fits(df)
    if "tt/27" not in devices:
        raise ValueError(f"{device_csv}: no tt/27 device data")
    typ = devices["tt/27"]
    fets = list(spice.flatten("slice", spice.read_subckts([netlist])))
    d = design(fets, typ)
    cyc = _bench_params(cycle_deck, ["tw", "tcyc"])
    # wordline open for the write pulse; the rest of the cycle restores the bitlines
    d["t_wordline"], d["t_precharge"] = cyc["tw"], cyc["tcyc"] - cyc["tw"]
    params = {"view": view,
              "derived_from": {_rel(p): sha(p) for p in (device_csv, netlist, cycle_deck)},
              "devices": devices, "design": d}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=1, sort_keys=True))
    return out


def load(path: Path = PARAMS, check_stale=True) -> dict:
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} missing (run 'make params')")
    params = json.loads(Path(path).read_text())
    if check_stale:
        stale = []
        for rel, digest in params["derived_from"].items():
            p = Path(rel) if Path(rel).is_absolute() else REPO / rel
            if not p.is_file():
                stale.append(f"{rel} (gone)")
            elif sha(p) != digest:
                stale.append(f"{rel} (changed)")
        if stale:
            raise StaleParams(f"{path}: derived from inputs that have changed since: "
                              f"{', '.join(stale)}; run 'make params'")
    return params
