"""Low-mode start-up and changes of mode"""

import math

import numpy as np
import pytest

from meas.post import amplitude_track, mode_settle, startup_low
from meas.waves import MeasureError

F_IF = 110e6
F_LO = 1.11e9
STEP = 20e-12


def test_amplitude_of_a_steady_tone():
    print("reading a 40 mV IF tone one period at a time")
    time = np.arange(0, 200e-9, STEP)
    value = 0.04 * np.sin(2 * math.pi * F_IF * time) + 0.3 * np.sin(2 * math.pi * F_LO * time)
    ends, amplitude = amplitude_track(time, value, F_IF, 0, time[-1])
    assert np.allclose(np.diff(ends), 1 / F_IF)
    assert ends[0] == pytest.approx(2 / F_IF)
    assert amplitude == pytest.approx(np.full_like(amplitude, 0.04), rel=0.01)


def test_amplitude_track_needs_two_readings():
    print("refusing a span too short for two readings")
    time = np.arange(0, 25e-9, STEP)
    with pytest.raises(MeasureError, match="fewer than two"):
        amplitude_track(time, np.sin(2 * math.pi * F_IF * time), F_IF, 0, time[-1])


def write_power_up(folder, tau, stop=2.4e-6, late_rise=1.0, slow_share=0.0):
    time = np.arange(0, stop, STEP)
    supply = np.clip((time - 20e-9) / 200e-9, 0, 1) * 1.8
    # the amplitude starts at twice its final value when the supply is up and decays with tau, with
    # slow_share of it left to decay over 2 us
    after = np.maximum(time - 200e-9, 0)
    envelope = 0.02 * (1 + np.exp(-after / tau) + slow_share * np.exp(-after / 2e-6))
    envelope[time > stop - 100e-9] *= late_rise
    difference = envelope * np.sin(2 * math.pi * F_IF * time)
    lines = ["time v(vdd) v(ifp) v(ifn)"]
    lines += [f"{t:.6e} {s:.6e} {1.1 + d / 2:.8e} {1.1 - d / 2:.8e}" for t, s, d in zip(time, supply, difference)]
    (folder / "startup_low.txt").write_text("\n".join(lines) + "\n")
    (folder / "startup_low.stim").write_text(f"f_if {F_IF}\nvdd 1.8\n")


def expected_settle(tau):
    # 20 log10(1 + x) = 0.5 dB, reached tau ln(1/x) after the supply is up; the reading is stamped at
    # the end of its two-period window
    return tau * math.log(1 / (10 ** (0.5 / 20) - 1))


def test_low_mode_power_up_follows_the_decay(tmp_path):
    print("reading the low-mode power-up of an amplitude that decays with 200 ns")
    write_power_up(tmp_path, 200e-9)
    found = startup_low(tmp_path)
    # the supply reaches 90% at 200 ns; allow the window and one IF period
    assert found["settle_ns"] == pytest.approx(1e9 * expected_settle(200e-9), abs=1e9 * 3 / F_IF)
    assert found["if_amp_mv"] == pytest.approx(20, rel=0.01)
    write_power_up(tmp_path, 100e-9)
    assert startup_low(tmp_path)["settle_ns"] == pytest.approx(1e9 * expected_settle(100e-9), abs=1e9 * 3 / F_IF)


def test_low_mode_power_up_still_moving_or_missing_fails(tmp_path):
    print("refusing a power-up that still drifts or jumps at the end, and a missing waveform")
    write_power_up(tmp_path, 1.5e-6)
    with pytest.raises(MeasureError, match="still moves"):
        startup_low(tmp_path)
    # 0.3 dB left at the end, which the band around the tail would not see
    write_power_up(tmp_path, 100e-9, slow_share=0.1)
    with pytest.raises(MeasureError, match="still drifts"):
        startup_low(tmp_path)
    write_power_up(tmp_path, 100e-9, late_rise=1.1)
    with pytest.raises(MeasureError, match="still moves"):
        startup_low(tmp_path)
    (tmp_path / "startup_low.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        startup_low(tmp_path)


def write_modes(folder, tau_low, tau_high, cm_kick=0.0, low_gain=0.5, t_low=80e-9, t_high=330e-9, stop=580e-9):
    time = np.arange(0, stop, STEP)
    envelope = np.full_like(time, 0.04)
    common = np.full_like(time, 1.1)
    after_low, after_high = (time >= t_low) & (time < t_high), time >= t_high
    envelope[after_low] = 0.04 * (low_gain + (1 - low_gain) * np.exp(-(time[after_low] - t_low) / tau_low))
    envelope[after_high] = 0.04 * (1 - (1 - low_gain) * np.exp(-(time[after_high] - t_high) / tau_high))
    common[after_high] += cm_kick * np.exp(-(time[after_high] - t_high) / 20e-9)
    difference = envelope * np.sin(2 * math.pi * F_IF * time)
    lines = ["time v(ifp) v(ifn)"]
    lines += [f"{t:.6e} {c + d / 2:.8e} {c - d / 2:.8e}" for t, c, d in zip(time, common, difference)]
    (folder / "mode_settle.txt").write_text("\n".join(lines) + "\n")
    (folder / "mode_settle.stim").write_text(f"f_if {F_IF}\nf_lo {F_LO}\nt_low {t_low}\nt_high {t_high}\n")


def test_mode_change_takes_the_slower_way(tmp_path):
    print("reading changes of mode that settle with 10 ns one way and 25 ns the other, in both orders")
    write_modes(tmp_path, 10e-9, 25e-9)
    found = mode_settle(tmp_path)
    assert found["mode_step_db"] == pytest.approx(6.02, abs=0.05)
    # the high-mode return reaches 0.5 dB when 1 - 0.5 exp(-t/tau) is 10^(-0.5/20)
    slow = 25e-9 * math.log(0.5 / (1 - 10 ** (-0.5 / 20)))
    assert found["settle_ns"] == found["settle_high_ns"]
    assert found["settle_ns"] == pytest.approx(1e9 * slow, abs=1e9 * 3 / F_IF)
    write_modes(tmp_path, 25e-9, 10e-9)
    swapped = mode_settle(tmp_path)
    assert swapped["settle_ns"] == swapped["settle_low_ns"]
    assert swapped["settle_low_ns"] > 2 * swapped["settle_high_ns"]


def test_common_mode_kick_sets_the_settling(tmp_path):
    print("reading a 100 mV common-mode kick that decays with 20 ns after the return to high mode")
    write_modes(tmp_path, 5e-9, 5e-9, cm_kick=0.1)
    found = mode_settle(tmp_path)
    # LO-period means take off a few mV of the first period after the change
    assert found["cm_peak_high_mv"] == pytest.approx(100, rel=0.1)
    # 100 mV falls below 10 mV after 20 ns ln(10), read at LO period ends
    assert found["settle_high_ns"] == pytest.approx(20 * math.log(10), abs=2)


def test_mode_that_never_changed_or_missing_fails(tmp_path):
    print("refusing a run where the gain did not step, and a missing waveform")
    write_modes(tmp_path, 5e-9, 5e-9, low_gain=1.0)
    with pytest.raises(MeasureError, match="less than"):
        mode_settle(tmp_path)
    (tmp_path / "mode_settle.stim").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        mode_settle(tmp_path)
