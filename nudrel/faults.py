"""Planted faults that the project's checks must each catch (`make faults`).

Every fault is applied to a scratch copy under build/faults/<name>/ (a copy of a layout
script, of a DUT netlist or of a parameter file; the sources are never touched), the flow
is run with its paths pointing at the copies, and the check that should catch the fault
must fail.  One line per fault:

    fault <name>: CAUGHT by <check>[ + <check>] (<evidence>)
    fault <name>: MISSED (<check> passed: <evidence>)
    fault <name>: ERROR <what went wrong>

and `python -m nudrel.cli faults` exits 1 when any fault is missed or errors.

The checks are the project's own: physical.drc / physical.lvs (verdicts read from the
tools' reports), the spec table through derived.compute + check.evaluate on a results
folder built in the scratch folder (runner.run_bench with netlists= / workdir= / folder=),
params.load (StaleParams) and compare.compute (model_err rows).

Faults (the PVT points are where each fault shows, to keep the run short):
  a_detector_diode_short  li1 strap from D1's drain (n2) to its source (node a) in a copy of
                          blocks/detector/layout.tcl: extracted detector at 3.0 V, tt/27 and
                          ss/70, decides half drive (mc_half_at_3v0) and trips below the
                          sweep (trip_v); LVS fails too.  Both required.
  b_halfB_enable_open     half B's clocked-inverter enables (enbb, enb at its output pfet /
                          nfet gates) disconnected and tied off (vcc / vss) in copies of the
                          column and slice netlists: half B never drives.
  c_halfA_doubled         half A (output stack and its enable predriver) at twice its width in
                          a copy of the column netlist: the half drive is as strong as the full.
  d_stale_params          params derived from a scratch column netlist, then 128 more
                          unaccessed rows on bitline 0: params.load must raise StaleParams.
  d_edited_cd             a params file whose C_D (c_bl, c_bl_char, c_dl) was doubled by
                          hand; its input hashes are untouched (the files it was derived
                          from did not change) so it loads, and model_err must fail.
  e_drc_spacing           the detector's n2 met1 spine stretched to 0.1 um from the vss rail.
  f_lvs_missized          IN1 drawn W = 1.8 instead of 2 in the detector: LVS property error.
  g_lvs_short             o1 met1 stub stretched onto the n2 spine (o1 shorted to n2).
  g_lvs_open              the via joining net x to the I2 inverter gate removed (x opened).
"""
import json
import math
import re
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from . import structure, check, compare, derived, netlist, params, physical, results, runner, spec
from .model import Model
from .tools import BUILD, REPO

FAULTS_DIR = BUILD / "faults"
BLOCKS_DIR = REPO / "blocks"
DECKS = {"write_time": BLOCKS_DIR / "column" / "tb_write_time.spice",
         "energy": BLOCKS_DIR / "column" / "tb_energy.spice",
         "write_decided": BLOCKS_DIR / "slice" / "tb_write_decided.spice",
         "device": BLOCKS_DIR / "devices" / "tb_device.spice"}


class FaultError(RuntimeError):
    """The fault could not be planted (anchor text gone) or its flow broke."""


@dataclass
class Detection:
    check: str
    caught: bool
    evidence: str
    required: bool = True


@dataclass
class Fault:
    name: str
    what: str
    fn: object
    fast: bool = False          # in the pytest subset
    detections: list = field(default_factory=list)


# ---------------------------------------------------------------- helpers
def scratch(name: str, root: Path = None) -> Path:
    d = Path(root or FAULTS_DIR) / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d.resolve()


def edit(text: str, old: str, new: str, count=1, regex=False) -> str:
    """Replace exactly `count` occurrences of old (anchor must exist: fault planted for sure)."""
    if regex:
        n = len(re.findall(old, text, flags=re.M))
        if n != count:
            raise FaultError(f"fault anchor /{old}/ found {n} times, expected {count}")
        return re.sub(old, new, text, flags=re.M)
    n = text.count(old)
    if n != count:
        raise FaultError(f"fault anchor {old!r} found {n} times, expected {count}")
    return text.replace(old, new)


