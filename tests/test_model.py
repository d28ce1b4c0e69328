import math

import pytest

from nudrel.model import worked_example
from nudrel.model.write_path import Model, write_current


def test_worked_example_reproduces_6_4_mA():
    assert write_current(**worked_example.EXAMPLE) == pytest.approx(6.4e-3, rel=1e-9)
    r = worked_example.reading()
    assert r["match"] == "I_DDA(r)"
    # each single change the reading names must really land on 10.4 mA
    e = dict(worked_example.EXAMPLE)
    for key, val in (("c_d", r["cd_needed"]), ("i_dc_w", r["iw_needed"]), ("dt", r["dt_needed"])):
        assert write_current(**{**e, key: val}) == pytest.approx(10.4e-3, rel=1e-9)


@pytest.mark.parametrize("args,expected", [
    # hand-computed: only the C_D term: 1 * 2 pF * 3.3 V * 1 MHz = 6.6 uA
    (dict(m=1, p=1, i_dc_r=5e-6, i_dc_w=0, c_d=2e-12, dt=10e-9, f=1e6, dv_w=3.3), 6.6e-6),
    # only read term: (4-0) * 10 uA * 5 ns * 100 MHz = 20 uA
    (dict(m=4, p=0, i_dc_r=10e-6, i_dc_w=1, c_d=1, dt=5e-9, f=100e6, dv_w=1), 20e-6),
    # all three: (16-2)*50u*20n + 2*0.5m*20n + 2*0.3p*3.6 = 14e-12+20e-12+2.16e-12 = 36.16e-12 C; *50 MHz
    (dict(m=16, p=2, i_dc_r=50e-6, i_dc_w=0.5e-3, c_d=0.3e-12, dt=20e-9, f=50e6, dv_w=3.6), 1.808e-3),
])
def test_write_current_hand_cases(args, expected):
    assert write_current(**args) == pytest.approx(expected, rel=1e-9)


def test_write_current_rejects_bad_input():
    with pytest.raises(ValueError, match="p"):
        write_current(m=2, p=3, i_dc_r=0, i_dc_w=0, c_d=0, dt=0, f=1, dv_w=1)
    with pytest.raises(ValueError, match="dt"):
        write_current(m=2, p=1, i_dc_r=0, i_dc_w=0, c_d=0, dt=-1, f=1, dv_w=1)


def test_model_trends(model: Model):
    vccs = [3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6]
    for corner, temp in (("tt", 27.0), ("ss", 70.0), ("ff", 0.0)):
        for drive in ("full", "half"):
            t = [model.write_delay(v, drive, corner, temp) for v in vccs]
            e = [model.energy(v, drive, corner, temp) for v in vccs]
            assert all(a > b for a, b in zip(t, t[1:])), f"delay must fall with Vcc ({corner} {drive})"
            assert all(a < b for a, b in zip(e, e[1:])), f"energy must rise with Vcc ({corner} {drive})"
        for v in vccs:
            assert model.write_delay(v, "half", corner, temp) > model.write_delay(v, "full", corner, temp)
            assert model.energy(v, "half", corner, temp) < model.energy(v, "full", corner, temp)
    # slow corner hot is slower than fast corner cold
    assert model.write_delay(3.0, "full", "ss", 70.0) > model.write_delay(3.0, "full", "ff", 0.0)


def test_energy_is_at_least_cv2(model: Model):
    # whatever the drive, the bitline + data line swing rail to rail costs C V^2
    for v in (3.0, 3.6):
        cv2 = (model.d["c_bl"] + model.d["c_dl"]) * v * v
        assert model.energy(v, "half") > cv2
        assert math.isfinite(model.saving(v)) and 0 < model.saving(v) < 1


def test_stale_parameters_are_detected(derived_params, tmp_path):
    import json
    from nudrel.model import params
    p = json.loads(derived_params.read_text())
    # point the record at a copy of one input, then change the copy: loading must fail
    src = next(iter(p["derived_from"]))
    src_path = params.REPO / src if not src.startswith("/") else params.Path(src)
    copy = tmp_path / "input.csv"
    copy.write_bytes(src_path.read_bytes())
    p["derived_from"] = {str(copy): params.sha(copy)}
    f = tmp_path / "params.json"
    f.write_text(json.dumps(p))
    params.load(f)  # fresh: loads
    copy.write_text(copy.read_text() + "\n")
    with pytest.raises(params.StaleParams, match="changed"):
        params.load(f)
    copy.unlink()
    with pytest.raises(params.StaleParams, match="gone"):
        params.load(f)


def test_cell_trip_moves_with_np_ratio(model: Model):
    # a stronger pfet (same nfet) raises the cell inverter's switching threshold and fights
    # the access device harder: the part of the write after the predriver gets slower
    # (the predriver's own pfet stage gets faster, and its faster enable edge starts the
    # discharge earlier: compare with the same predriver delay and enable edge in both)
    import copy
    p = copy.deepcopy(model.p)
    p["devices"]["tt/27"]["p"]["k"] *= 2.0
    p["devices"]["tt/27"]["p"]["kp"] *= 2.0
    strong_p = Model(p)
    q = copy.deepcopy(model.p)
    q["devices"]["tt/27"]["p"]["k"] *= 4.0
    q["devices"]["tt/27"]["p"]["kp"] *= 4.0
    with pytest.raises(ValueError, match="does not complete"):
        Model(q).write_delay(3.0, "full")  # pull-up beats the access device: not writable
    for v in (3.0, 3.6):
        assert strong_p.switching_threshold(v) > model.switching_threshold(v)
        assert 0 < model.read_level(v, "tt", 27.0) < model.switching_threshold(v)
        pre = model.predriver_delay(v)
        strong_p.predriver_delay = lambda vcc, corner="tt", temp=27.0, pre=pre: pre
        assert strong_p.write_delay(v, "full") > model.write_delay(v, "full")


def test_energy_terms_are_physical(model: Model):
    for corner, temp in (("tt", 27.0), ("ss", 70.0), ("ff", 0.0)):
        for v in (3.0, 3.6):
            # rail-to-rail swings alone: written bitline + data line, half-selected bitline
            # (emptied by its cell within the pulse), half A's enable nets
            floor = (model.c_d(corner, temp) + model.c_bl(corner, temp)
                     + model.c_enable("half", corner, temp)) * v * v
            assert model.energy(v, "half", corner, temp) > floor
            # half B's enable nets are exactly what full drive adds in swing
            assert model.c_enable("full", corner, temp) > model.c_enable("half", corner, temp) > 0
    # junction C follows the FET corner: heavier n-drains at ss than at ff
    assert model.c_bl("ss", 70.0) > model.c_bl("tt", 27.0) > model.c_bl("ff", 0.0)


def test_predriver_is_two_real_stages(model: Model):
    d = model.d
    assert d["w_pre1_n"] > 0 and d["w_pre2_p"] > 0 and d["c_pre1"] > 0 and d["c_pre2"] > 0
    t, t_en = model.predriver_delay(3.3)
    assert 0 < t < model.write_delay(3.3, "full") and t_en > 0
