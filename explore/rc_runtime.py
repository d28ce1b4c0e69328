#!/usr/bin/env python3
"""The slice bench on the C-only and on the R+C extracted view: ngspice wall time and figures.

For each mode (c, rc) under build/rc_runtime/<mode>/ (the shared build/pex is not touched):
  1. the pex views of slice and detector (nudrel.pex_view.compose, extractions by
     nudrel.pex_view.Extractor into build/rc_runtime/ext_<mode>);
  2. blocks/detector/tb_trim.spice at the point's corner on the detector's view (the die's
     trim code, as every @TRIM@ bench takes it), then
  3. blocks/slice/tb_write_decided.spice at the one point on the slice's view,
and a third, diagnostic view (rc_supply_shorted): the R+C slice with every resistor between
vcc (or vss) subnodes set to 1 mOhm, to see how much of the R+C write time is the supply
network's resistance,
through nudrel.sim.runner.run_bench (one ngspice process each; wall time of each ngspice process
from runner.STATS, so a loaded machine shows in both views alike).

    make explore-rc                    (python -m explore.rc_runtime [corner temp vcc], default tt 27 3.3)
    python -m explore.rc_runtime --supply-r   (resistance from the supply pins
        to the write driver's output devices in the R+C view; no simulation)
"""
import re
import resource
import sys
import time
from pathlib import Path

from nudrel.core.tools import BUILD, REPO
from nudrel.physical import rc_check
from nudrel.sim import pex_view, runner

OUT = BUILD / "rc_runtime"
NAMES = {"c": "C-only", "rc": "R+C", "rc_supply_shorted": "R+C, vcc/vss R shorted"}


# a diagnostic view: the R+C slice with the resistors of its supply nets shorted, which says
# how much of the R+C write time is supply-network resistance (pins -> driver)
SUPPLIES = ("vcc", "vss")


def short_supplies(src: Path, dst: Path):
    out = []
    for line in src.read_text().splitlines():
        t = line.split()
        if (t and t[0][:1].upper() == "R" and len(t) >= 4
                and all(rc_check._base(n) in SUPPLIES for n in t[1:3])):
            line = f"{t[0]} {t[1]} {t[2]} 1m"
        out.append(line)
    dst.write_text("\n".join(out) + "\n")
    return dst


def _cpu():
    """CPU seconds of the finished child processes (ngspice runs one at a time here): less
    sensitive than wall time to what else the shared machine runs."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def driver_supply_r(view: Path, min_w=8.0):
    """{supply: (min, max) ohms} from the slice's supply pin to the source/drain terminals
    on that supply of every device at least min_w um wide (the write driver's outputs)."""
    terms = {s: set() for s in SUPPLIES}
    for line in view.read_text().splitlines():
        t = line.split()
        w = re.search(r"\bw=(\S+)", line)
        if t and t[0][:1].upper() == "X" and w and float(w.group(1)) >= min_w:
            for n in (t[1], t[3]):
                if rc_check._base(n) in terms and n not in SUPPLIES:
                    terms[rc_check._base(n)].add(n)
    out = {}
    for s, nodes in terms.items():
        r = rc_check.resistances(view, s, s, sorted(nodes)).values()
        out[s] = (min(r), max(r), len(nodes))
    return out


def one_mode(tag, point):
    mode = "rc" if tag.startswith("rc") else "c"
    ex = pex_view.Extractor(mode, quiet=True, out=OUT / f"ext_{mode}")
    views = {top: pex_view.compose(top, mode, extract=ex, out=OUT / tag / "pex")["path"]
             for top in ("detector", "slice")}
    if tag == "rc_supply_shorted":
        views["slice"] = short_supplies(views["slice"], views["slice"])
    folder, work = OUT / tag / "results", OUT / tag / "sim"
    corner, temp, _ = point
    n0, c0 = len(runner.STATS), _cpu()
    tr = runner.run_bench("trim", REPO / "blocks/detector/tb_trim.spice", [(corner, 27.0, 3.3)],
                          view="pex", quiet=True, folder=folder, workdir=work / "trim",
                          netlists={"detector": views["detector"]})
    trim = {r.figure: r.value for r in tr.itertuples()}
    trim["trim_s"] = sum(s for _, _, s in runner.STATS[n0:])
    trim["trim_cpu"] = _cpu() - c0
    n0, c0 = len(runner.STATS), _cpu()
    t0 = time.time()
    df = runner.run_bench("write_decided", REPO / "blocks/slice/tb_write_decided.spice",
                          [point], view="pex", quiet=True, folder=folder,
                          workdir=work / "write_decided", netlists={"slice": views["slice"]},
                          split_vcc=True)
    wall = time.time() - t0
    cpu = _cpu() - c0
    ngspice = sum(s for _, _, s in runner.STATS[n0:])
    fig = {r.figure: r.value for r in df.itertuples()}
    text = views["slice"].read_text()
    size = {k: sum(1 for l in text.splitlines() if l[:1].upper() == k) for k in "XRC"}
    return {"mode": tag, "wall": wall, "cpu": cpu, "ngspice": ngspice, **fig, **size, **trim,
            "head": text.splitlines()[0]}


def main(argv):
    point = (argv[0], float(argv[1]), float(argv[2])) if len(argv) == 3 else ("tt", 27.0, 3.3)
    if "--supply-r" in argv:   # the driver's supply resistance in the R+C view alone
        ex = pex_view.Extractor("rc", quiet=True, out=OUT / "ext_rc")
        view = pex_view.compose("slice", "rc", extract=ex, out=OUT / "rc" / "pex")["path"]
        for s, (lo, hi, n) in driver_supply_r(view).items():
            print(f"{s}: {lo:.0f}-{hi:.0f} ohm from the pin to the {n} source/drain terminals "
                  f"of the devices >= 8 um wide")
        return 0
    rows = [one_mode(m, point) for m in ("c", "rc", "rc_supply_shorted")]
    print(f"tb_write_decided at {point[0]}/{point[1]:g} C/{point[2]:g} V, one ngspice process "
          f"(NUDREL_JOBS caps the machine's share)")
    print("| view | devices | R | C | ngspice CPU time | wall time | write_time | drive_full |")
    print("|---|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {NAMES[r['mode']]} | {r['X']} | {r['R']} | {r['C']} | "
              f"{r['cpu']:.1f} s | {r['ngspice']:.1f} s | {r['write_time']*1e12:.1f} ps | "
              f"{r['drive_full']:g} |")
    print(f"\ntb_trim (detector view) at {point[0]}/27 C, the same run:")
    print("| view | ngspice CPU time | wall time | trim_code | trip_code32_v | trim_step_v |")
    print("|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {NAMES[r['mode']]} | {r['trim_cpu']:.1f} s | {r['trim_s']:.1f} s | "
              f"{r['trim_code']:g} | {r['trip_code32_v']:.4f} V | {r['trim_step_v']*1e3:.1f} mV |")
    c, rc = rows[:2]
    print(f"R+C / C-only: CPU time x{rc['cpu']/c['cpu']:.2f} (wall x{rc['ngspice']/c['ngspice']:.2f}), write_time "
          f"{(rc['write_time']-c['write_time'])*1e12:+.1f} ps "
          f"({(rc['write_time']/c['write_time']-1)*100:+.1f} %)")
    for r in rows:
        print(f"  first line of the {r['mode']} view: {r['head']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
