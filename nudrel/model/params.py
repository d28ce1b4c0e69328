"""Derive the behavioural model's parameters from simulation, never by hand.

Inputs (each recorded with its SHA-256 so a stale parameter set is detected):
  * device characterisation results (build/results/schematic_device.csv, or the
    extracted view later): Vt, k', alpha-power fit of Idsat(Vcc), Cg, Cj per corner/temp;
  * the slice netlist (build/netlist_lvs/slice.spice, or the extracted one later):
    device sizes and which devices hang on which net;
  * the write-cycle timing of the energy bench (tb_energy.spice .param tw, tcyc, tr):
    how long the wordline is open, how long the precharge lasts, the input edge time;
  * the bitline capacitance characterised by tb_cbl (build/results/schematic_cbl.csv,
    charge to swing one bitline of 128 cells with precharge and mux attached), when it
    exists: the netlist sum with Cdrain per um of a W=10 device underestimates the many
    narrow (W=0.6) access-device drains, whose perimeter share is larger.
Output: build/model/params.json.
"""
import dataclasses
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import pandas as pd

from ..netlist import spice
from ..core import results
from ..core.results import RESULTS
from ..core.tools import BUILD, REPO

PARAMS = BUILD / "model" / "params.json"
# the same model refreshed from the extraction (make params-pex): the column's extracted view
# (sizes and wiring C), tb_cbl on it, and the identity of the extracted slice it is held against
PARAMS_PEX = BUILD / "model" / "params_pex.json"
DEVICE_CSV = RESULTS / "schematic_device.csv"
SLICE_NETLIST = BUILD / "netlist_lvs" / "column.spice"
CYCLE_DECK = REPO / "blocks" / "column" / "tb_energy.spice"
CBL_CSV = RESULTS / "schematic_cbl.csv"


PHI2 = 0.8  # 2 phi_F (V), textbook; the model's body-effect law uses the same value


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
            # body effect from the threshold at 1 V source-body reverse bias (2phi = 0.8 V)
            vt1 = float(g.loc[g.figure == f"vt{kind}_b1", "value"].mean())
            gamma = (vt1 - vt) / (math.sqrt(PHI2 + 1.0) - math.sqrt(PHI2))
            if math.isnan(gamma):
                raise ValueError(f"device results at {corner}/{temp:g}: no vt{kind}_b1 (body effect); "
                                 f"rerun 'make devices'")
            rec[kind] = {"vt": vt, "alpha": float(alpha), "k": float(math.exp(lnk)),
                         "gamma": gamma,
                         "kp": float(g.loc[g.figure == f"kp{kind}", "value"].mean()),
                         "cg": float(g.loc[g.figure == f"cg{kind}", "value"].mean()),
                         "cj": float(g.loc[g.figure == f"cj{kind}", "value"].mean()),
                         # drain C without junction area/perimeter: gate overlap + edge
                         "cj0": float(g.loc[g.figure == f"cj{kind}0", "value"].mean())}
        out[f"{corner}/{temp:g}"] = rec
    return out


def _bench_params(deck: Path, names):
    # only .param lines: a comment may name the same parameter in prose
    text = "\n".join(l for l in deck.read_text().splitlines() if l.lower().startswith(".param"))
    vals = {}
    for n in names:
        m = re.search(rf"\b{n}\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)", text)
        if not m:
            raise ValueError(f"{deck}: no .param {n} (the write-cycle timing the model needs)")
        scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6, "f": 1e-15}[m.group(2).lower()[:1]]
        vals[n] = float(m.group(1)) * scale
    return vals


