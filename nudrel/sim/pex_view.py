"""The extracted ('pex') view of a bench DUT: schematic wiring, extracted laid-out blocks.

For a top block (a bench's `* dut:` block) this writes build/pex/<top>_pex.spice, which
runner.netlist_path(top, 'pex') includes in place of build/netlist/<top>.spice:

  * the top is laid out itself (blocks/<top>/layout.tcl, e.g. detector): its own
    extraction (layout.pex) is the whole view;
  * otherwise the top's xschem netlist (every sub-block's .subckt inline) is copied and the
    .subckt of every laid-out sub-block (bitcell, write_driver, detector) is replaced by
    that block's extracted .subckt, same name, same pin order (checked: a different pin
    list or order raises PexViewError).  Blocks without a layout (precharge, colmux) and
    the composite's own wiring (column, slice) stay schematic: the header says which, and
    the progress line prints it.  The wiring between the sub-blocks carries no parasitics
    until the composite itself is laid out.

mode 'c' (C-only, build/pex/<b>_pex.spice from layout.pex) or 'rc'
(<b>_pex_rc.spice).  Either way the view file is <top>_pex.spice: the header records the
mode.  Note that for a laid-out top (detector) the view file and layout.pex's C-only
output are the same file; the view adds only the header.
"""
import re
from pathlib import Path

from ..physical import layout
from ..core.tools import BUILD, REPO

BLOCKS_DIR = REPO / "blocks"
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)([^\n]*(?:\n\+[^\n]*)*)", re.I | re.M)
_ENDS = re.compile(r"^\.ends\b[^\n]*\n?", re.I | re.M)


class PexViewError(RuntimeError):
    pass


def laid_out(block: str, blocks_dir: Path = BLOCKS_DIR) -> bool:
    return (Path(blocks_dir) / block / "layout.tcl").is_file()


def subckts(text: str):
    """[(name, pins, start, end)] of every top-level .subckt ... .ends in text, in order."""
    out, pos = [], 0
    while True:
        m = _SUBCKT.search(text, pos)
        if not m:
            return out
        e = _ENDS.search(text, m.end())
        if not e:
            raise PexViewError(f".subckt {m.group(1)} has no .ends")
        pins = [p for p in m.group(2).replace("\n+", " ").split() if "=" not in p]
        out.append((m.group(1), pins, m.start(), e.end()))
        pos = e.end()


def subckt_text(text: str, name: str, where="") -> tuple:
    """(pins, '.subckt name ... .ends\\n') of one subckt in text."""
    for n, pins, s, e in subckts(text):
        if n.lower() == name.lower():
            body = text[s:e]
            return pins, body if body.endswith("\n") else body + "\n"
    raise PexViewError(f"no .subckt {name} in {where or 'text'}")


class Extractor:
    """Extracted netlist of a laid-out block, once per block and mode (GDS rebuilt if stale)."""

    def __init__(self, mode="c", blocks_dir: Path = BLOCKS_DIR, quiet=False, out: Path = None):
        """out: build root of GDS and extraction (default build/; tests pass a scratch one)."""
        if mode not in ("c", "rc"):
            raise PexViewError(f"mode must be 'c' or 'rc', not {mode!r}")
        self.mode, self.blocks_dir, self.quiet, self.cache = mode, Path(blocks_dir), quiet, {}
        self.out = Path(out).resolve() if out else None

    def __call__(self, block: str) -> Path:
        if block not in self.cache:
            lay = self.blocks_dir / block / "layout.tcl"
            # rebuilt when missing or built from other scripts (layout, shared procs, sizes)
            if layout.gds_stale(block, self.out):
                layout.gds(block, lay, out=self.out)
            r = layout.pex(block, self.mode, out=self.out)
            if not self.quiet:
                print(f"  {r['verdict']}", flush=True)
            self.cache[block] = r["path"]
        return self.cache[block]


