"""Tiles of the column slice: N copies of build/gds/slice.gds at the 4.22 um pitch, placed as a
word of slices would place them, checked as one layout (DRC on both decks, LVS).

Two orientations:
    mirrored  copy i at x = i * pitch, odd copies mirrored about the y axis (KLayout Trans.M90)
              and moved right by one pitch, so that neighbours mirror about every shared edge:
              right edge meets right edge, left edge meets left edge (what a word uses)
    side      every copy R0 (right edge meets the next copy's left edge)

Outputs under build/tile/ (out):
    gds/<name>.gds        the tile: the slice's GDS flattened into one cell `slice`, a new top
                          cell <name> holding the N instances and a port label per tile pin
    gds/<name>_flat.gds   the same flattened: KLayout's deck runs deep (hierarchical), and in deep
                          mode it missed spacing errors between mirrored instances (a 0.05 um
                          nsdm gap at the seam: 6 reported on the hierarchical tile, 320 flat)
    drc/, lvs/, phys_run/ as nudrel.physical writes them for a block
    netlist/<name>.spice  the tiled schematic netlist (N slice instances)

Command line:  nudrel tile (make tile) [--n 2 16] [--orient mirrored side]
one verdict line per tile; exit 1 on any failure.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

from . import layout as physical
from ..core.tools import BUILD

PITCH = 4.22                    # two bitcells of 2.11 um: the slice's abutment box width
ORIENTS = ("mirrored", "side")
OUT = BUILD / "tile"

# Nets the slice shares with its neighbours through the abutment edge itself (LVS of a tile
# holds the layout to this list: a net named here that does not connect across the edge, or a
# net not named here that does, fails):
#   vcc, vss  the bitcell rows' met1 supply rails, the blocks' rails and the vss strap on the edge
#   wl        the accessed row's poly word line (runs through the bitcells to both edges)
#   pcb       the precharge clock's met1 line across the precharge cells
# Every other pin is per slice (per column pair): bitlines bl0 blb0 bl1 blb1, the data lines
# dl dlb, the data input din, the mux selects sel0 sel1, write enable we, the detector's strobe
# vcon, trim bits and output detout.  In a word the per-slice control pins (sel, we, vcon,
# trim) are wired together by routing above the slices, not by abutment, so the tile keeps
# them apart: pin <name>_<i> of copy i.
SHARED = ("vcc", "vss", "wl", "pcb")

# KLayout (python module): build the tile from the slice GDS.  Port labels: every text of the
# slice's top cell (layer L/5) is copied into the tile's top cell, transformed, on the pin
# layer L/16 (Magic reads it as a port), named as the tile pin it is.  A shared net is labelled
# on copy 0 only: Magic makes same-named ports one net, so a label on every copy would join
# them in the extracted netlist whether or not the layout does (tests/test_tile.py plants it).
_TILE_PY = r"""
import json, sys
import klayout.db as db
src, dst, flat, name, n, orient, pitch, shared = sys.argv[1:9]
n, pitch, shared = int(n), float(pitch), set(shared.split(","))
ly = db.Layout()
ly.read(src)
sl = ly.cell("slice")
if sl is None:
    sys.exit("no cell slice in " + src)
if ly.cell(name) is not None:
    sys.exit("cell " + name + " already in " + src)
# the slice flattened into its own one cell (the same shapes), its sub-blocks' texts dropped
# first so that only the slice's pins label it: Magic then extracts the tile hierarchically,
# each copy as the slice and the seams in the tile (flat, netgen took over 10 min on 16 copies)
for c in ly.each_cell():
    if c.cell_index() != sl.cell_index():
        for li in ly.layer_indexes():
            texts = [x for x in c.shapes(li).each() if x.is_text()]
            for x in texts:
                c.shapes(li).erase(x)
sl.flatten(-1, True)
top = ly.create_cell(name)
pins = []
for i in range(n):
    if orient == "mirrored" and i % 2:
        t = db.DTrans(db.DTrans.M90, db.DVector((i + 1) * pitch, 0))
    else:
        t = db.DTrans(db.DVector(i * pitch, 0))
    top.insert(db.DCellInstArray(sl.cell_index(), t))
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != 5:
            continue
        pin_layer = ly.layer(info.layer, 16)
        for s in sl.shapes(li).each():
            if not s.is_text():
                continue
            base = s.text_string
            if base in shared and i:
                continue    # a shared net is labelled once: the other copies reach it by abutment
            label = base if base in shared else "%s_%d" % (base, i)
            txt = s.dtext.transformed(t)
            top.shapes(pin_layer).insert(db.DText(label, txt.trans))
            if label not in pins:
                pins.append(label)
