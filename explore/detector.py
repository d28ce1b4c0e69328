#!/usr/bin/env python3
"""Design-space exploration of the trimmed supply detector (docs/ha_detector.md quotes it).

    make explore-detector              (python -m explore.detector [sizing] [powerup])

sizing   For candidate sizings of D1 (pfet diode), IP1/IN1 (INV1) the DC trip (vcon low) of the
         analog core (MP1, D1, a res_xhigh_po pull-down of length lr, INV1) is swept over lr at
         every FET corner and 0/27/70 C (nominal resistors: the trim absorbs the resistor
         corner as a length).  For each corner the length that puts the 27 C trip at TARGET is
         interpolated - what the per-die trim does - and the trip at 0 and 70 C at that length
         is the residual temperature error.  Candidates ranked by the worst error.
powerup  The latch's power-up state (vcon tied to vcc, vcc ramping 0 -> 3.0 / 3.6 V in 1 us and
         100 us, detout loaded with 20 fF and 100 fF) for latch variants: the current design
         (build/netlist/detector.spice) and the earlier skew-only latch.

Writes build/explore/detector/<part>.md and prints it.  Each ngspice process runs one corner
(or one point) with every candidate inside it; processes run on every core.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nudrel.sim import corners
from nudrel.sim.runner import SPICEINIT
from nudrel.core.tools import BUILD, jobs, spice_lib, tool

OUT = BUILD / "explore" / "detector"
FETS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [0, 27, 70]
TARGET = 3.45
LRS = list(range(8, 50, 2))
SIZINGS = [dict(wd=1, ld=4, wp=0.5, lp=4, wn=0.5, ln=1),     # the design
           dict(wd=2, ld=4, wp=1, lp=4, wn=1, ln=1),
           dict(wd=1, ld=4, wp=0.5, lp=4, wn=1, ln=2),
           dict(wd=2, ld=8, wp=1, lp=8, wn=1, ln=2),
           dict(wd=2, ld=4, wp=1, lp=4, wn=2, ln=4),
           dict(wd=4, ld=4, wp=2, lp=4, wn=2, ln=2),
           dict(wd=1, ld=4, wp=1, lp=1, wn=4, ln=1)]


def _ngspice(wd: Path, deck: str) -> str:
    wd.mkdir(parents=True, exist_ok=True)
    (wd / ".spiceinit").write_text(SPICEINIT)
    (wd / "out.txt").unlink(missing_ok=True)
    (wd / "d.sp").write_text(deck)
    p = subprocess.run([tool("ngspice"), "-b", "d.sp"], cwd=wd, capture_output=True, text=True,
                       timeout=3600)
    if p.returncode != 0:
        raise RuntimeError(f"{wd}: ngspice failed: {(p.stdout + p.stderr)[-400:]}")
    return (wd / "out.txt").read_text() if (wd / "out.txt").is_file() else ""


def _sizing_deck(corner: str) -> str:
    L = [f"* detector core: DC trip over lr and T\n.lib {spice_lib()} {corner}\n"
         ".param qwd=1 qld=4 qlr=20 qwp=0.5 qlp=4 qwn=0.5 qln=1\nVvcc vcc 0 3.3\n"
         "XMP1 s 0 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5\n"
         "XD1 n2 n2 s vcc sky130_fd_pr__pfet_g5v0d10v5 W={qwd} L={qld}\n"
         "XR n2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={qlr}\n"
         "XIP1 o n2 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 W={qwp} L={qlp}\n"
         "XIN1 o n2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={qwn} L={qln}\n.control\n"]
    for ci, c in enumerate(SIZINGS):
        for k, lr in enumerate(LRS):
            for name, v in {**c, "lr": lr}.items():
                L.append(f"alterparam q{name}={v}\n")
            L.append("reset\n")
            for t in TEMPS:
                L.append(f"option temp={t}\nlet trip=-1\ndc Vvcc 2.4 4.6 0.005\n"
                         "let dd=v(o)-v(vcc)/2\nmeas dc trip when dd=0 fall=1\n"
                         f"echo \"{ci} {k} {t} $&trip\" >> out.txt\n")
    L.append("quit\n.endc\n.end\n")
    return "".join(L)


def sizing():
    def one(f):
        res = {}
        for line in _ngspice(OUT / "sizing" / f, _sizing_deck(f)).splitlines():
            ci, k, t, v = line.split()
            res[(int(ci), int(k), int(t))] = float(v)
        return f, res

    with ThreadPoolExecutor(jobs()) as pool:
        data = dict(pool.map(one, FETS))
    lines = [f"### Residual temperature error after trimming the pull-down length to {TARGET} V at "
             "27 C (nominal R; D1, IP1, IN1 W/L in um)", "",
             "| D1 | IP1 | IN1 | worst 0-70 C error (mV) | lr at tt / ss / ff (um) | "
             "dtrip/dlr at tt (mV/um) |", "|---|---|---|---|---|---|"]
    for ci, c in enumerate(SIZINGS):
        worst, lrs, sens = 0.0, [], float("nan")
        for f in FETS:
            t27 = [data[f][(ci, k, 27)] for k in range(len(LRS))]
            idx = [k for k in range(len(LRS) - 1)
                   if t27[k] > 0 and t27[k + 1] > 0 and t27[k] >= TARGET >= t27[k + 1]]
            if not idx:
                worst = float("inf")
                continue
            k = idx[0]
            a = (t27[k] - TARGET) / (t27[k] - t27[k + 1])
            lrs.append((f, LRS[k] + a * (LRS[k + 1] - LRS[k])))
            for t in (0, 70):
                v = data[f][(ci, k, t)] + a * (data[f][(ci, k + 1, t)] - data[f][(ci, k, t)])
                worst = max(worst, abs(v - TARGET))
            if f == "tt":
                sens = (t27[k] - t27[k + 1]) / (LRS[k + 1] - LRS[k])
        lr = " / ".join(f"{v:.1f}" for f, v in lrs if f in ("tt", "ss", "ff"))
        lines.append(f"| {c['wd']:g}/{c['ld']:g} | {c['wp']:g}/{c['lp']:g} | {c['wn']:g}/{c['ln']:g} | "
                     f"{worst * 1e3:.0f} | {lr} | {sens * 1e3:.0f} |")
    return lines


OLD_LATCH = {"I2P": (0.42, 2), "I2N": (1.0, 0.5)}   # the skew-only latch: detout inside the loop


def _skew_only(text: str) -> str:
    """The earlier latch: I3 drives detout, the feedback gate closes from detout, no caps."""
    out, skip = [], False
    for ln in text.splitlines():
        tok = ln.split()
        if ln.startswith("+"):
            if not skip:
                out.append(ln)
            continue
        skip = bool(tok) and tok[0] in ("XI4P", "XI4N", "XCY", "XCZ")
        if skip:
            continue
        if tok and tok[0] in ("XI3P", "XI3N", "XTN2", "XTP2"):
            ln = re.sub(r"\bz\b", "detout", ln)
        if tok and tok[0] in ("XI2P", "XI2N"):
            w, l = OLD_LATCH[tok[0][1:]]
            ln = re.sub(r"L=\S+ W=\S+", f"L={l} W={w}", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


def powerup():
    design = (BUILD / "netlist" / "detector.spice").read_text()
    variants = {"design (buffered loop, MOS caps)": design, "skew only (detout in the loop)": _skew_only(design)}
    pts = [(v, c, t, cl) for v in variants for c in FETS for t in TEMPS for cl in ("20f", "100f")]

    def one(p):
        name, c, t, cl = p
        wd = OUT / "powerup" / f"{list(variants).index(name)}_{c}_{t}_{cl}"
        wd.mkdir(parents=True, exist_ok=True)
        (wd / "det.spice").write_text(variants[name])
        half = 0
        for vcc in (3.0, 3.6):
            for tr, step, stop, at in (("1u", "1n", "1.2u", "1.19u"), ("100u", "100n", "110u", "109u")):
                deck = (f"* power-up\n.lib {corners.library(c)} {c}\n.temp {t}\n.include det.spice\n"
                        f"Vcc vcc 0 pwl(0 0 {tr} {vcc})\nVss vss 0 0\n"
                        "Xd vcc vss vcc t0 t1 t2 t3 t4 t5 detout detector\n"
                        + "".join(f"Vt{i} t{i} {'vcc' if 33 >> i & 1 else '0'} 0\n" for i in range(6))
                        + f"Cl detout 0 {cl}\n.control\ntran {step} {stop} uic\n"
                        f"meas tran dv find v(detout) at={at}\necho \"$&dv\" >> out.txt\n.endc\n.end\n")
                out = _ngspice(wd / f"{vcc}_{tr}", deck).split()
                half += int(not out or float(out[0]) < vcc / 2)
        return name, half

    counts = {}
    with ThreadPoolExecutor(jobs()) as pool:
        for name, half in pool.map(one, pts):
            counts[name] = counts.get(name, 0) + half
    n = len(pts) // len(variants) * 4
    return ["### Power-up with vcon high: half-drive states out of "
            f"{n} (15 corner/temp x 2 loads x 3.0/3.6 V x 1/100 us ramps; code 33)", "",
            "| latch | half at power-up |", "|---|---|"] + [f"| {k} | {v} |" for k, v in counts.items()]


def main():
    parts = [a for a in sys.argv[1:]] or ["sizing", "powerup"]
    OUT.mkdir(parents=True, exist_ok=True)
    for part in parts:
        lines = {"sizing": sizing, "powerup": powerup}[part]()
        (OUT / f"{part}.md").write_text("\n".join(lines) + "\n")
        print("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
