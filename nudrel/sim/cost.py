"""Every bench's cost (make bench): CPU seconds of one ngspice process per bench and view,
times the processes the sign-off's run of that bench starts.

The sample is the bench's own process at tt/27 C (its first point when it has none there; a
Monte Carlo bench's first point, first run), run through the runner exactly as sim runs it,
each timed by its own CPU time (os.wait4 in core.tools.run), so the samples may run side by
side.  A bench's processes differ in cost with corner, temperature and supply; the sample
stands for all of them, so the totals are estimates of the same kind as the sample, and the
table says which process it timed.  The wall time on N cores is the schedule cli.cmd_sim runs
(wall_s): every process at its bench's sample cost, the trim bench's first, the benches wired
with its codes (@TRIM@) after it.
"""
import csv
import heapq
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, runner
from ..core.tools import BUILD

OUT = BUILD / "bench"
VIEWS = ("schematic", "pex")
# the benches of the sign-off beyond sim --full: make compare's supply sweep of the extracted slice
SIGNOFF_EXTRA = {"pex": ["write_sweep"]}


@dataclass
class Cost:
    view: str
    bench: str
    processes: int
    sample: str        # the job it timed
    cpu_s: float       # CPU seconds of that one process

    @property
    def total_s(self):
        return self.processes * self.cpu_s


def signoff_benches(view):
    """The benches the sign-off runs on this view, in the runner's order (trim first)."""
    chosen = [b for b in benches.BENCHES if not b.on_demand]
    chosen += [benches.get(n) for n in SIGNOFF_EXTRA.get(view, [])]
    return sorted(chosen, key=lambda b: b.name != "trim")


def processes(b) -> int:
    """ngspice processes the full run of bench b starts."""
    return len(runner.jobs_for(b.name, b.deck_path(), b.points(), b.runs(), b.mc_seed,
                               b.split_vcc))


def sample_point(b):
    """(corner, temp, vcc) of the process timed: tt/27 C where the bench runs there."""
    pts = b.points()
    if b.sweep == "mc":
        return tuple(pts[0][:3])
    at = [p for p in pts if p[0] == "tt" and float(p[1]) == 27.0]
    if b.split_vcc:
        at = [p for p in at if float(p[2]) == 3.3] or at
    return tuple((at or pts)[0][:3])


def _one(b, view, folder: Path):
    """Run bench b's sample process; (job name, CPU s)."""
    before = len(runner.STATS)
    pt = sample_point(b)
    runner.run_bench(b.name, b.deck_path(), [pt], view=view, mc_runs=1 if b.sweep == "mc" else 0,
                     mc_seed=b.mc_seed, quiet=True, name=f"{view}_{b.name}", folder=folder,
                     workdir=folder / "sim" / b.name, split_vcc=b.split_vcc)
    mine = [s for s in runner.STATS[before:] if s[0] == b.name]
    if len(mine) != 1:
        raise runner.SimulationError(f"bench {b.name}: {len(mine)} timed processes, not 1")
    return mine[0][1], mine[0][3]


def measure(view, names=None, progress=print):
    """Time one process of every sign-off bench of view (or of the named ones)."""
    folder = OUT / view
    chosen = [b for b in signoff_benches(view) if not names or b.name in names]
    needs_trim = any(b.needs_trim() for b in chosen)
    out, t0 = [], time.time()

    def timed(b):
        job, cpu = _one(b, view, folder)
        progress(f"bench {view} {b.name}: {job} took {cpu:.1f} CPU s "
                 f"({time.time() - t0:.0f} s into the run)")
        return Cost(view, b.name, processes(b), job, cpu)

    trim = [b for b in chosen if b.name == "trim"]
    if needs_trim and not trim:   # the trim codes the samples are wired with (not reported)
        _one(benches.get("trim"), view, folder)
    out += [timed(b) for b in trim]
    rest = [b for b in chosen if b.name != "trim"]
    with ThreadPoolExecutor(max_workers=max(1, len(rest))) as pool:
        out += list(pool.map(timed, rest))
    return out


