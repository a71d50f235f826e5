"""Offset and ripple of one mismatch sample, read in the five chopper periods where READY rises.

The temperature loop takes its reading as soon as READY rises, so both figures are taken in that window and not
at the end of a long run. The deck has no sequencer, so it prints the window's start, SETTLE_CYCLES periods after
the release. Offset is the magnitude of the output averaged over whole chopper periods, referred to the input
through the nominal total gain. Ripple is the first stage's differential output, peak to peak after a straight
line through the period means takes out the last of the settling, referred through the nominal first-stage gain.
The same reading of the macro's output, referred through the total gain, is printed beside it for the datasheet,
where the second stage has taken out what the two amplifiers share.
"""

import math
import re

from .signals import ripple, window_mean
from .table import MeasureError, main, read_table

CHOPPER_PERIOD = 4e-6
PERIODS = 5
FIRST_STAGE_GAIN = 12.0  # code 0
TOTAL_GAIN = 3 * FIRST_STAGE_GAIN

WINDOW = re.compile(r"(?m)^window_start_us = (.*)$")
FALLBACK = re.compile(r"Transient op (started|finished)")


def window_start(log):
    """Start of the reading window in seconds, from the run's ngspice log.

    The loops must start from a true DC point, so a log that shows ngspice's transient fallback fails.
    """
    if FALLBACK.search(log):
        raise MeasureError("the operating point came from ngspice's transient fallback, not from a DC solution")
    found = WINDOW.findall(log)
    if len(found) != 1:
        raise MeasureError(f"the log gives {len(found)} reading windows, not one")
    try:
        start = float(found[0]) * 1e-6
    except ValueError:
        raise MeasureError(f"the reading window is not a number: {found[0]}") from None
    if not math.isfinite(start) or start <= 0:
        raise MeasureError(f"the reading window starts at {found[0]} us")
    return start


def figures(table, start):
    time = table["time"]
    stop = start + PERIODS * CHOPPER_PERIOD
    output = table["v(outp)"] - table["v(outn)"]
    first_stage = table["v(xdut.xcore.outa)"] - table["v(xdut.xcore.outb)"]
    return {
        "offset_uv": abs(window_mean(time, output, start, stop)) / TOTAL_GAIN * 1e6,
        "ripple_uvpp": ripple(time, first_stage, start, stop, CHOPPER_PERIOD) / FIRST_STAGE_GAIN * 1e6,
        "ripple_output_uvpp": ripple(time, output, start, stop, CHOPPER_PERIOD) / TOTAL_GAIN * 1e6,
    }


COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.xcore.outa)", "v(xdut.xcore.outb)"]


def read(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} was not written")
    start = window_start(log.read_text(errors="replace"))
    return read_table(folder / "mismatch.txt", COLUMNS), start


if __name__ == "__main__":
    main("mismatch", lambda run: figures(*run), read)
