"""Wake-up figures: settled reading, settling time from EN, READY time."""

from .signals import crossing, logic_half_level, settling_time
from .table import main, read_table

CHOPPER_PERIOD = 4e-6
TOLERANCE = 0.9e-3


def figures(table):
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    half = logic_half_level(table)
    enable = crossing(time, table["v(en)"], half, "rise")
    settle, final = settling_time(time, output, enable, CHOPPER_PERIOD, TOLERANCE)
    ready = crossing(time, table["v(ready)"], half, "rise", after=enable) - enable
    return {
        "vout_v": final,
        "settle_us": settle * 1e6,
        "ready_us": ready * 1e6,
        "ready_margin_us": (ready - settle) * 1e6,
    }


COLUMNS = ["time", "v(outp)", "v(outn)", "v(ready)", "v(en)"]

if __name__ == "__main__":
    main("wakeup", figures, lambda folder: read_table(folder / "wakeup.txt", COLUMNS))
