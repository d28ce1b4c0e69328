"""The slice's input drivers (blocks/input_driver): the load of every slice input, the inverter
chain a designer sizes for it, and the chain's delay by hand.

Load of a pin = gate capacitance of every device whose gate is that pin in the slice's
schematic (W x L x Cg, Cg the device bench's effective switching gate capacitance per um^2 at
tt/27 C/3.3 V) + the pin net's wiring capacitance in the slice's flat C-only extraction
(make -C blocks/slice pex: the designer sizes for the real layout; the schematic view of the
slice has no wire C, so the chains are a little strong for it).

Chain: first stage minimum (nfet 0.42 um, pfet 2x, L 0.5), N stages of equal fan-out
f = F^(1/N), F = load / input C of the first stage.  N is even (non-inverting: every timing
source has the polarity of the pin it drives, and the clock's rising edge launches the write)
and minimises the logical-effort delay N (f + p), p = the inverter's own drain C over its gate
C (both from the device bench).  Stage i's nfet W = 0.42 f^i, rounded to 0.01 um.

Hand delay (the project's first-order rule, as docs/model.md): each stage is R_eq C_out with
R_eq = 0.75 Vcc / (Idsat W) of the device that pulls (nfet for a falling output), C_out = the
next stage's gate C (the pin's load at the last stage) + the stage's own drain C.  The input
edge is the clock's rising edge, so the first stage's output falls.  The rule ignores the
input slope; against a simulated FO4 stage it reads low (docs: blocks/input_driver/README.md).
"""
import math

from ..netlist import spice

PINS = ["pcb", "wl", "sel0", "sel1", "din", "we", "vcon"]   # slice pin order
W_MIN = 0.42     # um: the g5v0d10v5 nfet's minimum width
P_RATIO = 2.0    # pfet W / nfet W of every stage (Idn,sat / Idp,sat ~ 2.2 at tt)
L = 0.5


def gate_loads(lvs_netlist, cgn, cgp, top="slice", pins=PINS) -> dict:
    """{pin: farads} gate capacitance on each pin of top (cg in F/um^2)."""
    out = {p: 0.0 for p in pins}
    for f in spice.flatten(top, spice.read_subckts([lvs_netlist])):
        if f.g in out:
            out[f.g] += f.w * f.l * f.m * (cgn if f.kind == "n" else cgp)
    return out


def wire_loads(pex_netlist, top="slice", pins=PINS) -> dict:
    """{pin: farads} wiring capacitance of each pin net in top's extraction."""
    subs = spice.read_subckts([pex_netlist])
    caps = spice.wire_caps(top, subs, join=spice.wire_nets(top, subs))   # R+C subnodes too
    return {p: caps.get(p, 0.0) for p in pins}


def inv_cin(wn, dev) -> float:
    return wn * L * (dev["cgn"] + P_RATIO * dev["cgp"])


def inv_cout(wn, dev) -> float:
    return wn * (dev["cjn"] + P_RATIO * dev["cjp"])


def parasitic(dev) -> float:
    """p of logical effort: an inverter's own drain C over its input C."""
    return inv_cout(1.0, dev) / inv_cin(1.0, dev)


def stage_count(F, p) -> int:
    """The even N >= 2 that minimises N (F^(1/N) + p)."""
    return min(range(2, 13, 2), key=lambda n: (n * (F ** (1.0 / n) + p), n))


def chain(load, dev) -> dict:
    """The chain for one load: F, N, f and the nfet W of every stage."""
    F = load / inv_cin(W_MIN, dev)
    n = stage_count(F, parasitic(dev))
    f = F ** (1.0 / n)
    return {"F": F, "N": n, "f": f, "wn": [round(W_MIN * f ** i, 2) for i in range(n)]}


def hand_delay(wn, load, dev, vcc) -> float:
    """Seconds from the input's rising edge to the last output's 50 % (R_eq C per stage)."""
    t = 0.0
    for i, w in enumerate(wn):
        c = (inv_cin(wn[i + 1], dev) if i + 1 < len(wn) else load) + inv_cout(w, dev)
        falling = i % 2 == 0
        r = 0.75 * vcc / ((dev["idn_sat"] * w) if falling else (dev["idp_sat"] * P_RATIO * w))
        t += r * c
    return t


def device(df, corner, temp, vcc) -> dict:
    """The device bench's figures at one point ({figure: value}, SI units per um)."""
    sel = df[(df.corner == corner) & (df.temp == temp) & ((df.vcc - vcc).abs() < 1e-9)]
    got = {r.figure: float(r.value) for r in sel.itertuples()}
    need = ("cgn", "cgp", "cjn", "cjp", "idn_sat", "idp_sat")
    miss = [k for k in need if k not in got]
    if miss:
        raise KeyError(f"device table has no {', '.join(miss)} at {corner} {temp:g}C {vcc:g}V")
    return got


