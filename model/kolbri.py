"""Error and noise model of Kolbri, with parameters from the model bench's transistor runs."""

import math

import numpy as np

# Design constants of the specification
CODES = 32
LOWEST_FIRST_STAGE_GAIN = 12.0
GAIN_RANGE = 5 / 3
FULL_SCALE = 0.9  # V differential, each side of zero
SPAN = 20e-3  # V at the input, each side of zero, nominal sensor
EXCITATION = 1.2
ARM = 10e3
SENSOR_SPREAD = 0.25
CHOPPER_PERIOD = 4e-6
SETTLING_TOLERANCE = 0.9e-3
NOISE_BAND = (0.5, 50.0)


class ModelError(Exception):
    """A figure that the model cannot give from the parameters it was handed."""


# Gain code table and bridge

def table_gain(code):
    """Nominal first-stage gain of a code: 12 (5/3)^(code/31)."""
    return LOWEST_FIRST_STAGE_GAIN * GAIN_RANGE ** (np.asarray(code) / (CODES - 1))


def bridge_imbalance(arm):
    """Differential bridge output when one arm is moved by the fraction arm: E (1 + a)/(2 + a) - E/2."""
    return EXCITATION * np.asarray(arm) / (2 * (2 + np.asarray(arm)))


def bridge_arm(imbalance):
    """The arm fraction that gives an imbalance, the inverse of bridge_imbalance."""
    return 4 * np.asarray(imbalance) / (EXCITATION - 2 * np.asarray(imbalance))


def sensor_span(spread):
    """Bridge output between the ends of the temperature span, for a sensor whose sensitivity is off by spread.

    A nominal sensor moves its arm to the fractions that give +-20 mV, and a sensor with spread s moves it
    (1 + s) times as far, so its span is not exactly (1 + s) times 40 mV.
    """
    scale = 1 + np.asarray(spread)
    return bridge_imbalance(scale * bridge_arm(SPAN)) - bridge_imbalance(scale * bridge_arm(-SPAN))


def required_gain(spread):
    """Total gain that maps the sensor's span onto +-0.9 V."""
    return 2 * FULL_SCALE / sensor_span(spread)


def sensor_spreads(count, seed):
    """Fixed-seed uniform draw over +-25 %, with both ends of the range added."""
    draw = np.random.default_rng(seed).uniform(-SENSOR_SPREAD, SENSOR_SPREAD, count)
    return np.concatenate(([-SENSOR_SPREAD, SENSOR_SPREAD], draw))


# Production trim

def tester_reading(imbalances, outputs):
    """Gain and input-referred offset from two outputs read at two known imbalances."""
    (low, high), (output_low, output_high) = imbalances, outputs
    if high == low:
        raise ModelError("the two trim imbalances are equal")
    gain = (output_high - output_low) / (high - low)
    if gain <= 0:
        raise ModelError(f"the trim reading gives a gain of {gain:.4g}")
    return gain, (output_low - gain * low) / gain


def pick_code(measured_gain, trial_code, target):
    """The code whose gain, scaled from the trial code's reading by the code table, is nearest the target.

    The tester knows only its reading at the trial code and the nominal table, not each code's true gain.
    A target outside the range gives the end code.
    """
    codes = np.arange(CODES)
    predicted = measured_gain * table_gain(codes) / table_gain(trial_code)
    distance = np.abs(np.log(predicted[None, :] / np.atleast_1d(target)[:, None]))
    return np.argmin(distance, axis=1)


def trim_errors(true_gains, measured_gain, trial_code, spreads):
    """Relative gain error of each trimmed sensor: true gain of its code over the gain its span needs, less 1."""
    target = required_gain(spreads)
    codes = pick_code(measured_gain, trial_code, target)
    return np.asarray(true_gains)[codes] / target - 1, codes


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.ravel(errors)
    if not len(errors) or not np.all(np.isfinite(errors)):
        raise ModelError("no finite gain error to judge")
    return float(errors[np.argmax(np.abs(errors))])


# Offsets and gains of a sweep

def stage_offsets(slopes, intercepts):
    """First-stage input offset and output offset from the zero-input outputs of codes read at two levels.

    A code's zero-input output is its gain times the input offset, plus an output offset that no code changes.
    """
    slopes, intercepts = np.asarray(slopes, float), np.asarray(intercepts, float)
    if len(slopes) < 2 or np.ptp(slopes) <= 0:
        raise ModelError("the offsets need codes of two different gains read at two levels")
    (input_offset, output_offset), *_ = np.linalg.lstsq(np.column_stack((slopes, np.ones_like(slopes))), intercepts,
                                                         rcond=None)
    return float(input_offset), float(output_offset)


def code_gains(inputs, outputs, input_offset, output_offset):
    """Gain of each code from one reading each, with the offsets taken out."""
    return (np.asarray(outputs) - output_offset) / (np.asarray(inputs) + input_offset)


# Wake-up

def release_time(clock_edges, armed, sync_stages, hold_cycles):
    """Release of C3 and C5: the clock edge that ends the hold, counting from the first edge after the sequencer is
    armed (EN, bias_ok and clk_ok all high) through the synchronizer and the hold cycles."""
    edges = np.asarray(clock_edges)[np.asarray(clock_edges) > armed]
    count = sync_stages + hold_cycles
    if len(edges) < count:
        raise ModelError(f"{len(edges)} clock edges after the sequencer is armed, not the {count} of the hold")
    return float(edges[count - 1])


