"""CACE 2.13 datasheets of the detector and the slice, generated from spec/spec.csv.

    make cace-datasheets           write cace/detector.yaml and cace/slice.yaml
    make cace-datasheets --check   exit 1 if a committed file differs from what this writes

Every limit comes from a spec.csv row (limit_min/limit_max, unit, parameter text), pins from the
block's symbol (blocks/<block>/<block>.sym, symbol order) with the direction it declares and the
description of the block README's pin table, so the datasheet and the spec never disagree.
What this module adds is how CACE runs each figure: the xschem template (cace/templates/), the
columns the template writes, and the small set of points CACE runs at (POINTS).  The runner
(nudrel/sim/runner.py, decks blocks/*/tb_*.spice) stays the sign-off path; nudrel/verify/cace_compare.py holds
CACE's figures against the runner's at the same points (make cace, tests/test_cace.py).
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field

import yaml

from ..core import spec
from ..core.tools import REPO

CACE_DIR = REPO / "cace"
CACE_FORMAT = 5.2
# ngspice's start-up file for every CACE simulation: the runner's own (nudrel/core/ngspice.py;
# tests/test_cace.py holds them equal), not the kit's spinit, which lacks num_threads=1 (every
# process would spread over all cores) - the trip moves tens of mV without ngbehavior=hsa
SPICEINIT = "cace/spiceinit"  # the datasheet format CACE 2.13 reads (cace.common.cace_read)

# the project's PVT space (nudrel/sim/runner.py CORNERS, TEMPS, VCCS; tests/test_cace.py holds
# these equal to the runner's): the default conditions of every datasheet
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [0.0, 27.0, 70.0]
VCCS = [3.0, 3.3, 3.6]

# the points CACE runs at (make cace): a handful, each corner with its die's trim code
# (nudrel/trim.py), so that CACE and the runner can be held against each other in minutes.
# ss/ff x 0/70 C are the trip's extremes; ss/70 C is where the speed and saving rules are tightest
POINTS = {
    "trip": {"corner": ["ss", "ff"], "temperature": [0.0, 70.0]},
    "current": {"corner": ["ss", "ff"], "temperature": [70.0], "vcc": [3.6]},
    "write_time": {"corner": ["ss"], "temperature": [70.0], "vcc": [3.0, 3.6]},
    "energy": {"corner": ["ss"], "temperature": [70.0], "vcc": [3.6]},
}


@dataclass
class Figure:
    """One CACE parameter: a template, the columns it writes, the spec rows it is held to."""
    name: str
    template: str
    variables: list          # the columns of the template's .data line (runner figure names)
    rows: list               # spec.csv row ids held on this parameter (a variable or a script's)
    points: str              # key of POINTS
    bench: str               # the runner's bench with the same stimulus and measurement
    display: str = ""
    description: str = ""
    script: str = ""                      # cace/scripts/<script>: figures computed per run
    script_variables: list = field(default_factory=list)
    shown: dict = field(default_factory=dict)  # variable -> unit: shown, not held (value any)


BLOCKS = {
    "detector": {
        "description": "VCON-strobed supply detector, temperature-flat and trimmed per die "
                       "(blocks/detector/README.md)",
        "figures": [
            Figure("trip_v", "tb_trip_cace.sch", ["trip_v"],
                   ["trip_v"], "trip", "trip_strobed",
                   description="one strobe of the contract (vcon low 20 ns, decision read 2 ns after it "
                               "rises), bisection of vcc over 2.9-4.3 V in 12 steps; the die's trim "
                               "code on trim0..5"),
            Figure("det_current", "tb_current_cace.sch", ["det_idle_i", "det_sense_i"],
                   ["det_idle_i", "det_sense_i"], "current", "detector_current",
                   display="Detector supply current",
                   description="idle: vcon high after a 20 ns strobe, latch holding its decision, "
                               "averaged over 1.5-2 us; sensing: op with vcon = 0"),
        ],
        "physical": True,
    },
    "slice": {
        "description": "SRAM write-path slice: 2 columns x 128 rows, split write driver and "
                       "its supply detector (blocks/slice/README.md)",
        "figures": [
            Figure("write_time", "tb_write_time_cace.sch", ["write_time", "drive_full"],
                   ["write_time"], "write_time", "write_decided",
                   description="one strobe, latched decision, then the worst-pattern write: "
                               "WE 50 % -> q = qb of the accessed cell",
                   shown={"drive_full": ""}),
            Figure("energy_per_write", "tb_energy_cace.sch",
                   ["t_slice_full", "e_slice_full", "t_slice_half", "e_slice_half"],
                   ["energy_saving"], "energy", "energy_slice",
                   display="Energy per write, full and half drive",
                   description="drive forced through the strobe (3.0 V full, 4.2 V half), vcc "
                               "ramped to the supply, 1.5 ns write, E over 10 ns from vcc",
                   script="energy_saving.py", script_variables=["energy_saving"],
                   shown={"e_slice_full": "pJ", "e_slice_half": "pJ", "t_slice_full": "ns",
                          "t_slice_half": "ns"}),
        ],
        "physical": True,
    },
}

# the kit's KLayout deck checks nothing unless switched on (FLOW-NOTES; nudrel/physical/layout.py
# drc_klayout passes the same switches); CACE passes input, report and thr itself
KLAYOUT_DRC_ARGS = ["-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
                    "-rd", "seal=0"]
PHYSICAL = ["magic_drc", "klayout_drc", "netgen_lvs"]  # the datasheets' physical parameters

# spec units CACE reads differently: the runner stores a saving as a percentage, CACE's '%'
# is a prefix of 1e-2, so the script's energy_saving is a fraction and the limit stays in %
UNIT = {"count": "", "ratio": ""}


def pins(block: str) -> dict:
    """Pins in symbol order with direction, type and the README's description."""
    sym = (REPO / "blocks" / block / f"{block}.sym").read_text()
    found = re.findall(r"^B 5 [^{]*\{name=(\w+) dir=(\w+)\}", sym, re.M)
    if not found:
        raise ValueError(f"blocks/{block}/{block}.sym: no pins")
    described = readme_pins(block)
    out = {}
    for name, direction in found:
        rec = {"description": described.get(name, f"see blocks/{block}/README.md"),
               "direction": {"in": "input", "out": "output"}.get(direction, direction)}
        rec["type"] = {"vcc": "power", "vss": "ground"}.get(name, "signal")
        if name == "vcc":
            rec["Vmin"], rec["Vmax"] = min(VCCS), max(VCCS)
        out[name] = rec
    return out


