"""Input noise over 0.5 to 50 Hz from .noise with the choppers held.

ngspice has no periodic noise analysis, so the chopped amplifier is analysed with its choppers held in one phase.
Chopping moves the 1/f noise of the Gm4 input pairs to the chopper frequency, so exactly those terms are taken
out of the output noise; every other source counts as simulated. The result is an estimate and is labelled so.
"""

import re

import numpy as np

from .table import MeasureError, main, read_raw

BAND = (0.5, 50.0)


# Device groups of one multipath amplifier, by schematic name
SCHEMATIC = {
    "gm4_pairs": r"xlfp\.xm4[ab]",
    "gm4_loads": r"xlfp\.(xmk[ab]|xrl[ab]\.x0)",
    "gm8": r"xrrl\.(xm8[ab]|xr8[ab]\.x0|xmt8)",
    "switches": r"xlfp\.xmc[12][np]\d",
}

# Device groups outside the multipath amplifiers
OUTSIDE = {
    "string": r"xr1\.xr\w+\[\d+\]\.x0",
    "switches": r"xr1\.xm[np][ab]\[\d+\]",
    "second_stage": r"xa2\..*",
}
GROUP_NAMES = ["gm4_pairs", "gm4_loads", "gm8", "string", "switches", "second_stage"]

CLOCKS = {"ph1", "ph1b", "ph2", "ph2b"}
CHOPPED_NETS = {"inp", "inn", "xlfp_g4p", "xlfp_g4n", "o4p", "o4n", "xlfp_vgp", "xlfp_vgn"}


def drawn_groups(netlist):
    """Device groups of an extracted mpamp, found from the nets that each transistor connects to.

    Magic numbers the devices of an extracted netlist (X0, X1, ...), so the schematic names are gone. Returns
    the groups with the number of Gm4 pair devices in one amplifier, or None for a netlist whose mpamp is still
    the schematic one. Resistors are not grouped here, because a drawn resistor is a chain of segments whose inner
    nets have no names.
    """
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt mpamp ")]
    if len(starts) != 1:
        raise MeasureError(f"the netlist has {len(starts)} mpamp subcircuits, not one")
    start = starts[0]
    body = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line.split())
    if any(words and words[0].lower() == "xlfp" for words in body):
        return None
    members = {name: [] for name in SCHEMATIC}
    for words in body:
        if len(words) < 6 or not words[0].lower().startswith("x") or "fet_" not in words[5]:
            continue
        name = words[0].lower()
        drain, gate, source = (net.lower() for net in words[1:4])
        if gate in ("xlfp_g4p", "xlfp_g4n"):
            members["gm4_pairs"].append(name)
        elif gate == "xlfp_vcm4" and {drain, source} & {"o4p", "o4n"}:
            members["gm4_loads"].append(name)
        elif gate in ("xrrl_hp", "xrrl_hn"):
            members["gm8"].append(name)
        elif gate in CLOCKS and {drain, source} & CHOPPED_NETS:
            members["switches"].append(name)
    if not members["gm4_pairs"]:
        raise MeasureError("no transistor of the extracted mpamp has its gate on the Gm4 inputs")
    return {group: "(" + "|".join(names) + ")" for group, names in members.items() if names}, len(members["gm4_pairs"])


def chopped_terms(vectors, instance, pairs=SCHEMATIC["gm4_pairs"]):
    """The 1/f terms of the Gm4 pair devices of both amplifiers of one bench instance."""
    pattern = re.compile(rf"^onoise\.m\.{re.escape(instance)}\.xa1[ab]\.{pairs}\.m[^.]*\.1overf$", re.IGNORECASE)
    return [name for name in vectors if pattern.match(name)]


def band_mean(frequency, density):
    """Mean of a power density over the band, from a sweep that must cover it with 10 points or more."""
    inside = (frequency >= BAND[0] * 0.999) & (frequency <= BAND[1] * 1.001)
    if np.count_nonzero(inside) < 10 or frequency[inside][0] > BAND[0] * 1.001 or frequency[inside][-1] < BAND[1] * 0.999:
        raise MeasureError("the sweep does not cover 0.5 to 50 Hz with 10 points or more")
    return np.trapezoid(density[inside], frequency[inside]) / (frequency[inside][-1] - frequency[inside][0])


