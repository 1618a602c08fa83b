"""Start-up time of the OTA common modes, bootstrap capacitors and bias current."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

PERIOD = 25e-9
RAMP_END = 50e-9
LIMIT_CLOCKS = 32
RUN_CLOCKS = 44
CM_TOLERANCE = 5e-3
CHARGE_TOLERANCE = 0.01
BIAS_TOLERANCE = 0.01

# A level must stay inside its band for the run's last 8 clocks at least. The settled value of a
# charge or current is the mean of those 8 samples, and it may differ from the mean of the 8 before
# them by a tenth of the band at most, or the run ended while the level still moved.
HOLD = 8
DRIFT_FRACTION = 0.1

# Running, the bench mirror delivers its 20 uA reference into IBIAS, and each bootstrap
# capacitor holds nearly the supply. A level far from these is stuck, however steady.
BIAS_RUNNING = (18e-6, 22e-6)
CHARGE_RUNNING = 0.8

NAMES = ["p1e", "p2e", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "bpt", "bpb", "bnt", "bnb", "vcm", "vdd", "ibias"]


def settled_instant(instants, error, tolerance):
    """The instant from which every error stays within tolerance to the end of the record."""
    error = np.abs(np.asarray(error, dtype=float))
    instants = np.asarray(instants, dtype=float)
    if error.ndim != 1 or len(error) != len(instants):
        raise measure.MeasureError("the samples and their instants do not match")
    if len(error) < 2 * HOLD:
        raise measure.MeasureError(f"{len(error)} samples are too few to judge start-up")
    if not np.all(np.isfinite(error)):
        raise measure.MeasureError("the samples hold values that are not numbers")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] >= len(error) - HOLD:
        raise measure.MeasureError(
            f"not within {tolerance:.4g} for the last {HOLD} samples of the run "
            f"(last error {error[-1]:.4g})")
    return float(instants[0 if len(outside) == 0 else outside[-1] + 1])


def settled_value(values, running, tolerance):
    """The settled value of a level that must end at rest inside its running range."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 * HOLD:
        raise measure.MeasureError(f"{len(values)} samples are too few to judge start-up")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("the samples hold values that are not numbers")
    settled = float(np.mean(values[-HOLD:]))
    earlier = float(np.mean(values[-2 * HOLD:-HOLD]))
    if abs(settled - earlier) > DRIFT_FRACTION * tolerance * abs(settled):
        raise measure.MeasureError(
            f"still moving at the end of the run ({earlier:.4g} then {settled:.4g})")
    low, high = running
    if not low <= settled <= high:
        raise measure.MeasureError(f"settled at {settled:.4g}, outside its running range {low:.4g} to {high:.4g}")
    return settled


def clocks_after(instant, start, period):
    """Clock periods from start to instant, counting a started period."""
    if instant < start:
        return 0
    return int(np.ceil((instant - start) / period - 1e-6))


def period_means(time, signal, edges):
    """Mean of signal over each interval between successive edges."""
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        grid = np.linspace(begin, end, 501)
        means.append(float(np.mean(np.interp(grid, time, signal))))
    return np.array(means)


def logic_falls(time, wave, name):
    high, low = float(np.max(wave)), float(np.min(wave))
    if high < 0.9 or low > 0.1 * high:
        raise measure.MeasureError(f"{name} does not swing between the rails ({low:.3f} to {high:.3f} V)")
    falls = measure.rising_edges(time, -wave, -0.5 * high)
    return falls[(falls > RAMP_END) & (falls < time[-1])]


def judge(time, wave):
    """Clocks after the supply ramp at which each level settles, by name."""
    p1e_falls = logic_falls(time, wave["p1e"], "p1e")
    p2e_falls = logic_falls(time, wave["p2e"], "p2e")
    if len(p2e_falls) == 0 or p2e_falls[-1] < RAMP_END + RUN_CLOCKS * PERIOD:
        raise measure.MeasureError(f"the record ends before {RUN_CLOCKS} clocks after the supply ramp")

    # sample each common mode where the next stage samples or the flash latches
    figures = {}
    checks = {
        "stage1_cm": (p2e_falls, "r1p", "r1n"),
        "stage2_cm": (p1e_falls, "r2p", "r2n"),
        "stage3_cm": (p2e_falls, "r3p", "r3n"),
    }
    for name, (instants, plus, minus) in checks.items():
        common_mode = np.interp(instants, time, (wave[plus] + wave[minus]) / 2)
        error = common_mode - np.interp(instants, time, wave["vcm"])
        try:
            instant = settled_instant(instants, error, CM_TOLERANCE)
        except measure.MeasureError as problem:
            raise measure.MeasureError(f"{name} against VCM: {problem}") from problem
        figures[name] = clocks_after(instant, RAMP_END, PERIOD)
        print(f"{name}: {error[-1] * 1e3:+.2f} mV from VCM at the end")

    # sample each bootstrap capacitor at the end of its recharge
    supply = float(np.mean(np.interp(p2e_falls[-HOLD:], time, wave["vdd"])))
    for name, top, bottom in (("boot_p", "bpt", "bpb"), ("boot_n", "bnt", "bnb")):
        charge = np.interp(p2e_falls, time, wave[top] - wave[bottom])
        try:
            settled = settled_value(charge, (CHARGE_RUNNING * supply, 1.1 * supply), CHARGE_TOLERANCE)
            instant = settled_instant(p2e_falls, charge - settled, CHARGE_TOLERANCE * settled)
        except measure.MeasureError as problem:
            raise measure.MeasureError(f"{name} charge: {problem}") from problem
        figures[name] = clocks_after(instant, RAMP_END, PERIOD)
        print(f"{name}: {settled:.4f} V settled")

    # average the bias current over each clock
    current = period_means(time, wave["ibias"], p2e_falls)
    try:
        settled = settled_value(current, BIAS_RUNNING, BIAS_TOLERANCE)
        instant = settled_instant(p2e_falls[1:], current - settled, BIAS_TOLERANCE * settled)
    except measure.MeasureError as problem:
        raise measure.MeasureError(f"bias current: {problem}") from problem
    figures["bias"] = clocks_after(instant, RAMP_END, PERIOD)
    print(f"bias: {settled * 1e6:.3f} uA settled")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_table(folder / "startup.dat", NAMES)
    figures = judge(time, wave)
    for name, clocks in figures.items():
        print(f"{name}_clocks = {clocks}")
    name, clocks = measure.worst(figures)
    print(f"startup case {name}")
    print(f"startup_clocks = {clocks}")


if __name__ == "__main__":
    measure.run_post(main, "startup_post")
