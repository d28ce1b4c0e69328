"""Write-and-read pattern test of the 8x8 array (blocks/array8), transistor level against
the behavioural Verilog (verilog/array8.v + verilog/tb_pattern.v).

Sequences (every cell; one access = one 4-bit word, one bit per column pair):
  checkerboard   write (r+j)%2 everywhere, read all
  inverse        write 1-(r+j)%2, read all
  march          write 0 everywhere, read all, write 1 everywhere, read all
Addressing order within a pass: col 0 rows 0..7, then col 1 rows 0..7 (as verilog/tb_slice.v).

Per supply/corner point one ngspice process (nudrel.sim.runner.run_job, so its errors name the
deck and the point), all points in parallel.  The deck first strobes the detector
(vcon low 0.2-2.2 us, as tb_write_decided), then runs the accesses, each of TCYC:
  0            pcb falls (precharge/EQ on; din set)     TPRE     pcb rises
  TPRE+0.5     wl<row>, sel<col> (and we) rise  = ta
  write:  we falls at ta+4.0;   read: se rises at ta+3.0, dout sampled at ta+4.3
  ta+4.5       wl, sel, se fall;  TCYC = TPRE+5.5
TPRE = max(4.5 ns, T_PRECHARGE_PS + 0.5 ns) of the behavioural model's timing.vh, so that
the Verilog sees a valid precharge (its T_PRECHARGE_PS is the 128-row column's).
A read bit is dout_p > vcc/2.  Besides the reads, every cell's q-qb is sampled after each
pass (catches half-select flips and read disturb even when a read happens to agree),
and dl-dlb at sense enable (the sense margin).

Points (full form): 3.0 V and 3.6 V at tt/27 C and at ss/70 C.  The detector decides full
drive at 3.0 V and half drive at 3.6 V at both (blocks/detector/README: trip 3.11-3.75 V;
3.6 V decides half at 27 and 70 C for every corner, full at 0 C).
"""
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .pattern_deck import (COLS, DUT, FULL_POINTS, PAIRS, ROWS, SEQUENCES, SHORT_POINTS, T_WE,
                           WORKDIR, PatternError, deck, operations, stuck_netlists)
from .pattern_verilog import agreement, run_verilog, timing
from ..core import results
from ..sim import runner, trim
from ..core.tools import REPO


# ---------------------------------------------------------------- results
@dataclass
class PointResult:
    corner: str
    temp: float
    vcc: float
    full: bool                      # detector decision (detout high)
    reads: dict                     # (npass, row, j) -> bit read
    expected: dict                  # (npass, row, j) -> expected bit
    state_err: list                 # (npass, row, j) whose q disagrees after the pass
    min_dv: float                   # smallest |dl-dlb| at sense enable (V)
    seconds: float = 0.0

    @property
    def tag(self):
        return f"{self.corner}/{self.temp:g}C/{self.vcc:g}V"

    def errors(self):
        return sorted(k for k in self.expected if self.reads.get(k) != self.expected[k])

    def with_expected(self, override):
        """A copy whose expectations are replaced by override ((npass, row, j) -> bit)."""
        from dataclasses import replace
        return replace(self, expected={**self.expected, **override})

    def error_map(self):
        m = [[0] * COLS for _ in range(ROWS)]
        for _, r, j in self.errors():
            m[r][j] += 1
        return m


def analyse(ops, vals, corner, temp, vcc, expected_override=None):
    """vals: figure -> value.  Reads vs the written pattern (expected_override: (npass,
    row, j) -> bit replaces the expectation, for the negative test)."""
    reads, exp, dvs = {}, {}, []
    for op in ops:
        if op.kind != "r":
            continue
        for p in range(PAIRS):
            tag = f"p{op.npass}_r{op.row}_c{op.col}_k{p}"
            key = (op.npass, op.row, 2 * p + op.col)
            reads[key] = int(vals[f"rd_{tag}"] > vcc / 2)
            exp[key] = op.data[p]
            dvs.append(abs(vals[f"dv_{tag}"]))
    if expected_override:
        exp.update(expected_override)
    # cell state after every pass: the pattern of the last write pass
    written, state_err = {}, []
    npasses = sorted({op.npass for op in ops})
    for npass in npasses:
        po = [op for op in ops if op.npass == npass]
        if po[0].kind == "w":
            written = {(op.row, 2 * p + op.col): op.data[p] for op in po for p in range(PAIRS)}
        for (r, j), b in written.items():
            if int(vals[f"q_p{npass}_r{r}_j{j}"] > 0) != b:
                state_err.append((npass, r, j))
    return PointResult(corner, temp, vcc, vals["detout"] > vcc / 2, reads, exp, state_err,
                       min(dvs) if dvs else math.nan)


