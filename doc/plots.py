"""Writes the datasheet's plots (doc/*.png) from signoff run folders.

    python3 doc/plots.py [TRIM_SWEEP_RUN] [SETTLE_RUN]

The defaults are the folders that `make plots` fills at tt.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from measure.trim_sweep import BRANCHES, CODES, read_sweep  # noqa: E402

LSB = 0.2 / 1024
TRIM_RUN = "build/plots/trim_sweep/spec/trim_sweep/tt"
SETTLE_RUN = "build/plots/settle/spec/settle/tt"


def trim_sweep_plot(folder, path):
    table = read_sweep(os.path.join(folder, "trim_sweep.dat"))
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    codes = np.arange(CODES)
    for branch in BRANCHES:
        reference = np.mean(list(table[(branch, "reference")].values()))
        for state, style in (("operation", "-"), ("search", "--")):
            volts = np.array([table[(branch, state)][code] for code in codes])
            axis.plot(codes, (volts - reference) / LSB, style, marker=".",
                      label=f"b{branch} {state}")
    axis.axhline(0, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("branch weight - reference (LSB)")
    axis.set_title("Trim sweep, tt, extracted core (run trim_sweep)", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def settle_plot(folder, path):
    data = np.loadtxt(os.path.join(folder, "settle.dat"), skiprows=1)
    time, out = data[:, 0] * 1e6, data[:, 1]
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot(time, out * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("OUT (mV)")
    axis.set_title("Full-scale steps into 2 pF, tt, extracted core (run settle)", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    trim_run = sys.argv[1] if len(sys.argv) > 1 else TRIM_RUN
    settle_run = sys.argv[2] if len(sys.argv) > 2 else SETTLE_RUN
    trim_sweep_plot(trim_run, os.path.join(HERE, "trim_sweep.png"))
    settle_plot(settle_run, os.path.join(HERE, "settle.png"))


if __name__ == "__main__":
    main()
