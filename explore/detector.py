#!/usr/bin/env python3
"""Design-space exploration of the trimmed supply detector (docs/ha_detector.md quotes it).

    make explore-detector              (python -m explore.detector [sizing] [powerup] [trim]
                                        [settling])

sizing   For candidate sizings of D1 (pfet diode), IP1/IN1 (INV1) the DC trip (vcon low) of the
         analog core (MP1, D1, a res_xhigh_po pull-down of length lr, INV1) is swept over lr at
         every FET corner and 0/27/70 C (nominal resistors: the trim absorbs the resistor
         corner as a length).  For each corner the length that puts the 27 C trip at TARGET is
         interpolated - what the per-die trim does - and the trip at 0 and 70 C at that length
         is the residual temperature error.  Candidates ranked by the worst error.
powerup  The latch's power-up state (vcon tied to vcc, vcc ramping 0 -> 3.0 / 3.6 V in 1 us and
         100 us, detout loaded with 20 fF and 100 fF) for the current design and the same with
         I2 symmetric (its long device at 0.42/0.5), on the schematic and the extracted detector
         (make pex first), at the 15 corner/temp points and under mismatch (fs/ss/tt_mm, 0/70 C,
         10 dies each, extracted view).
trim     The DC trip against the trim code 0..63 at tt/27, ss/70 and ff/0 C for the design and
         for the string without det_r_comp and with 2 um switches (2026-12-16): the steps the
         per-die trim can leave (table and docs/plots/trim_steps.png).
settling The strobed trip (one tstrobe strobe from idle decides half drive above it; 12-step
         bisection over 2.9-4.3 V, as tb_trip_strobed) against the static trip (vcc ramp at
         25 mV/us with vcon low, as tb_trip) at code 32, tt/27, ss/70, ff/0, sf/0 and fs/70 C,
         for the old detector (as drawn at commit f51f9fe: INV1 0.5/4 + 0.5/1 driving the latch,
         detout from y) and the current one, each on the schematic and with lumped wiring C on
         its nets (LUMPED, the R+C extraction of the old layout); the current one with 50 and
         100 ns strobes too (the offset is settling: it vanishes); each with one lumped C at a
         time (which node the offset comes from); and the current layout's R+C extraction
         when build/pex/detector_pex_rc.spice holds the current circuit.  The old circuit is a
         frozen description kept here (_old_detector, sizes of f51f9fe's blocks/design.toml),
         not rendered from git history; its netlist equals xschem's netlist of f51f9fe's
         detector.sch device for device (checked when the part was written).

Writes build/explore/detector/<part>.md and prints it.  Each ngspice process runs one corner
(or one point) with every candidate inside it; processes run on every core.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nudrel.core import design
from nudrel.sim import corners
from nudrel.core import ngspice
from nudrel.core.tools import BUILD, REPO, jobs, spice_lib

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
    (wd / "out.txt").unlink(missing_ok=True)
    (wd / "d.sp").write_text(deck)
    p = ngspice.run("d.sp", wd, timeout=4 * 3600)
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


def _i2_symmetric(text: str, extracted: bool) -> str:
    """The latch with I2 symmetric: I2's long device (the power-up skew; since the latch was
    mirrored on 2026-12-18 its nfet, 0.42/det_i2n_l) at 0.42/0.5 like the other.  In the
    extracted netlist I2N is the one nfet of that W and L (instance names are Magic's)."""
    ln = design.sizes()["det_i2n_l"]
    if not extracted:
        new, n = re.subn(r"^(XI2N .*)L=\S+", r"\1L=0.5", text, flags=re.M)
    else:
        new, n = re.subn(rf"^(X\S+ .*nfet_g5v0d10v5 .*w=0\.42 l=){ln:g}( .*)$", r"\g<1>0.5\2",
                         text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"I2N not found once in the {'extracted' if extracted else 'schematic'}"
                           f" detector ({n} matches)")
    return new


def _ramps(wd: Path, net: str, corner: str, temp, load: str, seed=None) -> int:
    """Half-drive states after the four ramps (3.0 / 3.6 V x 1 / 100 us), vcon tied to vcc."""
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "det.spice").write_text(net)
    half = 0
    for vcc in (3.0, 3.6):
        for tr, step, stop, at in (("1u", "1n", "1.2u", "1.19u"), ("100u", "100n", "110u", "109u")):
            deck = (f"* power-up\n.lib {corners.library(corner)} {corner}\n.temp {temp}\n"
                    + (f".option seed={seed}\n" if seed is not None else "")
                    + f".include ../det.spice\nVcc vcc 0 pwl(0 0 {tr} {vcc})\nVss vss 0 0\n"
                    "Xd vcc vss vcc t0 t1 t2 t3 t4 t5 detout detector\n"
                    + "".join(f"Vt{i} t{i} {'vcc' if 33 >> i & 1 else '0'} 0\n" for i in range(6))
                    + f"Cl detout 0 {load}\n.control\ntran {step} {stop} uic\n"
                    f"meas tran dv find v(detout) at={at}\necho \"$&dv\" >> out.txt\n.endc\n.end\n")
            out = _ngspice(wd / f"{vcc}_{tr}", deck).split()
            half += int(not out or float(out[0]) < vcc / 2)
    return half


