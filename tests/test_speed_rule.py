"""speed_rule_range holds the half-drive write at the trip itself, not only on the 50 mV grid."""
import pandas as pd

from nudrel.verify import derived


def _frame(t_half_340, trip_mc):
    rows = []
    for v, tf, th in ((3.30, 500e-12, 560e-12), (3.35, 490e-12, 515e-12),
                      (3.40, 480e-12, t_half_340), (3.00, 520e-12, 600e-12)):
        rows += [("energy_slice", "schematic", "ss", 70.0, v, -1, "t_slice_full", tf),
                 ("energy_slice", "schematic", "ss", 70.0, v, -1, "t_slice_half", th)]
    rows.append(("trip_strobed", "schematic", "ss", 70.0, 3.3, -1, "trip_strobed_v", 3.40))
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
