"""Gain controller bench around the mixer model."""

import bisect
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from meas.post import IF_PERIODS, stimulus
from meas.waves import MeasureError, db, read_table, tone
from model import tables as generator

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "logic" / "cosim.sp"
RTL = ROOT / "logic" / "gainctl.sv"
HEADER = ROOT / "logic" / "gainctl_table.svh"
VERILOG_A = ROOT / "model" / "wanvgm.va"
CARD = ROOT / "model" / "wanvgm_tt.model"
STIMULUS = ROOT / "benches" / "stimulus.spice"

# the supply that the tables were calibrated at
VDD = 1.8
WORKERS = 2
LEAST_SETTLE_S = 35e-9

# Resample the IF at 1024 points a period, because 64 (7 GHz at 110 MHz) folds the 3 f_LO + f_RF
# product onto the IF near f_RF = 1.7 GHz and moves a reading by 0.1 dB with the window's position.
IF_POINTS = 1024
FAILED = re.compile(r"^(error|.*\berror\b:|.*simulation\(s\) aborted|.*timestep too small|.*unable to open"
                    r"|.*cannot open|.*d_cosim failed|.*icarus shim|.*mismatched xspice)", re.IGNORECASE)
CHECKS = ("gain", "code", "mode", "incomplete", "unsettled", "unknown")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Request:
    gain: int            # 1/8 dB
    band: int
    role: str            # clamp, approach or overlap
    approach: str = ""   # above or below, for an overlap request


@dataclass(frozen=True)
class Timing:
    """Request schedule on the bench clock.

    Request k is presented on a falling edge and accepted on the next rising edge. Its window of whole
    IF periods ends just before request k + 1 updates the outputs, so each request is measured while
    the next one is being interpolated. The clock runs at 100 MHz, twice the flow's, only to keep
    the transient short, which the RTL allows because it has no delays.
    """

    clock: float = 10e-9
    slot: int = 7
    latency: int = 5
    reset: int = 2
    guard: float = 1e-9

    def present(self, index):
        return (self.reset + self.slot * index) * self.clock

    def accept(self, index):
        return self.present(index) + self.clock / 2

    def update(self, index):
        return self.accept(index) + self.latency * self.clock

    def window_end(self, index):
        return self.update(index + 1) - self.guard

    def stop(self, count):
        return self.window_end(count - 1) + self.guard

    def cycles(self, count):
        return math.ceil(self.stop(count) / self.clock) + 1


@dataclass
class Result:
    band: int
    index: int
    request: Request
    expected: tuple
    code: int | None = None
    hi: int | None = None
    gain_db: float = math.nan
    error_db: float = math.nan
    failed: list = field(default_factory=list)


# header and request plan

def header_values(path):
    values = {name: int(value) for name, value in generator.PARAMETER.findall(Path(path).read_text())}
    missing = [name for name in ("BAND_BITS", "BAND_MAX", "COLUMNS") if name not in values]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return values


def band_step(values):
    """Band codes from one table column to the next."""
    step, rest = divmod(values["BAND_MAX"], values["COLUMNS"] - 1)
    if rest or step != 4:
        raise BenchError(f"BAND_MAX {values['BAND_MAX']} over {values['COLUMNS']} columns is not four codes a column")
    return step


def band_codes(values):
    """Every column, then one code in each gap at a quarter, a half or three quarters of the way."""
    step = band_step(values)
    columns = list(range(0, values["BAND_MAX"] + 1, step))
    between = [step * gap + 1 + gap % 3 for gap in range(len(columns) - 1)]
    return columns + between


def request_range(tables):
    return tables.row0[0] * generator.STEPS_PER_DB, tables.top(1) * generator.STEPS_PER_DB


def overlap_gains(tables):
    """Every 0.5 dB step from the bottom of the high table to the top of the low table."""
    step = generator.STEPS_PER_DB // 2
    return list(range(tables.row0[1] * generator.STEPS_PER_DB, tables.top(0) * generator.STEPS_PER_DB + 1, step))