MC_PTS = [(c, t) for c in ("fs_mm", "ss_mm", "tt_mm") for t in (0, 70)]
MC_DIES = 10


def powerup():
    """Power-up state of latch variants on the schematic and the extracted detector (make pex
    first), at the 15 corner/temp points (20 and 100 fF on detout) and under mismatch."""
    sch = (BUILD / "netlist" / "detector.spice").read_text()
    pex_path = BUILD / "pex" / "detector_pex.spice"
    if not pex_path.is_file():
        raise SystemExit(f"explore powerup: {pex_path} missing (run make pex)")
    pex = pex_path.read_text()
    # (the skew-only latch of before 2026-12-16, detout inside the loop, is not rebuilt from the
    # mirrored latch of 2026-12-18: its table in docs/ha_detector.md is of that date)
    variants = {("design", "schematic"): sch,
                ("I2 symmetric", "schematic"): _i2_symmetric(sch, False),
                ("design", "extracted"): pex,
                ("I2 symmetric", "extracted"): _i2_symmetric(pex, True)}
    keys = list(variants)
    pts = [("c", k, c, t, cl, None) for k in keys for c in FETS for t in TEMPS for cl in ("20f", "100f")]
    pts += [("mc", k, c, t, "20f", 100 + s) for k in keys if k[1] == "extracted"
            for c, t in MC_PTS for s in range(MC_DIES)]

    def one(p):
        kind, k, c, t, cl, seed = p
        wd = OUT / "powerup" / f"{keys.index(k)}_{c}_{t}_{cl}_{seed}"
        return kind, k, _ramps(wd, variants[k], c, t, cl, seed)

    half, total = {}, {}
    with ThreadPoolExecutor(jobs()) as pool:
        for kind, k, h in pool.map(one, pts):
            half[(kind, k)] = half.get((kind, k), 0) + h
            total[(kind, k)] = total.get((kind, k), 0) + 4
    lines = ["### Power-up with vcon high: half-drive states (code 33; 3.0/3.6 V x 1/100 us ramps)",
             "", "corners: 15 corner/temp x 20/100 fF on detout; Monte Carlo: "
             f"{', '.join(f'{c}/{t} C' for c, t in MC_PTS)}, {MC_DIES} dies each (seeds 100..), "
             "20 fF, extracted view", "",
             "| latch | view | corners: half / ramps | Monte Carlo: half / ramps |", "|---|---|---|---|"]
    for k in keys:
        mc = f"{half[('mc', k)]} / {total[('mc', k)]}" if ("mc", k) in total else "-"
        lines.append(f"| {k[0]} | {k[1]} | {half[('c', k)]} / {total[('c', k)]} | {mc} |")
    return lines


