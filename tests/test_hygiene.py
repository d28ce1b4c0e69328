"""Run hygiene: what a sign-off engineer found once and each test here keeps from coming back."""
import ast
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from nudrel.core import ngspice, tools
from nudrel.core.tools import REPO
from nudrel.sim import runner


def _git(*args):
    p = subprocess.run(["git", *args], cwd=REPO, capture_output=True, text=True)
    assert p.returncode in (0, 1), p.stderr   # 1: check-ignore matched nothing
    return p.stdout


# --- generated output stays out of git ---------------------------------------------------

def test_gitignore_hides_generated_outputs():
    samples = ["build/x.csv", "blocks/slice/slice.spef", "blocks/slice/slice.def",
               "blocks/slice/magic.log", "a/b.gds", "a/b.raw", "a/b.ext", "a/b.lyrdb",
               "a/b.vcd", "a/b_pex.spice", "a/.spiceinit"]
    hidden = set(_git("check-ignore", "--no-index", *samples).split())
    assert hidden == set(samples), f"not ignored: {sorted(set(samples) - hidden)}"
    tracked = _git("ls-files", "-i", "-c", "--exclude-standard").split()
    assert not tracked, f"tracked files that .gitignore hides: {tracked}"


# --- time-outs are hang guards, never limits -------------------------------------------------

def _py_files():
    return [REPO / f for f in _git("ls-files", "*.py").split()
            if f.split("/")[0] in ("nudrel", "explore", "tests", "cace")]


def test_a_hang_guard_expiry_is_a_failure_naming_the_command():
    with pytest.raises(tools.HangGuardError,
                       match=r"^sleep: timed out after 0\.2 s \(hang guard\): sleep 5$"):
        tools.run(["sleep", "5"], timeout=0.2)


def test_a_hung_ngspice_job_fails_its_bench(tmp_path, monkeypatch):
    """An ngspice process past the runner's hang guard fails the bench at that point."""
    deck = tmp_path / "tb_hang.spice"
    deck.write_text("* figures: x\nR1 a 0 1k\n.control\nshell sleep 3\n.endc\n.end\n")
    monkeypatch.setattr(runner, "HANG_GUARD_S", 0.5)
    with pytest.raises(runner.SimulationError,
                       match=r"bench t_hang .* at tt_27C: ngspice: timed out after 0\.5 s "
                             r"\(hang guard\): .*ngspice -b deck\.spice"):
        runner.run_bench("t_hang", deck, [("tt", 27.0, 1.0)], view="test", quiet=True,
                         folder=tmp_path / "results", workdir=tmp_path / "sim")


def test_every_time_out_is_the_one_hang_guard():
    """A subprocess time-out anywhere but core.tools.run would raise TimeoutExpired, whose
    message says nothing of a hang guard: every tool starts through tools.run."""
    bad = []
    for f in _py_files():
        if f == REPO / "nudrel" / "core" / "tools.py":
            continue
        for node in ast.walk(ast.parse(f.read_text())):
            if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                    and isinstance(node.func.value, ast.Name) and node.func.value.id == "subprocess"
                    and any(k.arg == "timeout" for k in node.keywords)):
                bad.append(f"{f.relative_to(REPO)}:{node.lineno}")
    assert not bad, f"subprocess time-outs outside nudrel.core.tools.run: {bad}"


