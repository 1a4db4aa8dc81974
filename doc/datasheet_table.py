"""Datasheet tables from a sign-off run."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.post import stimulus, two_tone  # noqa: E402
from meas.waves import MeasureError  # noqa: E402
from model import runs  # noqa: E402
from model import tables as generator  # noqa: E402

CONFIG = ROOT / "signoff" / "wanvgm.toml"
CORE_CONFIG = ROOT / "signoff" / "wanvgm_core.toml"
PENDING = ROOT / "signoff" / "pending"
HEADER = ROOT / "logic" / "gainctl_table.svh"
DATASHEET = ROOT / "doc" / "datasheet.md"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
MISSING = "missing"
SECTIONS = ("signoff", "iip3", "core", "controller")
# benches whose rows name the LO frequency that their deck runs at
LO_BENCHES = ("offset", "offset_top")

# views of the benches that simulate no mixer netlist, or the model beside one
BENCH_VIEWS = {"model": "model and {core}", "logic": "RTL around the model", "logic_reset": "RTL in Icarus",
               "flow": "routed gates, OpenROAD"}


class TableError(Exception):
    """A run or a configuration that cannot give a table."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    samples: int
    statistic: str
    corners: list
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Value:
    where: str
    value: float
    netlist: str

    @property
    def corner(self):
        return re.match(r"[^\s,]+", self.where).group(0)


# configuration

def read_config(path, seen=()):
    """Rows and corners of a configuration with its includes, the included ones first."""
    path = Path(path)
    if path in seen:
        raise TableError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows, corners = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = read_config(ROOT / name, seen + (path,))
        rows += more_rows
        corners += more_corners
    corners += [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), spec.get("samples", 0), spec.get("statistic", ""),
                        spec.get("corners", []), spec.get("stretch", False)))
    return rows, corners


def read_pending(path):
    """Reasons of the open items by key, rows as NAME:spec:ROW."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


# run values

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: the header must be {','.join(COLUMNS)}, found {header}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(COLUMNS)}")
            name, where, text, _, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable value {text!r}") from None
            if not math.isfinite(value) or not where.strip():
                raise TableError(f"{path}:{number}: row {name} has no finite value or no place")
            values.setdefault(name, []).append(Value(where.strip(), value, netlist))
    return values


def margin(row, value):
    """How far a value lies inside its nearest limit, negative outside."""
    inside = []
    if row.low is not None:
        inside.append(value - row.low)
    if row.high is not None:
        inside.append(row.high - value)
    return min(inside)


def limited(row):
    return row.low is not None or row.high is not None


def within(row, value):
    return not limited(row) or margin(row, value) >= 0


# text of the cells

def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{min(digits, 6)}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def quantity(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    if row.high is not None:
        return f"at most {number(row.high)}{unit}"
    return "none"


def lo_text(bench):
    """The LO frequency of a bench's deck: its RF and IF frequencies where the deck sets them, else the
    stimulus file's."""
    deck = ROOT / "benches" / f"{bench}.sp"
    frequencies = []
    for name in ("f_rf", "f_if"):
        try:
            value = runs.param_value(name, deck)
            frequencies.append(runs.stimulus_value(name) if value is None else value)
        except (OSError, runs.RunError) as error:
            raise TableError(f"the LO of bench {bench}: {error}") from None
    return f"LO {number(sum(frequencies) / 1e9)} GHz"


def about_text(row):
    """The row's description up to its first remark after a semicolon, with its LO where the bench is an
    offset bench, and its statistic."""
    depth, cut = 0, len(row.about)
    for index, character in enumerate(row.about):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == ";" and depth == 0:
            cut = index
            break
    text = row.about[:cut].strip()
    if row.bench in LO_BENCHES:
        text += f", {lo_text(row.bench)}"
    if row.samples and row.statistic == "3sigma":
        text += f"; mean ± 3 sigma of {row.samples} mismatch samples"
    elif row.samples and row.statistic:
        text += f"; {row.statistic} of {row.samples} mismatch samples"
    elif row.samples:
        text += f"; every one of {row.samples} mismatch samples"
    return text.replace("|", r"\|")


def detail(row, entry, entries):
    """Which sample or bound an entry is, for rows over mismatch samples."""
    if not row.samples:
        return ""
    if row.statistic == "3sigma":
        pair = [other.value for other in entries if other.where == entry.where]
        return "mean - 3 sigma" if entry.value <= min(pair) else "mean + 3 sigma"
    found = re.search(r"sample\s+(\d+)", entry.where)
    return f"sample {found.group(1)}" if found else entry.where.split(",", 1)[-1].strip()


