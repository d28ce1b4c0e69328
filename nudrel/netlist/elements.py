"""No ideal element in a signed-off block: what a block netlist may hold, line by line.

What each view may hold (the rule of `check`):
  schematic   X instances of a kit device (a .subckt named sky130_fd_pr__* in the kit's model
              library, $PDK_ROOT/<pdk>/libs.tech/combined/sky130.lib.spice and the files it
              includes, every section) or of a subcircuit of ours (defined in the file, or in
              another block netlist of the same run); R, C or D elements whose model is a kit
              .model of that kind (the kit's generic metal resistors and its diodes are
              models, not subcircuits); .subckt, .ends, .end and comments.  The node count of
              an X instance must be the cell's pin count.
  extracted   the same, plus R and C with two nodes and a plain number inside the subcircuit
              of a laid-out block: the wiring parasitics Magic's ext2spice writes.  A composed
              view (nudrel/sim/pex_view.py) keeps some blocks schematic: those get none.
Refused everywhere: every other element letter (B E F G H I V K L M Q ...: sources,
controlled sources, inductors, devices without a kit model), an R or C with a value in a
schematic (an ideal element: the layout holds no such device; netgen compares some letters
and ignores others, B among them), any other dot card (.param .include .model .lib
.option .global: a block holds subcircuits only; models and options belong to the bench),
an element outside a .subckt, and a line that cannot be read (unbalanced quote, .subckt
without .ends, nothing defined): a netlist this cannot read is never passed.
Benches (tb_*.spice) hold the stimuli and are not block netlists: not read here.

Command line: nudrel elements (make elements): every block netlist of the build, one verdict
line each, exit 1 on any refused element or missing netlist.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..core.tools import BUILD, REPO, SetupError, pdk_name, pdk_root

VIEWS = ("schematic", "extracted")
KIT_PREFIX = "sky130_fd_pr__"   # the kit's primitive devices; its other names (rndiff,
                                # diodeint, ...) are helpers inside the device models

# what an element letter is, for the refusal's text
KINDS = {"a": "XSPICE code model", "b": "behavioural source", "c": "capacitor", "d": "diode",
         "e": "voltage-controlled voltage source", "f": "current-controlled current source",
         "g": "voltage-controlled current source", "h": "current-controlled voltage source",
         "i": "current source", "j": "JFET", "k": "inductor coupling", "l": "inductor",
         "m": "MOSFET", "n": "OSDI device", "o": "lossy transmission line",
         "p": "coupled transmission line", "q": "bipolar transistor", "r": "resistor",
         "s": "voltage-controlled switch", "t": "transmission line", "u": "uniform RC line",
         "v": "voltage source", "w": "current-controlled switch", "y": "transmission line",
         "z": "MESFET", "x": "subcircuit instance"}
# a plain SPICE number (1.2e-16, 0.02f, 349.342): what Magic writes as a parasitic's value
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[a-z]*", re.I)
_NAME = re.compile(r"[A-Za-z][^\s=]*$")
_PARAM = re.compile(r"[A-Za-z_][\w.]*=\S.*$")


class ElementError(RuntimeError):
    """The kit's model library could not be read: no element can be judged."""


class ParseError(ValueError):
    pass


@dataclass
class Refusal:
    path: str
    line_no: int
    line: str
    why: str

    def __str__(self):
        return f"{self.path}:{self.line_no}: {self.line.strip()[:160]}  <- {self.why}"


@dataclass
class Report:
    path: str
    view: str
    refused: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)
    subckts: dict = field(default_factory=dict)   # {name: [pins]} defined in the file

    @property
    def ok(self):
        return not self.refused

    def line(self):
        n = self.counts
        what = (f"{n.get('kit', 0)} kit device instances, {n.get('ours', 0)} of our "
                f"subcircuits" + (f", {n.get('parasitic', 0)} parasitic R/C"
                                  if self.view == "extracted" else ""))
        if self.ok:
            return f"elements {self.path} ({self.view}): PASS ({what})"
        return (f"elements {self.path} ({self.view}): FAIL {len(self.refused)} refused ({what})\n"
                + "\n".join(f"  {r}" for r in self.refused))


# ---------------------------------------------------------------- the kit's devices
@dataclass(frozen=True)
class Kit:
    subckts: dict    # {name (lower case): pin count}
    models: dict     # {name (lower case): kind letter 'r' 'c' 'd' ...}


