"""ngspice runs of the model bench: block runs, whole-mixer runs and model runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

from meas.post import OFFSET_PERIODS, TWO_TONE_SETTLE, gain_of, stimulus, two_tone
from meas.waves import MeasureError, average, read_table

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
STIMULUS = ROOT / "benches" / "stimulus.spice"
OSDI = ROOT / "build" / "wanvgm.osdi"

MODEL_PINS = "vdd 0 rfp rfn lop lon ifp ifn ctl hi iref"
TRANSISTOR_DUT = f"xdut {MODEL_PINS} wanvgm"
FAILED = re.compile(r"^(error|.*\berror\b:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class RunError(RuntimeError):
    pass


SUFFIXES = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def param_value(name, path):
    """The plain number that the last .param line of a deck setting name gives it, with SPICE's scale
    suffixes, or None where no .param line sets it."""
    path, found = Path(path), None
    for line in path.read_text().splitlines():
        for word in line.split()[1:] if line.startswith(".param") else []:
            key, _, value = word.partition("=")
            if key != name:
                continue
            match = re.fullmatch(r"([-+0-9.e]+)(meg|[gkmunpf])?", value.lower())
            if not match:
                raise RunError(f"{path.name}: {name} = {value} is not a plain number")
            found = float(match.group(1)) * SUFFIXES.get(match.group(2), 1)
    return found


def stimulus_value(name):
    """A plain number set by a .param line of the stimulus file, with SPICE's scale suffixes."""
    value = param_value(name, STIMULUS)
    if value is None:
        raise RunError(f"stimulus.spice sets no {name}")
    return value


def strip_includes(path):
    return "".join(line for line in Path(path).read_text().splitlines(keepends=True) if not line.lower().startswith(".include"))


class Workspace:
    """A run folder with the corner's header and netlist, and the decks written into it."""

    def __init__(self, folder, header, netlist, transistors=True, init=None):
        self.folder = Path(folder)
        self.init = init
        self.header = Path(header)
        self.folder.mkdir(parents=True, exist_ok=True)
        cells = Path(netlist).read_text()
        if transistors:
            cells += "\n" + strip_includes(ROOT / "cells" / "wanvgm.spice")
            cells += "\n" + strip_includes(ROOT / "benches" / "core.spice")
        self.cells = self.folder / "mixer_cells.spice"
        self.cells.write_text(cells)
        self.held = self.folder / "held.spice"
        self.held.write_text(f".include {STIMULUS}\n" + strip_includes(ROOT / "benches" / "held.spice"))

    def deck(self, template, name, **fields):
        text = (DECKS / template).read_text()
        fields = {"HEADER": self.header, "CELLS": self.cells, "STIMULUS": STIMULUS, "HELD": self.held, **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        if leftover := re.findall(r"@[A-Z]+@", text):
            raise RunError(f"{template}: no value for {leftover}")
        path = self.folder / name
        path.write_text(text)
        return path

    def run(self, deck, outputs):
        """Run one deck in batch and check that it made every output file."""
        log = deck.with_suffix(".log")
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        with open(log, "w") as stream:
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.init)) if self.init else None
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT,
                                  env=environment)
        bad = [line for line in log.read_text().splitlines() if FAILED.match(line.strip())]
        missing = [output for output in outputs if not (self.folder / output).is_file()]
        if done.returncode or bad or missing:
            raise RunError(f"{deck.name}: exit {done.returncode}, {bad[:3]}, missing {missing[:3]}")
        print(f"ran {deck.name}", file=sys.stderr)


def format_list(values):
    return " ".join(f"{value:g}" for value in values)


def gain_runs(workspace, name, cases, dut, vdd, osdi=False, view="transistors"):
    """Gain in dB of each (mode_high, vctl, f_rf) case, one transient of 60 ns each."""
    lines, outputs = [], []
    for index, (high, vctl, f_rf) in enumerate(cases):
        stem = f"{name}_{index}"
        lines += [
            f"alterparam f_rf={f_rf:g}",
            "reset",
            f"alter vctl dc = {vctl:g}",
            f"alter vhi dc = {vdd if high else 0:g}",
            "tran 5p 60n",
            f"wrdata {stem}.txt v(ifp) v(ifn) v(rfp) v(rfn)",
            f'echo "f_rf $&f_rf" > {stem}.stim',
            f'echo "f_lo $&f_lo" >> {stem}.stim',
            f'echo "f_if $&f_if" >> {stem}.stim',
            "destroy all",
        ]
        outputs += [f"{stem}.txt", f"{stem}.stim"]
    deck = workspace.deck(
        "mixer.sp", f"{name}.sp", VIEW=view, DUT=dut, OSDI=f"pre_osdi {OSDI}" if osdi else "", RUNS="\n".join(lines)
    )
    workspace.run(deck, outputs)
    gains = []
    for index in range(len(cases)):
        stem = workspace.folder / f"{name}_{index}"
        try:
            gains.append(gain_of(stem.with_suffix(".txt"), stem.with_suffix(".stim"))[0])
        except MeasureError as error:
            raise RunError(f"{stem.name}: {error}") from None
    return gains


