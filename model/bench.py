"""Model bench: block runs, fit, and the model against the transistors."""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.intercept import IM3_SLOPE, iip3_dbm
from meas.post import FLAT_POINTS_GHZ, IF_PERIODS, IF_POINTS_PER_PERIOD, TWO_TONE_SETTLE, report, spectral, stimulus
from meas.waves import MeasureError, average, read_table, tone

from . import fit
from . import tables as generator
from .surface import as_recorded, surface
from .runs import (OSDI, ROOT, TRANSISTOR_DUT, RunError, Workspace, format_list, gain_runs, model_dut, nominal_run,
                   TWO_TONE_STOP, range_points, stimulus_value, two_tone_runs)

# V_CTL points in sixtieths of the range, the compared ones denser at the bottom where the gain moves fastest
OTA_SIXTIETHS = tuple(range(0, 61, 5))
COMPARE_SIXTIETHS = (0, 6, 14, 24, 36, 48, 60)

# two-tone levels in dBm per tone, high mode: the fewest that the intercept fit takes, above the floor
# of the run and below compression at each V_CTL extreme
TWO_TONE_MAX = (-27, -22)
TWO_TONE_MIN = (-16, -11)

# unfitted intercept checks: high mode below the lowest corner's clamp (about 0.19 V at ss_cold) by
# more than the amplifier's selection width, and low mode at maximum V_CTL
CHECK_VCTL = 0.14
CHECK_LEVELS = {"mid": (-22, -17), "low_mode": (-27, -22)}

# folding-current tones of the IF two-tone block run, amplitude per side, near the IF swing of the
# whole mixer at its two-tone levels at maximum V_CTL
IF_CUBIC_AMPLITUDES = (0.2e-3, 0.4e-3)

CONV_AMPLITUDE = 0.1e-3
NORTON_POINTS_GHZ = (0.2, 0.7, 1.4, 2.0)
CLO_IN = 0.3e-12
F_COMPARE = 1e9


def complex_columns(path, first, second):
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    return rows[:, 0], rows[:, first] + 1j * rows[:, second]


def at(frequency, values, point):
    return np.interp(point, frequency, values.real) + 1j * np.interp(point, frequency, values.imag)


def ota_lines(extremes, fold):
    """Control lines of the OTA deck, each V_CTL point with its own folding-node voltage."""
    points = range_points(extremes, OTA_SIXTIETHS, 60)

    def held(vctl):
        share = (vctl - extremes[0]) / (extremes[1] - extremes[0])
        return fold[extremes[0]] + (fold[extremes[1]] - fold[extremes[0]]) * share

    lines = []
    for vctl in points:
        lines += [
            f"alter vctl dc = {vctl:g}",
            f"alter voxp dc = {held(vctl):.5f}",
            f"alter voxn dc = {held(vctl):.5f}",
            "op",
            "let vsd = v(vdd) - v(xota.s1)",
            "let iota = (i(voxp) + i(voxn)) * 1000",
            'set vsd_now = "$&vsd"',
            'set iota_now = "$&iota"',
            "destroy all",
            "ac lin 1 200meg 200meg",
            "let gm = abs(i(voxp) - i(voxn)) / 2 * 1000",
            f'echo "{vctl:g} $vsd_now $iota_now $&gm" >> ota_points.txt',
            "destroy all",
        ]
    for vctl in extremes:
        lines += [
            f"alter vctl dc = {vctl:g}",
            f"alter voxp dc = {fold[vctl]:.5f}",
            f"alter voxn dc = {fold[vctl]:.5f}",
            "ac dec 40 100meg 4g",
            "let gm = (i(voxp) - i(voxn)) / 2",
            f"wrdata ota_ac_{vctl:g}.txt gm",
            "destroy all",
        ]
    return "\n".join(lines)


def if_phasor(workspace, name, signal):
    wave = read_table(workspace.folder / name)
    # a fine grid keeps the LO harmonics of the held IF currents from folding onto the IF
    value = tone(wave["time"], signal(wave), fit.F_IF, wave["time"][-1], IF_PERIODS, IF_POINTS_PER_PERIOD)
    return value / CONV_AMPLITUDE, wave