def layout_fault(block: str, d: Path, edits) -> Path:
    """Copy blocks/<block>/layout.tcl into d with edits [(old, new)], build d/gds/<block>.gds."""
    text = (BLOCKS_DIR / block / "layout.tcl").read_text()
    for old, new in edits:
        text = edit(text, old, new)
    lay = d / "layout.tcl"
    lay.write_text(text)
    return physical.gds(block, layout=lay, out=d)


def lvs_check(block: str, out: Path) -> Detection:
    """LVS of the scratch GDS against the schematic; the verdict is physical.lvs's (report)."""
    r = physical.lvs(block, out=out)
    ev = "; ".join(r["problems"]) or r["final"]
    prop = _property_lines(r["report"])
    if prop:
        ev += "; " + prop
    return Detection("LVS", not r["pass"], ev)


def _property_lines(report: Path) -> str:
    """The first property mismatch netgen lists (instance, property, both values)."""
    if not Path(report).is_file():
        return ""
    lines = Path(report).read_text().splitlines()
    for i, l in enumerate(lines):
        if "with property errors" in l:
            chunk = " ".join(x.strip() for x in lines[i + 1:i + 3] if x.strip())
            return "netgen: " + re.sub(r"\s+", " ", chunk)[:200]
    return ""


def spec_check(folder: Path, view: str, ids=None):
    """Derived figures + every spec row over the results in folder: [failing rows], evals."""
    df = results.read_all(folder)
    der = derived.compute(df, view)
    full = pd.concat([df, der], ignore_index=True) if len(der) else df
    evals = check.evaluate(spec.read(), full, view)
    evals = [e for e in evals if e["n"] > 0 and (ids is None or e["id"] in ids)]
    return [e for e in evals if e["verdict"] == "FAIL"], evals


def _row(e):
    return (f"{e['id']}={check._fmt(e['worst'])} {e['unit']} at {e['where']}, "
            f"limit {e['limit']}")


def spec_detection(folder, view, ids=None, label="spec") -> Detection:
    fails, evals = spec_check(folder, view, ids)
    if fails:
        return Detection(f"{label} " + ", ".join(e["id"] for e in fails), True,
                         "; ".join(_row(e) for e in fails)
                         + "".join(f"; {e['id']} still passes ({check._fmt(e['worst'])} "
                                   f"{e['unit']})" for e in evals if e["verdict"] == "PASS"))
    return Detection(label, False, "; ".join(_row(e) + " PASS" for e in evals) or "no rows held")


def run(bench, deck, points, d: Path, view="schematic", netlists=None):
    return runner.run_bench(bench, deck, points, view=view, quiet=True, name=f"{view}_{bench}",
                            folder=d / "results", netlists=netlists, workdir=d / "sim" / bench)


def netlist_fault(src: Path, dst: Path, subckt: str, edits) -> Path:
    """Copy a netlist, applying regex edits [(pattern, repl, count)] inside .subckt `subckt`."""
    text = Path(src).read_text()
    m = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        raise FaultError(f"{src}: no .subckt {subckt}")
    body = m.group(0)
    for pat, repl, count in edits:
        body = edit(body, pat, repl, count, regex=True)
    dst.write_text(text[:m.start()] + body + text[m.end():])
    return dst


def _sim_netlist(block):
    p = runner.netlist_path(block, "schematic")
    if not p.is_file():
        raise FaultError(f"{p} missing (run 'make netlist')")
    return p


