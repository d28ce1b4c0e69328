"""speed_rule_range holds the half-drive write at the trip itself, not only on the 50 mV grid,
and only where the detector may choose half drive (the 3.0 V full-drive write is its reference,
a ratio of 1 by definition, never its worst)."""
import pandas as pd

from nudrel.verify import derived


def _frame(t_half_340, trip_mc):
    rows = []
    for v, tf, th in ((3.30, 500e-12, 560e-12), (3.35, 490e-12, 515e-12),
                      (3.40, 480e-12, t_half_340), (3.00, 520e-12, 600e-12)):
        rows += [("energy_slice", "schematic", "ss", 70.0, v, -1, "t_slice_full", tf),
                 ("energy_slice", "schematic", "ss", 70.0, v, -1, "t_slice_half", th)]
    rows.append(("trip_strobed", "schematic", "ss", 70.0, 3.3, -1, "trip_v", 3.40))
    rows += [("detector_mc", "schematic", "ss_mm", 70.0, float("nan"), k, "trip_strobed_mc", x)
             for k, x in enumerate(trip_mc)]
    return pd.DataFrame(rows, columns=["bench", "view", "corner", "temp", "vcc", "run",
                                       "figure", "value"])


def _rule(df):
    out = [r for r in derived.promise(df) if r[6] == "speed_rule_range"]
    assert len(out) == 1
    return out[0][7], out[0][4]


def test_a_ratio_above_one_between_grid_points_is_caught():
    # trip_lo = 3.36 - 4 x 0.01 = 3.32 V: between 3.30 and 3.35, where t_half (interpolated
    # 542 ps) exceeds t_full(3.0 V) = 520 ps, while every grid supply that halves (3.35 V and
    # up: 515, 500 ps) is faster: the grid alone passes
    df = _frame(500e-12, [3.35, 3.36, 3.37])
    g = df[df.figure == "t_slice_half"]
    assert (g[g.vcc >= 3.32].value / 520e-12).max() < 1.0
    ratio, at = _rule(df)
    assert ratio > 1.0 and 3.30 < at < 3.35


def test_a_trip_above_the_slow_region_passes():
    df = _frame(470e-12, [3.49, 3.50, 3.51])   # trip_lo = 3.50 - 4 x 0.01 = 3.46 V
    ratio, _ = _rule(df)
    assert ratio <= 1.0


def test_the_worst_is_the_half_drive_write_not_the_reference():
    # trip_lo = min(nominal 3.40, mean 3.50) - 4 x 0.01 = 3.36 V: the half-drive write there
    # (interpolated between 3.35 and 3.40 V) over the 3.0 V reference (520 ps); the full-drive
    # writes below it, and the reference's own ratio of 1 at 3.0 V, are not the rule's worst
    df = _frame(470e-12, [3.49, 3.50, 3.51])
    ratio, at = _rule(df)
    want = (515 + (3.36 - 3.35) / 0.05 * (470 - 515)) / 520
    assert abs(ratio - want) < 1e-9 and abs(at - 3.36) < 1e-9 and ratio < 1.0


def test_the_worst_of_the_half_region_in_both_orders():
    # trip_lo = 3.31 V: every grid supply from 3.35 V halves; the worst is at trip_lo itself
    # (interpolated between 3.30 and 3.35 V), whichever order the supplies come in
    df = _frame(480e-12, [3.34, 3.35, 3.36])
    ratio, at = _rule(df)
    want = (560 + (3.31 - 3.30) / 0.05 * (515 - 560)) / 520
    assert abs(ratio - want) < 1e-9 and abs(at - 3.31) < 1e-9
    ratio2, at2 = _rule(df.iloc[::-1].reset_index(drop=True))
    assert abs(ratio2 - ratio) < 1e-12 and abs(at2 - at) < 1e-12
