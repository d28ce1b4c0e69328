"""Planted faults that the project's checks must each catch (`make faults`).

Every fault is applied to a scratch copy under build/faults/<name>/ (a copy of a layout
script, of a DUT netlist or of a parameter file; the sources are never touched), the flow
is run with its paths pointing at the copies, and the check that should catch the fault
must fail.  One line per fault:

    fault <name>: CAUGHT by <check>[ + <check>] (<evidence>)
    fault <name>: MISSED (<check> passed: <evidence>)
    fault <name>: ERROR <what went wrong>

and `python -m nudrel.cli faults` exits 1 when any fault is missed or errors.

The checks are the project's own: layout.drc / layout.lvs (verdicts read from the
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
  e_drc_spacing           the detector's n2 li (crossing R1) stretched to 0.1 um from the vss rail's li.
  f_lvs_missized          IN1 drawn at 0.9 x det_in1_w in the detector: LVS property error.
  g_lvs_short             the o1 li strap stretched down onto IN1's n2 gate contact (o1 = n2).
  g_lvs_open              the poly contact joining net x to the I2 gates removed (x opened).
  h_stale_result          tb_write_decided (scratch copy, ss/70 C 3.0 V) run, then its `tw`
                          renamed: check refuses the table (deck changed), and after the rerun
                          fails, refuses it again (bench failed in its last run).
  i_missing_point         tb_detector_current at ss/70 C: the 3.0 V rows deleted from the
                          table (refused: edited), the same with its record forged to match
                          (refused: points missing), and the clean table against the bench's
                          point list in benches.py (refused: fewer points than listed).
  j_spec_edited           scratch spec: energy_saving 15 -> 5 'relaxed'; trip_v 3.50 -> 4.20 with
                          the old reason; t_eq 3.9 -> 4.20 with the record raised as well (the
                          reason still states 7.8 / 2): spec.read refuses the two eased rows of
                          the original requirement, spec.verify_record names t_eq.
  j_spec_removed          scratch spec without det_idle_i, and without write_margin_mc.
  k_mc_no_mismatch        tb_detector_mc_array run by a runner that uses tt, not tt_mm (one
                          process, 50 instances at tt/27 C 3.0 V): row mc_half_at_3v0 fails
                          (check.mc_problems: plain section, no spread).
  l_verilog_slow          a copy of verilog/slice.v requiring 3 x the model's half-drive write
                          time: tb_slice's timing edges (just longer writes) fail.
  m_layout_no_rebuild     bitcell GDS built from a scratch layout script, the script edited
                          afterwards, no rebuild: LVS and DRC refuse the stale GDS.
  n_bitcell_access_3x     the bitcell's access devices (MPG1, MPG2) 3x wider in copies of the
                          bitcell and column netlists: at sf/70 C, 3.0 and 3.6 V the cell has no
                          read lobe left (read_snm 0) and the read lifts its '0' node to within
                          0.1 V of the trip (read_disturb_margin).  Both rows required.
  o_precharge_gate_vcc    MP1 (bl's precharge pfet) with its gate tied to vcc instead of pcb in
                          a copy of the precharge netlist: bl is restored only through the
                          equaliser from blb (t_restore_bl at ss/70 C 3.0 V and tt/27 C 3.3 V).
  p_half_select_flip      the bitcell's '0'-side half weakened (MPD2 at 0.42 x W, MPG2 at 6 x W)
                          in a copy of the slice netlist: at tt/27 C 3.0 V the write's half-selected cell is overturned
                          by its read (half_select_flips > 0) and its margin is gone
                          (half_select_margin).  Both rows required.
"""
import csv
import json
import math
import os
import re
import shutil
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from ..sim import benches, runner
from ..netlist import structure, xschem
from . import check, compare, derived
from ..model import params
from ..physical import layout
from ..core import results, spec
from ..model.write_path import Model
from ..core import tools
from ..core.tools import BUILD, REPO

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
    return layout.gds(block, layout=lay, out=d)