# ---------------------------------------------------------------- a: detector diode short
DET_DECK = """* faults: the detector's decision (vcon low, sensing) at the listed supplies and its trip
* figures: half_decisions trip_v
* dut: detector
* half_decisions: 1 when detout < vcc/2 (half drive) at that supply; derived.compute sums it
* into mc_half_at_3v0.  trip_v: rising-supply trip as tb_trip.spice measures it; when detout
* is already low at the sweep start the trip lies below it, and 2.5 V (the start) is written
* as an upper bound instead of letting the measurement fail.
.lib @LIB@ @CORNER@
.temp @TEMP@
@INCLUDES@
Vcc vcc 0 3.0
Vss vss 0 0
Vcon vcon 0 0
Xdut vcc vss vcon detout detector
Cl detout 0 5f
.control
foreach vcc @VCCS@
  alter Vcc dc = $vcc
  op
  let half = v(detout) lt ($vcc/2)
  echo "half_decisions $vcc $&half" >> @OUT@
end
dc Vcc 2.5 4.5 0.002
let dd = v(detout) - v(vcc)/2
let d0 = dd[0]
if d0 < 0
  echo "detout low at the sweep start: trip_v <= 2.5 V"
  let tr = 2.5
else
  meas dc trip when dd=0 fall=1
  let tr = trip
end
echo "trip_v - $&tr" >> @OUT@
.endc
.end
"""
DET_POINTS = [("tt", 27.0, 3.0), ("ss", 70.0, 3.0)]


def detector_spec(d: Path, gds_out: Path) -> Detection:
    """Extract the detector GDS under gds_out, simulate it at 3.0 V, hold the spec rows."""
    pex = physical.pex("detector", "c", out=gds_out)["path"]
    deck = d / "tb_fault_detector.spice"
    deck.write_text(DET_DECK)
    run("fault_detector", deck, DET_POINTS, d, view="pex", netlists={"detector": pex})
    return spec_detection(d / "results", "pex", ids={"trip_v", "mc_half_at_3v0"})


def fault_a(d: Path):
    # node a (between D1 and MP1 in one diffusion strip) gets a contact; li1 joins it to the
    # n2 contact row of D1's drain: D1 shorted drain-to-source, n2 follows vcc while sensing
    layout_fault("detector", d, [("    # o1: IP1 drain\n",
                                  "    # FAULT: li1 strap across D1 (drain n2 -> node a)\n"
                                  "    r mvpdc 1.955 7.73 2.125 7.90\n"
                                  "    r li 1.955 3.44 2.125 7.90\n"
                                  "    # o1: IP1 drain\n")])
    return [detector_spec(d, d), lvs_check("detector", d)]


# ---------------------------------------------------------------- b, c: write driver netlists
B_EDITS = [(r"^(XMB_\w+_pe\s+\S+\s+)enbb\b", r"\1vcc", 2),   # half B pfets: gate tied off
           (r"^(XMB_\w+_ne\s+\S+\s+)enb\b", r"\1vss", 2)]    # half B nfets: gate tied off


def _double_w(m):
    return f"{m.group(1)}{float(m.group(2)) * 2:g}"


# half A sized to the full driver: its 8 output-stack devices (XMA_*) and its enable
# predriver (XMEA1_*, XMEA2_*) at twice their width, half B untouched
C_EDITS = [(r"^(XM(?:A_\w+|EA\d_\w)\s[^\n]*?\bW=)([0-9.]+)", _double_w, 12)]


def driver_fault(d: Path, edits, benches):
    nets = {}
    for top in ("column", "slice"):
        if any(b[0] in (("write_decided",) if top == "slice" else ("write_time", "energy"))
               for b in benches):
            nets[top] = netlist_fault(_sim_netlist(top), d / f"{top}.spice", "write_driver", edits)
    with ThreadPoolExecutor(len(benches)) as pool:
        futs = [pool.submit(run, b, DECKS[b], pts, d, "schematic", nets) for b, pts in benches]
        for f in futs:
            f.result()


def _clean_value(fig, corner, temp, vcc):
    """The same figure in the real results (build/results), for the evidence line."""
    try:
        df = results.read_all(results.RESULTS)
        df = pd.concat([df, derived.compute(df[df.bench != "derived"], "schematic")])
        sel = df[(df.figure == fig) & (df.view == "schematic") & (df.corner == corner)
                 & (df.temp == temp) & ((df.vcc == vcc) | (math.isnan(vcc) and df.vcc.isna()))]
        return float(sel.value.iloc[0]) if len(sel) else None
    except Exception:
        return None


