import math
from pathlib import Path

import numpy as np
import pytest

from measure import clock_stop, linearity, mismatch, noise, signals, stability, startup, wakeup, wakeup_tail
from measure.table import MeasureError, read_raw, read_table, report

CASES = Path(__file__).parent / "cases"


# tables

def test_table_reads_named_columns():
    table = read_table(CASES / "table_good.txt", ["time", "v(outn)"])
    assert list(table["v(outn)"]) == [0.2, 0.25, 0.3]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_nan.txt", "absent.txt"])
def test_table_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["time", "v(outp)"])


def test_table_refuses_missing_column():
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "table_good.txt", ["time", "v(ready)"])


def test_raw_reads_complex_vectors():
    vectors = read_raw(CASES / "ac_small.raw")
    assert vectors["v(out)"][1] == complex(1, -2)
    assert list(np.real(vectors["frequency"])) == [1, 10, 100]


def test_raw_refuses_cut_file():
    with pytest.raises(MeasureError):
        read_raw(CASES / "ac_cut.raw")


def test_report_refuses_nan(capsys):
    with pytest.raises(MeasureError):
        report({"vout_v": math.nan})


# time-domain measures

def test_crossing_tells_edges_apart():
    time = np.linspace(0, 4e-6, 401)
    wave = np.where((time > 1e-6) & (time < 3e-6), 1.8, 0.0)
    assert signals.crossing(time, wave, 0.9, "rise") == pytest.approx(1.005e-6, abs=6e-9)
    assert signals.crossing(time, wave, 0.9, "fall") == pytest.approx(2.995e-6, abs=6e-9)
    with pytest.raises(MeasureError):
        signals.crossing(time, wave, 0.9, "rise", after=2e-6)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10, 101)
    assert signals.window_mean(time, 2 * time, 2, 6) == pytest.approx(8)
    with pytest.raises(MeasureError):
        signals.window_mean(time, time, 8, 12)


def settling_case(tau, amplitude=0.1, final=0.9, start=2e-6, period=4e-6):
    """Exponential approach to final after start, with chopper ripple that one-period means remove."""
    time = np.arange(0, 400e-6, 5e-9)
    ripple = 5e-3 * 2 / np.pi * np.arcsin(np.sin(2 * np.pi * time / period))
    wave = final - amplitude * np.exp(-np.clip(time - start, 0, None) / tau) + ripple
    wave[time < start] = 0.0
    return time, wave


def expected_settling(tau, amplitude=0.1, tolerance=0.9e-3, period=4e-6):
    # mean over [t - T, t] of A exp(-(u)/tau) equals A exp(-t/tau) (tau/T)(exp(T/tau) - 1)
    return tau * math.log(amplitude * tau / period * (math.exp(period / tau) - 1) / tolerance)


@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_settling_time_of_an_exponential(tau):
    time, wave = settling_case(tau)
    settle, final = signals.settling_time(time, wave, 2e-6, 4e-6, 0.9e-3)
    assert final == pytest.approx(0.9, abs=1e-6)
    assert settle == pytest.approx(expected_settling(tau), rel=0.01)


def test_ripple_ignores_drift():
    time = np.linspace(0, 20e-6, 4001)
    triangle = 2 / np.pi * np.arcsin(np.sin(2 * np.pi * time / 4e-6))  # +-1 peak
    wave = 30e-6 * triangle + 0.5 * time  # drift of 10 uV over the window
    assert signals.ripple(time, wave, 0, 20e-6, 4e-6) == pytest.approx(60e-6, rel=0.02)


# bench figures

def wakeup_table(tau=15e-6, ready_at=130e-6):
    time, output = settling_case(tau)
    half = output / 2
    # 450 uA from EN to READY, and a different current before EN and after READY
    current = np.where(time < 2e-6, 1e-6, np.where(time < ready_at, 450e-6, 700e-6))
    return {
        "time": time,
        "v(outp)": 0.9 + half,
        "v(outn)": 0.9 - half,
        "v(en)": np.where(time >= 2e-6, 1.8, 0.0),
        "v(ready)": np.where(time >= ready_at, 1.8, 0.0),
        "i(vdd)": -current,
        "v(vdd)": np.full_like(time, 1.8),
    }