def readme_pins(block: str) -> dict:
    """{pin: function} from the README's '| pin | dir | function |' table (a 'trim0..trim5'
    cell names the range)."""
    text = (REPO / "blocks" / block / "README.md").read_text()
    m = re.search(r"^\|\s*pin\s*\|.*?\n((?:\|.*\n)+)", text, re.M)
    out = {}
    for line in (m.group(1).splitlines() if m else []):
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) < 3 or set(cells[0]) <= set("-: "):
            continue
        r = re.fullmatch(r"([a-z]+)(\d+)\.\.\1(\d+)", cells[0])
        names = ([f"{r.group(1)}{i}" for i in range(int(r.group(2)), int(r.group(3)) + 1)]
                 if r else [cells[0]])
        for n in names:
            out[n] = cells[2].replace("`", "")
    return out


def _num(x):
    return int(x) if float(x).is_integer() else float(x)


def _limit(value):
    return {"value": "any"} if math.isnan(value) else {"value": _num(value)}


def _spec_entry(row: spec.Row) -> dict:
    entry = {"display": row.parameter, "description": row.conditions,
             "unit": UNIT.get(row.unit, row.unit)}
    if not math.isnan(row.limit_min):
        entry["minimum"] = _limit(row.limit_min)
    entry["typical"] = {"value": "any"}
    if not math.isnan(row.limit_max):
        entry["maximum"] = _limit(row.limit_max)
    return entry


def _conditions(points: dict) -> dict:
    out = {}
    for cond, values in points.items():
        out[cond] = {"enumerate": [v if isinstance(v, str) else _num(v) for v in values]}
    return out