def wall_s(costs, cores: int) -> float:
    """The schedule cli.cmd_sim runs: the trim bench's processes first, beside them every bench
    that needs no trim code, longest first; the benches wired with the codes (@TRIM@) once
    the last trim process is done, longest first.  Each process on the first free core."""
    free = [0.0] * cores

    def place(durations, earliest=0.0):
        end = 0.0
        for d in durations:
            t = max(heapq.heappop(free), earliest)
            heapq.heappush(free, t + d)
            end = max(end, t + d)
        return end

    procs = lambda cs: sorted((c.cpu_s for c in cs for _ in range(c.processes)), reverse=True)
    trim_end = place(procs([c for c in costs if c.bench == "trim"]))
    wired = lambda c: benches.get(c.bench).needs_trim()
    place(procs([c for c in costs if c.bench != "trim" and not wired(c)]))
    place(procs([c for c in costs if c.bench != "trim" and wired(c)]), trim_end)
    return max(free)


FIELDS = ["view", "bench", "processes", "sample", "cpu_s"]
META = ["command", "commit", "date", "cores", "extraction"]   # '# key: value' lines above the table


def write(costs, path: Path, meta: dict):
    """The table, with the run that made it (META) as comment lines above it."""
    missing = [k for k in META if not meta.get(k)]
    if missing:
        raise ValueError(f"bench table without {missing}: a figure names its run")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        for k in META:
            f.write(f"# {k}: {meta[k]}\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(FIELDS)
        for c in costs:
            w.writerow([c.view, c.bench, c.processes, c.sample, f"{c.cpu_s:.1f}"])


def read(path: Path):
    """(costs, meta) of a table write() made; anything else is refused, naming the line."""
    meta, body = {}, []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("# "):
            k, _, v = line[2:].partition(": ")
            if k not in META or not v:
                raise ValueError(f"{path} line {n}: '{line}' is not one of {META}")
            meta[k] = v
        else:
            body.append(line)
    rows = list(csv.DictReader(body))
    if not body or body[0].split(",") != FIELDS or not rows:
        raise ValueError(f"{path}: not a bench cost table (columns {FIELDS})")
    if set(meta) != set(META):
        raise ValueError(f"{path}: no {sorted(set(META) - set(meta))} line (the run it names)")
    out = []
    for n, r in enumerate(rows, 2 + len(meta)):
        try:
            c = Cost(r["view"], r["bench"], int(r["processes"]), r["sample"], float(r["cpu_s"]))
        except (TypeError, ValueError):
            raise ValueError(f"{path} line {n}: {r} does not parse") from None
        if c.view not in VIEWS or c.processes < 1 or not c.cpu_s > 0 or c.cpu_s == float("inf"):
            raise ValueError(f"{path} line {n}: {r} is not a view, a process count and a CPU time")
        out.append(c)
    return out, meta


def table(costs, cores: int) -> str:
    """The page make bench prints: per bench and view, then each view's and the whole total."""
    L = ["| view | bench | processes | sample process | CPU s/process | CPU h total |",
         "|---|---|---|---|---|---|"]
    for c in costs:
        L.append(f"| {c.view} | {c.bench} | {c.processes} | {c.sample} | {c.cpu_s:.1f} | "
                 f"{c.total_s / 3600:.2f} |")
    L.append("")
    views = [v for v in VIEWS if any(c.view == v for c in costs)]
    for v in views:
        mine = [c for c in costs if c.view == v]
        L.append(f"- {v}: {sum(c.processes for c in mine)} processes, "
                 f"{sum(c.total_s for c in mine) / 3600:.2f} CPU-h, "
                 f"{wall_s(mine, cores) / 3600:.2f} h wall on {cores} cores")
    if len(views) > 1:
        L.append(f"- sign-off's benches, both views: {sum(c.total_s for c in costs) / 3600:.2f} "
                 f"CPU-h, {sum(wall_s([c for c in costs if c.view == v], cores) for v in views) / 3600:.2f}"
                 f" h wall on {cores} cores (the views run one after the other)")
    return "\n".join(L)
