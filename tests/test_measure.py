"""Tests of the measurement code on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

COUNT = 32
CYCLES = 15


def sine(amplitude=100.0, offset=128.0, phase=0.3):
    n = np.arange(COUNT)
    return offset + amplitude * np.sin(2 * np.pi * CYCLES * n / COUNT + phase)


def test_fit_recovers_amplitude_and_offset():
    amplitude, offset, residual = measure.sine_fit(sine(), CYCLES)
    assert amplitude == pytest.approx(100.0, abs=1e-9)
    assert offset == pytest.approx(128.0, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_single_error_gives_its_share_after_the_fit():
    # one sample 3 LSB off keeps 29/32 of the error: the fit's leverage is 3/32 on a coherent record
    codes = sine()
    codes[7] += 3.0
    peak, _ = measure.fit_errors(codes, CYCLES)
    assert peak == pytest.approx(3.0 * 29 / 32, abs=1e-9)


def test_rms_of_a_pattern_the_sine_cannot_absorb():
    codes = sine() + 0.5 * (-1.0) ** np.arange(COUNT)
    peak, rms = measure.fit_errors(codes, CYCLES)
    assert rms == pytest.approx(0.5, abs=1e-9)
    assert peak == pytest.approx(0.5, abs=1e-9)


def test_fit_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(sine()[:5], CYCLES)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(sine(), 16)


def test_decode_is_lsb_first():
    bits = [[1.2, 0.0], [0.0, 0.0], [0.0, 1.2]] + [[0.0, 0.0]] * 5
    assert list(measure.decode(bits, 0.6)) == [1, 4]


def test_rising_edges_ignore_falls():
    time = np.linspace(0, 10, 11)
    ramp = np.concatenate([np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)])
    edges = measure.rising_edges(time, ramp, 0.5)
    assert list(edges) == pytest.approx([2.5])
    assert len(measure.rising_edges(time, ramp[::-1], 0.5)) == 1


def test_clocks_count_a_started_period():
    assert measure.clocks_between(1e-6, 1e-6 + 10.2 * 25e-9, 25e-9) == 11
    assert measure.clocks_between(0.0, 4 * 25e-9, 25e-9) == 4
    with pytest.raises(measure.MeasureError):
        measure.clocks_between(2.0, 1.0, 25e-9)


def test_mean_power_of_a_known_load():
    time = np.linspace(0, 100e-9, 100001)
    amps = np.where(time < 50e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, np.full_like(time, 1.2), amps, 0, 100e-9) == pytest.approx(2.4e-3, rel=1e-3)
    assert measure.mean_power(time, np.full_like(time, 1.2), amps, 50e-9, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, time, amps, 60e-9, 50e-9)


def test_settle_time_of_an_exponential():
    tau = 1e-9
    time = np.linspace(0, 20e-9, 20001)
    wave = 0.4 * (1 - np.exp(-time / tau))
    # within 0.4 mV of the value at 20 ns after tau ln(1000)
    value = measure.settle_time(time, wave, 0.0, 20e-9, 0.4e-3)
    assert value == pytest.approx(tau * np.log(1000), rel=2e-3)
    falling = measure.settle_time(time, -wave, 0.0, 20e-9, 0.4e-3)
    assert falling == pytest.approx(value, rel=1e-6)


def test_settle_time_of_a_wave_that_never_settles():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.sin(2 * np.pi * time / 1e-9)
    assert measure.settle_time(time, wave, 0.0, 10e-9, 1e-3) == pytest.approx(10e-9, rel=1e-2)


def test_settled_count():
    assert measure.settled_count([0.0, 0.3, 0.59, 0.6, 0.6, 0.6, 0.6], 0.005) == 3
    with pytest.raises(measure.MeasureError):
        measure.settled_count([0.0, 0.1, 0.2, 0.3, 0.4], 0.005)


def test_read_table(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    time, wave = measure.read_table(good, ["a", "b"])
    assert list(wave["b"]) == [2.0, 2.5]
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.dat", ["a"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(good, ["a"])
    nan = tmp_path / "nan.dat"
    nan.write_text("0 1 0 nan\n1 1 1 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(nan, ["a", "b"])


def test_worst_in_both_orders():
    assert measure.worst({"step": 9.5, "overdrive": 10.25}) == ("overdrive", 10.25)
    assert measure.worst({"overdrive": 10.25, "step": 9.5}) == ("overdrive", 10.25)
    assert measure.worst({"stage1_cm": 3, "boot_p": 7}) == ("boot_p", 7)
    assert measure.worst({"boot_p": 7, "stage1_cm": 3}) == ("boot_p", 7)
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": float("nan"), "b": 1.0})


def test_first_after():
    assert measure.first_after([1.0, 2.0, 3.0], 1.5) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.first_after([1.0, 2.0], 2.5)


def rounded_sine(amplitude):
    return np.round(sine(amplitude=amplitude))


def test_record_refuses_stuck_codes():
    with pytest.raises(measure.MeasureError, match="span"):
        measure.check_record(np.full(COUNT, 128.0), CYCLES, 114.08, 128)


def test_record_refuses_half_amplitude():
    # half of the due amplitude fits as well as the whole, so only the checks can tell
    half = rounded_sine(57.04)
    assert measure.fit_errors(half, CYCLES)[1] < 0.5
    with pytest.raises(measure.MeasureError):
        measure.check_record(half, CYCLES, 114.08, 128)
    # a small sine with two codes at the ends spans the range and is refused on its amplitude
    stretched = rounded_sine(50.0)
    stretched[[3, 20]] = [0, 255]
    with pytest.raises(measure.MeasureError, match="under half"):
        measure.check_record(stretched, CYCLES, 114.08, 128)


def test_record_takes_a_live_sine():
    amplitude, offset, residual = measure.check_record(rounded_sine(114.08), CYCLES, 114.08, 128)
    assert amplitude == pytest.approx(114.08, abs=0.2)
    assert offset == pytest.approx(128.0, abs=0.2)
    assert np.sqrt(np.mean(residual ** 2)) < 0.35
    amplitude, _, _ = measure.check_record(rounded_sine(60.0), CYCLES, 114.08, 100)
    assert amplitude == pytest.approx(60.0, abs=0.2)


def test_fit_refuses_codes_that_are_not_numbers():
    codes = sine()
    codes[4] = np.nan
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.sine_fit(codes, CYCLES)
    codes[4] = np.inf
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.fit_errors(codes, CYCLES)


def test_decode_refuses_a_mid_rail_bit():
    low = [[0.0, 0.0]] * 8
    assert list(measure.decode([[0.23, 1.0]] + low[1:], 1.2)) == [0, 1]
    for middle in (0.25, 0.6, 0.95):
        with pytest.raises(measure.MeasureError, match="between 20% and 80%"):
            measure.decode([[0.0, 1.2]] + [[0.0, middle]] + low[2:], 1.2)


def test_decode_refuses_unequal_and_garbled_bits():
    with pytest.raises(measure.MeasureError, match="unequal length"):
        measure.decode([[0.0, 1.2], [0.0]], 1.2)
    with pytest.raises(measure.MeasureError, match="not numbers"):
        measure.decode([[0.0, np.nan], [0.0, 1.2]], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decode([], 1.2)


def test_mean_power_refuses_a_window_outside_the_data():
    time = np.linspace(0, 100e-9, 1001)
    volts = np.full_like(time, 1.2)
    amps = np.full_like(time, 1e-3)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.mean_power(time, volts, amps, -10e-9, 50e-9)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        measure.mean_power(time, volts, amps, 50e-9, 110e-9)


def test_falling_edges_ignore_rises():
    time = np.linspace(0, 10, 11)
    ramp = np.concatenate([np.linspace(0, 1, 6), np.linspace(0.8, 0, 5)])
    assert list(measure.falling_edges(time, ramp, 0.5)) == pytest.approx([7.5])


def test_common_mode_error_takes_the_worst_in_both_orders():
    time = np.linspace(0, 4, 5)
    difference = np.array([0.2, -0.3, 0.1, 0.4, 0.0])
    for common in ([0.603, 0.593, 0.6, 0.6, 0.6], [0.593, 0.603, 0.6, 0.6, 0.6]):
        common = np.array(common)
        plus, minus = common + difference / 2, common - difference / 2
        assert measure.common_mode_error(time, plus, minus, [0, 1, 2], 0.6) == pytest.approx(7e-3, abs=1e-9)
        assert measure.common_mode_error(time, plus, minus, [2, 3], 0.6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error(time, plus, minus, [], 0.6)
    with pytest.raises(measure.MeasureError):
        measure.common_mode_error(time, plus, minus, [5.0], 0.6)


def test_rejected_steps_are_timed_against_reset_release(tmp_path):
    log = tmp_path / "run.log"
    message = "Instance: a.xadc.alogic   Message: XSPICE time is behind vtime:\nXSPICE {0}\nCosim  {0}\n"
    log.write_text("Circuit: kradc\n" + message.format("4.5e-07") + "other output\n" + message.format("9.25e-07"))
    assert measure.behind_vtime(log, 8e-7) == [9.25e-07]
    assert measure.behind_vtime(log, 1e-6) == []
    assert measure.behind_vtime(log, 4e-7) == [4.5e-07, 9.25e-07]
    garbled = tmp_path / "garbled.log"
    for time in ("soon", "nan", ""):
        garbled.write_text(f"XSPICE time is behind vtime:\nXSPICE {time}\n")
        with pytest.raises(measure.MeasureError, match="can't be read"):
            measure.behind_vtime(garbled, 0.0)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.behind_vtime(tmp_path / "missing.log", 0.0)