def block_runs(workspace, extremes, band_hz, vdd):
    """The block runs of one corner, read back into arrays."""
    found = {}
    names = format_list(extremes)

    # folding current to IF voltage with the LO running and the IF loaded, high mode
    deck = workspace.deck("loaded.sp", "loaded.sp", VCTL=names, RF=format_list(band_hz))
    files = {(value, rf): f"loaded_{value:g}_{rf:g}.txt" for value in extremes for rf in band_hz}
    workspace.run(deck, list(files.values()))
    found["loaded"], fold = {}, {}
    for (value, rf), name in files.items():
        found["loaded"][(value, rf)], wave = if_phasor(workspace, name, lambda wave: wave["v(ifp)"] - wave["v(ifn)"])
        if abs(rf - band_hz[-1]) < 1:
            fold[value] = average(wave["time"], (wave["v(oxp)"] + wave["v(oxn)"]) / 2, wave["time"][-1], 3, fit.F_IF)

    # the IF held instead, for the Norton current
    norton_hz = [point * 1e9 for point in NORTON_POINTS_GHZ]
    deck = workspace.deck("conv.sp", "conv.sp", EXTREMES=names, RF=format_list(norton_hz))
    files = {(value, rf): f"conv_{value:g}_{rf:g}.txt" for value in extremes for rf in norton_hz}
    workspace.run(deck, list(files.values()))
    found["norton"] = {key: if_phasor(workspace, name, lambda wave: (wave["i(vifp)"] - wave["i(vifn)"]) / 2)[0]
                       for key, name in files.items()}

    # OTA against V_CTL, and its response at the extremes
    deck = workspace.deck("ota.sp", "ota.sp", POINTS=ota_lines(extremes, fold))
    workspace.run(deck, ["ota_points.txt"] + [f"ota_ac_{value:g}.txt" for value in extremes])
    found["ota"] = np.loadtxt(workspace.folder / "ota_points.txt", skiprows=1, ndmin=2)
    found["ota_ac"] = {value: complex_columns(workspace.folder / f"ota_ac_{value:g}.txt", 1, 2) for value in extremes}
    found["fold_v"] = fold

    # RF path with the LO held
    deck = workspace.deck("rfpath.sp", "rfpath.sp", EXTREMES=names)
    workspace.run(deck, [f"rfpath_{value:g}.txt" for value in extremes])
    found["rfpath"] = {}
    for value in extremes:
        frequency, fold_current = complex_columns(workspace.folder / f"rfpath_{value:g}.txt", 1, 2)
        _, pins = complex_columns(workspace.folder / f"rfpath_{value:g}.txt", 3, 4)
        found["rfpath"][value] = (frequency, fold_current / pins)

    # IF load in each mode
    deck = workspace.deck("ifload.sp", "ifload.sp")
    workspace.run(deck, ["ifload_hi.txt", "ifload_lo.txt"])
    found["ifload"] = {mode: complex_columns(workspace.folder / f"ifload_{mode}.txt", 1, 2)[1][0] for mode in ("hi", "lo")}

    # two folding-current tones with the IF loaded, for the IF cubic
    found["if_cubic"] = if_cubic_run(workspace, vdd)

    # whole mixer with the RF idle, for the offset and the supply current
    found["nominal"] = nominal_run(workspace, "nominal_mixer", TRANSISTOR_DUT)

    # two tones at each V_CTL extreme, high mode, for the fit, and at the unfitted check points
    fitted, checks = two_tone_cases(extremes), check_cases(extremes)
    levels = two_tone_runs(workspace, "two_tone_mixer", fitted + [case for cases in checks.values() for case in cases],
                           TRANSISTOR_DUT, vdd)
    found["two_tone"] = {value: [level for (_, vctl, _), level in zip(fitted, levels) if vctl == value] for value in extremes}
    found["two_tone_check"] = split_checks(checks, levels[len(fitted):])
    return found


