import math
import re

import numpy as np
import pytest

from logic import bench
from meas.waves import MeasureError
from model import tables as gen
from test_tables import bump_gain, surface_rows

TIMING = bench.Timing()


@pytest.fixture(scope="module")
def design():
    tables = gen.build_tables(surface_rows(bump_gain), report=lambda line: None)
    values = {"BAND_BITS": gen.BAND_BITS, "BAND_MAX": gen.BAND_MAX, "COLUMNS": len(gen.COLUMN_GHZ)}
    return tables, values


def events_for(tables, requests, timing=TIMING, code_bits=None, busy_falls=True):
    """Output changes that a correct controller makes for the requests."""
    code_bits = code_bits or tables.code_bits
    nodes = [f"ctl_code_{b}" for b in range(code_bits)] + ["hi_out", "busy", "rst_n"]
    events = {node: [(0.0, "0")] for node in nodes}
    events["rst_n"].append((timing.clock, "1"))
    answers = gen.run_requests(tables, [(request.gain, request.band) for request in requests])
    for index, (code, hi) in enumerate(answers):
        events["busy"].append((timing.accept(index) + 1e-9, "1"))
        if busy_falls:
            events["busy"].append((timing.update(index) + 1e-9, "0"))
        for bit in range(code_bits):
            events[f"ctl_code_{bit}"].append((timing.update(index) + 1e-9, str((code >> bit) & 1)))
        events["hi_out"].append((timing.update(index) + 1e-9, str(hi)))
    return events


def on_target(tables, requests):
    low, high = bench.request_range(tables)
    return [min(max(request.gain, low), high) / gen.STEPS_PER_DB for request in requests]


# request plan

def test_band_codes_cover_columns_and_fractions(design):
    print("checking the band codes")
    codes = bench.band_codes(design[1])
    assert set(range(0, 37, 4)) <= set(codes)
    assert {0, 36} <= set(codes)
    assert {code % 4 for code in codes} == {0, 1, 2, 3}
    assert len(codes) == len(set(codes))


def test_band_step_refuses_other_grids():
    with pytest.raises(bench.BenchError):
        bench.band_step({"BAND_MAX": 36, "COLUMNS": 7})


def test_plan_asks_every_overlap_gain_from_both_sides(design):
    tables, values = design
    runs = bench.plan(tables, values)
    print(f"{sum(map(len, runs.values()))} requests over {len(runs)} bands")
    asked = set()
    for band, requests in runs.items():
        assert all(request.band == band for request in requests)
        modes = gen.run_requests(tables, [(request.gain, band) for request in requests])
        for index, request in enumerate(requests):
            if request.role != "overlap":
                continue
            asked.add((request.gain, request.approach))
            before = requests[index - 1]
            assert before.role == "approach"
            assert modes[index - 1][1] == (1 if request.approach == "above" else 0)
    assert asked == {(gain, side) for gain in bench.overlap_gains(tables) for side in ("above", "below")}


def test_overlap_gains_are_half_db_steps(design):
    tables = design[0]
    gains = bench.overlap_gains(tables)
    assert gains[0] == tables.row0[1] * 8 and gains[-1] == tables.top(0) * 8
    assert set(np.diff(gains)) == {4}


def test_plan_clamps_beyond_both_ends_within_the_port(design):
    tables, values = design
    low, high = bench.request_range(tables)
    requests = [request for run in bench.plan(tables, values).values() for request in run]
    limit = 1 << (tables.req_bits - 1)
    assert any(request.gain < low for request in requests)
    assert any(request.gain > high for request in requests)
    assert all(-limit <= request.gain < limit for request in requests)
    assert {-limit, limit - 1} <= {request.gain for request in requests}