TRIM_PTS = [("tt", 27), ("ss", 70), ("ff", 0)]


def _uncompensated(text: str) -> str:
    """The trim of 2026-12-16: segments det_r_step * 2^i (no det_r_comp), switches W 2."""
    z = design.sizes()
    text, n = re.subn(r"^(XR[0-9]+ .*)L=(\S+)",
                      lambda m: f"{m.group(1)}L={float(m.group(2)) - z['det_r_comp']:.3f}",
                      text, flags=re.M)
    text, k = re.subn(r"^(XMS[0-9]+ .*)W=\S+", r"\g<1>W=2", text, flags=re.M)
    if n != design.trim_bits() or k != design.trim_bits():
        raise RuntimeError(f"trim segments/switches not found ({n}/{k})")
    return text


def _trim_deck(corner, temp, codes) -> str:
    L = [f"* trip vs trim code\n.lib {corners.library(corner)} {corner}\n.temp {temp}\n"
         ".include det.spice\nVcc vcc 0 3.3\nVss vss 0 0\nVcon vcon 0 0\n"]
    L += [f"Vt{k} trim{k} 0 0\n" for k in range(6)]
    L.append("Xd vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector\n"
             "Cl detout 0 5f\n.control\n")
    for c in codes:
        L += [f"alter Vt{k} dc = {5 if c >> k & 1 else 0}\n" for k in range(6)]
        L.append("let tr=-1\ndc Vcc 2.6 4.6 0.002\nlet dd=v(detout)-v(vcc)/2\n"
                 f"meas dc tr when dd=0 fall=1\necho \"{c} $&tr\" >> out.txt\ndestroy all\n")
    L.append("quit\n.endc\n.end\n")
    return "".join(L)


def trim():
    """DC trip (vcon low) against the trim code 0..63, the design against the uncompensated
    string, at tt/27, ss/70 and ff/0 C: the carry steps that the per-die trim can leave."""
    sch = (BUILD / "netlist" / "detector.spice").read_text()
    variants = {"design (comp, switch W 3)": sch, "uncompensated (2026-12-16)": _uncompensated(sch)}
    chunks = [list(range(i, 64, 8)) for i in range(8)]
    jobs_ = [(v, c, t, ch) for v in variants for c, t in TRIM_PTS for ch in chunks]

    def one(j):
        v, c, t, ch = j
        wd = OUT / "trim" / f"{list(variants).index(v)}_{c}_{t}_{ch[0]}"
        wd.mkdir(parents=True, exist_ok=True)
        (wd / "det.spice").write_text(variants[v])
        res = {}
        for line in _ngspice(wd, _trim_deck(c, t, ch)).splitlines():
            code, tr = line.split()
            if float(tr) > 0:
                res[int(code)] = float(tr)
        return (v, c, t), res

    data = {}
    with ThreadPoolExecutor(jobs()) as pool:
        for key, res in pool.map(one, jobs_):
            data.setdefault(key, {}).update(res)
    lines = ["### Trim map: DC trip against the code (vcon low), steps in mV", "",
             "largest step over codes 10-47 (the codes the corners' dies are given); carry "
             "excess = a step over the mean of its two neighbours, largest over 10-47", "",
             "| string | point | trip code 0 / 63 (V) | step 31 -> 32 | largest step | "
             "largest carry excess |", "|---|---|---|---|---|---|"]
    for (v, c, t), res in data.items():
        st = {k: (res[k] - res[k - 1]) * 1e3 for k in range(1, 64) if k in res and k - 1 in res}
        rng = [k for k in range(11, 48) if k in st]
        exc = [st[k] / ((st[k - 1] + st[k + 1]) / 2) for k in rng if k - 1 in st and k + 1 in st]
        top = f"{res[63]:.3f}" if 63 in res else "> 4.6"
        lines.append(f"| {v} | {c}/{t} C | {res.get(0, float('nan')):.3f} / {top} | "
                     f"{st.get(32, float('nan')):.1f} | {max(st[k] for k in rng):.1f} | "
                     f"{max(exc):.2f} |")
    _trim_plot(data)
    return lines


