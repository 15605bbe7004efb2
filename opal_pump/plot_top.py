"""Plot of a whole-macro run: VOUT, the LED current and the sequencer outputs."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATES = [("xdut.bias_en", "BIAS"), ("xdut.pump_en", "PUMP"), ("xdut.pre", "PRECHARGE"), ("xdut.soft_start", "RAMP"), ("ready", "READY")]


def plot(data, title, output):
    time = data["time"] * 1e6
    figure = plt.figure(figsize=(8, 9))
    grid = figure.add_gridspec(4, 1, height_ratios=[3, 2, 2, 2])
    top = figure.add_subplot(grid[0])
    middle = figure.add_subplot(grid[1], sharex=top)
    bottom = figure.add_subplot(grid[2], sharex=top)
    zoom = figure.add_subplot(grid[3])
    top.plot(time, data["v(vout)"], lw=0.6, label="VOUT")
    top.plot(time, data["v(vdd)"], lw=0.8, label="VDD")
    top.axhspan(4.6075, 4.8925, color="tab:green", alpha=0.15, label="4.75 V +/- 3 %")
    top.set_ylabel("V")
    top.set_ylim(0, 5.5)
    top.legend(loc="lower right", fontsize=8)
    top.set_title(title)
    middle.plot(time, data["i(vled_drop)"] * 1e3, lw=0.8, color="tab:red")
    middle.set_ylabel("LED current (mA)")
    for index, (name, label) in enumerate(STATES):
        level = data[f"v({name})"]
        bottom.plot(time, index * 1.3 + level / max(level.max(), 1e-3), lw=0.8)
        bottom.text(time[-1] * 1.005, index * 1.3 + 0.3, label, fontsize=7)
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")

    # pump switching at 1 MHz, five periods in RUN
    window = (time >= 100) & (time <= 105)
    zoom.plot(time[window], data["v(cfp)"][window], lw=0.8, label="CFP")
    zoom.plot(time[window], data["v(vout)"][window], lw=0.8, label="VOUT")
    zoom.set_ylabel("V")
    zoom.set_xlabel("time (us)")
    zoom.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the top bench")
    parser.add_argument("output")
    args = parser.parse_args()
    data = np.load(Path(args.run) / "top_plot.npz")
    plot(data, f"whole macro, schematic with the bandgap core extracted, {Path(args.run).name}", args.output)


if __name__ == "__main__":
    main()