def if_cubic_run(workspace, vdd):
    """Per mode, the IF tones, their phasors and the drive of each run of the IF block, and f_LO."""
    lines, outputs, cases = [], [], []
    for mode in ("hi", "lo"):
        for index, amplitude in enumerate(IF_CUBIC_AMPLITUDES):
            stem = f"ifcubic_{mode}_{index}"
            lines += [
                f"alterparam a_inj={amplitude:g}",
                "reset",
                f"alter vhi dc = {vdd if mode == 'hi' else 0:g}",
                f"tran 5p {TWO_TONE_STOP:g}",
                f"wrdata {stem}.txt v(ifp) v(ifn)",
                f'echo "f_rf $&f_rf" > {stem}.stim',
                f'echo "f_lo $&f_lo" >> {stem}.stim',
                "destroy all",
            ]
            outputs += [f"{stem}.txt", f"{stem}.stim"]
            cases.append((mode, stem, amplitude))
    deck = workspace.deck("ifcubic.sp", "ifcubic.sp", RUNS="\n".join(lines))
    workspace.run(deck, outputs)
    found = {"hi": [], "lo": []}
    for mode, stem, amplitude in cases:
        stim = stimulus(workspace.folder / f"{stem}.stim")
        found[mode].append((*if_phasors(workspace.folder / f"{stem}.txt", stim), amplitude))
    return found, stim["f_lo"]


def if_phasors(path, stim):
    """IF frequencies a and b of the two tones of one IF two-tone run, and the phasors of the tones and of
    the products at 2a - b and 2b - a."""
    wave = read_table(path)
    if missing := [key for key in ("f_rf", "f_lo") if key not in stim] + [
            key for key in ("v(ifp)", "v(ifn)") if key not in wave]:
        raise MeasureError(f"{Path(path).name}: no {', '.join(missing)}")
    first, second = stim["f_lo"] - stim["f_rf"], stim["f_lo"] - stim["f_rf"] - 10e6
    time, stop = wave["time"], wave["time"][-1]
    if stop - time[0] < TWO_TONE_SETTLE + 200e-9 - 1e-12:
        raise MeasureError(f"{Path(path).name}: the run is shorter than its settling and the 200 ns window")
    value = wave["v(ifp)"] - wave["v(ifn)"]
    frequencies = (first, second, 2 * first - second, 2 * second - first)
    return first, second, {frequency: spectral(time, value, frequency, stop, 200e-9) for frequency in frequencies}


def if_levels(first, second, phasors, amplitude):
    """(20 log10 of the drive, IF tone dBV, IF IM3 dBV) of one IF two-tone run, the worst side of each."""
    tones = [abs(phasors[first]), abs(phasors[second])]
    products = [abs(phasors[2 * first - second]), abs(phasors[2 * second - first])]
    if min(tones) <= 0 or max(products) <= 0:
        raise MeasureError("an IF two-tone run without its tones or products")
    return 20 * math.log10(amplitude), 20 * math.log10(min(tones)), 20 * math.log10(max(products))


def two_tone_cases(extremes):
    return [(True, extremes[0], level) for level in TWO_TONE_MIN] + [(True, extremes[1], level) for level in TWO_TONE_MAX]


def check_cases(extremes):
    """Two-tone cases of each unfitted check point: high mode at CHECK_VCTL, low mode at maximum V_CTL."""
    if not extremes[0] < CHECK_VCTL < extremes[1]:
        raise RunError(f"the check point {CHECK_VCTL:g} V lies outside the V_CTL range {format_list(extremes)} V")
    points = {"mid": (True, CHECK_VCTL), "low_mode": (False, extremes[1])}
    return {name: [(*points[name], level) for level in CHECK_LEVELS[name]] for name in points}


def split_checks(checks, levels):
    """The levels of a run of every check case, in check_cases() order, back by check point."""
    found, start = {}, 0
    for name, cases in checks.items():
        found[name] = levels[start:start + len(cases)]
        start += len(cases)
    return found