def trim_codes(points, workdir=WORKDIR):
    """Trim the array's detector at each corner the run uses, as the tester would (the trim
    bench, 27 C), into <workdir>/trim: every point's deck then wires its die's code."""
    from ..sim import benches
    b = benches.get("trim")
    corners = sorted({c for c, _, _ in points})
    df = runner.run_bench("trim", b.path, [(c, 27.0, 3.3) for c in corners], quiet=True,
                          folder=Path(workdir) / "trim", workdir=Path(workdir) / "trim" / "sim")
    codes = {r.corner: int(r.value) for r in df[df.figure == "trim_code"].itertuples()}
    print("pattern: trim codes " + ", ".join(f"{c} {codes[c]}" for c in corners), flush=True)
    return codes


def run_point(ops, point, tm, netlists=None, workdir=WORKDIR, tag=""):
    corner, temp, vcc = point
    # one folder per point: two corners at the same supply must not share a deck file
    wd = Path(workdir) / f"{corner}_{temp:g}C_{vcc:g}V{tag}"
    wd.mkdir(parents=True, exist_ok=True)
    dpath = wd / "pattern.spice"
    dpath.write_text(deck(ops, vcc, tm))
    figs, dut = runner.header(dpath)
    incs = []
    for b in dut:
        p = Path((netlists or {}).get(b) or runner.netlist_path(b, "schematic"))
        if not p.is_file():
            raise PatternError(f"pattern deck {dpath} at {corner}/{temp:g}C/{vcc:g}V: netlist of "
                               f"'{b}' missing: {p} (run 'make netlist' first)")
        incs.append(f".include {p}")
    job = runner.Job(f"pattern{tag}", dpath, corner, float(temp), [float(vcc)])
    try:   # the code the tester gave this corner's die (trim_codes() ran the trim bench)
        job.trim = trim.code_for(trim.table(Path(workdir) / "trim", "schematic"), corner)
    except trim.TrimError as e:
        raise PatternError(f"pattern at {corner}/{temp:g}C: {e}")
    t0 = time.time()
    rows = runner.run_job(job, figs, "\n".join(incs), wd, "schematic")
    vals = {r[6]: r[7] for r in rows}
    res = analyse(ops, vals, corner, float(temp), float(vcc))
    res.seconds = time.time() - t0
    return res


def run_spice(ops, points, tm, netlists=None, workdir=WORKDIR, tag=""):
    with ThreadPoolExecutor(max_workers=max(1, len(points))) as pool:
        futs = [pool.submit(run_point, ops, pt, tm, netlists, workdir, tag) for pt in points]
        return [f.result() for f in futs]



def report(results, ops):
    lines, total = [], 0
    for res in results:
        errs = res.errors()
        total += len(errs)
        nr = len(res.expected)
        lines.append(f"  {res.tag:<16} drive {'full' if res.full else 'half'}: "
                     f"{nr - len(errs)}/{nr} reads correct, {len(res.state_err)} cell-state "
                     f"mismatches, min sense dV {res.min_dv * 1000:.0f} mV, {res.seconds:.0f} s")
        if errs:
            m = res.error_map()
            lines.append("    error map (rows 0-7 down, columns 0-7 across):")
            lines += ["      " + " ".join(f"{x:d}" if x else "." for x in row) for row in m]
            for npass, r, j in errs[:10]:
                pat = [op.pattern for op in ops if op.npass == npass][0]
                lines.append(f"    FAIL cell row {r} col {j} pass {npass} ({pat}): read "
                             f"{res.reads[(npass, r, j)]} expected {res.expected[(npass, r, j)]}")
        for npass, r, j in res.state_err[:5]:
            lines.append(f"    cell row {r} col {j} holds the wrong value after pass {npass}")
    return total, lines


