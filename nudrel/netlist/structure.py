"""Structural figures read from a netlist (schematic or extracted): the driver's two halves.

The original requirement splits the write driver into two *equal* halves; the saving at Vmax rests on
it.  half_ratio = total output-device width of the always-on half over that of the
half that `full` enables.  A half is told apart by what its output devices' gates are
driven from: the enabled-by-`full` half's enable nets depend on the `full` pin.
"""
import dataclasses
import math

from . import spice


def _depends_on(net, pin, fets, depth=4):
    """True if `net` is driven (drain/source) by a device whose gate leads back to `pin`."""
    seen, frontier = set(), {net}
    for _ in range(depth):
        nxt = set()
        for f in fets:
            if {f.d, f.s} & frontier and f.g not in seen:
                if f.g == pin:
                    return True
                nxt.add(f.g)
        seen |= frontier
        frontier = nxt - seen
    return False


def half_widths(fets, out="dl", pin="full"):
    """(width of always-on half, width of `full`-enabled half) of the devices on `out`."""
    on_out = [f for f in fets if out in (f.d, f.s)]
    a = b = 0.0
    for f in on_out:
        if f.g == pin or _depends_on(f.g, pin, fets):
            b += f.w * f.m
        else:
            a += f.w * f.m
    return a, b


def half_ratio(netlist_path, top="write_driver"):
    subs = spice.read_subckts([netlist_path])
    # an R+C view splits each net into subnodes joined by wiring resistors: read them as one
    # net (without this the R+C view found no device on dl driven from full: ratio inf)
    root = spice.wire_nets(top, subs)

    def r(n):
        return root.get(n, n)
    fets = [dataclasses.replace(f, d=r(f.d), g=r(f.g), s=r(f.s), b=r(f.b))
            for f in spice.flatten(top, subs)]
    a, b = half_widths(fets, out=r("dl"), pin=r("full"))
    return a / b if b else math.inf


def frame(netlist_path, view, top="write_driver"):
    """half_ratio as a results table row (held by the spec row of the same name)."""
    from ..core import results
    return results.frame([("structure", view, "-", math.nan, math.nan, -1, "half_ratio",
                           half_ratio(netlist_path, top))])