_DEF = re.compile(r"^[ \t]*\.(subckt|model)[ \t]+(\S+)([^\n]*(?:\n[ \t]*\+[^\n]*)*)", re.I | re.M)
_INC = re.compile(r"^[ \t]*\.inc(?:lude)?[ \t]+[\"']?([^\"'\s]+)", re.I | re.M)
_LIBREF = re.compile(r"^[ \t]*\.lib[ \t]+[\"']?([^\"'\s]+)[\"']?[ \t]+(\S+)", re.I | re.M)


def kit_library() -> Path:
    lib = pdk_root() / pdk_name() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SetupError(f"kit model library not found: {lib}")
    return lib


@lru_cache(maxsize=4)
def kit_devices(lib: Path = None) -> Kit:
    """The kit's devices: every .subckt and .model named sky130_fd_pr__* that the model
    library defines in any of its sections (the files its .include lines reach).  Read
    from the kit, not listed by hand, so that it follows the kit installed."""
    lib = Path(lib or kit_library())
    subs, models, seen = {}, {}, set()

    def scan(path: Path):
        path = path.resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as e:
            raise ElementError(f"kit model file unreadable: {path}: {e}")
        for kind, name, rest in _DEF.findall(text):
            name = name.lower()
            if not name.startswith(KIT_PREFIX):
                continue
            try:
                toks = tokens(re.sub(r"\n[ \t]*\+", " ", rest))
            except ParseError as e:
                raise ElementError(f"kit model file {path}: .{kind} {name}: {e}")
            if kind.lower() == "subckt":
                subs[name] = len([t for t in toks if "=" not in t])
            elif toks:
                models[name] = toks[0].split("(")[0].lower()[:1]
        for inc in _INC.findall(text):
            scan(path.parent / inc)
        for other, _section in _LIBREF.findall(text):   # a .lib <file> <section> call
            scan(path.parent / other)

    scan(lib)
    if not subs:
        raise ElementError(f"no {KIT_PREFIX}* subcircuit found in the kit library {lib}")
    return Kit(subs, models)


# ---------------------------------------------------------------- reading a netlist
def _strip_comment(line: str) -> str:
    """ngspice's end-of-line comments: ' $ ...' and ' ; ...' (outside quotes)."""
    quote = None
    for i, ch in enumerate(line):
        if quote:
            quote = None if ch == quote else quote
        elif ch in "'\"":
            quote = ch
        elif ch in "$;" and (i == 0 or line[i - 1] in " \t"):
            return line[:i].rstrip()
    return line


