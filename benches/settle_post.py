"""Stage-1 settling time and common mode from the settle bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

PERIOD = 25e-9
RAMP_END = 50e-9
START_UP_CLOCKS = 30
FULL_SCALE = 0.4
VREF = 0.4
BAND = 0.001 * FULL_SCALE

# The settled value is the mean of the window's last 2 ns. It must not differ from the mean of the
# 2 ns that end 10 ns earlier by more than a quarter of the band, or the window ended unsettled.
TAIL = 2e-9
DRIFT_SPAN = 10e-9
DRIFT_FRACTION = 0.25
GRID = 5e-12

# A 40 dB OTA at a feedback factor of 0.15 leaves about 7% of gain error, so 10% of full scale
# separates a low loop gain from a residue that went wrong.
DUE_TOLERANCE = 0.1 * FULL_SCALE

# each case by the start of its sampling phase and its differential input
CASES = {"step": (910e-9, 0.4), "overdrive": (1000e-9, 0.251)}


def mean_over(time, signal, start, end):
    grid = np.arange(start, end, GRID)
    return float(np.mean(np.interp(grid, time, signal)))


def settling(time, residue, start, end, band):
    """Time from start until residue stays within band of its settled value, and that value.

    A residue still moving at the window's end is refused, so the window's length can never cap
    the figure.
    """
    time = np.asarray(time, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if not np.all(np.isfinite(residue)) or not np.all(np.isfinite(time)):
        raise measure.MeasureError("the residue holds values that are not numbers")
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError("the settling window lies outside the simulated time")
    if end - start < TAIL + DRIFT_SPAN:
        raise measure.MeasureError(f"a {(end - start) * 1e9:.2f} ns window is too short to judge settling")

    # take the settled value at the end and check that it has come to rest
    settled = mean_over(time, residue, end - TAIL, end)
    earlier = mean_over(time, residue, end - TAIL - DRIFT_SPAN, end - DRIFT_SPAN)
    drift = abs(settled - earlier)
    if drift > DRIFT_FRACTION * band:
        raise measure.MeasureError(
            f"the residue still moves at the end of the window ({drift * 1e3:.3f} mV in "
            f"{DRIFT_SPAN * 1e9:.0f} ns against {DRIFT_FRACTION * band * 1e3:.3f} mV)")

    # find the last instant outside the band
    grid = np.arange(start, end, GRID)
    error = np.abs(np.interp(grid, time, residue) - settled)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        raise measure.MeasureError("the residue never leaves the band, so no step was taken")
    last = outside[-1]
    if last + 1 >= len(grid):
        raise measure.MeasureError("the residue ends outside the band")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(grid[last] + fraction * GRID - start), settled


def due_residue(vin, settled):
    """The ideal residue nearest the settled one among the stage-1 codes that vin can give."""
    codes = [code for code in range(7) if abs(4 * vin - (code - 3) * VREF) <= FULL_SCALE + 1e-9]
    if not codes:
        raise measure.MeasureError(f"no stage-1 code keeps {vin} V in range")
    dues = {code: 4 * vin - (code - 3) * VREF for code in codes}
    code = min(dues, key=lambda key: abs(dues[key] - settled))
    if abs(dues[code] - settled) > DUE_TOLERANCE:
        expected = " or ".join(f"{value:+.3f}" for value in dues.values())
        raise measure.MeasureError(f"the residue settled at {settled:+.4f} V where {expected} V is due")
    return code, dues[code]


def common_mode_error(instants, common_mode, reference):
    """Largest distance of the common mode from its reference, over the sampling instants, in V."""
    distance = np.abs(np.asarray(common_mode, dtype=float) - np.asarray(reference, dtype=float))
    if len(distance) == 0:
        raise measure.MeasureError("no conversion after start-up to judge the common mode at")
    if not np.all(np.isfinite(distance)):
        raise measure.MeasureError("the common mode holds values that are not numbers")
    return float(np.max(distance))


def logic_level(wave, name):
    high, low = float(np.max(wave)), float(np.min(wave))
    if high < 0.9 or low > 0.1 * high:
        raise measure.MeasureError(f"{name} does not swing between the rails ({low:.3f} to {high:.3f} V)")
    return 0.5 * high


def settle_case(time, wave, label, sample, vin):
    level = 0.5 * float(np.max(wave["p2"]))
    starts = measure.rising_edges(time, wave["p2"], level)
    ends = measure.rising_edges(time, -wave["p2e"], -level)

    # time the stepped sample's amplify phase
    starts = starts[starts > sample]
    if len(starts) == 0:
        raise measure.MeasureError(f"{label}: no amplify phase after {sample * 1e9:.0f} ns")
    start = starts[0]
    later = ends[ends > start]
    if len(later) == 0:
        raise measure.MeasureError(f"{label}: the amplify phase from {start * 1e9:.1f} ns never ends")
    end = later[0]
    print(f"{label}: amplify phase {start * 1e9:.2f} to {end * 1e9:.2f} ns")

    # judge the settling and the value reached
    try:
        value, settled = settling(time, wave["outp"] - wave["outn"], start, end, BAND)
        code, due = due_residue(vin, settled)
    except measure.MeasureError as problem:
        raise measure.MeasureError(f"{label}: {problem}") from problem
    print(f"settle_{label}_ns = {value * 1e9:.3f}")
    print(f"residue_{label}_v = {settled:.4f}")
    print(f"{label}: stage-1 code {code}, {due:+.3f} V due")
    return value, end


def stage1_common_mode(time, wave, held):
    """Worst stage-1 common-mode error where stage 2 samples, at the converter's clock and after the held phases."""
    level = 0.5 * float(np.max(wave["p2e"]))
    ends = measure.rising_edges(time, -wave["p2e"], -level)
    ends = ends[(ends >= RAMP_END + START_UP_CLOCKS * PERIOD) & (ends < time[-1])]
    is_held = np.array([np.min(np.abs(np.array(held) - instant)) < 1e-9 for instant in ends], dtype=bool)
    common_mode = np.interp(ends, time, (wave["outp"] + wave["outn"]) / 2)
    reference = np.interp(ends, time, wave["vcm"])
    error = common_mode_error(ends[~is_held], common_mode[~is_held], reference[~is_held])
    held_error = common_mode_error(ends[is_held], common_mode[is_held], reference[is_held])
    print(f"{np.count_nonzero(~is_held)} conversions after start-up, stage-1 common mode at most "
          f"{error * 1e3:.2f} mV from VCM, {held_error * 1e3:.2f} mV at the end of a held phase")
    return error, held_error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_table(folder / "settle.dat", ["outp", "outn", "p2", "p2e", "vcm"])
    logic_level(wave["p2"], "p2")
    logic_level(wave["p2e"], "p2e")

    settle = {}
    held = []
    for label, (sample, vin) in CASES.items():
        settle[label], end = settle_case(time, wave, label, sample, vin)
        held.append(end)
    case, value = measure.worst(settle)
    print(f"settle case {case}")
    print(f"settle_ns = {value * 1e9:.3f}")

    # held phases are no conversions at the 40 MS/s clock, so their common mode is printed apart
    error, held_error = stage1_common_mode(time, wave, held)
    print(f"cm1_error_mv = {error * 1e3:.2f}")
    print(f"cm1_held_mv = {held_error * 1e3:.2f}")


if __name__ == "__main__":
    measure.run_post(main, "settle_post")
