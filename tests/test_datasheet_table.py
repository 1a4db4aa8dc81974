"""Datasheet tables from a made-up sign-off run"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as table  # noqa: E402
from model import runs  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"
F_RF, F_LO = 1.00e9, 1.11e9


def skeleton(path):
    lines = ["# Datasheet", ""]
    for name in table.SECTIONS:
        lines += [*table.markers(name), ""]
    path.write_text("\n".join(lines))
    return path


def make_run(folder, values=CASE):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(values, folder / "spec" / "values.csv")
    return folder


def build(tmp_path, run=None):
    tmp_path.mkdir(exist_ok=True)
    run = run or make_run(tmp_path / "run")
    datasheet = skeleton(tmp_path / "datasheet.md")
    table.build(run, tmp_path / "no_core", datasheet)
    return datasheet.read_text()


def table_row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| `{name}` |")]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


def test_typical_and_worst(tmp_path):
    print("reading the made-up run")
    text = build(tmp_path)
    row = table_row(text, "gain_1g")
    assert row[2] == "at least 12 dB"
    assert row[3] == "17 dB"
    assert row[4] == "12.4 dB (ff_hot_low)"
    assert row[5] == "schematic"
    assert row[6] == "gain"
    assert row[7].startswith("met, not run at")
    assert "ss_cold" in row[7] and "ss_hot" not in row[7]


def test_extracted_core_view(tmp_path):
    print("marking a run with the drawn cells extracted")
    run = make_run(tmp_path / "run")
    for cell in ("ota", "quad"):
        (run / "cells" / cell).mkdir(parents=True)
    text = build(tmp_path, run)
    assert table_row(text, "gain_1g")[5] == "extracted core"
    assert table_row(text, "table_err")[5] == "model and extracted core"


def test_worst_in_both_orders(tmp_path):
    print("swapping the order of the rows")
    lines = CASE.read_text().splitlines()
    swapped = tmp_path / "swapped.csv"
    swapped.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    forward = table_row(build(tmp_path / "forward"), "gain_1g")
    backward = table_row(build(tmp_path / "backward", make_run(tmp_path / "backward_run", swapped)), "gain_1g")
    assert forward[4] == backward[4] == "12.4 dB (ff_hot_low)"


def test_samples(tmp_path):
    print("reading rows over mismatch samples")
    text = build(tmp_path)
    offset = table_row(text, "offset_max")
    assert offset[3] == "-20 mV (mean - 3 sigma)"
    assert offset[4] == "25 mV (ss_cold, mean + 3 sigma)"
    assert "mean ± 3 sigma of 30" in offset[1]
    assert ", LO 1.11 GHz; mean" in offset[1]
    shift = table_row(text, "offset_shift")
    assert shift[3] == "-1.2 mV (sample 2)"
    assert shift[4] == "-1.2 mV (tt, sample 2)"


def test_lo_of_the_offset_benches():
    print("reading the LO frequency of each offset bench from its deck and the stimulus file")
    assert table.lo_text("offset") == "LO 1.11 GHz"
    assert table.lo_text("offset_top") == "LO 2.11 GHz"


def test_deck_parameter_takes_the_last_setting(tmp_path):
    print("reading deck parameters with ngspice's suffixes, the last setting of a name winning")
    deck = tmp_path / "deck.sp"
    deck.write_text(".param f_rf=1.0g f_if=110meg f_lo={f_rf+f_if}\n.param tone2=0 f_rf2=1.01g\n.param f_rf=2e9\n")
    assert runs.param_value("f_rf", deck) == pytest.approx(2.0e9)
    assert runs.param_value("f_if", deck) == pytest.approx(110e6)
    assert runs.param_value("f_lo_max", deck) is None
    with pytest.raises(runs.RunError):
        runs.param_value("f_lo", deck)


def test_lo_of_a_bench_without_a_deck():
    print("asking for the LO of a bench that has no deck")
    with pytest.raises(table.TableError):
        table.lo_text("nobench")


def test_missed_missing_and_views(tmp_path):
    print("checking missed, missing and open rows")
    text = build(tmp_path)
    assert table_row(text, "startup")[7].startswith("missed")
    span = table_row(text, "span")
    assert span[3] == span[4] == "missing"
    assert span[7].startswith("missing")
    model = table_row(text, "model")
    assert model[3] == "missing"
    assert table_row(text, "logic_reset")[5] == "RTL in Icarus"


def test_stretch_rows_stand_apart(tmp_path):
    print("checking that aims are listed apart")
    text = build(tmp_path)
    binding, aims = text.split("The rows below are aims")
    assert "| `cm_ripple` |" in aims and "| `cm_ripple` |" not in binding
    assert "| `gain_1g` |" in binding and "| `gain_1g` |" not in aims
    ripple = table_row(text, "cm_ripple")
    assert ripple[3] == "67 mV" and ripple[4] == "81 mV (ss_cold)" and ripple[7].startswith("missed")
    vsd = table_row(text, "vsd_m1_max")
    assert vsd[4] == "0.224 V (ss_hot) to 0.26 V (ff_hot_low)"
    assert vsd[7].startswith("measured")


def test_controller_table_error_by_corner(tmp_path):
    print("checking the table error at each corner")
    text = build(tmp_path)
    assert "| tt | 0.08 dB |" in text
    assert "| ss_hot | 0.61 dB |" in text
    assert "| ff_cold | missing |" in text


def write_two_tone(path, pin_share):
    """Two-tone run whose pins carry pin_share of the EMF that the level in the file's name gives."""
    level = float(path.stem.rsplit("_", 1)[1])
    emf = math.sqrt(200 * 10 ** ((level - 30) / 10))
    time = np.linspace(0, 420e-9, 84001)
    second = F_RF + 10e6
    radio = pin_share * emf * (np.cos(2 * math.pi * F_RF * time) + np.cos(2 * math.pi * second * time))
    intermediate = 0.1 * (np.cos(2 * math.pi * (F_LO - F_RF) * time) + np.cos(2 * math.pi * (F_LO - second) * time))
    intermediate += 1e-4 * np.cos(2 * math.pi * (F_LO - (2 * second - F_RF)) * time)
    rows = "\n".join(f"{t:.12e} {v / 2:.9e} {-v / 2:.9e} {r / 2:.9e} {-r / 2:.9e}"
                     for t, v, r in zip(time, intermediate, radio))
    path.write_text(f"time v(ifp) v(ifn) v(rfp) v(rfn)\n{rows}\n")


