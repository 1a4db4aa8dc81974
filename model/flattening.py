"""Gain over the band before and after the table's flattening."""

import argparse
import csv
import sys
import tempfile

from . import tables as generator
from .runs import RunError, gain_runs, model_dut, read_parameters
from .surface import model_workspace

# requests below the top row of each table, in dB
BELOW_TOP_DB = {"hi": (0, 4, 8, 12), "lo": (0, 6, 12)}
BANDS = tuple(range(0, generator.BAND_MAX + 1, 2))
F_HOLD_BAND = 16


def band_hz(band):
    return (generator.COLUMN_GHZ[0] + generator.BAND_GHZ * band) * 1e9


def cases_of(tables):
    """(request in dB, mode, band, V_CTL held at the 1 GHz code, V_CTL of the band's code) for each point."""
    points = []
    for mode, offsets in BELOW_TOP_DB.items():
        index = generator.MODES.index(mode)
        for request in (tables.top(index) - offset for offset in offsets):
            steps = request * generator.STEPS_PER_DB
            if not tables.row0[index] * generator.STEPS_PER_DB <= steps <= tables.top(index) * generator.STEPS_PER_DB:
                raise generator.TableError(f"{request} dB is outside the {mode} table")
            held = generator.code_to_vctl(tables, generator.interpolate(tables, index, steps, F_HOLD_BAND))
            for band in BANDS:
                code = generator.interpolate(tables, index, steps, band)
                points.append((request, mode, band, held, generator.code_to_vctl(tables, code)))
    return points


def flattening(workspace, parameters, tables, vdd):
    points = cases_of(tables)
    before = [(mode == "hi", held, band_hz(band)) for _, mode, band, held, _ in points]
    after = [(mode == "hi", vctl, band_hz(band)) for _, mode, band, _, vctl in points]
    dut = model_dut(parameters)
    held_gain = gain_runs(workspace, "before", before, dut, vdd, osdi=True, view="model")
    coded_gain = gain_runs(workspace, "after", after, dut, vdd, osdi=True, view="model")
    return [(request, mode, band_hz(band) / 1e9, held, vctl, first, second)
            for (request, mode, band, held, vctl), first, second in zip(points, held_gain, coded_gain)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.flattening", description=__doc__)
    parser.add_argument("parameters", help="model card written by the model bench")
    parser.add_argument("header", help="generated table header of the controller")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    try:
        tables = generator.read_header(args.header)
        with tempfile.TemporaryDirectory(prefix="flattening_") as folder:
            rows = flattening(model_workspace(folder, args.vdd), read_parameters(args.parameters), tables, args.vdd)
    except (RunError, generator.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # record every point, misses too
    limit = tables.accuracy_mdb / 1000
    misses = 0
    with open(args.output, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["request_db", "mode", "f_rf_ghz", "vctl_held_v", "vctl_table_v", "before_db", "after_db",
                         "after_error_db", "within_stated"])
        for request, mode, ghz, held, vctl, before, after in rows:
            error = after - request
            misses += abs(error) > limit
            writer.writerow([request, mode, f"{ghz:g}", f"{held:.5f}", f"{vctl:.5f}", f"{before:.3f}", f"{after:.3f}",
                             f"{error:+.3f}", "yes" if abs(error) <= limit else "no"])
    worst = max(abs(row[6] - row[0]) for row in rows)
    print(f"wrote {args.output}: {len(rows)} points, worst error {worst:.3f} dB, "
          f"{misses} beyond the stated {limit:.3f} dB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
