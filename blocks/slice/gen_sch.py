#!/usr/bin/env python3
"""Write the xschem schematics and symbols of the write-path blocks.

bitcell, precharge, colmux, write_driver, column, slice are described here as plain netlists
(device, terminals, W, L) and laid out on a grid: every device terminal gets a short
wire stub ending in a lab_pin that names its net, ports are ipin/opin/iopin on stubs.
The .sym pin order is the .subckt pin order.  Run from anywhere:

    python blocks/slice/gen_sch.py            # (re)writes blocks/<block>/<block>.sch/.sym

Sizes (chosen in docs/ha_writepath.md, explored by blocks/slice/explore.py) live in SIZES.
"""
from pathlib import Path

BLOCKS = Path(__file__).resolve().parent.parent
HDR = "v {xschem version=3.4.5 file_version=1.2}\n"

# ---------------------------------------------------------------- chosen sizes (um)
SIZES = dict(
    # bitcell: pull-down > access > pull-up
    cell_pd_w=1.0, cell_pg_w=0.6, cell_pu_w=0.42, cell_l=0.5,
    # precharge / equaliser
    pre_w=2.0, eq_w=1.0,
    # column mux nfet pass
    mux_w=4.0,
    # unselected rows per bitline (127 = 128-row column); explore.py also tries 255
    rows_off=127,
    # write driver: one half (clocked inverter), nfet and pfet W of each stacked device
    drv_wn=16.0, drv_wp=8.0,
    # predriver: nfet W of each predriver inverter/nand (pfet 2x)
    pre_wn=6.0,
    # data-input inverters
    din_wn=1.0,
    # detector (docs/ha_detector.md): pfet diode D1, INV1 (IP1/IN1), trimmed poly pull-down
    det_d1_w=1.0, det_d1_l=4.0, det_ip1_w=0.5, det_ip1_l=4.0, det_in1_w=0.5, det_in1_l=1.0,
    # pull-down = res_xhigh_po 0.35 um: a fixed base plus TRIM_BITS binary segments of
    # det_r_step * 2^i (>= 0.51 um: Magic's drc(full) wants a 0.35 um body, which extracts as
    # l 0.51), each shorted by an nfet switch whose gate is its trim bit (bit 1 =
    # segment shorted = less R = higher trip; code 0 = longest string = lowest trip)
    det_r_base=9.5, det_r_step=0.55, det_sw_w=2.0,
)
TRIM_BITS = 6

NFET = "sky130_fd_pr/nfet_g5v0d10v5.sym"
RXHIGH = "sky130_fd_pr/res_xhigh_po_0p35.sym"
PFET = "sky130_fd_pr/pfet_g5v0d10v5.sym"
AD = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
      'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
      'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0')


def fmt(x):
    return f"{x:g}"


