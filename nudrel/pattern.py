"""Write-and-read pattern test of the 8x8 array (blocks/array8), transistor level against
the behavioural Verilog (verilog/array8.v + verilog/tb_pattern.v).

Sequences (every cell; one access = one 4-bit word, one bit per column pair):
  checkerboard   write (r+j)%2 everywhere, read all
  inverse        write 1-(r+j)%2, read all
  march          write 0 everywhere, read all, write 1 everywhere, read all
Addressing order within a pass: col 0 rows 0..7, then col 1 rows 0..7 (as verilog/tb_slice.v).

Per supply/corner point one ngspice process (nudrel.runner.run_job, so its errors name the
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
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import results, runner, trim
from .tools import BUILD, REPO, spice_lib, tool

ROWS, COLS, PAIRS = 8, 8, 4
WORKDIR = BUILD / "pattern"
PLOT = REPO / "docs" / "plots" / "pattern_map.png"
DUT = ["array8"]          # its xschem netlist carries every sub-block

# timing (ns).  One access of TCYC: pcb low (precharge) for TPRE from the access start,
# then wl/sel (and we) after a 0.5 ns gap; TPRE is at least T_PRECHARGE_PS of the
# behavioural model's timing.vh so that both views see a valid precharge.
TR = 0.1
# one detector strobe before the first access, as blocks/detector/strobe.spice has it: vcon
# low from 5 ns for tstrobe; the first access starts well after tdec
_STROBE = trim.strobe_params()
VCON_LO = 5.0
VCON_HI = VCON_LO + (_STROBE["tvr"] + _STROBE["tstrobe"]) * 1e9
T0 = VCON_HI + 20.0  # first access, after the detector strobe
TPRE_MIN = 4.5
T_WE = 4.0           # write pulse (we high)
T_SE_AFTER, T_SAMPLE_AFTER, T_ACC_LEN = 3.0, 4.3, 4.5   # from wl rise


@dataclass
class Timing:
    tpre: float = TPRE_MIN

    @property
    def t_acc(self):            # wl/sel/we rise, from the access start
        return self.tpre + 0.5

    @property
    def tcyc(self):
        return self.t_acc + T_ACC_LEN + 0.5


PATTERNS = {
    "checker": lambda r, j: (r + j) % 2,
    "inverse": lambda r, j: 1 - (r + j) % 2,
    "zeros": lambda r, j: 0,
    "ones": lambda r, j: 1,
}
SEQUENCES = {
    "full": ["checker", "inverse", "zeros", "ones"],     # march = zeros then ones
    "short": ["checker"],
}
FULL_POINTS = [("tt", 27.0, 3.0), ("tt", 27.0, 3.6), ("ss", 70.0, 3.0), ("ss", 70.0, 3.6)]
SHORT_POINTS = [("tt", 27.0, 3.6)]


class PatternError(RuntimeError):
    pass


@dataclass
class Op:
    kind: str           # "w" or "r"
    npass: int          # pass index (a write pass and its read pass share the pattern)
    pattern: str
    row: int
    col: int            # 0/1: mux select; array column j = 2*p + col
    data: tuple         # bit per pair p (write data, or expected read data)


def operations(patterns):
    """The access list: for each pattern a write pass then a read pass."""
    ops, npass = [], 0
    for pat in patterns:
        f = PATTERNS[pat]
        for kind in ("w", "r"):
            for c in (0, 1):
                for r in range(ROWS):
                    ops.append(Op(kind, npass, pat, r, c,
                                  tuple(f(r, 2 * p + c) for p in range(PAIRS))))
            npass += 1
    return ops


# ---------------------------------------------------------------- ngspice deck
def _pwl(name, node, changes, vcc, init):
    """Digital waveform as PWL: changes = [(t_ns, level)] sorted; TR edges."""
    pts, lvl = [(0.0, init)], init
    for t, v in changes:
        if v == lvl:
            continue
        pts += [(t, lvl), (t + TR, v)]
        lvl = v
    body = " ".join(f"{t:.4f}n {v * vcc:g}" for t, v in pts)
    return f"V{name} {node} 0 pwl({body})"


def stimulus(ops, vcc, tm):
    """PWL sources of every input of array8."""
    ch = {k: [] for k in ["pcb", "we", "se", "sel0", "sel1", "vcon"]
          + [f"wl{r}" for r in range(ROWS)] + [f"din{p}" for p in range(PAIRS)]}
    ch["vcon"] = [(VCON_LO, 0), (VCON_HI, 1)]
    for k, op in enumerate(ops):
        t = T0 + k * tm.tcyc
        ta = t + tm.t_acc
        ch["pcb"] += [(t, 0), (t + tm.tpre, 1)]
        for sig in (f"wl{op.row}", f"sel{op.col}"):
            ch[sig] += [(ta, 1), (ta + T_ACC_LEN, 0)]
        if op.kind == "w":
            for p in range(PAIRS):
                ch[f"din{p}"].append((t, op.data[p]))
            ch["we"] += [(ta, 1), (ta + T_WE, 0)]
        else:
            ch["se"] += [(ta + T_SE_AFTER, 1), (ta + T_ACC_LEN, 0)]
    ch["pcb"].append((T0 + len(ops) * tm.tcyc, 0))
    init = {"vcon": 1}
    return [_pwl(k, k, v, vcc, init.get(k, 0)) for k, v in ch.items()]


def t_end(ops, tm):
    return T0 + len(ops) * tm.tcyc + 1.0


def figures_of(ops, tm):
    """Figure names the deck writes, with their (time ns, expression, meaning)."""
    figs = [("detout", T0 - 10.0, "v(detout)")]
    last = {}
    for k, op in enumerate(ops):
        last[op.npass] = k
        if op.kind == "r":
            ta = T0 + k * tm.tcyc + tm.t_acc
            for p in range(PAIRS):
                tag = f"p{op.npass}_r{op.row}_c{op.col}_k{p}"
                figs.append((f"rd_{tag}", ta + T_SAMPLE_AFTER, f"v(dout{p})"))
                figs.append((f"dv_{tag}", ta + T_SE_AFTER, f"v(xa.dl{p})-v(xa.dlb{p})"))
    for npass, k in last.items():
        t = T0 + k * tm.tcyc + tm.t_acc + T_ACC_LEN + 0.4     # idle, before the next access
        for j in range(COLS):
            for r in range(ROWS):
                figs.append((f"q_p{npass}_r{r}_j{j}", t,
                             f"v(xa.xc{j}_{r}.q)-v(xa.xc{j}_{r}.qb)"))
    return figs


def deck(ops, vcc, tm, title="pattern"):
    figs = figures_of(ops, tm)
    pins = ("vcc vss pcb vcon we se sel0 sel1 " + " ".join(f"wl{r}" for r in range(ROWS)) + " "
            + " ".join(f"din{p}" for p in range(PAIRS)) + " "
            + " ".join(f"dout{p}" for p in range(PAIRS)) + " "
            + " ".join(f"trim{i}" for i in range(trim.BITS)) + " detout")
    lines = [f"* {title}: write/read pattern on the 8x8 array at {vcc:g} V (generated by "
             "nudrel/pattern.py)",
             "* figures: " + " ".join(f[0] for f in figs),
             "* dut: " + " ".join(DUT),
             ".lib @LIB@ @CORNER@", ".temp @TEMP@", "@INCLUDES@",
             f"Vvcc vcc 0 {vcc:g}", "Vvss vss 0 0"]
    lines += stimulus(ops, vcc, tm)
    lines.append("@TRIM@")   # the die's trim code at this corner (nudrel/trim.py)
    lines.append(f"xa {pins} array8")
    lines += [f"Cdo{p} dout{p} 0 2f" for p in range(PAIRS)]
    lines.append("Cdet detout 0 5f")
    # every cell starts at q=0
    ic = [f"v(xa.xc{j}_{r}.q)=0 v(xa.xc{j}_{r}.qb)={vcc:g}" for j in range(COLS)
          for r in range(ROWS)]
    lines.append(".ic " + ic[0])
    lines += ["+ " + s for s in ic[1:]]
    saves = ["v(detout)"] + [f"v(dout{p})" for p in range(PAIRS)]
    saves += [f"v(xa.dl{p}) v(xa.dlb{p})" for p in range(PAIRS)]
    saves += [f"v(xa.xc{j}_{r}.q) v(xa.xc{j}_{r}.qb)" for j in range(COLS) for r in range(ROWS)]
    lines += [".control", "save " + " ".join(saves),
              f"tran 1n {t_end(ops, tm):.1f}n 0 5n"]
    for name, t, expr in figs:
        lines.append(f"let m_ = {expr}")
        lines.append(f"meas tran {name} find m_ at={t:.4f}n")
        lines.append(f'echo "{name} {vcc:g} $&{name}" >> @OUT@')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- stuck-at cell (negative test)
def stuck_netlists(outdir, j, r):
    """Scratch copy of the array8 netlist in which cell (row r, column j) is stuck at 0:
    in a private copy of the bitcell its q-side pull-down gate is tied to vcc and its
    q-side pull-up gate to vcc (always on / always off), so q cannot be written high.
    Node names are kept (q, qb), so the deck's probes still work."""
    outdir.mkdir(parents=True, exist_ok=True)
    src = (BUILD / "netlist" / "array8.spice").read_text()
    inst = re.compile(rf"^(xc{j}_{r} \S+ \S+ \S+ \S+ \S+) bitcell\b", re.M)
    if not inst.search(src):
        raise PatternError(f"stuck cell: instance xc{j}_{r} not found in array8 netlist")
    body = re.search(r"^\.subckt bitcell .*?^\.ends", src, re.M | re.S).group(0)
    body = body.replace(".subckt bitcell ", ".subckt bitcell_stuck ", 1)
    n = 0
    for dev in ("XMPD1", "XMPU1"):
        body, k = re.subn(rf"^({dev} q) qb ", r"\1 vcc ", body, flags=re.M)
        n += k
    if n != 2:
        raise PatternError("stuck cell: MPD1/MPU1 (d=q, g=qb) not found in the bitcell netlist")
    src = inst.sub(r"\1 bitcell_stuck", src)
    out = outdir / "array8.spice"
    out.write_text(src + "\n* scratch: stuck-at-0 cell\n" + body + "\n")
    return {"array8": out}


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
    from . import benches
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


