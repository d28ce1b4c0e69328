#!/usr/bin/env python3
"""The detector's static trip against its trim code at 0, 27 and 70 C: the drift over 0-70 C at
every code the trim can choose (docs/hand-analysis.md section 7 quotes it).

    make explore-trip-drift            (python -m explore.trip_drift [schematic] [pex])

For each view (the schematic netlist build/netlist/detector.spice; the R+C extraction
build/pex/detector_pex_rc.spice when make pex has built it) and each FET x resistor corner, an
ngspice process sweeps vcc with vcon held low (the latch transparent, as tb_trim's DC trips) at
every code 0..63 at 27 C, a second at 0 and 70 C at the codes the trim can choose (below),
and each takes the trip where detout last falls through
vcc/2 (the last crossing: on the R+C view the DC sweep can land on an isolated solution for a
step or two far below the trip, tb_trip.spice says why; the last crossing is the real one).
A code whose DC trip is missing, or lies far under the code below's (38 such points in one R+C
run), is taken again by tb_trip's 25 mV/us ramp (_guard).

A code the trim can choose at a corner: one whose 27 C trip lies within CHOOSE of vtest (the
die's untrimmed spread under mismatch, 4 sigma of the trim code times its step: about 4 x 41 mV
in docs/hand-analysis.md section 7).  For each corner the table gives the drift
trip(70 C) - trip(0 C) at the corner's own code (nominal die) and the smallest and largest
drift over every code the trim can choose there.  Writes build/explore/trip_drift/<view>.md
(and .csv) and prints it.
"""
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from nudrel.core import ngspice
from nudrel.core.tools import BUILD, REPO, jobs
from nudrel.report.datasheet import source
from nudrel.sim import corners

OUT = BUILD / "explore" / "trip_drift"
FETS = ["tt", "ss", "ff", "sf", "fs"]
CORNERS = [f + r for f in FETS for r in ("", "_rl", "_rh")]
TEMPS = [0, 27, 70]
CHOOSE = 0.165
DROP = 0.05     # a code's trip this far under the code below's is taken again by the ramp
LO, HI = 2.0, 4.6   # the DC sweep's range: a trip outside it is none
NETS = {"schematic": BUILD / "netlist" / "detector.spice",
        "pex": BUILD / "pex" / "detector_pex_rc.spice"}


def _vtest() -> float:
    text = (REPO / "blocks" / "detector" / "strobe.spice").read_text()
    return float(re.search(r"\bvtest=([0-9.]+)", text).group(1))


def _deck(net, corner, todo):
    """todo: [(temp, [codes])]: one DC sweep per code at each temperature."""
    L = [f"* static trip against the trim code, {corner}\n.lib {corners.library(corner)} {corner}\n",
         f".include {net}\n.option klu\nVcc vcc 0 3.3\nVss vss 0 0\nVcon vcon 0 0\n"]
    L += [f"Vt{i} trim{i} 0 0\n" for i in range(6)]
    L.append("Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector\n.control\n")
    for t, codes in todo:
        L.append(f"option temp={t}\n")
        for code in codes:
            for i in range(6):
                L.append(f"alter Vt{i} dc = {5 if (code >> i) & 1 else 0}\n")
            L.append(f"let tr = -1\ndc Vcc {LO} {HI} 0.002\nlet dd = v(detout) - v(vcc) / 2\n"
                     "meas dc tr when dd=0 fall=LAST\n"
                     f"echo \"{t} {code} $&tr\" >> out.txt\nsetplot const\ndestroy dc1\n")
    L.append("quit\n.endc\n.end\n")
    return "".join(L)


def _sweep(view, corner, todo, tag):
    wd = OUT / view / corner / tag
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "out.txt").unlink(missing_ok=True)
    (wd / "d.sp").write_text(_deck(NETS[view], corner, todo))
    p = ngspice.run("d.sp", wd, timeout=3600)
    if p.returncode != 0 or not (wd / "out.txt").is_file():
        raise RuntimeError(f"{wd}: ngspice failed: {(p.stdout + p.stderr)[-400:]}")
    out = {}
    for line in (wd / "out.txt").read_text().splitlines():
        t, code, v = line.split()
        out[(int(t), int(code))] = float(v)
    return out


def _ramp(view, corner, temp, code):
    """The static trip of one code by tb_trip's quasi-static ramp (25 mV/us, rising, vcon low)."""
    wd = OUT / view / corner / f"ramp_{temp}C_{code}"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "out.txt").unlink(missing_ok=True)
    bits = "".join(f"Vt{i} trim{i} 0 {5 if (code >> i) & 1 else 0}\n" for i in range(6))
    (wd / "d.sp").write_text(
        f"* static trip of code {code} by a ramp, {corner} {temp} C\n"
        f".lib {corners.library(corner)} {corner}\n.include {NETS[view]}\n.option klu\n"
        f".temp {temp}\nVcc vcc 0 pwl(0 2.5 0.1u 2.5 80.1u 4.5)\nVss vss 0 0\nVcon vcon 0 0\n"
        + bits + "Xdut vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector\n"
        ".control\nlet tr = -1\ntran 2n 80.1u 0 20n\nlet dd = v(detout) - v(vcc) / 2\n"
        "meas tran tr find v(vcc) when dd=0 fall=1\n"
        f"echo \"$&tr\" > out.txt\nquit\n.endc\n.end\n")
    p = ngspice.run("d.sp", wd, timeout=3600)
    if p.returncode != 0 or not (wd / "out.txt").is_file():
        raise RuntimeError(f"{wd}: ngspice failed: {(p.stdout + p.stderr)[-400:]}")
    v = float((wd / "out.txt").read_text())
    print(f"  {view} {corner} {temp} C code {code}: DC sweep's trip missing or under the code "
          f"below's, ramp {v:.4f} V", flush=True)
    return v


