"""Three checks of the R+C extraction (physical.pex(block, 'rc')) against independent figures.

  a. total_c:   every net's total capacitance in the R+C netlist (summed over its subnodes)
                against the C-only netlist of the same GDS, within TOL_C;
  b. bitline_r: the resistance of the slice's bitline bl0 along its metal-2 run, from the
                R+C netlist's resistor network, against sheet resistance (the kit's SPICE
                model value, read at run time) x length / width summed over the drawn
                metal-2 of the GDS, within TOL_R;
  c. elmore:    an RC-ladder (Elmore) hand estimate of that bitline's delay, driven through
                R_DRIVER at its bottom end, against ngspice on the extracted bitline
                (every resistor and capacitor of bl0 from the R+C netlist; the far end of
                each coupling capacitor grounded, as quiet neighbours), within TOL_ELMORE.

Command line:  make rc-check (nudrel rc-check) [block ...]   (default: every laid-out block; the
bitline checks always run on the slice).  One verdict line per check, exit 1 on any failure.
"""
import re
import sys
import time
from pathlib import Path

from . import layout as physical
from ..netlist import spice
from ..core import ngspice
from ..core.tools import BUILD, REPO, HangGuardError, pdk_name

TOL_C = 0.03        # the physical array's requirement: total C per net within 3 % of the C-only extraction
TOL_R = 0.10        # the physical array's requirement: bitline R within 10 % of the sheet-resistance hand value
# Elmore vs simulated 50 % delay.  ln2 x Elmore is exact for a lumped RC and 9 % low for a
# bare distributed line (0.347 RC against 0.38 RC); with the driver below the two mix, so the
# formula alone is within 9 %; the rest is what (a) and (b) allow (3 % C, a few % R).
TOL_ELMORE = 0.15
# the bitline's driver for check (c): the order of the write driver's pull-down through the
# column mux (blocks/write_driver, blocks/colmux), so that driver and wire both matter
R_DRIVER = 1000.0
BITLINE = "bl0"
_SUB = physical._SUBNODE     # a subnode's name: <net>.t3, .n0 (Magic), .l2 (rc_merge)


class RCCheckError(RuntimeError):
    pass


def laid_out_blocks():
    return sorted(p.parent.name for p in (REPO / "blocks").glob("*/layout.tcl"))


# ---------------------------------------------------------------- (a) total C per net
def net_of(node: str, nets) -> str:
    """The net of an R+C node: the name itself, or without its subnode suffix (.t3, .n0, .l2);
    a net without a label comes back from extresist without its trailing '#'."""
    if node in nets:
        return node
    m = _SUB.match(node)
    base = m.group(1) if m else node
    for cand in (base, base + "#"):
        if cand in nets:
            return cand
    raise RCCheckError(f"R+C node {node!r} belongs to no net of the C-only netlist")


def caps_per_net(path: Path, block: str, nets=None) -> dict:
    """{net: farads}: every capacitor of the block's (flat) subckt counted on both its nets;
    with nets (the C-only net names) R+C subnodes are summed onto their net."""
    subs = spice.read_subckts([path])
    per_node = spice.wire_caps(block, subs)
    if nets is None:
        return per_node
    out = {}
    for node, c in per_node.items():
        n = net_of(node, nets)
        out[n] = out.get(n, 0.0) + c
    return out


