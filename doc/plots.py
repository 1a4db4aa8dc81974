"""Draw the README curves from a finished sign-off run.

Run from the project root after `make signoff`:
    python3 doc/plots.py [build/signoff/wanvgm]
It writes doc/gain_vs_frequency.png and doc/if_output.png, both from runs with the OTA and quad extracted.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.post import gain_of  # noqa: E402
from meas.waves import read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def gain_curves(run, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for corner in CORNERS:
        folder = run / "spec" / "flat" / corner
        files = sorted(folder.glob("flat_*.txt"), key=lambda path: float(path.stem.split("_")[1]))
        if not files:
            raise SystemExit(f"no flat runs in {folder}")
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


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/wanvgm")
    out = Path(__file__).parent
    gain_curves(run, out)
    if_output(run, out)
