"""Every bench of the project and the PVT points it runs over.

sweep:  'pvt'  corners x temps x supplies (the deck loops the supplies)
        'pt'   corners x temps (the deck sweeps vcc itself, e.g. a DC trip sweep)
        'mc'   fixed-seed Monte Carlo on *_mm corners at the listed points
"""
from dataclasses import dataclass, field

from .runner import CORNERS, SHORT, TEMPS, VCCS
from .tools import REPO


@dataclass
class Bench:
    name: str
    deck: str
    sweep: str = "pvt"
    mc_points: list = field(default_factory=list)
    mc_runs: int = 0
    mc_runs_short: int = 0
    mc_seed: int = 1
    fixed: list = field(default_factory=list)   # a bench that runs at these points only
    all_vccs: bool = False  # every supply at each corner/temp it runs (a fit over supply)

    @property
    def path(self):
        return REPO / self.deck

    def points(self, short=False):
        if self.fixed:
            return self.fixed
        if self.sweep == "mc":
            return self.mc_points[:1] if short else self.mc_points
        pts = SHORT if short else [(c, t, v) for c in CORNERS for t in TEMPS for v in VCCS]
        if self.all_vccs:
            pts = sorted({(c, t, v) for c, t, _ in pts for v in VCCS})
        if self.sweep == "pt":
            # one process per corner/temp; the supply is swept inside the deck
            pts = sorted({(c, t, 3.3) for c, t, _ in pts})
        return pts

    def runs(self, short=False):
        return (self.mc_runs_short if short else self.mc_runs) if self.sweep == "mc" else 0


BENCHES = [
    Bench("device", "blocks/devices/tb_device.spice", all_vccs=True),
    Bench("cbl", "blocks/column/tb_cbl.spice", fixed=[("tt", 27.0, 3.3)]),
    Bench("write_time", "blocks/column/tb_write_time.spice"),
    Bench("energy", "blocks/column/tb_energy.spice"),
    # the real write: strobed detector decides the drive, then the write (spec write_time)
    Bench("write_decided", "blocks/slice/tb_write_decided.spice"),
    Bench("trip", "blocks/detector/tb_trip.spice", sweep="pt"),
    Bench("trip_strobed", "blocks/detector/tb_trip_strobed.spice"),
    Bench("detector_current", "blocks/detector/tb_detector_current.spice"),
    # the brief's row: no half decision at 3.0 V; every corner hot (lowest trip) plus tt
    Bench("detector_mc", "blocks/detector/tb_detector_mc.spice", sweep="mc",
          mc_points=[("ff", 70.0, 3.0), ("tt", 27.0, 3.0), ("ss", 70.0, 3.0), ("sf", 70.0, 3.0),
                     ("fs", 70.0, 3.0), ("tt", 70.0, 3.0)],
          mc_runs=40, mc_runs_short=8, mc_seed=1000),
]


def get(name):
    for b in BENCHES:
        if b.name == name:
            return b
    raise KeyError(f"no bench '{name}' (have {', '.join(b.name for b in BENCHES)})")