def design(fets, typ, wire=None):
    """Capacitances and effective widths of the write path from the flattened slice.

    wire: {net: F} of an extraction's explicit wiring capacitors (spice.wire_caps), added
    to every net's device C; None for a schematic."""
    rails = {"vcc", "vss", "0"}
    wire = wire or {}
    # an extraction names drain and source by geometry, not by role: put the rail on the
    # source side so that 'drain' is the node a device drives, as in the schematic
    fets = [dataclasses.replace(f, d=f.s, s=f.d) if f.d in rails and f.s not in rails else f
            for f in fets]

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
        return c + (wire.get(net, 0.0) if not only or net.startswith(only) else 0.0)

    drv = [f for f in fets if f.name.lower().startswith("xdrv.")]
    out = [f for f in drv if {"dl", "dlb"} & {f.d, f.s}]
    if not out:
        raise ValueError("slice netlist: no write-driver device on dl/dlb (instance xdrv)")
    inner = {n for f in out for n in (f.d, f.s)} - rails - {"dl", "dlb"}
    stack = out + [f for f in drv if f not in out and inner & {f.d, f.s}]
    # pull-down chains from dl: output nfet in series with its partner on the inner node
    w_n = w_ne = w_nd = 0.0
    for f in out:
        if f.kind == "n" and "dl" in (f.d, f.s):
            mid = f.s if f.d == "dl" else f.d
            partner = [g for g in stack if g is not f and g.kind == "n" and mid in (g.d, g.s)]
            w_n += (1 / (1 / (f.w * f.m) + 1 / (partner[0].w * partner[0].m))
                    if partner and mid not in rails else f.w * f.m)
            # the two devices of the stack one by one (the model solves the series chain)
            w_ne += f.w * f.m
            w_nd += partner[0].w * partner[0].m if partner and mid not in rails else math.inf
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

    # enable predriver chains: the output devices' enable gate nets, grouped into one chain
    # per half by the predriver devices that link them (gate on one net, drain on the next)
    data_nets = {f.g for f in stack if f.s in rails or f.d in rails}
    en_nets = {f.g for f in out} - data_nets
    groups = {n: {n} for n in en_nets}
    for f in drv:
        if f.g in en_nets and f.d in en_nets and f.d != f.g:
            merged = groups[f.g] | groups[f.d]
            for n in merged:
                groups[n] = merged
    chains = {frozenset(g) for g in groups.values()}

    def drivers(net):
        return [f for f in drv if f.d == net and f not in stack]

    half_a = None
    for ch in chains:
        gates = {f.g for n in ch for f in drivers(n)}
        if "we" in gates and "full" not in gates:
            half_a = ch
    if half_a is None or len(chains) != 2:
        raise ValueError("slice netlist: two enable predriver chains (one gated by 'full') not found")
    first = [n for n in half_a if any(f.g == "we" for f in drivers(n))][0]
    second = [n for n in half_a if n != first][0]
    # first stage falls (its nfet, gate we), second rises (its pfet, gate = first stage)
    w_pre1_n = sum(f.w * f.m for f in drivers(first) if f.kind == "n" and f.g == "we")
    w_pre2_p = sum(f.w * f.m for f in drivers(second) if f.kind == "p" and f.g == first)
    qb = [f.g for f in pd_][0] if pd_ else None
    pre = [f for f in fets if f.name.lower().startswith("xpre0.") and f.kind == "p"]
    pcb_on_bl = sum(f.w * f.m for f in pre if f.g == "pcb" and "bl0" in (f.d, f.s))
    dpre = [f for f in fets if f.name.lower().startswith("xdpre.") and f.kind == "p"]
    pcb_on_dl = sum(f.w * f.m for f in dpre if f.g == "pcb" and "dl" in (f.d, f.s))
    pg = [f for f in cell if f.kind == "n" and f.g == ax[0].g and f not in ax]
    return {
        "c_bl": cap("bl0"), "c_dl": cap("dl"), "c_node": cap(q),
        "c_gate_half": c_gate, "c_self_half": c_gate + c_inner,
        # all gates of one half's stack: what the predriver chain must move before the write
        "c_pre_load": sum(f.w * f.l * f.m * typ[f.kind]["cg"] for f in stack) / 2,
        "w_drv_n_half": w_n / 2, "l_drv": out[0].l,
        "w_drv_ne_half": w_ne / 2, "w_drv_nd_half": w_nd / 2,
        "w_pre_p": min(f.w * f.m for f in pre), "w_mux_n": max(f.w * f.m for f in mux),
        "w_cell_ax": ax[0].w, "w_cell_pd": pd_[0].w if pd_ else ax[0].w,
        "w_cell_pu": pu[0].w if pu else math.nan,
        # enable predriver of the always-enabled half (A): net caps and driving widths
        "c_pre1": cap(first), "c_pre2": cap(second),
        "w_pre1_n": w_pre1_n, "w_pre2_p": w_pre2_p,
        # switched enable-net C of each half: half A's chain, and half B's (NAND-gated)
        "c_en_a": sum(cap(n) for n in half_a),
        "c_en_b": sum(cap(n) for ch in chains if ch != half_a for n in ch),
        "c_qb": cap(qb) if qb else math.nan,
        "w_cell_pg": ax[0].w * ax[0].m,
        "w_cell_pg_b": pg[0].w * pg[0].m if pg else ax[0].w,
        # precharge pfet width whose gate (pcb) overlaps each bitline / data line
        "w_pcb_bl": pcb_on_bl, "w_pcb_dl": pcb_on_dl,
    }


