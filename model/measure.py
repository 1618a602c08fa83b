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


def falling_edges(time, signal, level):
    """Times at which signal first crosses level downwards, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal), -level)


def sample(time, signal, at):
    at = np.atleast_1d(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(at, time, signal)


def logic_levels(values, supply, name="a bit"):
    """Logic values of samples of a digital node, refusing any between 20% and 80% of the supply."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds values that are not numbers")
    middle = np.nonzero((values > 0.2 * supply) & (values < 0.8 * supply))[0]
    if len(middle):
        raise MeasureError(f"{name} is at {values[middle[0]]:.3f} V, between 20% and 80% of the "
                           f"{supply:.3f} V supply, at sample {middle[0]}")
    return values > 0.5 * supply


def decode(bits, supply):
    """Unsigned code from bit waveforms sampled at the same instants, LSB first."""
    if len(bits) == 0:
        raise MeasureError("no bits to decode")
    lengths = {len(values) for values in bits}
    if len(lengths) != 1:
        raise MeasureError(f"bit lists of unequal length ({sorted(lengths)}) cannot form codes")
    code = np.zeros(lengths.pop(), dtype=int)
    for weight, values in enumerate(bits):
        code += logic_levels(values, supply, f"bit {weight}").astype(int) << weight
    return code


def sine_fit(codes, cycles):
    """Least-squares sine at a known coherent frequency: returns (amplitude, offset, residual)."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the record holds codes that are not numbers")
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


def check_record(codes, cycles, due, span):
    """Sine fit of a record that must spread over span codes and reach half of the due amplitude."""
    amplitude, offset, residual = sine_fit(codes, cycles)
    spread = float(np.max(codes) - np.min(codes))
    if spread < span:
        raise MeasureError(f"the codes span {spread:.0f}, less than the {span:.0f} a live record needs")
    if amplitude < due / 2:
        raise MeasureError(f"fitted amplitude {amplitude:.2f} LSB is under half of the {due:.2f} LSB due")
    return amplitude, offset, residual


def clocks_between(start, end, period):
    """Whole clock periods from start to end, counting a started period."""
    if end < start:
        raise MeasureError("the end comes before the start")
    return int(np.ceil((end - start) / period - 1e-6))


def mean_power(time, volts, amps, start, end):
    """Mean power drawn from a supply between two instants (amps flowing into the circuit)."""
    if end <= start:
        raise MeasureError("empty power window")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"power window {start:.4g} to {end:.4g} s lies outside the data "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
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


def common_mode_error(time, plus, minus, instants, level):
    """Largest distance of the common mode of two nodes from level at the given instants."""
    if len(instants) == 0:
        raise MeasureError("no instants to judge the common mode at")
    common = (sample(time, plus, instants) + sample(time, minus, instants)) / 2
    return float(np.max(np.abs(common - level)))


def behind_vtime(path, after):
    """Simulated times of every 'XSPICE time is behind vtime' in an ngspice log at or after after."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    late = []
    for index, line in enumerate(lines):
        if "XSPICE time is behind vtime" not in line:
            continue
        # the simulated time follows on its own line
        fields = [following.split() for following in lines[index + 1:index + 3]]
        times = [pair[1] for pair in fields if len(pair) == 2 and pair[0] == "XSPICE"]
        try:
            instant = float(times[0])
            if not np.isfinite(instant):
                raise ValueError
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: line {index + 1} reports a rejected step at a time that can't "
                               "be read") from None
        if instant >= after:
            late.append(instant)
    return late


def run_post(main, name):
    """Run a bench's figure script; a measurement that can't be made exits non-zero."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
