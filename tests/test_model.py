import math
import os
import stat
from pathlib import Path

import numpy as np
import pytest

from measure import model as model_measure
from measure import signals
from measure.table import MeasureError, read_raw
from model import bench, kolbri

CASES = Path(__file__).parent / "cases"
SCHEMATIC_MPAMP = "\n".join([".subckt mpamp VDD VSS inp inn out", "xhfp VDD VSS inp inn out x1 hfp",
                             "xlfp VDD VSS inp inn x1 lfp", ".ends", ""])


# code table and bridge

def test_table_gain_ends_and_nominal_code():
    assert kolbri.table_gain(0) == pytest.approx(12)
    assert kolbri.table_gain(31) == pytest.approx(20)
    assert kolbri.table_gain(14) == pytest.approx(15.11, abs=0.005)


def test_bridge_arm_of_the_wakeup_deck():
    # the wake-up deck's 10.6897 kOhm arm gives +20 mV
    assert kolbri.bridge_arm(20e-3) == pytest.approx(0.068966, abs=1e-6)
    assert kolbri.bridge_imbalance(0.068966) == pytest.approx(20e-3, abs=1e-6)
    assert kolbri.bridge_arm(-20e-3) == pytest.approx(-0.064516, abs=1e-6)


def test_sensor_span_and_required_gain():
    assert kolbri.sensor_span(0) == pytest.approx(40e-3)
    assert kolbri.required_gain(0) == pytest.approx(45)
    # a quarter less sensitive sensor needs very nearly the highest gain of 60
    assert kolbri.required_gain(-0.25) == pytest.approx(60, abs=0.02)
    assert kolbri.required_gain(0.25) == pytest.approx(36, abs=0.02)


def test_sensor_spreads_hold_both_ends_and_repeat():
    spreads = kolbri.sensor_spreads(100, 1)
    assert spreads.min() == -0.25 and spreads.max() == 0.25
    assert np.array_equal(spreads, kolbri.sensor_spreads(100, 1))


# trim

def test_tester_reading_of_gain_and_offset():
    imbalances = (-12e-3, 12e-3)
    outputs = tuple(45 * (level + 100e-6) for level in imbalances)
    assert kolbri.tester_reading(imbalances, outputs) == pytest.approx((45, 100e-6))
    # the same readings taken in the other order
    assert kolbri.tester_reading(imbalances[::-1], outputs[::-1]) == pytest.approx((45, 100e-6))


def test_tester_reading_refuses_bad_readings():
    with pytest.raises(kolbri.ModelError):
        kolbri.tester_reading((12e-3, 12e-3), (0.5, 0.6))
    with pytest.raises(kolbri.ModelError):
        kolbri.tester_reading((-12e-3, 12e-3), (0.5, -0.5))


def test_pick_code_from_the_table():
    measured = 3 * kolbri.table_gain(14)
    assert kolbri.pick_code(measured, 14, 3 * kolbri.table_gain(20))[0] == 20
    # just above the geometric middle of codes 20 and 21
    middle = 3 * math.sqrt(kolbri.table_gain(20) * kolbri.table_gain(21))
    assert kolbri.pick_code(measured, 14, middle * 1.001)[0] == 21
    assert kolbri.pick_code(measured, 14, middle * 0.999)[0] == 20
    assert list(kolbri.pick_code(measured, 14, [20.0, 100.0])) == [0, 31]


def test_pick_code_follows_the_reading():
    # a part that reads 2 % high at the trial code gets the code below
    target = 3 * kolbri.table_gain(20)
    assert kolbri.pick_code(3 * kolbri.table_gain(14) * 1.02, 14, target)[0] == 19