def lvs_check(block: str, out: Path) -> Detection:
    """LVS of the scratch GDS against the schematic; the verdict is layout.lvs's (report)."""
    r = layout.lvs(block, out=out)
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
    der, problems = derived.compute(df, view)
    full = pd.concat([df, der], ignore_index=True) if len(der) else df
    evals = check.apply_problems(check.evaluate(spec.read(), full, view), problems)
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
# the detector's own benches on the scratch extraction: the tester's trim at 27 C, then the
# trip as the chip decides it, by one strobe (blocks/detector/tb_trim.spice,
# tb_trip_strobed.spice) at 27 and 70 C; one corner, so one trim scan (64 tester's strobes)
DET_POINTS = [("tt", 27.0, 3.3), ("tt", 70.0, 3.3)]


def detector_spec(d: Path, gds_out: Path) -> Detection:
    """Extract the detector GDS under gds_out, trim its die and run its trip bench as the flow
    does (nudrel/sim/benches.py), then hold trip_v.  A die the tester must reject (its code
    out of range) or a trip the bench cannot measure fails the bench: check then refuses it."""
    pex = layout.pex("detector", "c", out=gds_out)["path"]
    nets = {"detector": pex}
    try:
        for name, pts in (("trim", sorted({(c, 27.0, 3.3) for c, _, _ in DET_POINTS})),
                          ("trip_strobed", DET_POINTS)):
            run(name, benches.get(name).path, pts, d, view="pex", netlists=nets)
    except runner.SimulationError as e:
        return Detection(f"sim {name} (check refuses the failed bench)", True,
                         str(e).splitlines()[0][:300])
    return spec_detection(d / "results", "pex", ids={"trip_v"})


def fault_a(d: Path):
    # li1 strap over D1's gate from its drain contact row (n2) to its source contact row
    # (node a, joined to MP1): D1 shorted drain-to-source, n2 follows vcc while sensing
    layout_fault("detector", d, [("    set R4 [expr {$mpt + 0.4}]\n",
                                  "    # FAULT: li1 strap across D1 (drain n2 -> node a)\n"
                                  "    r li [expr {$xd1 + 0.1}] [expr {$gCt + 0.04}] "
                                  "[expr {$xd1 + 0.27}] [expr {$mpg - 0.1}]\n"
                                  "    set R4 [expr {$mpt + 0.4}]\n")])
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
        df = pd.concat([df, derived.compute(df[df.bench != "derived"], "schematic")[0]])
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
    net = xschem.netlist("column", lvs=True, outdir=d / "netlist_lvs")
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
    net = xschem.netlist("column", lvs=True, outdir=d / "netlist_lvs")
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
        cmp, problems = compare.compute(sims, m, "schematic")
        evals = check.apply_problems(check.evaluate(
            [r for r in spec.read() if r.id.startswith("model_err")], cmp), problems)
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
    # the n2 li (n2 head -> IN1's gate contact, through the break in R1's tap) stretched left
    # to 0.1 um from the end of the R1 vss rail's li
    layout_fault("detector", d, [("r li $XN [expr {$top(N) - 1.0}] [expr {$XN + 0.17}] "
                                  "[expr {$ypc + 0.175}]   ;# n2 across R1",
                                  "r li [expr {$xin1 - 0.155}] [expr {$top(N) - 1.0}] "
                                  "[expr {$XN + 0.17}] [expr {$ypc + 0.175}]   ;# FAULT")])
    r = layout.drc("detector", out=d)
    decks = [n for n, k in (("KLayout", "klayout"), ("Magic", "magic")) if r[k]]
    rules = "; ".join(f"{k}: {v}" for k, v in list(r["klayout_rules"].items())[:3]
                      + list(r["magic_rules"].items())[:3])
    return [Detection("DRC (" + " + ".join(decks) + ")" if decks else "DRC", not r["pass"],
                      f"klayout={r['klayout']} magic={r['magic']}: {rules}")]


def fault_f(d: Path):
    # IN1 drawn at 0.9 x its W (0.45 instead of 0.5 at the sizes of 2026-12): its diffusion
    # below the fast row's 0.42 um
    layout_fault("detector", d, [("[expr {$nT - $det_in1_w}] 3.82 $nB",
                                  "[expr {$nT - 0.9 * $det_in1_w}] 3.82 $nB")])
    return [lvs_check("detector", d)]


