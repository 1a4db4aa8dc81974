"""Figures of the Wanvgm benches from the waveforms that their decks write.

Run from the project root after a deck, with SIGNOFF_DIR naming its run folder:
    python3 -m meas.post BENCH
Each figure is printed as 'name = value'. A missing or unreadable file, or a figure that can't be
made, ends the script with a non-zero exit and no figure of that bench.
"""

import glob
import math
import os
import sys
from pathlib import Path

import numpy as np

from .intercept import iip3_dbm
from .margin import phase_margin, tian
from .waves import MeasureError, average, db, dbm, edges, read_complex, read_table, tone, worst

BOLTZMANN = 1.380649e-23
IF_PERIODS = 3
IF_POINTS_PER_PERIOD = 1280
RF_START = 5e-9
SETTLE_BAND_V = 0.010
SETTLE_BAND_SHARE = 0.02


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name or not Path(name).is_dir():
        raise MeasureError("SIGNOFF_DIR does not name the run folder")
    return Path(name)


def stimulus(path, *required):
    """The 'name value' lines that a deck echoes beside its waveform, which must hold every required name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable number in {line!r}") from None
    if missing := [name for name in required if name not in found]:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def conversion(wave, stim):
    """Differential IF and RF phasors of one run, each over whole periods of its own frequency."""
    time, stop = wave["time"], wave["time"][-1]
    rf_periods = math.floor((stop - RF_START) * stim["f_rf"] + 1e-6)
    # a grid near 140 GS/s, so the LO's products near 7 GHz do not fold onto the IF
    if_phasor = tone(time, column(wave, "v(ifp)") - column(wave, "v(ifn)"), stim["f_if"], stop, IF_PERIODS, IF_POINTS_PER_PERIOD)
    rf_phasor = tone(time, column(wave, "v(rfp)") - column(wave, "v(rfn)"), stim["f_rf"], stop, rf_periods)
    return if_phasor, rf_phasor


def gain_of(path, stim_path):
    wave, stim = read_table(path), stimulus(stim_path, "f_rf", "f_if")
    if_phasor, rf_phasor = conversion(wave, stim)
    return db(abs(if_phasor) / abs(rf_phasor)), wave, stim


def mix(run):
    gain, wave, stim = gain_of(run / "mix.txt", run / "mix.stim")
    time, stop = wave["time"], wave["time"][-1]
    start = stop - IF_PERIODS / stim["f_if"]
    inside = time >= start
    common = (wave["v(ifp)"][inside] + wave["v(ifn)"][inside]) / 2
    ripple = np.max(np.abs(common - average(time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, stop, IF_PERIODS, stim["f_if"])))
    return {"gain_db": gain, "cm_ripple_mv": 1e3 * ripple, "if_cm_v": float(np.mean(common))}


def gain(run):
    found = {}
    for case in ("hh", "hl", "lh", "ll"):
        found[f"{case}_db"] = gain_of(run / f"gain_{case}.txt", run / "gain.stim")[0]
    found["span_db"] = found["hh_db"] - found["ll_db"]
    found["overlap_db"] = found["lh_db"] - found["hl_db"]
    found["high_range_db"] = found["hh_db"] - found["hl_db"]
    found["low_range_db"] = found["lh_db"] - found["ll_db"]
    found["ctl_driver_db"] = abs(gain_of(run / "gain_hl_driver.txt", run / "gain.stim")[0] - found["hl_db"])
    return found


FLAT_POINTS_GHZ = (0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 1.7, 2.0)


def band_minimum(gains):
    """Lowest gain over the RF band, from gains in dB by RF frequency in GHz that hold every flatness point."""
    if missing := [point for point in FLAT_POINTS_GHZ if not any(abs(point - have) < 1e-9 for have in gains)]:
        raise MeasureError(f"no flatness run at {missing} GHz")
    low, high = FLAT_POINTS_GHZ[0] - 1e-9, FLAT_POINTS_GHZ[-1] + 1e-9
    return worst({f"{point:g} GHz": value for point, value in gains.items() if low <= point <= high})[1]


def flat(run):
    gains, paths = {}, {}
    for path in sorted(glob.glob(str(run / "flat_*.txt"))):
        gigahertz = float(Path(path).stem.split("_", 1)[1]) / 1e9
        gains[gigahertz] = gain_of(path, Path(path).with_suffix(".stim"))[0]
        paths[gigahertz] = Path(path)
    lowest = band_minimum(gains)
    reference = next(value for point, value in gains.items() if abs(point - 0.5) < 1e-9)
    deviations = {f"{point:g} GHz": value - reference for point, value in gains.items()}
    name, worst_deviation = worst({key: abs(value) for key, value in deviations.items()}, key=max)
    figures = {"dev_db": worst_deviation, "g_500mhz_db": reference, "band_min_db": lowest}
    figures |= {f"g_{round(point * 1000)}mhz_db": value for point, value in gains.items()}

    # time the quad gate edges at the highest LO, over the second half of the run
    wave = read_table(paths[max(paths)])
    times = []
    for gate in QUAD_GATES:
        rise, fall, swing = edges(wave["time"], column(wave, gate), wave["time"][-1] / 2)
        times += [rise, fall]
    figures |= {"lo_edge_ps": 1e12 * max(times), "lo_gate_pp_v": swing}

    # read the gate swing and the LO tail at the design point, RF 1 GHz
    design = next((path for point, path in paths.items() if abs(point - SWING_POINT_GHZ) < 1e-9), None)
    if design is None:
        raise MeasureError(f"no flat run at {SWING_POINT_GHZ} GHz for the gate swing")
    figures |= lo_swing(read_table(design), stimulus(design.with_suffix(".stim")))
    return figures


QUAD_GATES = ("v(xdut.lp)", "v(xdut.ln)")
SWING_POINT_GHZ = 1.0


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"the waveform has no column {name}")
    return wave[name]


def lo_swing(wave, stim):
    """Quad gate swing against its tt value, and the LO tail's lowest V_DS - V_DSsat over the last LO period.

    The swing is the mean of both gates' two-level swings over the second half of the run.
    """
    if "lo_swing_tt" not in stim or not stim["lo_swing_tt"] > 0:
        raise MeasureError("the stimulus gives no positive lo_swing_tt")
    if "f_lo" not in stim:
        raise MeasureError("the stimulus gives no f_lo")
    time = wave["time"]
    swing = float(np.mean([edges(time, column(wave, gate), time[-1] / 2)[2] for gate in QUAD_GATES]))
    start = time[-1] - 1 / stim["f_lo"]
    if start < time[0]:
        raise MeasureError("the run is shorter than one LO period")
    inside = time >= start
    headroom = column(wave, "v(xdut.xlobuf.tail)")[inside] - column(wave, "tail_vdsat")[inside]
    return {"lo_swing_v": swing, "lo_swing_ratio": swing / stim["lo_swing_tt"], "tail_headroom_v": float(np.min(headroom))}


# Time from the start of a two-tone run before its window. The gain settles for about 100 ns after
# the LO starts, and a window that takes in that settling reads IM3 about 64 dB below the tones. A
# window from 120 ns reads the intercepts within 0.01 dB of one from 220 ns.
TWO_TONE_SETTLE = 120e-9


def two_tone(path, stim):
    """(input dBm per tone, output tone dBm, output IM3 dBm), the worst side of each."""
    wave = read_table(path)
    f_lo, first, second = stim["f_lo"], stim["f_rf"], stim["f_rf"] + 10e6
    products = {"tone1": (first, f_lo - first), "tone2": (second, f_lo - second),
                "im3_low": (2 * first - second, f_lo - (2 * first - second)), "im3_high": (2 * second - first, f_lo - (2 * second - first))}
    time, stop = wave["time"], wave["time"][-1]
    window = 200e-9
    if stop - time[0] < TWO_TONE_SETTLE + window - 1e-12:
        raise MeasureError(f"{path}: the run is shorter than {1e9 * TWO_TONE_SETTLE:.0f} ns of settling and the 200 ns window")
    if_diff, rf_diff = wave["v(ifp)"] - wave["v(ifn)"], wave["v(rfp)"] - wave["v(rfn)"]
    levels = {}
    for name, (rf, intermediate) in products.items():
        levels[name] = (abs(spectral(time, if_diff, intermediate, stop, window)), abs(spectral(time, rf_diff, rf, stop, window)))
    pin = dbm(min(levels["tone1"][1], levels["tone2"][1]))
    out_tone = dbm(min(levels["tone1"][0], levels["tone2"][0]))
    out_im3 = dbm(max(levels["im3_low"][0], levels["im3_high"][0]))
    return pin, out_tone, out_im3


def spectral(time, value, frequency, stop, span):
    """Complex peak amplitude over a span that holds whole periods of every product of the two-tone run.

    The Hann window of tone() keeps the run's slow settling out of the IM3 bins. A plain rectangle let
    it through at about 56 dB below the tones, which bent the IM3 slope of the lowest levels towards 1.
    """
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:.6g} Hz has no whole number of periods in {span:.3g} s")
    # a grid near 140 GS/s, so the LO harmonics do not fold onto the products
    return tone(time, value, frequency, stop, round(cycles), math.ceil(64 * 2.2e9 / frequency))


def iip3(run):
    stim = stimulus(run / "iip3.stim")
    figures = {}
    for case, name in (("max", "iip3_dbm"), ("min", "iip3_min_dbm")):
        levels = [two_tone(path, stim) for path in sorted(glob.glob(str(run / f"iip3_{case}_*.txt")))]
        try:
            figures[name], figures[f"im3_slope_{case}"] = iip3_dbm(levels)
        except MeasureError as error:
            # the lowest-gain intercept is a stretch figure, so its miss leaves the others standing
            if case == "max":
                raise
            print(f"no figure {name}: {error}")
    swing = read_table(run / "iip3_swing.txt")
    time, stop = swing["time"], swing["time"][-1]
    if_p = tone(time, swing["v(ifp)"], stim["f_if"], stop, IF_PERIODS)
    if_n = tone(time, swing["v(ifn)"], stim["f_if"], stop, IF_PERIODS)
    start = stop - IF_PERIODS / stim["f_if"]
    inside = time >= start
    figures["swing_side_v"] = max(abs(if_p), abs(if_n))
    figures["swing_low_v"] = float(np.min(np.minimum(swing["v(ifp)"][inside], swing["v(ifn)"][inside])))
    figures["swing_high_v"] = float(np.max(np.maximum(swing["v(ifp)"][inside], swing["v(ifn)"][inside])))
    return figures


OFFSET_READINGS = ("max", "min", "back", "low")
OFFSET_PERIODS = 8


def last_window(time, value, stop, f_lo):
    """Mean of value over the OFFSET_PERIODS LO periods ending at stop, and its change from the window
    before."""
    reading = average(time, value, stop, OFFSET_PERIODS, f_lo)
    return reading, reading - average(time, value, stop - OFFSET_PERIODS / f_lo, OFFSET_PERIODS, f_lo)


def offset(run):
    wave, stim = read_table(run / "offset.txt"), stimulus(run / "offset.stim")
    time, f_lo = wave["time"], stim["f_lo"]
    difference = 1e3 * (wave["v(ifp)"] - wave["v(ifn)"])
    common = (wave["v(ifp)"] + wave["v(ifn)"]) / 2

    # check that each segment holds two windows
    span = OFFSET_PERIODS / f_lo
    start, ends = time[0], {}
    for name in OFFSET_READINGS:
        if f"end_{name}" not in stim:
            raise MeasureError(f"offset.stim gives no end_{name}")
        ends[name] = stim[f"end_{name}"]
        if ends[name] - start < 2 * span - 1e-15:
            raise MeasureError(f"the {name} segment from {start:.6g} to {ends[name]:.6g} s holds fewer than two windows")
        start = ends[name]

    # read each segment's last window and its change from the window before
    readings, drifts = {}, {}
    for name, stop in ends.items():
        readings[name], drifts[name] = last_window(time, difference, stop, f_lo)
    cm_max, cm_min = (average(time, common, ends[name], OFFSET_PERIODS, f_lo) for name in ("max", "min"))
    largest = worst({name: abs(value) for name, value in drifts.items()}, key=max)[0]

    figures = {"vos_max_mv": readings["max"], "vos_min_mv": readings["min"], "dvos_mv": readings["min"] - readings["max"],
               "vos_back_mv": readings["back"], "dvos_back_mv": readings["back"] - readings["max"],
               "vos_low_mv": readings["low"], "dvos_mode_mv": readings["low"] - readings["max"],
               "dcm_mv": 1e3 * (cm_min - cm_max)}
    figures |= {f"drift_{name}_mv": value for name, value in drifts.items()}
    figures["drift_mv"] = drifts[largest]
    return figures


def offset_top(run):
    """The offset at the top of the band: the last window of 8 LO periods of the hold, and its change
    from the window before."""
    wave, stim = read_table(run / "offset_top.txt"), stimulus(run / "offset_top.stim", "f_lo", "end_top")
    time, f_lo, stop = wave["time"], stim["f_lo"], stim["end_top"]
    difference = 1e3 * (column(wave, "v(ifp)") - column(wave, "v(ifn)"))
    span = OFFSET_PERIODS / f_lo
    if stop - time[0] < 2 * span - 1e-15:
        raise MeasureError(f"the hold from {time[0]:.6g} to {stop:.6g} s holds fewer than two windows")
    reading, drift = last_window(time, difference, stop, f_lo)
    return {"vos_mv": reading, "drift_mv": drift}


def power(run):
    wave, stim = read_table(run / "power.txt"), stimulus(run / "power.stim", "f_lo", "vdd")
    current = -average(wave["time"], column(wave, "i(vvdd)"), wave["time"][-1], 16, stim["f_lo"])
    return {"p_mw": 1e3 * stim["vdd"] * current, "idd_ma": 1e3 * current}


def period_means(time, value, period, start):
    edges = np.arange(start, time[-1] - period + 1e-15, period)
    return edges + period, np.array([average(time, value, edge + period, 1, 1 / period) for edge in edges])


def startup(run):
    wave, stim = read_table(run / "startup.txt"), stimulus(run / "startup.stim")
    time, supply = wave["time"], wave["v(vdd)"]
    reached = np.nonzero(supply >= 0.9 * stim["vdd"])[0]
    if not reached.size:
        raise MeasureError("the supply never reaches 90%")
    start = time[reached[0]]
    period = 1 / stim["f_lo"]
    ends, common = period_means(time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, period, start)
    _, current = period_means(time, -wave["i(vvdd)"], period, start)
    tail = ends >= ends[-1] - 200e-9
    if tail.sum() < 10:
        raise MeasureError("the run is too short to find the settled values")
    outside = (np.abs(common - common[tail].mean()) > SETTLE_BAND_V) | (np.abs(current / current[tail].mean() - 1) > SETTLE_BAND_SHARE)
    if outside[tail].any():
        raise MeasureError("the common mode or the supply current still moves in the last 200 ns")
    last = ends[np.nonzero(outside)[0][-1]] if outside.any() else start
    return {"settle_ns": 1e9 * (last - start), "if_cm_v": float(common[tail].mean()), "idd_ma": 1e3 * float(current[tail].mean())}


def startup_open(run):
    """Start-up with ctl open: time until V_SD of the input device stays below its lowest setting.

    The pull-up charges the ctl pin after the supply ramp, so the open pin reaches the lowest gain
    some time after the rest of the mixer has settled.
    """
    wave, stim = read_table(run / "startup.txt"), stimulus(run / "startup.stim")
    time, period = wave["time"], 1 / stim["f_lo"]
    reached = np.nonzero(wave["v(vdd)"] >= 0.9 * stim["vdd"])[0]
    if not reached.size:
        raise MeasureError("the supply never reaches 90%")
    start = time[reached[0]]
    ends, vsd = period_means(time, wave["vsd"], period, start)
    _, common = period_means(time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, period, start)
    above = (vsd > stim["vctl_min"]) | (np.abs(common - common[-1]) > SETTLE_BAND_V)
    if above[-1]:
        raise MeasureError("V_SD of the input device is not below its lowest setting at the end of the run")
    last = ends[np.nonzero(above)[0][-1]] if above.any() else start
    return {"lowest_gain_ns": 1e9 * (last - start), "vsd_open_v": float(vsd[-1]),
            "vctl_open_v": float(average(time, wave["vctl"], time[-1], 16, stim["f_lo"]))}


def loop_readings(run, prefix, node, probe):
    """(phase margin, unity-gain frequency, low-frequency loop gain in dB) of each Tian probe case PREFIX_CASE_v/i.txt."""
    found = {}
    for path in sorted(glob.glob(str(run / f"{prefix}_*_v.txt"))):
        case = Path(path).name[len(prefix) + 1:-len("_v.txt")]
        voltage, current = read_complex(path), read_complex(path.replace("_v.txt", "_i.txt"))
        for name in (node, probe):
            if name not in voltage or name not in current:
                raise MeasureError(f"{Path(path).name}: no column {name}")
        loop = tian((voltage[node], voltage[probe]), (current[node], current[probe]))
        margin, crossing = phase_margin(voltage["frequency"].real, loop)
        found[case] = (margin, crossing, db(abs(loop[0])))
    return found


def loop_cases(run, prefix, node, probe):
    """Phase margin and low-frequency loop gain in dB of each Tian probe case PREFIX_CASE_v/i.txt."""
    found = loop_readings(run, prefix, node, probe)
    return {case: value[0] for case, value in found.items()}, {case: value[2] for case, value in found.items()}


def lotail(run):
    found = loop_readings(run, "lotail", "v(drive)", "i(vprobe)")
    if list(found) != ["ref"]:
        raise MeasureError(f"found the loop cases {list(found)}, not the one case ref")
    margin, crossing, gain = found["ref"]
    return {"pm_deg": margin, "loop_gain_db": gain, "ugf_mhz": crossing / 1e6}


STEP_BAND_SHARE = 0.02
STEP_TAIL = 50e-9


def settled_after(ends, values, start, stop, band):
    """Time from start until values, read at period ends, stay within band of their mean over the last STEP_TAIL before stop."""
    inside = (ends > start) & (ends <= stop)
    tail = inside & (ends > stop - STEP_TAIL)
    if tail.sum() < 5:
        raise MeasureError(f"the segment from {start:.6g} to {stop:.6g} s is too short to find its settled value")
    final = values[tail].mean()
    if np.any(np.abs(values[tail] - final) > band):
        raise MeasureError(f"the segment from {start:.6g} to {stop:.6g} s still moves in its last {1e9 * STEP_TAIL:g} ns")
    outside = inside & (np.abs(values - final) > band)
    last = ends[np.nonzero(outside)[0][-1]] if outside.any() else start
    return last - start, final


def vstep(run):
    """Quad current, settling and IF common mode after a full V_CTL step down and back up, LO running."""
    wave, stim = read_table(run / "vstep.txt"), stimulus(run / "vstep.stim")
    time, period = wave["time"], 1 / stim["f_lo"]
    down, up, stop = stim["t_down"], stim["t_up"], wave["time"][-1]
    ends, quad = period_means(time, wave["i(vload)"], period, time[0])
    _, vsd = period_means(time, wave["vsd"], period, time[0])
    _, common = period_means(time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, period, time[0])
    _, vcg = period_means(time, wave["v(vcg)"], period, time[0])
    before = (ends > down - 10 * period) & (ends <= down)
    if before.sum() < 5:
        raise MeasureError("too few LO periods before the first step")
    quad_dc, vsd_top = quad[before].mean(), vsd[before].mean()

    _, vsd_bottom = settled_after(ends, vsd, down, up, float("inf"))
    band = STEP_BAND_SHARE * abs(vsd_top - vsd_bottom)
    figures, times = {}, []
    for name, start, end in (("down", down, up), ("up", up, stop)):
        settle_vsd, _ = settled_after(ends, vsd, start, end, band)
        settle_quad, quad_final = settled_after(ends, quad, start, end, STEP_BAND_SHARE * quad_dc)
        settle_cm, cm_final = settled_after(ends, common, start, end, SETTLE_BAND_V)
        segment = (ends > start) & (ends <= end)
        figures[f"settle_{name}_ns"] = 1e9 * max(settle_vsd, settle_quad, settle_cm)
        figures[f"quad_min_{name}_ratio"] = float(quad[segment].min() / quad_dc)
        figures[f"cm_peak_{name}_mv"] = 1e3 * float(np.max(np.abs(common[segment] - cm_final)))
        times.append(figures[f"settle_{name}_ns"])
    figures["settle_ns"] = max(times)
    figures["vcg_slew_v_per_ns"] = 1e-9 * float(np.max(np.abs(np.diff(vcg) / np.diff(ends))))
    figures["quad_min_ratio"] = min(figures["quad_min_down_ratio"], figures["quad_min_up_ratio"])
    figures["cm_peak_mv"] = max(figures["cm_peak_down_mv"], figures["cm_peak_up_mv"])
    figures["quad_dc_ma"] = 1e3 * quad_dc
    return figures



STEPS = ("supply_up", "supply_down", "ground_up", "ground_down")


def steps(run):
    """Quad current and IF common mode after 40 mV steps of the supply and of the chip ground, LO running.

    The quad current is held against its mean over the last ten LO periods before the first step, and
    the common mode against the settled value of each segment, since a step of either rail moves it.
    """
    wave = read_table(run / "steps.txt")
    stim = stimulus(run / "steps.stim", "f_lo", *(f"t_{step}" for step in STEPS))
    time, period = wave["time"], 1 / stim["f_lo"]
    starts = [stim[f"t_{step}"] for step in STEPS]
    stops = starts[1:] + [time[-1]]
    if any(stop <= start for start, stop in zip(starts, stops)):
        raise MeasureError("the steps are not in order inside the run")
    ends, quad = period_means(time, column(wave, "i(vload)"), period, time[0])
    _, common = period_means(time, (column(wave, "v(ifp)") + column(wave, "v(ifn)")) / 2, period, time[0])

    # take the DC quad current before the first step
    before = (ends > starts[0] - 10 * period) & (ends <= starts[0])
    if before.sum() < 5:
        raise MeasureError("too few LO periods before the first step")
    quad_dc = quad[before].mean()
    if not quad_dc > 0:
        raise MeasureError("no quad current before the first step")

    # read each segment against its own settled values
    figures = {}
    for step, start, stop in zip(STEPS, starts, stops):
        settle_quad, _ = settled_after(ends, quad, start, stop, STEP_BAND_SHARE * quad_dc)
        settle_cm, cm_final = settled_after(ends, common, start, stop, SETTLE_BAND_V)
        segment = (ends > start) & (ends <= stop)
        figures[f"quad_min_{step}_ratio"] = float(quad[segment].min() / quad_dc)
        figures[f"quad_max_{step}_ratio"] = float(quad[segment].max() / quad_dc)
        figures[f"cm_peak_{step}_mv"] = 1e3 * float(np.max(np.abs(common[segment] - cm_final)))
        figures[f"settle_{step}_ns"] = 1e9 * max(settle_quad, settle_cm)

    # pick the worst of the four steps
    lowest = min(figures[f"quad_min_{step}_ratio"] for step in STEPS)
    highest = max(figures[f"quad_max_{step}_ratio"] for step in STEPS)
    figures["quad_min_ratio"], figures["quad_max_ratio"] = lowest, highest
    figures["quad_worst_ratio"] = lowest if 1 - lowest > highest - 1 else highest
    figures["cm_peak_mv"] = max(figures[f"cm_peak_{step}_mv"] for step in STEPS)
    figures["settle_ns"] = max(figures[f"settle_{step}_ns"] for step in STEPS)
    figures["quad_dc_ma"] = 1e3 * quad_dc
    return figures


def cmfb(run):
    """Common-mode loop margins: the quad balanced by the LO buffer, and held each way by the bench.

    The row's margin comes from the balanced cases, where the LO buffer's own output network loads the
    quad gates. The held cases hold the gates through an assumed source resistance and are printed.
    """
    margins, gains = loop_cases(run, "cmfb", "v(vlg_drive)", "i(vprobe)")
    balanced = {case: value for case, value in margins.items() if case.endswith("_lobuf")}
    held = {case: value for case, value in margins.items() if not case.endswith("_lobuf")}
    if len(balanced) != 4 or len(held) != 8:
        raise MeasureError(f"found {len(balanced)} balanced and {len(held)} held loop cases, not 4 and 8 "
                           "(two modes and two V_CTL extremes, balanced by the LO buffer and held each way)")
    figures = {"pm_deg": worst(balanced)[1], "loop_gain_db": worst(gains)[1]}
    figures["pm_balanced_deg"] = figures["pm_deg"]
    figures["pm_held_deg"] = worst(held)[1]
    figures["pm_low_mode_deg"] = worst({case: value for case, value in balanced.items() if case.startswith("0_")})[1]
    return figures


def follower(run):
    figures = {}
    for line, name in (("br", "rep"), ("bq", "fix")):
        margins, gains = loop_cases(run, f"follower_{line}", f"v(v{line}_drive)", f"i(v{line}probe)")
        if len(margins) != 2:
            raise MeasureError(f"found {len(margins)} cases of the {name} follower, not 2 (both V_CTL extremes)")
        figures[f"pm_{name}_deg"] = worst(margins)[1]
        figures[f"loop_gain_{name}_db"] = worst(gains)[1]
    return figures


def vamp(run):
    margins, gains = loop_cases(run, "vamp", "v(vcg_drive)", "i(vcgprobe)")
    if len(margins) != 2:
        raise MeasureError(f"found {len(margins)} cases of the V_CTL amplifier loop, not 2 (both V_CTL extremes)")
    figures = {"pm_deg": worst(margins)[1], "loop_gain_db": worst(gains)[1]}
    low, high = sorted(margins, key=float)
    figures |= {"pm_min_vctl_deg": margins[low], "pm_max_vctl_deg": margins[high]}
    return figures


def recovery(after, least):
    """Dip, overshoot and phase margin of a loop that pulls a value back after a step.

    The loop pulls the value back after the first dip. A recovery that rings past its final value
    does so by exp(-pi zeta / sqrt(1 - zeta^2)) of the dip, as a second-order step overshoots, which gives
    the damping and then the phase margin. A recovery with no swing past the final value reads as zeta = 1.
    """
    if after.size < 10:
        raise MeasureError("the run ends too soon after the step")
    error = after - after[-3:].mean()
    first = int(np.argmax(np.abs(error)))
    dip = error[first]
    if abs(dip) < least:
        raise MeasureError(f"the dip of {1e3 * abs(dip):.3g} mV is too small to read")
    overshoot = max(0.0, float(np.max(-np.sign(dip) * error[first:]))) / abs(dip)
    damping = 1.0 if overshoot <= 0 else min(1.0, -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2))
    margin = math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))
    return abs(dip), overshoot, margin


def cmstep(run):
    """Damping of the common-mode loop from its recovery after a current step, LO running."""
    wave, stim = read_table(run / "cmstep.txt"), stimulus(run / "cmstep.stim")
    time, period, step = wave["time"], 1 / stim["f_lo"], stim["step"]
    ends, common = period_means(time, (wave["v(ifp)"] + wave["v(ifn)"]) / 2, period, step - 10 * period)
    dip, overshoot, margin = recovery(common[ends > step], 1e-3)
    return {"dip_mv": 1e3 * dip, "overshoot_pct": 100 * overshoot, "pm_step_deg": margin}


def followstep(run):
    """Damping of each follower loop from its recovery after a current step into its gate line."""
    wave, stim = read_table(run / "followstep.txt"), stimulus(run / "followstep.stim")
    figures = {}
    for line, name in (("br", "rep"), ("bq", "fix")):
        start, stop = stim[f"step_{line}"], stim[f"stop_{line}"]
        grid = np.linspace(start, stop, 2001)
        dip, overshoot, margin = recovery(np.interp(grid, wave["time"], wave[f"v(v{line}_load)"])[1:], 0.5e-3)
        figures |= {f"dip_{name}_mv": 1e3 * dip, f"overshoot_{name}_pct": 100 * overshoot, f"pm_step_{name}_deg": margin}
    return figures


def noise(run):
    """DSB noise figure from the held output noise over the conversion gain with the LO running.

    The IF output noise comes from .noise with the quad held in either state, and it is taken to be
    what the switching quad passes, since white noise keeps its power through a commutating switch.
    The wanted signal reaches the IF from both sidebands at the conversion gain that the bench measures
    from the RF EMF with the LO running, so the commutation loss is in the figure. It stays an estimate.
    """
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")
    path = run / "noise.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # conversion gain from the differential RF EMF to the IF
    wave, stim = read_table(run / "noise_conv.txt"), stimulus(run / "noise.stim")
    if "r_source" not in stim:
        raise MeasureError("noise.stim gives no r_source")
    time, stop = wave["time"], wave["time"][-1]
    rf_periods = math.floor((stop - RF_START) * stim["f_rf"] + 1e-6)
    if_phasor = tone(time, wave["v(ifp)"] - wave["v(ifn)"], stim["f_if"], stop, IF_PERIODS, IF_POINTS_PER_PERIOD)
    emf_phasor = tone(time, wave["v(rf_emf_p)"] - wave["v(rf_emf_n)"], stim["f_rf"], stop, rf_periods)
    if not abs(emf_phasor) > 0:
        raise MeasureError("the conversion run has no RF drive")
    conversion = abs(if_phasor) / abs(emf_phasor)
    figures = {"conv_db": db(conversion)}

    # each held state, with the source's own noise moved from the corner's temperature to 290 K
    source = 4 * BOLTZMANN * 2 * stim["r_source"]
    held_gains = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 6 or words[0] != "held" or words[2] != "inoise" or words[4] != "onoise":
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            swing, input_density, output_density = float(words[1]), float(words[3]), float(words[5])
        except ValueError:
            raise MeasureError(f"{path}: unreadable number in {line!r}") from None
        if not (input_density > 0 and output_density > 0):
            raise MeasureError(f"{path}: no noise in {line!r}")
        held_gain = output_density / input_density
        held_gains.append(held_gain)
        output = output_density ** 2 + held_gain ** 2 * source * (290 - (temperature + 273.15))
        factor = output / (2 * conversion ** 2 * source * 290)
        figures[f"nf_held_{'up' if swing > 0 else 'down'}_db"] = 10 * math.log10(factor)
    if len(held_gains) != 2 or "nf_held_up_db" not in figures or "nf_held_down_db" not in figures:
        raise MeasureError(f"{path}: expected one line for each held state")
    figures["held_gain_db"] = db(min(held_gains))
    figures["nf_dsb_db"] = worst({name: figures[name] for name in ("nf_held_up_db", "nf_held_down_db")}, key=max)[1]
    return figures


def rfpath(run):
    data = read_complex(run / "rfpath.txt")
    frequency, response = data["frequency"].real, np.abs(data["fold"] / data["pins"])
    reference = np.interp(0.5e9, frequency, response)
    relative = 20 * np.log10(response / reference)
    band = (frequency >= 0.2e9 - 1) & (frequency <= 2e9 + 1)
    return {"rf_dev_db": float(np.max(np.abs(relative[band]))), "rf_peak_db": float(np.max(relative)),
            "rf_gm_ms": 1e3 * float(reference)}


# The IF current into the holding sources carries every LO harmonic unfiltered, so its Fourier grid
# must be far finer than the 64 points per IF period that the filtered IF voltages need.
QUAD_POINTS = 1024


def quad_conv(run):
    """Differential IF current at f_if over the differential RF current at f_rf, as a share of 2/pi."""
    wave, stim = read_table(run / "quad_conv.txt"), stimulus(run / "quad_conv.stim")
    time, stop = wave["time"], wave["time"][-1]
    rf_periods = math.floor((stop - RF_START) * stim["f_rf"] + 1e-6)
    if_phasor = tone(time, wave["i(vifp)"] - wave["i(vifn)"], stim["f_if"], stop, IF_PERIODS, QUAD_POINTS)
    rf_phasor = tone(time, wave["i(vrfp)"] - wave["i(vrfn)"], stim["f_rf"], stop, rf_periods)
    if not abs(rf_phasor) > 0:
        raise MeasureError("no RF current reaches the folding nodes")
    return {"eta": float(abs(if_phasor) / (2 / math.pi * abs(rf_phasor)))}


def lofold(run):
    """IF current per unit of folding current with the LO running, against the 2/pi of ideal switching."""
    wave, stim = read_table(run / "lofold.txt"), stimulus(run / "lofold.stim", "f_if", "a_inj")
    current = (column(wave, "i(vifp)") - column(wave, "i(vifn)")) / 2
    # a fine grid keeps the LO harmonics of the held IF currents from folding onto the IF
    phasor = tone(wave["time"], current, stim["f_if"], wave["time"][-1], IF_PERIODS, IF_POINTS_PER_PERIOD)
    return {"conv_db": db(abs(phasor) / stim["a_inj"] * math.pi / 2)}


MODE_BAND_DB = 0.5
MODE_STEP_DB = 3.0
AMPLITUDE_PERIODS = 2
STARTUP_TAIL = 200e-9
STARTUP_TAIL_SPREAD_DB = 0.1
STARTUP_DRIFT_DB_PER_US = 0.1


def amplitude_track(time, value, frequency, start, stop, periods=AMPLITUDE_PERIODS):
    """IF amplitude read one period at a time: (window ends, peak amplitudes).

    Each reading is a Hann window of periods whole periods that ends on a period boundary after start,
    so a reading carries the state of the whole window and is stamped with its end.
    """
    first = start + periods / frequency
    ends = np.arange(first, stop + 1e-15, 1 / frequency)
    if ends.size < 2:
        raise MeasureError(f"fewer than two readings of {periods} periods at {frequency:.6g} Hz fit between "
                           f"{start:.6g} and {stop:.6g} s")
    amplitude = np.array([abs(tone(time, value, frequency, end, periods, IF_POINTS_PER_PERIOD)) for end in ends])
    return ends, amplitude


def decibels(amplitude):
    if not np.all(amplitude > 0):
        raise MeasureError("an IF amplitude of zero has no decibel value")
    return 20 * np.log10(amplitude)


def startup_low(run):
    """Power-up in low mode: time from the supply reaching 90% until the IF amplitude stays within 0.5 dB."""
    wave, stim = read_table(run / "startup_low.txt"), stimulus(run / "startup_low.stim", "vdd", "f_if")
    time = wave["time"]
    reached = np.nonzero(column(wave, "v(vdd)") >= 0.9 * stim["vdd"])[0]
    if not reached.size:
        raise MeasureError("the supply never reaches 90%")
    start = time[reached[0]]
    ends, amplitude = amplitude_track(time, column(wave, "v(ifp)") - column(wave, "v(ifn)"), stim["f_if"], start, time[-1])
    level = decibels(amplitude)

    # take the final level from the last 200 ns, which must already hold still
    tail = ends > ends[-1] - STARTUP_TAIL
    if tail.sum() < 5:
        raise MeasureError("the run is too short to find the settled IF amplitude")
    final = level[tail].mean()

    # A slow drift stays inside the band around its own tail, so the tail must also hold its slope.
    if np.ptp(level[tail]) > STARTUP_TAIL_SPREAD_DB:
        raise MeasureError(f"the IF amplitude still moves by {np.ptp(level[tail]):.3g} dB in the last 200 ns")
    drift = 1e-6 * abs(np.polyfit(ends[tail], level[tail], 1)[0])
    if drift > STARTUP_DRIFT_DB_PER_US:
        raise MeasureError(f"the IF amplitude still drifts by {drift:.3g} dB/us at the end of the run")

    outside = np.abs(level - final) > MODE_BAND_DB
    last = ends[np.nonzero(outside)[0][-1]] if outside.any() else start
    return {"settle_ns": 1e9 * (last - start), "if_amp_mv": 1e3 * float(10 ** (final / 20))}


def mode_settle(run):
    """Change of mode each way: time until the gain (0.5 dB) and the IF common mode (10 mV) stay settled."""
    wave, stim = read_table(run / "mode_settle.txt"), stimulus(run / "mode_settle.stim", "f_if", "f_lo", "t_low", "t_high")
    time, stop = wave["time"], wave["time"][-1]
    low, high = stim["t_low"], stim["t_high"]
    if not time[0] < low < high < stop:
        raise MeasureError(f"the changes of mode at {low:.6g} and {high:.6g} s do not lie inside the run")
    ends, amplitude = amplitude_track(time, column(wave, "v(ifp)") - column(wave, "v(ifn)"), stim["f_if"], time[0], stop)
    level = decibels(amplitude)
    period = 1 / stim["f_lo"]
    cm_ends, common = period_means(time, (column(wave, "v(ifp)") + column(wave, "v(ifn)")) / 2, period, time[0])

    # read the level before the first change from the last 50 ns of high mode
    _, before = settled_after(ends, level, time[0], low, float("inf"))

    figures, finals = {}, {}
    for name, begin, end in (("low", low, high), ("high", high, stop)):
        settle_gain, finals[name] = settled_after(ends, level, begin, end, MODE_BAND_DB)
        settle_cm, cm_final = settled_after(cm_ends, common, begin, end, SETTLE_BAND_V)
        segment = (cm_ends > begin) & (cm_ends <= end)
        figures[f"settle_{name}_ns"] = 1e9 * max(settle_gain, settle_cm)
        figures[f"cm_peak_{name}_mv"] = 1e3 * float(np.max(np.abs(common[segment] - cm_final)))

    # refuse a run whose mode never changed, since it would settle at once
    for name, step in (("low", before - finals["low"]), ("high", finals["high"] - finals["low"])):
        if step < MODE_STEP_DB:
            raise MeasureError(f"the change to {name} mode moved the gain by {step:.3g} dB, less than {MODE_STEP_DB} dB")
    figures["settle_ns"] = max(figures["settle_low_ns"], figures["settle_high_ns"])
    figures["mode_step_db"] = float(finals["high"] - finals["low"])
    figures["cm_peak_mv"] = max(figures["cm_peak_low_mv"], figures["cm_peak_high_mv"])
    return figures


BENCHES = {name: function for name, function in globals().items()
           if name in ("mix", "gain", "flat", "iip3", "offset", "offset_top", "power", "startup", "cmfb", "cmstep", "noise", "rfpath", "quad_conv", "follower", "followstep", "lofold", "vamp", "vstep", "startup_open", "startup_low", "mode_settle", "steps", "lotail")}


def report(figures):
    """Print figures as 'name = value' lines, or an error and no figure if one is not finite."""
    if bad := [name for name, value in figures.items() if not math.isfinite(value)]:
        print(f"error: {', '.join(bad)} not finite")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        print(f"measuring {argv[1]}", file=sys.stderr)
        figures = BENCHES[argv[1]](folder())
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}")
        return 1
    return report(figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
