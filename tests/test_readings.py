"""Readings behind the binding rows"""

import math

import numpy as np
import pytest

from meas.post import FLAT_POINTS_GHZ, flat, gain, lofold, mix, power
from meas.waves import MeasureError
from test_flat_band import write_point

F_RF = 1.0e9
F_LO = 1.11e9
F_IF = 110e6
STOP = 60e-9
STEP = 5e-12
RF_PEAK = 1e-3
IF_COMMON = 1.15
MIX_HEADER = "time v(ifp) v(ifn) v(rfp) v(rfn)"


def grid(stop=STOP):
    return np.arange(0, stop + STEP / 2, STEP)


def write_table(path, header, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", comments="", header=header)


def write_stim(path, **values):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in values.items()))


def mixer_columns(gain_db, ripple=None):
    """IF tone at gain_db over the differential RF tone, LO feedthrough on each side, a common-mode ripple."""
    time = grid()
    rf = RF_PEAK * np.sin(2 * math.pi * F_RF * time)
    intermediate = RF_PEAK * 10 ** (gain_db / 20) * np.sin(2 * math.pi * F_IF * time + 0.3)
    feedthrough = 0.005 * np.sin(2 * math.pi * F_LO * time)
    common = IF_COMMON + (ripple(time) if ripple else 0)
    return [time, common + intermediate / 2 + feedthrough, common - intermediate / 2 - feedthrough, rf / 2, -rf / 2]


def write_mixer_run(path, gain_db, ripple=None):
    write_table(path, MIX_HEADER, mixer_columns(gain_db, ripple))


# gain: span and overlap

GAINS = {"hh": 16.0, "hl": 4.0, "lh": 10.0, "ll": -6.0}


def write_gain_runs(folder, gains=GAINS, driver_step=0.05):
    for case, value in gains.items():
        write_mixer_run(folder / f"gain_{case}.txt", value)
    write_mixer_run(folder / "gain_hl_driver.txt", gains["hl"] + driver_step)
    write_stim(folder / "gain.stim", f_rf=F_RF, f_lo=F_LO, f_if=F_IF)


def test_gain_span_and_overlap(tmp_path):
    print("four corners of the gain: 16, 4, 10 and -6 dB")
    write_gain_runs(tmp_path)
    figures = gain(tmp_path)
    for case, value in GAINS.items():
        assert figures[f"{case}_db"] == pytest.approx(value, abs=0.01)
    # span is hh - ll, 22 dB; hh - hl would read 12 dB
    assert figures["span_db"] == pytest.approx(22.0, abs=0.02)
    assert figures["overlap_db"] == pytest.approx(6.0, abs=0.02)
    assert figures["high_range_db"] == pytest.approx(12.0, abs=0.02)
    assert figures["low_range_db"] == pytest.approx(16.0, abs=0.02)
    assert figures["ctl_driver_db"] == pytest.approx(0.05, abs=0.005)


def test_gain_overlap_sign(tmp_path):
    print("low mode's top below high mode's bottom: a negative overlap")
    write_gain_runs(tmp_path, {"hh": 16.0, "hl": 4.0, "lh": 1.0, "ll": -6.0}, driver_step=-0.08)
    figures = gain(tmp_path)
    assert figures["overlap_db"] == pytest.approx(-3.0, abs=0.02)
    assert figures["span_db"] == pytest.approx(22.0, abs=0.02)
    assert figures["ctl_driver_db"] == pytest.approx(0.08, abs=0.005)


@pytest.mark.parametrize("missing", ["gain_ll.txt", "gain_hl_driver.txt", "gain.stim"])
def test_gain_missing_file_fails(tmp_path, missing):
    print(f"leaving out {missing}")
    write_gain_runs(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError):
        gain(tmp_path)


def test_gain_garbled_inputs_fail(tmp_path):
    print("a stimulus without f_if, then a waveform with a word in it")
    write_gain_runs(tmp_path)
    write_stim(tmp_path / "gain.stim", f_rf=F_RF, f_lo=F_LO)
    with pytest.raises(MeasureError, match="f_if"):
        gain(tmp_path)
    write_gain_runs(tmp_path)
    path = tmp_path / "gain_lh.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(lines[500].split()[2], "settled", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        gain(tmp_path)