class Sch:
    def __init__(self, name, ports, doc=""):
        self.name, self.ports, self.doc = name, ports, doc   # ports: [(name, dir)]
        self.items, self.n = [], 0
        self.col = 0

    def _slot(self):
        x = 200 + (self.col % 8) * 260
        y = -200 - (self.col // 8) * 220
        self.col += 1
        return x, y

    def _label(self, x, y, x2, y2, net):
        self.n += 1
        self.items.append(f"N {x} {y} {x2} {y2} {{lab={net}}}")
        self.items.append(f"C {{devices/lab_pin.sym}} {x2} {y2} 0 {1 if x2 >= x else 0} "
                          f"{{name=l{self.n} sig_type=std_logic lab={net}}}")

    def fet(self, name, kind, d, g, s, b, w, l, m=1):
        x, y = self._slot()
        sym = NFET if kind == "n" else PFET
        model = "nfet_g5v0d10v5" if kind == "n" else "pfet_g5v0d10v5"
        self.items.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nL={fmt(l)}\nW={fmt(w)}\nnf=1\nmult={m}\n"
            f"{AD}\nmodel={model}\nspiceprefix=X\n}}")
        # pin offsets of the kit symbols
        dy = -30 if kind == "n" else 30          # drain
        self._label(x + 20, y + dy, x + 20, y + dy + (-30 if dy < 0 else 30), d)
        self._label(x + 20, y - dy, x + 20, y - dy + (-30 if -dy < 0 else 30), s)
        self._label(x - 20, y, x - 60, y, g)
        self._label(x + 20, y, x + 60, y, b)

    def res(self, name, p, m, b, l):
        """res_xhigh_po, 0.35 um wide, length l (um); pins P (top) M (bottom) B (body)."""
        x, y = self._slot()
        self.items.append(f"C {{{RXHIGH}}} {x} {y} 0 0 {{name={name}\nL={fmt(l)}\n"
                          f"model=res_xhigh_po_0p35\nspiceprefix=X\nmult=1\n}}")
        self._label(x, y - 30, x, y - 60, p)
        self._label(x, y + 30, x, y + 60, m)
        self._label(x - 20, y, x - 60, y, b)

    def inst(self, name, block, conns, attrs=""):
        """conns: dict pin -> net, in the symbol's pin order."""
        x, y = self._slot()
        y -= 0
        self.items.append(f"C {{{block}/{block}.sym}} {x} {y} 0 0 {{name={name} {attrs}}}")
        pins = FIXED_PINS[block] if block in FIXED_PINS else sym_pin_xy(SYMS[block])
        for (px, py, side), (pin, net) in zip(pins, conns.items()):
            if side in "ud":      # pin on the top/bottom edge: vertical stub
                ey = py - 30 if side == "u" else py + 30
                self._label(x + px, y + py, x + px, y + ey, net)
                continue
            ex = px - 30 if side == "l" else px + 30
            self._label(x + px, y + py, x + ex, y + py, net)

    def write(self):
        out = [HDR, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
        if self.doc:
            out.append(f"T {{{self.doc}}} 0 -60 0 0 0.3 0.3 {{}}\n")
        for i, (p, d) in enumerate(self.ports):
            sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
            y = -200 + 40 * i
            self.n += 1
            self.items.append(f"N -100 {y} -60 {y} {{lab={p}}}")
            self.items.append(f"C {{devices/{sym}.sym}} -100 {y} 0 0 {{name=p{self.n} lab={p}}}")
            self.items.append(f"C {{devices/lab_pin.sym}} -60 {y} 0 1 "
                              f"{{name=l{self.n}b sig_type=std_logic lab={p}}}")
        out += [i + "\n" for i in self.items]
        path = BLOCKS / self.name / f"{self.name}.sch"
        path.write_text("".join(out))
        write_sym(self.name, self.ports)


SYMS = {}
# symbols not written by this script (hand-drawn): pin positions in symbol pin order,
# side l/r/u/d
FIXED_PINS = {}
TRIM_PINS = [f"trim{i}" for i in range(TRIM_BITS)]


def sym_pin_xy(ports):
    """Inputs on the left, outputs/inouts on the right, 20 units apart."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-80, -20 * len(left) // 2 * 0 + 20 * i - 10 * (len(left) - 1), "l")
    for i, p in enumerate(right):
        pos[p[0]] = (80, 20 * i - 10 * (len(right) - 1), "r")
    # snap to 10 grid
    return [(pos[p[0]][0], int(round(pos[p[0]][1] / 10.0)) * 10, pos[p[0]][2]) for p in ports]


def write_sym(name, ports, m_attr=True):
    SYMS[name] = ports
    xy = sym_pin_xy(ports)
    ys = [p[1] for p in xy]
    top, bot = min(ys) - 20, max(ys) + 20
    fmtline = "@name @pinlist @symname" + (" m=@m" if m_attr else "")
    out = [HDR, "G {}\n",
           f'K {{type=subcircuit\nformat="{fmtline}"\ntemplate="name=x1 m=1"\n}}\n',
           "V {}\nS {}\nE {}\n",
           f"B 4 -60 {top} 60 {bot} {{}}\n"]
    for (x, y, side), (p, d) in zip(xy, ports):
        x0 = -60 if side == "l" else 60
        out.append(f"L 4 {x0} {y} {x} {y} {{}}\n")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
        tx = x0 + 4 if side == "l" else x0 - 4
        out.append(f"T {{{p}}} {tx} {y - 6} 0 {0 if side == 'l' else 1} 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} 0 {top - 20} 0 0 0.2 0.2 {{hcenter=true}}\n")
    out.append(f"T {{@name}} 0 {bot + 4} 0 0 0.2 0.2 {{hcenter=true}}\n")
    (BLOCKS / name / f"{name}.sym").write_text("".join(out))


def inv(s, name, a, y, wn, vcc="vcc", vss="vss", l=0.5):
    s.fet(name + "_p", "p", y, a, vcc, vcc, 2 * wn, l)
    s.fet(name + "_n", "n", y, a, vss, vss, wn, l)


def clocked_inv(s, name, a, en, enb, y, wn, wp, l=0.5):
    """Data device at the rail, enable device at the output."""
    s.fet(name + "_pd", "p", name.lower() + "_xp", a, "vcc", "vcc", wp, l)
    s.fet(name + "_pe", "p", y, enb, name.lower() + "_xp", "vcc", wp, l)
    s.fet(name + "_ne", "n", y, en, name.lower() + "_xn", "vss", wn, l)
    s.fet(name + "_nd", "n", name.lower() + "_xn", a, "vss", "vss", wn, l)


def build(z=None, root=None):
    """Write every block; z overrides SIZES, root redirects the output (variants)."""
    global BLOCKS
    z = {**SIZES, **(z or {})}
    if root is not None:
        BLOCKS = Path(root)
        for b in ("bitcell", "precharge", "colmux", "write_driver", "detector", "column", "slice"):
            (BLOCKS / b).mkdir(parents=True, exist_ok=True)
    L = z["cell_l"]
    # ---------------------------------------------------------------- bitcell
    s = Sch("bitcell", [("bl", "inout"), ("blb", "inout"), ("wl", "in"),
                        ("vcc", "inout"), ("vss", "inout")],
            "6T thick-oxide bitcell: PD > PG > PU")
    s.fet("MPU1", "p", "q", "qb", "vcc", "vcc", z["cell_pu_w"], L)
    s.fet("MPD1", "n", "q", "qb", "vss", "vss", z["cell_pd_w"], L)
    s.fet("MPU2", "p", "qb", "q", "vcc", "vcc", z["cell_pu_w"], L)
    s.fet("MPD2", "n", "qb", "q", "vss", "vss", z["cell_pd_w"], L)
    s.fet("MPG1", "n", "bl", "wl", "q", "vss", z["cell_pg_w"], L)
    s.fet("MPG2", "n", "blb", "wl", "qb", "vss", z["cell_pg_w"], L)
    s.write()
    # ---------------------------------------------------------------- precharge
    s = Sch("precharge", [("bl", "inout"), ("blb", "inout"), ("pcb", "in"), ("vcc", "inout")],
            "bitline precharge + equaliser, active-low pcb")
    s.fet("MP1", "p", "bl", "pcb", "vcc", "vcc", z["pre_w"], 0.5)
    s.fet("MP2", "p", "blb", "pcb", "vcc", "vcc", z["pre_w"], 0.5)
    s.fet("MEQ", "p", "bl", "pcb", "blb", "vcc", z["eq_w"], 0.5)
    s.write()
    # ---------------------------------------------------------------- colmux
    s = Sch("colmux", [("bl0", "inout"), ("blb0", "inout"), ("bl1", "inout"), ("blb1", "inout"),
                       ("sel0", "in"), ("sel1", "in"), ("dl", "inout"), ("dlb", "inout"),
                       ("vss", "inout")],
            "2:1 column mux, nfet pass per bitline")
    s.fet("MS0", "n", "bl0", "sel0", "dl", "vss", z["mux_w"], 0.5)
    s.fet("MS0B", "n", "blb0", "sel0", "dlb", "vss", z["mux_w"], 0.5)
    s.fet("MS1", "n", "bl1", "sel1", "dl", "vss", z["mux_w"], 0.5)
    s.fet("MS1B", "n", "blb1", "sel1", "dlb", "vss", z["mux_w"], 0.5)
    s.write()
    # ---------------------------------------------------------------- write driver
    s = Sch("write_driver", [("vcc", "inout"), ("vss", "inout"), ("din", "in"), ("we", "in"),
                             ("full", "in"), ("dl", "out"), ("dlb", "out")],
            "split write driver (paper Fig. 8): half A enabled by we, half B by we.full")
    pw = z["pre_wn"]
    # data input buffer
    inv(s, "MID1", "din", "dinb", z["din_wn"])
    inv(s, "MID2", "dinb", "dinbuf", z["din_wn"])
    # enable predriver, half A: wb = !we (pfet enables), ena = we (nfet enables)
    inv(s, "MEA1", "we", "enab", pw)
    inv(s, "MEA2", "enab", "ena", pw)
    # half B: enbb = nand(we, full), enb = !enbb
    s.fet("MEB1_pa", "p", "enbb", "we", "vcc", "vcc", 2 * pw, 0.5)
    s.fet("MEB1_pb", "p", "enbb", "full", "vcc", "vcc", 2 * pw, 0.5)
    s.fet("MEB1_na", "n", "enbb", "we", "xeb1", "vss", 2 * pw, 0.5)
    s.fet("MEB1_nb", "n", "xeb1", "full", "vss", "vss", 2 * pw, 0.5)
    inv(s, "MEB2", "enbb", "enb", pw)
    # output halves (equal size): dl = din, dlb = !din
    clocked_inv(s, "MA_DL", "dinb", "ena", "enab", "dl", z["drv_wn"], z["drv_wp"])
    clocked_inv(s, "MA_DLB", "dinbuf", "ena", "enab", "dlb", z["drv_wn"], z["drv_wp"])
    clocked_inv(s, "MB_DL", "dinb", "enb", "enbb", "dl", z["drv_wn"], z["drv_wp"])
    clocked_inv(s, "MB_DLB", "dinbuf", "enb", "enbb", "dlb", z["drv_wn"], z["drv_wp"])
    s.write()
    # ---------------------------------------------------------------- detector
    detector(z)
    # ---------------------------------------------------------------- column
    s = Sch("column", [("vcc", "inout"), ("vss", "inout"), ("pcb", "in"), ("wl", "in"),
                       ("sel0", "in"), ("sel1", "in"), ("din", "in"),
                       ("we", "in"), ("full", "in"),
                       ("bl0", "inout"), ("blb0", "inout"), ("bl1", "inout"), ("blb1", "inout"),
                       ("dl", "inout"), ("dlb", "inout")],
            "write-path column: 2 columns x 128 rows (127 off cells as m=127 + accessed cell)")
    for c in (0, 1):
        s.inst(f"xcell{c}", "bitcell", {"bl": f"bl{c}", "blb": f"blb{c}", "wl": "wl",
                                        "vcc": "vcc", "vss": "vss"})
        s.inst(f"xrows{c}", "bitcell", {"bl": f"bl{c}", "blb": f"blb{c}", "wl": "vss",
                                        "vcc": "vcc", "vss": "vss"}, f"m={z['rows_off']}")
        s.inst(f"xpre{c}", "precharge", {"bl": f"bl{c}", "blb": f"blb{c}", "pcb": "pcb",
                                         "vcc": "vcc"})
    s.inst("xmux", "colmux", {"bl0": "bl0", "blb0": "blb0", "bl1": "bl1", "blb1": "blb1",
                              "sel0": "sel0", "sel1": "sel1", "dl": "dl", "dlb": "dlb",
                              "vss": "vss"})
    s.inst("xdpre", "precharge", {"bl": "dl", "blb": "dlb", "pcb": "pcb", "vcc": "vcc"})
    s.inst("xdrv", "write_driver", {"vcc": "vcc", "vss": "vss", "din": "din", "we": "we",
                                    "full": "full", "dl": "dl", "dlb": "dlb"})
    s.write()
    # ---------------------------------------------------------------- slice
    # column + the VCON-strobed supply detector driving the driver's full input
    # (detout high = supply below trip = full drive); detout is also a pin (observation)
    s = Sch("slice", [("vcc", "inout"), ("vss", "inout"), ("pcb", "in"), ("wl", "in"),
                      ("sel0", "in"), ("sel1", "in"), ("din", "in"), ("we", "in"),
                      ("vcon", "in"), *[(t, "in") for t in TRIM_PINS],
                      ("bl0", "inout"), ("blb0", "inout"), ("bl1", "inout"), ("blb1", "inout"),
                      ("dl", "inout"), ("dlb", "inout"), ("detout", "out")],
            "write-path slice: column (2 x 128 rows, precharge, mux, split driver) + detector")
    s.inst("xcol", "column", {"vcc": "vcc", "vss": "vss", "pcb": "pcb", "wl": "wl",
                              "sel0": "sel0", "sel1": "sel1", "din": "din", "we": "we",
                              "full": "detout", "bl0": "bl0", "blb0": "blb0", "bl1": "bl1",
                              "blb1": "blb1", "dl": "dl", "dlb": "dlb"})
    s.inst("xdet", "detector", {"vcc": "vcc", "vss": "vss", "vcon": "vcon",
                                **{t: t for t in TRIM_PINS}, "detout": "detout"})
    s.write()


def detector(z):
    """VCON-strobed supply detector (paper Figs 9-10), temperature-flat and trimmed per die.

    vcon low = sense: MP1 connects vcc through the pfet diode D1 to N2; the poly pull-down
    (negative TC: its current rises with T and holds D1's drop) sets the current; INV1 senses
    N2; a vcon-clocked latch holds the decision (detout high = supply below trip = full).
    vcon high = idle: MP1 off, N2 = 0, o1 = vcc: leakage only.  The latch is skewed so that
    it powers up holding full drive (I2 pulls y low hard, I3 pulls detout high hard).
    """
    s = Sch("detector", [("vcc", "inout"), ("vss", "inout"), ("vcon", "in"),
                         *[(t, "in") for t in TRIM_PINS], ("detout", "out")],
            "supply detector: pfet diode + trimmed res_xhigh_po pull-down + INV1 + latch")
    # vcon -> vconb -> vcond: the sense switch opens after the latch has closed
    inv(s, "M1", "vcon", "vconb", 0.42)
    inv(s, "M3", "vconb", "vcond", 0.42)
    s.fet("MP1", "p", "a", "vcond", "vcc", "vcc", 1.0, 0.5)
    s.fet("D1", "p", "n2", "n2", "a", "vcc", z["det_d1_w"], z["det_d1_l"])
    # string from N2 down: MSB segment first, the base resistor at the bottom
    top = "n2"
    for i in reversed(range(TRIM_BITS)):
        bot = f"r{i}"
        s.res(f"R{i}", top, bot, "vss", z["det_r_step"] * 2 ** i)
        s.fet(f"MS{i}", "n", top, f"trim{i}", bot, "vss", z["det_sw_w"], 0.5)
        top = bot
    s.res("RB", top, "vss", "vss", z["det_r_base"])
    s.fet("IP1", "p", "o1", "n2", "vcc", "vcc", z["det_ip1_w"], z["det_ip1_l"])
    s.fet("IN1", "n", "o1", "n2", "vss", "vss", z["det_in1_w"], z["det_in1_l"])
    # latch: TG1 passes o1 while vcon low, TG2 closes the loop while vcon high
    s.fet("TN1", "n", "x", "vconb", "o1", "vss", 0.42, 0.5)
    s.fet("TP1", "p", "x", "vcon", "o1", "vcc", 0.42, 0.5)
    # the latch loop x -> I2 -> y -> I3 -> z -> TG2 -> x, its output buffered by I4 so that the
    # driver's load on detout stays off the loop.  Power-up (spec row powerup_drive): MOS
    # capacitors hold y to vss and z to vcc while vcc ramps, and I3 is skewed to pull z up,
    # so with vcon high the loop settles holding full drive (y low, z and detout high); a
    # skew of I2/I3 alone lost the race against the driver's load at most corners
    s.fet("I2P", "p", "y", "x", "vcc", "vcc", 0.42, 0.5)
    s.fet("I2N", "n", "y", "x", "vss", "vss", 0.42, 0.5)
    s.fet("I3P", "p", "z", "y", "vcc", "vcc", 1.68, 0.5)
    s.fet("I3N", "n", "z", "y", "vss", "vss", 0.42, 0.5)
    s.fet("TN2", "n", "x", "vcon", "z", "vss", 0.42, 1.0)
    s.fet("TP2", "p", "x", "vconb", "z", "vcc", 0.42, 1.0)
    s.fet("I4P", "p", "detout", "y", "vcc", "vcc", 1.68, 0.5)
    s.fet("I4N", "n", "detout", "y", "vss", "vss", 0.84, 0.5)
    s.fet("CY", "n", "vss", "y", "vss", "vss", 1.0, 1.0)
    s.fet("CZ", "p", "vcc", "z", "vcc", "vcc", 1.0, 1.0)
    s.write()


if __name__ == "__main__":
    build()