def _trim_plot(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for (v, c, t), res in data.items():
        ks = sorted(k for k in res if k > 0 and k - 1 in res)
        ax.plot(ks, [(res[k] - res[k - 1]) * 1e3 for k in ks], "-" if "design" in v else ":",
                label=f"{v.split(' (')[0]}, {c}/{t} C")
    ax.set_xlabel("trim code (step from code - 1)")
    ax.set_ylabel("trip step (mV)")
    ax.set_xlim(0, 63)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Detector trim: DC trip step per code (make explore-detector trim)", fontsize=9)
    fig.tight_layout()
    fig.savefig(REPO / "docs" / "plots" / "trim_steps.png", dpi=150)
    plt.close(fig)


SETTLE_PTS = [("tt", 27), ("ss", 70), ("ff", 0), ("sf", 0), ("fs", 70)]
SETTLE_CODE = 32
SETTLE_LONG = [50e-9, 100e-9]           # strobes long enough for the decision to settle
BISECT = (2.9, 4.3, 12)                 # tb_trip_strobed's window and steps (0.34 mV)
# per-net wiring C (fF) that the R+C extraction of the old layout gave (2026-12-17): the
# schematic plus these is the stand-in for a layout the current circuit does not have yet
LUMPED = {"n2": 7.4, "y": 5.8, "z": 5.0, "x": 2.3, "o1": 0.5}
ALONE = ["n2", "x", "y", "z"]
# the detector as drawn at commit f51f9fe (its blocks/design.toml): INV1 0.5/4 + 0.5/1 drives
# TG1 and the latch directly, I2's pfet long, I3's pfet wide, detout buffered from y
OLD_SIZES = dict(det_d1_w=1.0, det_d1_l=4.0, det_ip1_w=0.5, det_ip1_l=4.0, det_in1_w=0.5,
                 det_in1_l=1.0, det_i2p_l=2.0, det_r_base=9.5, det_r_step=0.55,
                 det_r_comp=0.12, det_sw_w=3.0)
_FET = ("X{n} {d} {g} {s} {b} sky130_fd_pr__{t}fet_g5v0d10v5 L={l:g} W={w:g} nf=1 "
        "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
        "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def _old_detector() -> str:
    """The detector of f51f9fe, with the pins of today's (unchanged since)."""
    z = OLD_SIZES
    f = [("M1_p", "p", "vconb", "vcon", "vcc", "vcc", 0.84, 0.5),
         ("M1_n", "n", "vconb", "vcon", "vss", "vss", 0.42, 0.5),
         ("M3_p", "p", "vcond", "vconb", "vcc", "vcc", 0.84, 0.5),
         ("M3_n", "n", "vcond", "vconb", "vss", "vss", 0.42, 0.5),
         ("MP1", "p", "a", "vcond", "vcc", "vcc", 1.0, 0.5),
         ("D1", "p", "n2", "n2", "a", "vcc", z["det_d1_w"], z["det_d1_l"])]
    res, top = [], "n2"
    for i in reversed(range(6)):
        res.append(f"XR{i} r{i} {top} vss sky130_fd_pr__res_xhigh_po_0p35 "
                   f"L={round(z['det_r_step'] * 2 ** i + z['det_r_comp'], 3):g} mult=1 m=1")
        f.append((f"MS{i}", "n", top, f"trim{i}", f"r{i}", "vss", z["det_sw_w"], 0.5))
        top = f"r{i}"
    res.append(f"XRB vss {top} vss sky130_fd_pr__res_xhigh_po_0p35 L={z['det_r_base']:g} "
               "mult=1 m=1")
    f += [("IP1", "p", "o1", "n2", "vcc", "vcc", z["det_ip1_w"], z["det_ip1_l"]),
          ("IN1", "n", "o1", "n2", "vss", "vss", z["det_in1_w"], z["det_in1_l"]),
          ("TN1", "n", "x", "vconb", "o1", "vss", 0.42, 0.5),
          ("TP1", "p", "x", "vcon", "o1", "vcc", 0.42, 0.5),
          ("I2P", "p", "y", "x", "vcc", "vcc", 0.42, z["det_i2p_l"]),
          ("I2N", "n", "y", "x", "vss", "vss", 0.42, 0.5),
          ("I3P", "p", "z", "y", "vcc", "vcc", 1.68, 0.5),
          ("I3N", "n", "z", "y", "vss", "vss", 0.42, 0.5),
          ("TN2", "n", "x", "vcon", "z", "vss", 0.42, 1.0),
          ("TP2", "p", "x", "vconb", "z", "vcc", 0.42, 1.0),
          ("I4P", "p", "detout", "y", "vcc", "vcc", 1.68, 0.5),
          ("I4N", "n", "detout", "y", "vss", "vss", 0.84, 0.5),
          ("CY", "n", "vss", "y", "vss", "vss", 1.0, 1.0),
          ("CZ", "p", "vcc", "z", "vcc", "vcc", 1.0, 1.0)]
    lines = [_FET.format(n=n, t=t, d=d, g=g, s=s, b=b, w=w, l=l) for n, t, d, g, s, b, w, l in f]
    return ("* the detector as drawn at commit f51f9fe (explore/detector.py, settling)\n"
            ".subckt detector vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout\n"
            + "\n".join(lines + res) + "\n.ends\n")


def _renamed(text: str, name: str, caps=()) -> str:
    """The detector subcircuit as `name`, with LUMPED C (fF, to vss) on the nets in caps."""
    text, n = re.subn(r"^\.subckt\s+detector\b", f".subckt {name}", text, flags=re.M | re.I)
    if n != 1:
        raise RuntimeError(f"{name}: .subckt detector found {n} times")
    # the C go inside the detector's own .subckt, before the first .ends after its header
    end = re.compile(r"^\.ends\b", re.M | re.I).search(text, text.index(f".subckt {name}"))
    c = "".join(f"Cw_{net} {net} vss {LUMPED[net]:g}f\n" for net in caps)
    return text[:end.start()] + c + text[end.start():]


def _strobe_params() -> dict:
    """tstrobe, tvr, tdec (s) from blocks/detector/strobe.spice, the strobe contract."""
    text = (REPO / "blocks" / "detector" / "strobe.spice").read_text()
    si = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    out = {}
    for line in re.findall(r"^\.param (.*)$", text, flags=re.M):
        for k, v in re.findall(r"(\w+)=(\S+)", line):
            out[k] = float(v[:-1]) * si[v[-1]] if v[-1] in si else float(v)
    return out


def _pins(k) -> str:
    code = " ".join(f"vcc{k}" if SETTLE_CODE >> i & 1 else "0" for i in range(6))
    return f"vcc{k} 0 vcon{k} {code} detout{k}"


def _strobed_deck(corner, temp, subs: str, runs) -> str:
    """Every run (subckt, strobe length) on its own supply and strobe in one transient; one
    bisection per run, all stepped together: each step a fresh transient from idle."""
    sp = _strobe_params()
    lo, hi, steps = BISECT
    tvr, tdec = sp["tvr"], sp["tdec"]
    reads = [5e-9 + 1.5 * tvr + ts + tdec for _, ts in runs]   # vcon's rise crosses vcc/2
    L = [f"* strobed trip, {len(runs)} runs\n.lib {corners.library(corner)} {corner}\n"
         f".temp {temp}\n.option klu\n{subs}"]
    for k, (sub, ts) in enumerate(runs):
        e1, e2, e3 = 5e-9 + tvr, 5e-9 + tvr + ts, 5e-9 + 2 * tvr + ts
        L.append(f".param vcc{k}=3.3\nVcc{k} vcc{k} 0 {{vcc{k}}}\nVcon{k} vcon{k} 0 pwl(0 "
                 f"{{vcc{k}}} 5n {{vcc{k}}} {e1:.4g} 0 {e2:.4g} 0 {e3:.4g} {{vcc{k}}})\n"
                 f"X{k} {_pins(k)} {sub}\nCl{k} detout{k} 0 20f\n")
    L.append(".control\n")
    L += [f"let lo{k} = {lo}\nlet hi{k} = {hi}\n" for k in range(len(runs))]
    L.append(f"let k = 0\nwhile k < {steps}\n")
    for k in range(len(runs)):
        L.append(f"  let mid{k} = (lo{k} + hi{k}) / 2\n  alterparam vcc{k} = $&mid{k}\n")
    L.append(f"  reset\n  tran 20p {max(reads) + 3e-9:.4g}\n")
    L += [f"  meas tran dv{k} find v(detout{k}) at={reads[k]:.4g}\n" for k in range(len(runs))]
    L.append("  setplot const\n")
    L += [f"  let dv{k} = tran1.dv{k}\n" for k in range(len(runs))]
    L.append("  destroy tran1\n")
    for k in range(len(runs)):   # detout high = full drive: the trip is above mid
        L.append(f"  if dv{k} gt const.mid{k} / 2\n    let lo{k} = mid{k}\n  else\n"
                 f"    let hi{k} = mid{k}\n  end\n")
    L.append("  let k = k + 1\nend\n")
    L += [f"echo \"{k} $&lo{k} $&hi{k}\" >> out.txt\n" for k in range(len(runs))]
    L.append("quit\n.endc\n.end\n")
    return "".join(L)


def _static_deck(corner, temp, subs: str, names) -> str:
    """tb_trip's rising ramp (2.5 -> 4.5 V at 25 mV/us, vcon low) under every subckt at once."""
    L = [f"* static trip, {len(names)} detectors\n.lib {corners.library(corner)} {corner}\n"
         f".temp {temp}\n.option klu\n{subs}Vcc vcc 0 pwl(0 2.5 0.1u 2.5 80.1u 4.5)\n"]
    code = " ".join("vcc" if SETTLE_CODE >> i & 1 else "0" for i in range(6))
    L += [f"X{k} vcc 0 0 {code} detout{k} {n}\nCl{k} detout{k} 0 5f\n"
          for k, n in enumerate(names)]
    L.append(".control\ntran 2n 80.1u 0 20n\n")
    for k in range(len(names)):
        L.append(f"let tr{k} = -1\nlet dd{k} = v(detout{k}) - v(vcc)/2\n"
                 f"meas tran tr{k} find v(vcc) when dd{k}=0 fall=1\n"
                 f"echo \"{k} $&tr{k}\" >> out.txt\n")
    L.append("quit\n.endc\n.end\n")
    return "".join(L)


def _fets(text: str) -> dict:
    """Kit devices by model in a netlist (instance lines only)."""
    out = {}
    for m in re.findall(r"^X\S*\s[^\n]*?sky130_fd_pr__(\w+)", text, flags=re.M):
        out[m] = out.get(m, 0) + 1
    return out


def settling():
    """Strobed trip, static trip and their difference (the decision's settling in one strobe)
    for the old and the current detector, schematic and lumped wiring C, at SETTLE_PTS."""
    from nudrel.report.datasheet import source
    sp = _strobe_params()
    new = (BUILD / "netlist" / "detector.spice").read_text()
    old = _old_detector()
    pex_path = BUILD / "pex" / "detector_pex_rc.spice"
    pex, pex_note = None, f"not measured: {pex_path.relative_to(REPO)} missing (make pex)"
    if pex_path.is_file():
        pex = pex_path.read_text()
        if _fets(pex) != _fets(new):   # an extraction of a layout without IA is not this circuit
            pex, pex_note = None, (f"not measured: {pex_path.relative_to(REPO)} holds devices "
                                   f"{_fets(pex_path.read_text())}, the schematic {_fets(new)}: "
                                   "not the current circuit (redraw the layout, make pex)")
    # circuits: (detector, view) -> subckt text; views "sch", "C" (all LUMPED), "C n2" (one)
    circ = {("old", "sch"): _renamed(old, "d_old", ()),
            ("old", "C"): _renamed(old, "d_old_c", LUMPED),
            ("new", "sch"): _renamed(new, "d_new", ()),
            ("new", "C"): _renamed(new, "d_new_c", LUMPED)}
    circ.update({(det, f"C {n}"): _renamed(text, f"d_{det}_{n}", [n])
                 for det, text in (("old", old), ("new", new)) for n in ALONE})
    names = {key: re.search(r"^\.subckt (\S+)", t, flags=re.M).group(1) for key, t in circ.items()}
    subs = "".join(circ.values())
    ts0 = sp["tstrobe"]
    groups = [("strobed", list(circ), [ts0]),
              ("long", [("new", "sch"), ("new", "C")], SETTLE_LONG),
              ("static", list(circ), [None])]
    jobs_ = [(g, c, t) for g, _, _ in groups for c, t in SETTLE_PTS]
    if pex is not None:
        jobs_ += [(g, c, t) for g in ("pex strobed", "pex static") for c, t in SETTLE_PTS]

    def one(j):
        g, c, t = j
        wd = OUT / "settling" / f"{g.replace(' ', '_')}_{c}_{t}"
        if g.startswith("pex"):
            runs = [(("new", "pex"), ts0 if g.endswith("strobed") else None)]
            text = _renamed(pex, "d_pex")
            sub = "d_pex"
        else:
            _, keys, tss = next(x for x in groups if x[0] == g)
            runs = [(key, ts) for key in keys for ts in tss]
            text = "".join(circ[key] for key in keys)
            sub = None
        if runs[0][1] is None:
            deck = _static_deck(c, t, text, [sub or names[key] for key, _ in runs])
        else:
            deck = _strobed_deck(c, t, text, [(sub or names[key], ts) for key, ts in runs])
        res = {}
        for line in _ngspice(wd, deck).splitlines():
            k, *v = line.split()
            key, ts = runs[int(k)]
            try:
                v = [float(x) for x in v]
            except ValueError:
                v = [float("nan")] * len(v)
            res[(key, ts, c, t)] = v
        if len(res) != len(runs):
            raise RuntimeError(f"{wd}: {len(res)} of {len(runs)} results")
        return res

    raw = {}
    with ThreadPoolExecutor(jobs()) as pool:
        for r in pool.map(one, jobs_):
            raw.update(r)
    odd = {}   # a failed point, once however often the tables read it
    lo, hi, steps = BISECT

    def strobed(key, ts, c, t):
        a, b = raw[(key, ts, c, t)]
        if not (lo < a and b < hi):   # an end never moved (or no result): outside the window
            odd[f"{key[0]} {key[1]} {ts * 1e9:g} ns {c}/{t} C: strobed trip outside "
                f"{lo}-{hi} V"] = 1
            return float("nan")
        return (a + b) / 2

    def static(key, c, t):
        v = raw[(key, None, c, t)][0]
        if not 2.5 < v < 4.5:
            odd[f"{key[0]} {key[1]} {c}/{t} C: no static trip on the ramp"] = 1
            return float("nan")
        return v

    def mv(x):
        return "fail" if x != x else f"{x * 1e3:.1f}"

    z = design.sizes()
    pts = " | ".join(f"{c}/{t} C" for c, t in SETTLE_PTS)
    lumped = ", ".join(f"{n} +{v:g}" for n, v in LUMPED.items())
    lines = [f"command: make explore-detector (python -m explore.detector settling); "
             f"{source()}", "",
             f"trim code {SETTLE_CODE}; strobed trip: the supply above which one strobe of "
             f"tstrobe = {ts0 * 1e9:g} ns from idle decides half drive (bisection {lo}-{hi} V, "
             f"{steps} steps, {(hi - lo) / 2 ** steps * 1e3:.2f} mV; read tdec after vcon "
             "rises); static trip: vcc ramp 25 mV/us with vcon low (tb_trip's rising half, "
             "lag ~1 mV); settling = strobed - static.  old = the detector of commit f51f9fe "
             "(INV1 0.5/4 + 0.5/1 into the latch, detout from y); new = the current netlist "
             f"(IA after INV1 {z['det_ip1_w']:g}/{z['det_ip1_l']:g} + {z['det_in1_w']:g}/"
             f"{z['det_in1_l']:g}).  +C = lumped wiring C to vss (fF): {lumped}.",
             "", "### 1. Strobed and static trip, old and new detector", "",
             "| detector | view | point | static trip (V) | strobed trip (V) | settling (mV) |",
             "|---|---|---|---|---|---|"]
    for det in ("old", "new"):
        for view, label in (("sch", "schematic"), ("C", "schematic + C")):
            for c, t in SETTLE_PTS:
                s, st = strobed((det, view), ts0, c, t), static((det, view), c, t)
                lines.append(f"| {det} | {label} | {c}/{t} C | {st:.4f} | {s:.4f} | "
                             f"{mv(s - st)} |")
    lines += ["", "### 2. New detector: settling (mV) against the strobe length", "",
              f"| view | strobe | {pts} |", "|---|---|" + "---|" * len(SETTLE_PTS)]
    for view, label in (("sch", "schematic"), ("C", "schematic + C")):
        for ts in [ts0] + SETTLE_LONG:
            cells = [mv(strobed(("new", view), ts, c, t) - static(("new", view), c, t))
                     for c, t in SETTLE_PTS]
            lines.append(f"| {label} | {ts * 1e9:g} ns | " + " | ".join(cells) + " |")
    lines += ["", f"### 3. Settling (mV) with each lumped C alone ({ts0 * 1e9:g} ns strobe): "
              "which node the offset comes from", "", f"| detector | lumped C | {pts} |",
              "|---|---|" + "---|" * len(SETTLE_PTS)]
    for det in ("old", "new"):
        for view, label in ([("sch", "none")] + [(f"C {n}", f"{n} +{LUMPED[n]:g} fF")
                                                 for n in ALONE] + [("C", "all")]):
            cells = [mv(strobed((det, view), ts0, c, t) - static((det, view), c, t))
                     for c, t in SETTLE_PTS]
            lines.append(f"| {det} | {label} | " + " | ".join(cells) + " |")
    lines += ["", f"### 4. New detector, R+C extraction of the current layout "
              f"({ts0 * 1e9:g} ns strobe)", ""]
    if pex is None:
        lines.append(pex_note)
    else:
        lines += ["| point | static trip (V) | strobed trip (V) | settling (mV) |",
                  "|---|---|---|---|"]
        for c, t in SETTLE_PTS:
            s, st = strobed(("new", "pex"), ts0, c, t), static(("new", "pex"), c, t)
            lines.append(f"| {c}/{t} C | {st:.4f} | {s:.4f} | {mv(s - st)} |")
    if odd:
        lines += ["", "Failed points (a failure, not a value):", ""] + [f"- {o}" for o in odd]
    return lines


def main():
    parts = [a for a in sys.argv[1:]] or ["sizing", "powerup", "trim", "settling"]
    OUT.mkdir(parents=True, exist_ok=True)
    for part in parts:
        lines = {"sizing": sizing, "powerup": powerup, "trim": trim, "settling": settling}[part]()
        (OUT / f"{part}.md").write_text("\n".join(lines) + "\n")
        print("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
