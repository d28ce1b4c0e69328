"""Physical sign-off of a block: GDS, DRC (KLayout + Magic), LVS (netgen), PEX, bbox, picture.

Every step runs the real tool through subprocess, reads the tool's report (never its exit
code alone: netgen exits 0 on every outcome) and raises PhysicalError with the tail of the
log when something is missing.  Outputs under build/:
    build/gds/<block>.gds          gds(block)      from blocks/<block>/layout.tcl (Magic)
    build/drc/<block>.lyrdb, <block>_magic.txt     drc(block)
    build/lvs/<block>_lay.spice, <block>_lvs.out(.json)   lvs(block)
    build/pex/<block>_pex.spice    pex(block, 'c'|'rc')  .subckt, schematic pin order
    docs/plots/layout_<block>.png  render(block)

Command line (blocks/block.mk calls it):  python -m nudrel.physical <step> <block> [...]
with step in gds drc lvs pex pex-rc bbox png all; one verdict line per block, exit 1 on any
failure.
"""
import json
import os
import math
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from .tools import BUILD, REPO, pdk_name, pdk_root, tool

BLOCKS_DIR = REPO / "blocks"
# a python that has the klayout module (system python); the venv normally has not
KLAYOUT_PY = os.environ.get("NUDREL_KLAYOUT_PY", "/usr/bin/python3")


class PhysicalError(RuntimeError):
    pass


def _tech(*parts) -> Path:
    p = pdk_root() / pdk_name() / "libs.tech"
    for x in parts:
        p = p / x
    if not p.exists():
        raise PhysicalError(f"kit file missing: {p}")
    return p


def _run(cmd, cwd, timeout=600, env=None, what="tool"):
    e = dict(os.environ)
    e.update(env or {})
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, capture_output=True, text=True,
                           timeout=timeout, env=e)
    except subprocess.TimeoutExpired:
        raise PhysicalError(f"{what}: timed out after {timeout} s: {' '.join(map(str, cmd))}")
    return p.returncode, p.stdout + p.stderr


def _magic(script: str, cwd: Path, what: str, timeout=600, env=None):
    """Run a Magic Tcl script in batch; return the log."""
    cwd.mkdir(parents=True, exist_ok=True)
    f = cwd / f"{what.replace(' ', '_')}.tcl"
    f.write_text(script)
    rc, log = _run([tool("magic"), "-dnull", "-noconsole", "-rcfile",
                    _tech("magic", f"{pdk_name()}.magicrc"), f.name],
                   cwd=cwd, timeout=timeout, env=env, what=what)
    (cwd / f"{what.replace(' ', '_')}.log").write_text(log)
    return log


def _tail(log, n=1500):
    return log[-n:]


def _rundir(block, step, out=None):
    d = (out or BUILD) / "phys_run" / block / step
    d.mkdir(parents=True, exist_ok=True)
    return d


def gds_path(block, out=None) -> Path:
    return (out or BUILD) / "gds" / f"{block}.gds"


# ---------------------------------------------------------------- GDS
def gds(block: str, layout: Path = None, out: Path = None) -> Path:
    """Run blocks/<block>/layout.tcl (or `layout`) in Magic; returns <out>/gds/<block>.gds."""
    layout = Path(layout or BLOCKS_DIR / block / "layout.tcl")
    if not layout.is_file():
        raise PhysicalError(f"{block}: no layout script {layout}")
    out = Path(out or BUILD)
    g = gds_path(block, out)
    g.unlink(missing_ok=True)
    cwd = _rundir(block, "gds", out)
    for old in cwd.glob("*.mag"):
        old.unlink()
    rc, log = _run([tool("magic"), "-dnull", "-noconsole", "-rcfile",
                    _tech("magic", f"{pdk_name()}.magicrc"), layout.resolve()],
                   cwd=cwd, timeout=600, env={"NUDREL_OUT": str(out), "NUDREL_BLOCKS": str(BLOCKS_DIR)},
                   what="magic gds")
    (cwd / "gds.log").write_text(log)
    if "LAYOUT-ERROR" in log or not g.is_file() or g.stat().st_size == 0:
        raise PhysicalError(f"{block}: layout script failed, no {g}:\n{_tail(log)}")
    return g


