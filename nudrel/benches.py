"""Every bench of the project and the PVT points it runs over.

sweep:  'pvt'  corners x temps x supplies (the deck loops the supplies)
        'pt'   corners x temps (the deck sweeps vcc itself, e.g. a DC trip sweep)
        'mc'   fixed-seed Monte Carlo on *_mm corners at the listed points
               (mc_runs = ngspice processes per point; a deck with '* instances: N' holds N
               DUT copies, each its own mismatch sample, so it gives mc_runs x N samples)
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
    split_vcc: bool = False  # one ngspice process per supply (long decks on many cores)
    on_demand: bool = False  # run only when named (make compare), not by sim --full/--short
    short_points: list = field(default_factory=list)  # a fixed-point bench's short form

    @property
    def path(self):
        return REPO / self.deck

    def points(self, short=False):
        if self.fixed:
            return self.short_points if short and self.short_points else self.fixed
        if self.sweep == "mc":  # a 4th element: that point's own run count (full run only)
            return [p[:3] for p in self.mc_points[:1]] if short else self.mc_points
        pts = SHORT if short else [(c, t, v) for c in CORNERS for t in TEMPS for v in VCCS]
        if self.all_vccs:
            pts = sorted({(c, t, v) for c, t, _ in pts for v in VCCS})
        if self.sweep == "pt":
            # one process per corner/temp; the supply is swept inside the deck
            pts = sorted({(c, t, 3.3) for c, t, _ in pts})
        return pts

    def runs(self, short=False):
        return (self.mc_runs_short if short else self.mc_runs) if self.sweep == "mc" else 0


# make compare: the extracted slice over the supply sweep, at typical and the two extremes
SWEEP_VCCS = [round(3.0 + 0.1 * i, 1) for i in range(7)]
SWEEP_PTS = [("tt", 27.0), ("ss", 70.0), ("ff", 0.0)]

BENCHES = [
    Bench("device", "blocks/devices/tb_device.spice", all_vccs=True),
    Bench("cbl", "blocks/column/tb_cbl.spice", fixed=[("tt", 27.0, 3.3)]),
    Bench("write_time", "blocks/column/tb_write_time.spice"),
    Bench("energy", "blocks/column/tb_energy.spice"),
    # the real write: strobed detector decides the drive, then the write (spec write_time)
    Bench("write_decided", "blocks/slice/tb_write_decided.spice", split_vcc=True),
    # delay and energy of the whole slice, drive forced through the strobe, 3.0-3.6 V in 0.1 V
    # steps (make compare; short form: the two ends and the middle at tt/27 C)
    Bench("write_sweep", "blocks/slice/tb_write_sweep.spice", split_vcc=True, on_demand=True,
          fixed=[(c, t, v) for c, t in SWEEP_PTS for v in SWEEP_VCCS],
          short_points=[("tt", 27.0, v) for v in (3.0, 3.3, 3.6)]),
    # the energy row and the half-versus-full rule on the whole slice as well (on the pex view
    # its flat extraction, so the wiring between blocks counts): every corner/temp at 3.6 V,
    # and ss/70 C at 3.0 V for the full-drive write the rule compares with
    Bench("energy_slice", "blocks/slice/tb_write_sweep.spice", split_vcc=True,
          fixed=[(c, t, 3.6) for c in CORNERS for t in TEMPS] + [("ss", 70.0, 3.0)],
          short_points=[("ss", 70.0, 3.6), ("ss", 70.0, 3.0)]),
    Bench("trip", "blocks/detector/tb_trip.spice", sweep="pt"),
    Bench("trip_strobed", "blocks/detector/tb_trip_strobed.spice"),
    Bench("detector_current", "blocks/detector/tb_detector_current.spice"),
    # detection yield: 50 detectors per process (tb_detector_mc_array), 4 processes = 200
    # samples at each extreme point.  At 3.0 V: the brief's row mc_half_at_3v0 (no half
    # decision; tt 27 C and every corner at 70 C, where the trip is lowest); tt/70 C is not an
    # extreme and keeps the row's 40 runs (one process: 50).  derived.py counts every sample.
    # At 3.6 V, 27 C (tt: the highest 27 C trip, within 25 mV of the other corners): the
    # saving (full_decisions).  Replaces the one-detector-per-process tb_detector_mc.spice
    # (240 processes, 40 samples per point) with 21 processes and 50-200 samples per point.
    Bench("detector_mc", "blocks/detector/tb_detector_mc_array.spice", sweep="mc",
          mc_points=[("ff", 70.0, 3.0), ("tt", 27.0, 3.0), ("ss", 70.0, 3.0), ("sf", 70.0, 3.0),
                     ("fs", 70.0, 3.0), ("tt", 70.0, 3.0, 1), ("tt", 27.0, 3.6)],
          mc_runs=4, mc_runs_short=1, mc_seed=1000),
    # bitcell write margin under mismatch with the half drive at 3.6 V, ss/70 C (informational):
    # 25 write paths per process, 8 processes = 200 samples
    Bench("write_margin_mc", "blocks/bitcell/tb_write_margin_mc.spice", sweep="mc",
          mc_points=[("ss", 70.0, 3.6)], mc_runs=8, mc_runs_short=1, mc_seed=3000),
]


def get(name):
    for b in BENCHES:
        if b.name == name:
            return b
    raise KeyError(f"no bench '{name}' (have {', '.join(b.name for b in BENCHES)})")
