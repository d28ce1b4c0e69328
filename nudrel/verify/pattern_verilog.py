"""The pattern test's behavioural side: the same access list on verilog/array8.v in Icarus,
timing.vh from the model's parameters, and the read-by-read agreement with ngspice."""
import re
from pathlib import Path

from .pattern_deck import PAIRS, T_WE, TPRE_MIN, WORKDIR, PatternError, Timing
from ..core.tools import REPO, run, tool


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
    from ..model import params, verilog_timing
    pf = Path(params_file or params.PARAMS)
    try:
        out, _, _ = verilog_timing.write(Path(outdir) / "timing.vh", pf)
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
    p = run([tool("iverilog"), "-g2012", "-Wall", "-I", inc,
             f"-Ptb_pattern.TPC_PS={tm.tpre * 1000:.1f}",
             f"-Ptb_pattern.TWE_PS={T_WE * 1000:.1f}",
             "-o", vvp, v / "slice.v", v / "array8.v", v / "tb_pattern.v"], timeout=120)
    if p.returncode != 0:
        raise PatternError(f"iverilog failed on verilog/tb_pattern.v: {p.stderr[-800:]}")
    p = run([tool("vvp"), "-n", vvp, f"+ops={hexf}"], timeout=120)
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