def intercepts(data, extremes):
    """(IIP3 dBm per tone, IM3 slope) of the transistors' two-tone run at each V_CTL extreme."""
    found = {}
    for value in extremes:
        try:
            found[value] = iip3_dbm(data["two_tone"][value])
        except MeasureError as error:
            raise fit.FitError(f"two-tone run at V_CTL {value:g} V: {error}") from None
    return found


def trim_intercepts(workspace, parameters, transistor_iip3, extremes, vdd):
    """Fit the input law so that the model's two-tone reading at each V_CTL extreme equals the transistors'.

    The first model run has its input term off and reads the rest of the model's third order (the IF
    load and how the RF response and the IF load pass the products). The law is fitted through what
    is left of the transistors' intercepts, and two more runs take the rest again with the law in
    place, because the IF load and the RF response pass the two shares with unequal phases."""
    cases = two_tone_cases(extremes)
    vsd = [float(fit.vsd_of(value, parameters)) for value in extremes]
    targets = [fit.intercept_volts(transistor_iip3[value][0]) for value in extremes]
    signs = None
    for trial in range(3):
        levels = two_tone_runs(workspace, f"two_tone_trial{trial}", cases, model_dut(parameters), vdd, osdi=True,
                               view="model")
        readings = []
        for value in extremes:
            reading, _ = iip3_dbm([level for (_, vctl, _), level in zip(cases, levels) if vctl == value])
            readings.append(fit.intercept_volts(reading))
        if signs is None:
            law, signs = fit.fit_intercept_law(vsd, [1 / reading**2 for reading in readings], targets, parameters)
        else:
            law = fit.retrim(vsd, signs, readings, targets, parameters)
        parameters.update(law)
    return signs


def parameters_of(data, transistor_iip3, extremes, band_hz):
    """The model's parameters of one corner, with the quality of each fit."""
    ota = data["ota"]
    parameters = fit.fit_ota(ota[:, 0], ota[:, 1], ota[:, 2] * 1e-3 / 2, ota[:, 3] * 1e-3)
    quality = {"ota_fit_db": parameters.pop("ota_fit_db"), "vsd_fit_mv": parameters.pop("vsd_fit_mv")}
    parameters.update(fit.fit_if_load(data["ifload"]["hi"], data["ifload"]["lo"]))

    def model_gm(vctl):
        vsd = fit.vsd_of(vctl, parameters)
        return fit.transconductance(vsd, parameters["beta"], parameters["vov"], parameters["kin"], parameters["nut"])

    # folding-node capacitance from the IF admittance with the LO running
    errors = []
    for end, value in zip(("min", "max"), extremes):
        points = [rf for (vctl, rf) in data["norton"] if vctl == value]
        norton = [data["norton"][(value, rf)] for rf in points]
        loaded = [data["loaded"][(value, rf)] for rf in points]
        parameters[f"cfold_{end}"], error = fit.fit_cfold(points, norton, loaded, data["ifload"]["hi"])
        errors.append(error)
    quality["cfold_fit_ms"] = max(errors)

    # RF response from the held-LO path, from the bottom of the band
    target = {}
    for end, value in zip(("min", "max"), extremes):
        frequency, response = data["rfpath"][value]
        inside = frequency >= band_hz[0] * 0.999
        f0, q, error = fit.fit_resonance(frequency[inside], response[inside])
        parameters[f"f0_{end}"], parameters[f"q_{end}"] = f0, q
        quality[f"rf_fit_{end}_db"] = error

        # loaded IF voltage per pin volt of the transistor blocks over the model's gm, RF response and IF load
        ota_frequency, ota_gm = data["ota_ac"][value]
        target[value] = [abs(at(ota_frequency, ota_gm, rf)) * abs(data["loaded"][(value, rf)])
                         / (model_gm(value) * abs(fit.second_order(rf, f0, q))
                            * fit.loaded_impedance(parameters, parameters[f"cfold_{end}"], rf + fit.F_IF))
                         for rf in band_hz]

    conversion = fit.fit_conversion(extremes, band_hz, target, CLO_IN)
    quality["conv_fit_db"] = conversion.pop("conv_fit_db")
    parameters.update(conversion)

    # IF cubic from its block runs in both modes, with the input term off until it is trimmed
    runs, f_lo = data["if_cubic"]
    for mode in ("hi", "lo"):
        try:
            _, quality[f"im3_slope_if_{mode}"] = iip3_dbm([if_levels(*run) for run in runs[mode]])
        except MeasureError as error:
            raise fit.FitError(f"IF two-tone block run, {mode} mode: {error}") from None
    parameters.update(fit.if_conductances({mode: [run[:3] for run in runs[mode]] for mode in runs},
                                          fit.if_impedance(parameters, f_lo)))
    parameters.update(kcas=0.0, aedge=fit.NO_EDGE)

    # offset and supply current
    offset, current, vctl, f_lo = data["nominal"]
    if abs(vctl - extremes[1]) > 1e-9:
        raise fit.FitError(f"the nominal run is at V_CTL {vctl:g} V, not at the maximum {extremes[1]:g} V")
    parameters["vos"] = fit.fit_offset(offset, parameters, f_lo)
    parameters["idd"] = fit.fit_supply(current, vctl)
    parameters.update(rctl=fit.R_CTL, vctl_min=extremes[0], vctl_max=extremes[1], cin=0.7e-12, clo_in=CLO_IN)
    return parameters, quality