def _found(v):
    return LO < v < HI


def _guard(view, corner, out):
    """Take again by the ramp every code whose DC trip is missing between codes that have
    theirs, or lies far under the code below's (the nominal map rises by 11-40 mV a code):
    the R+C DC sweep can land on an isolated solution (tb_trip.spice), a ramp cannot."""
    for temp in sorted({t for t, _ in out}):
        prev = None
        for c in sorted(k for t, k in out if t == temp):
            v = out[(temp, c)]
            miss = not _found(v) and any(_found(out.get((temp, c + d), -1)) for d in (-1, 1))
            if miss or (prev is not None and LO < v < prev - DROP):
                v = out[(temp, c)] = _ramp(view, corner, temp, c)
            prev = v if _found(v) else prev
    return out


def _die_code(trip, vtest):
    """The tester's code on a settled decision: the code under the first whose 27 C trip is
    above vtest (counting up, as the tester's rule)."""
    first = min((k for k in range(64) if (27, k) in trip and trip[(27, k)] > vtest), default=64)
    return max((k for k in range(first) if (27, k) in trip), default=-1)


def _one(view, corner, vtest):
    """27 C at every code (a code whose trip lies above the 4.6 V sweep, the top of the range
    at some corners, is no code the trim can choose), then 0 and 70 C at the codes the trim
    can choose there and at the nominal die's code, each of which must have its trip."""
    t27 = _guard(view, corner, _sweep(view, corner, [(27, list(range(64)))], "27C"))
    trip = {k: v for k, v in t27.items() if _found(v)}
    choose = [c for (_, c), v in trip.items() if abs(v - vtest) <= CHOOSE]
    if not choose:
        raise RuntimeError(f"{view} {corner}: no code with its 27 C trip within "
                           f"{CHOOSE * 1e3:.0f} mV of vtest")
    codes = sorted(set(choose) | {_die_code(trip, vtest)} - {-1})
    hot = _guard(view, corner, _sweep(view, corner, [(0, codes), (70, codes)], "0C_70C"))
    for k, v in hot.items():
        if not _found(v):
            raise RuntimeError(f"{view} {corner}: no trip at {k[0]} C code {k[1]} ({v}), a code "
                               "the trim can choose")
        trip[k] = v
    return corner, trip


def table(view):
    if not NETS[view].is_file():
        raise SystemExit(f"explore.trip_drift: {NETS[view]} missing (make netlist / make pex)")
    vtest = _vtest()
    print(f"trip_drift {view}: 15 corners x 3 temperatures x 64 codes", flush=True)
    with ThreadPoolExecutor(jobs()) as pool:
        data = dict(pool.map(lambda c: _one(view, c, vtest), CORNERS))
    info = f"the checkout of {source()}"
    lines = [f"### Static trip drift over 0-70 C against the trim code ({view})", "",
             f"Made by `python -m explore.trip_drift {view}` at {info}; vtest {vtest:g} V; a code "
             f"the trim can choose: its 27 C trip within {CHOOSE * 1e3:.0f} mV of vtest.", "",
             "| corner | die's code | trip at 27 C (V) | drift 0-70 C (mV) | codes the trim can choose | "
             "drift over them (mV) |", "|---|---|---|---|---|---|"]
    rows = []
    for c in CORNERS:
        d = data[c]
        code = _die_code(d, vtest)
        choose = [k for k in range(64) if (27, k) in d and abs(d[(27, k)] - vtest) <= CHOOSE]
        drifts = [d[(70, k)] - d[(0, k)] for k in choose]
        dr = d[(70, code)] - d[(0, code)] if code >= 0 else float("nan")
        lines.append(f"| {c} | {code} | {d.get((27, code), float('nan')):.3f} | {dr * 1e3:+.0f} | "
                     f"{min(choose)}..{max(choose)} | {min(drifts) * 1e3:+.0f} .. "
                     f"{max(drifts) * 1e3:+.0f} |")
        rows += [(c, k, *(d.get((t, k), "") for t in TEMPS)) for k in range(64)]
    all_d = [d[(70, k)] - d[(0, k)] for c, d in data.items()
             for k in range(64) if (27, k) in d and abs(d[(27, k)] - vtest) <= CHOOSE]
    lines += ["", f"Over every corner and every code the trim can choose: drift "
              f"{min(all_d) * 1e3:+.0f} .. {max(all_d) * 1e3:+.0f} mV.", ""]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{view}.md").write_text("\n".join(lines) + "\n")
    with open(OUT / f"{view}.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "code", "trip_0C", "trip_27C", "trip_70C"])
        w.writerows(rows)
    print("\n".join(lines))


def main(argv):
    for view in argv or ["schematic", "pex"]:
        if view not in NETS:
            raise SystemExit(f"explore.trip_drift: unknown view '{view}' (schematic, pex)")
        table(view)


if __name__ == "__main__":
    main(sys.argv[1:])
