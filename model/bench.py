"""The model bench: transistor runs at the corner through the signoff header and netlist, then the model."""

import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import signals
from measure.model import equivalent_time_constant, input_noise, plateau_readings, time_constant
from measure.noise import LOW_CORE, SCHEMATIC, drawn_groups
from measure.startup import start_time
from measure.table import MeasureError, read_raw, read_table, report

from . import kolbri

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUFFERS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]

# Trim conditions and the tester's two imbalances
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 1.8
TRIAL_CODE = 14
LOW, HIGH = -12e-3, 12e-3

# Gain sweep timing. With C3 in reset the first stage settles with a time constant of 3 to 4 us.
POWER_UP = 60e-6
CODE_STEP = 20e-6
LONG_STEP = 30e-6
LEVEL_STEP = 40e-6
# Steps of 0.3 V at code 31 and ss_cold still lag by about 20 uV after 40 us, enough to show as nonlinearity.
LINEARITY_STEP = 60e-6
CODE_EDGE = 20e-9
FINE_STEP = 0.5e-6
FINE_WINDOW = 10e-6
RELEASE_STEP = 80e-6
ARM_EDGE = 100e-9
LINEARITY_LEVELS = [15e-3, 10e-3, 5e-3, 0.0, -5e-3, -10e-3, -15e-3]

# Wake-up deck. It stops well after the output has settled, but not at READY: the final value read at 74 us
# is the one read after READY to a few tens of uV at every corner.
WAKEUP_INPUT = 20e-3
WAKEUP_CODE = 14
WAKEUP_STOP = 74e-6
SETTLED_TAIL = 36e-6

# The sequencer's reset synchronizer has two flip-flops.
SYNC_STAGES = 2

# Noise. Above about 500 Hz the input-referred noise rises again as the first stage's loop gain falls.
FLICKER_FIT_BAND = (0.5, 500.0)

# Noise record and trim Monte Carlo
RECORD_SECONDS = 200.0
RECORD_RATE = 200.0
SEED = 1
SENSORS = 100_000


class BenchError(Exception):
    """A transistor run that failed or left no usable output."""


@dataclass
class Plateau:
    code: int
    level: float  # nominal bridge imbalance, V
    duration: float
    released: bool = False  # C3 out of reset
    end: float = 0.0


def sweep(corner):
    """Plateaus of one gain run: every code at the high level, codes 0, 14 and 31 at the low level as well.

    At the corner's own conditions code 31 is also stepped across the full output range, and the last plateau
    releases C3 at the trial code.
    """
    plateaus = [Plateau(0, LOW, POWER_UP), Plateau(0, HIGH, LEVEL_STEP)]
    plateaus += [Plateau(code, HIGH, LONG_STEP if code == TRIAL_CODE else CODE_STEP) for code in range(1, kolbri.CODES)]
    if corner:
        plateaus += [Plateau(kolbri.CODES - 1, level, LINEARITY_STEP) for level in LINEARITY_LEVELS]
    plateaus += [Plateau(kolbri.CODES - 1, LOW, LEVEL_STEP), Plateau(TRIAL_CODE, LOW, LEVEL_STEP)]
    if corner:
        plateaus.append(Plateau(TRIAL_CODE, LOW, RELEASE_STEP, released=True))
    end = 0.0
    for plateau in plateaus:
        end += plateau.duration
        plateau.end = end
    return plateaus


def stimulus(plateaus, supply, resolve_step=False):
    """Code sources and the moving bridge arm for a list of plateaus."""
    lines = []
    for bit in range(5):
        points = [(0.0, supply * (plateaus[0].code >> bit & 1))]
        for before, after in zip(plateaus, plateaus[1:]):
            old, new = before.code >> bit & 1, after.code >> bit & 1
            if old != new:
                points += [(before.end, supply * old), (before.end + CODE_EDGE, supply * new)]
        lines.append(f"vcode{bit} code{bit} 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")")
    arm = f"{kolbri.bridge_arm(plateaus[0].level):.12g}"
    points = [(0.0, 0.0)]
    for before, after in zip(plateaus, plateaus[1:]):
        if after.level != before.level:
            change = kolbri.bridge_arm(after.level) - kolbri.bridge_arm(before.level)
            arm += f" + ({change:.12g})*min(max((time - {before.end:.9g})/{ARM_EDGE:g}, 0), 1)"
            points += [(before.end, 0.0), (before.end + ARM_EDGE, 0.0)]
    # An arm set from a node voltage broke the power-down operating point, so the arm follows time itself.
    lines.append(f"rarm inp 0 r='{kolbri.ARM:g}*(1 + {arm})'")

    reset = [(0.0, supply)]
    for before, after in zip(plateaus, plateaus[1:]):
        if after.released != before.released:
            reset += [(before.end, supply * (not before.released)),
                      (before.end + CODE_EDGE, supply * (not after.released))]
    lines.append("vlfp lfp_src 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in reset) + ")")

    # This source only gives the transient its breakpoints: at the arm's edges, and if asked densely over the
    # trial code's step, whose time constant the 2 us steps of the rest of the run would shorten.
    if resolve_step:
        start = step_start(plateaus)
        points += [(time, 0.0) for time in start + FINE_STEP * np.arange(1, int(round(FINE_WINDOW / FINE_STEP)) + 1)]
        points.sort()
    lines.append("vbreak breakpoints 0 pwl(" + " ".join(f"{t:.9g} {v:g}" for t, v in points) + ")")
    return "\n".join(lines) + "\n"