def test_wakeup_figures():
    result = wakeup.figures(wakeup_table())
    assert result["vout_v"] == pytest.approx(0.9, abs=1e-5)
    settle = expected_settling(15e-6) + 2e-6 - 2e-6
    assert result["settle_us"] == pytest.approx(settle * 1e6, rel=0.02)
    assert result["ready_us"] == pytest.approx(128, abs=0.05)
    assert result["ready_margin_us"] == pytest.approx(128 - settle * 1e6, rel=0.02)


def test_wakeup_margin_goes_negative_when_ready_is_early():
    assert wakeup.figures(wakeup_table(tau=30e-6, ready_at=60e-6))["ready_margin_us"] < 0


def test_wakeup_without_ready_fails():
    table = wakeup_table()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        wakeup.figures(table)


def test_wakeup_energy_from_en_to_ready():
    result = wakeup.figures(wakeup_table(ready_at=100e-6))
    assert result["energy_nj"] == pytest.approx(1.8 * 450e-6 * 98e-6 * 1e9, rel=1e-3)


def test_supply_energy_of_a_ramp_keeps_its_sign():
    time = np.linspace(0, 10e-6, 1001)
    current = -100e-6 * time / 10e-6
    assert wakeup.supply_energy(time, current, 2.0, 0, 10e-6) == pytest.approx(1e-9)
    assert wakeup.supply_energy(time, -current, 2.0, 0, 10e-6) == pytest.approx(-1e-9)
    with pytest.raises(MeasureError):
        wakeup.supply_energy(time, current, 2.0, 8e-6, 2e-6)


def test_wakeup_with_ready_before_en_fails():
    table = wakeup_table(ready_at=100e-6)
    table["v(en)"], table["v(ready)"] = table["v(ready)"], table["v(en)"]
    with pytest.raises(MeasureError):
        wakeup.figures(table)


def test_wakeup_with_the_supply_taking_in_energy_fails():
    table = wakeup_table()
    table["i(vdd)"] = -table["i(vdd)"]
    with pytest.raises(MeasureError, match="took in"):
        wakeup.figures(table)


def test_wakeup_ending_too_soon_after_ready_fails():
    table = {name: values[:-1] for name, values in wakeup_table(ready_at=398e-6).items()}
    with pytest.raises(MeasureError, match="after READY"):
        wakeup.figures(table)


def test_wakeup_without_supply_current_fails():
    with pytest.raises(MeasureError, match=r"no column i\(vdd\)"):
        read_table(CASES / "wakeup_no_supply.txt", wakeup.COLUMNS)

def tail_table(gm8=2.5e-6, drive=0.35, period=4e-6):
    """Wake-up table with the ripple loop of A1A: the held drive settles to drive. Both the drive and the
    correction carry a chopper-rate square."""
    table = wakeup_table()
    time = table["time"]
    square = np.where(time % period < period / 2, 1.0, -1.0)
    held = drive * (1 - np.exp(-np.clip(time - 20e-6, 0, None) / 2e-6))
    table[wakeup_tail.HELD_P] = 0.9 + held / 2 + 0.5e-3 * square
    table[wakeup_tail.HELD_N] = 0.9 - held / 2
    table[wakeup_tail.GM8_A] = 1e-6 + gm8 * held / 2 + 3e-9 * square
    table[wakeup_tail.GM8_B] = 1e-6 - gm8 * held / 2
    table[wakeup_tail.GM4_A] = np.full(len(time), 150e-6)
    return table


@pytest.mark.parametrize("drive", [0.35, -0.2])
def test_wakeup_tail_reads_gm8_and_the_correction(drive):
    result = wakeup_tail.figures(tail_table(drive=drive))
    assert result["gm8_us"] == pytest.approx(2.5, rel=0.01)
    assert result["correction_na"] == pytest.approx(2.5e-6 * drive * 1e9, rel=0.01)
    assert result["gm4_us"] == pytest.approx(150)
    assert result["ready_us"] == pytest.approx(128, abs=0.05)