# ---------------------------------------------------------------- DRC
def drc_klayout(block, g=None, out=None):
    """KLayout sky130A_mr.drc with feol beol offgrid floating_met on; returns {category: n}."""
    g = Path(g or gds_path(block, out)).resolve()
    if not g.is_file():
        raise PhysicalError(f"{block}: {g} missing (run gds first)")
    d = (out or BUILD) / "drc"
    d.mkdir(parents=True, exist_ok=True)
    rep = d / f"{block}.lyrdb"
    rep.unlink(missing_ok=True)
    cmd = [tool("klayout"), "-b", "-r", _tech("klayout", "drc", f"{pdk_name()}_mr.drc"),
           "-rd", f"input={g}", "-rd", f"top_cell={block}", "-rd", f"report={rep}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
           "-rd", "seal=0", "-rd", f"thr={os.cpu_count() or 1}"]
    rc, log = _run(cmd, cwd=d, timeout=1200, what="klayout drc")
    (d / f"{block}_klayout.log").write_text(log)
    if rc != 0 or not rep.is_file():
        raise PhysicalError(f"{block}: KLayout DRC failed (rc={rc}):\n{_tail(log)}")
    import xml.etree.ElementTree as ET
    root = ET.parse(rep).getroot()
    cats = {}
    for item in root.iter("item"):
        c = item.findtext("category") or "?"
        c = c.strip().strip("'")
        cats[c] = cats.get(c, 0) + 1
    ncat = len(list(root.iter("category")))
    if ncat < 50:  # the deck lists ~240 categories even when clean: fewer means it ran nothing
        raise PhysicalError(f"{block}: KLayout report lists only {ncat} rule categories; "
                            f"were the checks switched on?\n{_tail(log)}")
    return cats


def drc_magic(block, g=None, out=None):
    """Magic drc(full), euclidean, on the GDS read back; returns {why: n_boxes}."""
    g = Path(g or gds_path(block, out)).resolve()
    if not g.is_file():
        raise PhysicalError(f"{block}: {g} missing (run gds first)")
    cwd = _rundir(block, "drc", out)
    script = f"""
if {{[catch {{
gds read {g}
load {block}
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n [drc list count total]
puts "MAGIC-DRC-TOTAL $n"
foreach {{why boxes}} [drc listall why] {{ puts "MAGIC-DRC-WHY [llength $boxes]|$why|[lrange $boxes 0 2]" }}
}} err]}} {{ puts "MAGIC-DRC-ERROR $err" }}
quit -noprompt
"""
    log = _magic(script, cwd, "magic drc")
    m = re.search(r"MAGIC-DRC-TOTAL (\d+)", log)
    if "MAGIC-DRC-ERROR" in log or not m:
        raise PhysicalError(f"{block}: Magic DRC did not run:\n{_tail(log)}")
    why = {}
    lines = []
    for l in log.splitlines():
        if l.startswith("MAGIC-DRC-WHY"):
            n, w, boxes = l[len("MAGIC-DRC-WHY "):].split("|", 2)
            why[w] = why.get(w, 0) + int(n)
            lines.append(f"{n} {w} e.g. {boxes} (units 0.005 um)")
    total = int(m.group(1))
    if total and not why:
        why["(unlisted)"] = total
    d = (out or BUILD) / "drc"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{block}_magic.txt").write_text(f"total {total}\n" + "\n".join(lines) + "\n")
    return why


def drc(block, g=None, out=None):
    t0 = time.time()
    kl = drc_klayout(block, g, out)
    mg = drc_magic(block, g, out)
    nk, nm = sum(kl.values()), sum(mg.values())
    ok = nk == 0 and nm == 0
    verdict = (f"drc {block}: {'PASS' if ok else 'FAIL'} klayout={nk} magic={nm} "
               f"({time.time()-t0:.1f} s)")
    if not ok:
        verdict += " | " + "; ".join(f"{k}:{v}" for k, v in list(kl.items())[:6]
                                     + list(mg.items())[:6])
    return {"pass": ok, "klayout": nk, "magic": nm, "klayout_rules": kl, "magic_rules": mg,
            "verdict": verdict}