# two-tone runs as long as the iip3 bench's: the settling that the reading skips, then its 200 ns window
TWO_TONE_STOP = TWO_TONE_SETTLE + 200e-9


def two_tone_runs(workspace, name, cases, dut, vdd, osdi=False, view="transistors"):
    """(input dBm, output tone dBm, output IM3 dBm) of each (mode_high, vctl, dBm per tone) case."""
    lines, outputs = [], []
    for index, (high, vctl, level) in enumerate(cases):
        stem = f"{name}_{index}"
        lines += [
            f"alterparam p_rf_dbm={level:g}",
            "reset",
            f"alter vctl dc = {vctl:g}",
            f"alter vhi dc = {vdd if high else 0:g}",
            f"tran 5p {TWO_TONE_STOP:g}",
            f"wrdata {stem}.txt v(ifp) v(ifn) v(rfp) v(rfn)",
            f'echo "f_rf $&f_rf" > {stem}.stim',
            f'echo "f_lo $&f_lo" >> {stem}.stim',
            f'echo "f_if $&f_if" >> {stem}.stim',
            "destroy all",
        ]
        outputs += [f"{stem}.txt", f"{stem}.stim"]
    deck = workspace.deck(
        "twotone.sp", f"{name}.sp", VIEW=view, DUT=dut, OSDI=f"pre_osdi {OSDI}" if osdi else "", RUNS="\n".join(lines)
    )
    workspace.run(deck, outputs)
    levels = []
    for index in range(len(cases)):
        stem = workspace.folder / f"{name}_{index}"
        try:
            levels.append(two_tone(stem.with_suffix(".txt"), stimulus(stem.with_suffix(".stim"))))
        except MeasureError as error:
            raise RunError(f"{stem.name}: {error}") from None
    return levels


def nominal_run(workspace, name, dut, osdi=False, view="transistors"):
    """nominal_reading() of a run of the deck with the LO running and the RF idle."""
    deck = workspace.deck("nominal.sp", f"{name}.sp", VIEW=view, DUT=dut, NAME=name,
                          OSDI=f"pre_osdi {OSDI}" if osdi else "")
    workspace.run(deck, [f"{name}.txt", f"{name}.stim"])
    try:
        return nominal_reading(workspace.folder / f"{name}.txt", workspace.folder / f"{name}.stim")
    except MeasureError as error:
        raise RunError(f"{name}: {error}") from None


def nominal_reading(path, stim_path):
    """Differential IF offset in V, current into the vdd pin in A, V_CTL and f_LO of a nominal run, the
    first two averaged over its last whole LO periods."""
    wave, stim = read_table(path), stimulus(stim_path)
    if missing := [key for key in ("f_lo", "vctl") if key not in stim] + [
            key for key in ("v(ifp)", "v(ifn)", "i(vvdd)") if key not in wave]:
        raise MeasureError(f"{Path(path).name}: no {', '.join(missing)}")
    time, stop = wave["time"], wave["time"][-1]
    offset = average(time, wave["v(ifp)"] - wave["v(ifn)"], stop, OFFSET_PERIODS, stim["f_lo"])
    current = -average(time, wave["i(vvdd)"], stop, OFFSET_PERIODS, stim["f_lo"])
    return offset, current, stim["vctl"], stim["f_lo"]


def model_dut(parameters):
    """The Verilog-A model in place of the transistors, with one corner's parameters."""
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model wvm wanvgm_va {values}\nndut {MODEL_PINS} wvm"


def read_parameters(path):
    """Parameters of a model card written by the model bench."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("+"):
            key, _, value = line[1:].strip().partition("=")
            found[key] = float(value)
    if not found:
        raise RunError(f"{path}: no parameters")
    return found


def range_points(extremes, shares, parts):
    """V_CTL points at shares / parts of the way from the lower extreme to the upper."""
    low, high = extremes
    if not high > low:
        raise RunError(f"the V_CTL range {low:g} to {high:g} V is empty")
    if any(share < 0 or share > parts for share in shares):
        raise RunError(f"a share of {shares} lies outside 0 to {parts}")
    return [round(low + (high - low) * share / parts, 6) for share in shares]