def test_bench_prints_every_bench_and_fails_only_when_a_sample_fails(monkeypatch, capsys, tmp_path):
    """make bench: one line per bench and view, each view's totals; a long time is no failure,
    a sample that cannot run is."""
    from nudrel import cli
    from nudrel.sim import cost
    costs = {"schematic": [cost.Cost("schematic", "trim", 15, "tt_27C", 60.0),
                           cost.Cost("schematic", "energy", 15, "tt_27C", 20_000.0)],
             "pex": [cost.Cost("pex", "energy", 15, "tt_27C", 100.0)]}
    monkeypatch.setattr(cost, "OUT", tmp_path)
    monkeypatch.setattr(cost, "measure", lambda view, names, progress: costs[view])
    a = SimpleNamespace(view=["schematic", "pex"], bench=None, cores=8)
    assert cli.cmd_bench(a) == 0
    out = capsys.readouterr().out
    assert "| schematic | energy | 15 | tt_27C | 20000.0 | 83.33 |" in out, out
    assert "- schematic: 30 processes, 83.58 CPU-h" in out and "- pex: 15 processes" in out, out
    got, meta = cost.read(tmp_path / "bench.csv")
    assert got == costs["schematic"] + costs["pex"]
    assert meta["command"].startswith("nudrel bench") and "commit" in meta["commit"], meta

    def broken(view, names, progress):
        raise runner.SimulationError("bench energy: ngspice failed")
    monkeypatch.setattr(cost, "measure", broken)
    assert cli.cmd_bench(a) == 1
    assert "FAILED" in capsys.readouterr().out


def test_bench_table_names_its_run_and_a_garbled_one_is_refused(tmp_path):
    """The record the README quotes names command, commit, date, cores and extraction; a
    table without one, with a line that does not parse or a CPU time of 0 or NaN is refused."""
    from nudrel.sim import cost
    c = [cost.Cost("schematic", "trim", 15, "tt_27C", 55.5)]
    meta = {"command": "make bench", "commit": "commit abc", "date": "2026-12-17", "cores": 8,
            "extraction": "R+C"}
    path = tmp_path / "bench.csv"
    cost.write(c, path, meta)
    assert cost.read(path) == (c, {k: str(v) for k, v in meta.items()})
    with pytest.raises(ValueError, match="names its run"):
        cost.write(c, path, {**meta, "commit": ""})
    good = path.read_text()
    for bad, why in ((good.replace("# commit: commit abc\n", ""), "commit"),
                     (good.replace("55.5", "nan"), "CPU time"),
                     (good.replace("55.5", "0.0"), "CPU time"),
                     (good.replace(",15,", ",fifteen,"), "does not parse"),
                     (good.replace("# date:", "# when:"), "not one of"),
                     (good.split("view,")[0], "not a bench cost table")):
        path.write_text(bad)
        with pytest.raises(ValueError, match=why):
            cost.read(path)


def test_readme_cost_section_is_current_and_follows_the_record(tmp_path):
    """README's section "What the sign-off costs" is the one docs/bench.csv gives."""
    from nudrel.report import readme
    copy = tmp_path / "README.md"
    copy.write_text(readme.README.read_text())
    readme.write_bench(copy)
    assert copy.read_text() == readme.README.read_text(), "run nudrel bench-readme"
    table = tmp_path / "bench.csv"
    lines = readme.BENCH_TABLE.read_text().splitlines()
    last = lines[-1].rsplit(",", 1)
    table.write_text("\n".join(lines[:-1] + [f"{last[0]},{float(last[1]) * 2:.1f}"]) + "\n")
    assert readme.bench_section(table) != readme.bench_section()


def test_bench_wall_time_is_a_schedule_with_trim_first():
    """cmd_sim's schedule: trim's 2 x 10 s first, energy's 60 s (no trim code) on the next
    free core, write_decided's 2 x 30 s (wired with the codes) not before trim is done.
    2 cores: trim on both 0-10, energy 10-70, write_decided 10-40 and 40-70: 70 s.  8 cores:
    energy beside trim from 0, write_decided 10-40: 60 s.  One core: 140 s in a row.  The
    order the table lists them in changes nothing."""
    from nudrel.sim import benches, cost
    c = [cost.Cost("schematic", "trim", 2, "tt_27C", 10.0),
         cost.Cost("schematic", "write_decided", 2, "tt_27C_3.3V", 30.0),
         cost.Cost("schematic", "energy", 1, "tt_27C", 60.0)]
    assert not benches.get("energy").needs_trim() and benches.get("write_decided").needs_trim()
    assert cost.wall_s(c, 2) == 70.0
    assert cost.wall_s(c, 1) == 140.0
    assert cost.wall_s(c[::-1], 2) == 70.0
    assert cost.wall_s(c, 8) == 60.0


