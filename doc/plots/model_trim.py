"""Draws the trim Monte Carlo from a model bench run folder.

Usage: python3 doc/plots/model_trim.py RUN_FOLDER OUTPUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bench, kolbri  # noqa: E402

LIMIT = 1.5  # %


def main(folder, output, caption):
    parameters = bench.read_runs(Path(folder))
    trim, corner = parameters["trim"], parameters["corner"]
    imbalances = [kolbri.bridge_imbalance(kolbri.bridge_arm(level)) for level in (bench.LOW, bench.HIGH)]
    measured, _ = kolbri.tester_reading(imbalances, trim["trim_outputs"])
    spreads = kolbri.sensor_spreads(bench.SENSORS, bench.SEED)

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    if parameters["trim_at_corner"]:
        runs = {"27 C, 1.8 V, the corner's own conditions": corner["gains"]}
    else:
        runs = {"corner conditions": corner["gains"], "27 C, 1.8 V": trim["gains"]}
    for label, gains in runs.items():
        errors, _ = kolbri.trim_errors(gains, measured, bench.TRIAL_CODE, spreads)
        axes.plot(spreads * 100, errors * 100, ".", markersize=1, label=label)
    for limit in (-LIMIT, LIMIT):
        axes.axhline(limit, color="red", linewidth=0.6)
    axes.set_xlabel("sensor spread (%)")
    axes.set_ylabel("gain error after trim (%)")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8, markerscale=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
