"""The wordline row as an RC ladder, and the ladder held against the row's extraction.

The row (blocks/wl_row/layout.tcl): row_cells bitcells 2.11 um wide on a poly wordline 0.15 um
wide (blocks/bitcell/layout.tcl), a met5 strap (1.6 um) over it, landings on the cell seams every
strap_cells cells, both ends included (blocks/design.toml [wordline]).

Ladder (what nudrel/sim/wl_write_deck.py writes into the bench):
  * R from the layout geometry and the kit's sheet and contact values (its SPICE parameter file
    parameters_res_nom.spice, read at run time, as rc_check does for metal 2):
      poly      rp1 x squares of the 0.15 um band, cell centre to cell centre (2.11 / 0.15) and
                half of that from a landing to the next cell centre.  The band only: where an
                access gate's stub joins it the poly is wider and the real R lower, so the
                ladder is the conservative side of the extraction (checked, RMAX_OVER)
      landing   poly contact (rcp1) + mcon (rcl1) + via1 (rcvia) + via2..via4 (rcvia2..4) + the
                met2 run up the seam (m2 rs x 1.855 / 0.29)
      met5      m5 rs x 2.11 strap_cells / 1.6 between landings
  * C: the wordline's wire capacitance from the C-only extraction of the row (poly to substrate
    and to the cell's own wiring, the strap, the landings: everything Magic books on net wl;
    the access gates are the devices' own), spread evenly over the cell nodes.

Check (check(), tests/test_wl_row.py): the ladder's R from the near landing to every cell
against the R+C extraction's R from the wl pin (on the strap) to each cell's access gates:
nowhere more than RMIN_UNDER below it, at most RMAX_OVER above it at the worst cell; the deck's C per cell within
TOL_C of a fresh extraction.
"""
import re
from pathlib import Path

from . import layout as physical
from . import rc_check
from ..core import design
from ..core.tools import BUILD, pdk_name

# geometry of the layouts (um): blocks/bitcell/layout.tcl, blocks/wl_row/layout.tcl
CELL_W = 2.11
POLY_W = 0.15
M5_W = 1.6
M2_RUN = 2.615 - 0.76      # the landing's met2 from the via1 (y 0.76) to the via2 (y 2.615)
M2_W = 0.29
RMAX_OVER = 0.25           # ladder R at the worst cell at most 25 % above the extraction's
RMIN_UNDER = 0.05          # and nowhere more than 5 % below it (beside a landing: the ladder
                           # puts both access gates at the cell centre, one contact's spread)
TOL_C = 0.02               # the deck's wire C per cell against a fresh extraction


class LadderError(RuntimeError):
    pass


def kit_values() -> dict:
    """Sheet (ohm/sq) and contact (ohm each) values at nominal from the kit's parameter file."""
    p = physical.pdk_root() / pdk_name() / "libs.tech" / "combined" / "continuous" / \
        "parameters_res_nom.spice"
    if not p.is_file():
        raise LadderError(f"kit file missing: {p}")
    text = p.read_text()
    out = {}
    for key, name in (("rp1", "sw_rp1"), ("rcp1", "sw_rcp1"), ("rcl1", "sw_rcl1"),
                      ("rcvia", "sw_rcvia"), ("rcvia2", "sw_rcvia2"), ("rcvia3", "sw_rcvia3"),
                      ("rcvia4", "sw_rcvia4"), ("m2", "sw_sky130_fd_pr__res_generic_m2_rs"),
                      ("m5", "sw_sky130_fd_pr__res_generic_m5_rs")):
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*(\d*\.?\d+(?:[eE][+-]?\d+)?)", text, re.M)
        if not m:
            raise LadderError(f"{p}: no {name}")
        out[key] = float(m.group(1))
    return out


def resistances(strap_cells=None) -> dict:
    """The ladder's resistors (ohm): r_cell, r_half (landing to cell centre), r_landing, r_m5."""
    k = kit_values()
    s = strap_cells or design.wordline()["strap_cells"]
    r_cell = k["rp1"] * CELL_W / POLY_W
    return {"r_cell": r_cell, "r_half": r_cell / 2,
            "r_landing": k["rcp1"] + k["rcl1"] + k["rcvia"] + k["rcvia2"] + k["rcvia3"]
            + k["rcvia4"] + k["m2"] * M2_RUN / M2_W,
            "r_m5": k["m5"] * CELL_W * s / M5_W, "kit": k}