def total_c(block: str, c_path: Path = None, rc_path: Path = None, out=None) -> dict:
    """Check (a) for one block: {pass, rows: [(net, C-only F, R+C F, rel)], worst, line}."""
    d = (out or BUILD) / "pex"
    c_path = Path(c_path or d / f"{block}_pex.spice")
    rc_path = Path(rc_path or d / f"{block}_pex_rc.spice")
    name = _subckt_name(rc_path, block)
    c_only = caps_per_net(c_path, _subckt_name(c_path, block))
    rc = caps_per_net(rc_path, name, set(c_only))
    rows = []
    for net in sorted(set(c_only) | set(rc)):
        a, b = c_only.get(net, 0.0), rc.get(net, 0.0)
        rel = (b - a) / a if a > 0 else (0.0 if b == 0 else float("inf"))
        rows.append((net, a, b, rel))
    worst = max(rows, key=lambda r: abs(r[3]))
    ok = abs(worst[3]) <= TOL_C
    tot_c = sum(c_only.values()) / 2
    tot_rc = sum(rc.values()) / 2
    line = (f"rc-check C {block}: {'PASS' if ok else 'FAIL'} {len(rows)} nets, total "
            f"{tot_c*1e15:.2f} fF C-only vs {tot_rc*1e15:.2f} fF R+C; worst net {worst[0]} "
            f"{worst[1]*1e15:.4g} vs {worst[2]*1e15:.4g} fF ({worst[3]*100:+.2f} %, limit "
            f"{TOL_C*100:.0f} %)")
    return {"pass": ok, "rows": rows, "worst": worst, "total_c": tot_c, "total_rc": tot_rc,
            "line": line}


def _subckt_name(path: Path, block: str) -> str:
    m = re.search(r"^\.subckt\s+(\S+)", Path(path).read_text(), re.M | re.I)
    if not m:
        raise RCCheckError(f"{path}: no .subckt")
    return m.group(1)


# ---------------------------------------------------------------- (b) bitline resistance
def _rnodes(block: str, net: str, out=None):
    """[(name, x_um, y_um)] of the net's subnodes (extresist's .res.ext of the R+C run)."""
    d = physical._rundir(block, "ext_rc", out)
    res, ext = d / f"{block}_flat.res.ext", d / f"{block}_flat.ext"
    if not res.is_file() or not ext.is_file():
        raise RCCheckError(f"{block}: no R+C extraction in {d} (run physical.pex('{block}', 'rc'))")
    scale = [l.split() for l in ext.read_text().splitlines() if l.startswith("scale ")]
    unit = float(scale[0][3]) * 1e-8
    nets = {net}
    out_ = []
    for l in res.read_text().splitlines():
        if l.startswith("rnode "):
            t = l.split()
            name = t[1].strip('"')
            try:
                if net_of(name, nets) == net:
                    out_.append((name, float(t[4]) * unit, float(t[5]) * unit))
            except RCCheckError:
                pass
    if not out_:
        raise RCCheckError(f"{block}: net {net} has no subnodes in {res}")
    return out_


def bitline_ends(block="slice", net=BITLINE, out=None):
    """(bottom, top) subnodes of the bitline's metal run: the wire's own nodes (Magic's '.n'
    junctions, not the '.t' device terminals) on the x where most of them lie, lowest and
    highest y.  Returns ((name, x, y), (name, x, y))."""
    wire = [r for r in _rnodes(block, net, out) if re.search(r"\.n\d+$", r[0])]
    xs = {}
    for r in wire:
        xs[round(r[1], 3)] = xs.get(round(r[1], 3), 0) + 1
    x = max(xs, key=xs.get)
    track = sorted((r for r in wire if round(r[1], 3) == x), key=lambda r: r[2])
    if len(track) < 2:
        raise RCCheckError(f"{block}: {net} has fewer than two wire nodes on one track")
    return track[0], track[-1]


def resistance(netlist: Path, a: str, b: str, net: str) -> float:
    """Ohms between nodes a and b through the net's resistors in the R+C netlist (nodal
    analysis: 1 A into a, b grounded)."""
    return resistances(netlist, net, b, [a])[a]


