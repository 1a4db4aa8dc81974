import pytest

from meas.intercept import iip3_dbm
from meas.waves import MeasureError


def cubic_levels(iip3, gain, inputs):
    return [(pin, pin + gain, 3 * pin - 2 * iip3 + gain) for pin in inputs]


def test_known_intercept_in_both_orders():
    levels = cubic_levels(-1.5, 14.0, [-22, -17])
    assert iip3_dbm(levels)[0] == pytest.approx(-1.5, abs=1e-9)
    assert iip3_dbm(levels[::-1])[0] == pytest.approx(-1.5, abs=1e-9)
    assert iip3_dbm(levels)[1] == pytest.approx(3.0, abs=1e-9)


def test_swapped_products_fail():
    swapped = [(pin, im3, tone) for pin, tone, im3 in cubic_levels(-1.5, 14.0, [-22, -17])]
    with pytest.raises(MeasureError):
        iip3_dbm(swapped)


def test_wrong_slopes_fail():
    flat_im3 = [(-22, -8, -60), (-17, -3, -59)]
    with pytest.raises(MeasureError):
        iip3_dbm(flat_im3)
    compressed = [(-22, -8, -50), (-17, -5.5, -35)]
    with pytest.raises(MeasureError):
        iip3_dbm(compressed)


def test_missing_levels_fail():
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -50)])
    with pytest.raises(MeasureError):
        iip3_dbm([(-22, -8, -50), (-21.5, -7.5, -48.5)])
