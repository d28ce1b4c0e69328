"""Independent check of the detector's pin contract against the project's own trip bench.

The contract (blocks/detector/README.md): pins `vcc vss vcon trim0..trim5 detout`; with vcon LOW the
detector senses and detout is HIGH below the trip (full drive) and LOW above it; with
vcon HIGH it idles (< 1 uA).  This test does not use the project's netlister, runner or
bench deck: it netlists blocks/detector/detector.sch with xschem into a temporary
folder, writes its own minimal ngspice deck (started, as every ngspice run of the repository,
through nudrel.core.ngspice: one thread), sweeps vcc with vcon held low and takes the
trip where v(detout) crosses vcc/2 (linear interpolation of the DC sweep).  The
project's static trip (trip_ramp_v of blocks/detector/tb_trip.spice through nudrel.sim.runner,
a 25 mV/us ramp: a second method, not a copy) must agree within
20 mV at tt/27, ss/70 and ff/0 at one trim code; the idle current with vcon high at 3.6 V
must be < 1 uA.
"""
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from nudrel.core import ngspice
from nudrel.core.tools import run, tool

REPO = Path(__file__).resolve().parent.parent
POINTS = [("tt", 27.0), ("ss", 70.0), ("ff", 0.0)]
TOL_V = 0.020
CODE = 32          # one trim code for both decks (mid-range; the pins are static inputs)
IDLE_MAX_A = 1e-6



def test_tools_present():  # a missing tool is a failure, never a skip
    assert os.environ.get("PDK_ROOT") and shutil.which("xschem") and shutil.which("ngspice"), \
        "needs PDK_ROOT, xschem and ngspice"


def _pdk():
    return Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")


def _netlist_detector(outdir: Path) -> Path:
    rc = _pdk() / "libs.tech" / "xschem" / "xschemrc"
    sch = REPO / "blocks" / "detector" / "detector.sch"
    p = run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl", "set top_is_subckt 1",
             "-o", outdir, "-N", "detector.spice", sch], timeout=600)
    out = outdir / "detector.spice"
    assert p.returncode == 0 and out.is_file(), p.stdout + p.stderr
    text = out.read_text()
    # the pin contract: the subckt's pins, in this order
    head = [l for l in text.splitlines() if l.lower().startswith(".subckt detector")]
    assert head and head[0].split()[2:] == ["vcc", "vss", "vcon", *(f"trim{i}" for i in range(6)),
                                            "detout"], head
    return out


DECK = """* detector contract check (independent deck)
.lib {lib} {corner}
.temp {temp}
.include {net}
Vcc vcc 0 3.3
Vss vss 0 0
Vcon vcon 0 0
{trim}
X1 vcc vss vcon trim0 trim1 trim2 trim3 trim4 trim5 detout detector
.control
dc Vcc 2.5 4.5 0.001
wrdata {wd}/sweep.txt v(detout)
alter Vcc dc = 3.6
alter Vcon dc = 3.6
op
print -i(Vcc) > {wd}/idle.txt
quit
.endc
.end
"""


def _own_point(tmp: Path, net: Path, corner: str, temp: float):
    wd = tmp / f"{corner}_{temp:g}"
    wd.mkdir()
    lib = _pdk() / "libs.tech" / "combined" / "sky130.lib.spice"
    bits = "\n".join(f"Vt{i} trim{i} {'vcc' if CODE >> i & 1 else 'vss'} 0" for i in range(6))
    (wd / "deck.spice").write_text(DECK.format(lib=lib, corner=corner, temp=temp, net=net, wd=wd,
                                               trim=bits))
    p = ngspice.run("deck.spice", wd, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    d = np.loadtxt(wd / "sweep.txt")
    vcc, det = d[:, 0], d[:, 1]
    s = det - vcc / 2
    # first high -> low crossing with rising vcc
    i = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    assert len(i), f"{corner}/{temp}: detout never crosses vcc/2 in 2.5-4.5 V"
    k = i[0]
    trip = vcc[k] + (vcc[k + 1] - vcc[k]) * s[k] / (s[k] - s[k + 1])
    assert det[0] > 0.9 * vcc[0], "detout must be HIGH (full drive) well below the trip"
    assert det[-1] < 0.1 * vcc[-1], "detout must be LOW (half drive) well above the trip"
    idle_txt = (wd / "idle.txt").read_text()
    idle = float(idle_txt.split("=")[-1].split()[0])
    return trip, idle


def _project_trips(folder: Path):
    from nudrel.netlist import xschem
    from nudrel.core import results
    from nudrel.sim import runner
    xschem.netlist("detector")
    # the project's bench takes each corner's trim code from the trim table of its results
    # folder: a table of the one code both decks use (kept out of build/results)
    folder.mkdir(parents=True, exist_ok=True)
    results.write(results.frame([("trim", "schematic", c, 27.0, float("nan"), -1, "trim_code",
                                  float(CODE)) for c in sorted({c for c, _ in POINTS})]),
                  "schematic_trim", folder)
    df = runner.run_bench("contract_trip", REPO / "blocks" / "detector" / "tb_trip.spice",
                          [(c, t, 3.3) for c, t in POINTS], quiet=True,
                          name="contract_trip", folder=folder, workdir=folder / "sim")
    t = df[df.figure == "trip_ramp_v"]
    return {(r.corner, r.temp): r.value for r in t.itertuples()}


def test_detector_pin_contract(tmp_path):
    net = _netlist_detector(tmp_path)
    with ThreadPoolExecutor(max_workers=len(POINTS) + 1) as pool:
        proj = pool.submit(_project_trips, tmp_path / "project")
        own = {pt: pool.submit(_own_point, tmp_path, net, *pt) for pt in POINTS}
        own = {pt: f.result() for pt, f in own.items()}
        proj = proj.result()
    for pt, (trip, idle) in own.items():
        print(f"{pt[0]}/{pt[1]:g}C: trip {trip:.4f} V (project {proj.get(pt, float('nan')):.4f} V), "
              f"idle {idle*1e9:.3g} nA")
        assert pt in proj, f"project bench gave no trip at {pt}"
        assert abs(trip - proj[pt]) <= TOL_V, \
            f"{pt}: independent trip {trip:.4f} V vs project {proj[pt]:.4f} V"
        assert abs(idle) < IDLE_MAX_A, \
            f"{pt}: idle current {idle:.3g} A with vcon high at 3.6 V"