def test_gain_needs_the_rf_columns(tmp_path):
    print("a waveform with the IF only")
    write_gain_runs(tmp_path)
    columns = mixer_columns(GAINS["hh"])
    write_table(tmp_path / "gain_hh.txt", "time v(ifp) v(ifn)", columns[:3])
    with pytest.raises(MeasureError, match="rfp"):
        gain(tmp_path)


# mix: gain, common-mode ripple and level

def half_wave(sign):
    """A half-wave common-mode ripple at the LO, 20 mV high: 13.6 mV on one side of its mean, 6.4 mV on the other."""
    return lambda time: sign * 0.02 * np.maximum(np.sin(2 * math.pi * F_LO * time), 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_mix_reads_gain_and_the_larger_ripple_peak(tmp_path, sign):
    print(f"half-wave ripple of {20 * sign} mV")
    write_mixer_run(tmp_path / "mix.txt", 14.0, half_wave(sign))
    write_stim(tmp_path / "mix.stim", f_rf=F_RF, f_lo=F_LO, f_if=F_IF)
    figures = mix(tmp_path)
    assert figures["gain_db"] == pytest.approx(14.0, abs=0.01)
    mean = 0.02 / math.pi
    assert figures["cm_ripple_mv"] == pytest.approx(1e3 * (0.02 - mean), abs=0.3)
    assert figures["if_cm_v"] == pytest.approx(IF_COMMON + sign * mean, abs=0.0005)


def test_mix_gain_is_differential(tmp_path):
    print("an IF tone on one side only reads 6 dB lower")
    columns = mixer_columns(14.0)
    columns[2] = np.full_like(columns[0], IF_COMMON)
    write_table(tmp_path / "mix.txt", MIX_HEADER, columns)
    write_stim(tmp_path / "mix.stim", f_rf=F_RF, f_lo=F_LO, f_if=F_IF)
    assert mix(tmp_path)["gain_db"] == pytest.approx(14.0 - 20 * math.log10(2), abs=0.05)


def test_mix_missing_or_garbled_fails(tmp_path):
    print("no waveform, then a stimulus with an unreadable line")
    write_stim(tmp_path / "mix.stim", f_rf=F_RF, f_lo=F_LO, f_if=F_IF)
    with pytest.raises(MeasureError):
        mix(tmp_path)
    write_mixer_run(tmp_path / "mix.txt", 14.0)
    (tmp_path / "mix.stim").write_text(f"f_rf {F_RF}\nf_lo\nf_if {F_IF}\n")
    with pytest.raises(MeasureError):
        mix(tmp_path)


# flat: deviation from 0.5 GHz and the band's lowest gain

def write_flat(folder, gains):
    for point, value in gains.items():
        write_point(folder, point, value)


@pytest.mark.parametrize("rise, fall", [(1.2, -0.8), (0.8, -1.2), (-1.2, 0.8), (-0.8, 1.2)])
def test_flat_deviation_is_the_largest_either_side(tmp_path, rise, fall):
    print(f"+{rise} dB at 0.2 GHz and {fall} dB at 2 GHz from 14 dB at 0.5 GHz")
    gains = {point: 14.0 for point in FLAT_POINTS_GHZ}
    gains[0.2], gains[2.0] = 14.0 + rise, 14.0 + fall
    write_flat(tmp_path, gains)
    figures = flat(tmp_path)
    assert figures["dev_db"] == pytest.approx(1.2, abs=0.02)
    assert figures["g_500mhz_db"] == pytest.approx(14.0, abs=0.01)
    assert figures["band_min_db"] == pytest.approx(14.0 + min(rise, fall), abs=0.02)


def test_flat_deviation_against_the_reference_point(tmp_path):
    print("the whole band 2 dB over a 0.5 GHz point at 12 dB")
    gains = {point: 14.0 for point in FLAT_POINTS_GHZ}
    gains[0.5] = 12.0
    write_flat(tmp_path, gains)
    figures = flat(tmp_path)
    assert figures["dev_db"] == pytest.approx(2.0, abs=0.02)
    assert figures["band_min_db"] == pytest.approx(12.0, abs=0.02)


def test_flat_without_the_reference_fails(tmp_path):
    print("leaving out 0.5 GHz")
    write_flat(tmp_path, {point: 14.0 for point in FLAT_POINTS_GHZ if point != 0.5})
    with pytest.raises(MeasureError, match="0.5"):
        flat(tmp_path)


def test_flat_garbled_waveform_fails(tmp_path):
    print("a 2 GHz run cut off in the middle of a row")
    write_flat(tmp_path, {point: 14.0 for point in FLAT_POINTS_GHZ})
    path = tmp_path / "flat_2.0e9.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        flat(tmp_path)


# power: supply current over the last 16 LO periods

def write_power(folder, current_ma, start_ma, **stim):
    time = grid(30e-9)
    supply = np.where(time < 10e-9, start_ma, current_ma) * 1e-3 + 2e-3 * np.sin(2 * math.pi * F_LO * time)
    # the deck writes the current into the source's plus node, so the supply's current is negative
    write_table(folder / "power.txt", "time i(vvdd)", [time, -supply])
    write_stim(folder / "power.stim", **({"f_lo": F_LO, "vdd": 1.8} | stim))


@pytest.mark.parametrize("current_ma, start_ma", [(25.0, 40.0), (25.0, 10.0)])
def test_power_of_the_settled_current(tmp_path, current_ma, start_ma):
    print(f"{start_ma} mA for 10 ns, then {current_ma} mA")
    write_power(tmp_path, current_ma, start_ma)
    figures = power(tmp_path)
    assert figures["idd_ma"] == pytest.approx(current_ma, abs=0.01)
    assert figures["p_mw"] == pytest.approx(1.8 * current_ma, abs=0.02)


def test_power_follows_the_supply(tmp_path):
    print("the same current at 1.62 V")
    write_power(tmp_path, 25.0, 25.0, vdd=1.62)
    assert power(tmp_path)["p_mw"] == pytest.approx(40.5, abs=0.02)


@pytest.mark.parametrize("case", ["no vdd", "no waveform", "short run"])
def test_power_missing_or_short_fails(tmp_path, case):
    print(case)
    write_power(tmp_path, 25.0, 25.0)
    if case == "no vdd":
        write_stim(tmp_path / "power.stim", f_lo=F_LO)
    elif case == "no waveform":
        (tmp_path / "power.txt").unlink()
    else:
        time = grid(10e-9)
        write_table(tmp_path / "power.txt", "time i(vvdd)", [time, np.full_like(time, -0.025)])
    with pytest.raises(MeasureError):
        power(tmp_path)


# lofold: IF current per unit of folding current, against 2/pi

A_INJ = 100e-6


def write_lofold(folder, conv_db, **stim):
    """IF currents of conv_db against 2/pi, each side carrying LO products as the held IF does."""
    time = grid()
    amplitude = A_INJ * 2 / math.pi * 10 ** (conv_db / 20)
    wanted = amplitude * np.sin(2 * math.pi * F_IF * time)
    harmonics = 200e-6 * np.sin(2 * math.pi * 2 * F_LO * time) + 80e-6 * np.sin(2 * math.pi * (3 * F_LO - F_RF) * time)
    write_table(folder / "lofold.txt", "time i(vifp) i(vifn)", [time, wanted + harmonics, -wanted + harmonics])
    write_stim(folder / "lofold.stim", **({"f_rf": F_RF, "f_if": F_IF, "a_inj": A_INJ} | stim))


@pytest.mark.parametrize("conv_db", [-1.0, -3.0])
def test_lofold_conversion(tmp_path, conv_db):
    print(f"a conversion {conv_db} dB under 2/pi")
    write_lofold(tmp_path, conv_db)
    # half the differential current: the full difference would read 6 dB high
    assert lofold(tmp_path)["conv_db"] == pytest.approx(conv_db, abs=0.01)


def test_lofold_scales_with_the_injection(tmp_path):
    print("the stimulus states twice the injected current")
    write_lofold(tmp_path, -1.0, a_inj=2 * A_INJ)
    assert lofold(tmp_path)["conv_db"] == pytest.approx(-1.0 - 20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("case", ["no a_inj", "no waveform", "one side only"])
def test_lofold_missing_or_garbled_fails(tmp_path, case):
    print(case)
    write_lofold(tmp_path, -1.0)
    if case == "no a_inj":
        write_stim(tmp_path / "lofold.stim", f_rf=F_RF, f_if=F_IF)
    elif case == "no waveform":
        (tmp_path / "lofold.txt").unlink()
    else:
        time = grid()
        write_table(tmp_path / "lofold.txt", "time i(vifp)", [time, np.sin(2 * math.pi * F_IF * time)])
    with pytest.raises(MeasureError):
        lofold(tmp_path)
