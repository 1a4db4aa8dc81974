import math

import numpy as np
import pytest

from meas import post
from meas.waves import MeasureError, dbm

STIM = {"f_rf": 1.00e9, "f_lo": 1.11e9, "f_if": 110e6}


def write_run(path, tone_v, im3_v, drift_v=0.0, stop=420e-9):
    # differential IF with two tones, one IM3 product and a slow settling drift; RF with two tones
    time = np.linspace(0, stop, int(stop * 40e9) + 1)
    lo, first, second = STIM["f_lo"], STIM["f_rf"], STIM["f_rf"] + 10e6
    intermediate = (tone_v * np.cos(2 * math.pi * (lo - first) * time) + tone_v * np.cos(2 * math.pi * (lo - second) * time)
                    + im3_v * np.cos(2 * math.pi * (lo - (2 * second - first)) * time) + drift_v * np.exp(-time / 80e-9))
    radio = 0.01 * np.cos(2 * math.pi * first * time) + 0.01 * np.cos(2 * math.pi * second * time)
    rows = "\n".join(f"{t:.12e} {v / 2:.9e} {-v / 2:.9e} {r / 2:.9e} {-r / 2:.9e}"
                     for t, v, r in zip(time, intermediate, radio))
    path.write_text(f"time v(ifp) v(ifn) v(rfp) v(rfn)\n{rows}\n")
    return path


def test_tones_and_im3_read_through_a_drift(tmp_path):
    path = write_run(tmp_path / "run.txt", 0.1, 1e-4, drift_v=0.05)
    pin, tone, im3 = post.two_tone(path, STIM)
    assert pin == pytest.approx(dbm(0.01), abs=0.05)
    assert tone == pytest.approx(dbm(0.1), abs=0.01)
    # the drift is 54 dB above the IM3, which a plain rectangle would let into its bin
    assert im3 == pytest.approx(dbm(1e-4), abs=0.3)


def test_im3_on_the_low_side_counts_too(tmp_path):
    path = write_run(tmp_path / "run.txt", 0.1, 1e-3)
    assert post.two_tone(path, STIM)[2] == pytest.approx(dbm(1e-3), abs=0.05)


def test_short_run_and_odd_frequency_fail(tmp_path):
    print("checking that a run too short for its window or its settling fails")
    with pytest.raises(MeasureError):
        post.two_tone(write_run(tmp_path / "short.txt", 0.1, 1e-4, stop=150e-9), STIM)
    with pytest.raises(MeasureError):
        post.two_tone(write_run(tmp_path / "unsettled.txt", 0.1, 1e-4, stop=300e-9), STIM)
    with pytest.raises(MeasureError):
        post.spectral(np.linspace(0, 220e-9, 1001), np.zeros(1001), 101.3e6, 220e-9, 200e-9)