# ---------------------------------------------------------------- extraction
def _extract_script(block, g, spice, mode):
    """Magic script: GDS -> flatten -> extract -> ext2spice (mode lvs | c | rc)."""
    flat = f"{block}_flat"
    s = f"""
if {{[catch {{
gds read {g}
load {block}
select top cell
flatten {flat}
load {flat}
select top cell
extract do local
extract all
"""
    if mode == "lvs":
        s += "ext2spice lvs\n"
    else:
        s += ("ext2spice subcircuit top on\next2spice cthresh 0\next2spice rthresh 0\n"
              "ext2spice format ngspice\n")
        if mode == "rc":
            s += ("ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
                  "ext2spice extresist on\n")
    s += f"""ext2spice -o {spice}
}} err]}} {{ puts "EXTRACT-ERROR $err" }}
quit -noprompt
"""
    return s


def _subckt_pins(text, name):
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b([^\n]*(?:\n\+[^\n]*)*)", text,
                  re.I | re.M)
    if not m:
        return None
    return m.group(1).replace("\n+", " ").split()


def _extract(block, mode, out=None):
    g = gds_path(block, out)
    if not g.is_file():
        raise PhysicalError(f"{block}: {g} missing (run gds first)")
    cwd = _rundir(block, f"ext_{mode}", out)
    for old in set(cwd.glob("*.ext")) | set(cwd.glob("*.spice")) | set(cwd.glob("*.res*")) \
            | set(cwd.glob("*.sim")) | set(cwd.glob("*.nodes")):
        old.unlink(missing_ok=True)
    spice = cwd / f"{block}_{mode}.spice"
    log = _magic(_extract_script(block, g, spice.name, mode), cwd, f"magic extract {mode}")
    if "EXTRACT-ERROR" in log or not spice.is_file():
        raise PhysicalError(f"{block}: Magic extraction ({mode}) failed:\n{_tail(log)}")
    # the flattened copy is extracted; give the subcircuit the block's own name
    text = spice.read_text()
    text = re.sub(rf"^(\.subckt\s+){re.escape(block)}_flat\b", rf"\g<1>{block}", text,
                  flags=re.I | re.M)
    if not re.search(rf"^\.subckt\s+{re.escape(block)}\b", text, re.I | re.M):
        raise PhysicalError(f"{block}: extracted netlist has no .subckt {block}:\n{text[:600]}")
    spice.write_text(text)
    return spice, log


def schematic_netlist(block, out=None) -> Path:
    from . import netlist
    return netlist.netlist(block, lvs=True, outdir=(out or BUILD) / "netlist_lvs")