def test_trim_errors_of_an_ideal_part_stay_within_half_a_step():
    gains = 3 * kolbri.table_gain(np.arange(32))
    errors, codes = kolbri.trim_errors(gains, gains[14], 14, kolbri.sensor_spreads(2000, 3))
    half_step = (5 / 3) ** (1 / 62) - 1
    assert np.max(np.abs(errors)) <= half_step * 1.001
    assert np.max(np.abs(errors)) > half_step * 0.9
    assert codes.min() == 0 and codes.max() == 31


def test_trim_errors_use_the_true_gain_of_the_picked_code():
    gains = 3 * kolbri.table_gain(np.arange(32))
    off = gains.copy()
    off[14] *= 1.03
    errors, codes = kolbri.trim_errors(off, gains[14], 14, np.array([0.0]))
    assert codes[0] == 14
    assert errors[0] == pytest.approx(off[14] / 45 - 1)
    # a reading twice too high moves the code to the bottom of the range
    errors, codes = kolbri.trim_errors(gains, 2 * gains[14], 14, np.array([0.0]))
    assert codes[0] == 0 and errors[0] == pytest.approx(gains[0] / 45 - 1)


def test_worst_keeps_sign_in_either_order():
    assert kolbri.worst([0.01, -0.02]) == -0.02
    assert kolbri.worst([-0.02, 0.01]) == -0.02
    assert kolbri.worst([[0.02], [-0.01]]) == 0.02
    assert kolbri.worst([[-0.01], [0.02]]) == 0.02
    with pytest.raises(kolbri.ModelError):
        kolbri.worst([])
    with pytest.raises(kolbri.ModelError):
        kolbri.worst([0.01, math.nan])


def test_stage_offsets_and_code_gains():
    slopes = np.array([36.0, 45.0, 60.0])
    input_offset, output_offset = kolbri.stage_offsets(slopes, slopes * 50e-6 + 2e-3)
    assert input_offset == pytest.approx(50e-6)
    assert output_offset == pytest.approx(2e-3)
    gain = kolbri.code_gains(12e-3, 50 * (12e-3 + 50e-6) + 2e-3, 50e-6, 2e-3)
    assert gain == pytest.approx(50)
    with pytest.raises(kolbri.ModelError):
        kolbri.stage_offsets([45.0, 45.0], [0.0, 0.0])


# wake-up

GRID = np.arange(0, 200e-6, 10e-9)


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_settling_time_agrees_with_the_wakeup_measure(tau):
    output = kolbri.wakeup_output(GRID, 0.5e-6, tau, 0.9, 0.9, 25e-6, 5e-6)
    enable = 2e-6
    shifted = np.interp(GRID - enable, GRID, output, left=0.0)
    measured, _ = signals.settling_time(GRID, shifted, enable, kolbri.CHOPPER_PERIOD, kolbri.SETTLING_TOLERANCE)
    assert kolbri.settling_time(GRID, output, 0.9) == pytest.approx(measured, abs=0.02e-6)
    # the one-period mean of an exponential lags it by (tau / T)(exp(T / tau) - 1)
    lag = tau / 4e-6 * math.expm1(4e-6 / tau)
    assert kolbri.settling_time(GRID, output, 0.9) == pytest.approx(0.5e-6 + tau * math.log(0.9 * lag / 0.9e-3),
                                                                     abs=0.02e-6)


def test_settling_waits_for_the_integrator():
    # the first stage alone ends 2 mV short, and the integrator takes that out from 25 us on
    output = kolbri.wakeup_output(GRID, 0.5e-6, 3e-6, 0.898, 0.9, 25e-6, 5e-6)
    assert kolbri.settling_time(GRID, output, 0.9) > 25e-6 + 4e-6
    output = kolbri.wakeup_output(GRID, 0.5e-6, 3e-6, 0.8999, 0.9, 25e-6, 5e-6)
    assert kolbri.settling_time(GRID, output, 0.9) < 25e-6


