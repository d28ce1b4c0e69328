"""The 8x8 array pattern test's stimulus: access list, timing, the ngspice deck, and the
scratch netlist with a stuck cell (the negative test).  nudrel/verify/pattern.py runs it;
the sequences and timing are described there."""
import re
from dataclasses import dataclass

from ..sim import trim
from ..core.tools import BUILD

ROWS, COLS, PAIRS = 8, 8, 4
WORKDIR = BUILD / "pattern"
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
             "nudrel/verify/pattern_deck.py)",
             "* figures: " + " ".join(f[0] for f in figs),
             "* dut: " + " ".join(DUT),
             ".lib @LIB@ @CORNER@", ".temp @TEMP@", "@INCLUDES@",
             ".option klu",   # ngspice 45 here defaults to Sparse, several times slower on the array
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
