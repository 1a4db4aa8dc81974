import math

import numpy as np
import pytest

from meas.waves import MeasureError, average, db, dbm, edges, read_complex, read_table, tone, worst


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / steps.sum()


def test_tone_amplitude_and_sign():
    time = uneven_time(60e-9, 40000)
    value = 0.3 + 2e6 * time + 0.05 * np.cos(2 * math.pi * 110e6 * time - 0.7) + 0.02 * np.cos(2 * math.pi * 1e9 * time)
    found = tone(time, value, 110e6, 60e-9, 3)
    assert abs(abs(found) - 0.05) < 0.05 * 0.01
    assert abs(np.angle(found * np.exp(-2j * math.pi * 110e6 * (60e-9 - 3 / 110e6))) + 0.7) < 0.02
    inverted = tone(time, -value, 110e6, 60e-9, 3)
    assert abs(found + inverted) < 1e-6


def test_tone_needs_two_periods_inside_the_run():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        tone(time, np.sin(time), 110e6, 10e-9, 1)
    with pytest.raises(MeasureError):
        tone(time, np.sin(time), 110e6, 10e-9, 2)


def test_average_over_whole_periods():
    time = uneven_time(20e-9, 5000)
    value = 0.012 + 0.4 * np.sin(2 * math.pi * 1.11e9 * time)
    assert abs(average(time, value, 20e-9, 8, 1.11e9) - 0.012) < 1e-4
    assert abs(average(time, -value, 20e-9, 8, 1.11e9) + 0.012) < 1e-4


def test_decibels():
    assert db(2) == pytest.approx(6.0206, abs=1e-4)
    assert dbm(math.sqrt(2 * 100 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert dbm(math.sqrt(2 * 100 * 1e-7)) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasureError):
        db(0)
    with pytest.raises(MeasureError):
        dbm(-1)


def test_worst_in_both_orders():
    assert worst({"a": 61.0, "b": 48.5}) == ("b", 48.5)
    assert worst({"b": 48.5, "a": 61.0}) == ("b", 48.5)
    assert worst({"a": 3.0, "b": -7.0}, key=max) == ("a", 3.0)
    assert worst({"b": -7.0, "a": 3.0}, key=max) == ("a", 3.0)
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"a": 1.0, "b": float("nan")})


def test_tables_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ifp)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(ifp) v(ifn)\n0 1 2\n1e-9 1\n2e-9 3 4\n")
    with pytest.raises(MeasureError):
        read_table(short)
    good = tmp_path / "good.txt"
    good.write_text("time v(ifp)\n0 1\n1e-9 2\n2e-9 3\n")
    assert list(read_table(good)["v(ifp)"]) == [1, 2, 3]
    unpaired = tmp_path / "unpaired.txt"
    unpaired.write_text("frequency v(x) i(vprobe)\n1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError):
        read_complex(unpaired)


def trapezoid(period, ramp, count=20, points=400):
    time = np.linspace(0, count * period, count * points + 1)
    phase = (time % period) / period
    up = np.clip(phase * period / ramp, 0, 1)
    down = np.clip(1 - (phase - 0.5) * period / ramp, 0, 1)
    return time, np.where(phase < 0.5, up, down)


def test_edges_of_a_trapezoid():
    period = 1 / 2.11e9
    time, value = trapezoid(period, 50e-12)
    rise, fall, swing = edges(time, 0.2 + 0.5 * value, 2 * period)
    assert rise == pytest.approx(40e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.02)
    assert swing == pytest.approx(0.5, rel=0.05)
    rise, fall, _ = edges(time, -value, 2 * period)
    assert rise == pytest.approx(40e-12, rel=0.02) and fall == pytest.approx(40e-12, rel=0.02)


def test_edges_fail_without_two_levels():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        edges(time, np.full_like(time, 0.9), 0)
    with pytest.raises(MeasureError):
        edges(time, time, 0)
