"""Draws the input noise spectrum and its 1/f fit from a model bench run folder.

Usage: python3 doc/plots/model_noise.py RUN_FOLDER OUTPUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import bench, kolbri  # noqa: E402


def main(folder, output, caption):
    folder = Path(folder)
    frequency, density = bench.noise_spectrum(folder / "noise" / "noise.raw", (folder / "cells.spice").read_text())
    white, corner = kolbri.flicker_fit(frequency, density, bench.FLICKER_FIT_BAND)

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    axes.loglog(frequency, np.sqrt(density) * 1e9, linewidth=0.9, label=".noise, Gm4 1/f removed (estimate)")
    axes.loglog(frequency, white * np.sqrt(1 + corner / frequency) * 1e9, "--", linewidth=0.8,
                label=f"model: {white * 1e9:.1f} nV/rtHz, 1/f corner {corner:.0f} Hz")
    axes.axvspan(*kolbri.NOISE_BAND, color="grey", alpha=0.15, linewidth=0)
    axes.axvline(corner, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title(caption, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
