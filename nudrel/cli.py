"""One command line for the flow; the Makefile calls these subcommands."""
import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import sys
import threading
import time
from pathlib import Path

from .sim import benches, runner
from .verify import check, compare, derived
from .report import datasheet
from .netlist import xschem
from .model import params, worked_example
from .core import results, spec
from .core.tools import BUILD, REPO, HangGuardError, SetupError, jobs, run


def cmd_netlist(a):
    have = xschem.present()
    missing = [b for b in xschem.BLOCKS if b not in have]
    for b in have:
        outs = [xschem.netlist(b, lvs=lvs) for lvs in (False, True)]
        print(f"netlist {b:<13} -> {' + '.join(results.rel(o) for o in outs)}")
    for b in missing:
        print(f"netlist {b:<13} NOT DRAWN YET (blocks/{b}/{b}.sch missing)")
    return 0


def cmd_elements(a):
    """Every block netlist of the build held to nudrel/netlist/elements.py: kit devices and
    our subcircuits only (plus Magic's wiring R/C in an extracted view); one verdict line per
    netlist, exit 1 on any refused element or on a block netlist missing."""
    from .netlist import elements
    reports, lines = elements.run(Path(a.build) if a.build else None)
    print("\n".join(lines))
    return 0 if all(r.ok for r in reports) else 1


