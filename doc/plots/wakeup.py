"""Draws the wake-up plot from a wakeup bench run folder.

Usage: python3 doc/plots/wakeup.py RUN_FOLDER OUTPUT.png "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure.signals import crossing, logic_half_level, moving_mean  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402
from measure.wakeup import CHOPPER_PERIOD, COLUMNS, TOLERANCE, figures  # noqa: E402

def main(folder, output, caption):
    path = Path(folder) / "wakeup.txt"
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    table = read_table(path, COLUMNS)
    result = figures(table)
    time = table["time"] * 1e6
    differential = table["v(outp)"] - table["v(outn)"]
    final = result["vout_v"]
    enable = crossing(table["time"], table["v(en)"], logic_half_level(table), "rise") * 1e6
    settled = enable + result["settle_us"]
    ends, means = moving_mean(table["time"], differential, CHOPPER_PERIOD, CHOPPER_PERIOD / 200)

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True, height_ratios=[3, 2, 1.4])
    top.plot(time, differential, linewidth=0.8)
    top.axhline(final, color="grey", linewidth=0.5)
    top.set_ylabel("OUTP - OUTN (V)")
    top.set_ylim(-0.1, 1.0)
    top.set_title(caption, fontsize=9)

    middle.plot(time, (differential - final) * 1e3, linewidth=0.5, color="tab:blue", alpha=0.4, label="output")
    middle.plot(ends * 1e6, (means - final) * 1e3, linewidth=0.9, color="tab:blue", label="one-period mean")
    middle.axhspan(-TOLERANCE * 1e3, TOLERANCE * 1e3, color="tab:green", alpha=0.15, linewidth=0,
                   label=f"+-{TOLERANCE * 1e3:.1f} mV of {final:.4f} V")
    middle.axvline(settled, color="grey", linewidth=0.6, linestyle="--")
    middle.set_ylim(-4, 4)
    middle.set_ylabel("from final (mV)")
    middle.legend(loc="lower right", fontsize=7)
    middle.text(settled, 3.3, f" settled {result['settle_us']:.1f} us after EN", fontsize=7, va="top")

    bottom.plot(time, table["v(en)"], label="EN", linewidth=0.8)
    bottom.plot(time, table["v(ready)"], label=f"READY ({result['ready_us']:.1f} us)", linewidth=0.8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except MeasureError as error:
        sys.exit(f"wakeup plot: {error}")
