"""Curves of the README and the datasheet from a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.post import gain_of  # noqa: E402
from meas.waves import MeasureError, read_table  # noqa: E402
import datasheet_plots as datasheet  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot_low", "ff_cold")


def gain_curves(run, out, corners=CORNERS):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in corners:
        folder = run / "spec" / "flat" / corner
        files = sorted(folder.glob("flat_*.txt"), key=lambda path: float(path.stem.split("_")[1]))
        if not files:
            raise datasheet.PlotError(f"no flat runs in {folder}")
        frequency = [float(path.stem.split("_")[1]) / 1e9 for path in files]
        gain = [gain_of(path, path.with_suffix(".stim"))[0] for path in files]
        axes.plot(frequency, gain, marker="o", markersize=3, label=corner)
    axes.axhline(12, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("High mode, maximum V_CTL, IF 110 MHz (extracted OTA and quad, flat bench)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "gain_vs_frequency.png")
    print(f"wrote {out / 'gain_vs_frequency.png'}")


def if_output(run, out):
    wave = read_table(run / "spec" / "mix" / "tt" / "mix.txt")
    figure, axes = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    time = wave["time"] * 1e9
    axes.plot(time, 1e3 * (wave["v(ifp)"] - wave["v(ifn)"]), linewidth=0.7, label="IF differential")
    axes.plot(time, 1e3 * (wave["v(rfp)"] - wave["v(rfn)"]), linewidth=0.7, label="RF at the pins")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("mV")
    axes.set_title("RF 1.00 GHz at -40 dBm, LO 1.11 GHz, tt (extracted OTA and quad, mix bench)", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "if_output.png")
    print(f"wrote {out / 'if_output.png'}")


CURVES = {
    "gain_vs_frequency": lambda run, out, corners: gain_curves(run, out, corners),
    "if_output": lambda run, out, corners: if_output(run, out),
    "gain_vs_vctl": lambda run, out, corners: datasheet.gain_vctl(run, out, corners),
    "flattening": lambda run, out, corners: datasheet.flattening(out),
    "two_tone": lambda run, out, corners: datasheet.two_tone(run, out),
    "offset_spread": lambda run, out, corners: datasheet.offset_spread(
        run, out, [corner for corner in datasheet.OFFSET_CORNERS if corner in corners]),
    "cmfb_loop": lambda run, out, corners: datasheet.cmfb_loop(run, out),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py", description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/wanvgm", help="sign-off run folder")
    parser.add_argument("--only", help="some curves, with commas between them: " + ", ".join(CURVES))
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the corner curves, for a partial run")
    parser.add_argument("--out", default=str(Path(__file__).parent), help="folder of the PNGs")
    args = parser.parse_args(argv)
    names = args.only.split(",") if args.only else list(CURVES)
    if unknown := [name for name in names if name not in CURVES]:
        parser.error(f"no curve {', '.join(unknown)}")
    run, out = Path(args.run), Path(args.out)
    if not (run / "spec").is_dir():
        print(f"error: {run} holds no sign-off run (no spec folder)", file=sys.stderr)
        return 1
    for name in names:
        print(f"drawing {name}")
        try:
            CURVES[name](run, out, args.corners.split(","))
        except (datasheet.PlotError, MeasureError, ValueError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