def summary(row, entries, with_corner):
    """The value nearest the limit, or the range where the row has no limit."""
    if not entries:
        return MISSING

    def place(entry):
        words = [entry.corner] * with_corner + [detail(row, entry, entries)]
        words = [word for word in words if word]
        return f" ({', '.join(words)})" if words else ""

    if limited(row):
        nearest = min(entries, key=lambda entry: margin(row, entry.value))
        return quantity(nearest.value, row.unit) + place(nearest)
    if len(entries) == 1:
        return quantity(entries[0].value, row.unit) + place(entries[0])
    least = min(entries, key=lambda entry: entry.value)
    greatest = max(entries, key=lambda entry: entry.value)
    return f"{quantity(least.value, row.unit)}{place(least)} to {quantity(greatest.value, row.unit)}{place(greatest)}"


def core_view(run):
    """How a mixed run simulated the drawn core: signoff leaves an extraction folder for each drawn cell."""
    if all((run / "cells" / cell).is_dir() for cell in ("ota", "quad")):
        return "extracted core"
    return "schematic"


def view_of(row, entries, run):
    core = core_view(run)
    if row.bench in BENCH_VIEWS:
        return BENCH_VIEWS[row.bench].format(core=core)
    views = {"layout": "extracted", "schematic": core, "configured": "configured netlist"}
    names = sorted({views.get(entry.netlist, entry.netlist) for entry in entries})
    return ", ".join(names) if names else MISSING


def status_of(row, entries, corners, pending):
    key = f"wanvgm:spec:{row.name}"
    if not entries:
        words = MISSING
    elif not limited(row):
        words = "measured"
    else:
        words = "met" if all(within(row, entry.value) for entry in entries) else "missed"
    expected = row.corners or corners
    absent = [corner for corner in expected if entries and corner not in {entry.corner for entry in entries}]
    if absent:
        words += f", not run at {', '.join(absent)}"
    if key in pending:
        words += ", open"
    return words


# sections

def signoff_section(run, rows, corners, values, pending):
    relative = display(run)
    lines = [f"The table below was made by doc/datasheet_table.py from the sign-off run in {relative}."]
    header = ["| Row | What it is | Limit | Typical (tt) | Worst | View | Bench | Status |", "|---" * 8 + "|"]
    binding, aims, open_rows = list(header), list(header), []
    for row in rows:
        entries = values.get(row.name, [])
        typical = [entry for entry in entries if entry.corner == "tt"]
        cells = [f"`{row.name}`", about_text(row), limit_text(row), summary(row, typical, False),
                 summary(row, entries, True), view_of(row, entries, run), row.bench,
                 status_of(row, entries, corners, pending)]
        (aims if row.stretch else binding).append("| " + " | ".join(cells) + " |")
        if f"wanvgm:spec:{row.name}" in pending:
            open_rows.append(f"- `{row.name}`: {pending[f'wanvgm:spec:{row.name}']}")
    lines += ["", *binding, "", "The rows below are aims, printed by every run. They gate nothing.", "", *aims]
    if open_rows:
        lines += ["", "These rows are still open in the pending list of the sign-off:", "", *open_rows]
    findings = [f"- `{key}`: {reason}" for key, reason in pending.items() if ":" not in key]
    if findings:
        lines += ["", "These items of the pending list are still open:", "", *findings]
    return lines


def iip3_levels(folder, case):
    """(EMF level in dBm, path) of each two-tone run of one case."""
    found = []
    for path in folder.glob(f"iip3_{case}_*.txt"):
        try:
            found.append((float(path.stem.rsplit("_", 1)[1]), path))
        except ValueError:
            continue
    return sorted(found)


def pin_loss(folder, case):
    """Pin voltage over source EMF in dB at the lowest level of a case, where the input is linear."""
    levels = iip3_levels(folder, case)
    if not levels:
        raise MeasureError(f"{folder} holds no iip3_{case}_*.txt")
    level, path = levels[0]
    pin = two_tone(path, stimulus(folder / "iip3.stim"))[0]
    return pin - level


def iip3_section(run, values):
    lines = ["| Corner | Case | IIP3, pin reference | Pin over EMF | IIP3, available power |", "|---" * 5 + "|"]
    cases = (("iip3", "max", "maximum gain"), ("iip3_min", "min", "lowest gain"))
    corners = list(dict.fromkeys(entry.corner for name, _, _ in cases for entry in values.get(name, [])))
    for corner in corners or ["tt"]:
        for name, case, words in cases:
            entries = [entry for entry in values.get(name, []) if entry.corner == corner]
            folder = run / "spec" / "iip3" / corner
            try:
                loss = pin_loss(folder, case)
                ratio = f"{loss:+.2f} dB"
            except MeasureError:
                loss, ratio = None, MISSING
            pin = f"{entries[0].value:+.2f} dBm" if entries else MISSING
            available = f"{entries[0].value - loss - 10 * math.log10(4):+.2f} dBm" if entries and loss is not None else MISSING
            lines.append(f"| {corner} | {words} | {pin} | {ratio} | {available} |")
    return lines


