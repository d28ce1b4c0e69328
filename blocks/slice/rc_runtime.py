#!/usr/bin/env python3
"""The slice bench on the C-only and on the R+C extracted view: ngspice wall time and figures.

For each mode (c, rc) under build/rc_runtime/<mode>/ (the shared build/pex is not touched):
  1. the pex views of slice and detector (nudrel.pex_view.compose, extractions by
     nudrel.pex_view.Extractor into build/rc_runtime/ext_<mode>);
  2. blocks/detector/tb_trim.spice at the point's corner on the detector's view (the die's
     trim code, as every @TRIM@ bench takes it), then
  3. blocks/slice/tb_write_decided.spice at the one point on the slice's view,
through nudrel.runner.run_bench (one ngspice process each; wall time from runner.STATS).

    .venv/bin/python blocks/slice/rc_runtime.py [corner temp vcc]     (default tt 27 3.3)
"""
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO))

from nudrel import pex_view, runner  # noqa: E402
from nudrel.tools import BUILD  # noqa: E402

OUT = BUILD / "rc_runtime"


def one_mode(mode, point):
    ex = pex_view.Extractor(mode, quiet=True, out=OUT / f"ext_{mode}")
    views = {top: pex_view.compose(top, mode, extract=ex, out=OUT / mode / "pex")["path"]
             for top in ("detector", "slice")}
    folder, work = OUT / mode / "results", OUT / mode / "sim"
    corner, temp, _ = point
    runner.run_bench("trim", REPO / "blocks/detector/tb_trim.spice", [(corner, 27.0, 3.3)],
                     view="pex", quiet=True, folder=folder, workdir=work / "trim",
                     netlists={"detector": views["detector"]})
    n0 = len(runner.STATS)
    t0 = time.time()
    df = runner.run_bench("write_decided", REPO / "blocks/slice/tb_write_decided.spice",
                          [point], view="pex", quiet=True, folder=folder,
                          workdir=work / "write_decided", netlists={"slice": views["slice"]},
                          split_vcc=True)
    wall = time.time() - t0
    ngspice = sum(s for _, _, s in runner.STATS[n0:])
    fig = {r.figure: r.value for r in df.itertuples()}
    text = views["slice"].read_text()
    size = {k: sum(1 for l in text.splitlines() if l[:1].upper() == k) for k in "XRC"}
    return {"mode": mode, "wall": wall, "ngspice": ngspice, **fig, **size,
            "head": text.splitlines()[0]}


def main(argv):
    point = (argv[0], float(argv[1]), float(argv[2])) if len(argv) == 3 else ("tt", 27.0, 3.3)
    rows = [one_mode(m, point) for m in ("c", "rc")]
    print(f"tb_write_decided at {point[0]}/{point[1]:g} C/{point[2]:g} V, one ngspice process "
          f"(NUDREL_JOBS caps the machine's share)")
    print("| view | devices | R | C | ngspice wall time | write_time | drive_full |")
    print("|---|---|---|---|---|---|---|")
    for r in rows:
        print(f"| {'C-only' if r['mode'] == 'c' else 'R+C'} | {r['X']} | {r['R']} | {r['C']} | "
              f"{r['ngspice']:.1f} s | {r['write_time']*1e12:.1f} ps | {r['drive_full']:g} |")
    c, rc = rows
    print(f"R+C / C-only: run time x{rc['ngspice']/c['ngspice']:.2f}, write_time "
          f"{(rc['write_time']-c['write_time'])*1e12:+.1f} ps "
          f"({(rc['write_time']/c['write_time']-1)*100:+.1f} %)")
    for r in rows:
        print(f"  first line of the {r['mode']} view: {r['head']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
