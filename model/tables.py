"""V_CTL tables of the gain controller."""

import argparse
import csv
import hashlib
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

MODES = ("lo", "hi")
COLUMN_GHZ = tuple(round(0.2 * (k + 1), 1) for k in range(10))
BAND_BITS = 6
BAND_MAX = 36
BAND_GHZ = 0.05
STEPS_PER_DB = 8
RESOLUTION_DB = 0.1
SURFACE_ALLOWANCE_DB = 0.15
MIN_OVERLAP_DB = 2
HEADER = ["mode", "vctl_v", "f_rf_ghz", "gain_db"]

# the surface file rounds gains to 0.1 mdB, so a flat top can dip by a few of those
FLAT_TOLERANCE_DB = 0.002


class TableError(ValueError):
    """A surface or a table that the controller cannot use."""


@dataclass
class Tables:
    """Everything that the RTL reads from its generated header."""

    code_bits: int
    req_bits: int
    vctl_min: float
    vctl_max: float
    row0: tuple          # lowest row in dB, (lo, hi)
    codes: tuple         # codes[mode][row][column], mode 0 = lo, 1 = hi
    t_down: int
    t_up: int
    accuracy_mdb: int

    def rows(self, mode):
        return len(self.codes[mode])

    def top(self, mode):
        return self.row0[mode] + self.rows(mode) - 1

    @property
    def row_bits(self):
        return max(1, (max(self.rows(0), self.rows(1)) - 1).bit_length())


# monotone cubic interpolation

