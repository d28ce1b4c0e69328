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

Command line:  python -m nudrel.rc_check [block ...]   (default: every laid-out block; the
bitline checks always run on the slice).  One verdict line per check, exit 1 on any failure.
"""
import re
import subprocess
import sys
import time
from pathlib import Path

from . import physical, spice
from .tools import BUILD, REPO, pdk_name, pdk_root, tool

TOL_C = 0.03        # brief: total C per net within 3 % of the C-only extraction
TOL_R = 0.10        # brief: bitline R within 10 % of the sheet-resistance hand value
# Elmore vs simulated 50 % delay.  ln2 x Elmore is exact for a lumped RC and 9 % low for a
# bare distributed line (0.347 RC against 0.38 RC); with the driver below the two mix, so the
# formula alone is within 9 %; the rest is what (a) and (b) allow (3 % C, a few % R).
TOL_ELMORE = 0.15
# the bitline's driver for check (c): the order of the write driver's pull-down through the
# column mux (blocks/write_driver, blocks/colmux), so that driver and wire both matter
R_DRIVER = 1000.0
BITLINE = "bl0"
_SUB = re.compile(r"^(.*)\.[tn]\d+$")


class RCCheckError(RuntimeError):
    pass


def laid_out_blocks():
    return sorted(p.parent.name for p in (REPO / "blocks").glob("*/layout.tcl"))


# ---------------------------------------------------------------- (a) total C per net
def net_of(node: str, nets) -> str:
    """The net of an R+C node: the name itself, or without Magic's subnode suffix (.t3, .n0);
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
