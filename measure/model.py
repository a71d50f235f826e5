"""Readings of the model bench's transistor runs: gain-sweep plateaus, step time constants and the noise spectrum."""

import numpy as np

from .noise import chopped_terms
from .signals import window_mean
from .table import MeasureError

# Each plateau is read over its last microsecond.
READ_WINDOW = 1e-6


def plateau_readings(time, values, ends, window=READ_WINDOW):
    """Mean of values over the last window before each plateau end."""
    return np.array([window_mean(time, values, end - window, end) for end in ends])


def time_constant(time, values, start, stop, low=0.02, high=0.5):
    """Time constant of the exponential tail of a step that starts at start and has settled by stop.

    The final value is read at stop. Only the part of the tail between low and high of the step is fitted, so the
    edge itself and the last noise-level microvolts stay out of it.
    """
    inside = (time > start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 samples between {start:g} and {stop:g} s")
    final = window_mean(time, values, stop - READ_WINDOW, stop)
    initial = float(np.interp(start, time, values))
    step = initial - final
    if step == 0:
        raise MeasureError(f"no step at {start:g} s")
    share = (values[inside] - final) / step
    fitted = (share > low) & (share < high)
    if np.count_nonzero(fitted) < 3:
        raise MeasureError(f"fewer than 3 samples of the step at {start:g} s lie between {low:g} and {high:g} of it")
    slope, _ = np.polyfit(time[inside][fitted], np.log(share[fitted]), 1)
    if slope >= 0:
        raise MeasureError(f"the step at {start:g} s does not decay")
    return float(-1 / slope)


def equivalent_time_constant(time, values, start, stop):
    """Area under a step's remaining share, from start to stop, where it has settled.

    For an exponential step it is the time constant; for a delayed or ringing one it is the time constant of the
    exponential that settles with the same area.
    """
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"fewer than 5 samples between {start:g} and {stop:g} s")
    final = window_mean(time, values, stop - READ_WINDOW, stop)
    initial = float(np.interp(start, time, values))
    if initial == final:
        raise MeasureError(f"no step at {start:g} s")
    grid = np.concatenate(([start], time[inside], [stop]))
    share = (np.interp(grid, time, values) - final) / (initial - final)
    return float(np.sum((share[1:] + share[:-1]) / 2 * np.diff(grid)))


def input_noise(vectors, instance, pairs, pair_devices):
    """Frequency and input-referred power density, with the 1/f terms of the chopped Gm4 pairs taken out."""
    frequency = np.real(vectors["frequency"])
    output = np.real(vectors["onoise_spectrum"])
    gain = output / np.real(vectors["inoise_spectrum"])
    chopped = chopped_terms(vectors, instance, pairs)
    if len(chopped) != 2 * pair_devices:
        raise MeasureError(f"expected the 1/f terms of the two Gm4 pairs of {instance} ({2 * pair_devices} devices), "
                           f"found {len(chopped)}")
    density = (output ** 2 - sum(np.real(vectors[name]) ** 2 for name in chopped)) / gain ** 2
    if np.any(density <= 0):
        raise MeasureError("removing the Gm4 1/f terms left no noise at some frequency")
    return frequency, density
