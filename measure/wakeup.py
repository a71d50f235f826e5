"""Wake-up figures: settled reading, settling time from EN, READY time, energy from EN to READY."""

from .signals import crossing, logic_half_level, settling_time, window_mean
from .table import MeasureError, main, read_table

CHOPPER_PERIOD = 4e-6
TOLERANCE = 0.9e-3


def supply_energy(time, current, supply, start, stop):
    """Energy delivered by a supply source between start and stop.

    ngspice gives a source's current into its positive terminal, so a source that delivers power reads negative.
    """
    if stop <= start:
        raise MeasureError(f"the energy window runs backwards ({start:g} to {stop:g} s)")
    return -window_mean(time, current * supply, start, stop) * (stop - start)


def figures(table):
    time = table["time"]
    output = table["v(outp)"] - table["v(outn)"]
    half = logic_half_level(table)
    enable = crossing(time, table["v(en)"], half, "rise")
    ready = crossing(time, table["v(ready)"], half, "rise", after=enable)

    # The final value is the mean over the run's last chopper period, which must come after READY.
    if time[-1] - ready < CHOPPER_PERIOD:
        raise MeasureError(f"the run ends {(time[-1] - ready) * 1e6:.2f} us after READY, "
                           f"less than a chopper period: move its stop time")
    settle, final = settling_time(time, output, enable, CHOPPER_PERIOD, TOLERANCE)
    energy = supply_energy(time, table["i(vdd)"], table["v(vdd)"], enable, ready)
    if energy <= 0:
        raise MeasureError(f"the supply took in {-energy * 1e9:.3g} nJ from EN to READY instead of delivering it")
    return {
        "vout_v": final,
        "settle_us": settle * 1e6,
        "ready_us": (ready - enable) * 1e6,
        "ready_margin_us": (ready - enable - settle) * 1e6,
        "energy_nj": energy * 1e9,
    }


COLUMNS = ["time", "v(outp)", "v(outn)", "v(ready)", "v(en)", "i(vdd)", "v(vdd)"]

if __name__ == "__main__":
    main("wakeup", figures, lambda folder: read_table(folder / "wakeup.txt", COLUMNS))