def fault_g_short(d: Path):
    # the o1 strap (IN1's drain -> IP1's drain) stretched down below the fast row onto the li
    # of IN1's n2 gate contact
    layout_fault("detector", d, [("                      ;# o1 strap\n",
                                  "                      ;# o1 strap\n    r li 3.57 $ypc 3.74 "
                                  "[expr {$nB + 0.2}]   ;# FAULT: o1 -> n2\n")])
    return [lvs_check("detector", d)]


def fault_g_open(d: Path):
    layout_fault("detector", d, [("    pcon 1.14 $yxp v 0                                      ;# x -> I2 gates",
                                  "    ;# FAULT: poly contact x -> I2 gates removed")])
    return [lvs_check("detector", d)]


def clean_control(d: Path):
    """The unfaulted detector through the same checks: every one must PASS (no false alarm)."""
    layout.gds("detector", out=d)
    dets = [layout.drc("detector", out=d), layout.lvs("detector", out=d)]
    spec_det = detector_spec(d, d)
    return [Detection("DRC", not dets[0]["pass"], dets[0]["verdict"]),
            Detection("LVS", not dets[1]["pass"], dets[1]["verdict"]),
            Detection(spec_det.check, spec_det.caught, spec_det.evidence)]


# ---------------------------------------------------------------- h, i: results provenance
def _refusals(folder, short=None, view="schematic"):
    _, refused = check.provenance(folder, view, short)
    return [f"check: REFUSED {results.rel(f)}: {why}" for f, why in refused]


def _refused(folder, label, want, short=None):
    """Detection: check refuses a table of folder with a reason containing `want`."""
    lines = _refusals(folder, short)
    hit = [l for l in lines if want in l]
    return Detection(label, bool(hit), " | ".join(hit or lines or ["no table refused"]))


def _clean(folder, short=None):
    lines = _refusals(folder, short)
    if lines:
        raise FaultError("the unfaulted scratch run is already refused: " + " | ".join(lines))


def fault_h(d: Path):
    _sim_netlist("slice")
    deck = d / "tb_write_decided.spice"
    deck.write_text(DECKS["write_decided"].read_text())
    run("write_decided", deck, [("ss", 70.0, 3.0)], d)
    _clean(d / "results")
    deck.write_text(edit(deck.read_text(), " tw=4n ", " tw_renamed=4n "))
    dets = [_refused(d / "results", "check (deck changed after the run)", "changed since the run")]
    try:
        run("write_decided", deck, [("ss", 70.0, 3.0)], d)
    except runner.SimulationError:
        pass
    dets.append(_refused(d / "results", "check (bench failed in its last run)",
                         "FAILED in its last run"))
    return dets


def fault_i(d: Path):
    b = benches.get("detector_current")
    run(b.name, b.path, [("ss", 70.0, v) for v in runner.VCCS], d)
    folder = d / "results"
    _clean(folder)
    csv_path = folder / f"schematic_{b.name}.csv"
    keep_csv, keep_rec = csv_path.read_text(), results.prov_path(csv_path).read_text()
    df = pd.read_csv(csv_path)
    df[df.vcc != 3.0].to_csv(csv_path, index=False)       # the 3.0 V point deleted
    dets = [_refused(folder, "check (table edited)", "edited after it was written")]
    rec = json.loads(keep_rec)
    rec["output_sha256"] = results.sha256(csv_path)       # ...and its record forged to match
    results.prov_path(csv_path).write_text(json.dumps(rec))
    dets.append(_refused(folder, "check (points missing)", "missing: det_idle_i at ss 70C 3V"))
    csv_path.write_text(keep_csv)
    results.prov_path(csv_path).write_text(keep_rec)
    _clean(folder)
    # the clean table, run over fewer points than benches.py lists for the bench (short form)
    dets.append(_refused(folder, "check (fewer points than the bench lists)", "benches.py lists",
                         short=True))
    return dets


# ---------------------------------------------------------------- j: the frozen specification
def _spec_problems(d: Path, tag, spec_edit, record_edit=None):
    """Scratch copies of spec.csv and its record, edited; spec.verify_record's problems."""
    out = []
    for src, fn in ((spec.SPEC, spec_edit), (spec.RECORD, record_edit)):
        with open(src, newline="") as fh:
            recs = list(csv.DictReader(fh))
        recs = fn(recs) if fn else recs
        dst = d / f"{tag}_{src.name}"
        with open(dst, "w", newline="") as fh:
            w = csv.DictWriter(fh, fieldnames=list(recs[0].keys()), lineterminator="\n")
            w.writeheader()
            w.writerows(recs)
        out.append(dst)
    try:
        rows = spec.read(out[0])
    except spec.SpecError as e:   # an eased requirement row is refused by the reader itself
        return [f"spec error: {e}"]
    return spec.verify_record(rows, record_path=out[1])


