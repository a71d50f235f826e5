"""Writes a picture again with a caption line above it.

Usage: python3 doc/plots/caption.py INPUT.png OUTPUT.png "caption naming the run"
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

DPI = 100
CAPTION_HEIGHT = 24  # pixels


def main(source, output, caption):
    picture = image.imread(source)
    height, width = picture.shape[:2]
    figure = plt.figure(figsize=(width / DPI, (height + CAPTION_HEIGHT) / DPI), dpi=DPI)
    axes = figure.add_axes((0, 0, 1, height / (height + CAPTION_HEIGHT)))
    axes.imshow(picture, interpolation="none")
    axes.set_axis_off()
    figure.text(0.5, 1 - CAPTION_HEIGHT / 2 / (height + CAPTION_HEIGHT), caption, ha="center", va="center", fontsize=9)
    figure.savefig(output, dpi=DPI)


if __name__ == "__main__":
    main(*sys.argv[1:4])