def record(inc):
    """What the pattern table came from, so that check refuses it once any of it changes: the
    array's netlist, the Verilog and its timing (from the model's parameters), and the code
    that writes the decks (the deck is generated, not a file of blocks/)."""
    from ..model import params
    here = Path(__file__).parent
    files = [REPO / "verilog" / "array8.v", REPO / "verilog" / "tb_pattern.v",
             Path(inc) / "timing.vh", params.PARAMS,
             here / "pattern.py", here / "pattern_deck.py", here / "pattern_verilog.py"]
    return {"bench": "pattern", "view": "schematic", "inputs": results.file_inputs(files),
            "netlists": {results.rel(p): results.netlist_digest(p) for p in
                         (runner.netlist_path(b, "schematic") for b in DUT)}}


def main(short=False, points=None, plot=None, verilog=True, stuck=None):
    """stuck: (row, column) of a cell planted stuck-at-0 in a scratch netlist
    (build/pattern/stuck/); the run must then FAIL at that cell (plot not overwritten).
    plot: a function drawing the result map (nudrel/report/pattern_map.py; the cli passes it:
    reports sit above this layer); it returns the picture's path."""
    pats = SEQUENCES["short" if short else "full"]
    points = points or (SHORT_POINTS if short else FULL_POINTS)
    ops = operations(pats)
    t0 = time.time()
    inc, src, vt, tm = timing()
    slow = [k for k in ("T_WRITE_FULL_PS", "T_WRITE_HALF_PS") if vt[k] > T_WE * 1000]
    if slow:
        print(f"pattern: NOTE {', '.join(slow)} exceed the {T_WE:g} ns write pulse: the "
              "Verilog will not take those writes")
    print(f"pattern: {', '.join(pats)} on 8x8 ({len(ops)} accesses) at "
          + ", ".join(f"{c}/{t:g}C/{v:g}V" for c, t, v in points)
          + f" ({len(points)} ngspice processes in parallel); access cycle {tm.tcyc:g} ns "
          f"(precharge {tm.tpre:g} ns, write pulse {T_WE:g} ns)", flush=True)
    nets, wd = None, WORKDIR
    if stuck:
        wd = WORKDIR / "stuck"
        nets = stuck_netlists(wd, stuck[1], stuck[0])
        plot = None
        print(f"pattern: cell row {stuck[0]} col {stuck[1]} stuck at 0 in {nets['array8']}")
    trim_codes(points, wd)
    res = run_spice(ops, points, tm, nets, wd)
    total, lines = report(res, ops)
    print("\n".join(lines))
    vbad = 0
    if verilog:
        mvs = sorted({int(round(v * 1000)) for _, _, v in points})
        vfull, vreads = run_verilog(ops, mvs, tm, inc)
        vbad, vl = agreement(ops, res, vfull, vreads)
        print(f"pattern: behavioural Verilog (verilog/array8.v, timing from {src}):")
        print("\n".join(vl))
        print("pattern: verilog " + ("AGREES with the transistor level read by read"
                                     if vbad == 0 else f"DISAGREES ({vbad} differences)"))
    if plot:
        print(f"pattern: map -> {plot(res).relative_to(REPO)}")
        # the real run's figures go to the results table (the datasheet reads them there)
        rows = []
        for r in res:
            for fig, val in (("pattern_reads", len(r.expected)), ("pattern_read_errors", len(r.errors())),
                             ("pattern_state_errors", len(r.state_err)), ("pattern_drive_full", float(r.full)),
                             ("pattern_min_sense_mv", r.min_dv * 1000),
                             ("pattern_verilog_disagree", float(vbad))):
                rows.append(("pattern", "schematic", r.corner, r.temp, r.vcc, -1, fig, float(val)))
        if not short:
            results.write(results.frame(rows), "schematic_pattern", prov=record(inc))
    nstate = sum(len(r.state_err) for r in res)
    nerr = total + nstate + vbad
    print(f"pattern: {len(points)} points in {time.time() - t0:.0f} s")
    print("pattern: PASS" if nerr == 0 else
          f"pattern: FAIL ({nerr} errors: {total} reads, {nstate} cell states, "
          f"{vbad} Verilog disagreements)")
    return 0 if nerr == 0 else 1
