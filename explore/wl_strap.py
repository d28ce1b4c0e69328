#!/usr/bin/env python3
"""The wordline row's strap interval: the bench tb_wl_write with the strap's landings every 4, 8,
16 and 32 cells and with no strap (poly only, fed at the near end), at tt/27 C/3.3 V and
ss/70 C/3.0 V; the ladder's worst-cell R beside each.  The table is quoted in
blocks/wl_row/README.md (strap interval).

    make explore-wl-strap        (python -m explore.wl_strap)

Decks and runs under build/explore_wl_strap/ (the bench's own table is not touched).
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from nudrel.core.tools import BUILD, REPO
from nudrel.physical import wl_ladder
from nudrel.sim import runner, wl_write_deck

OUT = BUILD / "explore_wl_strap"
POINTS = [("tt", 27.0, 3.3), ("ss", 70.0, 3.0)]
CASES = [("4", 4, True), ("8 (design)", 8, True), ("16", 16, True), ("32 (ends only)", 32, True),
         ("none", 8, False)]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    c_wire = wl_ladder.wire_c()

    def run(case):
        label, s, strap = case
        tag = f"s{s}" if strap else "none"
        deck = OUT / f"tb_wl_write_{tag}.spice"
        deck.write_text(wl_write_deck.deck(c_wire, strap_cells=s, strap=strap))
        return case, runner.run_bench("wl_write", deck, POINTS, name=tag, folder=OUT,
                                      workdir=OUT / tag, quiet=True)

    with ThreadPoolExecutor(len(CASES)) as pool:
        done = list(pool.map(run, CASES))
    print("| landings every | worst-cell ladder R (ohm) | point | wl_near (ps) | wl_delay_far (ps) "
          "| wl_delay_max (ps) | t_far_full (ns) |")
    print("|---|---|---|---|---|---|---|")
    for (label, s, strap), df in done:
        r = max(wl_ladder.ladder_r(strap_cells=s, strap=strap).values())
        for c, t, v in POINTS:
            g = df[(df.corner == c) & (df.temp == t) & (df.vcc == v)].set_index("figure")["value"]
            f = lambda k, sc: g[k] / sc if k in g.index else math.nan   # noqa: E731
            print(f"| {label} | {r:.0f} | {c} {t:g} C {v:g} V | {f('wl_near', 1e-12):.1f} | "
                  f"{f('wl_delay_far', 1e-12):.1f} | {f('wl_delay_max', 1e-12):.1f} | "
                  f"{f('t_far_full', 1e-9):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
