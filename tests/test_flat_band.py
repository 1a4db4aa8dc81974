"""Lowest gain of the flat bench"""

import math

import numpy as np
import pytest

from meas.post import FLAT_POINTS_GHZ, band_minimum, flat, lo_swing
from meas.waves import MeasureError

POINTS_GHZ = FLAT_POINTS_GHZ + (1.85,)
F_IF = 110e6
STOP = 60e-9
RF_PEAK = 1e-3
SWING_TT = 0.5
HEADER = "time v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lp) v(xdut.ln) v(xdut.xlobuf.tail) tail_vdsat"


def gates(time, f_lo, swing_p=0.4, swing_n=0.4):
    """Trapezoidal LO at both quad gates, two-level swings swing_p and swing_n."""
    phase = (time * f_lo) % 1
    shape = np.clip(np.minimum(phase, 1 - phase) * 40 - 5, -1, 1)
    return 0.9 + swing_p / 2 * shape, 0.9 - swing_n / 2 * shape


def tail(time, f_lo):
    """Tail node dipping at each crossover to 0.25 V, against a V_DSsat of 0.15 V: headroom 0.1 V."""
    return 0.35 - 0.1 * np.abs(np.cos(2 * math.pi * f_lo * time)), np.full_like(time, 0.15)


def write_point(folder, gigahertz, gain_db, swing_p=0.4, swing_n=0.4, stim_extra=f"lo_swing_tt {SWING_TT}\n"):
    """One flat run: RF tone at the pins, IF tone at gain_db above it, square LO at both quad gates."""
    f_rf = gigahertz * 1e9
    f_lo = f_rf + F_IF
    time = np.arange(0, STOP + 1e-15, 5e-12)
    rf = RF_PEAK * np.sin(2 * math.pi * f_rf * time)
    intermediate = RF_PEAK * 10 ** (gain_db / 20) * np.sin(2 * math.pi * F_IF * time)
    columns = [time, 1.15 + intermediate / 2, 1.15 - intermediate / 2, rf / 2, -rf / 2,
               *gates(time, f_lo, swing_p, swing_n), *tail(time, f_lo)]
    name = f"flat_{gigahertz}e9"
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns), fmt="%.12e", comments="", header=HEADER)
    (folder / f"{name}.stim").write_text(f"f_rf {f_rf:.9e}\nf_lo {f_lo:.9e}\nf_if {F_IF:.9e}\n" + stim_extra)


@pytest.mark.parametrize("lowest", [0.2, 2.0, 1.85])
def test_band_minimum_from_waveforms(tmp_path, lowest):
    print(f"lowest gain at {lowest} GHz")
    for point in POINTS_GHZ:
        write_point(tmp_path, point, 11.0 if point == lowest else 14.0 + point)
    figures = flat(tmp_path)
    assert figures["band_min_db"] == pytest.approx(11.0, abs=0.02)
    assert figures["g_500mhz_db"] == pytest.approx(14.5, abs=0.02)


def test_missing_point_fails(tmp_path):
    print("leaving out 0.7 GHz")
    for point in POINTS_GHZ:
        if point != 0.7:
            write_point(tmp_path, point, 14.0)
    with pytest.raises(MeasureError, match="0.7"):
        flat(tmp_path)


def test_band_minimum_in_both_orders():
    print("checking the lowest gain in both orders")
    rising = {point: 12.0 + point for point in POINTS_GHZ}
    falling = {point: 16.0 - point for point in POINTS_GHZ}
    assert band_minimum(rising) == pytest.approx(12.2)
    assert band_minimum(falling) == pytest.approx(14.0)
    assert band_minimum(dict(reversed(list(rising.items())))) == pytest.approx(12.2)
    assert band_minimum(dict(reversed(list(falling.items())))) == pytest.approx(14.0)


def test_points_outside_the_band_are_left_out():
    print("adding a point above the band")
    gains = {point: 14.0 for point in POINTS_GHZ} | {2.2: 9.0}
    assert band_minimum(gains) == pytest.approx(14.0)