TABLE_BANDS = (0, 7, 9, 18, 27, 30, 36)
TRANSISTOR_CHECKS = (("hi", 0, 36), ("hi", -8, 16), ("hi", 1, 0), ("lo", 0, 36), ("lo", -6, 16), ("lo", 1, 6))


def reuse_runs(workspace, name, cases, done, vdd):
    """Transistor gains of cases, run afresh only where done holds no gain of the same case."""
    def key(case):
        high, vctl, rf = case
        return high, round(vctl, 6), round(rf)

    known = {key(case): gain for case, gain in done.items()}
    fresh = [case for case in cases if key(case) not in known]
    print(f"{len(fresh)} transistor runs, {len(cases) - len(fresh)} taken from the runs at 1 GHz", file=sys.stderr)
    gains = iter(gain_runs(workspace, name, fresh, TRANSISTOR_DUT, vdd))
    return [known[key(case)] if key(case) in known else next(gains) for case in cases]


def table_cases(tables, points):
    """(high, V_CTL, f_RF, request in dB) for (mode, request in steps, band) points of the committed tables."""
    cases = []
    for mode, steps, band in points:
        index = generator.MODES.index(mode)
        code = generator.interpolate(tables, index, steps, band)
        rf = (generator.COLUMN_GHZ[0] + generator.BAND_GHZ * band) * 1e9
        cases.append((mode == "hi", generator.code_to_vctl(tables, code), rf, steps / generator.STEPS_PER_DB))
    return cases


def table_grid(tables):
    """Requests 3 dB apart in each table, at band codes on and between the columns."""
    points = []
    for index, mode in enumerate(generator.MODES):
        for gain in range(tables.row0[index], tables.top(index) + 1, 3):
            points += [(mode, gain * generator.STEPS_PER_DB, band) for band in TABLE_BANDS]
    return points


def transistor_points(tables):
    """A few requests near the ends and the middle of each table, given against the table's ends."""
    points = []
    for mode, offset, band in TRANSISTOR_CHECKS:
        index = generator.MODES.index(mode)
        gain = tables.top(index) + offset if offset <= 0 else tables.row0[index] + offset
        points.append((mode, gain * generator.STEPS_PER_DB, band))
    return points