def compose(top: str, mode="c", extract=None, schematic: Path = None, out: Path = None,
            blocks_dir: Path = BLOCKS_DIR):
    """Write the pex view of top; returns {path, extracted, schematic, line}.

    extract(block) -> path of the block's extracted netlist (default: Extractor(mode));
    schematic: the top's simulation netlist (default build/netlist/<top>.spice);
    out: folder of the view (default build/pex).
    """
    extract = extract or Extractor(mode, blocks_dir)
    schematic = Path(schematic or BUILD / "netlist" / f"{top}.spice")
    if not schematic.is_file():
        raise PexViewError(f"{top}: schematic netlist {schematic} missing (run 'make netlist')")
    sch = schematic.read_text()
    defs = subckts(sch)
    names = [n for n, *_ in defs]
    if top not in names:
        raise PexViewError(f"{top}: {schematic} defines no .subckt {top}")
    extracted, kept = [], []
    if laid_out(top, blocks_dir):
        # the whole block is laid out: its flat extraction is the view
        src = Path(extract(top))
        _check_pins(top, subckt_text(sch, top, schematic)[0], src)
        body = subckt_text(src.read_text(), top, src)[1]
        extracted = [top]
        kept = []
        composite = []
    else:
        pieces, pos = [], 0
        composite = [top]
        for name, pins, s, e in defs:
            pieces.append(sch[pos:s])
            if name != top and laid_out(name, blocks_dir):
                src = Path(extract(name))
                _check_pins(name, pins, src)
                piece = subckt_text(src.read_text(), name, src)[1]
                pieces.append(f"* ---- {name}: EXTRACTED ({mode}) from {_rel(src)}\n" + piece)
                extracted.append(name)
            else:
                if name != top:
                    kept.append(name)
                pieces.append(sch[s:e])
            pos = e
        pieces.append(sch[pos:])
        body = "".join(pieces)
        # a top without sub-blocks (input_driver: bench drivers, no layout) is kept whole
        sub_inst = rf"^x\S*\s.*\s({'|'.join(map(re.escape, names))})\b"
        for name, pins, s, e in defs:
            if name == top and not re.search(sub_inst, sch[s:e], re.I | re.M):
                composite.remove(top)
                kept.append(top)
        # a kept block that instantiates other blocks is a composite: its wiring is schematic
        for name, pins, s, e in defs:
            if name in kept and name != top and re.search(rf"^x\S*\s.*\s({'|'.join(map(re.escape, names))})\b",
                                          sch[s:e], re.I | re.M):
                kept.remove(name)
                composite.append(name)
    what = {"c": "C-only", "rc": "R+C"}[mode]
    head = (f"* {top}: pex view ({what} extraction, Magic) written by nudrel.sim.pex_view\n"
            f"* schematic source: {_rel(schematic)}\n"
            f"* extracted from layout: {' '.join(extracted) or '(none)'}\n"
            f"* still schematic (no layout yet): {' '.join(kept) or '(none)'}\n")
    if composite:
        head += (f"* composite wiring of {' '.join(composite)} is schematic: no parasitics "
                 f"between sub-blocks\n")
    d = Path(out or BUILD / "pex")
    d.mkdir(parents=True, exist_ok=True)
    dst = d / f"{top}_pex.spice"
    dst.write_text(head + body)
    line = (f"pex-view {top} ({mode}): {_rel(dst)}; extracted: {', '.join(extracted) or 'none'}; "
            f"schematic: {', '.join(kept + [f'{c} wiring' for c in composite]) or 'none'}")
    return {"path": dst, "extracted": extracted, "schematic": kept, "line": line}


def _check_pins(block, want, src: Path):
    have = subckt_text(src.read_text(), block, src)[0]
    if [p.lower() for p in have] != [p.lower() for p in want]:
        raise PexViewError(f"{block}: extracted pins {have} (in {src}) do not match the "
                           f"schematic's {want}: same names in the same order required")


def _rel(p: Path):
    p = Path(p)
    return p.relative_to(REPO) if p.is_relative_to(REPO) else p


def dut_blocks():
    """Every block a bench includes through `* dut:` (deck order, once each)."""
    from . import benches, runner
    seen = []
    for b in benches.BENCHES:
        if b.path.is_file():
            for d in runner.header(b.path)[1]:
                if d not in seen:
                    seen.append(d)
    return seen


def build_all(mode="c", tops=None, quiet=False):
    """The pex view of every bench DUT; one extraction per laid-out block."""
    ex = Extractor(mode, quiet=quiet)
    res = []
    for top in tops or dut_blocks():
        r = compose(top, mode, extract=ex)
        if not quiet:
            print(r["line"], flush=True)
        res.append(r)
    return res


def view_mode(top: str = "slice", folder: Path = None) -> str:
    """'R+C', 'C-only' or 'none': the extraction of build/pex/<top>_pex.spice, from its header."""
    p = Path(folder or BUILD / "pex") / f"{top}_pex.spice"
    if not p.is_file():
        return "none"
    head = p.read_text().split("\n", 1)[0]
    return "R+C" if "R+C" in head else "C-only" if "C-only" in head else "unknown"