# ---------------------------------------------------------------- behavioural Verilog
def ops_hex(ops, supplies_mv):
    """$readmemh words: per supply a set-supply word then the operation list."""
    words = []
    for mv in supplies_mv:
        words.append((3 << 30) | (mv & 0xFFFF))
        for op in ops:
            data = sum(b << p for p, b in enumerate(op.data)) if op.kind == "w" else 0
            kind = 1 if op.kind == "w" else 2
            words.append((kind << 30) | (op.col << 29) | (op.row << 26) | (data << 22))
    return "\n".join(f"{w:08x}" for w in words) + "\n"


def timing_dir(outdir, params_file=None):
    """Include folder with timing.vh made from the model's parameters (never a made-up figure)."""
    from . import params, vtiming
    pf = Path(params_file or params.PARAMS)
    try:
        out, _, _ = vtiming.write(Path(outdir) / "timing.vh", pf)
    except (FileNotFoundError, params.StaleParams) as e:
        raise PatternError(f"no timing for the Verilog side: {e}")
    return out.parent, f"timing.vh from {pf}"


def read_timing(inc):
    """The three macros of <inc>/timing.vh as numbers (ps)."""
    text = (Path(inc) / "timing.vh").read_text()
    vals = {}
    for key in ("T_WRITE_FULL_PS", "T_WRITE_HALF_PS", "T_PRECHARGE_PS"):
        m = re.search(rf"`define\s+{key}\s+([0-9.eE+-]+)", text)
        if not m:
            raise PatternError(f"{inc}/timing.vh lacks {key}")
        vals[key] = float(m.group(1))
    return vals