def test_wakeup_tail_without_drive_fails():
    with pytest.raises(MeasureError, match="too small"):
        wakeup_tail.figures(tail_table(drive=0.0))


def test_wakeup_tail_with_current_against_drive_fails():
    with pytest.raises(MeasureError, match="against"):
        wakeup_tail.figures(tail_table(gm8=-2.5e-6))


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_wakeup_tail_reads_both_files(tmp_path):
    times = [0.0, 1e-6, 2e-6]
    filler = [0] * (len(wakeup.COLUMNS) - 2)
    write_table(tmp_path / "wakeup.txt", wakeup.COLUMNS, [[time, 1, *filler] for time in times])
    write_table(tmp_path / "tail.txt", wakeup_tail.COLUMNS, [[time, 1, 2, 3, 4, 5] for time in times])
    assert list(wakeup_tail.read(tmp_path)[wakeup_tail.GM4_A]) == [5, 5, 5]
    write_table(tmp_path / "tail.txt", wakeup_tail.COLUMNS, [[time * 2, 1, 2, 3, 4, 5] for time in times])
    with pytest.raises(MeasureError, match="time axes"):
        wakeup_tail.read(tmp_path)
    (tmp_path / "tail.txt").unlink()
    with pytest.raises(MeasureError, match="not written"):
        wakeup_tail.read(tmp_path)


def mismatch_table(first_stage, ripple_pp, second_stage=0.0, start=130e-6, output_ripple_pp=0.0):
    """Input-referred offsets and ripple from start on; before it the first stage sits 1 mV off without ripple.
    output_ripple_pp adds a square wave, input-referred, at the output alone."""
    time = np.arange(0, 160e-6, 10e-9)
    triangle = 2 / np.pi * np.arcsin(np.sin(2 * np.pi * time / 4e-6))
    square = np.where(time % 4e-6 < 2e-6, 0.5, -0.5)
    first = np.where(time >= start, 12 * first_stage + 12 * ripple_pp / 2 * triangle, 12e-3)
    output = 3 * first + 36 * second_stage + 36 * output_ripple_pp * square
    return {
        "time": time,
        "v(outp)": 0.9 + output / 2,
        "v(outn)": 0.9 - output / 2,
        "v(xdut.xcore.outa)": 0.6 + first / 2,
        "v(xdut.xcore.outb)": 0.6 - first / 2,
    }


@pytest.mark.parametrize("offset", [150e-6, -150e-6])
def test_mismatch_figures(offset):
    result = mismatch.figures(mismatch_table(offset, 20e-6), 130e-6)
    assert result["offset_uv"] == pytest.approx(150, rel=0.01)
    assert result["ripple_uvpp"] == pytest.approx(20, rel=0.02)


def test_mismatch_output_ripple_is_read_at_the_output():
    result = mismatch.figures(mismatch_table(150e-6, 20e-6), 130e-6)
    assert result["ripple_output_uvpp"] == pytest.approx(20, rel=0.02)
    result = mismatch.figures(mismatch_table(150e-6, 0.0, output_ripple_pp=8e-6), 130e-6)
    assert result["ripple_output_uvpp"] == pytest.approx(8, rel=0.02)
    assert result["ripple_uvpp"] < 0.1


def test_mismatch_offset_keeps_the_second_stage_sign():
    result = mismatch.figures(mismatch_table(100e-6, 20e-6, second_stage=-40e-6), 130e-6)
    assert result["offset_uv"] == pytest.approx(60, rel=0.01)


def test_mismatch_reads_the_window_it_is_given():
    table = mismatch_table(150e-6, 20e-6)
    assert mismatch.figures(table, 105e-6)["offset_uv"] == pytest.approx(1000, rel=0.01)
    assert mismatch.figures(table, 105e-6)["ripple_uvpp"] < 1
    with pytest.raises(MeasureError):
        mismatch.figures(table, 145e-6)


