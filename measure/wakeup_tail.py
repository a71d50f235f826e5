"""Wake-up with a Gm4 offset in A1A: the wake-up figures, and the ripple loop's settled correction.

Gm8 is taken from the settled state, as the difference of the two Gm8 drain currents over the held drive
v(hp) - v(hn), both averaged over the last chopper period.
"""

import numpy as np

from . import wakeup
from .signals import window_mean
from .table import MeasureError, main, read_table

CHOPPER_PERIOD = 4e-6
SMALLEST_DRIVE = 20e-3

HELD_P = "v(xdut.xcore.xa1a.xrrl.hp)"
HELD_N = "v(xdut.xcore.xa1a.xrrl.hn)"
GM8_A = "@m.xdut.xcore.xa1a.xrrl.xm8a.msky130_fd_pr__nfet_01v8[id]"
GM8_B = "@m.xdut.xcore.xa1a.xrrl.xm8b.msky130_fd_pr__nfet_01v8[id]"
GM4_A = "@m.xdut.xcore.xa1a.xlfp.xm4a.msky130_fd_pr__pfet_01v8_lvt[gm]"
COLUMNS = ["time", HELD_P, HELD_N, GM8_A, GM8_B, GM4_A]


def settled_gm8(time, drive, correction, period=CHOPPER_PERIOD):
    """Gm8 and the correction current over the last period, in SI units."""
    settled = time[-1] - period
    final_drive = window_mean(time, drive, settled, time[-1])
    if abs(final_drive) < SMALLEST_DRIVE:
        raise MeasureError(f"the settled held drive is only {final_drive * 1e3:.3g} mV, too small to give Gm8")
    final_correction = window_mean(time, correction, settled, time[-1])
    gm8 = final_correction / final_drive
    if gm8 <= 0:
        raise MeasureError("the correction current moves against the held drive")
    return gm8, final_correction


def figures(table):
    time = table["time"]
    drive = table[HELD_P] - table[HELD_N]
    correction = table[GM8_A] - table[GM8_B]
    gm8, final_correction = settled_gm8(time, drive, correction)
    gm4 = window_mean(time, table[GM4_A], time[-1] - CHOPPER_PERIOD, time[-1])
    return wakeup.figures(table) | {
        "gm4_us": gm4 * 1e6,
        "gm8_us": gm8 * 1e6,
        "correction_na": final_correction * 1e9,
    }


def read(folder):
    table = read_table(folder / "wakeup.txt", wakeup.COLUMNS)
    tail = read_table(folder / "tail.txt", COLUMNS)
    if len(tail["time"]) != len(table["time"]) or not np.array_equal(tail["time"], table["time"]):
        raise MeasureError("wakeup.txt and tail.txt have different time axes")
    return table | tail


if __name__ == "__main__":
    main("wakeup_tail", figures, read)
