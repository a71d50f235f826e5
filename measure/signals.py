"""Time- and frequency-domain measures on sampled waveforms."""

import numpy as np

from .table import MeasureError


def _check_time(time):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis is too short or runs backwards")


def crossing(time, values, level, edge, after=0.0):
    """First time after `after` at which values cross level on the rising or falling edge, interpolated."""
    _check_time(time)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    for index in steps:
        rising = above[index + 1]
        if rising != (edge == "rise") or time[index + 1] <= after:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    raise MeasureError(f"no {edge} through {level:g} after {after:g} s")


def uniform(time, values, step):
    """The waveform resampled on a uniform grid from its first to its last time."""
    _check_time(time)
    grid = np.arange(time[0], time[-1] + step / 2, step)
    grid = grid[grid <= time[-1]]
    return grid, np.interp(grid, time, values)


def window_mean(time, values, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule on its own samples."""
    _check_time(time)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (stop - start))


def moving_mean(time, values, period, step):
    """Mean over the period that ends at each point of a uniform grid (first full period onwards)."""
    grid, samples = uniform(time, values, step)
    width = int(round(period / step))
    if width < 2 or width >= len(grid):
        raise MeasureError(f"a period of {period:g} s does not fit the run")
    area = np.concatenate(([0.0], np.cumsum((samples[1:] + samples[:-1]) / 2 * step)))
    return grid[width:], (area[width:] - area[:-width]) / (width * step)


def settling_time(time, values, start, period, tolerance, step=None):
    """Time from start until the one-period mean of values stays within tolerance of its final value.

    The final value is the mean over the last period of the run. Returns the settling time and the final value.
    """
    step = step or period / 200
    ends, means = moving_mean(time, values, period, step)
    final = means[-1]
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    settled = ends[outside[-1] + 1] if len(outside) else ends[0]
    if settled < start:
        raise MeasureError("the output was settled before the start event; the start time is wrong")
    return settled - start, final


def ripple(time, values, start, stop, period):
    """Peak-to-peak over whole periods from start, after the slow settling drift is taken out.

    The drift is the straight line through the means of the single periods, so the ripple itself does not tilt it.
    """
    count = int(round((stop - start) / period))
    if count < 2 or abs(count * period - (stop - start)) > period * 1e-6:
        raise MeasureError("the ripple window must hold two whole periods or more")
    centres = start + period * (np.arange(count) + 0.5)
    means = [window_mean(time, values, start + index * period, start + (index + 1) * period) for index in range(count)]
    slope, offset = np.polyfit(centres, means, 1)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10 * count:
        raise MeasureError(f"fewer than 10 samples a period between {start:g} and {stop:g} s")
    rest = values[inside] - (slope * time[inside] + offset)
    return float(rest.max() - rest.min())


def logic_half_level(table):
    """Half the logic swing, taken from EN and READY, which must both reach the supply."""
    supply = max(table["v(en)"].max(), table["v(ready)"].max())
    if supply < 1.0:
        raise MeasureError(f"EN and READY never pass 1 V (highest {supply:.3g} V)")
    return supply / 2
