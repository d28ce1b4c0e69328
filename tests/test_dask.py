"""The runner's job list on Dask distributed (run_bench(..., scheduler=ADDRESS)).

A LocalCluster (2 worker processes x 1 thread, listening on 127.0.0.1 only, no dashboard) runs
a short fixed-seed Monte Carlo bench (the write-margin deck cut to 4 write paths, 2 processes)
and one PVT bench at 2 points; the tables must equal the local-process run's bit for bit, with
the same record.  Another seed on Dask gives another table (the comparison can fail), and a
worker that cannot see the deck fails the job naming the path and the worker.
"""
import json
import os
import re
import shutil

import pandas as pd
import pytest
from distributed import Client, LocalCluster

from nudrel.core import results
from nudrel.core.tools import REPO
from nudrel.sim import benches, runner

N_PATHS = 4   # write paths per process in the cut-down write-margin deck
MC_RUNS = 2   # processes: one per worker
PVT = [("tt", 27.0, 3.3), ("ss", 70.0, 3.6)]


@pytest.fixture(scope="module")
def cluster():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as c:
        assert c.scheduler_address.startswith("tcp://127.0.0.1:")
        assert all(w.startswith("tcp://127.0.0.1:") for w in c.scheduler_info["workers"])
        yield c


def write_margin_deck(tmp_path, n=N_PATHS):
    """The write_margin_mc deck with its first n write paths only (same text otherwise)."""
    text = benches.get("write_margin_mc").path.read_text()
    kept = [l for l in text.splitlines()
            if not (m := re.match(r"(?:X[dmc]|\.ic v\(xc)(\d+)\b", l, re.I)) or int(m.group(1)) < n]
    text = "\n".join(kept) + "\n"
    text = re.sub(r"^\* instances: \d+$", f"* instances: {n}", text, flags=re.M)
    text = re.sub(r"foreach k [\d ]+\n", "foreach k " + " ".join(map(str, range(n))) + "\n", text)
    deck = tmp_path / "tb_write_margin_mc_small.spice"
    deck.write_text(text)
    assert runner.instances(deck) == n and len(re.findall(r"^Xc\d+ ", text, re.M)) == n
    return deck


def run(tmp_path, tag, bench, deck, points, scheduler=None, **kw):
    df = runner.run_bench(bench, deck, points, quiet=True, name=tag, folder=tmp_path / "res",
                          workdir=tmp_path / "sim" / tag, scheduler=scheduler, **kw)
    prov = json.loads(results.prov_path(tmp_path / "res" / f"{tag}.csv").read_text())
    # the CPU each process took is the machine's, not the run's: there for every job, then set aside
    cpu = prov.pop("cpu_s")
    assert len(cpu) == len(prov["jobs"]) and all(v > 0 for v in cpu.values()), cpu
    return df, prov


def same_bits(a, b):
    pd.testing.assert_frame_equal(a, b, check_exact=True)
    return a["value"].to_numpy().tobytes() == b["value"].to_numpy().tobytes()


