import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.waves import MeasureError
from model import fit
from model.bench import if_levels, if_phasors

LAW = {"vov": 0.30, "nut": 0.025, "kin": 0.9}


def cascode_current(v, vsd):
    """Current of the square-law triode device at gate signal v, with V_SD moved by the cascode's log."""
    vov, nut = LAW["vov"], LAW["nut"]
    start = (vov - vsd / 2) * vsd

    def balance(current):
        moved = vsd - nut * math.log(current / start)
        return current - ((vov + v) * moved - moved * moved / 2)

    return brentq(balance, start * 0.3, start * 3)


def test_cascode_ratio_matches_the_device():
    # a polynomial through the solved device holds the same a3 / a1 as the closed form
    for vsd in (0.04, 0.13, 0.22):
        signal = np.linspace(-0.01, 0.01, 41)
        coefficients = np.polyfit(signal, [cascode_current(v, vsd) for v in signal], 5)
        numeric = coefficients[-4] / coefficients[-2]
        closed = fit.cascode_ratio(vsd, LAW["vov"], LAW["nut"])
        print(f"V_SD {vsd} V: a3/a1 {closed:.4f} against {numeric:.4f} 1/V^2")
        assert closed == pytest.approx(numeric, rel=1e-3)


def test_triode_margin():
    assert fit.triode_margin(0.20, 0.30) == pytest.approx(0.10, abs=1e-6)
    assert fit.triode_margin(0.35, 0.30) == pytest.approx(0.01 * math.log1p(math.exp(-5)), rel=1e-6)


def law_with(kcas, aedge):
    return {**LAW, "kcas": kcas, "aedge": aedge}


def test_cascode_expands_and_edge_compresses():
    assert fit.input_share(0.10, law_with(1.0, fit.NO_EDGE)) < 0
    assert fit.input_share(0.10, law_with(0.0, 10.0)) > 0
    assert fit.input_intercept(0.10, law_with(0.0, 10.0)) == pytest.approx(10.0 * fit.triode_margin(0.10, 0.30), rel=1e-9)


def test_law_passes_through_both_points_in_both_orders():
    wanted = law_with(2.0, 10.0)
    for points in ((0.04, 0.22), (0.22, 0.04)):
        shares = [float(fit.input_share(point, wanted)) for point in points]
        found, held = fit.law_through(points, shares, LAW)
        print(f"law through {points} V: {found}")
        assert found["kcas"] == pytest.approx(2.0, rel=1e-6)
        assert found["aedge"] == pytest.approx(10.0, rel=1e-6)
        assert held == 0


def test_law_is_held_at_zero():
    # a share that compresses most at the low point needs a cascode that compresses, which the law lacks
    found, held = fit.law_through((0.04, 0.22), (5.0, 1.0), LAW)
    assert found["kcas"] == 0
    assert held > 0
    with pytest.raises(fit.FitError):
        fit.law_through((0.04, 0.22), (1.0, float("nan")), LAW)


def test_law_signs_from_magnitudes():
    # the transistors read magnitudes only: the law with both scales positive is found from them
    wanted = law_with(2.0, 10.0)
    points, rest = (0.04, 0.22), (0.05, 3.0)
    totals = [float(fit.input_share(point, wanted)) + other for point, other in zip(points, rest)]
    targets = [1 / math.sqrt(abs(total)) for total in totals]
    found, signs = fit.fit_intercept_law(points, rest, targets, LAW)
    print(f"totals {totals}, signs {signs}, law {found}")
    assert signs == tuple(int(math.copysign(1, total)) for total in totals)
    assert found["kcas"] == pytest.approx(2.0, rel=1e-6)
    assert found["aedge"] == pytest.approx(10.0, rel=1e-6)


def test_retrim():
    # a reading that already equals the target leaves the law as it is
    law = law_with(2.0, 10.0)
    points, signs, rest = (0.04, 0.22), (-1, 1), (0.05, 3.0)
    totals = [float(fit.input_share(point, law)) + other for point, other in zip(points, rest)]
    readings = [1 / math.sqrt(abs(total)) for total in totals]
    found = fit.retrim(points, signs, readings, readings, law)
    assert (found["kcas"], found["aedge"]) == pytest.approx((2.0, 10.0), rel=1e-6)
    # a reading 1 dB low at the top point moves the edge share, not the sign
    targets = [readings[0], readings[1] * 10 ** (1 / 20)]
    moved = fit.retrim(points, signs, readings, targets, law)
    assert moved["aedge"] > 10.0