def group_patterns(amplifier):
    """Each group's device paths below a bench instance, as one regular expression."""
    patterns = []
    for name in GROUP_NAMES:
        parts = [rf"xa1[ab]\.{amplifier[name]}"] if name in amplifier else []
        parts += [OUTSIDE[name]] if name in OUTSIDE else []
        if parts:
            patterns.append((name, re.compile(rf"^({'|'.join(parts)})$", re.IGNORECASE)))
    return patterns


def band_noise(vectors, instance, amplifier=SCHEMATIC, pair_devices=2):
    """Root of the mean input-referred power density over the band, in V/rtHz, with the Gm4 pairs' 1/f removed.

    pair_devices is the number of Gm4 pair devices in one amplifier: two in the schematic, one a finger in the
    extracted layout.
    """
    frequency = np.real(vectors["frequency"])
    output = np.real(vectors["onoise_spectrum"])
    gain = output / np.real(vectors["inoise_spectrum"])
    chopped = chopped_terms(vectors, instance, amplifier["gm4_pairs"])
    if len(chopped) != 2 * pair_devices:
        raise MeasureError(f"expected the 1/f terms of the two Gm4 pairs of {instance} ({2 * pair_devices} devices), "
                           f"found {len(chopped)}")
    removed = sum(np.real(vectors[name]) ** 2 for name in chopped)
    density = (output ** 2 - removed) / gain ** 2
    if np.any(density <= 0):
        raise MeasureError("removing the Gm4 1/f terms left no noise at some frequency")
    return float(np.sqrt(band_mean(frequency, density))), len(chopped)


def group_noise(vectors, instance, amplifier=SCHEMATIC):
    """Input-referred band noise of each device group, in V/rtHz, the Gm4 pairs without their 1/f.

    Each device's total is the vector named after the device alone (MOS) or after its body and head
    (res_high_po). Those totals must add up to the output noise, so a missing device fails here.
    """
    frequency = np.real(vectors["frequency"])
    output = np.real(vectors["onoise_spectrum"])
    gain = output / np.real(vectors["inoise_spectrum"])
    device = re.compile(rf"^onoise(?:\.m|_r)\.{re.escape(instance)}\.(.+?)(?:\.msky130_fd_pr__\w+|\.rbody|\.rhead)$", re.IGNORECASE)
    patterns = group_patterns(amplifier)
    power = {name: np.zeros_like(frequency) for name in GROUP_NAMES + ["rest"]}
    for vector, values in vectors.items():
        match = device.match(vector)
        if not match:
            continue
        group = next((name for name, pattern in patterns if pattern.match(match.group(1))), "rest")
        power[group] = power[group] + np.real(values) ** 2
    total = sum(power.values())
    if np.any(np.abs(total - output ** 2) > 0.01 * output ** 2):
        raise MeasureError(f"the device contributions of {instance} do not add up to its output noise")
    for name in chopped_terms(vectors, instance, amplifier["gm4_pairs"]):
        power["gm4_pairs"] = power["gm4_pairs"] - np.real(vectors[name]) ** 2
    return {name: float(np.sqrt(max(band_mean(frequency, density / gain ** 2), 0.0))) for name, density in power.items()}


# the analog core inside each bench instance, beside the bench's stand-in for the logic's decoder
LOW_CORE = "xlow.xcore"
HIGH_CORE = "xhigh.xcore"


def figures(folder):
    # the run's deck holds the levels it includes, cells.spice the cells that signoff supplies
    netlists = [folder / "run.sp", folder / "cells.spice"]
    if not all(path.is_file() for path in netlists):
        raise MeasureError(f"the run's deck and cells are not both in {folder}")
    drawn = drawn_groups("\n".join(path.read_text() for path in netlists))
    amplifier, pair_devices = drawn if drawn else (SCHEMATIC, 2)
    vectors_low = read_raw(folder / "noise_low.raw")
    low, terms_low = band_noise(vectors_low, LOW_CORE, amplifier, pair_devices)
    high, terms_high = band_noise(read_raw(folder / "noise_high.raw"), HIGH_CORE, amplifier, pair_devices)
    print(f"note: .noise estimate with choppers held; {terms_low} and {terms_high} Gm4 1/f terms removed")
    groups = group_noise(vectors_low, LOW_CORE, amplifier)
    figures = {"vn_lowgain_nv": low * 1e9, "vn_highgain_nv": high * 1e9}
    figures.update({f"vn_lowgain_{name}_nv": value * 1e9 for name, value in groups.items()})
    return figures


if __name__ == "__main__":
    main("noise", figures, lambda folder: folder)
