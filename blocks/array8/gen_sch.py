#!/usr/bin/env python3
"""Write the xschem schematics and symbols of blocks/sense and blocks/array8.

Reuses the text writer of blocks/slice/gen_sch.py (Sch, write_sym); the sub-block
symbols (bitcell, precharge, colmux, write_driver) are read from their .sym pin order.

    python blocks/array8/gen_sch.py        # (re)writes blocks/sense/* and blocks/array8/*

Sizes of the sense amplifier are in SENSE (um).
"""
import importlib.util
import re
from pathlib import Path

BLOCKS = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("slice_gen_sch", BLOCKS / "slice" / "gen_sch.py")
gs = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gs)

ROWS, COLS = 8, 8          # 8 rows x 8 columns = 4 column pairs (one 2:1 mux each)
PAIRS = COLS // 2

# latch-type sense amplifier on the data lines (after the mux), enabled by se
SENSE = dict(
    tail_w=2.0, tail_l=0.5,     # MNT: tail switch, gate se
    n_w=2.0, n_l=1.0,           # MN1/MN2: cross-coupled nfets (long for matching)
    p_w=1.0, p_l=1.0,           # MP1/MP2: cross-coupled pfets (hold the high side)
    inv_wn=0.5, inv_l=0.5,      # output inverters dout = !dlb, doutb = !dl (pfet 2x)
)


def sym_ports(block):
    """(name, dir) of a symbol's pins, in its pin (= .subckt) order."""
    text = (BLOCKS / block / f"{block}.sym").read_text()
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}", text, re.M)


def build():
    z = SENSE
    # ---------------------------------------------------------------- sense
    s = gs.Sch("sense", [("vcc", "inout"), ("vss", "inout"), ("se", "in"),
                         ("dl", "inout"), ("dlb", "inout"), ("dout", "out"), ("doutb", "out")],
               "latch-type sense amplifier on dl/dlb, enable se (active high)")
    s.fet("MNT", "n", "tail", "se", "vss", "vss", z["tail_w"], z["tail_l"])
    s.fet("MN1", "n", "dl", "dlb", "tail", "vss", z["n_w"], z["n_l"])
    s.fet("MN2", "n", "dlb", "dl", "tail", "vss", z["n_w"], z["n_l"])
    s.fet("MP1", "p", "dl", "dlb", "vcc", "vcc", z["p_w"], z["p_l"])
    s.fet("MP2", "p", "dlb", "dl", "vcc", "vcc", z["p_w"], z["p_l"])
    gs.inv(s, "MO1", "dlb", "dout", z["inv_wn"], l=z["inv_l"])
    gs.inv(s, "MO2", "dl", "doutb", z["inv_wn"], l=z["inv_l"])
    s.write()
    # ---------------------------------------------------------------- array8
    for b in ("bitcell", "precharge", "colmux", "write_driver", "sense", "detector"):
        gs.SYMS[b] = sym_ports(b)
    ports = [("vcc", "inout"), ("vss", "inout"), ("pcb", "in"), ("vcon", "in"), ("we", "in"),
             ("se", "in"), ("sel0", "in"), ("sel1", "in")]
    ports += [(f"wl{r}", "in") for r in range(ROWS)]
    ports += [(f"din{p}", "in") for p in range(PAIRS)]
    ports += [(f"dout{p}", "out") for p in range(PAIRS)]
    ports += [(t, "in") for t in gs.TRIM_PINS]
    ports += [("detout", "out")]
    s = gs.Sch("array8", ports,
               "8x8 array: 4 column pairs (precharge/EQ, 2:1 mux, data-line precharge, "
               "split write driver, sense amp) + one shared supply detector")
    for j in range(COLS):
        for r in range(ROWS):
            s.inst(f"xc{j}_{r}", "bitcell", {"bl": f"bl{j}", "blb": f"blb{j}", "wl": f"wl{r}",
                                             "vcc": "vcc", "vss": "vss"})
        s.inst(f"xpre{j}", "precharge", {"bl": f"bl{j}", "blb": f"blb{j}", "pcb": "pcb",
                                         "vcc": "vcc"})
    for p in range(PAIRS):
        a, b = 2 * p, 2 * p + 1
        s.inst(f"xmux{p}", "colmux", {"bl0": f"bl{a}", "blb0": f"blb{a}", "bl1": f"bl{b}",
                                      "blb1": f"blb{b}", "sel0": "sel0", "sel1": "sel1",
                                      "dl": f"dl{p}", "dlb": f"dlb{p}", "vss": "vss"})
        s.inst(f"xdpre{p}", "precharge", {"bl": f"dl{p}", "blb": f"dlb{p}", "pcb": "pcb",
                                          "vcc": "vcc"})
        s.inst(f"xdrv{p}", "write_driver", {"vcc": "vcc", "vss": "vss", "din": f"din{p}",
                                            "we": "we", "full": "detout", "dl": f"dl{p}",
                                            "dlb": f"dlb{p}"})
        s.inst(f"xsa{p}", "sense", {"vcc": "vcc", "vss": "vss", "se": "se", "dl": f"dl{p}",
                                    "dlb": f"dlb{p}", "dout": f"dout{p}",
                                    "doutb": f"doutb{p}"})
    s.inst("xdet", "detector", {"vcc": "vcc", "vss": "vss", "vcon": "vcon",
                                **{t: t for t in gs.TRIM_PINS}, "detout": "detout"})
    s.write()


if __name__ == "__main__":
    build()
