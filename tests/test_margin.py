import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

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
