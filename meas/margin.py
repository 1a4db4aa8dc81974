"""Phase margin of a loop gain."""

import math

import numpy as np

from .waves import MeasureError


def phase_margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency of the complex loop gain T = -(returned ratio).

    loop holds T(j2 pi f) for a negative-feedback loop, so T is large and near 0 degrees at low
    frequency and the margin is 180 + arg(T) at the first |T| = 1 crossing. A loop that never crosses,
    starts below unity, or starts outside +-90 degrees has no margin.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 3 or frequency.size != loop.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the loop gain needs three or more points at rising frequencies")
    if not np.all(np.isfinite(loop)):
        raise MeasureError("the loop gain has a value that is not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, at or below unity")

    # refuse positive feedback, or a probe put in backwards
    start = math.degrees(np.angle(loop[0]))
    if abs(start) > 90:
        raise MeasureError(f"the loop gain starts at {start:.1f} deg, outside +-90 deg: the loop's sign is wrong")

    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity in the swept range")
    high = below[0]
    low = high - 1

    # interpolate on log scales
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossing = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_crossing = phase[low] + share * (phase[high] - phase[low])
    return 180 + at_crossing, crossing


def tian(voltage_run, current_run):
    """Loop gain T from Tian's two injections at one break point.

    Each run is (v, i): the node voltage on the current injector's side of the series probe source and
    the current through that source, as complex arrays. voltage_run has the probe's voltage source at
    1 V AC and the injector off; current_run has the injector at 1 A AC and the voltage source off.
    """
    (vx1, ix1), (vx2, ix2) = [tuple(np.asarray(part, complex) for part in run) for run in (voltage_run, current_run)]
    if not vx1.size or len({vx1.size, ix1.size, vx2.size, ix2.size}) != 1:
        raise MeasureError("the four probe vectors must be non-empty and of one length")
    return -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
