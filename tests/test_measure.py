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
