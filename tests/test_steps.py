"""Settling after a V_CTL step, and start-up with ctl open"""

import math

import numpy as np
import pytest

from meas.post import settled_after, startup_open, steps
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


# supply and ground steps, LO at 1 GHz
STEP_TIMES = {"supply_up": 100e-9, "supply_down": 350e-9, "ground_up": 600e-9, "ground_down": 850e-9}
STEP_END = 1100e-9
QUAD_DC = 5e-3
CM_DC = 1.15


def write_steps(folder, quad_kicks, cm_kicks, tau=20e-9, stim=None):
    """Decays after each step: the quad current by a share of its DC value, the common mode in volts.

    The common mode settles 40 mV higher while the supply or the ground is up, as the IF load follows vdd.
    """
    time = np.arange(0, STEP_END + 1e-15, 0.02e-9)
    quad = np.full_like(time, QUAD_DC)
    common = np.full_like(time, CM_DC)
    for name, start in STEP_TIMES.items():
        after = time > start + 1e-13
        decay = np.exp(-(time[after] - start) / tau)
        quad[after] = QUAD_DC * (1 + quad_kicks[name] * decay)
        common[after] = CM_DC + (0.04 if name.endswith("_up") else 0.0) + cm_kicks[name] * decay
    lines = ["time v(ifp) v(ifn) i(vload)"]
    lines += [f"{t:.6e} {c + 0.1:.6e} {c - 0.1:.6e} {q:.6e}" for t, c, q in zip(time, common, quad)]
    (folder / "steps.txt").write_text("\n".join(lines) + "\n")
    if stim is None:
        stim = "f_lo 1e9\n" + "".join(f"t_{name} {start:g}\n" for name, start in STEP_TIMES.items())
    (folder / "steps.stim").write_text(stim)


@pytest.mark.parametrize("order", ["supply worst", "ground worst"])
def test_step_figures_of_known_decays(tmp_path, order):
    print(f"reading four steps with known dips and peaks, {order}")
    quad_kicks = {"supply_up": -0.2, "supply_down": 0.12, "ground_up": -0.1, "ground_down": 0.25}
    cm_kicks = {"supply_up": 0.15, "supply_down": -0.08, "ground_up": 0.05, "ground_down": -0.03}
    if order == "ground worst":
        quad_kicks = {"supply_up": -0.1, "supply_down": 0.25, "ground_up": -0.3, "ground_down": 0.12}
        cm_kicks = {"supply_up": 0.03, "supply_down": -0.05, "ground_up": 0.08, "ground_down": -0.15}
    write_steps(tmp_path, quad_kicks, cm_kicks)
    found = steps(tmp_path)

    # a period mean one LO period after the edge sees exp(-0.5 ns / 20 ns) of the kick
    seen = math.exp(-0.5e-9 / 20e-9)
    lowest, highest = min(quad_kicks.values()), max(quad_kicks.values())
    assert found["quad_dc_ma"] == pytest.approx(1e3 * QUAD_DC, rel=1e-6)
    assert found["quad_min_ratio"] == pytest.approx(1 + seen * lowest, abs=5e-3)
    assert found["quad_max_ratio"] == pytest.approx(1 + seen * highest, abs=5e-3)
    farthest = lowest if -lowest > highest else highest
    assert found["quad_worst_ratio"] == pytest.approx(1 + seen * farthest, abs=5e-3)
    for name in STEP_TIMES:
        assert found[f"quad_min_{name}_ratio"] == pytest.approx(1 + seen * min(quad_kicks[name], 0), abs=5e-3)

    # the excursion counts from each segment's own settled value, not from the DC common mode
    largest = max(cm_kicks.values(), key=abs)
    assert found["cm_peak_mv"] == pytest.approx(1e3 * seen * abs(largest), abs=3)
    assert found["cm_peak_supply_up_mv"] == pytest.approx(1e3 * seen * abs(cm_kicks["supply_up"]), abs=3)

    # the slowest step sets the time: 2% of the quad current or 10 mV of common mode
    times = [max(20e-9 * math.log(abs(quad_kicks[name]) / 0.02), 20e-9 * math.log(abs(cm_kicks[name]) / 0.01))
             for name in STEP_TIMES]
    assert found["settle_ns"] == pytest.approx(1e9 * max(times), abs=1.5)


def test_steps_that_never_settle_fail(tmp_path):
    print("refusing a run whose segments still move at their ends")
    write_steps(tmp_path, {name: -0.2 for name in STEP_TIMES}, {name: 1.0 for name in STEP_TIMES}, tau=200e-9)
    with pytest.raises(MeasureError, match="still moves"):
        steps(tmp_path)


def test_steps_with_missing_or_garbled_input_fail(tmp_path):
    print("refusing missing waveforms, missing or disordered step times and a missing column")
    kicks = {name: 0.1 for name in STEP_TIMES}
    with pytest.raises(MeasureError, match="no such file"):
        steps(tmp_path)
    write_steps(tmp_path, kicks, kicks, stim="f_lo 1e9\nt_supply_up 1e-7\nt_supply_down 3.5e-7\nt_ground_up 6e-7\n")
    with pytest.raises(MeasureError, match="t_ground_down"):
        steps(tmp_path)
    write_steps(tmp_path, kicks, kicks, stim="f_lo 1e9\nt_supply_up 1e-7\nt_supply_down 6e-7\nt_ground_up 3.5e-7\nt_ground_down 8.5e-7\n")
    with pytest.raises(MeasureError, match="not in order"):
        steps(tmp_path)
    write_steps(tmp_path, kicks, kicks)
    text = (tmp_path / "steps.txt").read_text().replace("i(vload)", "i(vvdd)", 1)
    (tmp_path / "steps.txt").write_text(text)
    with pytest.raises(MeasureError, match="i\\(vload\\)"):
        steps(tmp_path)