def test_band_minimum_needs_every_point():
    print("dropping each flatness point in turn")
    for point in FLAT_POINTS_GHZ:
        gains = {have: 14.0 for have in POINTS_GHZ if have != point}
        with pytest.raises(MeasureError):
            band_minimum(gains)
    with pytest.raises(MeasureError):
        band_minimum({0.5: float("nan")} | {point: 14.0 for point in FLAT_POINTS_GHZ if point != 0.5})


def test_gate_swing_and_tail_headroom(tmp_path):
    print("reading a 0.4 V gate swing against 0.5 V at tt, and 0.1 V of tail headroom")
    for point in POINTS_GHZ:
        write_point(tmp_path, point, 14.0)
    figures = flat(tmp_path)
    assert figures["lo_swing_v"] == pytest.approx(0.4, abs=0.005)
    assert figures["lo_swing_ratio"] == pytest.approx(0.8, abs=0.01)
    assert figures["tail_headroom_v"] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("swing_p, swing_n", [(0.3, 0.5), (0.5, 0.3)])
def test_gate_swing_is_the_mean_of_both_gates(swing_p, swing_n):
    print(f"gate swings {swing_p} and {swing_n} V")
    time = np.arange(0, STOP + 1e-15, 5e-12)
    f_lo = 1.11e9
    wave = dict(zip(HEADER.split(), [time, *[np.zeros_like(time)] * 4, *gates(time, f_lo, swing_p, swing_n), *tail(time, f_lo)]))
    figures = lo_swing(wave, {"f_lo": f_lo, "lo_swing_tt": 0.4})
    assert figures["lo_swing_v"] == pytest.approx(0.4, abs=0.005)
    assert figures["lo_swing_ratio"] == pytest.approx(1.0, abs=0.0125)


def test_headroom_takes_the_lowest_point_of_the_last_period():
    print("a dip to 0.05 V in the last LO period and a deeper one before it")
    time = np.arange(0, STOP + 1e-15, 5e-12)
    f_lo = 1.11e9
    node = np.full_like(time, 0.35)
    node[(time > STOP - 0.6 / f_lo) & (time < STOP - 0.5 / f_lo)] = 0.05
    node[(time > STOP - 3 / f_lo) & (time < STOP - 2 / f_lo)] = -0.2
    wave = dict(zip(HEADER.split(), [time, *[np.zeros_like(time)] * 4, *gates(time, f_lo), node, np.full_like(time, 0.15)]))
    assert lo_swing(wave, {"f_lo": f_lo, "lo_swing_tt": 0.4})["tail_headroom_v"] == pytest.approx(-0.1, abs=1e-6)


@pytest.mark.parametrize("stim_extra", ["", "lo_swing_tt 0\n", "lo_swing_tt half\n"])
def test_missing_or_garbled_swing_reference_fails(tmp_path, stim_extra):
    print(f"stimulus tail {stim_extra!r}")
    for point in POINTS_GHZ:
        write_point(tmp_path, point, 14.0, stim_extra=stim_extra)
    with pytest.raises(MeasureError):
        flat(tmp_path)


def test_missing_tail_column_fails():
    print("leaving out the probe's V_DSsat")
    time = np.arange(0, STOP + 1e-15, 5e-12)
    wave = dict(zip(HEADER.split()[:-1], [time, *[np.zeros_like(time)] * 4, *gates(time, 1.11e9), tail(time, 1.11e9)[0]]))
    with pytest.raises(MeasureError, match="tail_vdsat"):
        lo_swing(wave, {"f_lo": 1.11e9, "lo_swing_tt": 0.4})


def test_missing_design_point_fails(tmp_path):
    print("leaving out the 1 GHz run")
    for point in POINTS_GHZ:
        if point != 1.0:
            write_point(tmp_path, point, 14.0)
    with pytest.raises(MeasureError, match="1"):
        flat(tmp_path)