def fault_b(d: Path):
    ss = [("ss", 70.0, 3.0), ("ss", 70.0, 3.6)]
    driver_fault(d, B_EDITS, [("write_time", ss), ("energy", [("tt", 27.0, 3.6), ("ss", 70.0, 3.6)]),
                              ("write_decided", [("ss", 70.0, 3.0)])])
    det = spec_detection(d / "results", "schematic",
                         ids={"write_time", "half_vs_full", "energy_saving"})
    df = results.read_all(d / "results")
    tf = df[(df.figure == "t_write_full") & (df.vcc == 3.0)].value.iloc[0]
    th = df[(df.figure == "t_write_half") & (df.vcc == 3.0)].value.iloc[0]
    c0 = _clean_value("t_write_full", "ss", 70.0, 3.0)
    det.evidence += (f"; full-drive write at 3.0 V ss/70 {tf*1e12:.0f} ps = half drive "
                     f"{th*1e12:.0f} ps" + (f" (clean design {c0*1e12:.0f} ps)" if c0 else ""))
    return [det]


def fault_c(d: Path):
    # fs/0 C is where the clean design's saving is smallest (17.2 %), ss/70 C the spec corner
    pts = [("fs", 0.0, 3.6), ("ss", 70.0, 3.6)]
    driver_fault(d, C_EDITS, [("energy", pts)])
    results.write(structure.frame(d / "column.spice", "schematic", "write_driver"),
                  "schematic_structure", d / "results")
    det = spec_detection(d / "results", "schematic", ids={"energy_saving", "half_ratio"})
    df = results.read_all(d / "results")
    for c, t, v in pts:
        eh = df[(df.figure == "e_write_half") & (df.corner == c) & (df.temp == t)].value.iloc[0]
        c0 = _clean_value("e_write_half", c, t, v)
        s0 = _clean_value("energy_saving", c, t, v)
        det.evidence += (f"; {c}/{t:g}C 3.6 V half-drive energy {eh*1e12:.3f} pJ"
                         + (f" (clean {c0*1e12:.3f} pJ, saving {s0:.1f} %)" if c0 and s0 else ""))
    return [det]


# ---------------------------------------------------------------- d: stale / edited params
D_POINTS = [("tt", 27.0, 3.0), ("tt", 27.0, 3.6), ("ss", 70.0, 3.0), ("ss", 70.0, 3.6)]


def _devices(d: Path) -> Path:
    """Device characterisation at the points the model is evaluated at (scratch run)."""
    pts = [(c, t, v) for c, t in {(c, t) for c, t, _ in D_POINTS} for v in runner.VCCS]
    run("device", DECKS["device"], pts, d, view="schematic")
    return d / "results" / "schematic_device.csv"


def fault_d_stale(d: Path):
    dev = _devices(d)
    net = netlist.netlist("column", lvs=True, outdir=d / "netlist_lvs")
    cbl = d / "none_cbl.csv"   # no C_bl characterisation: the netlist sum alone
    p = params.derive(device_csv=dev, netlist=net, out=d / "params.json", cbl_csv=cbl)
    params.load(p)             # fresh: must load
    # 128 more unaccessed rows on bitline 0 (whatever form the other 127 rows take)
    net.write_text(edit(net.read_text(), r"^(xcell0 bl0 blb0 wl vcc vss bitcell\b[^\n]*)$",
                        r"\1\nxfault_rows bl0 blb0 vss vcc vss bitcell m=128", regex=True))
    try:
        params.load(p)
    except params.StaleParams as e:
        c0 = json.loads(p.read_text())["design"]["c_bl"]
        c1 = json.loads(params.derive(device_csv=dev, netlist=net, out=d / "params_rederived.json",
                                      cbl_csv=cbl).read_text())["design"]["c_bl"]
        return [Detection("params.load StaleParams", True,
                          f"after 128 more rows on bl0 (re-derived c_bl {c0*1e15:.0f} -> "
                          f"{c1*1e15:.0f} fF): " + str(e).split(": ", 1)[-1][:200])]
    return [Detection("params.load StaleParams", False, "the edited netlist loaded as fresh")]


