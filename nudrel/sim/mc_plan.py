"""Every Monte Carlo bench's plan: seeds, processes, instances and samples at each point.

One line per bench, form (full/short) and point: the deck, the first seed (process r runs
.option seed = seed + r), the processes at that point, the DUT instances per process (the
deck's '* instances: N') and the samples they give.  tests/cases/mc_pinned.csv holds the
committed copy (tests/test_mc_pinned.py: a changed seed or count fails until the table is
changed on purpose, in review); the datasheet quotes it.
"""
from . import benches, runner

COLUMNS = ["bench", "form", "deck", "corner", "temp", "vcc", "seed", "processes",
           "instances", "samples"]


def rows():
    out = []
    for b in benches.BENCHES:
        if b.sweep != "mc":
            continue
        for form, short in (("full", False), ("short", True)):
            deck = b.deck_path(short)
            n = runner.instances(deck)
            for p in b.points(short):
                procs = p[3] if len(p) > 3 else b.runs(short)
                out.append({"bench": b.name, "form": form,
                            "deck": str(deck.relative_to(benches.REPO)), "corner": f"{p[0]}_mm",
                            "temp": f"{float(p[1]):g}", "vcc": f"{float(p[2]):g}",
                            "seed": str(b.mc_seed), "processes": str(procs),
                            "instances": str(n), "samples": str(procs * n)})
    return out
