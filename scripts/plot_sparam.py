#!/usr/bin/env python3
"""Plot S21, S11, S22 and S12 from a sparam bench run folder. Run from the project root as python3 -m scripts.plot_sparam."""

import argparse
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.sparam import BAND, load


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("run", help="sparam run folder, e.g. build/signoff/lna.sim.sparam/spec/sparam/tt")
    arguments.add_argument("output", help="PNG file to write")
    arguments.add_argument("--title", default="")
    options = arguments.parse_args()

    network = load(os.path.join(options.run, "sparam.s2p"))
    frequency = network.f / 1e9
    shown = (frequency >= 10) & (frequency <= 40)

    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for (row, column), label in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22"), ((0, 1), "S12")):
        axes.plot(frequency[shown], network.s_db[shown, row, column], label=label)
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_title(options.title, fontsize=9)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
