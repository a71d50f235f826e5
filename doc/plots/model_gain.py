"""Draws the gain of every code from a model bench run folder.

Usage: python3 doc/plots/model_gain.py RUN_FOLDER OUTPUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bench, kolbri  # noqa: E402


def gains(folder, corner):
    plateaus = bench.sweep(corner)
    table = bench.read_gain(folder / f"gain_{'corner' if corner else 'trim'}" / "gain.txt", plateaus)
    return bench.gain_parameters(plateaus, table)["gains"]


def main(folder, output, caption):
    folder = Path(folder)
    codes = np.arange(kolbri.CODES)
    runs = {"corner conditions": gains(folder, True)}
    if (folder / "gain_trim").is_dir():
        runs["27 C, 1.8 V"] = gains(folder, False)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, height_ratios=[3, 2])
    for label, values in runs.items():
        top.plot(codes, values, "o-", markersize=3, linewidth=0.8, label=label)
        table = values[bench.TRIAL_CODE] * kolbri.table_gain(codes) / kolbri.table_gain(bench.TRIAL_CODE)
        bottom.plot(codes, (values / table - 1) * 100, "o-", markersize=3, linewidth=0.8, label=label)
    top.set_ylabel("total gain")
    top.set_title(caption, fontsize=9)
    top.legend(fontsize=8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_xlabel("code")
    bottom.set_ylabel("from table (%)")
    figure.tight_layout()
    figure.subplots_adjust(left=0.13)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