def test_mismatch_window_from_the_log():
    log = (CASES / "mismatch_run.log").read_text()
    assert mismatch.window_start(log) == pytest.approx(113.003e-6, abs=1e-12)


def test_mismatch_refuses_a_transient_operating_point():
    with pytest.raises(MeasureError, match="fallback"):
        mismatch.window_start((CASES / "mismatch_fallback.log").read_text())


@pytest.mark.parametrize("line", ["", "window_start_us = 1O9.003", "window_start_us = nan",
                                  "window_start_us = 113.003\nwindow_start_us = 113.003"])
def test_mismatch_window_missing_or_garbled_fails(line):
    log = (CASES / "mismatch_run.log").read_text().replace("window_start_us = 113.003", line)
    with pytest.raises(MeasureError):
        mismatch.window_start(log)


def test_mismatch_without_its_files_fails(tmp_path):
    with pytest.raises(MeasureError, match="run.log"):
        mismatch.read(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "mismatch_run.log").read_text())
    with pytest.raises(MeasureError, match="mismatch.txt"):
        mismatch.read(tmp_path)


def noise_vectors(white=40e-9, flicker=200e-9, gain=36.0):
    frequency = np.logspace(np.log10(0.5), np.log10(50), 41)
    chopped = flicker * np.sqrt(1 / frequency) * gain / 2  # four equal terms, input-referred total 'flicker' at 1 Hz
    output = gain * np.sqrt(white ** 2 + flicker ** 2 / frequency)
    vectors = {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": output / gain}
    for amplifier in ("xa1a", "xa1b"):
        for device in ("xm4a", "xm4b"):
            vectors[f"onoise.m.xlow.{amplifier}.xlfp.{device}.msky130_fd_pr__pfet_01v8_lvt.1overf"] = chopped
            vectors[f"onoise.m.xlow.{amplifier}.xlfp.{device}.msky130_fd_pr__pfet_01v8_lvt.id"] = chopped
            # the other bench instance's devices, which must not be taken out
            vectors[f"onoise.m.xhigh.{amplifier}.xlfp.{device}.msky130_fd_pr__pfet_01v8_lvt.1overf"] = chopped
    return vectors


def test_noise_removes_only_the_chopped_flicker():
    density, terms = noise.band_noise(noise_vectors(), "xlow")
    assert terms == 4
    assert density == pytest.approx(40e-9, rel=0.01)


def test_noise_band_mean_of_flicker():
    vectors = noise_vectors(white=40e-9, flicker=0.0)
    vectors["onoise_spectrum"] = 36 * np.sqrt(1.6e-15 + (100e-9) ** 2 / vectors["frequency"])
    vectors["inoise_spectrum"] = vectors["onoise_spectrum"] / 36
    expected = math.sqrt(1.6e-15 + (100e-9) ** 2 * math.log(100) / 49.5)
    assert noise.band_noise(vectors, "xlow")[0] == pytest.approx(expected, rel=0.01)


def test_noise_without_gm4_terms_fails():
    vectors = {key: value for key, value in noise_vectors().items() if "1overf" not in key}
    with pytest.raises(MeasureError):
        noise.band_noise(vectors, "xlow")


GROUP_DEVICES = {
    "gm4_loads": ["onoise.m.xlow.xa1a.xlfp.xmka.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.xlow.xa1b.xlfp.xrlb.x0.rbody"],
    "gm8": ["onoise.m.xlow.xa1a.xrrl.xm8b.msky130_fd_pr__nfet_01v8", "onoise_r.xlow.xa1b.xrrl.xr8a.x0.rhead"],
    "string": ["onoise_r.xlow.xr1.xrm[3].x0.rbody", "onoise_r.xlow.xr1.xra12[0].x0.rbody"],
    "switches": ["onoise.m.xlow.xa1a.xlfp.xmc1n2.msky130_fd_pr__nfet_01v8", "onoise.m.xlow.xr1.xmpb[7].msky130_fd_pr__pfet_01v8"],
    "second_stage": ["onoise.m.xlow.xa2.xm1.msky130_fd_pr__pfet_01v8_lvt"],
    "rest": ["onoise.m.xlow.xa1b.xhfp.xmn1a.msky130_fd_pr__nfet_01v8", "onoise.m.xlow.xa1a.xrrl.xm7a.msky130_fd_pr__nfet_01v8"],
}
GROUP_NOISE = {"gm4_pairs": 20e-9, "gm4_loads": 30e-9, "gm8": 12e-9, "string": 17e-9, "switches": 7e-9,
               "second_stage": 16e-9, "rest": 5e-9}


def group_vectors(gain=36.0, flicker=200e-9):
    """Device totals with known input-referred white noise in each group, and 1/f on the Gm4 pairs."""
    frequency = np.logspace(np.log10(0.5), np.log10(50), 41)
    vectors = {"frequency": frequency}
    power = np.zeros_like(frequency)
    pairs = [f"onoise.m.xlow.{amplifier}.xlfp.{device}.msky130_fd_pr__pfet_01v8_lvt"
             for amplifier in ("xa1a", "xa1b") for device in ("xm4a", "xm4b")]
    for name in pairs:
        white = gain * GROUP_NOISE["gm4_pairs"] / 2
        chopped = gain * flicker / 2 / np.sqrt(frequency)
        vectors[name + ".1overf"] = chopped
        vectors[name] = np.sqrt(white ** 2 + chopped ** 2)
        power += vectors[name] ** 2
    for group, names in GROUP_DEVICES.items():
        for name in names:
            vectors[name] = np.full_like(frequency, gain * GROUP_NOISE[group] / math.sqrt(len(names)))
            power += vectors[name] ** 2
    # the other bench instance, silent at this output
    vectors["onoise.m.xhigh.xa1a.xlfp.xmka.msky130_fd_pr__nfet_01v8_lvt"] = np.zeros_like(frequency)
    vectors["onoise_spectrum"] = np.sqrt(power)
    vectors["inoise_spectrum"] = vectors["onoise_spectrum"] / gain
    return vectors


def test_noise_groups_without_the_chopped_flicker():
    groups = noise.group_noise(group_vectors(), "xlow")
    assert set(groups) == set(GROUP_NOISE)
    for name, value in GROUP_NOISE.items():
        assert groups[name] == pytest.approx(value, rel=0.01), name
    total = math.sqrt(sum(value ** 2 for value in GROUP_NOISE.values()))
    assert noise.band_noise(group_vectors(), "xlow")[0] == pytest.approx(total, rel=0.01)


def test_noise_groups_with_a_device_missing_fail():
    vectors = group_vectors()
    del vectors[GROUP_DEVICES["gm8"][0]]
    with pytest.raises(MeasureError, match="add up"):
        noise.group_noise(vectors, "xlow")


def test_noise_groups_of_the_extracted_core():
    amplifier, pairs = noise.drawn_groups((CASES / "mpamp_extracted_small.spice").read_text())
    assert pairs == 3
    assert amplifier["gm4_pairs"] == "(x2|x3|x4)"
    assert amplifier["gm4_loads"] == "(x5)"
    assert amplifier["gm8"] == "(x6)"
    # a CH2 switch counts, the ripple loop's CH3 switch does not
    assert amplifier["switches"] == "(x7)"


def test_noise_groups_of_a_schematic_core_are_left_to_the_names():
    netlist = ".subckt mpamp VDD VSS inp inn out\nxhfp VDD VSS inp inn out hfp\nxlfp VDD VSS inp inn lfp\n.ends\n"
    assert noise.drawn_groups(netlist) is None


@pytest.mark.parametrize("netlist", [".subckt stage2 a b\n.ends\n",
                                     ".subckt mpamp VDD VSS\nxlfp a lfp\n.ends\n.subckt mpamp VDD VSS\n.ends\n",
                                     ".subckt mpamp VDD VSS\nX1 a b c VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"])
def test_noise_groups_of_a_netlist_without_gm4_fail(netlist):
    with pytest.raises(MeasureError):
        noise.drawn_groups(netlist)


def extracted_noise_vectors(devices=("x2", "x3", "x4"), white=40e-9, flicker=200e-9, gain=36.0):
    frequency = np.logspace(np.log10(0.5), np.log10(50), 41)
    count = 2 * len(devices)
    chopped = flicker * np.sqrt(1 / frequency) * gain / math.sqrt(count)
    output = gain * np.sqrt(white ** 2 + flicker ** 2 / frequency)
    vectors = {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": output / gain}
    for amplifier in ("xa1a", "xa1b"):
        for device in devices:
            vectors[f"onoise.m.xlow.{amplifier}.{device}.msky130_fd_pr__pfet_01v8_lvt.1overf"] = chopped
    # a device of the same number outside the multipath amplifiers keeps its flicker
    vectors["onoise.m.xlow.xa2.x2.msky130_fd_pr__pfet_01v8_lvt.1overf"] = chopped
    return vectors


def test_noise_removes_the_chopped_flicker_of_every_finger():
    density, terms = noise.band_noise(extracted_noise_vectors(), "xlow", {"gm4_pairs": "(x2|x3|x4)"}, 3)
    assert terms == 6
    assert density == pytest.approx(40e-9, rel=0.01)


def test_noise_with_a_finger_missing_fails():
    vectors = extracted_noise_vectors(devices=("x2", "x3"))
    with pytest.raises(MeasureError, match="6 devices"):
        noise.band_noise(vectors, "xlow", {"gm4_pairs": "(x2|x3|x4)"}, 3)


def two_pole(frequency, gain=1000.0, first=100.0, second=1e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 8, 801)
    # unity crossing at about 786 kHz: margin = 180 - 90 - atan(0.786)
    loop = two_pole(frequency)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 100)) - math.degrees(math.atan(crossing / 1e6))
    assert stability.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.5)


