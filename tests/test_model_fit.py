import math

import numpy as np
import pytest

from meas.waves import MeasureError
from model import fit
from model.bench import intercepts
from model.runs import RunError, nominal_reading, range_points

VCTL = np.linspace(0.02, 0.32, 13)


def test_plain_parabola_keeps_no_clamp():
    vsd = 0.035 + 0.46 * VCTL + 0.61 * VCTL ** 2
    found = fit.fit_vsd(VCTL, vsd)
    print(f"plain law: {found}")
    assert found["vsd_clamp"] == fit.NO_CLAMP
    assert (found["vsd0"], found["vsd1"], found["vsd2"]) == pytest.approx((0.035, 0.46, 0.61), abs=1e-6)
    assert found["vsd_fit_mv"] < 1e-3


def test_clamp_is_found_in_both_orders():
    vctl = np.linspace(0.04, 0.34, 13)
    follow = vctl + 0.003
    vsd = -0.008 * np.log(np.exp(-follow / 0.008) + np.exp(-0.22 / 0.008))
    for order in (slice(None), slice(None, None, -1)):
        found = fit.fit_vsd(vctl[order], vsd[order])
        print(f"clamped law: {found}")
        assert found["vsd_clamp"] == pytest.approx(0.22, abs=1e-3)
        assert found["vsd1"] == pytest.approx(1.0, abs=0.01)
        assert found["vsd_knee"] == pytest.approx(0.008, abs=1e-3)
        assert fit.vsd_of(0.10, found) == pytest.approx(0.103, abs=1e-3)
        assert fit.vsd_of(0.34, found) == pytest.approx(0.22, abs=1e-3)


def test_clamp_above_the_range_is_not_taken():
    # a wide knee above the top point would bend the plain law, which is not a clamp
    vsd = 0.035 + 0.46 * VCTL + 0.61 * VCTL ** 2 + 0.0007 * np.sin(12 * VCTL)
    assert fit.fit_vsd(VCTL, vsd)["vsd_clamp"] == fit.NO_CLAMP


def test_bad_vsd_points_fail():
    with pytest.raises(fit.FitError):
        fit.fit_vsd(VCTL[:4], VCTL[:4])
    with pytest.raises(fit.FitError):
        fit.fit_vsd(VCTL, np.where(VCTL > 0.2, np.nan, VCTL))
    with pytest.raises(fit.FitError):
        fit.fit_vsd(VCTL, VCTL[:-1])


def test_intercept_volts():
    assert fit.intercept_volts(0.0) == pytest.approx(math.sqrt(0.2), rel=1e-9)
    assert fit.intercept_volts(-4.4) == pytest.approx(0.27, abs=0.001)
    assert fit.intercept_volts(6.0206) / fit.intercept_volts(0.0) == pytest.approx(2.0, rel=1e-4)
    with pytest.raises(fit.FitError):
        fit.intercept_volts(float("nan"))


def test_offset_behind_the_load():
    parameters = {"rif": 4000.0, "cfold_max": 40e-15}
    ratio = 4000.0 * (1 / 4000.0 + 1 / fit.R_NEXT + 4 * 1.11e9 * 40e-15)
    print(f"offset ratio {ratio:.4f}")
    assert fit.fit_offset(1e-3, parameters, 1.11e9) == pytest.approx(1e-3 * ratio, rel=1e-9)
    assert fit.fit_offset(-2e-3, parameters, 1.11e9) == pytest.approx(-2e-3 * ratio, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_offset(float("inf"), parameters, 1.11e9)
    with pytest.raises(KeyError):
        fit.fit_offset(1e-3, {"rif": 4000.0}, 1.11e9)


def test_supply_less_the_pull_up():
    assert fit.fit_supply(25e-3, 0.32) == pytest.approx(25e-3 - 0.32 / fit.R_CTL, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.fit_supply(-25e-3, 0.32)


def test_range_points():
    assert range_points((0.02, 0.32), (0, 6, 14, 24, 36, 48, 60), 60) == [0.02, 0.05, 0.09, 0.14, 0.2, 0.26, 0.32]
    assert range_points((0.04, 0.34), (0, 30, 60), 60) == [0.04, 0.19, 0.34]
    with pytest.raises(RunError):
        range_points((0.32, 0.02), (0, 60), 60)
    with pytest.raises(RunError):
        range_points((0.02, 0.32), (0, 61), 60)


def write_nominal(folder, offset, current, stim="f_lo 1.11e9\nvctl 0.32\n", columns=("v(ifp)", "v(ifn)", "i(vvdd)")):
    # an LO-rate ripple on both readings, which whole LO periods average out
    time = np.linspace(0, 60e-9, 24001)
    ripple = np.sin(2 * math.pi * 1.11e9 * time)
    values = {"v(ifp)": 1.15 + offset / 2 + 0.01 * ripple, "v(ifn)": 1.15 - offset / 2 + 0.01 * ripple,
              "i(vvdd)": -current + 1e-3 * ripple}
    rows = "\n".join(" ".join(f"{value:.12e}" for value in [t] + [values[name][index] for name in columns])
                     for index, t in enumerate(time))
    (folder / "nominal.txt").write_text(f"time {' '.join(columns)}\n{rows}\n")
    (folder / "nominal.stim").write_text(stim)
    return folder / "nominal.txt", folder / "nominal.stim"


def test_nominal_reading(tmp_path):
    offset, current, vctl, f_lo = nominal_reading(*write_nominal(tmp_path, 2e-3, 25e-3))
    print(f"offset {offset * 1e3:.4f} mV, current {current * 1e3:.4f} mA")
    assert offset == pytest.approx(2e-3, abs=1e-6)
    assert current == pytest.approx(25e-3, abs=1e-6)
    assert (vctl, f_lo) == (0.32, 1.11e9)
    assert nominal_reading(*write_nominal(tmp_path, -2e-3, 25e-3))[0] == pytest.approx(-2e-3, abs=1e-6)


def test_nominal_reading_fails_without_its_inputs(tmp_path):
    with pytest.raises(MeasureError):
        nominal_reading(*write_nominal(tmp_path, 2e-3, 25e-3, stim="f_lo 1.11e9\n"))
    with pytest.raises(MeasureError):
        nominal_reading(*write_nominal(tmp_path, 2e-3, 25e-3, columns=("v(ifp)", "v(ifn)")))
    with pytest.raises(MeasureError):
        nominal_reading(tmp_path / "none.txt", tmp_path / "none.stim")


def cubic_levels(iip3, gain, inputs):
    return [(pin, pin + gain, 3 * pin - 2 * iip3 + gain) for pin in inputs]


def test_intercepts_at_each_extreme():
    data = {"two_tone": {0.02: cubic_levels(8.5, 0.3, (-16, -11)), 0.32: cubic_levels(1.5, 17.0, (-27, -22))}}
    found = intercepts(data, (0.02, 0.32))
    assert found[0.02][0] == pytest.approx(8.5, abs=1e-9)
    assert found[0.32][0] == pytest.approx(1.5, abs=1e-9)
    data["two_tone"][0.32] = [(-27, 0.0, -20.0), (-22, 5.0, -19.0)]
    with pytest.raises(fit.FitError):
        intercepts(data, (0.02, 0.32))