def core_section(core):
    lines = ["| Cell | Area | Wiring capacitance | DRC | LVS |", "|---" * 5 + "|"]
    report = core / "report.json"
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError):
        data = {}
    figures, checks = data.get("figures", {}), data.get("checks", {})

    def item(check, cell):
        for entry in checks.get(check, {}).get("items", []):
            if entry.get("name") == cell:
                return f"{entry.get('status', '')}: {entry.get('text', '')}".strip(": ")
        return MISSING

    for cell in ("ota", "quad"):
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        lines.append(f"| {cell} | {quantity(area, 'um2') if area is not None else MISSING} | "
                     f"{quantity(wiring, 'fF') if wiring is not None else MISSING} | {item('drc', cell)} | {item('lvs', cell)} |")
    rows, _ = read_config(CORE_CONFIG)
    try:
        values = read_values(core / "spec" / "values.csv")
    except TableError:
        values = {}
    lines += ["", "| Row | What it is | Limit | Typical (tt) | Worst |", "|---" * 5 + "|"]
    for row in rows:
        entries = values.get(row.name, [])
        typical = [entry for entry in entries if entry.corner == "tt"]
        lines.append(f"| `{row.name}` | {about_text(row)} | {limit_text(row)} | {summary(row, typical, False)} | "
                     f"{summary(row, entries, True)} |")
    return [f"From the drawn-core run in {display(core)}.", "", *lines]


def controller_section(values, corners):
    tables = generator.read_header(HEADER)
    step = (tables.vctl_max - tables.vctl_min) / ((1 << tables.code_bits) - 1)
    lines = ["| Parameter | Value |", "|---|---|",
             f"| V_CTL code | {tables.code_bits} bits, {number(1e3 * tables.vctl_min)} to {number(1e3 * tables.vctl_max)} mV, "
             f"{number(1e3 * step)} mV a code |",
             f"| Request | {tables.req_bits} bits signed, 1/{generator.STEPS_PER_DB} dB a step |",
             f"| Band code | {generator.BAND_BITS} bits, 0 to {generator.BAND_MAX}, higher codes read as {generator.BAND_MAX} |",
             f"| Low-mode table | {tables.row0[0]} to {tables.top(0)} dB, {len(generator.COLUMN_GHZ)} columns |",
             f"| High-mode table | {tables.row0[1]} to {tables.top(1)} dB, {len(generator.COLUMN_GHZ)} columns |",
             f"| Change to high mode | request above {number(tables.t_up / generator.STEPS_PER_DB)} dB |",
             f"| Change to low mode | request below {number(tables.t_down / generator.STEPS_PER_DB)} dB |",
             f"| Stated accuracy at tt, against the tt model | {number(tables.accuracy_mdb / 1000)} dB |"]
    entries = {entry.corner: entry.value for entry in values.get("table_err", [])}
    lines += ["", "| Corner | Largest \\|model gain - request\\| |", "|---|---|"]
    for corner in corners:
        lines.append(f"| {corner} | {quantity(entries[corner], 'dB') if corner in entries else MISSING} |")
    return ["From the committed tables in logic/gainctl_table.svh and the model bench of the sign-off run.", "",
            *lines]


# datasheet

REVISION = None


def display(path):
    """The run folder as the project names it, with the revision when it ran in another clone."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return f"`{path.relative_to(ROOT)}`"
    if REVISION:
        return f"`build/signoff/{path.name}` of revision {REVISION}, run in a clean clone"
    return f"`{path}`"


def markers(name):
    return f"<!-- begin {name} table, generated by doc/datasheet_table.py: do not edit -->", f"<!-- end {name} table -->"


def replace(text, name, lines):
    begin, end = markers(name)
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"the datasheet must hold exactly one pair of markers for the {name} table")
    return pattern.sub(lambda _: "\n".join([begin, *lines, end]), text)


def build(run, core, datasheet):
    run, core = Path(run), Path(core)
    rows, corners = read_config(CONFIG)
    values = read_values(run / "spec" / "values.csv")
    pending = read_pending(PENDING)
    if unknown := sorted(set(values) - {row.name for row in rows}):
        raise TableError(f"values.csv holds rows that the configuration does not: {', '.join(unknown)}")
    sections = {
        "signoff": signoff_section(run, rows, corners, values, pending),
        "iip3": iip3_section(run, values),
        "core": core_section(core),
        "controller": controller_section(values, corners),
    }
    text = Path(datasheet).read_text()
    for name in SECTIONS:
        print(f"writing the {name} table", file=sys.stderr)
        text = replace(text, name, sections[name])
    Path(datasheet).write_text(text)
    missing = sum(row.name not in values for row in rows)
    print(f"wrote {datasheet}: {len(rows)} rows from {run}, {missing} missing", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_table.py",
                                     description="Write the datasheet's tables from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/wanvgm", help="sign-off run folder of the mixer")
    parser.add_argument("--core", default="build/signoff/wanvgm_core", help="sign-off run folder of the drawn core")
    parser.add_argument("--datasheet", default=str(DATASHEET))
    parser.add_argument("--revision", help="revision of the clone that made the runs, when they lie outside this one")
    args = parser.parse_args(argv)
    global REVISION
    REVISION = args.revision
    try:
        build(args.run, args.core, args.datasheet)
    except (TableError, generator.TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