# ---------------------------------------------------------------- LVS
def lvs(block, out=None):
    t0 = time.time()
    sch = schematic_netlist(block, out)
    lay, _ = _extract(block, "lvs", out)
    d = (out or BUILD) / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    lay_copy = d / f"{block}_lay.spice"
    lay_copy.write_text(lay.read_text())
    rep = d / f"{block}_lvs.out"
    js = d / f"{block}_lvs.json"
    for f in (rep, js):
        f.unlink(missing_ok=True)
    rc, log = _run([tool("netgen"), "-batch", "lvs", f"{lay_copy} {block}", f"{sch} {block}",
                    _tech("netgen", f"{pdk_name()}_setup.tcl"), rep.name, "-json"],
                   cwd=d, timeout=600, what="netgen")
    (d / f"{block}_netgen.log").write_text(log)
    if not rep.is_file():
        raise PhysicalError(f"{block}: netgen wrote no report:\n{_tail(log)}")
    text = rep.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    final = finals[-1].strip() if finals else ""
    uniquely = "Circuits match uniquely." in final
    prop_err = "Property errors were found." in text
    problems = []
    if not uniquely:
        problems.append(f"final result: {final or 'none'}")
    if prop_err:
        problems.append("property errors")
    # pins: netgen prints "Cell pin lists are equivalent." when the pins match
    if "Cell pin lists are equivalent." not in text and "pin lists are equivalent" not in text:
        problems.append("pin lists not equivalent")
    if js.is_file():
        try:
            data = json.loads(js.read_text())
            data = data if isinstance(data, list) else [data]
            tops = [c for c in data if c.get("name") == [block, block]]
            if not tops:
                problems.append(f"JSON has no comparison of {block} with {block}")
            for c in tops:
                if c.get("nets") and len(set(c["nets"])) != 1:
                    problems.append(f"net counts differ {c['nets']}")
                if c.get("devices") and c["devices"][0] != c["devices"][1]:
                    problems.append(f"device counts differ {c['devices']}")
            for c in data:
                for key in ("badnets", "badelements"):
                    if c.get(key):
                        problems.append(f"{key} in JSON")
                props = c.get("properties")
                if props:
                    problems.append("property mismatches in JSON")
                pins = c.get("pins")
                if pins and len(pins) == 2 and sorted(map(str, pins[0])) != sorted(map(str, pins[1])):
                    problems.append(f"JSON pins differ: {pins}")
        except (ValueError, AttributeError) as e:
            problems.append(f"unreadable JSON: {e}")
    else:
        problems.append("no JSON report")
    problems = list(dict.fromkeys(problems))
    ok = not problems
    lay_dev = len(re.findall(r"^X", lay_copy.read_text(), re.M))
    verdict = (f"lvs {block}: {'PASS' if ok else 'FAIL'} "
               f"({final or 'no final result'}; {lay_dev} layout devices"
               f"{'; ' + ', '.join(problems) if problems else ''}) ({time.time()-t0:.1f} s)")
    return {"pass": ok, "final": final, "problems": problems, "report": rep,
            "verdict": verdict}


# ---------------------------------------------------------------- PEX
def pex(block, mode="c", out=None):
    """Extracted netlist as .subckt <block> with the schematic's pin order -> build/pex."""
    if mode not in ("c", "rc"):
        raise PhysicalError(f"pex mode must be 'c' or 'rc', not {mode!r}")
    t0 = time.time()
    sch = schematic_netlist(block, out)
    want = _subckt_pins(sch.read_text(), block)
    spice, log = _extract(block, mode, out)
    text = spice.read_text()
    text = re.sub(r"[ \t]*\$?[ \t]*\*\*FLOATING", "", text)
    have = _subckt_pins(text, block)
    if have is not None and "VSUBS" not in have and "vsubs" not in have:
        # a block with no substrate pin (e.g. precharge: pfets only) leaves Magic's VSUBS
        # internal and floating; the substrate is the chip's ground, so name it so
        text = re.sub(r"\bVSUBS\b", "0", text, flags=re.I)
    if have is None:
        raise PhysicalError(f"{block}: extracted netlist has no .subckt {block}:\n{text[:800]}")
    # ngspice multiplies a subcircuit instance's m=N into the devices inside it only where
    # they carry an m of their own: without one, an extracted cell used as m=127 rows kept
    # its wiring C x127 but its device junctions x1 (tb_cbl: 107 fF instead of 155 fF)
    text = re.sub(r"^(X\S*\s[^\n]*sky130_fd_pr__\S+(?:\s+\S+=\S+)*)[ \t]*$",
                  lambda m: m.group(1) if re.search(r"\sm=", m.group(1)) else m.group(1) + " m=1",
                  text, flags=re.M)
    if sorted(x.lower() for x in have) != sorted(x.lower() for x in want):
        raise PhysicalError(f"{block}: extracted pins {have} differ from schematic {want}")
    # rewrite the header with the schematic order (same names, order only)
    text = re.sub(rf"^\.subckt\s+{re.escape(block)}\b[^\n]*(?:\n\+[^\n]*)*",
                  f".subckt {block} " + " ".join(want), text, count=1, flags=re.I | re.M)
    d = (out or BUILD) / "pex"
    d.mkdir(parents=True, exist_ok=True)
    dst = d / f"{block}_pex.spice" if mode == "c" else d / f"{block}_pex_rc.spice"
    dst.unlink(missing_ok=True)
    dst.write_text(f"* {block} extracted by Magic ({mode}) from {gds_path(block, out)}\n" + text)
    ncap = len(re.findall(r"^C", text, re.M))
    nres = len(re.findall(r"^R", text, re.M))
    ndev = len(re.findall(r"^X", text, re.M))
    verdict = (f"pex {block} ({mode}): OK {dst.relative_to(REPO) if dst.is_relative_to(REPO) else dst}"
               f" {ndev} devices {ncap} C {nres} R ({time.time()-t0:.1f} s)")
    return {"path": dst, "verdict": verdict}