def tokens(line: str) -> list:
    """SPICE tokens: quoted ('...', "...") and bracketed ({...}, (...)) parts kept whole,
    'k = v' joined to 'k=v'.  ParseError on an unbalanced quote or bracket."""
    out, cur, quote, depth = [], "", None, []
    pairs = {"(": ")", "{": "}"}
    for ch in line:
        if quote:
            cur += ch
            quote = None if ch == quote else quote
        elif ch in "'\"":
            cur += ch
            quote = ch
        elif ch in pairs:
            cur += ch
            depth.append(pairs[ch])
        elif ch in ")}":
            if not depth or depth.pop() != ch:
                raise ParseError(f"unbalanced '{ch}'")
            cur += ch
        elif ch in " \t" and not depth:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if quote:
        raise ParseError(f"unbalanced quote {quote}")
    if depth:
        raise ParseError(f"unclosed bracket (expected '{depth[-1]}')")
    if cur:
        out.append(cur)
    joined = []
    for t in out:   # 'k = v', 'k= v', 'k =v' -> 'k=v'
        if joined and (t.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += t
        else:
            joined.append(t)
    return joined


def logical_lines(text: str):
    """(first line number, text) of every logical line: '+' continuations joined, comments
    and blank lines dropped.  ParseError on a continuation with nothing to continue."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        if "\x00" in raw or any(ord(c) < 32 and c != "\t" for c in raw):
            out.append((no, raw, "control character in line"))
            continue
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out or out[-1][2]:
                out.append((no, raw, "continuation line '+' with no line before it"))
                continue
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:], None)
            continue
        out.append((no, s, None))
    return out


def _split(line):
    """(positional tokens, {param: value}) of an element line; ParseError when malformed."""
    toks = tokens(_strip_comment(line))
    pos, par = [], {}
    for t in toks:
        if "=" in t:
            if not _PARAM.match(t):
                raise ParseError(f"malformed parameter '{t}'")
            k, v = t.split("=", 1)
            par[k.lower()] = v
        elif par:
            raise ParseError(f"node or cell '{t}' after the parameters")
        else:
            pos.append(t)
    return pos, par


def subckts_of(text: str) -> dict:
    """{name: [pins]} of the .subckt lines in text (no checking: see check)."""
    out = {}
    for _, line, bad in logical_lines(text):
        if not bad and line.lower().startswith(".subckt"):
            try:
                pos, _ = _split(line)
            except ParseError:
                continue
            if len(pos) >= 2:
                out[pos[1].lower()] = pos[2:]
    return out


def check(path, view: str, known: dict = None, parasitic=None, kit: Kit = None) -> Report:
    """Report of netlist `path` read as `view` ('schematic' or 'extracted').

    known: {subcircuit: [pins]} of ours defined in other netlists (another block's).
    parasitic: in an extracted view, the subcircuits that may hold Magic's wiring R/C (None:
    every subcircuit of the file, a block's own extraction)."""
    path = Path(path)
    shown = str(path.relative_to(REPO)) if path.is_absolute() and path.is_relative_to(REPO) \
        else str(path)
    if not path.is_file():
        return Report(shown, view, [Refusal(shown, 0, "", "netlist missing")])
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        return Report(shown, view, [Refusal(shown, 0, "", f"netlist unreadable: {e}")])
    return check_text(text, view, shown, known, parasitic, kit)


def check_text(text: str, view: str, shown="<text>", known=None, parasitic=None,
               kit: Kit = None) -> Report:
    if view not in VIEWS:
        raise ValueError(f"view must be one of {VIEWS}, not {view!r}")
    kit = kit or kit_devices()
    rep = Report(shown, view, counts={"kit": 0, "ours": 0, "parasitic": 0})
    lines = logical_lines(text)
    own = subckts_of(text)
    rep.subckts = own
    cells = {**{k.lower(): v for k, v in (known or {}).items()}, **own}
    para = None if parasitic is None else {p.lower() for p in parasitic}

    def refuse(no, line, why):
        rep.refused.append(Refusal(shown, no, line, why))

    cur, cur_no, cur_line, ended, defined = None, 0, "", False, set()
    for no, line, bad in lines:
        if bad:
            refuse(no, line, f"unparsable: {bad}")
            continue
        if ended:
            refuse(no, line, "after .end (a simulator ignores it)")
            continue
        low = line.lower()
        try:
            pos, par = _split(line)
        except ParseError as e:
            refuse(no, line, f"unparsable: {e}")
            continue
        if low.startswith("."):
            card = pos[0].lower()
            if card == ".subckt":
                if cur is not None:
                    refuse(no, line, f"unparsable: .subckt inside .subckt {cur} (line {cur_no})")
                if len(pos) < 2 or not _NAME.match(pos[1]):
                    refuse(no, line, "unparsable: .subckt without a name")
                    cur = "?"
                else:
                    name = pos[1].lower()
                    if name in defined:
                        refuse(no, line, f"subcircuit {pos[1]} defined twice")
                    if name in kit.subckts or name in kit.models:
                        refuse(no, line, f"subcircuit {pos[1]} redefines a kit device")
                    defined.add(name)
                    cur = name
                cur_no, cur_line = no, line
            elif card == ".ends":
                if cur is None:
                    refuse(no, line, "unparsable: .ends with no .subckt open")
                elif len(pos) > 1 and pos[1].lower() != cur:
                    refuse(no, line, f"unparsable: .ends {pos[1]} closes .subckt {cur}")
                cur = None
            elif card == ".end":
                ended = True
            else:
                refuse(no, line, f"control card {pos[0]}: a block netlist holds subcircuits "
                                 "only (models, includes, parameters and options belong to "
                                 "the bench)")
            continue
        if not _NAME.match(pos[0]):
            refuse(no, line, "unparsable: not an element name, a dot card or a comment")
            continue
        if cur is None:
            refuse(no, line, "element outside any .subckt (a block netlist defines "
                             "subcircuits only)")
            continue
        why = _element(pos, par, view, cur, kit, cells, para, rep.counts)
        if why:
            refuse(no, line, why)
    if cur is not None:
        refuse(cur_no, cur_line, "unparsable: .subckt without .ends (truncated?)")
    if not defined and not rep.refused:
        refuse(0, "", "unparsable: no .subckt defined (empty or not a block netlist)")
    return rep


def _element(pos, par, view, cur, kit, cells, para, counts):
    """None when the element may stand in `view`, else why not; counts what it is."""
    letter = pos[0][0].lower()
    kind = KINDS.get(letter, f"element '{pos[0][0]}'")
    if letter == "x":
        if len(pos) < 2:
            return "unparsable: subcircuit instance without a cell"
        cell, nodes = pos[-1].lower(), len(pos) - 2
        if cell in kit.subckts:
            pins = kit.subckts[cell]
            counts["kit"] += 1
        elif cell in cells:
            pins = len(cells[cell])
            counts["ours"] += 1
        elif cell.startswith(KIT_PREFIX):
            return f"instance of '{pos[-1]}': no such device in the kit's model library"
        else:
            return (f"instance of unknown subcircuit '{pos[-1]}' (neither a kit device nor a "
                    "subcircuit of ours)")
        if nodes != pins:
            return f"{nodes} nodes for '{pos[-1]}', which has {pins} pins"
        return None
    if letter in "rcd" and len(pos) >= 4 and pos[3].lower() in kit.models:
        if kit.models[pos[3].lower()] != letter:
            return f"{kind} with kit model {pos[3]}, which is not a {kind} model"
        if len(pos) != 4:
            return f"{kind} with kit model {pos[3]}: expected two nodes and the model"
        counts["kit"] += 1
        return None
    if letter in "rc":
        numeric = len(pos) == 4 and not par and _NUMBER.fullmatch(pos[3])
        if view == "extracted" and (para is None or cur in para):
            if numeric:
                counts["parasitic"] += 1
                return None
            return (f"{kind} that is not Magic's wiring parasitic (two nodes and a number) "
                    "and has no kit model")
        if view == "extracted":
            return (f"ideal {kind} in subcircuit {cur}, which this view keeps schematic "
                    "(wiring R/C only inside an extracted block)")
        return (f"ideal {kind} (no kit model): not allowed in a schematic view (the layout "
                "holds no such device)")
    return (f"{kind} ({pos[0][0].upper()} element), not a kit device: an ideal element is not "
            "allowed in a block netlist (stimuli live in the benches)")


# ---------------------------------------------------------------- every netlist of the build
def targets(build: Path = None, blocks=None, laid_out=None):
    """[(path, view, required, parasitic)] of every block netlist the flow signs off."""
    from . import xschem
    build = Path(build or BUILD)
    blocks = list(blocks if blocks is not None else xschem.present())
    laid_out = set(laid_out if laid_out is not None else
                   (p.parent.name for p in (REPO / "blocks").glob("*/layout.tcl")))
    out, seen = [], set()
    for folder in ("netlist", "netlist_lvs"):
        for b in blocks:
            p = build / folder / f"{b}.spice"
            out.append((p, "schematic", True, None))
            seen.add(p)
        out += [(p, "schematic", False, None) for p in sorted((build / folder).glob("*.spice"))
                if p not in seen]
    # build/pex: each block's own extraction and each bench DUT's composed view: wiring R/C
    # only in a laid-out block's subcircuit.  build/lvs, build/tile/lvs: LVS extractions
    out += [(p, "extracted", False, laid_out) for p in sorted((build / "pex").glob("*.spice"))]
    for folder in ("lvs", "tile/lvs"):
        out += [(p, "extracted", False, None) for p in sorted((build / folder).glob("*_lay.spice"))]
    return out


def run(build: Path = None, blocks=None, laid_out=None):
    """([Report], [verdict lines]) of every target; a netlist it must read and cannot is a
    refusal, as is every refused element."""
    todo = targets(build, blocks, laid_out)
    known = {}
    for p, view, _, _ in todo:   # our subcircuits: whatever block netlist defines them
        if view == "schematic" and p.is_file():
            try:
                known.update(subckts_of(p.read_text()))
            except (OSError, UnicodeDecodeError):
                pass   # refused as unreadable below
    reports = [check(p, view, known, para) for p, view, _, para in todo]
    lines = [r.line() for r in reports]
    if not any(v == "extracted" for _, v, _, _ in todo):
        lines.append(f"elements: no extracted view in {Path(build or BUILD)} (pex, lvs): none "
                     "checked")
    bad = sum(not r.ok for r in reports)
    lines.append(f"elements: {len(reports) - bad}/{len(reports)} netlists pass"
                 + (f"; {bad} FAIL" if bad else ""))
    return reports, lines