def _set(rid, **cols):
    def fn(recs):
        hit = [r for r in recs if r["id"] == rid]
        if len(hit) != 1:
            raise FaultError(f"spec row {rid} not found")
        hit[0].update(cols)
        return recs
    return fn


def _drop(rid):
    def fn(recs):
        if not any(r["id"] == rid for r in recs):
            raise FaultError(f"spec row {rid} not found")
        return [r for r in recs if r["id"] != rid]
    return fn


def _spec_detection(label, rid, problems):
    hit = [p for p in problems if p.startswith(f"row {rid}:") or f": row {rid}:" in p]
    return Detection(label, bool(hit), "; ".join(f"check: spec record: {p}" for p in hit)
                     or f"no problem named {rid} ({'; '.join(problems) or 'none'})")


def fault_j_edited(d: Path):
    return [
        _spec_detection("spec record (energy_saving relaxed)", "energy_saving",
                        _spec_problems(d, "relaxed", _set("energy_saving", limit_min="5",
                                                          reason="relaxed"))),
        _spec_detection("spec record (trip_v max raised)", "trip_v",
                        _spec_problems(d, "raised", _set("trip_v", limit_max="4.20"))),
        _spec_detection("spec record (t_eq raised in the record too: its reason)", "t_eq",
                        _spec_problems(d, "raised_both", _set("t_eq", limit_max="4.20"),
                                       _set("t_eq", limit_max="4.20"))),
    ]


def fault_j_removed(d: Path):
    return [_spec_detection(f"spec record ({rid} removed)", rid,
                            _spec_problems(d, f"no_{rid}", _drop(rid)))
            for rid in ("det_idle_i", "write_margin_mc")]


# ---------------------------------------------------------------- k: Monte Carlo without mismatch
def fault_k(d: Path):
    _sim_netlist("detector")
    b = benches.get("detector_mc")
    # the runner's slip: the Monte Carlo deck run without mc_runs, so at tt and not tt_mm
    runner.run_bench(b.name, b.deck_path(short=True), [("tt", 27.0, 3.0)], quiet=True, mc_runs=0,
                     folder=d / "results", workdir=d / "sim" / b.name)
    ok, _ = check.provenance(d / "results", "schematic")
    df = results.read_all(files=ok)
    der, problems = derived.compute(df, "schematic")
    results.write(der, "schematic_derived", d / "results",
                  {"bench": "derived", "view": "schematic", "inputs": results.file_inputs(ok),
                   "problems": problems})
    ok, _ = check.provenance(d / "results", "schematic")
    mc = check.mc_problems(spec.read(), ok, "schematic")
    rid = "mc_half_at_3v0"
    return [Detection(f"check Monte Carlo row {rid}", rid in mc,
                      f"check: Monte Carlo row {rid} FAILS: {mc[rid]}" if rid in mc
                      else f"no problem found ({mc or 'none'})")]


# ---------------------------------------------------------------- l: Verilog slower than the model
def _tb_slice(d: Path, inc: Path, slice_v: Path, tag):
    env = dict(os.environ, VVP_OUT=str(d / f"{tag}.vvp"), SLICE_V=str(slice_v))
    p = tools.run(["sh", REPO / "verilog" / "run.sh", inc], cwd=REPO, env=env, timeout=300,
                  what="verilog/run.sh")
    return p.returncode, p.stdout + p.stderr