# ---------------------------------------------------------------- bbox, picture
_BBOX_PY = """
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
c = ly.cell(sys.argv[2])
if c is None: print("NOCELL"); sys.exit(3)
b = c.dbbox(); print("BBOX %.4f %.4f %.4f %.4f" % (b.left, b.bottom, b.right, b.top))
li = ly.find_layer(235, 4)   # prBoundary (Magic writes FIXED_BBOX there): the abutment box
if li is not None:
    p = c.dbbox_per_layer(li)
    if not p.empty(): print("PITCH %.4f %.4f %.4f %.4f" % (p.left, p.bottom, p.right, p.top))
"""


def bbox(block, g=None, out=None):
    """(width, height) in um of the GDS top cell's drawn extent (incl. nwell overhang)."""
    g = Path(g or gds_path(block, out)).resolve()
    if not g.is_file():
        raise PhysicalError(f"{block}: {g} missing (run gds first)")
    try:
        rc, log = _run([KLAYOUT_PY, "-c", _BBOX_PY, g, block], cwd=g.parent, timeout=120,
                       what="klayout.db bbox")
    except OSError as e:
        log = f"{KLAYOUT_PY}: {e}"
    m = re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", log)
    if not m:
        # second route: the klayout binary's own python
        with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as f:
            f.write("import sys\nimport pya as db\nsys.argv = ['x', gds, top]\n"
                    + _BBOX_PY.replace("import sys, klayout.db as db", ""))
        rc, log = _run([tool("klayout"), "-b", "-rd", f"gds={g}", "-rd", f"top={block}",
                        "-r", f.name], cwd=g.parent, timeout=120, what="klayout bbox")
        os.unlink(f.name)
        m = re.search(r"BBOX (\S+) (\S+) (\S+) (\S+)", log)
    if not m:
        raise PhysicalError(f"{block}: could not read the bounding box:\n{_tail(log)}")
    l, b, r, t = map(float, m.groups())
    res = {"drawn_width": round(r - l, 4), "drawn_height": round(t - b, 4), "box": (l, b, r, t)}
    p = re.search(r"PITCH (\S+) (\S+) (\S+) (\S+)", log)
    if p:  # abutment box (prBoundary) when the layout declares one, else the drawn extent
        pl, pb, pr, pt = map(float, p.groups())
        res.update(width=round(pr - pl, 4), height=round(pt - pb, 4), pitch=True)
    else:
        res.update(width=res["drawn_width"], height=res["drawn_height"], pitch=False)
    return res


_RENDER_PY = """
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout(gds, True)
lv.load_layer_props(lyp)
lv.max_hier()
# hide the generated implant / marker layers so devices and wiring stay readable
hide = {(75, 20), (93, 44), (94, 20), (125, 20), (81, 4), (95, 20), (235, 4), (64, 16), (64, 5)}
it = lv.begin_layers()
while not it.at_end():
    n = it.current()
    if (n.source_layer, n.source_datatype) in hide:
        n.visible = False
    it.next()
lv.zoom_fit()
lv.save_image(png, int(w), int(h))
"""