def pchip_slopes(x, y):
    """Fritsch-Carlson slopes of y (interpolated along axis 0) at the knots x."""
    h = np.diff(x).reshape((-1,) + (1,) * (y.ndim - 1))
    delta = np.diff(y, axis=0) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes

    # interior knots: weighted harmonic mean, zero at an extremum
    w1 = 2 * h[1:] + h[:-1]
    w2 = h[1:] + 2 * h[:-1]
    same = delta[:-1] * delta[1:] > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 + w2) / (w1 / delta[:-1] + w2 / delta[1:])
    slopes[1:-1] = np.where(same, mean, 0.0)

    # ends: three-point estimate kept shape-preserving
    for end, (d0, d1, h0, h1) in ((0, (delta[0], delta[1], h[0], h[1])),
                                  (-1, (delta[-1], delta[-2], h[-1], h[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        slope = np.where(np.sign(slope) != np.sign(d0), 0.0, slope)
        steep = (np.sign(d0) != np.sign(d1)) & (np.abs(slope) > 3 * np.abs(d0))
        slopes[end] = np.where(steep, 3 * d0, slope)
    return slopes


def pchip(x, y, slopes, at, derivative=False):
    """Value (or first derivative) of the Hermite interpolant at the points at, along axis 0."""
    at = np.asarray(at, float)
    k = np.clip(np.searchsorted(x, at, side="right") - 1, 0, len(x) - 2)
    h = (x[k + 1] - x[k]).reshape(k.shape + (1,) * (y.ndim - 1))
    t = ((at - x[k]).reshape(h.shape)) / h
    y0, y1, d0, d1 = y[k], y[k + 1], slopes[k], slopes[k + 1]
    if derivative:
        return ((6 * t * t - 6 * t) * (y0 - y1) / h
                + (3 * t * t - 4 * t + 1) * d0 + (3 * t * t - 2 * t) * d1)
    return ((2 * t ** 3 - 3 * t * t + 1) * y0 + (t ** 3 - 2 * t * t + t) * h * d0
            + (-2 * t ** 3 + 3 * t * t) * y1 + (t ** 3 - t * t) * h * d1)


# gain surface

class Surface:
    """Gain against V_CTL and RF frequency for each mode, on a complete grid.

    Gain is interpolated by PCHIP against ln(V_CTL), which follows the steep rise at low V_CTL far
    better than V_CTL itself, and then by PCHIP against frequency.
    """

    def __init__(self, rows):
        points = {}
        for mode, vctl, freq, gain in rows:
            if mode not in MODES:
                raise TableError(f"unknown mode {mode!r}")
            if not all(math.isfinite(value) for value in (vctl, freq, gain)):
                raise TableError(f"a point of mode {mode} is not finite")
            key = (MODES.index(mode), round(vctl, 9), round(freq, 9))
            if key in points:
                raise TableError(f"{mode} at {vctl} V and {freq} GHz appears twice")
            points[key] = gain
        if not points:
            raise TableError("the surface holds no points")

        self.vctl = np.array(sorted({key[1] for key in points}))
        self.freq = np.array(sorted({key[2] for key in points}))
        if self.vctl[0] <= 0:
            raise TableError("V_CTL must be positive, because the gain is interpolated against its log")
        if len(self.vctl) < 2 or len(self.freq) < 2:
            raise TableError("the surface needs two or more V_CTL and frequency points")
        expected = 2 * len(self.vctl) * len(self.freq)
        if len(points) != expected:
            raise TableError(f"the grid is incomplete: {len(points)} points of {expected}")
        self.gain = np.array([[[points[(mode, v, f)] for v in self.vctl] for f in self.freq]
                              for mode in range(2)])

        # gain must not fall with V_CTL; above the clamp it stays flat, within the surface's rounding
        if np.any(np.diff(self.gain, axis=2) < -FLAT_TOLERANCE_DB):
            mode, f, v = np.argwhere(np.diff(self.gain, axis=2) < -FLAT_TOLERANCE_DB)[0]
            raise TableError(f"{MODES[mode]} gain at {self.freq[f]} GHz falls between "
                             f"{self.vctl[v]} and {self.vctl[v + 1]} V")
        if np.any(np.diff(self.gain[:, :, :2], axis=2) <= 0):
            raise TableError("the gain does not rise from the lowest V_CTL point")
        self.gain = np.maximum.accumulate(self.gain, axis=2)

        self.columns = []
        for target in COLUMN_GHZ:
            match = np.nonzero(np.abs(self.freq - target) < 1e-6)[0]
            if match.size != 1:
                raise TableError(f"the surface has no points at {target} GHz")
            self.columns.append(int(match[0]))

        self.log_vctl = np.log(self.vctl)
        self.slopes = [pchip_slopes(self.log_vctl, self.gain[mode].T) for mode in range(2)]

    @property
    def vctl_min(self):
        return float(self.vctl[0])

    @property
    def vctl_max(self):
        return float(self.vctl[-1])

    def gain_along_vctl(self, mode, vctl):
        """Gain at each surface frequency, shape (frequencies, len(vctl))."""
        values = pchip(self.log_vctl, self.gain[mode].T, self.slopes[mode], np.log(vctl))
        return values.T

    def gain_at(self, mode, vctl, freq):
        """Gain at every V_CTL in vctl and every frequency in freq, shape (len(freq), len(vctl))."""
        along = self.gain_along_vctl(mode, np.atleast_1d(vctl))
        return pchip(self.freq, along, pchip_slopes(self.freq, along), np.atleast_1d(freq))

    def steepest(self):
        """Largest dG/dV_CTL in dB/V, with its mode, V_CTL and frequency."""
        fine = np.exp(np.linspace(self.log_vctl[0], self.log_vctl[-1], 64 * len(self.vctl) + 1))
        best = (0.0, 0, 0.0, 0.0)
        for mode in range(2):
            rise = pchip(self.log_vctl, self.gain[mode].T, self.slopes[mode], np.log(fine), True)
            slope = np.abs(rise) / fine[:, None]
            v, f = np.unravel_index(int(np.argmax(slope)), slope.shape)
            if slope[v, f] > best[0]:
                best = (float(slope[v, f]), mode, float(fine[v]), float(self.freq[f]))
        return best

    def vctl_for(self, mode, column, gain):
        """V_CTL that gives gain at a table column, by bisection on the monotone interpolant."""
        f = self.columns[column]
        low, high = self.log_vctl[0], self.log_vctl[-1]
        y, d = self.gain[mode][f], self.slopes[mode][:, f]
        if not y[0] <= gain <= y[-1]:
            raise TableError(f"{gain} dB is outside the {MODES[mode]} range at {COLUMN_GHZ[column]} GHz")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if pchip(self.log_vctl, y, d, middle) < gain:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))


def read_surface(path):
    """Rows (mode, vctl_v, f_rf_ghz, gain_db) of a surface CSV."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header must be {','.join(HEADER)}, found {header}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 4:
                raise TableError(f"{path}:{number}: expected 4 fields, found {len(fields)}")
            try:
                rows.append((fields[0].strip(), float(fields[1]), float(fields[2]), float(fields[3])))
            except ValueError as error:
                raise TableError(f"{path}:{number}: {error}") from None
    return rows


# controller mirror, bit for bit with logic/gainctl.sv

def clamp_request(tables, request):
    low = tables.row0[0] * STEPS_PER_DB
    high = tables.top(1) * STEPS_PER_DB
    return min(max(request, low), high)


def choose_mode(tables, hi, request):
    """Mode for a clamped request, given the present mode."""
    if request > tables.t_up:
        return 1
    if request < tables.t_down:
        return 0
    return hi


def interpolate(tables, mode, request, band):
    """V_CTL code for a request inside the mode's table, along frequency first, then along gain."""
    band = min(band, BAND_MAX)
    offset = request - tables.row0[mode] * STEPS_PER_DB
    if not 0 <= offset <= (tables.rows(mode) - 1) * STEPS_PER_DB:
        raise TableError(f"request {request} is outside the {MODES[mode]} table")
    row, gain_frac = offset >> 3, offset & 7
    column, freq_frac = band >> 2, band & 3
    row_up = row + (gain_frac != 0)
    column_up = column + (freq_frac != 0)
    table = tables.codes[mode]

    lower = (4 - freq_frac) * table[row][column] + freq_frac * table[row][column_up]
    upper = (4 - freq_frac) * table[row_up][column] + freq_frac * table[row_up][column_up]
    total = (8 - gain_frac) * lower + gain_frac * upper
    return (total + 16) >> 5


def respond(tables, hi, request, band):
    """(ctl_code, hi) after one request, given the present mode."""
    request = clamp_request(tables, request)
    mode = choose_mode(tables, hi, request)
    return interpolate(tables, mode, request, band), mode


def run_requests(tables, requests, hi=0):
    """(ctl_code, hi) after each (request, band) in turn, from the given mode."""
    results = []
    for request, band in requests:
        code, hi = respond(tables, hi, request, band)
        results.append((code, hi))
    return results


def code_to_vctl(tables, code):
    return tables.vctl_min + code * (tables.vctl_max - tables.vctl_min) / ((1 << tables.code_bits) - 1)


# table generation

def code_bits_for(surface):
    slope, mode, vctl, freq = surface.steepest()
    step = RESOLUTION_DB / slope
    bits = math.ceil(math.log2((surface.vctl_max - surface.vctl_min) / step + 1))
    return bits, {"slope": slope, "mode": mode, "vctl": vctl, "freq": freq, "step": step}


def gain_rows(surface, mode):
    """Lowest and highest integer-dB row that the mode reaches at every table column."""
    gain = surface.gain[mode][surface.columns]
    return math.ceil(float(gain[:, 0].max())), math.floor(float(gain[:, -1].min()))


def accuracy(surface, tables):
    """Worst |gain - request| in dB over every band code and every 1/8 dB request in each table."""
    codes = np.arange(1 << tables.code_bits)
    vctl = np.array([code_to_vctl(tables, code) for code in codes])
    bands = np.arange(BAND_MAX + 1)
    worst = (0.0, 0, 0, 0)
    for mode in range(2):
        gain = surface.gain_at(mode, vctl, COLUMN_GHZ[0] + BAND_GHZ * bands)
        first = tables.row0[mode] * STEPS_PER_DB
        for band in bands:
            for request in range(first, tables.top(mode) * STEPS_PER_DB + 1):
                code = interpolate(tables, mode, request, int(band))
                error = abs(float(gain[band, code]) - request / STEPS_PER_DB)
                if error > worst[0]:
                    worst = (error, mode, int(band), request)
    return worst


def stated_mdb(error):
    return 10 * math.ceil(round((error + SURFACE_ALLOWANCE_DB) * 100, 6))


def build_tables(rows, report=print):
    """Tables for the controller from surface rows (mode, vctl_v, f_rf_ghz, gain_db)."""
    surface = Surface(rows)
    report(f"surface: {len(surface.vctl)} V_CTL points from {surface.vctl_min:.3f} to "
           f"{surface.vctl_max:.3f} V, {len(surface.freq)} frequencies from {surface.freq[0]:g} "
           f"to {surface.freq[-1]:g} GHz")

    # code width from the steepest gain slope
    code_bits, steep = code_bits_for(surface)
    report(f"steepest slope {steep['slope']:.1f} dB/V ({MODES[steep['mode']]}, {steep['vctl']:.4f} V, "
           f"{steep['freq']:g} GHz): {RESOLUTION_DB} dB in {1e3 * steep['step']:.3f} mV")
    lsb = (surface.vctl_max - surface.vctl_min) / ((1 << code_bits) - 1)
    report(f"CODE_BITS = {code_bits} ({1e3 * lsb:.3f} mV a code)")

    # rows that both ends of every column reach
    row0, tops = [], []
    for mode in range(2):
        bottom, top = gain_rows(surface, mode)
        if top <= bottom:
            raise TableError(f"the {MODES[mode]} mode reaches no 1 dB span at every column")
        row0.append(bottom)
        tops.append(top)
        report(f"{MODES[mode]} rows: {bottom} to {top} dB")
    overlap = tops[0] - row0[1]
    if row0[1] <= row0[0] or tops[1] <= tops[0]:
        raise TableError("the high mode must reach higher gains than the low mode at both ends")
    if overlap < MIN_OVERLAP_DB:
        raise TableError(f"the tables overlap by {overlap} dB, less than {MIN_OVERLAP_DB} dB "
                         f"(lo up to {tops[0]} dB, hi from {row0[1]} dB)")

    # thresholds a third of the overlap in from each end
    margin = round(overlap * STEPS_PER_DB / 3)
    t_down = row0[1] * STEPS_PER_DB + margin
    t_up = tops[0] * STEPS_PER_DB - margin
    report(f"overlap {overlap} dB, T_DOWN = {t_down} ({t_down / STEPS_PER_DB:.3f} dB), "
           f"T_UP = {t_up} ({t_up / STEPS_PER_DB:.3f} dB)")

    # signed request width, with 1 dB beyond both ends to show the clamp
    low, high = (row0[0] - 1) * STEPS_PER_DB, (tops[1] + 1) * STEPS_PER_DB
    req_bits = max((-low - 1).bit_length(), high.bit_length()) + 1
    req_bits = max(req_bits, (max(tops[0] - row0[0], tops[1] - row0[1]) * STEPS_PER_DB).bit_length() + 1)

    codes = []
    full = (1 << code_bits) - 1
    for mode in range(2):
        table = []
        for gain in range(row0[mode], tops[mode] + 1):
            line = []
            for column in range(len(COLUMN_GHZ)):
                vctl = surface.vctl_for(mode, column, gain)
                share = (vctl - surface.vctl_min) / (surface.vctl_max - surface.vctl_min)
                line.append(min(full, max(0, math.floor(share * full + 0.5))))
            table.append(tuple(line))
        codes.append(tuple(table))

    tables = Tables(code_bits, req_bits, surface.vctl_min, surface.vctl_max, tuple(row0),
                    tuple(codes), t_down, t_up, 0)

    # stated accuracy from the bit-exact mirror, plus an allowance for the surface's own grid and the
    # Fourier reading of a simulated gain, rounded up to 10 mdB
    error, mode, band, request = accuracy(surface, tables)
    tables.accuracy_mdb = stated_mdb(error)
    report(f"worst interpolation error {error:.3f} dB ({MODES[mode]}, band {band}, "
           f"request {request / STEPS_PER_DB:g} dB)")
    return tables


# header text

def source_name(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def render(tables, source, digest):
    """Text of logic/gainctl_table.svh."""
    row_bits = tables.row_bits
    width = tables.code_bits
    lines = [
        f"// Generated by model/tables.py from {source} (sha256 {digest[:16]}).",
        "// Do not edit: rerun make tables.",
        "",
        "package gainctl_table_pkg;",
        "",
        "  // V_CTL code, V_CTL = VCTL_MIN + code (VCTL_MAX - VCTL_MIN) / (2^CODE_BITS - 1)",
        f"  localparam int CODE_BITS = {tables.code_bits};",
        f"  localparam int VCTL_MIN_UV = {round(tables.vctl_min * 1e6)};",
        f"  localparam int VCTL_MAX_UV = {round(tables.vctl_max * 1e6)};",
        "",
        "  // request in 1/8 dB, band code (f_RF - 200 MHz) / 50 MHz",
        f"  localparam int REQ_BITS = {tables.req_bits};",
        f"  localparam int BAND_BITS = {BAND_BITS};",
        f"  localparam int BAND_MAX = {BAND_MAX};",
        f"  localparam int COLUMNS = {len(COLUMN_GHZ)};",
        "",
        "  // gain rows, 1 dB apart",
        f"  localparam int ROW_BITS = {row_bits};",
        f"  localparam int LO_ROW0_DB = {tables.row0[0]};",
        f"  localparam int LO_ROWS = {tables.rows(0)};",
        f"  localparam int HI_ROW0_DB = {tables.row0[1]};",
        f"  localparam int HI_ROWS = {tables.rows(1)};",
        "",
        "  // mode thresholds in request units",
        f"  localparam int T_UP = {tables.t_up};  // {tables.t_up / STEPS_PER_DB:.3f} dB",
        f"  localparam int T_DOWN = {tables.t_down};  // {tables.t_down / STEPS_PER_DB:.3f} dB",
        "",
        "  // stated |gain - request|: the interpolation's worst over every band and 1/8 dB request"
        f" plus {SURFACE_ALLOWANCE_DB:g} dB for the surface grid, {tables.accuracy_mdb / 1000:.3f} dB",
        f"  localparam int ACCURACY_MDB = {tables.accuracy_mdb};",
        "",
        "  function automatic logic [CODE_BITS-1:0] table_code(input logic hi,",
        "                                                      input logic [ROW_BITS-1:0] row,",
        "                                                      input logic [3:0] column);",
        "    case ({hi, row, column})",
    ]
    for mode in range(2):
        for row, line in enumerate(tables.codes[mode]):
            lines.append(f"      // {MODES[mode]} {tables.row0[mode] + row} dB")
            for column, code in enumerate(line):
                lines.append(f"      {{1'b{mode}, {row_bits}'d{row}, 4'd{column}}}: "
                             f"table_code = {width}'d{code};")
    lines += [
        "      default: table_code = '0;",
        "    endcase",
        "  endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


PARAMETER = re.compile(r"^\s*localparam int (\w+) = (-?\d+);", re.M)
ENTRY = re.compile(r"\{1'b([01]), (\d+)'d(\d+), 4'd(\d+)\}: table_code = (\d+)'d(\d+);")


def read_header(path):
    """Tables back from a generated header."""
    text = Path(path).read_text()
    values = {name: int(value) for name, value in PARAMETER.findall(text)}
    needed = ("CODE_BITS", "VCTL_MIN_UV", "VCTL_MAX_UV", "REQ_BITS", "ROW_BITS", "LO_ROW0_DB",
              "LO_ROWS", "HI_ROW0_DB", "HI_ROWS", "T_UP", "T_DOWN", "ACCURACY_MDB")
    missing = [name for name in needed if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    rows = (values["LO_ROWS"], values["HI_ROWS"])
    grid = [[[None] * len(COLUMN_GHZ) for _ in range(rows[mode])] for mode in range(2)]
    for mode, row_bits, row, column, width, code in ENTRY.findall(text):
        mode, row, column = int(mode), int(row), int(column)
        if int(row_bits) != values["ROW_BITS"] or int(width) != values["CODE_BITS"]:
            raise TableError(f"{path}: entry {mode}/{row}/{column} has the wrong width")
        if row >= rows[mode] or column >= len(COLUMN_GHZ) or grid[mode][row][column] is not None:
            raise TableError(f"{path}: entry {mode}/{row}/{column} is out of place or repeated")
        grid[mode][row][column] = int(code)
    if any(code is None for table in grid for line in table for code in line):
        raise TableError(f"{path}: the tables are incomplete")
    return Tables(values["CODE_BITS"], values["REQ_BITS"], values["VCTL_MIN_UV"] / 1e6,
                  values["VCTL_MAX_UV"] / 1e6, (values["LO_ROW0_DB"], values["HI_ROW0_DB"]),
                  tuple(tuple(tuple(line) for line in table) for table in grid),
                  values["T_DOWN"], values["T_UP"], values["ACCURACY_MDB"])


def code_difference(header, rows, report=None):
    """Largest code difference between a committed header and tables made afresh from rows.

    A header whose widths, V_CTL range or rows differ from the fresh tables cannot be compared
    code by code, and raises TableError.
    """
    committed = read_header(header)
    fresh = build_tables(rows, report=report or (lambda line: None))
    for name in ("code_bits", "req_bits", "row0", "t_up", "t_down"):
        if getattr(committed, name) != getattr(fresh, name):
            raise TableError(f"{header}: {name} is {getattr(committed, name)}, "
                             f"fresh tables give {getattr(fresh, name)}")
    if [committed.rows(m) for m in range(2)] != [fresh.rows(m) for m in range(2)]:
        raise TableError(f"{header}: the row counts differ from the fresh tables")
    if abs(committed.vctl_min - fresh.vctl_min) > 1e-6 or abs(committed.vctl_max - fresh.vctl_max) > 1e-6:
        raise TableError(f"{header}: the V_CTL range differs from the surface's")
    return max(abs(a - b) for mode in range(2)
               for old, new in zip(committed.codes[mode], fresh.codes[mode])
               for a, b in zip(old, new))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.tables",
                                     description="V_CTL tables of the gain controller from a gain surface")
    parser.add_argument("surface", help="gain surface CSV: mode,vctl_v,f_rf_ghz,gain_db")
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("-o", "--output", help="header to write")
    target.add_argument("--check", metavar="HEADER", help="compare a committed header with the surface")
    args = parser.parse_args(argv)

    try:
        rows = read_surface(args.surface)
        # keep stdout to the one figure, because a bench reads it
        if args.check:
            difference = code_difference(args.check, rows, report=lambda line: print(line, file=sys.stderr))
            print(f"table_code_diff = {difference}")
            return 0
        tables = build_tables(rows)
        digest = hashlib.sha256(Path(args.surface).read_bytes()).hexdigest()
        Path(args.output).write_text(render(tables, source_name(args.surface), digest))
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