def derive(device_csv: Path = DEVICE_CSV, netlist: Path = SLICE_NETLIST,
           cycle_deck: Path = CYCLE_DECK, out: Path = PARAMS, view="schematic",
           cbl_csv: Path = CBL_CSV, also=()) -> Path:
    """also: further files the set must be refreshed after (their SHA-256 is recorded too),
    e.g. the extracted slice that `make compare` holds the model against."""
    for p, how in ((device_csv, "make devices"), (netlist, "make netlist"), (cycle_deck, "")):
        if not Path(p).is_file():
            raise FileNotFoundError(f"params: {p} missing" + (f" (run '{how}')" if how else ""))
    df = results.read_table(device_csv)   # every value a finite number, else named (BadValue)
    devices = device_fits(df)
    if "tt/27" not in devices:
        raise ValueError(f"{device_csv}: no tt/27 device data")
    typ = devices["tt/27"]
    subs = spice.read_subckts([netlist])
    # an R+C view splits each net into subnodes joined by wiring resistors: read them as the
    # net (devices and capacitors alike), so C_bl, C_dl... are the nets' whole capacitance
    join = spice.wire_nets("column", subs)
    fets = [dataclasses.replace(f, d=join.get(f.d, f.d), g=join.get(f.g, f.g),
                                s=join.get(f.s, f.s), b=join.get(f.b, f.b))
            for f in spice.flatten("column", subs)]
    # an extracted view carries its wiring as explicit capacitors: add them to the nets
    wire = spice.wire_caps("column", subs, join=join) if view == "pex" else None
    d = design(fets, typ, wire)
    # net capacitances at every corner/temperature with that point's characterised Cg, Cj
    # (junction capacitance moves with the FET corner: fs/ss n-drains are heavier)
    cap_keys = ("c_bl", "c_dl", "c_node", "c_qb", "c_pre1", "c_pre2", "c_en_a", "c_en_b")
    d["caps"] = {key: {k: v for k, v in design(fets, dev, wire).items() if k in cap_keys}
                 for key, dev in devices.items()}
    cyc = _bench_params(cycle_deck, ["tw", "tcyc", "tr"])
    # wordline open for the write pulse; the rest of the cycle restores the bitlines
    d["t_wordline"], d["t_precharge"] = cyc["tw"], cyc["tcyc"] - cyc["tw"]
    d["t_edge"] = cyc["tr"]  # 0-100 % edge of we/wl/sel in the benches
    inputs = [device_csv, netlist, cycle_deck, *also]
    if Path(cbl_csv).is_file():
        cb = results.read_table(cbl_csv)
        cb = cb[(cb.figure == "c_bl") & (cb.view == view) & (cb.run < 0)]
        if not cb.empty:
            d["c_bl_char"] = float(cb.value.mean())
            inputs.append(cbl_csv)
    params = {"view": view,
              "derived_from": {_rel(p): sha(p) for p in inputs},
              "devices": devices, "design": d}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(params, indent=1, sort_keys=True))
    return out


def derive_pex(out: Path = PARAMS_PEX, folder: Path = RESULTS) -> Path:
    """The model's parameters refreshed from the extraction: the column's pex view (sizes and
    wiring C), tb_cbl on it, device laws from folder; the extracted slice's identity too."""
    cbl, dev = Path(folder) / "pex_cbl.csv", Path(folder) / "schematic_device.csv"
    if not cbl.is_file():
        raise FileNotFoundError(f"params-pex: {cbl} missing (run 'nudrel sim --bench cbl --view pex')")
    return derive(device_csv=dev, netlist=BUILD / "pex" / "column_pex.spice", cbl_csv=cbl,
                  out=out, view="pex", also=[BUILD / "pex" / "slice_pex.spice"])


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