ly.write(dst)
top.flatten(True)
opt = db.SaveLayoutOptions()
opt.select_cell(top.cell_index())
ly.write(flat, opt)
b = top.dbbox()
print("TILE-PINS " + json.dumps(pins))
print("TILE-BBOX %.4f %.4f %.4f %.4f" % (b.left, b.bottom, b.right, b.top))
"""


def name_of(orient: str, n: int) -> str:
    if orient not in ORIENTS:
        raise physical.PhysicalError(f"orientation must be one of {ORIENTS}, not {orient!r}")
    return f"tile_{'m' if orient == 'mirrored' else 's'}{n}"


def build(orient: str, n: int, out: Path = OUT, slice_out: Path = None, shared=SHARED):
    """Write the tile GDS (and its flat copy) from the fresh slice GDS (<slice_out>/gds, build/
    by default); returns (name, pins)."""
    name = name_of(orient, n)
    src = physical._fresh("slice", out=slice_out)
    g = physical.gds_path(name, out)
    flat = g.with_name(f"{name}_flat.gds")
    g.parent.mkdir(parents=True, exist_ok=True)
    for f in (g, flat):
        f.unlink(missing_ok=True)
    script = out / "phys_run" / name / "tile.py"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(_TILE_PY)
    rc, log = physical._run([sys.executable, script, src, g, flat, name, n, orient, PITCH,
                             ",".join(shared)], cwd=script.parent, timeout=300,
                            what="klayout tile")
    m = re.search(r"^TILE-PINS (.*)$", log, re.M)
    if rc != 0 or not m or not g.is_file() or not flat.is_file():
        raise physical.PhysicalError(f"{name}: tiling failed (rc={rc}):\n{physical._tail(log)}")
    # the tile is as fresh as the slice it was made from: record the slice's scripts and this one
    scripts = list(json.loads(physical._src_record(src).read_text())["scripts"]) + [__file__]
    for f in (g, flat):
        physical._record_gds(f, scripts)
    return name, json.loads(m.group(1))


def netlist(name: str, n: int, out: Path = OUT, shared=SHARED) -> Path:
    """The tiled schematic: n slice instances; `shared` nets common, every other pin per copy."""
    sch = physical.schematic_netlist("slice", out).read_text()
    pins = physical._subckt_pins(sch, "slice")
    if not pins or any(p not in pins for p in shared):
        raise physical.PhysicalError(f"slice schematic pins {pins} lack one of {shared}")
    per = lambda p, i: p if p in shared else f"{p}_{i}"
    ports = list(shared) + [per(p, i) for i in range(n) for p in pins if p not in shared]
    lines = [f"* {name}: {n} slices at {PITCH} um (nudrel/physical/tile.py); shared by abutment: "
             + " ".join(shared) + "; every other pin per slice (<pin>_<copy>)",
             sch.rstrip(), "", f".subckt {name} " + " ".join(ports)]
    lines += [f"xs{i} " + " ".join(per(p, i) for p in pins) + " slice" for i in range(n)]
    lines += [f".ends {name}", ".end", ""]
    d = out / "netlist"
    d.mkdir(parents=True, exist_ok=True)
    path = d / f"{name}.spice"
    path.write_text("\n".join(lines))
    return path


def check(orient: str, n: int, out: Path = OUT, slice_out: Path = None) -> dict:
    """Tile, DRC (KLayout on the flat copy, Magic on the tile), LVS; one verdict line."""
    t0 = time.time()
    name, pins = build(orient, n, out, slice_out)
    g = physical.gds_path(name, out)
    kl = physical.drc_klayout(name, g.with_name(f"{name}_flat.gds"), out)
    mg = physical.drc_magic(name, g, out)
    lv = physical.lvs(name, out, sch=netlist(name, n, out), flat=False)
    nk, nm = sum(kl.values()), sum(mg.values())
    ok = nk == 0 and nm == 0 and lv["pass"]
    verdict = (f"tile {orient} N={n} ({name}): {'PASS' if ok else 'FAIL'} klayout={nk} "
               f"magic={nm} lvs={'PASS' if lv['pass'] else 'FAIL'} ({lv['final'] or 'no result'}"
               f"{'; ' + ', '.join(lv['problems']) if lv['problems'] else ''}) "
               f"({time.time() - t0:.1f} s)")
    if nk or nm:
        verdict += " | " + "; ".join(f"{k}:{v}" for k, v in list(kl.items())[:6]
                                     + list(mg.items())[:6])
    return {"pass": ok, "name": name, "klayout": nk, "magic": nm, "klayout_rules": kl,
            "magic_rules": mg, "lvs": lv, "verdict": verdict}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="make tile", description=__doc__.split("\n")[0])
    ap.add_argument("--n", type=int, nargs="+", default=[2, 16])
    ap.add_argument("--orient", nargs="+", choices=ORIENTS, default=list(ORIENTS))
    a = ap.parse_args(argv)
    def one(o, n):
        r = check(o, n)
        return r["pass"], r["verdict"]
    bad = physical.run_verdicts((f"tile {o} N={n}", lambda o=o, n=n: one(o, n))
                                for n in a.n for o in a.orient)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