def test_dask_tables_equal_local_bit_for_bit(cluster, tmp_path):
    assert os.environ.get("PDK_ROOT") and shutil.which("ngspice"), "needs PDK_ROOT and ngspice"
    assert runner.netlist_path("bitcell", "schematic").is_file(), "run 'make netlist'"
    addr = cluster.scheduler_address
    mc = benches.get("write_margin_mc")
    deck = write_margin_deck(tmp_path)
    pt = mc.points(short=True)
    kw = dict(view="schematic", mc_runs=MC_RUNS, mc_seed=mc.mc_seed)
    local, local_rec = run(tmp_path, "mc_local", mc.name, deck, pt, **kw)
    dask, dask_rec = run(tmp_path, "mc_dask", mc.name, deck, pt, addr, **kw)
    assert len(local) == MC_RUNS * N_PATHS and sorted(local.run) == list(range(MC_RUNS * N_PATHS))
    assert local.value.nunique() == len(local)          # every path its own mismatch draw
    assert same_bits(local, dask)
    assert local_rec == dask_rec                         # same record, output hash included
    assert [j["seed"] for j in dask_rec["jobs"]] == [mc.mc_seed + r for r in range(MC_RUNS)]

    # the comparison can fail: the seeds one further on (seed+1, seed+2) give another table;
    # the draws follow the seed a job carries, not its run index or its worker: the process
    # seeded seed+1 repeats the local run 1 bit for bit, the one seeded seed+2 is new (ngspice
    # prints 6 digits, so a single path may repeat a value by chance, not a whole process)
    other, other_rec = run(tmp_path, "mc_dask_seed", mc.name, deck, pt, addr,
                           **{**kw, "mc_seed": mc.mc_seed + 1})
    assert other_rec["output_sha256"] != local_rec["output_sha256"] and not local.equals(other)
    with pytest.raises(AssertionError):
        same_bits(local, other)
    per_run = lambda df, r: df[df.run // N_PATHS == r].value.to_numpy()
    assert per_run(other, 0).tobytes() == per_run(local, 1).tobytes()
    for r in range(MC_RUNS):
        assert (per_run(other, 1) != per_run(local, r)).sum() >= N_PATHS - 1

    snm = benches.get("snm")
    local, local_rec = run(tmp_path, "pvt_local", snm.name, snm.path, PVT)
    dask, dask_rec = run(tmp_path, "pvt_dask", snm.name, snm.path, PVT, addr)
    assert len(local) > 0 and set(zip(local.corner, local.temp)) == {(c, t) for c, t, _ in PVT}
    assert same_bits(local, dask) and local_rec == dask_rec


def test_worker_that_cannot_see_the_deck_names_path_and_worker(cluster, tmp_path):
    gone = tmp_path / "not_shared" / "tb_gone.spice"
    job = runner.Job("t_gone", gone, "tt", 27.0, [3.3])
    with Client(cluster.scheduler_address, set_as_default=False) as client:
        fut = client.submit(runner.on_worker, job, ["x"], "", tmp_path / "sim", "test", None,
                            [gone], str(REPO), pure=False)
        with pytest.raises(runner.SimulationError) as e:
            fut.result()
    msg = str(e.value)
    assert str(gone) in msg and re.search(r"Dask worker tcp://127\.0\.0\.1:\d+", msg), msg
    assert "same paths" in msg
    # a worker whose nudrel is another checkout than the submitting machine's
    deck = tmp_path / "tb_moved.spice"
    deck.write_text((REPO / "tests/cases/tb_rc.spice").read_text())
    repo = str(tmp_path / "elsewhere")
    with Client(cluster.scheduler_address, set_as_default=False) as client:
        fut = client.submit(runner.on_worker, runner.Job("t_rc", deck, "tt", 27.0, [1.0]),
                            ["t50"], "", tmp_path / "sim", "test", None, [deck], repo, pure=False)
        with pytest.raises(runner.SimulationError, match=r"imports nudrel from .*not .*elsewhere"):
            fut.result()


def test_no_scheduler_there_is_a_bench_failure(tmp_path):
    """An address where no scheduler listens (a free loopback port): the bench fails by name
    and its record says why, as for any failed bench."""
    import dask
    import socket
    with socket.socket() as s:
        s.bind(("127.0.0.1", 0))
        addr = "tcp://127.0.0.1:%d" % s.getsockname()[1]
    with dask.config.set({"distributed.comm.timeouts.connect": "2s"}):
        with pytest.raises(runner.SimulationError, match=f"t_rc: no Dask scheduler at {addr}"):
            run(tmp_path, "rc_nowhere", "t_rc", REPO / "tests/cases/tb_rc.spice",
                [("tt", 27, 1.0)], addr, view="test")
    rec = json.loads(results.prov_path(tmp_path / "res" / "rc_nowhere.csv").read_text())
    assert rec["status"] == "failed" and "no Dask scheduler" in rec["error"]