def fault_d_edited(d: Path, factor=2.0):
    dev = _devices(d)
    net = netlist.netlist("column", lvs=True, outdir=d / "netlist_lvs")
    good = params.derive(device_csv=dev, netlist=net, out=d / "params_good.json",
                         cbl_csv=d / "none_cbl.csv")
    data = json.loads(good.read_text())
    dd = data["design"]
    before = Model(data).c_d()
    for k in ("c_bl", "c_dl", "c_bl_char"):
        if k in dd:
            dd[k] *= factor
    for caps in dd["caps"].values():
        for k in ("c_bl", "c_dl"):
            caps[k] *= factor
    bad = d / "params_edited.json"
    bad.write_text(json.dumps(data, indent=1, sort_keys=True))
    # the transistor view at the same points, with the unchanged column
    with ThreadPoolExecutor(2) as pool:
        for f in [pool.submit(run, b, DECKS[b], D_POINTS, d) for b in ("write_time", "energy")]:
            f.result()
    sims = results.read_all(d / "results")
    sims = sims[sims.bench.isin(["write_time", "energy"])]
    out = []
    for tag, path in (("good", good), ("edited", bad)):
        m = Model(params.load(path))   # hashes intact: both load without StaleParams
        cmp = compare.compute(sims, m, "schematic")
        evals = check.evaluate([r for r in spec.read() if r.id.startswith("model_err")], cmp)
        out.append((tag, evals, m.c_d()))
    (_, ev_good, _), (_, ev_bad, after) = out
    fails = [e for e in ev_bad if e["verdict"] == "FAIL"]
    good_txt = ", ".join(f"{e['id']} {check._fmt(e['worst'])} %" for e in ev_good)
    if any(e["verdict"] != "PASS" for e in ev_good):
        raise FaultError(f"the unedited params already fail model_err ({good_txt})")
    ev = (f"C_D {before*1e15:.0f} -> {after*1e15:.0f} fF; "
          + "; ".join(_row(e) for e in (fails or ev_bad)) + f"; unedited params: {good_txt}")
    return [Detection("spec " + ", ".join(e["id"] for e in fails) if fails else "model_err",
                      bool(fails), ev)]


# ---------------------------------------------------------------- e, f, g: layout checks
def fault_e(d: Path):
    layout_fault("detector", d, [("m1v 2.585 0.465 [expr", "m1v 2.585 0.26 [expr")])
    r = physical.drc("detector", out=d)
    decks = [n for n, k in (("KLayout", "klayout"), ("Magic", "magic")) if r[k]]
    rules = "; ".join(f"{k}: {v}" for k, v in list(r["klayout_rules"].items())[:3]
                      + list(r["magic_rules"].items())[:3])
    return [Detection("DRC (" + " + ".join(decks) + ")" if decks else "DRC", not r["pass"],
                      f"klayout={r['klayout']} magic={r['magic']}: {rules}")]


def fault_f(d: Path):
    layout_fault("detector", d, [("set in1 [hisl n 0.4 $n5 2 {", "set in1 [hisl n 0.4 $n5 1.8 {")])
    return [lvs_check("detector", d)]


def fault_g_short(d: Path):
    layout_fault("detector", d, [("mc 0.525 1.5 ; m1h 0.24 0.69 1.5", "mc 0.525 1.5 ; m1h 0.24 2.745 1.5")])
    return [lvs_check("detector", d)]


def fault_g_open(d: Path):
    layout_fault("detector", d, [("; v1 $TX $g2   ;# x -> I2 gate", "   ;# FAULT: via x -> I2 gate removed")])
    return [lvs_check("detector", d)]


