import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import post
from meas.margin import phase_margin, tian
from meas.waves import MeasureError, read_complex

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, gain=99.0, first=1e6, second=30e6):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / (1 + s / (2 * math.pi * first)) / (1 + s / (2 * math.pi * second))


def test_two_pole_margin():
    frequency = np.logspace(3, 10, 351)
    margin, crossing = phase_margin(frequency, two_pole(frequency))
    assert margin == pytest.approx(31.83, abs=0.1)
    assert crossing == pytest.approx(50.53e6, rel=0.01)


def test_margin_sign_and_start():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, gain=0.5))
    with pytest.raises(MeasureError):
        phase_margin(frequency[:100], two_pole(frequency[:100]))
    single = two_pole(frequency, second=1e15)
    assert phase_margin(frequency, single)[0] == pytest.approx(90.6, abs=0.3)


def test_reversed_loop_fails():
    print("negating the two-pole loop, which would read 211.8 deg")
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(frequency, -two_pole(frequency))


def test_loop_starting_at_180_deg_fails():
    print("two poles far below the sweep, so the loop starts near -180 deg")
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(frequency, two_pole(frequency, gain=1e8, first=10, second=10))


def test_start_phase_bounds():
    print("a dominant pole two decades below the sweep, and the same loop with two degrees more lag")
    frequency = np.logspace(3, 10, 351)
    # 89.4 deg of lag at 1 kHz, still a negative-feedback start
    near = two_pole(frequency, gain=1e7, first=10, second=1e9)
    margin, crossing = phase_margin(frequency, near)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / 1e9)), abs=0.3)
    # two degrees more lag puts the start past -90 deg
    with pytest.raises(MeasureError, match="sign"):
        phase_margin(frequency, near * np.exp(-1j * math.radians(2)))


def test_garbled_loop_fails():
    frequency = np.logspace(3, 10, 351)
    loop = two_pole(frequency)
    loop[7] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(frequency, loop)
    with pytest.raises(MeasureError):
        phase_margin(frequency[::-1], two_pole(frequency)[::-1])
    with pytest.raises(MeasureError):
        tian((loop, loop), (loop[:5], loop[:5]))


def test_tian_probe_on_an_ideal_loop(tmp_path):
    shutil.copy(CASES / "tian_loop.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=tmp_path, check=True, capture_output=True)
    voltage, current = read_complex(tmp_path / "loop_v.txt"), read_complex(tmp_path / "loop_i.txt")
    loop = tian((voltage["v(x)"], voltage["i(vprobe)"]), (current["v(x)"], current["i(vprobe)"]))
    expected = two_pole(voltage["frequency"], gain=100 * 100 / 101)
    assert np.max(np.abs(loop / expected - 1)) < 1e-4
    assert phase_margin(voltage["frequency"], loop)[0] == pytest.approx(31.83, abs=0.1)


def probe_runs(folder, names):
    shutil.copy(CASES / "tian_loop.sp", folder)
    subprocess.run(["ngspice", "-b", "tian_loop.sp"], cwd=folder, check=True, capture_output=True)
    # rename the probe's node to the deck's
    for name in names:
        for run in ("v", "i"):
            text = (folder / f"loop_{run}.txt").read_text()
            (folder / f"lotail_{name}_{run}.txt").write_text(text.replace("v(x)", "v(drive)"))


def test_lotail_reading(tmp_path):
    print("the ideal two-pole loop written as the lotail bench writes its probe runs")
    probe_runs(tmp_path, ["ref"])
    figures = post.lotail(tmp_path)
    assert figures["pm_deg"] == pytest.approx(31.83, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(50.0, rel=0.02)
    assert figures["loop_gain_db"] == pytest.approx(20 * math.log10(100 * 100 / 101), abs=0.01)


def test_lotail_needs_its_one_case(tmp_path):
    print("no probe runs, a second case, then a current run missing")
    with pytest.raises(MeasureError):
        post.lotail(tmp_path)
    probe_runs(tmp_path, ["ref", "extra"])
    with pytest.raises(MeasureError, match="extra"):
        post.lotail(tmp_path)
    (tmp_path / "lotail_extra_v.txt").unlink()
    (tmp_path / "lotail_ref_i.txt").unlink()
    with pytest.raises(MeasureError):
        post.lotail(tmp_path)