def table(lvs_netlist, pex_netlist, dev, design_sizes=None) -> list:
    """One dict per pin: loads, chain proposed, the design's chain (design.toml) if given."""
    g = gate_loads(lvs_netlist, dev["cgn"], dev["cgp"])
    w = wire_loads(pex_netlist)
    rows = []
    for p in PINS:
        load = g[p] + w[p]
        rows.append({"pin": p, "gate": g[p], "wire": w[p], "load": load, **chain(load, dev),
                     "design": (design_sizes or {}).get(p)})
    return rows


def markdown(rows, delays=None) -> str:
    """The README's sizing table; delays: {label: {pin: seconds}} of the design's chains."""
    head = ["pin", "gate C (fF)", "wire C (fF)", "load (fF)", "F", "N", "f", "stages nfet W (um)",
            "design.toml"]
    heads = head + [f"hand delay {k} (ps)" for k in (delays or {})]
    lines = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for r in rows:
        cells = [r["pin"], f"{r['gate']*1e15:.2f}", f"{r['wire']*1e15:.2f}",
                 f"{r['load']*1e15:.2f}", f"{r['F']:.2f}", str(r["N"]), f"{r['f']:.2f}",
                 " / ".join(f"{x:g}" for x in r["wn"]),
                 "same" if r["design"] == r["wn"] else
                 ("DIFFERS: " + " / ".join(f"{x:g}" for x in r["design"]) if r["design"] else "-")]
        cells += [f"{d[r['pin']]*1e12:.0f}" for d in (delays or {}).values()]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def worst(delays: dict) -> float:
    return max(delays.values()) if delays else math.nan


# ---------------------------------------------------------------- make input-driver
README_BEGIN = "<!-- sizing: generated by make input-driver -->"
README_END = "<!-- /sizing -->"


def fo4_hand(dev, vcc, wn=6.72):
    """(tphl, tplh) of an inverter driving four times itself, by the same rule."""
    c = inv_cin(4 * wn, dev) + inv_cout(wn, dev)
    return (0.75 * vcc / (dev["idn_sat"] * wn) * c,
            0.75 * vcc / (dev["idp_sat"] * P_RATIO * wn) * c)


def run(quiet=False):
    """Loads, chains and hand delays from the current netlists, the slice's extraction and
    the device and FO4 benches at FO4_POINTS; writes the README's sizing section.
    Returns (text, rows, {point: {pin: s}}, fo4 rows)."""
    from ..core import design, sections
    from ..core.tools import BUILD, REPO
    from ..sim import benches, pex_view, runner
    folder = BUILD / "input_driver"
    lvs = BUILD / "netlist_lvs" / "slice.spice"
    if not lvs.is_file():
        raise FileNotFoundError(f"{lvs} missing: run 'make netlist'")
    # the slice's own GDS and C-only extraction in this folder: build/pex/slice_pex.spice is
    # the slice's pex view (R+C after make pex PEX=rc) and stays untouched
    pex = pex_view.Extractor("c", quiet=quiet, out=folder)("slice")
    pts = benches.FO4_POINTS
    dev_df = runner.run_bench("device", REPO / "blocks/devices/tb_device.spice", pts,
                              folder=folder, name="device", quiet=quiet, reuse=True)
    fo4 = benches.get("fo4")
    fo4_df = runner.run_bench("fo4", fo4.path, fo4.points(), folder=folder, name="fo4",
                              quiet=quiet, reuse=True)
    devs = {p: device(dev_df, *p) for p in pts}
    rows = table(lvs, pex, devs[("tt", 27.0, 3.3)], design.input_driver())
    delays = {f"{c}/{t:g}C/{v:g}V": {r["pin"]: hand_delay(r["design"] or r["wn"], r["load"],
                                                         devs[(c, t, v)], v) for r in rows}
              for c, t, v in pts}
    fo4_rows = []
    for c, t, v in pts:
        sel = fo4_df[(fo4_df.corner == c) & (fo4_df.temp == t)]
        sim = {r.figure: r.value for r in sel.itertuples()}
        hl, lh = fo4_hand(devs[(c, t, v)], v)
        fo4_rows.append((f"{c}/{t:g}C/{v:g}V", hl, lh, sim["fo4_tphl"], sim["fo4_tplh"],
                         sim["fo4_trise"], sim["fo4_tfall"]))
    lines = [markdown(rows, delays), "",
             "FO4 inverter (blocks/input_driver/tb_fo4.spice, the 6.72 um stage): the hand rule "
             "against simulation, and the edge of a real gate",
             "", "| point | tphl hand (ps) | tplh hand (ps) | tphl sim (ps) | tplh sim (ps) | "
             "sim / hand (mean) | 10-90 rise (ps) | 10-90 fall (ps) |", "|---|---|---|---|---|---|---|---|"]
    for p, hl, lh, shl, slh, tr, tf in fo4_rows:
        lines.append(f"| {p} | {hl*1e12:.0f} | {lh*1e12:.0f} | {shl*1e12:.0f} | {slh*1e12:.0f} | "
                     f"{(shl + slh) / (hl + lh):.2f} | {tr*1e12:.0f} | {tf*1e12:.0f} |")
    text = "\n".join(lines)
    sections.replace(REPO / "blocks" / "input_driver" / "README.md", README_BEGIN, README_END,
                     text, "Sizing table")
    return text, rows, delays, fo4_rows
