"""Input noise over 0.5 to 50 Hz from .noise with the choppers held.

ngspice has no periodic noise analysis, so the chopped amplifier is analysed with its choppers held in one phase.
Chopping moves the 1/f noise of the Gm4 input pairs to the chopper frequency, so exactly those terms are taken
out of the output noise; every other source counts as simulated. The result is an estimate and is labelled so.
"""

import re

import numpy as np

from .table import MeasureError, main, read_raw

BAND = (0.5, 50.0)


def chopped_terms(vectors, instance):
    """The 1/f terms of the Gm4 pair devices (M4A, M4B) of both amplifiers of one bench instance."""
    pattern = re.compile(rf"^onoise\.m\.{instance}\.xa1[ab]\.xlfp\.xm4[ab]\.m[^.]*\.1overf$", re.IGNORECASE)
    return [name for name in vectors if pattern.match(name)]


GROUPS = [
    ("gm4_pairs", r"xa1[ab]\.xlfp\.xm4[ab]"),
    ("gm4_loads", r"xa1[ab]\.xlfp\.(xmk[ab]|xrl[ab]\.x0)"),
    ("gm8", r"xa1[ab]\.xrrl\.(xm8[ab]|xr8[ab]\.x0|xmt8)"),
    ("string", r"xr1\.xr\w+\[\d+\]\.x0"),
    ("switches", r"xa1[ab]\.xlfp\.xmc[12][np]\d|xr1\.xm[np][ab]\[\d+\]"),
    ("second_stage", r"xa2\..*"),
]


def band_mean(frequency, density):
    """Mean of a power density over the band, from a sweep that must cover it with 10 points or more."""
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if np.count_nonzero(inside) < 10 or frequency[inside][0] > BAND[0] * 1.001 or frequency[inside][-1] < BAND[1] * 0.999:
        raise MeasureError("the sweep does not cover 0.5 to 50 Hz with 10 points or more")
    return np.trapezoid(density[inside], frequency[inside]) / (frequency[inside][-1] - frequency[inside][0])


def band_noise(vectors, instance):
    """Root of the mean input-referred power density over the band, in V/rtHz, with the Gm4 pairs' 1/f removed."""
    frequency = np.real(vectors["frequency"])
    output = np.real(vectors["onoise_spectrum"])
    gain = output / np.real(vectors["inoise_spectrum"])
    chopped = chopped_terms(vectors, instance)
    if len(chopped) != 4:
        raise MeasureError(f"expected the 1/f terms of the two Gm4 pairs of {instance}, found {len(chopped)}")
    removed = sum(np.real(vectors[name]) ** 2 for name in chopped)
    density = (output ** 2 - removed) / gain ** 2
    if np.any(density <= 0):
        raise MeasureError("removing the Gm4 1/f terms left no noise at some frequency")
    return float(np.sqrt(band_mean(frequency, density))), len(chopped)


def group_noise(vectors, instance):
    """Input-referred band noise of each device group, in V/rtHz, the Gm4 pairs without their 1/f.

    Each device's total is the vector named after the device alone (MOS) or after its body and head
    (res_high_po). Those totals must add up to the output noise, so a missing device fails here.
    """
    frequency = np.real(vectors["frequency"])
    output = np.real(vectors["onoise_spectrum"])
    gain = output / np.real(vectors["inoise_spectrum"])
    device = re.compile(rf"^onoise(?:\.m|_r)\.{instance}\.(.+?)(?:\.msky130_fd_pr__\w+|\.rbody|\.rhead)$", re.IGNORECASE)
    patterns = [(name, re.compile(rf"^({pattern})$", re.IGNORECASE)) for name, pattern in GROUPS]
    power = {name: np.zeros_like(frequency) for name, _ in GROUPS + [("rest", None)]}
    for vector, values in vectors.items():
        match = device.match(vector)
        if not match:
            continue
        group = next((name for name, pattern in patterns if pattern.match(match.group(1))), "rest")
        power[group] = power[group] + np.real(values) ** 2
    total = sum(power.values())
    if np.any(np.abs(total - output ** 2) > 0.01 * output ** 2):
        raise MeasureError(f"the device contributions of {instance} do not add up to its output noise")
    for name in chopped_terms(vectors, instance):
        power["gm4_pairs"] = power["gm4_pairs"] - np.real(vectors[name]) ** 2
    return {name: float(np.sqrt(max(band_mean(frequency, density / gain ** 2), 0.0))) for name, density in power.items()}


def figures(folder):
    vectors_low = read_raw(folder / "noise_low.raw")
    low, terms_low = band_noise(vectors_low, "xlow")
    high, terms_high = band_noise(read_raw(folder / "noise_high.raw"), "xhigh")
    print(f"note: .noise estimate with choppers held; {terms_low} and {terms_high} Gm4 1/f terms removed")
    groups = group_noise(vectors_low, "xlow")
    figures = {"vn_lowgain_nv": low * 1e9, "vn_highgain_nv": high * 1e9}
    figures.update({f"vn_lowgain_{name}_nv": value * 1e9 for name, value in groups.items()})
    return figures


if __name__ == "__main__":
    main("noise", figures, lambda folder: folder)
