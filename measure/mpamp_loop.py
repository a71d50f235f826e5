"""Phase margin of the drawn multipath amplifier as a common-mode follower."""

import numpy as np

from .stability import broken_loop, phase_margin
from .table import MeasureError, main, read_raw


def figures(vectors):
    frequency = np.real(vectors["frequency"])
    return {"pm_deg": phase_margin(frequency, broken_loop(vectors, "a1", "cm"))}


def read(folder):
    return {name.lower(): value for name, value in read_raw(folder / "mpamp_loop.raw").items()}


def checked_figures(vectors):
    try:
        return figures(vectors)
    except KeyError as error:
        raise MeasureError(f"mpamp_loop.raw has no vector {error}") from None


if __name__ == "__main__":
    main("mpamp_loop", checked_figures, read)
