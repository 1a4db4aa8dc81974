"""Lowest gain of the flat bench"""

import math

import numpy as np
import pytest

from meas.post import FLAT_POINTS_GHZ, band_minimum, flat
from meas.waves import MeasureError

POINTS_GHZ = FLAT_POINTS_GHZ + (1.85,)
F_IF = 110e6
STOP = 60e-9
RF_PEAK = 1e-3


def write_point(folder, gigahertz, gain_db):
    """One flat run: RF tone at the pins, IF tone at gain_db above it, square LO at both quad gates."""
    f_rf = gigahertz * 1e9
    f_lo = f_rf + F_IF
    time = np.arange(0, STOP + 1e-15, 5e-12)
    rf = RF_PEAK * np.sin(2 * math.pi * f_rf * time)
    intermediate = RF_PEAK * 10 ** (gain_db / 20) * np.sin(2 * math.pi * F_IF * time)
    phase = (time * f_lo) % 1
    gate = 0.9 + 0.2 * np.clip(np.minimum(phase, 1 - phase) * 40 - 5, -1, 1)
    columns = [time, 1.15 + intermediate / 2, 1.15 - intermediate / 2, rf / 2, -rf / 2, gate, 1.8 - gate]
    name = f"flat_{gigahertz}e9"
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns), fmt="%.12e", comments="",
               header="time v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.lp) v(xdut.ln)")
    (folder / f"{name}.stim").write_text(f"f_rf {f_rf:.9e}\nf_lo {f_lo:.9e}\nf_if {F_IF:.9e}\n")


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
