"""Writes doc/inl_dnl.png and doc/yield_histogram.png from the run folders of a yield run at tt.

    python3 doc/plots_model.py [YIELD_RUN]

The default is the folder that `signoff sim ... yield --corner tt --out build/plots/yield` fills.
"""

import glob
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import linearity  # noqa: E402

YIELD_RUN = "build/plots/yield/spec/yield"


def sample_folders(run):
    folders = {}
    for folder in glob.glob(os.path.join(run, "tt*_sample_*")):
        match = re.search(r"_sample_(\d+)$", folder)
        if match and os.path.exists(os.path.join(folder, "yield.json")):
            folders[int(match[1])] = folder
    if not folders:
        raise SystemExit(f"no yield samples at tt under {run}")
    return dict(sorted(folders.items()))


def read_levels(folder):
    data = np.loadtxt(os.path.join(folder, "levels.txt"), ndmin=2)
    if data.shape != (1024, 3) or np.any(data[:, 0] != np.arange(1024)):
        raise SystemExit(f"{folder}/levels.txt does not hold 1024 codes before and after")
    return data[:, 1], data[:, 2]


def inl_dnl_plot(folder, sample, path):
    before, after = read_levels(folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=100, sharex=True)
    for levels, label, colour in ((before, "before", "tab:orange"), (after, "after", "tab:blue")):
        _, inl, dnl = linearity.endpoint(levels)
        top.plot(np.arange(1024), inl, color=colour, linewidth=0.8, label=f"{label} calibration")
        bottom.plot(np.arange(1, 1024), dnl, color=colour, linewidth=0.8, label=f"{label} calibration")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Endpoint-fit INL and DNL, tt at 1.08 V, model, seed {sample}", fontsize=10)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def figures_of(folder):
    with open(os.path.join(folder, "yield.json")) as handle:
        return json.load(handle)["figures"]


def histogram_plot(folders, path):
    inl = np.array([figures_of(folder)["inl_after_lsb"] for folder in folders.values()])
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.hist(inl, bins=np.arange(0, max(1.1, inl.max() + 0.05), 0.025), color="tab:blue")
    for limit, style in ((1.0, "-"), (0.5, "--")):
        axis.axvline(limit, color="grey", linestyle=style, linewidth=0.8)
    axis.set_xlabel("endpoint INL after calibration (LSB)")
    axis.set_ylabel("seeds")
    axis.set_title(f"Post-calibration INL over {len(inl)} seeds, tt at 1.08 V, model", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else YIELD_RUN
    folders = sample_folders(run)

    # the seed of median gain stands for a typical power-up
    def gain(sample):
        figures = figures_of(folders[sample])
        return figures["inl_before_lsb"] - figures["inl_after_lsb"]

    ranked = sorted(folders, key=gain)
    chosen = ranked[len(ranked) // 2]
    inl_dnl_plot(folders[chosen], chosen, os.path.join(HERE, "inl_dnl.png"))
    histogram_plot(folders, os.path.join(HERE, "yield_histogram.png"))