def resistances(netlist: Path, net: str, ref: str, nodes) -> dict:
    """{node: ohms from ref} through the net's resistors, for every node in nodes."""
    import numpy as np
    res = []
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if t and t[0][:1].upper() == "R" and len(t) >= 4:
            n1, n2 = t[1], t[2]
            if {_base(n1), _base(n2)} == {net}:
                res.append((n1, n2, spice.value(t[3])))
    names = sorted({n for r in res for n in r[:2]})
    missing = [n for n in [ref, *nodes] if n not in names]
    if missing:
        raise RCCheckError(f"{netlist}: {missing[:3]} on no resistor of {net}")
    idx = {n: i for i, n in enumerate(names)}
    g = np.zeros((len(names), len(names)))
    for n1, n2, r in res:
        i, j = idx[n1], idx[n2]
        g[i, i] += 1 / r
        g[j, j] += 1 / r
        g[i, j] -= 1 / r
        g[j, i] -= 1 / r
    keep = [i for i in range(len(names)) if i != idx[ref]]
    pos = {i: k for k, i in enumerate(keep)}
    rhs = np.zeros((len(keep), len(nodes)))
    for c, n in enumerate(nodes):
        rhs[pos[idx[n]], c] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs)
    return {n: float(v[pos[idx[n]], c]) for c, n in enumerate(nodes)}


def _held(value, ref, tol):
    """(within tol, '(+1.2 %, limit 10 %)') of value against ref."""
    rel = value / ref - 1
    return abs(rel) <= tol, f"({rel*100:+.1f} %, limit {tol*100:.0f} %)"


def _base(node):
    m = _SUB.match(node)
    return m.group(1) if m else node


def sheet_resistance(layer="m2") -> float:
    """Ohms per square of a metal layer at nominal, from the kit's SPICE resistor parameters
    (sky130_fd_pr__res_generic_<layer>'s sheet resistance, the simulator's own figure)."""
    p = physical.pdk_root() / pdk_name() / "libs.tech" / "combined" / "continuous" / \
        "parameters_res_nom.spice"
    if not p.is_file():
        raise RCCheckError(f"kit file missing: {p}")
    m = re.search(rf"^\.param\s+sw_sky130_fd_pr__res_generic_{layer}_rs\s*=\s*\{{\s*(\d*\.?\d+(?:[eE][+-]?\d+)?)",
                  p.read_text(), re.M)
    if not m:
        raise RCCheckError(f"{p}: no sheet resistance of {layer}")
    return float(m.group(1))


def gds_layer(name="met2", purpose="drawing"):
    """(layer, datatype) of a kit layer, from the kit's KLayout layer table."""
    p = physical._tech("klayout", "tech", f"{pdk_name()}.lyp")
    m = re.search(rf"<name>{re.escape(name)}\.{purpose} - (\d+)/(\d+)</name>", p.read_text())
    if not m:
        raise RCCheckError(f"{p}: no layer {name}.{purpose}")
    return int(m.group(1)), int(m.group(2))


def wire_slabs(block, x, y0, y1, layer="met2", out=None):
    """[(y_bottom, y_top, width)] um of the drawn metal polygon through (x, mid y) between
    y0 and y1, cut into horizontal slabs (the GDS, flattened; the venv's pinned klayout.db)."""
    import klayout.db as db
    g = physical._fresh(block, None, out)
    ln, dt = gds_layer(layer)
    ly = db.Layout()
    ly.read(str(g))
    reg = db.Region(ly.cell(block).begin_shapes_rec(ly.find_layer(ln, dt))).merged()
    u = lambda v: int(round(v / ly.dbu))
    ym = u((y0 + y1) / 2)
    line = reg.interacting(db.Region(db.Box(u(x) - 1, ym - 1, u(x) + 1, ym + 1)))
    if line.count() != 1:
        raise RCCheckError(f"{block}: want one {layer} polygon through x={x} um, "
                           f"got {line.count()}")
    bands = {}
    for poly in (line & db.Region(db.Box(-10**9, u(y0), 10**9, u(y1)))).each():
        for t in poly.decompose_trapezoids(1):   # 1 = horizontal slabs
            bb = t.bbox()
            bands[(bb.bottom, bb.top)] = bands.get((bb.bottom, bb.top), 0) + bb.width()
    return [(b0 * ly.dbu, b1 * ly.dbu, w * ly.dbu) for (b0, b1), w in sorted(bands.items())]