def wakeup_output(time, dead_time, time_constant, held, final, release, integrator_time_constant):
    """The output after EN, with both integrators held until the release.

    It holds still for the dead time and then approaches the first stage's own closed-loop value (held) with its
    time constant. From the release on, the integrator moves it on to the final value with its own time constant.
    """
    if min(time_constant, integrator_time_constant) <= 0:
        raise ModelError(f"time constants of {time_constant:g} and {integrator_time_constant:g} s")
    time = np.asarray(time)
    first_stage = held * -np.expm1(-np.clip(time - dead_time, 0, None) / time_constant)
    integrator = (final - held) * -np.expm1(-np.clip(time - release, 0, None) / integrator_time_constant)
    return first_stage + integrator


def settling_time(time, output, final, period=CHOPPER_PERIOD, tolerance=SETTLING_TOLERANCE):
    """Time from EN (time zero) until the output, averaged over one period, stays within the tolerance of final.

    The output is sampled on the uniform grid time, from zero, and must end settled.
    """
    time, output = np.asarray(time), np.asarray(output)
    step = time[1] - time[0]
    width = int(round(period / step))
    if width < 2 or len(time) <= width or not np.allclose(np.diff(time), step):
        raise ModelError("the model's output needs a uniform grid longer than one period")
    area = np.concatenate(([0.0], np.cumsum((output[1:] + output[:-1]) / 2 * step)))
    means = (area[width:] - area[:-width]) / (width * step)
    outside = np.flatnonzero(np.abs(means - final) > tolerance)
    if len(outside) and outside[-1] == len(means) - 1:
        raise ModelError("the model's output has not settled by the end of its grid")
    return float(time[width:][outside[-1] + 1] if len(outside) else time[width])


# Noise

def flicker_fit(frequency, density, band):
    """White level and 1/f corner of S(f) = W^2 (1 + fc / f), fitted to a power density over a band."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ModelError(f"fewer than 4 noise points between {band[0]:g} and {band[1]:g} Hz")
    (white, flicker), *_ = np.linalg.lstsq(np.column_stack((np.ones(np.count_nonzero(inside)), 1 / frequency[inside]))
                                           / density[inside, None], np.ones(np.count_nonzero(inside)), rcond=None)
    if white <= 0 or flicker < 0:
        raise ModelError("the noise spectrum does not fit a white level with a 1/f part")
    return math.sqrt(white), flicker / white


def band_density(frequency, density, band=NOISE_BAND):
    """Mean power density over the band, from the spectrum interpolated on a log scale."""
    grid = np.linspace(band[0], band[1], 2001)
    return float(np.mean(interpolated(frequency, density, grid)))


def interpolated(frequency, density, grid):
    frequency, density = np.asarray(frequency), np.asarray(density)
    if grid.min() < frequency.min() * 0.999 or grid.max() > frequency.max() * 1.001:
        raise ModelError(f"the spectrum covers {frequency.min():g} to {frequency.max():g} Hz, not the band asked")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def noise_record(frequency, density, duration, rate, seed, band=NOISE_BAND):
    """A fixed-seed time record whose spectrum is the given one inside the band and zero outside it."""
    count = int(round(duration * rate))
    bins = np.fft.rfftfreq(count, 1 / rate)
    inside = (bins >= band[0]) & (bins <= band[1])
    amplitude = np.zeros_like(bins)
    amplitude[inside] = np.sqrt(interpolated(frequency, density, bins[inside]) * rate * count / 4)
    generator = np.random.default_rng(seed)
    spectrum = amplitude * (generator.standard_normal(len(bins)) + 1j * generator.standard_normal(len(bins)))
    return np.arange(count) / rate, np.fft.irfft(spectrum, count)


# Linearity

def transfer_fit(inputs, outputs, order=3):
    """Output as a polynomial of the input, from a stepped sweep at one code."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    if len(inputs) < order + 2:
        raise ModelError(f"{len(inputs)} points cannot fit a polynomial of order {order} with a residue")
    return np.polynomial.Polynomial.fit(inputs, outputs, order).convert()


def inl_percent(transfer, full_scale=FULL_SCALE, points=401):
    """Largest distance of the transfer from its end-point line between the inputs that give -+full scale.

    The output range is the same at every code once trimmed, so one code's transfer stands for all of them.
    """
    def real_roots(level):
        roots = (transfer - level).roots()
        return roots[np.abs(roots.imag) <= 1e-9 * np.abs(roots)].real

    zero = real_roots(0.0)
    if not len(zero):
        raise ModelError("the transfer never crosses zero")
    middle = zero[np.argmin(np.abs(zero))]
    below, above = real_roots(-full_scale), real_roots(full_scale)
    below, above = below[below < middle], above[above > middle]
    if not len(below) or not len(above):
        raise ModelError(f"the transfer does not reach -+{full_scale:g} V on either side of zero")
    ends = [below.max(), above.min()]
    if np.any(transfer.deriv()(np.linspace(ends[0], ends[1], points)) <= 0):
        raise ModelError("the transfer is not monotonic over the full scale")
    inputs = np.linspace(ends[0], ends[1], points)
    output = transfer(inputs)
    line = output[0] + (output[-1] - output[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return float(np.max(np.abs(output - line)) / (2 * full_scale) * 100)