def test_settling_time_sign_and_size_of_step():
    def settle(step):
        return kolbri.settling_time(GRID, kolbri.wakeup_output(GRID, 1e-6, 3e-6, step, step, 25e-6, 5e-6), step)

    assert settle(-0.9) == settle(0.9)
    assert settle(0.9) > settle(0.45)
    assert settle(0.3e-3) == pytest.approx(4e-6)
    with pytest.raises(kolbri.ModelError):
        kolbri.wakeup_output(GRID, 1e-6, 0.0, 0.9, 0.9, 25e-6, 5e-6)
    with pytest.raises(kolbri.ModelError):
        kolbri.settling_time(GRID[:1000], kolbri.wakeup_output(GRID[:1000], 1e-6, 3e-6, 0.9, 0.9, 25e-6, 5e-6), 0.9)


def test_release_on_the_sixth_edge_after_arming():
    edges = -1e-6 + 4e-6 * np.arange(12)
    assert kolbri.release_time(edges, 1.0e-6, 2, 4) == pytest.approx(23e-6)
    assert kolbri.release_time(edges, 3.5e-6, 2, 4) == pytest.approx(27e-6)
    with pytest.raises(kolbri.ModelError):
        kolbri.release_time(edges[:5], 1.0e-6, 2, 4)


# noise

def flicker_spectrum(white=40e-9, corner=200.0):
    frequency = np.logspace(-1, 5, 61)
    return frequency, white ** 2 * (1 + corner / frequency)


def test_flicker_fit_finds_white_level_and_corner():
    frequency, density = flicker_spectrum()
    white, corner = kolbri.flicker_fit(frequency, density, (0.5, 500))
    assert white == pytest.approx(40e-9, rel=1e-6)
    assert corner == pytest.approx(200, rel=1e-6)
    with pytest.raises(kolbri.ModelError):
        kolbri.flicker_fit(frequency, density, (0.5, 0.8))


def test_band_density_of_white_and_flicker_noise():
    frequency, density = flicker_spectrum()
    expected = 40e-9 ** 2 * (1 + 200 * math.log(100) / 49.5)
    assert kolbri.band_density(frequency, density) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(kolbri.ModelError):
        kolbri.band_density(frequency[frequency > 1], density[frequency > 1])


def test_noise_record_has_the_band_power():
    frequency, density = flicker_spectrum()
    time, record = kolbri.noise_record(frequency, density, 400.0, 200.0, seed=5)
    assert len(record) == 80000 and time[1] == pytest.approx(5e-3)
    expected = kolbri.band_density(frequency, density) * 49.5
    assert np.var(record) == pytest.approx(expected, rel=0.05)
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    bins = np.fft.rfftfreq(len(record), 1 / 200.0)
    assert np.all(spectrum[(bins > 51) | (bins < 0.49)] < 1e-30)
    assert np.array_equal(record, kolbri.noise_record(frequency, density, 400.0, 200.0, seed=5)[1])


# linearity

def test_inl_of_a_cubic_transfer():
    inputs = np.linspace(-15e-3, 15e-3, 7)
    compression = 0.01
    transfer = kolbri.transfer_fit(inputs, 60 * inputs - compression * (60 * inputs) ** 3)
    # y - c y^3 over +-Y is furthest from its end-point line at Y / sqrt(3), by 2 c Y^3 / (3 sqrt 3)
    roots = np.roots([-compression, 0, 1, -0.9])
    end = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    expected = 2 * compression * end ** 3 / (3 * math.sqrt(3)) / 1.8 * 100
    assert kolbri.inl_percent(transfer) == pytest.approx(expected, rel=1e-3)
    assert kolbri.inl_percent(kolbri.transfer_fit(inputs, 60 * inputs + 1e-3)) == pytest.approx(0, abs=1e-9)
    with pytest.raises(kolbri.ModelError):
        kolbri.transfer_fit(inputs[:4], 60 * inputs[:4])
    with pytest.raises(kolbri.ModelError):
        # a transfer that folds over before full scale
        kolbri.inl_percent(kolbri.transfer_fit(inputs, 60 * inputs - (60 * inputs) ** 3))