def bitline_r(block="slice", net=BITLINE, out=None, rc_path=None) -> dict:
    """Check (b): bitline R, extracted vs sheet resistance x squares of the drawn metal-2.
    rc_path: the R+C netlist (default build/pex/<block>_pex_rc.spice)."""
    bottom, top = bitline_ends(block, net, out)
    rc_path = Path(rc_path or (out or BUILD) / "pex" / f"{block}_pex_rc.spice")
    r_ext = resistance(rc_path, top[0], bottom[0], net)
    slabs = wire_slabs(block, bottom[1], bottom[2], top[2], out=out)
    squares = sum((y1 - y0) / w for y0, y1, w in slabs)
    length = sum(y1 - y0 for y0, y1, _ in slabs)
    rsh = sheet_resistance("m2")
    r_hand = rsh * squares
    ok, held = _held(r_ext, r_hand, TOL_R)
    line = (f"rc-check R {block} {net}: {'PASS' if ok else 'FAIL'} {top[0]} (y {top[2]:.2f} um) "
            f"-> {bottom[0]} (y {bottom[2]:.2f} um): extracted {r_ext:.1f} ohm vs hand "
            f"{r_hand:.1f} ohm = {rsh:g} ohm/sq x {squares:.0f} squares ({length:.1f} um of "
            f"met2, {len(slabs)} slabs, no via on the path) {held}")
    return {"pass": ok, "r_ext": r_ext, "r_hand": r_hand, "rsh": rsh, "squares": squares,
            "length": length, "ends": (bottom, top), "line": line}


# ---------------------------------------------------------------- (c) Elmore delay
def bitline_deck(netlist: Path, net: str, drive: str, far: str, r_driver=R_DRIVER, tstop=3e-9):
    """(deck text, node count): every resistor of the net and every capacitor on it from the
    R+C netlist (a capacitor's other net grounded: quiet neighbours), a 1 V step through
    r_driver into `drive`, 50 % crossing at `far` measured from the step's 50 %."""
    names, lines = {}, []

    def n(node):
        return names.setdefault(node, f"n{len(names)}")

    k = 0
    for line in Path(netlist).read_text().splitlines():
        t = line.split()
        if not t or t[0][:1].upper() not in "RC" or len(t) < 4:
            continue
        on = [_base(x) == net or x == net for x in t[1:3]]
        if t[0][:1].upper() == "R" and all(on):
            lines.append(f"R{k} {n(t[1])} {n(t[2])} {spice.value(t[3]):.6g}")
        elif t[0][:1].upper() == "C" and any(on):
            a, b = (n(x) if o else "0" for x, o in zip(t[1:3], on))
            lines.append(f"C{k} {a} {b} {spice.value(t[3]):.6g}")
        else:
            continue
        k += 1
    if drive not in names or far not in names:
        raise RCCheckError(f"{netlist}: {drive} or {far} is not a node of {net}")
    deck = [f"* {net} of {Path(netlist).name}: R+C wiring only (no device), driven at {drive}",
             "Vstep in 0 pwl(0 0 1p 1)", f"Rdrv in {names[drive]} {r_driver:g}", *lines,
             f".tran {tstop / 5000:.4g} {tstop:.4g}", ".control", "run",
             f"meas tran tin when v(in)=0.5 rise=1",
             f"meas tran tfar when v({names[far]})=0.5 rise=1",
             "let t50 = tfar - tin", 'echo "T50 $&t50"', "quit", ".endc", ".end"]
    return "\n".join(deck) + "\n", len(names)