def clean_control(d: Path):
    """The unfaulted detector through the same checks: every one must PASS (no false alarm)."""
    physical.gds("detector", out=d)
    dets = [physical.drc("detector", out=d), physical.lvs("detector", out=d)]
    spec_det = detector_spec(d, d)
    return [Detection("DRC", not dets[0]["pass"], dets[0]["verdict"]),
            Detection("LVS", not dets[1]["pass"], dets[1]["verdict"]),
            Detection(spec_det.check, spec_det.caught, spec_det.evidence)]


FAULTS = [
    Fault("a_detector_diode_short", "D1 shorted drain-source in the detector layout", fault_a),
    Fault("b_halfB_enable_open", "half B enables disconnected, tied off", fault_b),
    Fault("c_halfA_doubled", "half A output stack doubled", fault_c),
    Fault("d_stale_params", "column netlist changed after params were derived", fault_d_stale,
          fast=True),
    Fault("d_edited_cd", "C_D doubled by hand in a params file", fault_d_edited, fast=True),
    Fault("e_drc_spacing", "met1 spacing cut in the detector layout", fault_e, fast=True),
    Fault("f_lvs_missized", "IN1 W 2 -> 1.8 in the detector layout", fault_f, fast=True),
    Fault("g_lvs_short", "o1 shorted to n2 in the detector layout", fault_g_short, fast=True),
    Fault("g_lvs_open", "net x opened in the detector layout", fault_g_open, fast=True),
]


def get(name):
    for f in FAULTS:
        if f.name == name or f.name.startswith(name + "_"):
            return f
    raise KeyError(f"no fault '{name}' (have {', '.join(f.name for f in FAULTS)})")


def plant(fault: Fault, root: Path = None):
    """Run one fault; returns (status, line, seconds) with status CAUGHT / MISSED / ERROR."""
    t0 = time.time()
    try:
        dets = fault.fn(scratch(fault.name, root))
    except Exception as e:
        tb = traceback.format_exc(limit=3).strip().splitlines()[-1]
        return "ERROR", f"fault {fault.name}: ERROR {type(e).__name__}: {e} [{tb}]", time.time() - t0
    fault.detections = dets
    req = [x for x in dets if x.required]
    dt = time.time() - t0
    if req and all(x.caught for x in req):
        return ("CAUGHT", f"fault {fault.name}: CAUGHT by {' + '.join(x.check for x in req)} "
                f"({' | '.join(x.evidence for x in req)}) [{dt:.0f} s]", dt)
    missed = [x for x in req if not x.caught]
    return ("MISSED", f"fault {fault.name}: MISSED ({' | '.join(f'{x.check} passed: {x.evidence}' for x in missed)}) "
            f"[{dt:.0f} s]", dt)


def main(names=None, root=None, workers=4, control=True):
    """Plant every fault (or the named ones) in parallel; print one line each; 0 if all caught."""
    chosen = [get(n) for n in names] if names else FAULTS
    t0 = time.time()
    bad, ctrl_ok = 0, True
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futs = [pool.submit(plant, f, root) for f in chosen]
        if control:
            ctrl = pool.submit(_control, root)
        for f in futs:
            status, line, _ = f.result()
            print(line, flush=True)
            bad += status != "CAUGHT"
        if control:
            ctrl_ok, line = ctrl.result()
            print(line, flush=True)
    print(f"faults: {len(chosen) - bad}/{len(chosen)} caught"
          + ("" if not control else f", clean control {'PASS' if ctrl_ok else 'FAILED'}")
          + f" in {time.time()-t0:.0f} s")
    return 1 if bad or not ctrl_ok else 0


def _control(root):
    try:
        dets = clean_control(scratch("clean_control", root))
    except Exception as e:
        return False, f"control: ERROR {type(e).__name__}: {e}"
    alarms = [x for x in dets if x.caught]
    if alarms:
        return False, ("control (unfaulted detector): FALSE ALARM " +
                       " | ".join(f"{x.check}: {x.evidence}" for x in alarms))
    return True, ("control (unfaulted detector): DRC, LVS, trip_v/mc_half_at_3v0 all PASS ("
                  + dets[2].evidence + ")")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or None))