def datasheet(block: str, rows=None) -> dict:
    rows = {r.id: r for r in (rows or spec.read())}
    b = BLOCKS[block]
    params = {}
    for f in b["figures"]:
        missing = [i for i in f.rows if i not in rows]
        if missing:
            raise spec.SpecError(f"cace {block}/{f.name}: spec rows {missing} not in spec.csv")
        sp = {i: _spec_entry(rows[i]) for i in f.rows}
        for var, unit in f.shown.items():
            sp[var] = {"display": var, "unit": unit, "typical": {"value": "any"}}
        tool = {"template": f.template, "format": "ascii", "suffix": ".data",
                "variables": list(f.variables), "spiceinit_path": SPICEINIT}
        if f.script:
            tool["script"] = f.script
            tool["script_variables"] = list(f.script_variables)
        p = {"display": f.display or rows[f.rows[0]].parameter,
             "description": f.description,
             "spec": sp,
             "tool": {"ngspice": tool},
             "conditions": _conditions(POINTS[f.points])}
        params[f.name] = p
    if b["physical"]:
        params["magic_drc"] = {"display": "Magic DRC", "description": "drc(full) on the GDS "
                               "read back, unflattened as make drc reads it (make gds: build/gds); "
                               "runs with cace -s layout",
                               "spec": {"drc_errors": {"maximum": {"value": 0}}},
                               "tool": "magic_drc"}
        params["klayout_drc"] = {"display": "KLayout DRC", "description": "the kit's "
                                 "sky130A_mr.drc with its checks switched on (as make drc); runs "
                                 "with cace -s layout",
                                 "spec": {"drc_errors": {"maximum": {"value": 0}}},
                                 "tool": {"klayout_drc": {"args": KLAYOUT_DRC_ARGS + [
                                     "-rd", f"top_cell={block}"]}}}
        params["netgen_lvs"] = {"display": "Netgen LVS", "description": "CACE's own extraction "
                                "of the GDS against the schematic netlist; runs with cace -s layout",
                                "spec": {"lvs_errors": {"maximum": {"value": 0}}},
                                "tool": "netgen_lvs"}
    return {
        "name": block,
        "description": b["description"],
        "commit": "",
        "PDK": "sky130A",
        "cace_format": CACE_FORMAT,
        "authorship": {"designer": "Nudrel", "company": "", "creation_date": "",
                       "license": "see the repository"},
        "paths": {"root": "..", "schematic": f"blocks/{block}", "layout": "build/gds",
                  "netlist": "build/cace/netlist", "templates": "cace/templates",
                  "scripts": "cace/scripts", "runs": f"build/cace/runs/{block}"},
        "pins": pins(block),
        "default_conditions": {
            "vcc": {"display": "Supply", "unit": "V", "minimum": min(VCCS),
                    "typical": 3.3, "maximum": max(VCCS)},
            "corner": {"display": "Process corner", "enumerate": list(CORNERS)},
            "temperature": {"display": "Temperature", "unit": "°C", "minimum": _num(min(TEMPS)),
                            "typical": 27, "maximum": _num(max(TEMPS))},
        },
        "parameters": params,
    }


def text(block: str, rows=None) -> str:
    head = (f"# GENERATED by nudrel/verify/cace_datasheet.py from spec/spec.csv and blocks/{block}/{block}.sym:"
            " do not edit.\n"
            "# Regenerate: make cace-datasheets (tests/test_cace.py diffs this file against"
            " it).\n# Run: make cace (CACE 2.13 at the points below; build/cace/).\n")
    return head + yaml.safe_dump(datasheet(block, rows), sort_keys=False, allow_unicode=True,
                                 width=100)


def path(block: str):
    return CACE_DIR / f"{block}.yaml"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="make cace-datasheets", description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if a committed file is stale")
    a = ap.parse_args(argv)
    stale = []
    for block in BLOCKS:
        want = text(block)
        p = path(block)
        if a.check:
            if not p.is_file() or p.read_text() != want:
                stale.append(str(p.relative_to(REPO)))
        else:
            p.write_text(want)
            print(f"cace_gen: {p.relative_to(REPO)}")
    if stale:
        print(f"cace_gen: stale (run make cace-datasheets): {', '.join(stale)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