def clamp_requests(tables):
    """Requests beyond each end: one step, one dB and the port's limit."""
    low, high = request_range(tables)
    limit = 1 << (tables.req_bits - 1)
    below = [low - 1, low - generator.STEPS_PER_DB, -limit]
    above = [high + 1, high + generator.STEPS_PER_DB, limit - 1]
    if not -limit < low - generator.STEPS_PER_DB or not high + generator.STEPS_PER_DB < limit - 1:
        raise BenchError(f"REQ_BITS = {tables.req_bits} leaves no room beyond the tables")
    return below, above


def plan(tables, values):
    """Requests of each band code's run, in order."""
    bands = band_codes(values)
    low, high = request_range(tables)
    below, above = clamp_requests(tables)

    # give each run its share of the overlap gains, each asked from above and from below
    items = [(gain, side) for gain in overlap_gains(tables) for side in ("above", "below")]
    shares = [items[start::len(bands)] for start in range(len(bands))]

    # walk each mode's own range with steps prime to 8, so the fractions of a dB vary
    high_span, low_span = high - tables.t_up, tables.t_down - low
    high_count = low_count = 0
    runs = {}
    for position, band in enumerate(bands):
        ends = below if position % 2 == 0 else above
        requests = [Request(ends[(position // 2) % len(ends)], band, "clamp")]
        for gain, side in shares[position]:
            if side == "above":
                approach = tables.t_up + 1 + (29 * high_count) % high_span
                high_count += 1
            else:
                approach = low + (23 * low_count) % low_span
                low_count += 1
            requests += [Request(approach, band, "approach"), Request(gain, band, "overlap", side)]
        runs[band] = requests
    return runs


def expected_mode(tables, request):
    """Mode that the hysteresis must leave after an overlap request, from the side it was approached."""
    if request.approach == "above":
        return 0 if request.gain < tables.t_down else 1
    return 1 if request.gain > tables.t_up else 0


# deck and stimulus

def bits(value, width):
    return [(value >> (width - 1 - bit)) & 1 for bit in range(width)]


def source_lines(requests, timing, req_bits, band_bits):
    """d_source lines for clk, rst_n, req_valid, gain_req and band, MSB first, on both clock edges."""
    names = ["clk", "rst_n", "req_valid"] + [f"gain_req[{b}]" for b in range(req_bits - 1, -1, -1)] \
        + [f"band[{b}]" for b in range(band_bits - 1, -1, -1)]
    lines = ["* " + " ".join(names)]
    for cycle in range(timing.cycles(len(requests))):
        slot, phase = divmod(cycle - timing.reset, timing.slot)
        index = min(max(slot, 0), len(requests) - 1)
        request = requests[index]
        valid = int(cycle >= timing.reset and phase == 0 and slot < len(requests))
        gain = request.gain if cycle >= timing.reset else 0
        band = request.band if cycle >= timing.reset else 0
        for edge in (0, 1):
            states = [edge, int(cycle >= 1), valid] + bits(gain & ((1 << req_bits) - 1), req_bits) + bits(band, band_bits)
            lines.append(f"{(cycle + edge / 2) * timing.clock:.6e} " + " ".join(f"{state}s" for state in states))
    return lines


def port_nodes(tables, values):
    inputs = ["clk", "rst_n", "req_valid"] + [f"gain_req_{b}" for b in range(tables.req_bits - 1, -1, -1)] \
        + [f"band_{b}" for b in range(values["BAND_BITS"] - 1, -1, -1)]
    code = [f"ctl_code_{b}" for b in range(tables.code_bits - 1, -1, -1)]
    return inputs, code


def vctl_expression(tables):
    """ctl = vdd - (VCTL_MIN + code LSB), the code summed from the bridges' 0 or 1 V levels."""
    lsb = (tables.vctl_max - tables.vctl_min) / ((1 << tables.code_bits) - 1)
    terms = " + ".join(f"{1 << b}*v(level_{b})" for b in range(tables.code_bits))
    return f"v(vdd) - ({tables.vctl_min:.9g} + {lsb:.9g}*({terms}))"


def write_deck(folder, band, requests, tables, values, timing, vvp, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "requests.txt").write_text(
        "\n".join(source_lines(requests, timing, tables.req_bits, values["BAND_BITS"])) + "\n")
    inputs, code = port_nodes(tables, values)
    outputs = code + ["hi_out", "busy"]
    fields = {
        "BAND": band,
        "VDD": f"{VDD:g}",
        "STIMULUS": STIMULUS,
        "CARD": CARD,
        "F_RF": f"{band_hz(band):.9g}",
        "INPUTS": " ".join(inputs),
        "OUTPUTS": " ".join(outputs),
        "SOURCE": "requests.txt",
        "VVP": vvp,
        "CODE": " ".join(code),
        "LEVELS": " ".join(f"level_{b}" for b in range(tables.code_bits - 1, -1, -1)),
        "VCTL": vctl_expression(tables),
        "OSDI": osdi,
        "STOP": f"{timing.stop(len(requests)):.6e}",
        "WAVES": "waves.txt",
        "WATCH": " ".join(["rst_n"] + outputs),
        "EVENTS": "events.vcd",
        "STIM": "run.stim",
    }
    text = DECK.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if leftover := re.findall(r"@[A-Z_]+@", text):
        raise BenchError(f"{DECK.name}: no value for {sorted(set(leftover))}")
    deck = folder / "cosim.sp"
    deck.write_text(text)
    return deck


def band_hz(band):
    return (generator.COLUMN_GHZ[0] + generator.BAND_GHZ * band) * 1e9


# tools

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def build(folder):
    """Controller for Icarus and the model for ngspice, compiled afresh into the run folder."""
    vvp, osdi = folder / "gainctl.vvp", folder / "wanvgm.osdi"
    for product in (vvp, osdi):
        product.unlink(missing_ok=True)

    # compile the controller
    # The top's time unit sets the step of the Icarus shim, and the 1 s default never advances.
    options = folder / "gainctl.cmd"
    options.write_text("+timescale+1ps/1ps\n")
    print("compiling gainctl with Icarus", file=sys.stderr)
    done = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-c", str(options),
                           "-I", str(RTL.parent), "-s", "gainctl", "-o", str(vvp), str(RTL)],
                          capture_output=True, text=True)
    if done.returncode or not vvp.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip()[-2000:]}")
    if done.stderr.strip():
        print(done.stderr.strip(), file=sys.stderr)

    # compile the model
    print("compiling the model with OpenVAF", file=sys.stderr)
    done = subprocess.run([tool("openvaf"), str(VERILOG_A), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode or not osdi.is_file():
        raise BenchError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-2000:]}")
    return vvp, osdi


def simulate(deck, outputs):
    """Run one deck in batch, stopping it as soon as its log shows a failure.

    A controller that Icarus cannot load leaves ngspice waiting for ever, so the log is read while
    the run goes on.
    """
    folder = deck.parent
    log = folder / "cosim.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    bad = []
    with open(log, "w") as stream:
        process = subprocess.Popen([tool("ngspice"), "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        while process.poll() is None:
            time.sleep(0.5)
            bad = failures_in(log)
            if bad:
                process.kill()
                process.wait()
                break
    bad = bad or failures_in(log)
    missing = [output for output in outputs if not (folder / output).is_file()]
    if process.returncode or bad or missing:
        raise BenchError(f"{folder.name}: exit {process.returncode}, {bad[:3]}, missing {missing}")


def failures_in(log):
    return [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.match(line.strip())]


# readings

def read_events(path):
    """Changes of each node in an eprvcd file, as (time in s, state) lists."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names, changes, scale, now = {}, {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0] in ("$date", "$version", "$enddefinitions", "$dumpvars", "$end", "$scope",
                                     "$upscope", "$comment"):
            continue
        if words[0] == "$timescale":
            match = re.fullmatch(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", line.strip())
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable timescale {line!r}")
            scale = int(match[1]) * 10.0 ** {"s": 0, "ms": -3, "us": -6, "ns": -9, "ps": -12, "fs": -15}[match[2]]
        elif words[0] == "$var":
            if len(words) != 6 or words[2] != "1":
                raise MeasureError(f"{path}:{number}: only one-bit nodes are read, found {line!r}")
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif words[0].startswith("#") and len(words) == 1:
            if scale is None:
                raise MeasureError(f"{path}:{number}: a time before the timescale")
            now = int(words[0][1:]) * scale
        elif len(words) == 1 and len(words[0]) >= 2 and words[0][0] in "01xzXZuU" and words[0][1:] in names:
            changes[names[words[0][1:]]].append((now if now is not None else 0.0, words[0][0].lower()))
        else:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    if not names:
        raise MeasureError(f"{path}: no nodes")
    return changes


def state_at(changes, moment):
    """State of a node at a moment, from its changes."""
    times = [when for when, _ in changes]
    position = bisect.bisect_right(times, moment)
    if position == 0:
        raise MeasureError(f"no state before {moment:.4e} s")
    return changes[position - 1][1]


def changed_between(changes, start, stop):
    return any(start < when <= stop for when, _ in changes)


def window_gains(wave, stim, timing, count):
    """Conversion gain of each request over whole IF periods before the next request's update."""
    time_axis, if_diff, rf_diff = wave["time"], wave["ifd"], wave["rfd"]
    span = IF_PERIODS / stim["f_if"]
    rf_periods = math.floor(span * stim["f_rf"] + 1e-6)
    gains = []
    for index in range(count):
        stop = timing.window_end(index)
        if_phasor = tone(time_axis, if_diff, stim["f_if"], stop, IF_PERIODS, IF_POINTS)
        rf_phasor = tone(time_axis, rf_diff, stim["f_rf"], stop, rf_periods)
        gains.append(db(abs(if_phasor) / abs(rf_phasor)))
    return gains


def settle_time(timing, f_if):
    return timing.window_end(0) - IF_PERIODS / f_if - timing.update(0)


# checks

def judge(tables, band, requests, events, gains, timing, code_bits):
    """One result a request, each holding the checks that it failed."""
    accuracy = tables.accuracy_mdb / 1000
    expected = generator.run_requests(tables, [(request.gain, request.band) for request in requests])
    code_nodes = [f"ctl_code_{b}" for b in range(code_bits - 1, -1, -1)]
    results = []
    for index, (request, gain) in enumerate(zip(requests, gains)):
        result = Result(band, index, request, expected[index])
        end = timing.window_end(index)
        start = timing.update(index) + timing.clock / 2

        # read the outputs at the end of the window
        states = [state_at(events[node], end) for node in code_nodes + ["hi_out"]]
        if any(state not in "01" for state in states):
            result.failed.append("unknown")
        else:
            result.code = int("".join(states[:-1]), 2)
            result.hi = int(states[-1])
            if (result.code, result.hi) != result.expected:
                result.failed.append("code")

        # hold them still from the update to the end of the window
        if any(changed_between(events[node], start, end) for node in code_nodes + ["hi_out"]):
            result.failed.append("unsettled")

        # see busy rise after the accepting edge and fall before the next request
        after = timing.accept(index) + timing.clock / 2
        free = timing.present(index + 1) if index + 1 < len(requests) else end
        if state_at(events["busy"], after) != "1" or state_at(events["busy"], free) != "0":
            result.failed.append("incomplete")

        # hold the hysteresis in the overlap
        if request.role == "overlap" and result.hi is not None and result.hi != expected_mode(tables, request):
            result.failed.append("mode")

        # compare the model's gain with the clamped request
        low, high = request_range(tables)
        target = min(max(request.gain, low), high) / generator.STEPS_PER_DB
        result.gain_db = gain
        result.error_db = gain - target
        if not abs(result.error_db) <= accuracy:
            result.failed.append("gain")
        results.append(result)
    return results


def unknown_outputs(events, nodes):
    """Output nodes that were ever unknown or floating."""
    return sorted(node for node in nodes if any(state not in "01" for _, state in events[node]))


def tally(results, unknown):
    counts = {check: sum(check in result.failed for result in results) for check in CHECKS}
    counts["unknown"] += unknown
    worst = max((abs(result.error_db) for result in results), default=math.nan)
    return sum(counts.values()), counts, worst


def write_results(path, results):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "f_rf_ghz", "index", "request_db", "role", "approach", "code", "expected_code",
                         "hi", "expected_hi", "gain_db", "error_db", "failed"])
        for result in results:
            request = result.request
            writer.writerow([result.band, f"{band_hz(result.band) / 1e9:g}", result.index,
                             request.gain / generator.STEPS_PER_DB, request.role, request.approach,
                             result.code, result.expected[0], result.hi, result.expected[1],
                             f"{result.gain_db:.4f}", f"{result.error_db:+.4f}", " ".join(result.failed)])


# one run a band code

def run_band(folder, band, requests, tables, values, timing, vvp, osdi):
    deck = write_deck(folder / f"band_{band:02d}", band, requests, tables, values, timing, vvp, osdi)
    simulate(deck, ["waves.txt", "events.vcd", "run.stim"])
    stim = stimulus(deck.parent / "run.stim")
    if abs(stim["f_rf"] - band_hz(band)) > 1:
        raise BenchError(f"band {band}: the deck ran at {stim['f_rf']:g} Hz")
    if settle_time(timing, stim["f_if"]) < LEAST_SETTLE_S:
        raise BenchError(f"the schedule leaves {settle_time(timing, stim['f_if']) * 1e9:.1f} ns to settle")
    events = read_events(deck.parent / "events.vcd")
    wave = read_table(deck.parent / "waves.txt")
    gains = window_gains(wave, stim, timing, len(requests))
    outputs = [f"ctl_code_{b}" for b in range(tables.code_bits)] + ["hi_out", "busy"]
    missing = [node for node in outputs + ["rst_n"] if node not in events]
    if missing:
        raise MeasureError(f"band {band}: no events of {missing}")
    results = judge(tables, band, requests, events, gains, timing, tables.code_bits)
    return results, unknown_outputs(events, outputs)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    timing = Timing()
    try:
        tables = generator.read_header(HEADER)
        values = header_values(HEADER)
        runs = plan(tables, values)
        vvp, osdi = build(folder)
        count = sum(len(requests) for requests in runs.values())
        print(f"{count} requests over {len(runs)} band codes, {WORKERS} runs at a time", file=sys.stderr)

        # run two band codes at a time, and leave the queued ones at the first failure
        results, unknown = [], []
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        try:
            jobs = {band: pool.submit(run_band, folder, band, requests, tables, values, timing, vvp, osdi)
                    for band, requests in runs.items()}
            for band, job in jobs.items():
                found, floating = job.result()
                results += found
                unknown += [f"band {band} {node}" for node in floating]
                missed = sum(bool(result.failed) for result in found)
                worst = max(abs(result.error_db) for result in found)
                print(f"band {band:2d} ({band_hz(band) / 1e9:.2f} GHz): {len(found)} requests, {missed} failed, "
                      f"worst {worst:.3f} dB", file=sys.stderr)
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
    except (BenchError, MeasureError, generator.TableError, OSError) as error:
        print(f"error: {error}")
        return 1

    # report each failure, then the figures
    write_results(folder / "logic_requests.csv", results)
    for result in results:
        if result.failed:
            print(f"band {result.band} request {result.index} ({result.request.gain / generator.STEPS_PER_DB:g} dB, "
                  f"{result.request.role} {result.request.approach}): {', '.join(result.failed)}; code {result.code} "
                  f"hi {result.hi}, expected {result.expected[0]} hi {result.expected[1]}, "
                  f"gain {result.gain_db:.3f} dB", file=sys.stderr)
    for name in unknown:
        print(f"{name} was unknown or floating", file=sys.stderr)
    failures, counts, worst = tally(results, len(unknown))
    print("failures by check: " + ", ".join(f"{check} {number}" for check, number in counts.items()), file=sys.stderr)
    print(f"failures = {failures}")
    print(f"requests = {len(results)}")
    print(f"worst_err_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