def test_double_injection_on_a_resistive_loop():
    # amplifier of transconductance G into ZA, feedback network ZB: T = G (ZA || ZB)
    G, ZA, ZB = 1e-3, 100e3, 400e3
    voltage_ratio = G * ZA + ZA / ZB
    current_ratio = G * ZB + ZB / ZA
    assert stability.double_injection(voltage_ratio, current_ratio) == pytest.approx(G * ZA * ZB / (ZA + ZB))


def loop_vectors(stage, dm_loop, cm_loop, frequency):
    """Probe vectors of a break whose load side draws no current, so T equals the voltage ratio."""
    vectors = {"frequency": frequency}
    ones = np.ones(len(frequency), dtype=complex)
    for mode, loop in (("dm", dm_loop), ("cm", cm_loop)):
        sign = -1 if mode == "dm" else 1
        voltage, current = f"{stage}{mode[0]}v", f"{stage}{mode[0]}i"
        vectors[f"v(lp_{voltage})"], vectors[f"v(ln_{voltage})"] = 0.5 * ones, sign * 0.5 * ones
        vectors[f"v(dp_{voltage})"], vectors[f"v(dn_{voltage})"] = -0.5 * loop, sign * -0.5 * loop
        vectors[f"i(vmd_{current}_p)"], vectors[f"i(vmd_{current}_n)"] = 0.5 * ones, sign * 0.5 * ones
        vectors[f"i(vml_{current}_p)"], vectors[f"i(vml_{current}_n)"] = 1e-15 * ones, sign * 1e-15 * ones
    return vectors


