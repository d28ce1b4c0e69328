"""Schematic node names in a bench -> node names of a flat layout extraction.

A laid-out composite (the slice) is extracted flat from its GDS, so a cell node that a bench
reaches as v(xs.xcol.xcell0.q) is called xs.pair_on_0/row_on_0/bitcell_0.q in the pex view,
and the schematic's one m=127 instance of the unaccessed rows is 127 cells there.
blocks/<block>/layout_nodes.map states the correspondence (schematic path, fnmatch pattern,
count); rewrite() applies it to a rendered deck:

  * .ic lines: every v(inst.path)=value becomes one entry per matched layout node;
  * elsewhere (meas, let): a path that maps to exactly one node is renamed; inside 'let'
    expressions the name is written as a quoted vector ("inst.a/b.q"), because ngspice reads
    '/' there as division;
  * 'meas ... <name> min|max v(path)' on a multi-cell node becomes one meas per cell and
    'let <name>' = the min (max) of them: the extreme over the cells, what the schematic's
    single m=N instance stands for.  Any other use of a multi-cell node is refused.

Any pattern that matches another count than stated, or a deck that names a schematic node
below the DUT that the map does not know, raises NodeMapError: never silently unset.
"""
import fnmatch
import re
from pathlib import Path


class NodeMapError(RuntimeError):
    pass


def read_map(path: Path):
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 3 or not parts[2].isdigit():
            raise NodeMapError(f"{path}:{n}: want 'schematic_path layout_pattern count', got {line!r}")
        rows.append((parts[0].lower(), parts[1], int(parts[2])))
    if not rows:
        raise NodeMapError(f"{path}: empty node map")
    return rows


def node_names(netlist_text: str):
    """Every node name of the (flat) extracted subckt: device terminals and C ends."""
    names = set()
    for line in netlist_text.splitlines():
        if not line or line[0] in "*.+":
            continue
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "X":
            names.update(t for t in tok[1:5] if "=" not in t)
        elif kind in "CRV":
            names.update(tok[1:3])
    return names


def resolve(map_rows, nodes, where=""):
    """{schematic_path: [layout nodes]} with every count checked."""
    out = {}
    for sch, pat, count in map_rows:
        hit = sorted(n for n in nodes if fnmatch.fnmatchcase(n, pat))
        if len(hit) != count:
            raise NodeMapError(f"{where}: pattern {pat} (for {sch}) matches {len(hit)} nodes, "
                               f"the map says {count}")
        out[sch] = hit
    return out


_V = re.compile(r"v\(\s*([A-Za-z_][\w]*)\.([\w./]+)\s*\)", re.I)
# meas <analysis> <name> min|max v(<inst>.<path>) ...: the one form a multi-cell node may take
# outside .ic (the extreme over the cells: e.g. the lowest '1' node of the 127 unaccessed rows)
_MEAS_EXT = re.compile(r"^(\s*)meas\s+(\w+)\s+(\w+)\s+(min|max)\s+"
                       r"v\(\s*([A-Za-z_][\w]*)\.([\w./]+)\s*\)(.*)$", re.I)


def rewrite(deck: str, inst_nodes: dict, where=""):
    """Rewrite v(<inst>.<schematic path>) in deck. inst_nodes: {inst: {sch_path: [nodes]}}."""
    lines, out = deck.splitlines(), []
    # join .ic continuation lines so an entry is never split
    joined = []
    for l in lines:
        if l.startswith("+") and joined and joined[-1].lower().startswith(".ic"):
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)

    def lookup(inst, path):
        table = inst_nodes.get(inst.lower())
        if table is None:
            return None
        if path.lower() not in table:
            raise NodeMapError(f"{where}: v({inst}.{path}) names a schematic node that the "
                               f"layout node map does not list")
        return table[path.lower()]

    for l in joined:
        ext = _MEAS_EXT.match(l)
        if ext:
            lead, ana, name, kind, inst, path, rest = ext.groups()
            nodes = lookup(inst, path)
            if nodes is not None and len(nodes) != 1:
                # min/max over a multi-cell node: one meas per cell, then the extreme of them
                for k, n in enumerate(nodes):
                    out.append(f"{lead}meas {ana} {name}__{k} {kind} v({inst}.{n}){rest}")
                out.append(f"{lead}let {name} = {name}__0")
                out += [f"{lead}let {name} = {kind}({name}, {name}__{k})"
                        for k in range(1, len(nodes))]
                continue
        if l.lower().startswith(".ic"):
            ents = re.findall(r"(v\([^)]*\))\s*=\s*(\S+)", l, re.I)
            new = []
            for v, val in ents:
                m = _V.fullmatch(v)
                nodes = lookup(*m.groups()) if m else None
                if nodes is None:
                    new.append(f"{v}={val}")
                else:
                    new += [f"v({m.group(1)}.{n})={val}" for n in nodes]
            out.append(".ic " + new[0])
            out += ["+ " + e for e in new[1:]]
            continue
        is_let = l.strip().lower().startswith("let ")

        def sub(m):
            nodes = lookup(m.group(1), m.group(2))
            if nodes is None:
                return m.group(0)
            if len(nodes) != 1:
                raise NodeMapError(f"{where}: {m.group(0)} maps to {len(nodes)} layout nodes; "
                                   f"only .ic and meas min|max may name a multi-cell node")
            name = f"{m.group(1)}.{nodes[0]}"
            return f'"{name}"' if is_let else f"v({name})"
        out.append(_V.sub(sub, l))
    return "\n".join(out) + "\n"