def test_expected_mode_follows_the_hysteresis(design):
    tables = design[0]
    assert bench.expected_mode(tables, bench.Request(tables.t_down, 0, "overlap", "above")) == 1
    assert bench.expected_mode(tables, bench.Request(tables.t_down - 1, 0, "overlap", "above")) == 0
    assert bench.expected_mode(tables, bench.Request(tables.t_up, 0, "overlap", "below")) == 0
    assert bench.expected_mode(tables, bench.Request(tables.t_up + 1, 0, "overlap", "below")) == 1


# stimulus and deck

def test_source_lines_encode_requests(design):
    tables, values = design
    requests = [bench.Request(-3, 5, "clamp"), bench.Request(100, 36, "approach")]
    lines = bench.source_lines(requests, TIMING, tables.req_bits, values["BAND_BITS"])
    assert lines[0].startswith("* clk rst_n req_valid")
    rows = [line.split() for line in lines[1:]]
    times = [float(row[0]) for row in rows]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] >= TIMING.stop(len(requests))
    width = 3 + tables.req_bits + values["BAND_BITS"]
    assert all(len(row) == width + 1 and all(state in ("0s", "1s") for state in row[1:]) for row in rows)

    # read back each request where req_valid is high
    seen = []
    for when, row in zip(times, rows):
        states = [int(state[0]) for state in row[1:]]
        if states[2] and states[0] == 1:
            gain = int("".join(map(str, states[3:3 + tables.req_bits])), 2)
            gain -= (1 << tables.req_bits) if gain >> (tables.req_bits - 1) else 0
            seen.append((when, gain, int("".join(map(str, states[3 + tables.req_bits:])), 2)))
    assert [(gain, band) for _, gain, band in seen] == [(-3, 5), (100, 36)]
    assert [when for when, _, _ in seen] == pytest.approx([TIMING.accept(0), TIMING.accept(1)])


def test_vctl_expression_gives_the_code(design):
    tables = design[0]
    code = 0b101100101 & ((1 << tables.code_bits) - 1)
    text = bench.vctl_expression(tables)
    text = re.sub(r"v\(level_(\d+)\)", lambda match: str((code >> int(match[1])) & 1), text)
    value = eval(text.replace("v(vdd)", "1.8"))
    assert 1.8 - value == pytest.approx(gen.code_to_vctl(tables, code), abs=1e-9)


def test_schedule_leaves_time_to_settle():
    settle = bench.settle_time(TIMING, 110e6)
    print(f"settle {settle * 1e9:.1f} ns")
    assert settle >= bench.LEAST_SETTLE_S
    assert TIMING.window_end(0) < TIMING.update(1)


def test_failures_in_reads_cosim_faults(tmp_path):
    log = tmp_path / "cosim.log"
    log.write_text("Note: fine\ngainctl.vvp: Unable to open input file.\n"
                   "Instance: acontroller   Message: Warning: mismatched XSPICE/co-simulator input counts: 18/0.\n")
    assert len(bench.failures_in(log)) == 2
    log.write_text("Cannot open shared library ivlngx\n")
    assert bench.failures_in(log)
    log.write_text("Note: Simulation executed from .control section\n")
    assert not bench.failures_in(log)