def cmd_sim(a):
    chosen = [benches.get(n) for n in a.bench] if a.bench else benches.BENCHES
    if getattr(a, "block", None):   # make -C blocks/<block> sim: the benches in that folder
        chosen = benches.of_block(a.block)
        if not chosen:
            print(f"sim: no bench deck in blocks/{a.block}/", file=sys.stderr)
            return 1
        # a deck wired with its die's trim code needs the trim bench's table first
        if any(b.needs_trim() for b in chosen) and \
                not any(b.name == "trim" for b in chosen):
            chosen = [benches.get("trim")] + chosen
    elif not a.bench:
        for b in chosen:
            if b.on_demand:
                print(f"sim {b.name}: not part of a full/short run (run by 'make compare')")
        chosen = [b for b in chosen if not b.on_demand]
    for b in chosen:
        if not b.path.is_file():
            print(f"sim {b.name}: deck {b.deck} missing", file=sys.stderr)
            return 1
    t0, failed = time.time(), []
    # --scheduler, else NUDREL_SCHEDULER (make sim SCHEDULER=...; also signoff's sim steps)
    scheduler = getattr(a, "scheduler", None) or os.environ.get("NUDREL_SCHEDULER") or None

    def one(b):
        pts = b.points(short=a.short)
        print(f"sim {b.name}: {len(pts)} points"
              + (f", {b.runs(a.short)} Monte Carlo runs each" if b.sweep == "mc" else "")
              + f", view {a.view}" + (f", on Dask scheduler {scheduler}" if scheduler else ""),
              flush=True)
        t1 = time.time()
        try:
            runner.run_bench(b.name, b.deck_path(a.short), pts, view=a.view, mc_runs=b.runs(a.short),
                             mc_seed=b.mc_seed, folder=results_dir(a.short), split_vcc=b.split_vcc,
                             scheduler=scheduler,
                             reuse=not getattr(a, "force", os.environ.get("NUDREL_FORCE") == "1"))
        except Exception as e:  # any error: go on with the other benches, fail at the end
            failed.append(b.name)   # (never lost in the thread pool: counted and named)
            what = "" if isinstance(e, runner.SimulationError) else f"{type(e).__name__}: "
            print(f"sim {b.name}: FAILED: {what}{e}", flush=True)
            return
        print(f"sim {b.name}: done in {time.time()-t1:.0f} s", flush=True)

    # every bench at once: the runner caps the ngspice processes at the core count, so long
    # single-process benches (Monte Carlo) overlap the rest instead of leaving cores idle; a
    # bench wired with the trim codes (@TRIM@) waits for the trim bench, the others start
    # beside it
    trimmed = threading.Event()
    if not any(b.name == "trim" for b in chosen):
        trimmed.set()

    def when_ready(b):
        if b.name != "trim" and b.needs_trim(a.short):
            trimmed.wait()
        try:
            one(b)
        finally:
            if b.name == "trim":
                trimmed.set()

    order = sorted(chosen, key=lambda b: (b.name != "trim", b.sweep != "mc"))
    with ThreadPoolExecutor(max_workers=max(1, len(order))) as pool:
        futs = []
        for b in order:   # trim, then Monte Carlo benches (the longest processes) ask for cores first
            futs.append(pool.submit(when_ready, b))
            time.sleep(0.2)
        for f in futs:
            f.result()   # one() counts its own failures; anything else surfaces here
    print(f"sim: {len(chosen) - len(failed)}/{len(chosen)} benches in {time.time()-t0:.0f} s"
          + (f"; FAILED: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def cmd_summary(a):
    """cicsim-style summary of one block's benches, written into its README's results section."""
    from .report import block_summary
    text, readme = block_summary.write(a.block, results_dir(a.short))
    print(text)
    print(f"summary: wrote the results section of {readme.relative_to(REPO)}")
    return 0


def cmd_decks(a):
    """Every generated bench deck: the Monte Carlo decks, and the wordline row's deck from the
    row's extraction (built first)."""
    from .physical import layout
    from .sim import mc_decks, wl_write_deck
    for rel in mc_decks.write():
        print(f"decks: wrote {rel}")
    layout.gds("wl_row")
    layout.pex("wl_row", "c")
    print(f"decks: wrote {wl_write_deck.write()}")
    return 0


def cmd_schematics(a):
    """Every block's .sch/.sym and README sizes table, from blocks/design.toml."""
    from .netlist import schematics
    schematics.build()
    print("schematics: wrote blocks/<block>/<block>.sch/.sym and each README's sizes table "
          "from blocks/design.toml")
    return 0


def _module_main(name, args, package="verify"):
    """A module with its own argument list (CACE's, the tiles')."""
    import importlib
    return importlib.import_module(f".{package}.{name}", __package__).main(args) or 0


def cmd_bench(a):
    """Every bench's cost on one page: per bench and view, the ngspice processes the sign-off
    starts, the CPU seconds of one of them (timed here), their total, and each view's CPU and
    wall time on the cores given (nudrel/sim/cost.py).  The times are reported, never held
    against a limit: the exit status says only whether every sample ran."""
    from .sim import cost
    cores = a.cores or jobs()
    t0 = time.time()
    costs = []
    for view in a.view:
        if view == "pex":   # the view the sign-off holds: say which extraction it is
            first = (BUILD / "pex" / "slice_pex.spice")
            print(f"bench pex: {first.read_text().splitlines()[0] if first.is_file() else 'no extracted view (make pex)'}")
        try:
            costs += cost.measure(view, a.bench, progress=lambda m: print(m, flush=True))
        except Exception as e:   # a bench that cannot run is named, never left out of the total
            print(f"bench {view}: FAILED: {type(e).__name__}: {e}")
            return 1
    out = cost.OUT / "bench.csv"
    from .report import datasheet
    first = (BUILD / "pex" / "slice_pex.spice")
    cost.write(costs, out, {
        "command": " ".join(["nudrel bench", *(sys.argv[2:] if sys.argv[1:2] == ["bench"] else [])]),
        "commit": datasheet.source(), "date": time.strftime("%Y-%m-%d"), "cores": cores,
        "extraction": (first.read_text().splitlines()[0].lstrip("* ").strip()
                       if "pex" in a.view and first.is_file() else "not timed")})
    print(cost.table(costs, cores))
    print(f"bench: {len(costs)} samples timed in {time.time() - t0:.0f} s wall on {jobs()} cores; "
          f"table {out}")
    return 0


def cmd_bench_readme(a):
    """The README's cost section from a make bench table, which becomes the committed record
    (docs/bench.csv) it quotes."""
    from .sim import cost
    from .report import readme
    src = Path(a.table)
    cost.read(src)   # refused here, before it replaces the record, if it is not a whole table
    if src.resolve() != readme.BENCH_TABLE.resolve():
        readme.BENCH_TABLE.write_text(src.read_text())
    readme.write_bench()
    print(f"bench-readme: {readme.BENCH_TABLE.relative_to(REPO)} and README's cost section from {src}")
    return 0


def cmd_dask_timing(a):
    """Wall time of one bench's full run: local processes against a Dask LocalCluster of as many
    single-thread worker processes (on 127.0.0.1), in alternating pairs; the tables must agree
    bit for bit.  NUDREL_JOBS sets both the local process count and the worker count."""
    import statistics
    from distributed import LocalCluster
    b, n = benches.get(a.bench), jobs()
    out = BUILD / "dask_timing" / b.name
    t0 = time.time()
    with LocalCluster(n_workers=n, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster:
        start = time.time() - t0
        print(f"dask-timing {b.name}: {len(b.points())} points x {b.runs()} runs, local {n} "
              f"processes against a LocalCluster of {n} workers x 1 thread (started in "
              f"{start:.1f} s)", flush=True)
        ratios = []
        for i in range(a.pairs):
            wall, frames = {}, {}
            for way, sched in (("local", None), ("dask", cluster.scheduler_address)):
                t1 = time.time()
                frames[way] = runner.run_bench(b.name, b.deck_path(), b.points(), mc_runs=b.runs(),
                                               mc_seed=b.mc_seed, quiet=True, name=way,
                                               folder=out / str(i), workdir=out / str(i) / way,
                                               split_vcc=b.split_vcc, scheduler=sched)
                wall[way] = time.time() - t1
            same = frames["local"].equals(frames["dask"])
            ratios.append(wall["local"] / wall["dask"])
            print(f"dask-timing pair {i+1}: local {wall['local']:.1f} s, LocalCluster "
                  f"{wall['dask']:.1f} s, local/LocalCluster {ratios[-1]:.3f}, "
                  f"{len(frames['local'])} rows, tables {'equal' if same else 'DIFFER'}",
                  flush=True)
            if not same:
                return 1
    print(f"dask-timing {b.name}: median local/LocalCluster wall-time ratio "
          f"{statistics.median(ratios):.3f} over {a.pairs} pairs (cluster start-up "
          f"{start:.1f} s not included)")
    return 0


def results_dir(short):
    """The short form keeps its own results so it never mixes with the full run's."""
    return BUILD / "results_short" if short else results.RESULTS


def cmd_check(a):
    folder = results_dir(a.short)
    # spec figures computed from bench figures, every check, from trusted tables only (a
    # refused table is named by check.main and must not feed a derived figure either); what
    # could not be computed goes into the derived table's record, and check fails its row
    derived.main(a.view, folder, a.short)
    from .netlist import structure  # the driver's two halves, read from the view's netlist
    drv = (BUILD / "netlist_lvs" / "write_driver.spice" if a.view == "schematic"
           else BUILD / "pex" / "write_driver_pex.spice")
    results.write(structure.frame(drv, a.view), f"{a.view}_structure", folder,
                  {"bench": "structure", "view": a.view, "inputs": results.file_inputs([drv])})
    pfile = params.PARAMS
    if a.view == "pex":  # the model refreshed from the extraction, never the schematic's set
        pfile = params.derive_pex(out=(folder / "params_pex.json") if a.short else params.PARAMS_PEX,
                                  folder=folder)
    elif a.short:  # the short form derives the model from its own device and C_bl runs
        pfile = params.derive(device_csv=folder / "schematic_device.csv",
                              cbl_csv=folder / "schematic_cbl.csv", out=folder / "params.json")
    compare.main(a.view, folder, pfile, a.short)  # model against the transistor view, same points
    return check.main(["--view", a.view, "--results", str(folder),
                       "--short" if a.short else "--full"])


def cmd_not_yet_met(a):
    """The figures not met yet (spec/not_yet_met.csv), as make check prints them."""
    check.print_not_yet_met(spec.read_not_yet_met())
    return 0


def cmd_release(a):
    """A release is the sign-off with nothing left on the not-yet-met list."""
    path = getattr(a, "nym", spec.NOT_YET_MET)
    nym = spec.read_not_yet_met(path)
    if nym:
        check.print_not_yet_met(nym, path=path)
        print(f"\nrelease: REFUSED: {results.rel(path)} holds {len(nym)} row(s) "
              f"({', '.join(d['id'] for d in nym)})")
        return 1
    return cmd_signoff(a)


def cmd_pex(a):
    """The extracted view of every bench DUT (build/pex/<dut>_pex.spice) for sim --view pex."""
    from .sim import pex_view
    t0 = time.time()
    mode = "rc" if a.rc else "c"
    res = pex_view.build_all(mode, tops=a.block or None)
    print(f"pex: {len(res)} views ({mode}) in {time.time()-t0:.0f} s")
    return 0


def cmd_params_pex(a):
    path = params.derive_pex()
    print(f"params-pex: wrote {results.rel(path)} (from the extracted view)")
    return 0


def cmd_compare(a):
    """The behavioural model against the extracted slice over the supply sweep."""
    from .sim import pex_view
    folder = results_dir(a.short)
    t0 = time.time()
    # the same extraction as the view the benches ran on (sign-off: R+C), else check would
    # refuse their tables for a view rebuilt under them
    for r in pex_view.build_all("rc" if getattr(a, "rc", False) else "c", tops=["column", "slice"],
                                quiet=True):
        print(r["line"], flush=True)
    if not (folder / "schematic_device.csv").is_file():
        print("compare: no device characterisation yet: running it first", flush=True)
        b = benches.get("device")
        runner.run_bench(b.name, b.path, b.points(a.short), folder=folder)
    for name in ("cbl", "write_sweep"):
        b = benches.get(name)
        pts = b.points(a.short)
        print(f"compare: sim {name} on the extracted view, {len(pts)} points", flush=True)
        runner.run_bench(b.name, b.path, pts, view="pex", folder=folder, split_vcc=b.split_vcc)
    pfile = params.derive_pex(out=(folder / "params_pex.json") if a.short else params.PARAMS_PEX,
                              folder=folder)
    print(f"compare: model parameters refreshed from the extraction -> {results.rel(pfile)}")
    return _compare_report(folder, pfile, a.short, t0)


def _compare_report(folder, pfile, short, t0):
    rows = {r.id: r for r in spec.read()}
    limits = {w: rows[f"model_err_{w}"].limit_max for w in ("delay", "energy")}
    out, sim = compare.sweep(folder, pfile, short=short)
    ok = compare.report(out, sim, limits)
    png = (BUILD / "plots" if short else REPO / "docs" / "plots") / "compare_sweep.png"
    compare.plot(sim, out, png)
    print(f"compare: plot {results.rel(png)}; {'PASS' if ok else 'FAIL'} "
          f"(limits: spec rows model_err_delay/model_err_energy) in {time.time()-t0:.0f} s")
    return 0 if ok else 1


def cmd_datasheet(a):
    have = {f.stem for f in results.tables(results.RESULTS) if f.is_file()}
    missing = [b.name for b in benches.BENCHES
               if not b.on_demand and f"schematic_{b.name}" not in have]
    if missing:   # a datasheet of part of the benches would state figures it has not got
        print(f"datasheet: no results of {len(missing)} bench(es) in "
              f"{results.rel(results.RESULTS)} ({', '.join(missing[:4])}"
              f"{', ...' if len(missing) > 4 else ''}): run 'make signoff' (or 'make sim check') "
              "first", file=sys.stderr)
        return 1
    for view in ("schematic", "pex"):
        derived.main(view, results.RESULTS, short=False)
    if _write_report("datasheet", datasheet.main):
        return 1
    from .report import readme
    print(f"datasheet: wrote the results-at-a-glance table of {readme.write().relative_to(REPO)}")
    return 0


def cmd_device_tables(a):
    """The device figures' markdown tables (docs/ha_devices.md), from the device bench's results."""
    from .report import devices
    print(devices.markdown(a.results), end="")
    return 0


def cmd_waves(a):
    from .report import waves
    path, tw = waves.main()
    print(f"waves: wrote {results.rel(path)} (ss/70 C: full 3.0 V {tw['full']*1e12:.0f} ps, "
          f"half 3.6 V {tw['half']*1e12:.0f} ps)")
    return 0


def cmd_decision(a):
    from .report import decision
    return _write_report("decision-report", decision.write)


def _write_report(name, write):
    """A report from the results check accepts: a refused table stops it, named."""
    from .report import verified
    try:
        out = write()
    except verified.StaleResults as e:
        print(f"{name}: {e}", file=sys.stderr)
        return 1
    print(f"{name}: wrote {out.relative_to(REPO)}")
    return 0


def cmd_hand(a):
    from .report import hand
    if a.section == "7":
        # only the detector's section, from the detector's benches re-run since the whole was
        # generated: the other sections keep the run they were generated from
        from .report import verified
        from .report.datasheet import source
        import datetime
        try:
            df = verified.read()
        except verified.StaleResults as e:
            print(f"hand-analysis: {e}", file=sys.stderr)
            return 1
        note = (f"(This section regenerated alone by `make hand-analysis SECTION=7` on "
                f"{datetime.date.today()} in the checkout of {source()}, from the detector's "
                "benches, the whole-slice sweep and the speed-rule Monte Carlo; the other sections "
                "are from the run the file's header names.)")
        hand.OUT.write_text(hand.splice_detector_section(hand.OUT.read_text(), df, note))
        print(f"hand-analysis: wrote section 7 of {hand.OUT.relative_to(REPO)}")
        return 0
    from .physical import layout
    layout.gds("bitcell")
    width = layout.bbox("bitcell")["width"]
    from .report import verified
    try:
        text = hand.markdown(bitcell_width_um=width)
    except verified.StaleResults as e:
        print(f"hand-analysis: {e}", file=sys.stderr)
        return 1
    hand.OUT.write_text(text)
    print(f"hand-analysis: wrote {hand.OUT.relative_to(REPO)}")
    return 0


def cmd_params(a):
    # the model's inputs are bench results: a clean clone runs those benches first
    for name, csv in (("device", params.DEVICE_CSV), ("cbl", params.CBL_CSV)):
        if not Path(csv).is_file():
            b = benches.get(name)
            print(f"params: {results.rel(csv)} missing: running the {name} bench first", flush=True)
            runner.run_bench(b.name, b.path, b.points(False), folder=Path(csv).parent)
    path = params.derive()
    print(f"params: wrote {results.rel(path)}")
    return 0


def cmd_input_driver(a):
    """The input drivers' loads, chains and hand delays (blocks/input_driver/README.md);
    exit 1 when a chain in blocks/design.toml is not the one the rule gives for its load."""
    from .model import input_driver
    text, rows, delays, _ = input_driver.run()
    print(text)
    worst = {k: max(d.values()) for k, d in delays.items()}
    print("input-driver: slowest chain by hand: "
          + ", ".join(f"{k} {v*1e12:.0f} ps" for k, v in worst.items()))
    print("input-driver: wrote the sizing section of blocks/input_driver/README.md")
    bad = [r["pin"] for r in rows if r["design"] != r["wn"]]
    if bad:
        print(f"input-driver: blocks/design.toml [input_driver] differs from the rule for "
              f"{', '.join(bad)}: set the sizes shown, then make schematics", file=sys.stderr)
    return 1 if bad else 0


def cmd_model_doc(a):
    out = REPO / "docs" / "model.md"
    out.write_text(worked_example.markdown())
    print(f"model-doc: wrote {out.relative_to(REPO)}")
    return 0


def cmd_conventional(a):
    """Conventional drivers of several sizes against the split driver (energy vs worst speed)."""
    from .verify import conventional
    df = conventional.run()
    print(conventional.table(df).to_string(index=False, float_format=lambda x: f"{x:.3g}"))
    print(f"conventional: wrote {conventional.NAME}.csv ({results.rel(results.RESULTS)})")
    return 0


def cmd_vtiming(a):
    from .model import verilog_timing
    out, tf, th = verilog_timing.write()
    print(f"vtiming: full {tf*1e12:.0f} ps @ 3.0 V, half {th*1e12:.0f} ps @ 3.6 V -> {out}")
    return 0


def cmd_signoff(a):
    """Every step of the sign-off in order; each failure is named, none is skipped."""
    from .physical import layout
    laid = [p.parent.name for p in sorted((REPO / "blocks").glob("*/layout.tcl"))]
    sch = argparse.Namespace(bench=None, short=False, view="schematic")
    steps = [
        ("netlist", lambda: cmd_netlist(a)),
        ("gds", lambda: layout.main(["gds"] + laid)),
        ("drc", lambda: layout.main(["drc"] + laid)),
        ("lvs", lambda: layout.main(["lvs"] + laid)),
        ("elements", lambda: cmd_elements(argparse.Namespace(build=None))),
        ("pitch", lambda: layout.main(["pitch"])),
        # the slice as a word places it: 2 and 16 copies, mirrored and side by side, DRC + LVS
        ("tile", lambda: _module_main("tile", ["--n", "2", "16"], "physical")),
        ("sim", lambda: cmd_sim(sch)),
        ("conventional", lambda: cmd_conventional(a)),
        ("params", lambda: cmd_params(a)),
        ("vtiming", lambda: cmd_vtiming(a)),
        ("verilog", lambda: run(["bash", "verilog/run.sh", BUILD / "verilog"], cwd=REPO,
                                timeout=600, capture_output=False).returncode),
        # write/read patterns on the 8x8 array (transistor level) against the Verilog
        ("pattern", lambda: cmd_pattern(argparse.Namespace(short=False, stuck=None))),
        ("check", lambda: cmd_check(argparse.Namespace(view="schematic", short=False))),
        # CACE's datasheets at their points against the runner, and CACE's DRC/LVS
        ("cace", lambda: _module_main("cace_compare", ["--physical"])),
        # the extracted view signed off is R+C (the physical array); make rc-check holds it against the
        # C-only extraction (C per net), the kit's sheet R and an Elmore estimate
        ("pex", lambda: cmd_pex(argparse.Namespace(rc=True, block=None))),
        ("rc-check", lambda: _module_main("rc_check", [], "physical")),
        ("sim-pex", lambda: cmd_sim(argparse.Namespace(bench=None, short=False, view="pex"))),
        # the sweep's model errors are held by check-pex's model_err rows: compare first
        ("compare", lambda: cmd_compare(argparse.Namespace(short=False, rc=True))),
        ("check-pex", lambda: cmd_check(argparse.Namespace(view="pex", short=False))),
        # every planted fault of the fixed list, each caught by its own check
        ("faults", lambda: cmd_faults(argparse.Namespace(name=None, fast=False, workers=jobs()))),
        ("datasheet", lambda: cmd_datasheet(a)),
        ("hand-analysis", lambda: cmd_hand(a)),
    ]
    done, status = [], 0
    for name, fn in steps:
        print(f"\n=== signoff: {name} ===", flush=True)
        t0 = time.time()
        try:
            rc = fn()
        except Exception as e:  # report every failed step by name, never skip silently
            print(f"signoff: {name} FAILED: {type(e).__name__}: {e}")
            rc = 1
        done.append((name, rc, time.time() - t0))
        status |= 1 if rc else 0
    print("\n=== signoff summary ===")
    for n, rc, dt in done:
        print(f"  {n:<10} {'ok' if rc == 0 else 'FAILED':<7} {dt:6.0f} s")
    print(f"  laid out: {', '.join(laid)}")
    missing = [b for b in xschem.BLOCKS if b not in laid]
    if missing:
        print(f"  not laid out yet: {', '.join(missing)} (their extracted view uses the schematic)")
    print("signoff: " + ("PASS" if status == 0 else "NOT SIGNED OFF"))
    return 1 if status else 0


def cmd_faults(a):
    """Planted faults (build/faults/<name>/): each must be caught by the check named for it."""
    from .verify import faults
    names = a.name or ([f.name for f in faults.FAULTS if f.fast] if a.fast else None)
    return faults.main(names, workers=a.workers)


def cmd_pattern(a):
    """Write/read patterns on the 8x8 array (transistor level) against the behavioural Verilog."""
    from .verify import pattern
    stuck = tuple(int(x) for x in a.stuck.split(",")) if a.stuck else None
    from .report import pattern_map
    return pattern.main(short=a.short, stuck=stuck, plot=pattern_map.plot_map)


def _pattern_errors():
    from .verify import pattern_deck
    return (pattern_deck.PatternError,)


def _element_errors():
    from .netlist import elements
    return (elements.ElementError,)


def _pex_errors():
    from .sim import pex_view
    from .physical import layout
    return (pex_view.PexViewError, layout.PhysicalError)


# commands whose module parses its own arguments: forwarded whole, since argparse will not hand a
# REMAINDER positional the options that lead it (`nudrel tile --n 2 16` was refused)
FORWARDED = {"rc-check": ("rc_check", "physical"), "tile": ("tile", "physical"),
             "cace": ("cace_compare", "verify"), "cace-datasheets": ("cace_datasheet", "verify")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in FORWARDED:
        name, package = FORWARDED[argv[0]]
        return _module_main(name, argv[1:], package)
    ap = argparse.ArgumentParser(prog="nudrel")
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("netlist").set_defaults(fn=cmd_netlist)
    el = sub.add_parser("elements", help="every block netlist: kit devices and our subcircuits "
                        "only, no ideal element (make elements)")
    el.add_argument("--build", help="the build folder to read (default build/)")
    el.set_defaults(fn=cmd_elements)
    s = sub.add_parser("sim")
    s.add_argument("--bench", action="append")
    g = s.add_mutually_exclusive_group()
    g.add_argument("--short", action="store_true")
    g.add_argument("--full", dest="short", action="store_false")
    s.add_argument("--view", default="schematic", choices=["schematic", "pex"])
    s.add_argument("--block", help="only the benches in blocks/BLOCK/ (make -C blocks/BLOCK sim)")
    s.add_argument("--force", action="store_true", default=os.environ.get("NUDREL_FORCE") == "1",
                   help="run every bench even when its table's record matches every input "
                        "(make sim FORCE=1)")
    s.add_argument("--scheduler", metavar="ADDRESS",
                   help="run the ngspice jobs on this Dask scheduler (tcp://host:8786; default "
                   "$NUDREL_SCHEDULER, else local processes); workers need the repository, build/ "
                   "and the PDK at the same paths (a shared file system)")
    s.set_defaults(fn=cmd_sim)
    sm = sub.add_parser("summary", help="a block's results: min/typ/max and where, into its README")
    sm.add_argument("block")
    sm.add_argument("--short", action="store_true", help="the short form's results")
    sm.set_defaults(fn=cmd_summary)
    rcc = sub.add_parser("rc-check", help="the R+C extraction's three checks (make rc-check)")
    rcc.add_argument("args", nargs=argparse.REMAINDER)
    rcc.set_defaults(fn=lambda a: _module_main("rc_check", a.args, "physical"))
    ti = sub.add_parser("tile", help="slices tiled at the pitch: DRC and LVS of each tile (make tile)")
    ti.add_argument("args", nargs=argparse.REMAINDER)
    ti.set_defaults(fn=lambda a: _module_main("tile", a.args, "physical"))
    ca = sub.add_parser("cace", help="CACE on cace/*.yaml, held against the runner (make cace)")
    ca.add_argument("args", nargs=argparse.REMAINDER)
    ca.set_defaults(fn=lambda a: _module_main("cace_compare", a.args))
    cd = sub.add_parser("cace-datasheets", help="write cace/*.yaml from spec/spec.csv")
    cd.add_argument("args", nargs=argparse.REMAINDER)
    cd.set_defaults(fn=lambda a: _module_main("cace_datasheet", a.args))
    sub.add_parser("decks", help="write every generated bench deck (Monte Carlo, wordline row)"
                   ).set_defaults(fn=cmd_decks)
    sub.add_parser("schematics", help="write every .sch/.sym and README sizes table from "
                   "blocks/design.toml").set_defaults(fn=cmd_schematics)
    p = sub.add_parser("pex", help="extracted view of every bench DUT (laid-out blocks extracted)")
    p.add_argument("--rc", action="store_true", help="R+C extraction instead of C-only")
    p.add_argument("--block", action="append", help="only this DUT (repeatable)")
    p.set_defaults(fn=cmd_pex)
    sub.add_parser("params").set_defaults(fn=cmd_params)
    sub.add_parser("params-pex", help="model parameters from the extracted view").set_defaults(
        fn=cmd_params_pex)
    cp = sub.add_parser("compare", help="model against the extracted slice, 3.0-3.6 V")
    cp.add_argument("--short", action="store_true", help="tt/27 C at 3.0/3.3/3.6 V only")
    cp.add_argument("--rc", action="store_true", help="on the R+C extraction (sign-off's view)")
    cp.set_defaults(fn=cmd_compare)
    sub.add_parser("model-doc").set_defaults(fn=cmd_model_doc)
    sub.add_parser("vtiming").set_defaults(fn=cmd_vtiming)
    sub.add_parser("conventional", help="conventional drivers vs the split driver").set_defaults(
        fn=cmd_conventional)
    sub.add_parser("signoff").set_defaults(fn=cmd_signoff)
    rel = sub.add_parser("release", help="signoff, refused while spec/not_yet_met.csv holds a row")
    rel.add_argument("--not-yet-met", dest="nym", type=Path, default=spec.NOT_YET_MET,
                     help="the list of figures not met yet (default spec/not_yet_met.csv)")
    rel.set_defaults(fn=cmd_release)
    sub.add_parser("not-yet-met", help="print spec/not_yet_met.csv").set_defaults(
        fn=cmd_not_yet_met)
    sub.add_parser("datasheet").set_defaults(fn=cmd_datasheet)
    sub.add_parser("waves").set_defaults(fn=cmd_waves)
    dv = sub.add_parser("device-tables", help="markdown tables of the device figures (make -C "
                        "blocks/devices tables)")
    dv.add_argument("--results", type=Path, default=results.RESULTS,
                    help="folder of schematic_device*.csv (default the build folder's results)")
    dv.set_defaults(fn=cmd_device_tables)
    bp = sub.add_parser("bench", help="every bench's cost: processes, CPU per process, totals, wall")
    bp.add_argument("--view", nargs="+", choices=["schematic", "pex"], default=["schematic", "pex"])
    bp.add_argument("--bench", nargs="+", help="only these benches (default every sign-off bench)")
    bp.add_argument("--cores", type=int, help="cores the wall time is scheduled on (default: ours)")
    bp.set_defaults(fn=cmd_bench)
    br = sub.add_parser("bench-readme", help="README's cost section from a make bench table")
    br.add_argument("--table", default=str(BUILD / "bench" / "bench.csv"))
    br.set_defaults(fn=cmd_bench_readme)
    dt = sub.add_parser("dask-timing", help="one bench's full run: local processes against a "
                        "Dask LocalCluster of NUDREL_JOBS workers, wall time of each")
    dt.add_argument("--bench", default="write_margin_mc")
    dt.add_argument("--pairs", type=int, default=2, help="alternating local/LocalCluster runs")
    dt.set_defaults(fn=cmd_dask_timing)
    h = sub.add_parser("hand-analysis")
    h.add_argument("--section", choices=["7"], help="regenerate section 7 (the detector) alone")
    h.set_defaults(fn=cmd_hand)
    sub.add_parser("decision-report", help="docs/decision.md: the detector's rows on both "
                   "views from the results check accepts").set_defaults(fn=cmd_decision)
    sub.add_parser("input-driver", help="the input drivers' loads, chain sizes and hand delays"
                   ).set_defaults(fn=cmd_input_driver)
    f = sub.add_parser("faults", help="plant faults in scratch copies; each must be caught")
    f.add_argument("name", nargs="*", help="only these faults (default: all)")
    f.add_argument("--fast", action="store_true", help="only the fast subset (no write sims)")
    f.add_argument("--workers", type=int, default=4, help="faults planted in parallel")
    f.set_defaults(fn=cmd_faults)
    pt = sub.add_parser("pattern", help="write/read patterns on the 8x8 array vs the Verilog")
    pt.add_argument("--short", action="store_true", help="checkerboard at tt/27 C 3.6 V only")
    pt.add_argument("--stuck", metavar="ROW,COL", help="plant a stuck-at-0 cell (scratch netlist)")
    pt.set_defaults(fn=cmd_pattern)
    c = sub.add_parser("check")
    c.add_argument("--view", default="schematic", choices=["schematic", "pex"])
    c.add_argument("--short", action="store_true", help="hold the short form's results")
    c.set_defaults(fn=cmd_check)
    a = ap.parse_args(argv)
    try:
        return a.fn(a)
    except (SetupError, runner.SimulationError, *_element_errors(), compare.CompareError,
            xschem.NetlistError, spec.SpecError, params.StaleParams, results.ResultsError,
            FileNotFoundError, KeyError, HangGuardError, *_pex_errors(), *_pattern_errors()) as e:
        print(f"nudrel {a.cmd}: ERROR: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