def render(block, out=None, png=None, size=(700, 1400)):
    g = gds_path(block, out)
    if not g.is_file():
        raise PhysicalError(f"{block}: {g} missing (run gds first)")
    png = Path(png or REPO / "docs" / "plots" / f"layout_{block}.png")
    png.parent.mkdir(parents=True, exist_ok=True)
    png.unlink(missing_ok=True)
    bb = bbox(block, g)
    w, h = size
    # keep the aspect of the cell
    if bb["width"] > 0 and bb["height"] > 0:
        h = int(min(1400, max(300, w * bb["height"] / bb["width"])))
    cwd = _rundir(block, "png", out)
    (cwd / "render.py").write_text(_RENDER_PY)
    rc, log = _run([tool("klayout"), "-zz", "-rd", f"gds={g}", "-rd",
                    f"lyp={_tech('klayout', 'tech', pdk_name() + '.lyp')}",
                    "-rd", f"png={png}", "-rd", f"w={w}", "-rd", f"h={h}",
                    "-r", "render.py"], cwd=cwd, timeout=120, what="klayout render")
    if not png.is_file():
        raise PhysicalError(f"{block}: no picture written:\n{_tail(log)}")
    kb = png.stat().st_size / 1024
    return {"path": png, "kb": kb,
            "verdict": f"png {block}: OK {png.relative_to(REPO) if png.is_relative_to(REPO) else png}"
                       f" {kb:.0f} kB"}


# ---------------------------------------------------------------- command line
def _bbtext(bb):
    t = f"{'cell (abutment box)' if bb['pitch'] else 'drawn'} {bb['width']:.3f} x {bb['height']:.3f} um"
    if bb["pitch"]:
        t += f", drawn extent {bb['drawn_width']:.3f} x {bb['drawn_height']:.3f} um (well overhang)"
    return t


def _step(step, block):
    t0 = time.time()
    if step == "gds":
        g = gds(block)
        bb = bbox(block, g)
        return True, (f"gds {block}: OK {g.relative_to(REPO)} {_bbtext(bb)} ({time.time()-t0:.1f} s)")
    if step == "drc":
        r = drc(block)
        return r["pass"], r["verdict"]
    if step == "lvs":
        r = lvs(block)
        return r["pass"], r["verdict"]
    if step in ("pex", "pex-c"):
        return True, pex(block, "c")["verdict"]
    if step == "pex-rc":
        return True, pex(block, "rc")["verdict"]
    if step == "bbox":
        bb = bbox(block)
        return True, f"bbox {block}: {_bbtext(bb)}"
    if step == "png":
        r = render(block)
        return r["kb"] < 200, r["verdict"]
    raise PhysicalError(f"unknown step {step!r} (gds drc lvs pex pex-rc bbox png all)")


def pitch(out=None):
    """The pitch row: the wider of detector and write driver over two bitcell widths.

    Both sit in the column below the array, stacked, so each must fit the pitch alone.
    Written as a results table (view 'layout') that `make check` holds against spec.
    """
    from . import results
    w = {b: bbox(b)["width"] for b in ("bitcell", "write_driver", "detector")}
    ratio = max(w["write_driver"], w["detector"]) / (2 * w["bitcell"])
    rows = [("pitch", "layout", "-", math.nan, math.nan, -1, f"width_{b}", v) for b, v in w.items()]
    rows.append(("pitch", "layout", "-", math.nan, math.nan, -1, "pitch_ratio", ratio))
    results.write(results.frame(rows), "layout_pitch", out or results.RESULTS)
    return w, ratio


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] == "pitch":
        w, ratio = pitch()
        print(f"pitch: bitcell {w['bitcell']:.3f} um, write_driver {w['write_driver']:.3f} um, "
              f"detector {w['detector']:.3f} um -> ratio {ratio:.3f} "
              f"({'PASS' if ratio <= 1 else 'FAIL'} against two bitcells)")
        return 0 if ratio <= 1 else 1
    if len(argv) < 2:
        print("usage: python -m nudrel.physical <gds|drc|lvs|pex|pex-rc|bbox|png|all> <block>...",
              file=sys.stderr)
        return 2
    step, blocks = argv[0], argv[1:]
    steps = ["gds", "drc", "lvs", "pex", "png"] if step == "all" else [step]
    bad = 0
    for b in blocks:
        for s in steps:
            try:
                ok, line = _step(s, b)
            except Exception as e:  # one verdict line per block, never a silent skip
                ok, line = False, f"{s} {b}: ERROR {type(e).__name__}: {e}"
            print(line, flush=True)
            bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
