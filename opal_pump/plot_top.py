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
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 7), height_ratios=[3, 2, 2])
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
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the top bench")
    parser.add_argument("output")
    args = parser.parse_args()
    data = np.load(Path(args.run) / "top_plot.npz")
    plot(data, f"whole macro, schematic, {Path(args.run).name}", args.output)


if __name__ == "__main__":
    main()
