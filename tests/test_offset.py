"""Offset readings and their drift"""

import math

import numpy as np
import pytest

from meas.post import offset, offset_top
from meas.waves import MeasureError

F_LO = 1.11e9
WINDOW = 8 / F_LO
ENDS = {"max": 60e-9, "min": 140e-9, "back": 310e-9, "low": 440e-9}
LEVELS_MV = {"max": 7.0, "min": 7.6, "back": 7.05, "low": 6.9}


def write_run(folder, slopes=None, ends=ENDS, stop=None, common=None):
    """Offset run with a level a segment, LO ripple, and a linear drift in mV/ns where slopes names one."""
    slopes = slopes or {}
    common = common or {"max": 1.150, "min": 1.152}
    time = np.arange(0, (stop or ends["low"]) + 1e-15, 10e-12)
    difference = np.zeros_like(time)
    level = np.full_like(time, common["max"])
    start = 0.0
    for name, end in ends.items():
        inside = ((time > start) | (start == 0)) & (time <= end + 1e-15)
        difference[inside] = LEVELS_MV[name] + slopes.get(name, 0.0) * 1e9 * (time[inside] - end)
        level[inside] = common.get(name, common["max"])
        start = end
    ripple = 10 * np.sin(2 * math.pi * F_LO * time) + 4 * np.cos(4 * math.pi * F_LO * time)
    difference = 1e-3 * (difference + ripple)
    columns = np.column_stack([time, level + difference / 2, level - difference / 2])
    np.savetxt(folder / "offset.txt", columns, fmt="%.12e", comments="", header="time v(ifp) v(ifn)")
    lines = [f"f_lo {F_LO:.9e}"] + [f"end_{name} {end:.9e}" for name, end in ends.items()]
    (folder / "offset.stim").write_text("\n".join(lines) + "\n")


def test_settled_readings(tmp_path):
    print("reading four settled segments")
    write_run(tmp_path)
    figures = offset(tmp_path)
    assert figures["vos_max_mv"] == pytest.approx(7.0, abs=1e-3)
    assert figures["vos_min_mv"] == pytest.approx(7.6, abs=1e-3)
    assert figures["dvos_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vos_back_mv"] == pytest.approx(7.05, abs=1e-3)
    assert figures["dvos_back_mv"] == pytest.approx(0.05, abs=1e-3)
    assert figures["vos_low_mv"] == pytest.approx(6.9, abs=1e-3)
    assert figures["dvos_mode_mv"] == pytest.approx(-0.1, abs=1e-3)
    assert figures["dcm_mv"] == pytest.approx(2.0, abs=1e-3)
    for name in ("max", "min", "back", "low"):
        assert abs(figures[f"drift_{name}_mv"]) < 1e-3
    assert abs(figures["drift_mv"]) < 1e-3


@pytest.mark.parametrize("slopes, largest", [
    ({"back": 0.004, "low": -0.010}, "low"),
    ({"back": -0.010, "low": 0.004}, "back"),
    ({"max": 0.010, "min": -0.004}, "max"),
    ({"max": -0.004, "min": 0.010}, "min"),
])
def test_largest_drift_keeps_its_sign(tmp_path, slopes, largest):
    print(f"drifting {', '.join(slopes)}")
    write_run(tmp_path, slopes)
    figures = offset(tmp_path)
    for name, slope in slopes.items():
        assert figures[f"drift_{name}_mv"] == pytest.approx(slope * 1e9 * WINDOW, abs=1e-3)
    assert figures["drift_mv"] == figures[f"drift_{largest}_mv"]
    assert figures["drift_mv"] == pytest.approx(slopes[largest] * 1e9 * WINDOW, abs=1e-3)


def test_missing_segment_end_fails(tmp_path):
    print("leaving out end_back")
    write_run(tmp_path)
    stim = tmp_path / "offset.stim"
    stim.write_text("".join(line + "\n" for line in stim.read_text().splitlines() if not line.startswith("end_back")))
    with pytest.raises(MeasureError, match="end_back"):
        offset(tmp_path)


def test_short_segment_fails(tmp_path):
    print("holding the minimum for less than two windows")
    ends = dict(ENDS, min=ENDS["max"] + 1.5 * WINDOW)
    write_run(tmp_path, ends=ends)
    with pytest.raises(MeasureError, match="min segment"):
        offset(tmp_path)


def test_run_shorter_than_its_segments_fails(tmp_path):
    print("ending the run before the low-mode segment ends")
    write_run(tmp_path, stop=ENDS["back"] + 20e-9)
    with pytest.raises(MeasureError):
        offset(tmp_path)


F_TOP = 2.11e9


def write_top(folder, level_mv=-12.0, slope=0.0, hold=80e-9, stop=None, stim=None):
    """Top-of-band offset run: a level with a drift in mV/ns towards the end of the hold, and LO ripple."""
    time = np.arange(0, (stop or hold) + 1e-15, 5e-12)
    difference = level_mv + slope * 1e9 * (time - hold)
    difference += 12 * np.sin(2 * math.pi * F_TOP * time) + 5 * np.cos(4 * math.pi * F_TOP * time)
    columns = np.column_stack([time, 1.1 + 0.5e-3 * difference, 1.1 - 0.5e-3 * difference])
    np.savetxt(folder / "offset_top.txt", columns, fmt="%.12e", comments="", header="time v(ifp) v(ifn)")
    (folder / "offset_top.stim").write_text(stim if stim is not None else f"f_lo {F_TOP:.9e}\nend_top {hold:.9e}\n")


def test_top_of_band_reading(tmp_path):
    print("reading a settled offset at LO 2.11 GHz")
    write_top(tmp_path)
    figures = offset_top(tmp_path)
    assert figures["vos_mv"] == pytest.approx(-12.0, abs=1e-3)
    assert abs(figures["drift_mv"]) < 1e-3


def test_top_of_band_drift(tmp_path):
    print("drifting 0.01 mV/ns at the end of the hold")
    write_top(tmp_path, slope=0.01)
    figures = offset_top(tmp_path)
    assert figures["vos_mv"] == pytest.approx(-12.0 - 0.01e9 * 4 / F_TOP, abs=1e-3)
    assert figures["drift_mv"] == pytest.approx(0.01e9 * 8 / F_TOP, abs=1e-3)


@pytest.mark.parametrize("stim", ["f_lo 2.11e9\n", "end_top 80e-9\n", "f_lo 2.11e9\nend_top eighty\n"])
def test_top_of_band_stimulus_must_name_its_values(tmp_path, stim):
    print(f"reading a stimulus file of {stim!r}")
    write_top(tmp_path, stim=stim)
    with pytest.raises(MeasureError):
        offset_top(tmp_path)


def test_top_of_band_short_hold_fails(tmp_path):
    print("holding for less than two windows of 8 LO periods")
    write_top(tmp_path, hold=7e-9)
    with pytest.raises(MeasureError, match="fewer than two windows"):
        offset_top(tmp_path)


def test_top_of_band_run_shorter_than_its_hold_fails(tmp_path):
    print("ending the run before the hold ends")
    write_top(tmp_path, stop=60e-9)
    with pytest.raises(MeasureError):
        offset_top(tmp_path)
