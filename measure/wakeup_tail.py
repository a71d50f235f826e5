"""Wake-up with a Gm4 offset in A1A: the wake-up figures, and the step of Gm8's correction current at the fall of
rrl_fast, when the ripple loop goes from its wide to its narrow band.

Gm8 is taken from the settled state, as the difference of the two Gm8 drain currents over the held drive
v(hp) - v(hn), both averaged over the last chopper period. The step is that Gm8 times the change of the held
drive's one-period mean from the period before the fall to the second period after it, the first period that
holds only transfers of the hold capacitors made after the switch.
"""

import numpy as np

from . import wakeup
from .signals import crossing, logic_half_level, window_mean
from .table import MeasureError, main, read_table

CHOPPER_PERIOD = 4e-6
SMALLEST_DRIVE = 20e-3

FAST = "v(xdut.rrl_fast)"
HELD_P = "v(xdut.xcore.xa1a.xrrl.hp)"
HELD_N = "v(xdut.xcore.xa1a.xrrl.hn)"
GM8_A = "@m.xdut.xcore.xa1a.xrrl.xm8a.msky130_fd_pr__nfet_01v8[id]"
GM8_B = "@m.xdut.xcore.xa1a.xrrl.xm8b.msky130_fd_pr__nfet_01v8[id]"
GM4_A = "@m.xdut.xcore.xa1a.xlfp.xm4a.msky130_fd_pr__pfet_01v8_lvt[gm]"
COLUMNS = ["time", FAST, HELD_P, HELD_N, GM8_A, GM8_B, GM4_A]


def switch_step(time, fast, drive, correction, half, after=0.0, period=CHOPPER_PERIOD):
    """Gm8 from the settled state and the step of the correction current at the fall of fast, both in SI units."""
    fall = crossing(time, fast, half, "fall", after=after)
    settled = time[-1] - period
    if fall + 2 * period > settled:
        raise MeasureError("the run ends too soon after the fall of rrl_fast to see the step and the settled state")
    final_drive = window_mean(time, drive, settled, time[-1])
    if abs(final_drive) < SMALLEST_DRIVE:
        raise MeasureError(f"the settled held drive is only {final_drive * 1e3:.3g} mV, too small to give Gm8")
    final_correction = window_mean(time, correction, settled, time[-1])
    gm8 = final_correction / final_drive
    if gm8 <= 0:
        raise MeasureError("the correction current moves against the held drive")
    before = window_mean(time, drive, fall - period, fall)
    later = window_mean(time, drive, fall + period, fall + 2 * period)
    return gm8, gm8 * (later - before), final_correction


def figures(table):
    time = table["time"]
    half = logic_half_level(table)
    enable = crossing(time, table["v(en)"], half, "rise")
    drive = table[HELD_P] - table[HELD_N]
    correction = table[GM8_A] - table[GM8_B]
    gm8, step, final_correction = switch_step(time, table[FAST], drive, correction, half, after=enable)
    gm4 = window_mean(time, table[GM4_A], time[-1] - CHOPPER_PERIOD, time[-1])
    return wakeup.figures(table) | {
        "gm4_us": gm4 * 1e6,
        "gm8_us": gm8 * 1e6,
        "correction_na": final_correction * 1e9,
        "switch_step_na": step * 1e9,
    }


def read(folder):
    table = read_table(folder / "wakeup.txt", wakeup.COLUMNS)
    tail = read_table(folder / "tail.txt", COLUMNS)
    if len(tail["time"]) != len(table["time"]) or not np.array_equal(tail["time"], table["time"]):
        raise MeasureError("wakeup.txt and tail.txt have different time axes")
    return table | tail


if __name__ == "__main__":
    main("wakeup_tail", figures, read)