# readings

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! rst_n $end
$var wire 1 " busy $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#10000000
1!
#25000000
1"
#75000000
x"
"""


def test_read_events(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD)
    events = bench.read_events(path)
    assert events["rst_n"] == [(0.0, "0"), (pytest.approx(10e-9), "1")]
    assert bench.state_at(events["busy"], 30e-9) == "1"
    assert bench.state_at(events["busy"], 80e-9) == "x"
    assert bench.changed_between(events["busy"], 20e-9, 30e-9)
    assert not bench.changed_between(events["busy"], 30e-9, 70e-9)
    assert bench.unknown_outputs(events, ["rst_n", "busy"]) == ["busy"]


def test_read_events_refuses_unparsed_lines(tmp_path):
    path = tmp_path / "events.vcd"
    path.write_text(VCD + "b0101 !\n")
    with pytest.raises(MeasureError):
        bench.read_events(path)
    with pytest.raises(MeasureError):
        bench.read_events(tmp_path / "missing.vcd")


def test_window_gains_measure_a_known_conversion():
    f_rf, f_if = 1.7e9, 110e6
    stop = TIMING.window_end(1) + 1e-9
    time_axis = np.arange(0, stop, 1e-12)
    rf = 4e-3 * np.sin(2 * math.pi * f_rf * time_axis)
    ratio = np.where(time_axis < TIMING.update(1), 2.0, 0.5)
    wave = {"time": time_axis, "rfd": rf, "ifd": 4e-3 * ratio * np.cos(2 * math.pi * f_if * time_axis)}
    gains = bench.window_gains(wave, {"f_rf": f_rf, "f_if": f_if}, TIMING, 2)
    assert gains == pytest.approx([20 * math.log10(2.0), 20 * math.log10(0.5)], abs=1e-3)


# checks and counts

def test_judge_passes_a_correct_controller(design):
    tables, values = design
    requests = bench.plan(tables, values)[0]
    results = bench.judge(tables, 0, requests, events_for(tables, requests), on_target(tables, requests),
                          TIMING, tables.code_bits)
    assert [result.failed for result in results] == [[]] * len(requests)
    assert bench.tally(results, 0) == (0, dict.fromkeys(bench.CHECKS, 0), 0.0)


def test_judge_counts_each_kind_of_failure(design):
    tables, values = design
    requests = bench.plan(tables, values)[0]
    accuracy = tables.accuracy_mdb / 1000
    gains = on_target(tables, requests)
    gains[1] += accuracy + 0.01
    events = events_for(tables, requests)

    # flip the lowest code bit of request 2 and leave the output unknown after request 3
    moment = TIMING.update(2) + 20e-9
    events["ctl_code_0"].append((moment, "1" if bench.state_at(events["ctl_code_0"], moment) == "0" else "0"))
    events["ctl_code_0"].sort()
    events["hi_out"] = sorted(events["hi_out"] + [(TIMING.update(3) + 3e-9, "x")])
    events["hi_out"] = [change for change in events["hi_out"]
                        if not TIMING.update(3) + 3e-9 < change[0] < TIMING.update(4)]
    results = bench.judge(tables, 0, requests, events, gains, TIMING, tables.code_bits)
    assert "gain" in results[1].failed
    assert "code" in results[2].failed and "unsettled" in results[2].failed
    assert "unknown" in results[3].failed
    failures, counts, worst = bench.tally(results, 1)
    assert counts["gain"] == 1 and counts["unknown"] == 2
    assert failures == sum(len(result.failed) for result in results) + 1
    assert worst == pytest.approx(accuracy + 0.01)


def test_judge_sees_busy_stuck(design):
    tables, values = design
    requests = bench.plan(tables, values)[0]
    events = events_for(tables, requests, busy_falls=False)
    results = bench.judge(tables, 0, requests, events, on_target(tables, requests), TIMING, tables.code_bits)
    assert all("incomplete" in result.failed for result in results)


def test_judge_sees_a_mode_that_ignores_the_hysteresis(design):
    tables, values = design
    request = bench.Request(tables.t_down + 2, 0, "overlap", "above")
    requests = [bench.Request(tables.top(1) * 8, 0, "approach"), request]
    events = events_for(tables, requests)
    events["hi_out"] = [(0.0, "0"), (TIMING.update(0) + 1e-9, "1"), (TIMING.update(1) + 1e-9, "0")]
    gains = on_target(tables, requests)
    results = bench.judge(tables, 0, requests, events, gains, TIMING, tables.code_bits)
    assert "mode" in results[1].failed and "code" in results[1].failed


def test_judge_fails_an_unmeasured_gain(design):
    tables, values = design
    requests = bench.plan(tables, values)[0][:1]
    results = bench.judge(tables, 0, requests, events_for(tables, requests), [math.nan], TIMING, tables.code_bits)
    assert results[0].failed == ["gain"]