def fault_l(d: Path):
    from ..model import verilog_timing
    try:  # the model's own figures when its parameters exist (make params)
        vh, _, _ = verilog_timing.write(d / "timing.vh")
        src = "timing.vh from the model"
    except (params.StaleParams, FileNotFoundError, OSError, ValueError, KeyError):
        vh = d / "timing.vh"  # no parameters yet: the design's ss/70-like figures, ps
        vh.write_text("`define T_WRITE_FULL_PS 556.3\n`define T_WRITE_HALF_PS 530.2\n"
                      "`define T_PRECHARGE_PS 800.0\n")
        src = "fixed timing.vh (no model parameters yet)"
    rc, log = _tb_slice(d, d, REPO / "verilog" / "slice.v", "clean")
    if rc != 0:
        raise FaultError(f"tb_slice fails on the unfaulted slice.v: {log[-400:]}")
    slow = d / "slice.v"
    slow.write_text(edit((REPO / "verilog" / "slice.v").read_text(),
                         "t_req = (w_full === 1'b1) ? TWF : TWH;",
                         "t_req = (w_full === 1'b1) ? TWF : 3.0 * TWH;  // FAULT: 3x slower"))
    rc, log = _tb_slice(d, d, slow, "slow")
    fails = [l for l in log.splitlines() if l.startswith("FAIL")]
    return [Detection("tb_slice timing edges", rc != 0 and bool(fails),
                      f"{src}; " + (" | ".join(fails[:2]) or f"passed (rc={rc})"))]


# ---------------------------------------------------------------- m: layout edited, GDS not rebuilt
def fault_m(d: Path):
    lay = d / "layout.tcl"
    lay.write_text((BLOCKS_DIR / "bitcell" / "layout.tcl").read_text())
    layout.gds("bitcell", layout=lay, out=d)
    if layout.gds_stale("bitcell", d):
        raise FaultError(layout.gds_stale("bitcell", d))
    lay.write_text(lay.read_text() + "# FAULT: layout edited after the GDS was built\n")
    dets = []
    for step, fn in (("LVS", layout.lvs), ("DRC", layout.drc)):
        try:
            r = fn("bitcell", out=d)
            dets.append(Detection(f"{step} (stale GDS)", False, f"{step} ran: {r['verdict']}"))
        except layout.PhysicalError as e:
            dets.append(Detection(f"{step} (stale GDS)", "older than its layout script" in str(e),
                                  f"{step.lower()} refused: {e}"))
    return dets


# ---------------------------------------------------------------- n, o: bitcell read stability, precharge
N_POINTS = [("sf", 70.0, 3.0), ("sf", 70.0, 3.6)]   # read_snm's worst corner/temp (45-point run)


def _triple_w(m):
    return f"{m.group(1)}{float(m.group(2)) * 3:g}"


N_EDITS = [(r"^(XMPG[12]\s[^\n]*?\bW=)([0-9.]+)", _triple_w, 2)]   # MPG1, MPG2: W x 3


def _with_clean(det, rows):
    """Evidence line + the same figures on the unfaulted design (build/results) where run."""
    units = {r.id: r for r in spec.read()}
    for fig, c, t, v in rows:
        c0 = _clean_value(fig, c, t, v)
        if c0 is not None:
            r = units.get(fig)
            det.evidence += (f"; clean design {fig} {c0 / (r.scale if r else 1):.4g}"
                             f"{' ' + r.unit if r else ''} at {c} {t:g}C {v:g}V")
    return det


def fault_n(d: Path):
    cell = netlist_fault(_sim_netlist("bitcell"), d / "bitcell.spice", "bitcell", N_EDITS)
    col = netlist_fault(_sim_netlist("column"), d / "column.spice", "bitcell", N_EDITS)
    with ThreadPoolExecutor(2) as pool:
        futs = [pool.submit(run, "snm", benches.get("snm").path, N_POINTS, d, "schematic",
                            {"bitcell": cell}),
                pool.submit(run, "read_disturb", benches.get("read_disturb").path, N_POINTS, d,
                            "schematic", {"column": col})]
        for f in futs:
            f.result()
    out = []
    for rid in ("read_snm", "read_disturb_margin"):
        det = spec_detection(d / "results", "schematic", ids={rid}, label="spec")
        out.append(_with_clean(det, [(rid, c, t, v) for c, t, v in N_POINTS]))
    return out


O_EDITS = [(r"^(XMP1\s+\S+\s+)pcb\b", r"\1vcc", 1)]   # MP1 (bl to vcc): gate pcb -> vcc
O_POINTS = [("ss", 70.0, 3.0), ("tt", 27.0, 3.3)]


