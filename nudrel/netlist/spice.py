"""A small reader of our own xschem netlists: subcircuits flattened to kit devices.

Enough for the model's parameters: every MOSFET instance with its nets, W, L and
multiplicity (m of every level of hierarchy multiplied in).
"""
import re
from dataclasses import dataclass
from pathlib import Path


@dataclass
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    kind: str      # 'n' or 'p'
    w: float
    l: float
    m: float


def _lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def _params(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def read_subckts(paths):
    subs = {}
    for p in paths:
        cur = None
        for line in _lines(Path(p).read_text()):
            low = line.lower()
            if low.startswith(".subckt"):
                tok = line.split()
                cur = subs[tok[1]] = {"pins": [t for t in tok[2:] if "=" not in t], "body": []}
            elif low.startswith(".ends"):
                cur = None
            elif cur is not None:
                cur["body"].append(line)
    return subs


def flatten(top, subs, prefix="", nets=None, mult=1.0):
    """Yield Fet for every kit MOSFET under subckt `top`, nets named from the top."""
    if top not in subs:
        raise KeyError(f"subcircuit '{top}' not found in the netlists read")
    sub = subs[top]
    nets = nets or {p: p for p in sub["pins"]}

    def net(n):
        return nets.get(n, prefix + n)

    for line in sub["body"]:
        # quoted expressions (xschem's simulation ad/as/pd/ps) may hold spaces: blank them
        tok = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'", "0", line)).split()
        if not tok[0].lower().startswith("x"):
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        par = _params(tok[1:])
        m = float(par.get("m", 1)) * float(par.get("mult", 1))
        cell = pos[-1]
        if "sky130_fd_pr__" in cell:
            if "fet" not in cell:   # a kit resistor (the detector's pull-down): no MOSFET
                continue
            kind = "n" if "nfet" in cell else "p"
            d, g, s, b = (net(x) for x in pos[:4])
            yield Fet(prefix + tok[0], d, g, s, b, kind, float(par["w"]), float(par["l"]), m * mult)
        else:
            child = subs.get(cell)
            if child is None:
                raise KeyError(f"{top}: instance {tok[0]} of unknown subcircuit '{cell}'")
            mapping = {p: net(n) for p, n in zip(child["pins"], pos[:-1])}
            yield from flatten(cell, subs, prefix + tok[0] + ".", mapping, m * mult)


def _primitives(top, subs, prefix="", nets=None, mult=1.0):
    """Yield (tokens, net, mult) for every element line under `top` that is not a subcircuit
    of ours (kit devices included), through the hierarchy: net(name) names a node from the
    top (node 0 is global), mult is every level's m multiplied in.  An instance of a cell not
    in `subs` is skipped."""
    if top not in subs:
        raise KeyError(f"subcircuit '{top}' not found in the netlists read")
    sub = subs[top]
    nets = nets or {p: p for p in sub["pins"]}

    def net(n):
        return n if n == "0" else nets.get(n, prefix + n)

    for line in sub["body"]:
        # quoted expressions (xschem's simulation ad/as/pd/ps) may hold spaces: blank them
        tok = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'", "0", line)).split()
        if tok[0][0].lower() == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            cell = pos[-1]
            if "sky130_fd_pr__" not in cell:
                if cell in subs:
                    par = _params(tok[1:])
                    m = float(par.get("m", 1)) * float(par.get("mult", 1))
                    mapping = {p: net(n) for p, n in zip(subs[cell]["pins"], pos[:-1])}
                    yield from _primitives(cell, subs, prefix + tok[0] + ".", mapping, m * mult)
                continue
        yield tok, net, mult


def wire_nets(top, subs):
    """{net: representative net} joining the nets that an extraction's wiring resistors (R
    elements; a kit resistor is an X instance and stays a device) connect, so that an R+C
    view's subnodes of one net (dl, dl.n3, dl.t0) read as that net."""
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for tok, net, _ in _primitives(top, subs):
        if tok[0][0].lower() == "r" and len(tok) >= 4:
            for n in (net(tok[1]), net(tok[2])):
                parent.setdefault(n, n)
            a, b = find(net(tok[1])), find(net(tok[2]))
            if a != b:   # the shorter name (the net, not a subnode) represents the group
                a, b = sorted((a, b), key=lambda n: (len(n), n))
                parent[b] = a
    return {n: find(n) for n in list(parent)}


# SPICE scale suffixes (case-insensitive; 'meg' before 'm', which is milli); any letters
# after the suffix are a unit and ignored (10pF, 2megohm, 5uA); letters that start with no
# suffix are a unit alone (3F, 2V)
_SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("a", 1e-18), ("f", 1e-15), ("p", 1e-12),
          ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


def value(tok: str) -> float:
    """A SPICE number: 2meg = 2e6, 1k = 1e3, 10pF = 1e-11, 1e-15 = 1e-15, 3 = 3.0."""
    m = _NUMBER.fullmatch(tok.strip())
    if not m:
        raise ValueError(f"'{tok}' is not a SPICE number")
    letters = m.group(2).lower()
    for suffix, scale in _SCALE:
        if letters.startswith(suffix):
            return float(m.group(1)) * scale
    return float(m.group(1))


def _value(tok):
    try:
        return value(tok)
    except ValueError:
        raise ValueError(f"capacitor value '{tok}' not understood")


def wire_caps(top, subs, join=None):
    """{net: farads} of the explicit capacitors under `top` (an extraction's wiring C),
    nets named from the top; a capacitor between two nets counts on each of them (the
    charge a net swinging alone against still neighbours draws).  join: {net: net} that
    names an R+C view's subnodes by their net (wire_nets), so their capacitors add up on it."""
    out = {}
    for tok, net, mult in _primitives(top, subs):
        if tok[0][0].lower() == "c" and len(tok) >= 4:
            c = _value(tok[3]) * mult
            for n in {(join or {}).get(x, x) for x in (net(tok[1]), net(tok[2]))}:
                out[n] = out.get(n, 0.0) + c
    return out
