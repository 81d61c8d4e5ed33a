#!/usr/bin/env python3
"""Plot one conversion of the typical levels run for the datasheet."""

import sys

import numpy as np

from conversions import FIRST_START_NS, PERIOD_NS

COLUMNS = ["sample", "cmp_clk", "xph", "xpl", "xnh", "xnl", "outp", "outn", "h0p", "h0n"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns")
    time_ns = data[:, 0] * 1e9
    return time_ns, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def main(argv):
    if len(argv) != 4:
        print("usage: plot_conversion.py WAVES CONVERSION PNG", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_ns, waves = load(argv[1])
    start = FIRST_START_NS + int(argv[2]) * PERIOD_NS - 20.0
    window = (time_ns >= start) & (time_ns <= start + PERIOD_NS)
    t = time_ns[window] - start

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 8))
    axes[0].plot(t, waves["sample"][window], label="sample")
    axes[0].plot(t, waves["cmp_clk"][window], label="cmp_clk")
    axes[1].plot(t, waves["xph"][window], label="XpH")
    axes[1].plot(t, waves["xpl"][window], label="XpL")
    axes[1].plot(t, waves["xnh"][window], label="XnH")
    axes[1].plot(t, waves["xnl"][window], label="XnL")
    axes[2].plot(t, waves["outp"][window], label="outp")
    axes[2].plot(t, waves["outn"][window], label="outn")
    axes[3].plot(t, waves["h0p"][window], label="H0 plate, side p")
    axes[3].plot(t, waves["h0n"][window], label="H0 plate, side n")
    for axis, unit in zip(axes, ["V"] * 4):
        axis.set_ylabel(unit)
        axis.legend(loc="upper right", fontsize="small")
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time from 20 ns before cycle 0 (ns)")
    figure.suptitle("One conversion at 0.7 of full scale, extracted array, tt")
    figure.tight_layout()
    figure.savefig(argv[3], dpi=80)
    print(f"plot: wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