def test_iip3_in_available_power(tmp_path):
    print("converting the intercept to available power")
    run = make_run(tmp_path / "run")
    folder = run / "spec" / "iip3" / "tt"
    folder.mkdir(parents=True)
    (folder / "iip3.stim").write_text(f"f_rf {F_RF:g}\nf_lo {F_LO:g}\nf_if 110e6\n")
    write_two_tone(folder / "iip3_max_-32.txt", 0.9)
    write_two_tone(folder / "iip3_max_-27.txt", 0.5)
    text = build(tmp_path, run)
    loss = 20 * math.log10(0.9)
    line = next(line for line in text.splitlines() if line.startswith("| tt | maximum gain |"))
    pin, ratio, available = (float(cell.split()[0]) for cell in line.strip("|").split(" | ")[2:])
    assert pin == 1.5
    assert ratio == pytest.approx(loss, abs=0.011)
    assert available == pytest.approx(1.5 - loss - 10 * math.log10(4), abs=0.011)
    assert "| tt | lowest gain | missing | missing | missing |" in text


@pytest.mark.parametrize("header, line", [
    ("row,where,value,unit", "gain_1g,tt,17.0,dB"),
    ("row,where,value,unit,netlist", "gain_1g,tt,seventeen,dB,schematic"),
    ("row,where,value,unit,netlist", "gain_1g,tt,nan,dB,schematic"),
    ("row,where,value,unit,netlist", "gain_1g,tt,17.0,dB"),
    ("row,where,value,unit,netlist", "no_such_row,tt,1.0,dB,schematic"),
])
def test_garbled_values_fail(tmp_path, header, line):
    print(f"reading a garbled line {line!r}")
    garbled = tmp_path / "values.csv"
    garbled.write_text(f"{header}\n{line}\n")
    with pytest.raises(table.TableError):
        build(tmp_path, make_run(tmp_path / "run", garbled))


def test_missing_run_and_markers_fail(tmp_path):
    print("running without a run or without markers")
    with pytest.raises(table.TableError):
        table.build(tmp_path / "nothing", tmp_path / "no_core", skeleton(tmp_path / "datasheet.md"))
    plain = tmp_path / "plain.md"
    plain.write_text("# Datasheet\n")
    with pytest.raises(table.TableError):
        table.build(make_run(tmp_path / "run"), tmp_path / "no_core", plain)
    assert table.main([str(tmp_path / "nothing"), "--datasheet", str(plain)]) == 1