def elements(c_cell: float, strap_cells=None, strap=True) -> list:
    """[(name, node_a, node_b, value)] of the ladder: nodes m<j> (strap at landing j), p<j>
    (poly at landing j), c<k> (cell k's centre: its access gates); m0 is the driven end.
    strap_cells overrides the design's interval (a multiple of 4 dividing the row); strap=False
    is the bare poly line: the near landing only, no met5 (for comparison)."""
    w = design.wordline()
    n = w["row_cells"]
    s = strap_cells or w["strap_cells"]
    if s % 4 or n % s:
        raise LadderError(f"strap interval {s} must be a multiple of 4 dividing {n}")
    r = resistances(s)
    out = [("Rld0", "m0", "p0", r["r_landing"])]
    if strap:
        for j in range(1, n // s + 1):
            out.append((f"Rld{j}", f"m{j}", f"p{j}", r["r_landing"]))
            out.append((f"Rm{j}", f"m{j-1}", f"m{j}", r["r_m5"]))
    for k in range(n):
        j = k // s
        if k == 0 or (strap and k % s == 0):
            out.append((f"Rp{k}a", f"p{j}", f"c{k}", r["r_half"]))
        else:
            out.append((f"Rp{k}", f"c{k-1}", f"c{k}", r["r_cell"]))
        if strap and k % s == s - 1:
            out.append((f"Rp{k}b", f"c{k}", f"p{j+1}", r["r_half"]))
        out.append((f"Cw{k}", f"c{k}", "0", c_cell))
    return out


def ladder_r(c_cell=0.0, **kw) -> dict:
    """{k: ohm from m0 to cell k} through the ladder's resistors (nodal solve)."""
    import numpy as np
    res = [(a, b, v) for name, a, b, v in elements(c_cell, **kw) if name.startswith("R")]
    names = sorted({x for a, b, _ in res for x in (a, b)})
    idx = {x: i for i, x in enumerate(names)}
    g = np.zeros((len(names), len(names)))
    for a, b, v in res:
        i, j = idx[a], idx[b]
        g[i, i] += 1 / v; g[j, j] += 1 / v; g[i, j] -= 1 / v; g[j, i] -= 1 / v
    keep = [i for i in range(len(names)) if i != idx["m0"]]
    cells = sorted((x for x in names if x.startswith("c")), key=lambda x: int(x[1:]))
    rhs = np.zeros((len(keep), len(cells)))
    pos = {i: q for q, i in enumerate(keep)}
    for c, x in enumerate(cells):
        rhs[pos[idx[x]], c] = 1.0
    v = np.linalg.solve(g[np.ix_(keep, keep)], rhs)
    return {int(x[1:]): float(v[pos[idx[x]], c]) for c, x in enumerate(cells)}


def wire_c(out=None) -> float:
    """Total wire capacitance (F) of net wl in the row's C-only extraction."""
    p = (out or BUILD) / "pex" / "wl_row_pex.spice"
    if not p.is_file():
        raise LadderError(f"{p} missing: make -C blocks/wl_row pex")
    caps = rc_check.caps_per_net(p, "wl_row")
    if "wl" not in caps:
        raise LadderError(f"{p}: no net wl")
    return caps["wl"]


def extracted_r(out=None) -> dict:
    """{k: ohm from the wl pin (the strap) to cell k's access gates (the mean of its two)} in
    the row's R+C extraction; cell k = the devices on bl<k> / blb<k>."""
    p = (out or BUILD) / "pex" / "wl_row_pex_rc.spice"
    if not p.is_file():
        raise LadderError(f"{p} missing: make -C blocks/wl_row pex-rc")
    gates = {}
    for line in p.read_text().splitlines():
        t = line.split()
        if not t or not t[0].startswith("X") or "nfet" not in line or len(t) < 4:
            continue
        if rc_check._base(t[2]) != "wl":
            continue
        for term in (t[1], t[3]):
            m = re.fullmatch(r"blb?(\d+)(?:\.t\d+)?", term)
            if m:
                gates.setdefault(int(m.group(1)), []).append(t[2])
    n = design.wordline()["row_cells"]
    if sorted(gates) != list(range(n)) or any(len(g) != 2 for g in gates.values()):
        raise LadderError(f"{p}: want two access gates on wl for each of {n} cells, got "
                          f"{ {k: len(v) for k, v in gates.items()} }")
    nodes = sorted({x for g in gates.values() for x in g})
    r = rc_check.resistances(p, "wl", "wl", nodes)
    return {k: sum(r[x] for x in g) / 2 for k, g in gates.items()}


def check(out=None) -> dict:
    """The ladder's R against the extraction's, cell by cell (see the module's docstring)."""
    lad, ext = ladder_r(), extracted_r(out)
    rows = [(k, lad[k], ext[k]) for k in sorted(ext)]
    worst = max(rows, key=lambda r: r[2])           # the cell farthest from any landing
    low = [r for r in rows if r[1] < (1 - RMIN_UNDER) * r[2]]
    over = worst[1] / worst[2] - 1
    ok = not low and over <= RMAX_OVER
    line = (f"wl ladder: {'PASS' if ok else 'FAIL'} worst cell {worst[0]}: ladder "
            f"{worst[1]:.0f} ohm vs extracted {worst[2]:.0f} ohm ({over*100:+.1f} %, limit "
            f"+{RMAX_OVER*100:.0f} %); cells where it is more than {RMIN_UNDER*100:.0f} % below: "
            f"{[r[0] for r in low] or 'none'}")
    return {"pass": ok, "rows": rows, "worst": worst, "line": line}