def write_parameters(path, corner, parameters):
    lines = [f"* Wanvgm model parameters at {corner}, generated by model/bench.py from its block runs"]
    lines += [f"+ {key}={value:.6g}" for key, value in parameters.items()]
    path.write_text(lines[0] + "\n.model wvm wanvgm_va\n" + "\n".join(lines[1:]) + "\n")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set; run through signoff")
        return 1
    if not OSDI.is_file():
        print(f"error: {OSDI} is missing; run make model")
        return 1

    extremes = (stimulus_value("vctl_min"), stimulus_value("vctl_max"))
    band_hz = [point * 1e9 for point in FLAT_POINTS_GHZ]
    workspace = Workspace(folder, header, netlist)
    try:
        print(f"block runs at {corner}", file=sys.stderr)
        data = block_runs(workspace, extremes, band_hz, vdd)
        transistor_iip3 = intercepts(data, extremes)
        parameters, quality = parameters_of(data, transistor_iip3, extremes, band_hz)
        signs = trim_intercepts(workspace, parameters, transistor_iip3, extremes, vdd)
        write_parameters(folder / f"wanvgm_{corner}.model", corner, parameters)
        dut = model_dut(parameters)

        # gain at 1 GHz against V_CTL in both modes
        compared = range_points(extremes, COMPARE_SIXTIETHS, 60)
        cases = [(high, vctl, F_COMPARE) for high in (True, False) for vctl in compared]
        print(f"{len(cases)} transistor runs at 1 GHz, at V_CTL {format_list(compared)} V in each mode; "
              f"the RF response and the conversion are fitted at {format_list(extremes)} V, so those two are fit points", file=sys.stderr)
        transistors = gain_runs(workspace, "mixer", cases, TRANSISTOR_DUT, vdd)
        model = gain_runs(workspace, "model", cases, dut, vdd, osdi=True, view="model")

        # intercepts of the model at the fit point and at the check points, at the transistors' levels
        fitted, checks = [(True, extremes[1], level) for level in TWO_TONE_MAX], check_cases(extremes)
        model_levels = two_tone_runs(workspace, "two_tone_model", fitted + [case for cases in checks.values() for case in cases],
                                     dut, vdd, osdi=True, view="model")
        model_iip3 = iip3_dbm(model_levels[:len(fitted)])
        reference, slope = transistor_iip3[extremes[1]]
        bound = slope > IM3_SLOPE[1]
        print(f"IIP3 at maximum gain, a fit point of the input law: model {model_iip3[0]:.2f} dBm against the transistors' "
              f"{'lower bound' if bound else 'intercept'} {reference:.2f} dBm (IM3 {slope:.2f} dB per dB)", file=sys.stderr)
        check_figures = {}
        for name, levels in split_checks(checks, model_levels[len(fitted):]).items():
            try:
                transistors_here, slope_here = iip3_dbm(data["two_tone_check"][name])
            except MeasureError as error:
                raise fit.FitError(f"two-tone check run {name}: {error}") from None
            model_here = iip3_dbm(levels)[0]
            high, vctl, _ = checks[name][0]
            print(f"IIP3 check {name}, {'high' if high else 'low'} mode at V_CTL {vctl:g} V: model {model_here:.2f} dBm "
                  f"against the transistors' {transistors_here:.2f} dBm (IM3 {slope_here:.2f} dB per dB)", file=sys.stderr)
            check_figures |= {f"iip3_{name}_err_db": abs(model_here - transistors_here),
                              f"iip3_{name}_model_dbm": model_here, f"iip3_{name}_transistors_dbm": transistors_here,
                              f"im3_slope_{name}": slope_here, f"iip3_{name}_bound": int(slope_here > IM3_SLOPE[1])}

        # gain over the band at both V_CTL extremes, high mode
        band_cases = [(True, vctl, rf) for vctl in extremes for rf in band_hz]
        print(f"{len(band_cases)} gains over the band", file=sys.stderr)
        band_transistors = reuse_runs(workspace, "band_mixer", band_cases, dict(zip(cases, transistors)), vdd)
        band_model = gain_runs(workspace, "band_model", band_cases, dut, vdd, osdi=True, view="model")
        # committed controller tables against this corner's model
        committed = generator.read_header(ROOT / "logic" / "gainctl_table.svh")
        requests = table_cases(committed, table_grid(committed))
        print(f"{len(requests)} model runs of the committed tables", file=sys.stderr)
        table_model = gain_runs(workspace, "table_model", [case[:3] for case in requests], dut, vdd, osdi=True, view="model")
        table_error = max(abs(gain - case[3]) for gain, case in zip(table_model, requests))

        # at tt, the tables made afresh from this corner's block runs, and a few codes on the transistors
        typical = {}
        if corner == "tt":
            rows = as_recorded(surface(workspace, parameters, vdd))
            try:
                typical["table_code_diff"] = generator.code_difference(
                    ROOT / "logic" / "gainctl_table.svh", rows, report=lambda line: print(line, file=sys.stderr))
            except generator.TableError as error:
                print(f"table check: {error}", file=sys.stderr)
            checks = table_cases(committed, transistor_points(committed))
            gains = gain_runs(workspace, "table_mixer", [case[:3] for case in checks], TRANSISTOR_DUT, vdd)
            typical["table_transistor_err_db"] = max(abs(gain - case[3]) for gain, case in zip(gains, checks))
            typical["table_stated_db"] = committed.accuracy_mdb / 1000
    except (RunError, fit.FitError, MeasureError, generator.TableError) as error:
        print(f"error: {error}")
        return 1

    with open(folder / "model_gain.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["mode", "vctl_v", "f_rf_ghz", "transistors_db", "model_db"])
        for (high, vctl, rf), left, right in zip(cases + band_cases, transistors + band_transistors, model + band_model):
            writer.writerow(["hi" if high else "lo", vctl, rf / 1e9, f"{left:.4f}", f"{right:.4f}"])

    errors = [abs(left - right) for left, right in zip(transistors, model)]
    inner = [error for (_, vctl, _), error in zip(cases, errors) if min(abs(vctl - value) for value in extremes) > 1e-9]
    band_errors = [abs(left - right) for left, right in zip(band_transistors, band_model)]
    ota = data["ota"]
    figures = {
        "gain_err_db": max(errors),
        "gain_inner_err_db": max(inner),
        "band_err_db": max(band_errors),
        "iip3_err_db": max(check_figures[f"iip3_{name}_err_db"] for name in CHECK_LEVELS),
        **check_figures,
        "iip3_fit_err_db": abs(model_iip3[0] - reference),
        "iip3_model_dbm": model_iip3[0],
        "iip3_transistors_dbm": reference,
        "im3_slope_transistors": slope,
        "iip3_bound": int(bound),
        "aip3_min_v": float(fit.input_intercept(fit.vsd_of(extremes[0], parameters), parameters)),
        "aip3_max_v": float(fit.input_intercept(fit.vsd_of(extremes[1], parameters), parameters)),
        "kcas": parameters["kcas"],
        "aedge_v": parameters["aedge"],
        "gif3_ua_v3": parameters["gif3"] * 1e6,
        "glo3_ua_v3": parameters["glo3"] * 1e6,
        "input_sign_min": signs[0],
        "input_sign_max": signs[1],
        "vos_mv": parameters["vos"] * 1e3,
        "idd_ma": parameters["idd"] * 1e3,
        "table_err_db": table_error,
        **typical,
        "conv_1g_db": 20 * math.log10(parameters["kfold_max"] * math.pi / 2
                                      * fit.commutation(F_COMPARE + fit.F_IF, parameters["tau_lo"], parameters["vsw"], CLO_IN)),
        "fold_max_v": data["fold_v"][extremes[1]],
        "cfold_min_ff": parameters["cfold_min"] * 1e15,
        "cfold_max_ff": parameters["cfold_max"] * 1e15,
        "vsd_max_v": float(ota[-1, 1]),
        "vsd_clamp_v": parameters["vsd_clamp"],
        "gm_max_ms": float(ota[-1, 3]),
        "f0_max_ghz": parameters["f0_max"] / 1e9,
        "q_max": parameters["q_max"],
        "kfold_max": parameters["kfold_max"],
        "kfold_min": parameters["kfold_min"],
        "tau_lo_ps": parameters["tau_lo"] * 1e12,
        "vsw_mv": parameters["vsw"] * 1e3,
        "rif_ohm": parameters["rif"],
        "rlo_ohm": parameters["rlo"],
        **quality,
    }
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
