"""kradc measurements"""

import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file whose columns are time/value pairs, one pair per name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected for {names}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def rising_edges(time, signal, level):
    """Times at which signal first crosses level upwards, linearly interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, signal, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(at, time, signal)


def decode(bits, level):
    """Unsigned code from bit waveforms sampled at the same instants, LSB first."""
    code = np.zeros(len(bits[0]), dtype=int)
    for weight, values in enumerate(bits):
        code += (np.asarray(values) > level).astype(int) << weight
    return code


def sine_fit(codes, cycles):
    """Least-squares sine at a known coherent frequency: returns (amplitude, offset, residual)."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasureError(f"{count} samples are too few for a sine fit")
    if not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a valid coherent record")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ weights
    return float(np.hypot(weights[0], weights[1])), float(weights[2]), residual


def fit_errors(codes, cycles):
    """Peak and rms distance of the codes from their fitted sine, in LSB."""
    _, _, residual = sine_fit(codes, cycles)
    return float(np.max(np.abs(residual))), float(np.sqrt(np.mean(residual ** 2)))


def clocks_between(start, end, period):
    """Whole clock periods from start to end, counting a started period."""
    if end < start:
        raise MeasureError("the end comes before the start")
    return int(np.ceil((end - start) / period - 1e-6))


def mean_power(time, volts, amps, start, end):
    """Mean power drawn from a supply between two instants (amps flowing into the circuit)."""
    if end <= start:
        raise MeasureError("empty power window")
    grid = np.linspace(start, end, 20001)
    power = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    area = np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2
    return float(area / (end - start))


def settle_time(time, signal, start, end, band):
    """Time from start until signal stays within band of its value at end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window outside the simulated time")
    final = float(np.interp(end, time, signal))
    inside = (time >= start) & (time <= end)
    window_time = np.concatenate([[start], time[inside], [end]])
    window = np.concatenate([[np.interp(start, time, signal)], signal[inside], [final]])
    outside = np.nonzero(np.abs(window - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(window):
        return float(end - start)
    # interpolate the band crossing after the last point outside it
    edge = final + np.sign(window[last] - final) * band
    fraction = (window[last] - edge) / (window[last] - window[last + 1])
    return float(window_time[last] + fraction * (window_time[last + 1] - window_time[last]) - start)


def settled_count(samples, tolerance):
    """Index of the first sample after which every sample stays within tolerance of the last one."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2:
        raise MeasureError("too few samples to judge settling")
    outside = np.nonzero(np.abs(samples - samples[-1]) > tolerance)[0]
    if len(outside) and outside[-1] >= len(samples) - 3:
        raise MeasureError("still moving at the end of the run")
    return 0 if len(outside) == 0 else int(outside[-1] + 1)


def worst(figures):
    """The largest of named figures, as (name, value); an empty or non-numeric set is an error."""
    if not figures:
        raise MeasureError("no figures to pick the worst of")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a number")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def first_after(instants, after):
    """The first of the instants later than after."""
    later = [instant for instant in instants if instant > after]
    if not later:
        raise MeasureError(f"no edge after {after:.4g} s")
    return later[0]


def run_post(main, name):
    """Run a bench's figure script; a measurement that can't be made exits non-zero."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