# --- every ngspice run has one thread ------------------------------------------------------

def _starts_ngspice(node):
    """tool("ngspice"), or a command list whose first word is ngspice."""
    if isinstance(node, ast.Call) and getattr(node.func, "id", getattr(node.func, "attr", None)) == "tool":
        return bool(node.args) and isinstance(node.args[0], ast.Constant) and node.args[0].value == "ngspice"
    if isinstance(node, ast.List) and node.elts:
        first = node.elts[0]
        return (isinstance(first, ast.Constant) and first.value == "ngspice") or _starts_ngspice(first)
    return False


def test_every_ngspice_start_goes_through_core_ngspice():
    """nudrel.core.ngspice.run writes the .spiceinit with num_threads=1; an ngspice started
    anywhere else could run without it."""
    bad = [f"{f.relative_to(REPO)}:{n.lineno}" for f in _py_files()
           if f != REPO / "nudrel" / "core" / "ngspice.py"
           for n in ast.walk(ast.parse(f.read_text())) if _starts_ngspice(n)]
    assert not bad, f"ngspice started outside nudrel.core.ngspice.run: {bad}"
    others = [l for l in _git("grep", "-n", "-E", r"ngspice\s+-b|ngspice\s+\S+\.(spice|sp|cir)",
                              "--", ":!*.md", ":!*.py", ":!docs/references").splitlines()]
    assert not others, f"ngspice started from a script: {others}"


def test_ngspice_runs_with_one_thread(tmp_path):
    (tmp_path / "t.spice").write_text("* threads\nR1 a 0 1k\n.control\nop\necho threads=$num_threads\n"
                                      ".endc\n.end\n")
    p = ngspice.run("t.spice", tmp_path, timeout=60)
    assert p.returncode == 0 and "threads=1" in p.stdout.split(), p.stdout + p.stderr


def test_cace_starts_ngspice_with_the_same_init():
    """CACE starts its own ngspice: every parameter of every datasheet names cace/spiceinit,
    which is core.ngspice's text; nothing in the repository sets another thread count."""
    assert (REPO / "cace" / "spiceinit").read_text() == ngspice.SPICEINIT
    for ds in (REPO / "cace").glob("*.yaml"):
        paths = re.findall(r"^\s*spiceinit_path:\s*(\S+)\s*$", ds.read_text(), re.M)
        n_sims = len(re.findall(r"^\s*ngspice:\s*$", ds.read_text(), re.M))
        assert paths and set(paths) == {"cace/spiceinit"} and len(paths) == n_sims, ds.name
    for line in _git("grep", "-n", "num_threads", "--", ":!docs/references").splitlines():
        assert line.startswith("tests/test_hygiene.py:") or re.search(r"num_threads\s*=\s*1\b", line), line


# --- tests write only into their own folders -------------------------------------------------

def test_the_session_builds_in_its_own_folder():
    """tests/conftest.py points NUDREL_BUILD at the session's folder before nudrel is imported;
    a CLI a test starts inherits it."""
    assert tools.BUILD != REPO / "build" and not tools.BUILD.is_relative_to(REPO), tools.BUILD
    assert (tools.BUILD / "netlist" / "slice.spice").is_file()          # built by the session
    assert (tools.BUILD / "netlist_lvs" / "slice.spice").is_file()
    p = tools.run([sys.executable, "-c", "from nudrel.core import results, tools; "
                   "print(tools.BUILD); print(results.RESULTS)"], cwd=REPO, timeout=120)
    assert p.stdout.split() == [str(tools.BUILD), str(tools.BUILD / "results")], p.stderr


def test_the_build_guard_names_what_changed(tmp_path):
    """The session's end compares build/ with its start: a file created, changed or removed is named."""
    import conftest
    (tmp_path / "a").write_text("a")
    (tmp_path / "b").write_text("b")
    before = conftest.snapshot(tmp_path)
    assert conftest.changes(before, conftest.snapshot(tmp_path)) == []
    (tmp_path / "a").unlink()
    os.utime(tmp_path / "b", ns=(1, 1))
    (tmp_path / "c").mkdir()
    diff = conftest.changes(before, conftest.snapshot(tmp_path))
    assert f"created {tmp_path / 'c'}" in diff and f"changed {tmp_path / 'b'}" in diff
    assert f"removed {tmp_path / 'a'}" in diff and f"changed {tmp_path}" in diff