@pytest.mark.parametrize("worse", ["dm", "cm"])
def test_first_stage_margin_is_the_worse_mode(worse):
    frequency = np.logspace(0, 8, 801)
    good, bad = two_pole(frequency, second=5e6), two_pole(frequency, second=3e5)
    loops = {"dm": bad, "cm": good} if worse == "dm" else {"dm": good, "cm": bad}
    vectors = loop_vectors("a1", loops["dm"], loops["cm"], frequency)
    vectors.update({k: v for k, v in loop_vectors("a2", good, good, frequency).items() if k != "frequency"})
    result = stability.figures(vectors)
    assert result["pm_a1_deg"] == pytest.approx(stability.phase_margin(frequency, bad), abs=0.01)
    assert result["pm_a1_deg"] < result["pm_a2_deg"] - 10


def startup_table(enable_delay, ramp_delay):
    """The ramp case counts from 5% of the supply, 0.5 us into a 10 us ramp that starts at 2 us."""
    time = np.arange(0, 60e-6, 10e-9)
    step = np.where(time >= 2e-6, 1.8, 0.0)
    ramp = np.clip((time - 2e-6) / 10e-6, 0, 1) * 1.8
    def current(delay):
        return np.where(time >= 2e-6 + delay, 5e-6, 0.0)
    return {
        "time": time, "v(vdd_en)": np.full(len(time), 1.8), "v(en_en)": step, "v(vdd_ramp)": ramp,
        "i(vam_en1)": current(enable_delay), "i(vam_en2)": current(enable_delay / 2),
        "i(vam_ramp1)": current(ramp_delay), "i(vam_ramp2)": current(ramp_delay / 2),
    }


