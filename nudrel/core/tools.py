"""Locate the PDK and the EDA tools; fail with a clear message when missing."""
import os
import shlex
import shutil
import subprocess
import threading
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]


def _build() -> Path:
    """The one folder of generated output, read once here and by every module from here:
    NUDREL_BUILD when set (relative to the repository), else build/.  The test session sets it
    to a folder of its own (tests/conftest.py), so make test never writes into the build/ that
    make signoff uses; the CLI and make started by a test inherit it."""
    env = os.environ.get("NUDREL_BUILD", "").strip()
    return (REPO / env).resolve() if env else REPO / "build"


BUILD = _build()


class SetupError(RuntimeError):
    """The machine lacks something the flow needs (PDK, tool)."""


class HangGuardError(RuntimeError):
    """A process outlived its hang guard: a failure naming the command, never a pass."""


def run(cmd, *, timeout: float, what: str = None, **kw) -> subprocess.CompletedProcess:
    """subprocess.run for every tool the flow and its tests start.  timeout is a hang guard,
    set far above any real run: limits on a run are counts (points, iterations), never
    seconds.  Its expiry raises HangGuardError naming the command.  Output is captured as
    text unless the caller routes stdout/stderr itself.  The result carries cpu_s, the CPU
    seconds (user + system) of the process and the children it waited for: the child is
    reaped by os.wait4, which gives its own usage even while other threads run children
    (make bench adds them up)."""
    cmd = [str(c) for c in cmd]
    if kw.pop("capture_output", "stdout" not in kw and "stderr" not in kw):
        kw["stdout"] = kw["stderr"] = subprocess.PIPE
    kw.setdefault("text", True)
    inp = kw.pop("input", None)
    if inp is not None:
        kw["stdin"] = subprocess.PIPE
    with subprocess.Popen(cmd, **kw) as p:
        got = {}

        def pump(name, stream):   # read each pipe to its end (a full pipe would block the child)
            got[name] = stream.read()

        readers = []
        for name in ("stdout", "stderr"):
            stream = getattr(p, name)
            if stream is not None:
                readers.append(threading.Thread(target=pump, args=(name, stream), daemon=True))
        if p.stdin is not None:
            p.stdin.write(inp)
            p.stdin.close()
        for t in readers:
            t.start()
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(p.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                p.kill()
                p.wait()
                raise HangGuardError(f"{what or Path(cmd[0]).name}: timed out after "
                                     f"{timeout:g} s (hang guard): {shlex.join(cmd)}")
            time.sleep(0.01)
        p.returncode = os.waitstatus_to_exitcode(status)
        for t in readers:
            t.join()
    proc = subprocess.CompletedProcess(p.args, p.returncode, got.get("stdout"), got.get("stderr"))
    proc.cpu_s = usage.ru_utime + usage.ru_stime
    return proc


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set: point it at the folder holding sky130A (e.g. /opt/pdk)")
    p = Path(root)
    if not (p / pdk_name()).is_dir():
        raise SetupError(f"PDK_ROOT={root} has no {pdk_name()} folder")
    return p


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def spice_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice."""
    lib = pdk_root() / pdk_name() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SetupError(f"model library not found: {lib}")
    return lib


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SetupError(f"'{name}' is not on PATH")
    if name == "xschem":   # xschem writes ~/.xschem: where HOME has none, runs can exit 1
        try:               # with no netlist (FLOW-NOTES), so every start finds it made
            (Path.home() / ".xschem").mkdir(exist_ok=True)
        except (OSError, RuntimeError) as e:
            raise SetupError(f"xschem needs a writable ~/.xschem (HOME={os.environ.get('HOME')}): {e}")
    return path


def jobs() -> int:
    """Parallel ngspice processes: every core this process may run on, or NUDREL_JOBS when
    set (a shared machine).  The cores it may run on, not the machine's: under taskset or a
    cgroup cpuset os.cpu_count() still says 8 where 2 are ours (nproc's answer): 8 ngspice
    per bench on 2 cores (make test pinned to 2 of 8 cores took 74 min, 2026-12-17)."""
    env = os.environ.get("NUDREL_JOBS", "").strip()
    if env:
        if not env.isdigit() or int(env) < 1:
            raise SetupError(f"NUDREL_JOBS={env!r}: must be a whole number >= 1")
        return int(env)
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:   # no affinity call on this OS
        return max(1, os.cpu_count() or 1)