# the build folder is named once (nudrel/core/tools.py); these strings name another root's
BUILD_LITERALS_ALLOWED = {
    "nudrel/core/tools.py",               # the default, REPO / "build"
    "nudrel/verify/cace_datasheet.py",    # datasheet paths below CACE's root, where
    "nudrel/verify/cace_compare.py",      # cace_compare links build -> BUILD
    "tests/conftest.py",                  # the repository's build/ it guards, the session's own
    "tests/test_make_clean.py",           # the clean copy's own build/
    "tests/test_hygiene.py",              # ignore-rule samples
}


def test_the_build_folder_comes_from_one_place():
    """No module builds a path from 'build' itself: every one takes BUILD from core.tools."""
    bad = []
    for f in _py_files():
        rel = str(f.relative_to(REPO))
        if rel in BUILD_LITERALS_ALLOWED:
            continue
        tree = ast.parse(f.read_text())
        prose = {id(n.body[0].value) for n in ast.walk(tree)
                 if isinstance(n, (ast.Module, ast.FunctionDef, ast.ClassDef)) and n.body
                 and isinstance(n.body[0], ast.Expr) and isinstance(n.body[0].value, ast.Constant)}
        prose |= {id(v) for n in ast.walk(tree) if isinstance(n, ast.JoinedStr) for v in n.values}
        bad += [f"{rel}:{n.lineno} {n.value!r}" for n in ast.walk(tree)
                if isinstance(n, ast.Constant) and isinstance(n.value, str) and id(n) not in prose
                and re.match(r"(.*/)?build(/|$)", n.value)]
    assert not bad, f"paths built from 'build' outside nudrel.core.tools.BUILD: {bad}"


# --- CI installs what the repository uses and passes with an empty HOME -----------------------

CI = REPO / ".ci" / "run"
ESSENTIAL = {"sh", "bash", "env", "sleep"}   # Debian's essential set: on every machine


def _commands():
    """Every program the repository's Python starts by name: tool("x"), and the first word of
    a command list handed to run()."""
    names = set()
    for f in _py_files():
        for n in ast.walk(ast.parse(f.read_text())):
            if not isinstance(n, ast.Call) or not n.args:
                continue
            fn, a = getattr(n.func, "id", getattr(n.func, "attr", None)), n.args[0]
            if fn == "tool" and isinstance(a, ast.Constant):
                names.add(a.value)
            elif fn in ("run", "_run") and isinstance(a, ast.List) and a.elts \
                    and isinstance(a.elts[0], ast.Constant) and isinstance(a.elts[0].value, str):
                names.add(a.elts[0].value)
    return names


def test_ci_installs_or_checks_every_program_the_repository_starts():
    text = CI.read_text()
    checked = set(re.search(r"^for t in ([\w ]+); do", text, re.M).group(1).split())
    apt = set(re.search(r'^APT_PACKAGES="([\w .-]+)"', text, re.M).group(1).split())
    used = _commands()
    assert {"ngspice", "xschem", "magic", "netgen", "klayout", "iverilog"} <= checked
    assert used - checked - ESSENTIAL == set(), \
        f"started by the repository, neither installed nor checked by .ci/run: {used - checked - ESSENTIAL}"
    assert apt <= used | {"git", "make"} and apt <= checked, apt
    # apt only when dpkg says a package is missing, after an update, and a failure stops CI
    assert re.search(r"dpkg -s \$APT_PACKAGES", text) and text.index("apt-get update") \
        < text.index("apt-get install") and "set -euo pipefail" in text
    assert tools.run(["bash", "-n", CI], timeout=60).returncode == 0


def test_xschem_netlists_with_an_empty_home(tmp_path, monkeypatch):
    from nudrel.netlist import xschem
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    assert xschem.netlist("detector", outdir=tmp_path / "n").is_file()
    assert (home / ".xschem").is_dir()


