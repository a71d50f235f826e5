"""Clock stopped after READY: READY falls, and the wake-up runs again once the clock returns."""

import numpy as np

from .signals import crossing, logic_half_level, settling_time, window_mean
from .table import MeasureError, main, read_table

CHOPPER_PERIOD = 4e-6
TOLERANCE = 0.9e-3
SHORTEST_STOP = 2 * CHOPPER_PERIOD


def edges(time, values, level):
    """Times at which values cross level in either direction, interpolated."""
    above = values > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[steps]) / (values[steps + 1] - values[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def clock_stop(time, clock, level):
    """Last clock edge before the longest pause and the first edge after it."""
    times = edges(time, clock, level)
    if len(times) < 3:
        raise MeasureError("the clock has fewer than three edges")
    gaps = np.diff(times)
    longest = int(np.argmax(gaps))
    if time[-1] - times[-1] > max(gaps[longest], SHORTEST_STOP):
        raise MeasureError("the clock stops and does not run again before the end of the run")
    if gaps[longest] < SHORTEST_STOP:
        raise MeasureError(f"the clock never stops for {SHORTEST_STOP * 1e6:g} us")
    return times[longest], times[longest + 1]


def figures(table):
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    half = logic_half_level(table)
    enable = crossing(time, table["v(en)"], half, "rise")
    ready = crossing(time, table["v(ready)"], half, "rise", after=enable)
    stop, restart = clock_stop(time, table["v(clk)"], half)
    if stop < ready:
        raise MeasureError("the clock stops before READY rises")
    fall = crossing(time, table["v(ready)"], half, "fall", after=stop)
    if fall > restart:
        raise MeasureError("READY stays high while the clock is stopped")
    again = crossing(time, table["v(ready)"], half, "rise", after=restart)

    # settling from the restart, on the part of the run after it
    after = time >= restart
    settle, final = settling_time(time[after], output[after], restart, CHOPPER_PERIOD, TOLERANCE)
    before = window_mean(time, output, stop - CHOPPER_PERIOD, stop)
    return {
        "ready_us": (ready - enable) * 1e6,
        "ready_fall_us": (fall - stop) * 1e6,
        "ready_again_us": (again - restart) * 1e6,
        "settle_again_us": settle * 1e6,
        "ready_again_margin_us": (again - restart - settle) * 1e6,
        "reading_shift_mv": (final - before) * 1e3,
    }


COLUMNS = ["time", "v(outp)", "v(outn)", "v(ready)", "v(en)", "v(clk)"]

if __name__ == "__main__":
    main("clock_stop", figures, lambda folder: read_table(folder / "clock_stop.txt", COLUMNS))