@pytest.mark.parametrize("enable_delay, ramp_delay, worst", [(3e-6, 12e-6, 11.5), (14e-6, 5e-6, 14)])
def test_startup_takes_the_worse_case(enable_delay, ramp_delay, worst):
    result = startup.figures(startup_table(enable_delay, ramp_delay))
    assert result["start_us"] == pytest.approx(worst, abs=0.2)


def test_startup_that_never_starts_fails():
    table = startup_table(3e-6, 5e-6)
    table["i(vam_en1)"] = np.zeros(len(table["time"]))
    with pytest.raises(MeasureError):
        startup.figures(table)


def test_inl_of_a_bow():
    inputs = np.linspace(-20e-3, 20e-3, 21)
    outputs = 45 * inputs + 0.018 * (1 - (inputs / 20e-3) ** 2)  # 18 mV bow at mid-scale
    assert linearity.inl_percent(inputs, outputs) == pytest.approx(1.0)
    assert linearity.inl_percent(inputs[::-1], outputs[::-1]) == pytest.approx(1.0)


def test_double_injection_through_ngspice(tmp_path):
    """A linear loop with a known return ratio, read back through the second-stage deck's probe names."""
    import shutil
    import subprocess

    shutil.copy(CASES / "loop_linear.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_linear.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    vectors = {name.lower(): value for name, value in read_raw(tmp_path / "loop.raw").items()}
    frequency = np.real(vectors["frequency"])
    # transconductance 1 mS, 1/4 feedback network, 100 kOhm || 400 kOhm || 1 pF at the output
    expected = 1e-3 * 0.25 / (1 / 100e3 + 1 / 400e3 + 2j * np.pi * frequency * 1e-12)
    for mode in ("dm", "cm"):
        loop = stability.broken_loop(vectors, "a2", mode)
        assert loop[0] == pytest.approx(20, rel=1e-6)
        assert stability.phase_margin(frequency, loop) == pytest.approx(stability.phase_margin(frequency, expected))


def stepped_table(bow=0.018, gain=45.0):
    time = np.arange(0, 460e-6, 20e-9)
    step = np.clip(np.floor((time - 60e-6) / 40e-6) + 1, 0, 10)
    inputs = (-20 + 4 * step) * 1e-3
    settled = gain * inputs + bow * (1 - (inputs / 20e-3) ** 2)
    # each step settles with a 4 us time constant, so early samples on a plateau are off
    start = np.where(step > 0, 60e-6 + (step - 1) * 40e-6, 0.0)
    output = settled - 0.2 * np.exp(-(time - start) / 4e-6)
    return {"time": time, "v(inp_dut)": 0.6 + inputs, "v(inp)": np.full(len(time), 0.6),
            "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2}


def test_linearity_reads_settled_plateaus():
    assert linearity.figures(stepped_table())["inl_pct"] == pytest.approx(1.0, rel=0.01)
    assert linearity.figures(stepped_table(bow=0.0))["inl_pct"] == pytest.approx(0.0, abs=0.01)


def test_linearity_with_too_few_steps_fails():
    table = {key: value[:len(value) // 2] for key, value in stepped_table().items()}
    with pytest.raises(MeasureError):
        linearity.figures(table)


# clock stopped after READY

def clock_wave(time, pauses, period=4e-6, start=1e-6):
    """Square clock from start, held low over each (from, to) pause, restarting with a rising edge at to."""
    wave = np.zeros(len(time))
    origin = np.full(len(time), start)
    for begin, end in pauses:
        origin[time >= end] = end
    running = (time >= start) & ((time - origin) % period < period / 2)
    for begin, end in pauses:
        running &= ~((time >= begin) & (time < end))
    wave[running] = 1.8
    return wave


def clock_stop_table(stop=127e-6, restart=143e-6, fall_delay=5e-6, again_delay=120e-6, shift=2e-3,
                     pauses=None):
    """Wake-up at 2 us with READY at 121 us, clock held low from stop to restart.

    The integrator is reset while the clock is stopped, which moves the output 50 mV, and it is released
    16 us after the restart, from which the output returns with a 10 us time constant to its old value plus shift.
    """
    time, output = settling_case(15e-6)
    released = restart + 16e-6
    away = (time >= stop + fall_delay) & (time < released)
    output[away] += 0.05
    back = time >= released
    output[back] += shift + (0.05 - shift) * np.exp(-(time[back] - released) / 10e-6)
    half = output / 2
    ready = ((time >= 121e-6) & (time < stop + fall_delay)) | (time >= restart + again_delay)
    # the clock's last falling edge is at stop
    return {
        "time": time,
        "v(outp)": 0.9 + half,
        "v(outn)": 0.9 - half,
        "v(en)": np.where(time >= 2e-6, 1.8, 0.0),
        "v(ready)": np.where(ready, 1.8, 0.0),
        "v(clk)": clock_wave(time, pauses or [(stop, restart)]),
    }


def test_clock_stop_figures():
    result = clock_stop.figures(clock_stop_table())
    assert result["ready_us"] == pytest.approx(119, abs=0.05)
    assert result["ready_fall_us"] == pytest.approx(5, abs=0.05)
    assert result["ready_again_us"] == pytest.approx(120, abs=0.05)
    settle = 16 + expected_settling(10e-6, amplitude=0.05 - 2e-3) * 1e6
    assert result["settle_again_us"] == pytest.approx(settle, rel=0.02)
    assert result["ready_again_margin_us"] == pytest.approx(120 - settle, rel=0.02)
    assert result["reading_shift_mv"] == pytest.approx(2.0, abs=0.05)


def test_clock_stop_reading_shift_keeps_its_sign():
    assert clock_stop.figures(clock_stop_table(shift=-3e-3))["reading_shift_mv"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("pauses", [[(51e-6, 57e-6), (127e-6, 143e-6)], [(127e-6, 143e-6), (191e-6, 199e-6)]])
def test_clock_stop_takes_the_longest_pause(pauses):
    time = np.arange(0, 280e-6, 5e-9)
    stop, restart = clock_stop.clock_stop(time, clock_wave(time, pauses), 0.9)
    assert stop == pytest.approx(127e-6, abs=10e-9)
    assert restart == pytest.approx(143e-6, abs=10e-9)


@pytest.mark.parametrize("fall_delay, message", [(None, "no fall"), (20e-6, "READY stays high")])
def test_clock_stop_with_ready_held_high_fails(fall_delay, message):
    table = clock_stop_table(fall_delay=fall_delay or 5e-6)
    if fall_delay is None:
        table["v(ready)"] = np.where(table["time"] >= 121e-6, 1.8, 0.0)
    with pytest.raises(MeasureError, match=message):
        clock_stop.figures(table)


def test_clock_stop_without_restart_fails():
    table = read_table(CASES / "clock_stop_no_restart.txt", clock_stop.COLUMNS)
    with pytest.raises(MeasureError, match="does not run again"):
        clock_stop.figures(table)


def test_clock_stop_without_clock_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        read_table(CASES / "table_good.txt", clock_stop.COLUMNS)
