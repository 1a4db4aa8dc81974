"""Gain surface of the model."""

import argparse
import csv
import sys
import tempfile
from pathlib import Path

from .runs import RunError, Workspace, gain_runs, model_dut, range_points, read_parameters, stimulus_value

# V_CTL points in sixtieths of the range, finest at the bottom where the gain moves fastest
SURFACE_SIXTIETHS = (0, 1, 2, 3, 4, 6, 8, 10, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 52, 56, 60)
SURFACE_GHZ = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0)


def model_workspace(folder, vdd):
    """A run folder for model-only decks, whose header gives only the supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "model_header.spice"
    # the same integration method as the sign-off's runs, so a surface made here and one made inside
    # the model bench give the same tables
    header.write_text(f"* model runs\n.option method=gear\n.param vdd={vdd:g}\n")
    # the simulator settings of the sign-off's runs, so that the tables match those the model bench makes
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    netlist = folder / "no_cells.spice"
    netlist.write_text("* the model needs no transistor cells\n")
    return Workspace(folder, header, netlist, transistors=False, init=folder)


def surface_vctl():
    return range_points((stimulus_value("vctl_min"), stimulus_value("vctl_max")), SURFACE_SIXTIETHS, 60)


def surface(workspace, parameters, vdd, vctl=None, ghz=SURFACE_GHZ):
    """Rows (mode, vctl_v, f_rf_ghz, gain_db) of the model over V_CTL and RF in both modes."""
    vctl = surface_vctl() if vctl is None else vctl
    cases = [(mode == "hi", value, point * 1e9) for mode in ("hi", "lo") for value in vctl for point in ghz]
    gains = gain_runs(workspace, "surface", cases, model_dut(parameters), vdd, osdi=True, view="model")
    return [("hi" if high else "lo", value, rf / 1e9, gain) for (high, value, rf), gain in zip(cases, gains)]


def as_recorded(rows):
    """Rows as the surface file holds them, so that tables made from either are the same."""
    return [(mode, float(f"{value:g}"), float(f"{ghz:g}"), float(f"{gain:.4f}")) for mode, value, ghz, gain in rows]


def write_surface(path, rows, source):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["mode", "vctl_v", "f_rf_ghz", "gain_db"])
        for mode, value, ghz, gain in rows:
            writer.writerow([mode, f"{value:g}", f"{ghz:g}", f"{gain:.4f}"])
    print(f"wrote {path} from {source}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.surface", description="gain surface of the model")
    parser.add_argument("parameters", help="model card written by the model bench")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="surface_") as folder:
            rows = surface(model_workspace(folder, args.vdd), read_parameters(args.parameters), args.vdd)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write_surface(args.output, rows, args.parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