# measures of the transistor runs

def test_plateau_readings_of_a_staircase():
    time = np.linspace(0, 30e-6, 3001)
    wave = np.where(time <= 10e-6, 0.1, np.where(time <= 20e-6, -0.2, 0.4))
    readings = model_measure.plateau_readings(time, wave, [10e-6, 20e-6, 30e-6])
    assert readings == pytest.approx([0.1, -0.2, 0.4], abs=1e-3)


@pytest.mark.parametrize("tau, direction", [(3e-6, 1), (3e-6, -1), (6e-6, 1)])
def test_time_constant_of_a_step(tau, direction):
    time = np.concatenate((np.linspace(0, 10e-6, 11), np.linspace(10.1e-6, 110e-6, 1000)))
    wave = 0.5 + direction * 8e-3 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / tau))
    assert model_measure.time_constant(time, wave, 10e-6, 110e-6) == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("delay", [0.0, 2e-6])
def test_equivalent_time_constant_adds_the_delay(delay):
    time = np.linspace(0, 110e-6, 11001)
    wave = 0.5 - 4e-4 * np.exp(-np.clip(time - 10e-6 - delay, 0, None) / 5e-6)
    assert model_measure.equivalent_time_constant(time, wave, 10e-6, 110e-6) == pytest.approx(5e-6 + delay, rel=1e-3)
    with pytest.raises(MeasureError):
        model_measure.equivalent_time_constant(time, np.full_like(time, 0.5), 10e-6, 110e-6)


def test_time_constant_needs_a_step():
    time = np.linspace(0, 60e-6, 600)
    with pytest.raises(MeasureError):
        model_measure.time_constant(time, np.full_like(time, 0.5), 10e-6, 60e-6)
    with pytest.raises(MeasureError):
        model_measure.time_constant(time, 0.5 + (time > 10e-6) * 1e-3, 10e-6, 60e-6)


def test_input_noise_removes_only_the_gm4_flicker():
    frequency, density = bench.noise_spectrum(CASES / "model_noise_small.raw", SCHEMATIC_MPAMP)
    # output noise^2 of 4e-12 less 4 flicker terms of 0.5e-12, over a gain of 10 squared
    assert list(frequency) == [1, 10, 100]
    assert density == pytest.approx([2e-14, 2e-14, 3e-14])


@pytest.mark.parametrize("name", ["model_noise_garbled.raw", "model_noise_no_flicker.raw", "absent.raw"])
def test_input_noise_refuses_bad_runs(name):
    with pytest.raises(MeasureError):
        bench.noise_spectrum(CASES / name, SCHEMATIC_MPAMP)


# gain sweep

def synthetic_sweep(gains, input_offset, output_offset, tau=3e-6, integrator_ratio=1.0008, integrator_tau=6e-6):
    """A gain table as the deck writes it, with each plateau settling with tau, or integrator_tau once C3 is out."""
    plateaus = bench.sweep(corner=True)
    time = np.arange(0, plateaus[-1].end + 1e-9, 0.1e-6)
    start, output, inputs = 0.0, np.zeros_like(time), np.zeros_like(time)
    previous = 0.0
    for plateau in plateaus:
        # the sample at a plateau's end still holds that plateau, as at a breakpoint of the transient
        inside = (time > start + 1e-12) & (time <= plateau.end + 1e-12)
        level = kolbri.bridge_imbalance(kolbri.bridge_arm(plateau.level))
        target = gains[plateau.code] * (level + input_offset) + output_offset
        if plateau.released:
            target *= integrator_ratio
        settling = integrator_tau if plateau.released else tau
        output[inside] = target + (previous - target) * np.exp(-(time[inside] - start) / settling)
        inputs[inside] = level
        previous, start = target, plateau.end
    stage = output / 3
    table = {"time": time, "v(outp)": 0.9 + output / 2, "v(outn)": 0.9 - output / 2, "v(inp)": 0.6 + inputs,
             "v(inn)": np.full_like(time, 0.6), "v(xdut.xcore.outa)": 0.6 + stage / 2, "v(xdut.xcore.outb)": 0.6 - stage / 2}
    return plateaus, table


