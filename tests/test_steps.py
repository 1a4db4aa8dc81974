"""Settling after a V_CTL step, and start-up with ctl open"""

import math

import numpy as np
import pytest

from meas.post import settled_after, startup_open
from meas.waves import MeasureError

PERIOD = 1 / 0.31e9


def period_grid(stop):
    return np.arange(PERIOD, stop + 1e-15, PERIOD)


def test_settling_time_of_an_exponential():
    print("reading the settling of an exponential with a 20 ns time constant")
    ends = period_grid(700e-9)
    values = np.where(ends > 100e-9, 1 - np.exp(-(ends - 100e-9) / 20e-9), 0.0)
    settle, final = settled_after(ends, values, 100e-9, 700e-9, 0.02)
    # 2% of a unit step is reached after 20 ns * ln(50), within one period of the grid
    assert settle == pytest.approx(20e-9 * math.log(50), abs=PERIOD)
    assert final == pytest.approx(1, abs=1e-4)

    # a slower step takes proportionally longer
    slow = np.where(ends > 100e-9, 1 - np.exp(-(ends - 100e-9) / 40e-9), 0.0)
    assert settled_after(ends, slow, 100e-9, 700e-9, 0.02)[0] == pytest.approx(40e-9 * math.log(50), abs=PERIOD)


def test_settling_that_still_moves_or_has_no_tail_fails():
    print("refusing a segment that still ramps, and one too short for its tail")
    ends = period_grid(400e-9)
    with pytest.raises(MeasureError, match="still moves"):
        settled_after(ends, 1e6 * ends, 100e-9, 400e-9, 0.02)
    with pytest.raises(MeasureError, match="too short"):
        settled_after(ends, np.ones_like(ends), 100e-9, 105e-9, 0.02)


def write_start(folder, tau, vctl_min=0.04, stop=2e-6):
    time = np.arange(0, stop + 1e-15, 50e-12)
    supply = np.clip((time - 20e-9) / 200e-9, 0, 1) * 1.8
    vsd = 0.6 * np.exp(-np.maximum(time - 220e-9, 0) / tau)
    common = np.full_like(time, 1.15)
    lines = ["time v(vdd) v(ifp) v(ifn) i(vvdd) vsd vctl"]
    lines += [f"{t:.6e} {s:.6e} {c:.6e} {c:.6e} -0.02 {v:.6e} {v:.6e}" for t, s, c, v in zip(time, supply, common, vsd)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    (folder / "startup.stim").write_text(f"f_lo 3.1e8\nvdd 1.8\nvctl_min {vctl_min}\n")


def test_open_start_time_follows_the_pull_up(tmp_path):
    print("reading when V_SD falls below its lowest setting after an open-ctl start")
    write_start(tmp_path, 200e-9)
    found = startup_open(tmp_path)
    # the supply reaches 90% at 200 ns, V_SD falls below 0.04 V at 220 ns + 200 ns ln(15)
    expected = 220e-9 + 200e-9 * math.log(0.6 / 0.04) - 200e-9
    assert found["lowest_gain_ns"] == pytest.approx(1e9 * expected, abs=1e9 * 2 * PERIOD)
    write_start(tmp_path, 100e-9)
    assert startup_open(tmp_path)["lowest_gain_ns"] < 0.6 * found["lowest_gain_ns"]


def test_open_start_that_never_reaches_the_lowest_setting_fails(tmp_path):
    print("refusing a run whose V_SD stays above its lowest setting")
    write_start(tmp_path, 2e-6)
    with pytest.raises(MeasureError, match="not below"):
        startup_open(tmp_path)
    (tmp_path / "startup.stim").write_text("f_lo 3.1e8\nvdd 1.8\nvctl_min\n")
    with pytest.raises(MeasureError):
        startup_open(tmp_path)