def test_matplotlib_config_is_never_homes():
    """The session's own in the tests; the build folder's wherever the flow imports nudrel."""
    import matplotlib
    assert Path(matplotlib.get_configdir()) == Path(os.environ["MPLCONFIGDIR"])
    assert Path(os.environ["MPLCONFIGDIR"]).parent == tools.BUILD.parent
    env = {k: v for k, v in os.environ.items() if k != "MPLCONFIGDIR"}
    p = tools.run([sys.executable, "-c", "import nudrel.report.datasheet, matplotlib; "
                   "print(matplotlib.get_configdir())"], cwd=REPO, env=env, timeout=120)
    assert p.stdout.strip() == str(tools.BUILD / "mplconfig"), p.stdout + p.stderr


# --- every imported package pinned ---------------------------------------------------------

# import name -> requirement as requirements.txt writes it, where the two differ
DISTRIBUTION = {"yaml": "PyYAML", "distributed": "dask[distributed]", "dask": "dask[distributed]"}


def _pins():
    pins = {}
    for line in (REPO / "requirements.txt").read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            m = re.fullmatch(r"([A-Za-z0-9._-]+(?:\[[\w,-]+\])?)==(\S+)", line)
            assert m, f"requirements.txt: '{line}' is not pinned as name==version"
            pins[m.group(1).lower()] = m.group(2)
    return pins


def test_every_third_party_import_is_pinned_at_the_venvs_version():
    from importlib.metadata import version
    first = {p.name for p in REPO.iterdir() if (p / "__init__.py").is_file()}
    first |= {p.stem for p in (REPO / "tests").glob("*.py")}
    used = {}
    for f in _py_files() + [REPO / f for f in _git("ls-files", "blocks/*.py").split()]:
        for n in ast.walk(ast.parse(f.read_text())):
            names = [a.name for a in n.names] if isinstance(n, ast.Import) else \
                [n.module] if isinstance(n, ast.ImportFrom) and not n.level else []
            for name in names:
                top = name.split(".")[0]
                if top not in sys.stdlib_module_names and top not in first:
                    used.setdefault(top, str(f.relative_to(REPO)))
    assert {"numpy", "pandas", "yaml", "distributed"} <= set(used)   # the scan sees imports
    pins = _pins()
    unpinned = {m: f for m, f in used.items() if DISTRIBUTION.get(m, m).lower() not in pins}
    assert not unpinned, f"imported but not pinned in requirements.txt: {unpinned}"
    for req, ver in pins.items():   # pinned at what this environment runs
        dist = req.split("[")[0]
        assert version(dist) == ver, f"requirements.txt pins {req}=={ver}, the venv has {version(dist)}"


# --- no flow code in block folders -------------------------------------------------------

def test_no_python_under_blocks():
    """Flow code lives in the nudrel package (layered, tested) and is called through its command
    line; a block folder holds the block: schematic, symbol, layout script, benches, README."""
    assert _git("ls-files", "blocks/*.py", "blocks/**/*.py").split() == []


# --- the reference documents are the shared ones ---------------------------------------------

def test_references_are_the_shared_documents_file_for_file():
    """docs/references/ is what make references copies from ../shared/references/ (beside the
    clone, as CI has it): the same names, the same bytes, nothing else."""
    shared = REPO.parent / "shared" / "references"
    assert shared.is_dir(), f"{shared} is missing: the shared documents must sit beside the clone"
    ours = REPO / "docs" / "references"
    names = sorted(p.name for p in shared.iterdir())
    assert sorted(p.name for p in ours.iterdir()) == names, "run make references"
    assert "INDEX.md" in names
    differ = [n for n in names if (ours / n).read_bytes() != (shared / n).read_bytes()]
    assert not differ, f"differ from ../shared/references: {differ} (run make references)"
    tracked = set(_git("ls-files", "docs/references").split())
    assert tracked == {f"docs/references/{n}" for n in names}, "commit what make references copied"