def test_gain_parameters_of_a_synthetic_sweep():
    gains = 3.01 * kolbri.table_gain(np.arange(32)) * (1 + 0.002 * np.sin(np.arange(32)))
    plateaus, table = synthetic_sweep(gains, 40e-6, -1e-3)
    found = bench.gain_parameters(plateaus, table, resolved_step=True)
    assert found["gains"] == pytest.approx(gains, rel=1e-4)
    assert found["first_stage_gains"] == pytest.approx(gains / 3, rel=1e-3)
    assert found["input_offset"] == pytest.approx(40e-6, rel=1e-2)
    assert found["output_offset"] == pytest.approx(-1e-3, rel=1e-2)
    assert found["time_constant"] == pytest.approx(3e-6, rel=1e-2)
    assert found["integrator_ratio"] == pytest.approx(1.0008, abs=1e-6)
    assert found["integrator_time_constant"] == pytest.approx(6e-6, rel=2e-2)
    low, high = found["trim_outputs"]
    assert low < 0 < high
    assert (high - low) / 24e-3 == pytest.approx(gains[14], rel=1e-3)


def test_gain_parameters_refuse_an_inverted_code():
    gains = 3 * kolbri.table_gain(np.arange(32))
    gains[7] = -gains[7]
    plateaus, table = synthetic_sweep(gains, 0.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.gain_parameters(plateaus, table)


def test_sweep_reads_every_code_and_three_codes_twice():
    plateaus = bench.sweep(corner=False)
    high = sorted(plateau.code for plateau in plateaus if plateau.level == bench.HIGH)
    assert high == list(range(32))
    assert sorted(plateau.code for plateau in plateaus if plateau.level == bench.LOW) == [0, 14, 31]
    ends = [plateau.end for plateau in plateaus]
    assert all(later > earlier for earlier, later in zip(ends, ends[1:]))


def test_stimulus_sets_codes_and_arm_on_each_plateau():
    plateaus = bench.sweep(corner=True)
    text = bench.stimulus(plateaus, 1.8)
    sources = {line.split()[0]: line for line in text.splitlines()}
    arm = sources["rarm"].split("r='")[1].rstrip("'")
    for plateau in plateaus:
        moment = plateau.end - 1e-6
        code = 0
        for bit in range(5):
            numbers = [float(word) for word in sources[f"vcode{bit}"].split("pwl(")[1].rstrip(")").split()]
            code += int(np.interp(moment, numbers[0::2], numbers[1::2]) > 0.9) << bit
        assert code == plateau.code
        value = eval(arm.replace("10000*", ""), {"min": min, "max": max, "time": moment})
        assert value - 1 == pytest.approx(kolbri.bridge_arm(plateau.level), abs=1e-12)


def test_read_gain_refuses_a_cut_run():
    plateaus = bench.sweep(corner=False)
    with pytest.raises(MeasureError):
        bench.read_gain(CASES / "model_gain_cut.txt", plateaus)
    with pytest.raises(MeasureError):
        bench.read_gain(CASES / "absent.txt", plateaus)


# wake-up readings

def synthetic_wakeup(release_at=25e-6, stop=112e-6):
    time = np.arange(0, stop + 1e-9, 10e-9)
    enable = 2e-6
    wave = 0.9 * (1 - np.exp(-np.clip(time - enable - 0.5e-6, 0, None) / 3e-6))
    chopper = 30e-6 * np.sign(np.sin(2 * np.pi * time / 4e-6))
    return {"time": time, "v(outp)": 0.9 + wave / 2, "v(outn)": 0.9 - wave / 2, "v(ready)": np.zeros_like(time),
            "v(en)": np.where(time > enable, 1.8, 0.0), "v(xdut.lfp_rst)": np.where(time < release_at, 1.8, 0.0),
            "v(xdut.xcore.outa)": 0.6 + (wave / 3 + chopper) / 2, "v(xdut.xcore.outb)": 0.6 - (wave / 3 + chopper) / 2}


def test_wakeup_readings_of_a_known_wave():
    found = bench.wakeup_readings(synthetic_wakeup())
    assert found["vout_v"] == pytest.approx(0.9, abs=1e-6)
    lag = 3e-6 / 4e-6 * math.expm1(4 / 3)
    assert found["settle_us"] == pytest.approx(0.5 + 3 * math.log(0.9 * lag / 0.9e-3), abs=0.05)
    assert found["release_us"] == pytest.approx(23, abs=0.02)


def test_wakeup_readings_refuse_a_run_that_ends_soon_after_settling():
    assert bench.wakeup_readings(synthetic_wakeup(stop=62e-6))["settle_us"] < 24
    with pytest.raises(MeasureError, match="after settling"):
        bench.wakeup_readings(synthetic_wakeup(stop=58e-6))
    table = synthetic_wakeup()
    table["v(xdut.lfp_rst)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(MeasureError):
        bench.wakeup_readings(table)


# start-up

def synthetic_startup(clk_ok_at=3e-6):
    time = np.arange(0, 40e-6, 10e-9)
    current = np.where(time > 2.2e-6, -5e-6, 0.0)
    clock = np.where(((time - 1e-6) % 4e-6 < 2e-6) & (time > 1e-6), 1.8, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(en)": np.where(time > 2e-6, 1.8, 0.0),
            "v(clk)": clock, "v(bias_ok)": np.where(time > 2.5e-6, 1.8, 0.0),
            "v(clk_ok)": np.where(time > clk_ok_at, 1.8, 0.0), "i(vam1)": current, "i(vam2)": 2 * current}


def test_startup_of_known_edges():
    found = bench.startup(synthetic_startup())
    assert found["dead_time"] == pytest.approx(0.2e-6, abs=0.02e-6)
    assert found["armed"] == pytest.approx(1e-6, abs=0.02e-6)
    assert found["clock_edges"][:3] == pytest.approx([-1e-6, 3e-6, 7e-6], abs=0.02e-6)
    # with clk_ok after bias_ok and after the next edge, the release moves one cycle later
    late = bench.startup(synthetic_startup(clk_ok_at=5.5e-6))
    assert late["armed"] == pytest.approx(3.5e-6, abs=0.02e-6)
    assert kolbri.release_time(late["clock_edges"], late["armed"], 2, 4) == pytest.approx(27e-6, abs=0.02e-6)


def test_hold_cycles_from_the_sequencer(tmp_path):
    assert bench.hold_cycles() == 4
    assert "logic [1:0]       sync;" in (Path(bench.ROOT) / "rtl/sequencer.sv").read_text()
    (tmp_path / "sequencer.sv").write_text("module sequencer; endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.hold_cycles(tmp_path / "sequencer.sv")


# bench

def fake_ngspice(folder, text, status):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{folder}:{os.environ['PATH']}"}


@pytest.mark.parametrize("text, status", [("Error: no such vector v(outp)", 0), ("all well", 1),
                                          ("tran simulation(s) aborted", 0)])
def test_run_deck_fails_on_a_failed_simulation(tmp_path, monkeypatch, text, status):
    monkeypatch.setattr(os, "environ", fake_ngspice(tmp_path, text, status))
    with pytest.raises(bench.BenchError):
        bench.run_deck("model_bias.sp", tmp_path / "run", "* conditions\n")


def test_run_deck_passes_a_clean_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "environ", fake_ngspice(tmp_path, "Note: done", 0))
    assert "done" in bench.run_deck("model_bias.sp", tmp_path / "run", "* conditions\n")
    assert (tmp_path / "run" / "deck.sp").read_text().startswith("* kolbri model: bias and clock generator start-up")


def test_bench_exits_without_its_corner(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit:
        bench.main()
    assert exit.value.code != 0


def test_model_wakeup_deck_takes_the_stop_time(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "environ", fake_ngspice(tmp_path, "Note: done", 0))
    bench.run_deck("model_wakeup.sp", tmp_path / "run", "* conditions\n", {"stop": f"{bench.WAKEUP_STOP:.9g}"})
    assert "\ntran 20n 7.4e-05 0 200n\n" in (tmp_path / "run" / "deck.sp").read_text()
    with pytest.raises(bench.BenchError, match="unfilled"):
        bench.run_deck("model_wakeup.sp", tmp_path / "again", "* conditions\n")


def test_trim_conditions_follow_the_header(tmp_path):
    lines = bench.conditions(Path("/h.spice"), Path("/c.spice"), tmp_path, 27, 1.8).splitlines()
    assert lines[:3] == [".include /h.spice", ".temp 27", ".param vdd=1.8"]
    assert bench.conditions(Path("/h.spice"), Path("/c.spice"), tmp_path).splitlines()[1] == ".include /c.spice"


def test_read_raw_of_the_noise_case():
    vectors = read_raw(CASES / "model_noise_small.raw")
    assert len([name for name in vectors if name.endswith(".1overf")]) == 5


# model figures

def synthetic_parameters(trim_drift=None, corner_drift=None):
    """Parameters of synthetic runs, where a drift multiplies the gain of every code at that condition."""
    gains = 3.01 * kolbri.table_gain(np.arange(32))
    runs = {}
    for name, drift in (("trim", trim_drift), ("corner", corner_drift)):
        plateaus, table = synthetic_sweep(gains * (1 if drift is None else drift), 0.0, 0.0)
        runs[name] = bench.gain_parameters(plateaus, table, resolved_step=name == "corner")
    return {**runs, "trim_at_corner": False, "noise": flicker_spectrum(),
            "startup": bench.startup(synthetic_startup()), "wakeup": bench.wakeup_readings(synthetic_wakeup())}


def test_model_figures_take_the_worse_condition():
    # a drift of every code at the corner moves the corner's errors
    figures = bench.model_figures(synthetic_parameters(corner_drift=np.full(32, 0.99)), 20.0, 2000)
    assert abs(figures["model_gain_error_corner_pct"]) > abs(figures["model_gain_error_trim_pct"])
    assert figures["gain_error_pct"] == pytest.approx(abs(figures["model_gain_error_corner_pct"]))
    # one code off at 27 C and 1.8 V, which the tester's reading at code 14 cannot see
    drift = np.ones(32)
    drift[20] = 1.03
    figures = bench.model_figures(synthetic_parameters(trim_drift=drift), 20.0, 2000)
    assert abs(figures["model_gain_error_trim_pct"]) > abs(figures["model_gain_error_corner_pct"])
    assert figures["gain_error_pct"] == pytest.approx(abs(figures["model_gain_error_trim_pct"]))


def test_model_figures_compare_settling():
    figures = bench.model_figures(synthetic_parameters(), 20.0, 2000)
    model, transistors = figures["model_settle_us"], figures["transistor_settle_us"]
    assert figures["settle_agreement_pct"] == pytest.approx(abs(model - transistors) / transistors * 100)
    assert figures["model_release_us"] == pytest.approx(23, abs=0.05)
    assert figures["gain_error_pct"] < 0.95
    assert figures["model_noise_corner_hz"] == pytest.approx(200, rel=1e-3)


def test_kit_buffers_only_adds_what_is_missing():
    text = bench.kit_buffers(".subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X\n.ends\n")
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text
    assert "sky130_fd_sc_hd__buf_4" not in text