def timing(outdir=WORKDIR / "verilog", params_file=None):
    """(include folder, its source, the timing.vh values, the stimulus Timing)."""
    inc, src = timing_dir(outdir, params_file)
    vt = read_timing(inc)
    return inc, src, vt, Timing(max(TPRE_MIN, vt["T_PRECHARGE_PS"] / 1000 + 0.5))


def run_verilog(ops, supplies_mv, tm, inc, outdir=WORKDIR / "verilog"):
    """Run the same operation list on nudrel_array8 in Icarus; returns
    ({mv: full}, {mv: {op index: (dout bits by pair)}}, timing source)."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    hexf = outdir / "ops.hex"
    hexf.write_text(ops_hex(ops, supplies_mv))
    vvp = outdir / "tb_pattern.vvp"
    v = REPO / "verilog"
    p = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", str(inc),
                        f"-Ptb_pattern.TPC_PS={tm.tpre * 1000:.1f}",
                        f"-Ptb_pattern.TWE_PS={T_WE * 1000:.1f}",
                        "-o", str(vvp), str(v / "slice.v"), str(v / "array8.v"),
                        str(v / "tb_pattern.v")], capture_output=True, text=True, timeout=120)
    if p.returncode != 0:
        raise PatternError(f"iverilog failed on verilog/tb_pattern.v: {p.stderr[-800:]}")
    p = subprocess.run([tool("vvp"), "-n", str(vvp), f"+ops={hexf}"], capture_output=True,
                       text=True, timeout=120)
    (outdir / "vvp.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "DONE" not in p.stdout:
        raise PatternError(f"vvp tb_pattern failed (rc={p.returncode}): {p.stdout[-500:]}"
                           f"{p.stderr[-500:]}")
    full, reads, cur, base = {}, {}, None, 0
    n = len(ops) + 1
    for line in p.stdout.splitlines():
        f = line.split()
        if f[:1] == ["FULL"]:
            cur = int(f[1])
            full[cur] = f[2] == "1"
            reads[cur] = {}
        elif f[:1] == ["RD"]:
            k = int(f[1]) % n - 1                      # index into ops of this supply
            bits = f[4]                                # dout3..dout0, may hold x
            reads[cur][k] = tuple(None if bits[PAIRS - 1 - q] not in "01"
                                  else int(bits[PAIRS - 1 - q]) for q in range(PAIRS))
    return full, reads


def agreement(ops, spice_res, vfull, vreads):
    """Per spice point: the Verilog run at the same supply, read by read."""
    lines, bad = [], 0
    for res in spice_res:
        mv = int(round(res.vcc * 1000))
        vr = vreads.get(mv, {})
        n = dis = 0
        for k, op in enumerate(ops):
            if op.kind != "r":
                continue
            for p in range(PAIRS):
                n += 1
                sp = res.reads[(op.npass, op.row, 2 * p + op.col)]
                if vr.get(k, (None,) * PAIRS)[p] != sp:
                    dis += 1
        fd = vfull.get(mv) != res.full
        bad += dis + int(fd)
        lines.append(f"  {res.tag:<16} verilog agrees on {n - dis}/{n} reads; drive "
                     f"{'full' if res.full else 'half'} (spice) vs "
                     f"{'full' if vfull.get(mv) else 'half'} (verilog)"
                     + ("  DISAGREE" if fd else ""))
    return bad, lines


# ---------------------------------------------------------------- report
def plot_map(results, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import ListedColormap
    n = len(results)
    fig, axes = plt.subplots(1, n, figsize=(2.1 * n + 0.4, 2.6), squeeze=False)
    for ax, res in zip(axes[0], results):
        m = res.error_map()
        st = [[0] * COLS for _ in range(ROWS)]
        for _, r, j in res.state_err:
            st[r][j] += 1
        show = [[2 if m[r][j] else (1 if st[r][j] else 0) for j in range(COLS)]
                for r in range(ROWS)]
        ax.imshow(show, cmap=ListedColormap(["#8fd18f", "#f2c14e", "#d9534f"]), vmin=0, vmax=2)
        for r in range(ROWS):
            for j in range(COLS):
                if m[r][j]:
                    ax.text(j, r, str(m[r][j]), ha="center", va="center", fontsize=6)
        ax.set_title(f"{res.tag}\n{'full' if res.full else 'half'} drive, "
                     f"{len(res.errors())} err", fontsize=7)
        ax.set_xticks(range(COLS))
        ax.set_yticks(range(ROWS))
        ax.tick_params(labelsize=5)
        ax.set_xlabel("column j", fontsize=6)
        ax.set_ylabel("row", fontsize=6)
    fig.suptitle("array8 pattern: read errors per cell (green ok, amber state only, red read)",
                 fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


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


def main(short=False, points=None, plot=True, verilog=True, stuck=None):
    """stuck: (row, column) of a cell planted stuck-at-0 in a scratch netlist
    (build/pattern/stuck/); the run must then FAIL at that cell (plot not overwritten)."""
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
        plot = False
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
        print(f"pattern: map -> {plot_map(res).relative_to(REPO)}")
        # the real run's figures go to the results table (the datasheet reads them there)
        rows = []
        for r in res:
            for fig, val in (("pattern_reads", len(r.expected)), ("pattern_read_errors", len(r.errors())),
                             ("pattern_state_errors", len(r.state_err)), ("pattern_drive_full", float(r.full)),
                             ("pattern_min_sense_mv", r.min_dv * 1000),
                             ("pattern_verilog_disagree", float(vbad))):
                rows.append(("pattern", "schematic", r.corner, r.temp, r.vcc, -1, fig, float(val)))
        if not short:
            results.write(results.frame(rows), "schematic_pattern")
    nstate = sum(len(r.state_err) for r in res)
    nerr = total + nstate + vbad
    print(f"pattern: {len(points)} points in {time.time() - t0:.0f} s")
    print("pattern: PASS" if nerr == 0 else
          f"pattern: FAIL ({nerr} errors: {total} reads, {nstate} cell states, "
          f"{vbad} Verilog disagreements)")
    return 0 if nerr == 0 else 1
