"""Figures of the adc bench from its waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from stages import (ADC_NAMES, CYCLES, FIRST_SAMPLE, INPUT_AMPLITUDE, LATENCY, LSB, PERIOD, RECORD,  # noqa: E402
                    STAGE_NAMES, VCM)

# the first record sample is counted from the cycle of CAL_DONE
DONE_CYCLE = 56
DUE_AMPLITUDE = INPUT_AMPLITUDE / LSB
# a live record spreads over at least half of the 256 codes
SPAN = 128


def reset_release(time, wave, level):
    releases = measure.rising_edges(time, wave["rst_n"], level)
    if len(releases) != 1:
        raise measure.MeasureError(f"{len(releases)} reset releases seen, one expected")
    return float(releases[0])


def phase_falls(time, wave, name, level, release):
    """Falls of a phase after reset release, one in every clock to the end of the run."""
    falls = measure.falling_edges(time, wave[name], level)
    falls = falls[falls > release]
    due = int((time[-1] - release) / PERIOD) - 1
    if len(falls) < due:
        raise measure.MeasureError(f"{name} falls {len(falls)} times after reset release, {due} expected")
    return falls


def common_mode_errors(folder, release, level):
    """Worst distance of each stage's output common mode from VCM where the next stage takes it."""
    time, wave = measure.read_table(folder / "adc_stage.dat", STAGE_NAMES)
    if not time[0] < release < time[-1]:
        raise measure.MeasureError("adc_stage.dat does not cover the reset release")
    p1e_falls = phase_falls(time, wave, "p1e", level, release)
    p2e_falls = phase_falls(time, wave, "p2e", level, release)
    instants = {1: p2e_falls, 2: p1e_falls, 3: p2e_falls}
    return {stage: measure.common_mode_error(time, wave[f"r{stage}p"], wave[f"r{stage}n"], instants[stage], VCM)
            for stage in (1, 2, 3)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_table(folder / "adc.dat", ADC_NAMES)
    supply = float(wave["vdd"][-1])
    level = 0.5 * supply
    release = reset_release(time, wave, level)

    # count the calibration clocks
    dones = measure.rising_edges(time, wave["cal_done"], level)
    if len(dones) < 1:
        raise measure.MeasureError("CAL_DONE never rose")
    print(f"cal_clocks = {measure.clocks_between(release, dones[0], PERIOD)}")

    # read each code in the middle of the cycle in which it is held
    cycle_start = dones[0]
    samples = range(FIRST_SAMPLE, FIRST_SAMPLE + RECORD)
    instants = [cycle_start + (s + LATENCY - DONE_CYCLE + 0.5) * PERIOD for s in samples]
    bits = [measure.sample(time, wave[f"dout{bit}"], instants) for bit in range(8)]
    codes = measure.decode(bits, supply)
    print("codes: " + " ".join(str(code) for code in codes))
    amplitude, offset, residual = measure.check_record(codes, CYCLES, DUE_AMPLITUDE, SPAN)
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"gain = {amplitude / DUE_AMPLITUDE:.4f}")
    print(f"peak_error_lsb = {np.max(np.abs(residual)):.4f}")
    print(f"residual_lsb = {np.sqrt(np.mean(residual ** 2)):.4f}")

    # average the supply power over the record
    start = instants[0] - (LATENCY + 0.5) * PERIOD
    end = start + RECORD * PERIOD
    power = measure.mean_power(time, wave["vdd"], wave["idd"], start, end)
    print(f"power_mw = {power * 1e3:.4f}")

    # judge the output common modes where the next stage takes them
    errors = common_mode_errors(folder, release, level)
    for stage, error in errors.items():
        print(f"cm{stage}_error_mv = {error * 1e3:.3f}")
    _, error = measure.worst({f"cm{stage}": value for stage, value in errors.items()})
    print(f"cm_error_mv = {error * 1e3:.3f}")

    # refuse a step rejected after reset release, which the logic can't roll back
    late = measure.behind_vtime(folder / "run.log", release)
    if late:
        raise measure.MeasureError(f"ngspice rejected a step behind the logic {len(late)} times after reset "
                                   f"release, first at {late[0]:.4g} s, so the logic may have replayed an edge")
    print("no step rejected behind the logic after reset release")


if __name__ == "__main__":
    measure.run_post(main, "adc_post")
