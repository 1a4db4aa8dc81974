"""Datasheet curves from a sign-off run."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.margin import phase_margin, tian  # noqa: E402
from meas.post import stimulus  # noqa: E402
from meas.waves import MeasureError, read_complex, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE = (5.5, 3.4)
DPI = 110
FLATTENING = ROOT / "doc" / "records" / "flattening_tt.csv"
OFFSET_CORNERS = ("tt", "ss_hot", "ss_cold")
TWO_TONE_SPAN = 200e-9
TWO_TONE_RATE = 140.8e9


class PlotError(Exception):
    """A run file that a curve needs is missing or unreadable."""


def view(run):
    """The view of a mixed run: signoff leaves an extraction folder for each drawn cell it simulated."""
    if all((run / "cells" / cell).is_dir() for cell in ("ota", "quad")):
        return "extracted OTA and quad"
    return "schematic"


def need(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)
    print(f"wrote {out / name}")


def read_csv(path, columns):
    with open(need(path), newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or any(column not in reader.fieldnames for column in columns):
            raise PlotError(f"{path}: the header must hold {', '.join(columns)}")
        return list(reader)


# gain against V_CTL, transistors and model

def gain_vctl(run, out, corners):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for color, corner in zip(colors, corners):
        rows = read_csv(run / "spec" / "model" / corner / "model_gain.csv",
                        ["mode", "vctl_v", "f_rf_ghz", "transistors_db", "model_db"])
        for mode in ("hi", "lo"):
            points = {}
            for row in rows:
                if row["mode"] == mode and abs(float(row["f_rf_ghz"]) - 1.0) < 1e-9:
                    points.setdefault(float(row["vctl_v"]), (float(row["transistors_db"]), float(row["model_db"])))
            if len(points) < 2:
                raise PlotError(f"{corner}: fewer than two 1 GHz points in {mode} mode")
            vctl = sorted(points)
            axes.plot(vctl, [points[value][0] for value in vctl], color=color, marker="o", markersize=3,
                      linewidth=1, label=corner if mode == "hi" else None)
            axes.plot(vctl, [points[value][1] for value in vctl], color=color, linestyle="--", linewidth=1)
    axes.plot([], [], color="grey", marker="o", markersize=3, label="transistors")
    axes.plot([], [], color="grey", linestyle="--", label="model")
    axes.set_xlabel("V_CTL (V)")
    axes.set_ylabel("conversion gain at 1 GHz (dB)")
    axes.set_title(f"High mode above low mode, RF 1 GHz\nmodel bench, transistors with {view(run)}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(figure, out, "gain_vs_vctl.png")


# gain over the band before and after the flattening

def flattening(out, path=FLATTENING):
    rows = read_csv(path, ["request_db", "mode", "f_rf_ghz", "before_db", "after_db"])
    curves = {}
    for row in rows:
        key = (row["mode"], float(row["request_db"]))
        curves.setdefault(key, []).append((float(row["f_rf_ghz"]), float(row["before_db"]), float(row["after_db"])))
    if not curves:
        raise PlotError(f"{path}: no points")
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, ((mode, request), points) in enumerate(sorted(curves.items(), key=lambda item: -item[0][1])):
        points.sort()
        color = colors[index % len(colors)]
        frequency = [point[0] for point in points]
        axes.plot(frequency, [point[1] for point in points], color=color, linestyle="--", linewidth=0.8)
        axes.plot(frequency, [point[2] for point in points], color=color, linewidth=1.2,
                  label=f"{request:g} dB, {mode}")
    axes.plot([], [], color="grey", linestyle="--", label="V_CTL held")
    axes.plot([], [], color="grey", label="table")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Requests with V_CTL held at its 1 GHz code, and from the table\nmodel at tt, make flattening", fontsize=8)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 6, high)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3, loc="lower center")
    save(figure, out, "flattening.png")


# two-tone spectrum of the IF

def spectrum(time, value, stop, span, rate):
    """Peak amplitude at each bin over a span of whole periods ending at stop, Hann-weighted."""
    count = round(span * rate)
    if time[0] > stop - span + 1e-15:
        raise MeasureError(f"the run from {time[0]:.3g} s is shorter than the {span:.3g} s span")
    grid = stop - span + (np.arange(count) + 0.5) * span / count
    weight = 0.5 - 0.5 * np.cos(2 * math.pi * (np.arange(count) + 0.5) / count)
    amplitude = 2 * np.abs(np.fft.rfft(np.interp(grid, time, value) * weight)) / np.sum(weight)
    return np.fft.rfftfreq(count, span / count), amplitude


def two_tone(run, out, corner="tt"):
    folder = run / "spec" / "iip3" / corner
    levels = sorted(int(path.stem.rsplit("_", 1)[1]) for path in folder.glob("iip3_max_*.txt"))
    if not levels:
        raise PlotError(f"{folder}: no iip3_max_*.txt")
    level = levels[len(levels) // 2]
    stim = stimulus(need(folder / "iip3.stim"))
    wave = read_table(need(folder / f"iip3_max_{level}.txt"))
    frequency, amplitude = spectrum(wave["time"], wave["v(ifp)"] - wave["v(ifn)"], wave["time"][-1],
                                    TWO_TONE_SPAN, TWO_TONE_RATE)
    level_dbv = 20 * np.log10(np.maximum(amplitude, 1e-12))
    shown = frequency <= 220e6

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    floor = math.floor(level_dbv[shown].min() / 10) * 10
    axes.vlines(frequency[shown] / 1e6, floor, level_dbv[shown], linewidth=1.2)
    f_lo, first = stim["f_lo"], stim["f_rf"]
    second = first + 10e6
    marks = [("tone", f_lo - second, "right"), ("tone", f_lo - first, "left"),
             ("IM3", f_lo - (2 * second - first), "right"), ("IM3", f_lo - (2 * first - second), "left")]
    for name, point, side in marks:
        index = int(np.argmin(np.abs(frequency - point)))
        axes.annotate(f"{name} {level_dbv[index]:.1f}", (frequency[index] / 1e6, level_dbv[index]),
                      textcoords="offset points", xytext=(-4 if side == "right" else 4, 2),
                      ha=side, fontsize=6)
    axes.set_ylim(floor, level_dbv[shown].max() + 10)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("differential IF, dBV peak")
    axes.set_title(f"Tones at 1.00 and 1.01 GHz, {level} dBm each, maximum gain, Hann over {TWO_TONE_SPAN * 1e9:.0f} ns\n"
                   f"iip3 bench at {corner}, {view(run)}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, out, "two_tone.png")


# offset over the mismatch samples

def post_figures(path):
    found = {}
    for line in need(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: unreadable line {line!r}") from None
    return found


def offset_spread(run, out, corners=OFFSET_CORNERS):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for color, corner in zip(colors, corners):
        folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not folders:
            raise PlotError(f"{run / 'spec' / 'offset'}: no samples at {corner}")
        samples, highest, lowest = [], [], []
        for folder in folders:
            figures = post_figures(folder / "post.log")
            if "vos_max_mv" not in figures or "vos_min_mv" not in figures:
                raise PlotError(f"{folder / 'post.log'}: no vos_max_mv or vos_min_mv")
            samples.append(int(folder.name.rsplit("_", 1)[1]))
            highest.append(figures["vos_max_mv"])
            lowest.append(figures["vos_min_mv"])
        spread = 3 * np.std(highest, ddof=1)
        axes.plot(samples, highest, "o", color=color, markersize=4,
                  label=f"{corner}, |mean| + 3 sigma {abs(np.mean(highest)) + spread:.1f} mV")
        axes.plot(samples, lowest, "o", color=color, markersize=6, markerfacecolor="none")
    for limit in (-40, 40):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8, label="limit" if limit > 0 else None)
    axes.plot([], [], "o", color="grey", markersize=4, label="maximum V_CTL")
    axes.plot([], [], "o", color="grey", markersize=6, markerfacecolor="none", label="minimum V_CTL")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("IF DC offset (mV)")
    axes.set_title(f"High mode, untrimmed, LO at 1.11 GHz\noffset bench, {view(run)}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower center")
    save(figure, out, "offset_spread.png")


# common-mode loop gain

def cmfb_loop(run, out, corner="tt"):
    folder = run / "spec" / "cmfb" / corner
    paths = sorted(folder.glob("cmfb_*_v.txt"))
    if len(paths) != 12:
        raise PlotError(f"{folder}: {len(paths)} loop cases, not 12")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    styles = {"lobuf": "-", "0.2": "--", "-0.2": ":"}
    settings = {}
    worst = None
    for path in paths:
        # the balanced cases carry the row's margin; the held ones are drawn beside them
        mode, vctl, swing = path.name[len("cmfb_"):-len("_v.txt")].split("_")
        voltage, current = read_complex(path), read_complex(need(folder / path.name.replace("_v.txt", "_i.txt")))
        loop = tian((voltage["v(vlg_drive)"], voltage["i(vprobe)"]), (current["v(vlg_drive)"], current["i(vprobe)"]))
        frequency = voltage["frequency"].real
        margin, _ = phase_margin(frequency, loop)
        if swing == "lobuf" and (worst is None or margin < worst[0]):
            worst = (margin, mode, vctl, swing)
        angle = np.degrees(np.unwrap(np.angle(loop)))
        angle -= 360 * round(angle[0] / 360)
        setting = ("high" if mode == "1" else "low", vctl)
        if setting not in settings:
            settings[setting] = colors[len(settings)]
            magnitude.plot([], [], color=settings[setting], label=f"{setting[0]} mode, V_CTL {vctl} V")
        color = settings[setting]
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=color, linestyle=styles[swing], linewidth=0.8)
        phase.semilogx(frequency, angle, color=color, linestyle=styles[swing], linewidth=0.8)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Quad balanced by the LO buffer (solid, worst margin {worst[0]:.0f} deg) or held (dashed, dotted)\n"
                        f"cmfb bench at {corner}, {view(run)}", fontsize=8)
    for axes in (magnitude, phase):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    magnitude.legend(fontsize=6, ncol=2, loc="lower left")
    save(figure, out, "cmfb_loop.png")