def elmore(block="slice", net=BITLINE, out=None, r_driver=R_DRIVER, rc_path=None) -> dict:
    """Check (c): hand Elmore delay of the bitline ladder against ngspice on its extraction.

    Hand: the bitline as a uniform RC line of R = (b)'s hand value and C = the net's total
    C-only capacitance from (a), driven through r_driver at the bottom, no load at the top:
    tau = r_driver * C + R * C / 2 (Elmore), t50 = ln2 * tau."""
    import math
    rb = bitline_r(block, net, out, rc_path)
    bottom, top = rb["ends"]
    d = (out or BUILD) / "pex"
    rc_path = Path(rc_path or d / f"{block}_pex_rc.spice")
    c_only = caps_per_net(d / f"{block}_pex.spice", block)
    c = c_only[net]
    tau = r_driver * c + rb["r_hand"] * c / 2
    t_hand = math.log(2) * tau
    deck, nodes = bitline_deck(rc_path, net, bottom[0], top[0], r_driver, tstop=10 * tau)
    wd = physical._rundir(block, "rc_check", out)
    (wd / "elmore.spice").write_text(deck)
    try:
        p = ngspice.run("elmore.spice", wd, timeout=300, what="ngspice elmore")
    except HangGuardError as e:
        raise RCCheckError(str(e)) from None
    rc, log = p.returncode, p.stdout + p.stderr
    (wd / "elmore.log").write_text(log)
    m = re.search(r"^T50 (\S+)", log, re.M)
    if rc != 0 or not m:
        raise RCCheckError(f"elmore deck failed (rc={rc}):\n{log[-800:]}")
    t_sim = float(m.group(1))
    ok, held = _held(t_hand, t_sim, TOL_ELMORE)
    line = (f"rc-check Elmore {block} {net}: {'PASS' if ok else 'FAIL'} driver {r_driver:g} ohm "
            f"at {bottom[0]}, far end {top[0]}: hand ln2 x ({r_driver:g} x {c*1e15:.1f} fF + "
            f"{rb['r_hand']:.0f} ohm x {c*1e15:.1f} fF / 2) = ln2 x {tau*1e12:.1f} ps = "
            f"{t_hand*1e12:.1f} ps vs ngspice {t_sim*1e12:.1f} ps on the extracted ladder "
            f"({nodes} nodes) {held}")
    return {"pass": ok, "tau": tau, "t_hand": t_hand, "t_sim": t_sim, "c": c,
            "r_hand": rb["r_hand"], "line": line}


# ---------------------------------------------------------------- command line
def extract_all(out: Path, blocks=None):
    """GDS of every laid-out block (the slice's script writes its sub-blocks' too) and both
    extractions of each into the build folder out: the checks never read a view that
    `make pex` may have made R+C or C-only since."""
    out = Path(out)
    blocks = blocks or laid_out_blocks()
    physical.gds("slice", out=out)
    for b in blocks:
        if physical.gds_stale(b, out):
            physical.gds(b, out=out)
        physical.pex(b, "c", out=out)
        physical.pex(b, "rc", out=out)
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="make rc-check", description="R+C extraction against "
                                 "C-only (C per net), the kit's sheet R (bitline) and Elmore")
    ap.add_argument("blocks", nargs="*", help="laid-out blocks (default: every one)")
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    unknown = sorted(set(a.blocks) - set(laid_out_blocks()))
    if unknown:
        ap.error(f"no layout script for {', '.join(unknown)} (laid out: "
                 f"{', '.join(laid_out_blocks())})")
    blocks = a.blocks or laid_out_blocks()
    t0 = time.time()
    out = extract_all(BUILD / "rc_check", sorted(set(blocks) | {"slice"}))
    bad = 0
    checks = [(total_c, (b,)) for b in blocks] + [(bitline_r, ()), (elmore, ())]
    for fn, args in checks:
        try:
            r = fn(*args, out=out)
        except (RCCheckError, physical.PhysicalError, OSError) as e:
            r = {"pass": False, "line": f"rc-check {fn.__name__} {' '.join(args)}: ERROR {e}"}
        print(r["line"], flush=True)
        bad += not r["pass"]
    print(f"rc-check: {len(checks) - bad}/{len(checks)} PASS ({time.time()-t0:.0f} s; "
          f"extractions in {out.relative_to(REPO) if out.is_relative_to(REPO) else out})")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