def fault_o(d: Path):
    pre = netlist_fault(_sim_netlist("precharge"), d / "precharge.spice", "precharge", O_EDITS)
    run("precharge", benches.get("precharge").path, O_POINTS, d, "schematic", {"precharge": pre})
    det = spec_detection(d / "results", "schematic", ids={"t_restore_bl", "t_restore_blb", "t_eq"})
    # the row that must catch it is bl's restore; the others are reported beside it
    caught = "t_restore_bl" in det.check
    det = Detection(det.check if caught else "spec t_restore_bl", caught, det.evidence)
    return [_with_clean(det, [("t_restore_bl", c, t, v) for c, t, v in O_POINTS])]


# ---------------------------------------------------------------- p: a half-selected cell that flips
def _scale_w(f):
    def fn(m):
        return f"{m.group(1)}{float(m.group(2)) * f:g}"
    return fn


# the '0'-side half of the cell made weak: MPD2 at 0.42 x W (the kit's narrowest 5 V device),
# MPG2 at 6 x W (beta ratio 0.12), the other half untouched.  The half-selected cell holds
# qb = 0, so its read lifts qb past the unchanged trip of half 1 (both halves weakened would
# lower the trip with the disturb: the cell then sits at zero SNM yet survives the pulse, its
# floating bitline discharging under it)
P_EDITS = [(r"^(XMPD2\s[^\n]*?\bW=)([0-9.]+)", _scale_w(0.42), 1),
           (r"^(XMPG2\s[^\n]*?\bW=)([0-9.]+)", _scale_w(6.0), 1)]
P_POINTS = [("tt", 27.0, 3.0)]   # one supply, full drive only: the short test


def fault_p(d: Path, points=P_POINTS):
    """The slice's bitcell with weak pull-downs: the write's half-selected cell (and the
    written cell's read before its flip) lose their data; tb_half_select must see it."""
    sl = netlist_fault(_sim_netlist("slice"), d / "slice.spice", "bitcell", P_EDITS)
    run("half_select", benches.get("half_select").path, points, d, "schematic", {"slice": sl})
    out = []
    for rid in ("half_select_flips", "half_select_margin"):
        det = spec_detection(d / "results", "schematic", ids={rid}, label="spec")
        out.append(_with_clean(det, [(rid, c, t, v) for c, t, v in points]))
    return out


FAULTS = [
    Fault("a_detector_diode_short", "D1 shorted drain-source in the detector layout", fault_a),
    Fault("b_halfB_enable_open", "half B enables disconnected, tied off", fault_b),
    Fault("c_halfA_doubled", "half A output stack doubled", fault_c),
    Fault("d_stale_params", "column netlist changed after params were derived", fault_d_stale,
          fast=True),
    Fault("d_edited_cd", "C_D doubled by hand in a params file", fault_d_edited, fast=True),
    Fault("e_drc_spacing", "li spacing cut in the detector layout", fault_e, fast=True),
    Fault("f_lvs_missized", "IN1 W x0.9 in the detector layout", fault_f, fast=True),
    Fault("g_lvs_short", "o1 shorted to n2 in the detector layout", fault_g_short, fast=True),
    Fault("g_lvs_open", "net x opened in the detector layout", fault_g_open, fast=True),
    Fault("h_stale_result", "tb_write_decided's tw renamed after its table was written", fault_h),
    Fault("i_missing_point", "a point deleted from a results table", fault_i),
    Fault("j_spec_edited", "spec limits relaxed / raised with the old reason", fault_j_edited,
          fast=True),
    Fault("j_spec_removed", "spec rows det_idle_i, write_margin_mc removed", fault_j_removed,
          fast=True),
    Fault("k_mc_no_mismatch", "Monte Carlo bench run at tt instead of tt_mm", fault_k),
    Fault("l_verilog_slow", "behavioural Verilog 3x slower than the model at half drive",
          fault_l, fast=True),
    Fault("m_layout_no_rebuild", "layout script edited, GDS not rebuilt", fault_m, fast=True),
    Fault("n_bitcell_access_3x", "bitcell access devices 3x wider", fault_n),
    Fault("o_precharge_gate_vcc", "precharge pfet of bl with its gate tied to vcc", fault_o),
    Fault("p_half_select_flip", "bitcell MPD2 0.42 x W, MPG2 6 x W: the half-selected cell flips",
          fault_p),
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
