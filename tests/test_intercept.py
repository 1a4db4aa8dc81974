import pytest

from meas.intercept import iip3_dbm
from meas.waves import MeasureError


def cubic_levels(iip3, gain, inputs):
    return [(pin, pin + gain, 3 * pin - 2 * iip3 + gain) for pin in inputs]


def test_known_intercept_in_both_orders():
    levels = cubic_levels(-1.5, 14.0, [-27, -22])
    assert iip3_dbm(levels)[0] == pytest.approx(-1.5, abs=1e-9)
    assert iip3_dbm(levels[::-1])[0] == pytest.approx(-1.5, abs=1e-9)
    assert iip3_dbm(levels)[1] == pytest.approx(3.0, abs=1e-9)


def test_floor_at_the_lowest_level_is_passed_over():
    levels = cubic_levels(4.0, 12.0, [-27, -22, -17])
    floored = [levels[0][:2] + (levels[1][2] - 8,)] + levels[1:]
    assert iip3_dbm(floored)[0] == pytest.approx(4.0, abs=1e-9)
    assert iip3_dbm(floored[::-1])[0] == pytest.approx(4.0, abs=1e-9)


def test_compression_at_the_highest_level_is_passed_over():
    levels = cubic_levels(-0.5, 16.0, [-27, -22, -17])
    compressed = levels[:2] + [(-17, levels[2][1] - 3, levels[2][2] + 6)]
    assert iip3_dbm(compressed)[0] == pytest.approx(-0.5, abs=1e-9)
    assert iip3_dbm(compressed[::-1])[0] == pytest.approx(-0.5, abs=1e-9)


def test_swapped_products_fail():
    swapped = [(pin, im3, tone) for pin, tone, im3 in cubic_levels(-1.5, 14.0, [-27, -22])]
    with pytest.raises(MeasureError):
        iip3_dbm(swapped)


def test_wrong_slopes_fail():
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -60), (-17, -3, -59)])
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -50), (-17, -5.5, -35)])


def test_missing_levels_fail():
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -50)])
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -50), (-21.5, -7.5, -48.5)])


def test_cancelled_third_order_gives_the_lowest_extrapolation():
    # IM3 rises 4.5 and 4 dB per dB, so the lowest level-by-level intercept bounds the asymptote
    levels = [(-32, -14, -86), (-27, -9, -63.5), (-22, -4, -43.5)]
    intercept, slope = iip3_dbm(levels)
    assert intercept == pytest.approx(-22 + (-4 + 43.5) / 2, abs=1e-9)
    assert slope == pytest.approx(4.5, abs=1e-9)
    assert iip3_dbm(levels[::-1])[0] == pytest.approx(intercept, abs=1e-9)


def test_floor_beside_a_steep_pair_counts_in_the_bound():
    # the floor level reads too much IM3, so its extrapolation is the lowest and bounds the intercept
    levels = [(-32, -14, -70), (-27, -9, -71), (-22, -4, -50)]
    assert iip3_dbm(levels)[0] == pytest.approx(-32 + (-14 + 70) / 2, abs=1e-9)
    assert iip3_dbm(levels[::-1])[0] == pytest.approx(-4.0, abs=1e-9)


def test_floor_alone_still_fails():
    with pytest.raises(MeasureError):
        iip3_dbm([(-32, -14, -70), (-27, -9, -69), (-22, -4, -66)])