def step_start(plateaus):
    """Start of the step from the code below the trial code to the trial code."""
    return next(before.end for before, after in zip(plateaus, plateaus[1:])
                if (before.code, after.code) == (TRIAL_CODE - 1, TRIAL_CODE))


# Decks and runs

def kit_buffers(netlist):
    """The kit's buffer cells that the decks use and the signoff netlist does not hold."""
    library = KIT_CELLS.read_text()
    found = []
    for name in BUFFERS:
        if re.search(rf"(?im)^\.subckt {name}\s", netlist):
            continue
        match = re.search(rf"(?ims)^\.subckt {name}\s.*?^\.ends", library)
        if not match:
            raise BenchError(f"{name} is not in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def conditions(header, netlist, folder, temperature=None, supply=None):
    """The lines that every deck starts with: signoff's header and netlist, and the trim conditions if asked."""
    lines = [f".include {header}"]
    if temperature is not None:
        # A later .temp and .param replace the header's own.
        lines += [f".temp {temperature}", f".param vdd={supply}"]
    lines += [f".include {netlist}", f".include {folder / 'kit_cells.spice'}", f".include {folder / 'kolbri.spice'}",
              f".include {folder / 'code_decoder.spice'}"]
    return "\n".join(lines) + "\n"


def run_deck(template, folder, lines, fields=None, stimulus_text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conditions.spice").write_text(lines)
    if stimulus_text is not None:
        (folder / "stimulus.spice").write_text(stimulus_text)
    deck = (ROOT / "benches" / template).read_text()
    for name, value in (fields or {}).items():
        deck = deck.replace(f"@{name}@", value)
    if "@" in deck:
        raise BenchError(f"{template} has a field left unfilled")
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "Timestep too small" in line
              or "Unable to open" in line]
    if done.returncode or failed:
        reason = failed[0] if failed else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed on {folder / 'deck.sp'}: {reason}")
    return text


GAIN_COLUMNS = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(xdut.xcore.outa)", "v(xdut.xcore.outb)"]
BIAS_COLUMNS = ["time", "v(vdd)", "v(en)", "v(clk)", "v(bias_ok)", "v(clk_ok)", "i(vam1)", "i(vam2)"]
WAKEUP_COLUMNS = ["time", "v(outp)", "v(outn)", "v(ready)", "v(en)", "v(xdut.lfp_rst)"]


def run_all(folder, header, netlist, supply, temperature):
    """Every transistor run of the bench.

    The gain sweep is repeated at the trim conditions unless they are the corner's own.
    """
    (folder / "kit_cells.spice").write_text(kit_buffers(netlist.read_text()))
    # Each run gets its own copy of the sequencer image, named relative to the deck folders (ngspice runs in
    # folder/<deck>). ngspice lower-cases the d_cosim path, so an absolute path through a folder whose name has
    # capitals (a mktemp clone) is not found and the sequencer never runs.
    shutil.copy(ROOT / "build/sequencer.vvp", folder / "sequencer.vvp")
    macro = (ROOT / "spice/kolbri.spice").read_text().replace("$ROOT/build/sequencer.vvp", "../sequencer.vvp")
    if "$ROOT" in macro:
        raise BenchError("spice/kolbri.spice names a file under $ROOT other than the sequencer image")
    (folder / "kolbri.spice").write_text(macro)
    shutil.copy(ROOT / "build/spice/code_decoder.spice", folder / "code_decoder.spice")
    lines = conditions(header, netlist, folder)
    plateaus = sweep(corner=True)
    run_deck("model_gain.sp", folder / "gain_corner", lines, {"stop": f"{plateaus[-1].end:.9g}"},
             stimulus(plateaus, supply, resolve_step=True))
    if (temperature, supply) != (TRIM_TEMPERATURE, TRIM_SUPPLY):
        plateaus = sweep(corner=False)
        trim = conditions(header, netlist, folder, TRIM_TEMPERATURE, TRIM_SUPPLY)
        run_deck("model_gain.sp", folder / "gain_trim", trim, {"stop": f"{plateaus[-1].end:.9g}"},
                 stimulus(plateaus, TRIM_SUPPLY))
    run_deck("model_noise.sp", folder / "noise", lines)
    run_deck("model_bias.sp", folder / "bias", lines)
    run_deck("model_wakeup.sp", folder / "wakeup", lines, {"stop": f"{WAKEUP_STOP:.9g}"})


def read_runs(folder, netlist=None):
    """The model's parameters from what the runs in a bench folder wrote."""
    plateaus = sweep(corner=True)
    corner = gain_parameters(plateaus, read_gain(folder / "gain_corner" / "gain.txt", plateaus), resolved_step=True)
    trim = corner
    if (folder / "gain_trim").is_dir():
        plateaus = sweep(corner=False)
        trim = gain_parameters(plateaus, read_gain(folder / "gain_trim" / "gain.txt", plateaus))
    return {
        "corner": corner,
        "trim": trim,
        "trim_at_corner": trim is corner,
        "noise": noise_spectrum(folder / "noise" / "noise.raw", (netlist or folder / "cells.spice").read_text()),
        "startup": startup(read_table(folder / "bias" / "bias.txt", BIAS_COLUMNS)),
        "wakeup": wakeup_readings(read_table(folder / "wakeup" / "wakeup.txt", WAKEUP_COLUMNS)),
    }


def read_gain(path, plateaus):
    table = read_table(path, GAIN_COLUMNS)
    if table["time"][-1] < plateaus[-1].end * (1 - 1e-9):
        raise MeasureError(f"{path} stops at {table['time'][-1]:g} s, before the sweep's end")
    return table


def gain_parameters(plateaus, table, resolved_step=False):
    """Every code's total and first-stage gain, the offsets and the trim readings, with C3 in reset.

    Where the run resolved the trial code's step, its time constant as well, and where it released C3, the
    ratio of the output with the integrator running to the output without it, and the integrator's time constant.
    """
    time = table["time"]
    ends = [plateau.end for plateau in plateaus]
    output = table["v(outp)"] - table["v(outn)"]
    inputs = plateau_readings(time, table["v(inp)"] - table["v(inn)"], ends)
    outputs = plateau_readings(time, output, ends)
    first_stage = plateau_readings(time, table["v(xdut.xcore.outa)"] - table["v(xdut.xcore.outb)"], ends)
    held = np.array([not plateau.released for plateau in plateaus])
    codes = np.array([plateau.code for plateau in plateaus])
    slopes, intercepts = [], []
    for code in sorted(set(codes)):
        chosen = (codes == code) & held
        if len(set(np.round(inputs[chosen], 6))) > 1:
            slope, intercept = np.polyfit(inputs[chosen], outputs[chosen], 1)
            slopes.append(slope)
            intercepts.append(intercept)
    input_offset, output_offset = kolbri.stage_offsets(slopes, intercepts)
    gains, second_stage = np.zeros(kolbri.CODES), np.zeros(kolbri.CODES)
    for index, plateau in enumerate(plateaus):
        if plateau.level == HIGH and held[index]:
            gains[plateau.code] = kolbri.code_gains(inputs[index], outputs[index], input_offset, output_offset)
            second_stage[plateau.code] = outputs[index] / first_stage[index]
    if np.any(gains <= 0) or np.any(second_stage <= 0):
        raise BenchError("a code has no reading at the high level, or a gain that is not positive")
    readings = {plateau.level: outputs[index] for index, plateau in enumerate(plateaus)
                if plateau.code == TRIAL_CODE and held[index]}
    linear = (codes == kolbri.CODES - 1) & held & np.isin([plateau.level for plateau in plateaus], LINEARITY_LEVELS)
    found = {
        "gains": gains,
        "first_stage_gains": gains / second_stage,
        "input_offset": input_offset,
        "output_offset": output_offset,
        "trim_outputs": (readings[LOW], readings[HIGH]),
        "linearity": (inputs[linear], outputs[linear]),
    }
    if resolved_step:
        start = step_start(plateaus)
        found["time_constant"] = time_constant(time, output, start, next(p.end for p in plateaus if p.end > start))
    released = np.flatnonzero(~held)
    if len(released):
        index = released[0]
        before, plateau = plateaus[index - 1], plateaus[index]
        if index == 0 or (before.code, before.level) != (plateau.code, plateau.level):
            raise BenchError("C3 must be released on the code and level of the plateau before")
        found["integrator_ratio"] = outputs[index] / outputs[index - 1]
        found["integrator_time_constant"] = equivalent_time_constant(time, output, before.end, plateau.end)
    return found


def noise_spectrum(path, netlist):
    """Input-referred noise of the lowest-gain code, with the Gm4 pairs found in the schematic or extracted mpamp."""
    drawn = drawn_groups(netlist)
    pairs, pair_devices = (drawn[0]["gm4_pairs"], drawn[1]) if drawn else (SCHEMATIC["gm4_pairs"], 2)
    return input_noise(read_raw(path), LOW_CORE, pairs, pair_devices)


def startup(table):
    """Bias and clock start-up from EN: the dead time until both measured bias currents stay within 10 % of their
    final values, the time at which bias_ok and clk_ok are both high, and the clock's rising edges."""
    time = table["time"]
    half = table["v(vdd)"].max() / 2
    enable = signals.crossing(time, table["v(en)"], half, "rise")
    dead = max(start_time(time, table[name], enable) for name in ("i(vam1)", "i(vam2)"))
    armed = max(signals.crossing(time, table[name], half, "rise", after=enable) for name in ("v(bias_ok)", "v(clk_ok)"))
    high = table["v(clk)"] > half
    edges = [signals.crossing(time, table["v(clk)"], half, "rise", after=time[index])
             for index in np.flatnonzero(~high[:-1] & high[1:])]
    return {"dead_time": dead, "armed": armed - enable, "clock_edges": np.array(edges) - enable}


def rtl_parameter(name, source=ROOT / "rtl/sequencer.sv"):
    """The default of one integer parameter of the sequencer, read from its RTL."""
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", Path(source).read_text())
    if not match:
        raise BenchError(f"no {name} parameter in {source}")
    return int(match.group(1))


def hold_cycles(source=ROOT / "rtl/sequencer.sv"):
    """The sequencer's default HOLD_CYCLES, read from its RTL."""
    return rtl_parameter("HOLD_CYCLES", source)


def wakeup_readings(table):
    """Settling time from EN and final value as the wakeup bench reads them.

    The final value is the mean of the run's last chopper period, so the run must go on well past settling.
    """
    time = table["time"]
    half = signals.logic_half_level(table)
    enable = signals.crossing(time, table["v(en)"], half, "rise")
    settle, final = signals.settling_time(time, table["v(outp)"] - table["v(outn)"], enable, kolbri.CHOPPER_PERIOD,
                                          kolbri.SETTLING_TOLERANCE)
    tail = time[-1] - enable - settle
    if tail < SETTLED_TAIL:
        raise MeasureError(f"the run ends {tail * 1e6:.1f} us after settling, less than {SETTLED_TAIL * 1e6:.0f} us")
    release = signals.crossing(time, table["v(xdut.lfp_rst)"], half, "fall", after=enable)
    return {"settle_us": settle * 1e6, "vout_v": final, "release_us": (release - enable) * 1e6}


# Model

def model_figures(parameters, record_seconds=RECORD_SECONDS, sensors=SENSORS):
    """The model's figures from the parameters of the runs."""
    trim, corner, wakeup = parameters["trim"], parameters["corner"], parameters["wakeup"]
    figures = {}

    # trim at 27 C and 1.8 V, judged there and at the corner
    imbalances = (kolbri.bridge_imbalance(kolbri.bridge_arm(LOW)), kolbri.bridge_imbalance(kolbri.bridge_arm(HIGH)))
    measured, offset = kolbri.tester_reading(imbalances, trim["trim_outputs"])
    spreads = kolbri.sensor_spreads(sensors, SEED)
    trim_error, codes = kolbri.trim_errors(trim["gains"], measured, TRIAL_CODE, spreads)
    corner_error, _ = kolbri.trim_errors(corner["gains"], measured, TRIAL_CODE, spreads)
    figures["gain_error_pct"] = abs(kolbri.worst([trim_error, corner_error])) * 100
    figures["model_gain_error_trim_pct"] = kolbri.worst(trim_error) * 100
    figures["model_gain_error_corner_pct"] = kolbri.worst(corner_error) * 100
    figures["model_trim_gain"] = measured
    figures["model_trim_offset_uv"] = offset * 1e6
    figures["model_lowest_code"] = int(codes.min())
    figures["model_highest_code"] = int(codes.max())
    figures["transistor_gain_code0"] = corner["gains"][0]
    figures["transistor_gain_code14"] = corner["gains"][TRIAL_CODE]
    figures["transistor_gain_code31"] = corner["gains"][-1]
    figures["transistor_second_stage_gain"] = corner["gains"][TRIAL_CODE] / corner["first_stage_gains"][TRIAL_CODE]
    steps = np.diff(np.log(corner["gains"]))
    figures["transistor_largest_code_step_pct"] = float(np.expm1(steps.max()) * 100)
    figures["transistor_smallest_code_step_pct"] = float(np.expm1(steps.min()) * 100)

    # wake-up
    start = parameters["startup"]
    release = kolbri.release_time(start["clock_edges"], start["armed"], SYNC_STAGES, hold_cycles())
    held = corner["gains"][WAKEUP_CODE] * (kolbri.bridge_imbalance(kolbri.bridge_arm(WAKEUP_INPUT))
                                           + corner["input_offset"]) + corner["output_offset"]
    final = held * corner["integrator_ratio"]
    slowest = max(corner["time_constant"], corner["integrator_time_constant"])
    grid = np.arange(0, release + 40 * slowest, kolbri.CHOPPER_PERIOD / 400)
    output = kolbri.wakeup_output(grid, start["dead_time"], corner["time_constant"], held, final, release,
                                  corner["integrator_time_constant"])
    settle = kolbri.settling_time(grid, output, final)
    figures["model_vout_v"] = final
    figures["model_settle_us"] = settle * 1e6
    figures["transistor_dead_time_us"] = start["dead_time"] * 1e6
    figures["model_release_us"] = release * 1e6
    figures["transistor_time_constant_us"] = corner["time_constant"] * 1e6
    figures["transistor_integrator_time_constant_us"] = corner["integrator_time_constant"] * 1e6
    figures["transistor_integrator_gain_ppm"] = (corner["integrator_ratio"] - 1) * 1e6
    figures["transistor_vout_v"] = wakeup["vout_v"]
    figures["transistor_settle_us"] = wakeup["settle_us"]
    figures["transistor_release_us"] = wakeup["release_us"]
    figures["settle_agreement_pct"] = abs(settle * 1e6 - wakeup["settle_us"]) / wakeup["settle_us"] * 100

    # input offset of the gain sweep
    figures["transistor_input_offset_uv"] = corner["input_offset"] * 1e6

    # noise
    frequency, density = parameters["noise"]
    white, corner_frequency = kolbri.flicker_fit(frequency, density, FLICKER_FIT_BAND)
    figures["model_noise_white_nv"] = white * 1e9
    figures["model_noise_corner_hz"] = corner_frequency
    figures["transistor_noise_band_nv"] = np.sqrt(kolbri.band_density(frequency, density)) * 1e9
    _, record = kolbri.noise_record(frequency, density, record_seconds, RECORD_RATE, SEED)
    figures["model_noise_record_rms_nv"] = float(np.std(record)) * 1e9
    figures["transistor_noise_band_rms_nv"] = np.sqrt(kolbri.band_density(frequency, density)
                                                 * (kolbri.NOISE_BAND[1] - kolbri.NOISE_BAND[0])) * 1e9

    # linearity over the full output range, from the code 31 steps
    transfer = kolbri.transfer_fit(*corner["linearity"])
    figures["model_inl_pct"] = kolbri.inl_percent(transfer)
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        supply, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: the corner's settings are missing or unreadable ({error})")
    try:
        run_all(folder, header, netlist, supply, temperature)
        parameters = read_runs(folder, netlist)
        figures = model_figures(parameters)
    except (BenchError, MeasureError, kolbri.ModelError, OSError) as error:
        sys.exit(f"model: {error}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: model_* figures come from the Python model, transistor_* from ngspice on this corner's netlist")
    print("note: the noise figures are .noise estimates with the choppers held and the Gm4 pairs' 1/f taken out")
    print("note: the trim reads at 27 C and 1.8 V on this corner's process"
          + (", which are the corner's own conditions" if parameters["trim_at_corner"] else ""))
    print(f"note: ngspice used {cpu.ru_utime + cpu.ru_stime:.0f} CPU-seconds")
    try:
        report(figures)
    except MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