def impedance(frequency, mode):
    return (1000 if mode == "hi" else 400) / (1 + 1j * frequency / 100e6)


def cubic_phasors(conductance, mode, drive=0.1):
    first, second = 110e6, 100e6
    phasors = {first: drive * np.exp(0.3j), second: drive * np.exp(-0.7j)}
    for tone, other in ((first, second), (second, first)):
        product = 2 * tone - other
        phasors[product] = -0.75 * conductance * impedance(product, mode) * phasors[tone] ** 2 * np.conj(phasors[other])
    return first, second, phasors


def test_if_conductances():
    runs = {"hi": [cubic_phasors(1e-4, "hi"), cubic_phasors(1e-4, "hi", 0.2)],
            "lo": [cubic_phasors(4e-4, "lo"), cubic_phasors(4e-4, "lo", 0.05)]}
    found = fit.if_conductances(runs, impedance)
    print(f"IF load: {found}")
    assert found["gif3"] == pytest.approx(1e-4, rel=1e-9)
    assert found["glo3"] == pytest.approx(3e-4, rel=1e-9)
    # an expanding load reads a negative conductance
    runs["hi"] = [cubic_phasors(-1e-4, "hi")]
    assert fit.if_conductances(runs, impedance)["gif3"] == pytest.approx(-1e-4, rel=1e-9)


def test_if_conductances_fail_without_their_inputs():
    first, second, phasors = cubic_phasors(1e-4, "hi")
    del phasors[2 * first - second]
    with pytest.raises(fit.FitError):
        fit.if_conductances({"hi": [(first, second, phasors)], "lo": [cubic_phasors(1e-4, "lo")]}, impedance)
    with pytest.raises(fit.FitError):
        fit.if_conductances({"hi": [cubic_phasors(1e-4, "hi")], "lo": []}, impedance)


F_RF, F_LO = 1.0e9, 1.11e9


def write_if_run(folder, tone, product, stop=320e-9, columns=("v(ifp)", "v(ifn)")):
    time = np.arange(0, stop, 5e-12)
    first, second = F_LO - F_RF, F_LO - F_RF - 10e6
    value = (tone * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time))
             + product * np.cos(2 * np.pi * (2 * first - second) * time)
             + product / 2 * np.cos(2 * np.pi * (2 * second - first) * time))
    path = folder / "ifcubic_hi_0.txt"
    table = np.column_stack([time, value / 2, -value / 2])
    np.savetxt(path, table[:, :len(columns) + 1], header=" ".join(("time",) + columns), comments="")
    return path


def test_if_phasors_and_levels(tmp_path):
    first, second, phasors = if_phasors(write_if_run(tmp_path, 0.2, 0.002), {"f_rf": F_RF, "f_lo": F_LO})
    assert (first, second) == pytest.approx((110e6, 100e6))
    assert abs(phasors[2 * first - second]) == pytest.approx(0.002, rel=0.01)
    assert abs(phasors[2 * second - first]) == pytest.approx(0.001, rel=0.01)
    drive, tone, product = if_levels(first, second, phasors, 0.3e-3)
    print(f"drive {drive:.2f} dB, tone {tone:.2f} dBV, IM3 {product:.2f} dBV")
    assert drive == pytest.approx(20 * math.log10(0.3e-3), abs=1e-9)
    assert tone == pytest.approx(20 * math.log10(0.2), abs=0.05)
    assert product == pytest.approx(20 * math.log10(0.002), abs=0.05)


def test_if_phasors_fail_without_their_inputs(tmp_path):
    stim = {"f_rf": F_RF, "f_lo": F_LO}
    with pytest.raises(MeasureError):
        if_phasors(write_if_run(tmp_path, 0.2, 0.002), {"f_lo": F_LO})
    with pytest.raises(MeasureError):
        if_phasors(write_if_run(tmp_path, 0.2, 0.002, stop=200e-9), stim)
    with pytest.raises(MeasureError):
        if_phasors(write_if_run(tmp_path, 0.2, 0.002, columns=("v(ifp)",)), stim)
    with pytest.raises(MeasureError):
        if_levels(110e6, 100e6, {110e6: 0.2, 100e6: 0.2, 120e6: 0.0, 90e6: 0.0}, 0.3e-3)
