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
            kind = "n" if "nfet" in cell else "p"
            d, g, s, b = (net(x) for x in pos[:4])
            yield Fet(prefix + tok[0], d, g, s, b, kind, float(par["w"]), float(par["l"]), m * mult)
        else:
            child = subs.get(cell)
            if child is None:
                raise KeyError(f"{top}: instance {tok[0]} of unknown subcircuit '{cell}'")
            mapping = {p: net(n) for p, n in zip(child["pins"], pos[:-1])}
            yield from flatten(cell, subs, prefix + tok[0] + ".", mapping, m * mult)
