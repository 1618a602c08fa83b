"""Figures of the adc bench from its waveforms."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

PERIOD = 25e-9
RECORD = 32
CYCLES = 15
# the first sample after calibration whose code is not forced, counted from the cycle of CAL_DONE
FIRST_SAMPLE = 56
DONE_CYCLE = 56
LATENCY = 3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["vdd", "idd", "rst_n", "cal_done"] + [f"dout{bit}" for bit in range(8)]
    time, wave = measure.read_table(folder / "adc.dat", names)
    level = 0.5 * float(wave["vdd"][-1])

    # calibration time
    releases = measure.rising_edges(time, wave["rst_n"], level)
    dones = measure.rising_edges(time, wave["cal_done"], level)
    if len(releases) != 1:
        raise measure.MeasureError(f"{len(releases)} reset releases seen, one expected")
    if len(dones) < 1:
        raise measure.MeasureError("CAL_DONE never rose")
    print(f"cal_clocks = {measure.clocks_between(releases[0], dones[0], PERIOD)}")

    # codes, each read in the middle of the cycle in which it is held
    cycle_start = dones[0]
    samples = range(FIRST_SAMPLE, FIRST_SAMPLE + RECORD)
    instants = [cycle_start + (s + LATENCY - DONE_CYCLE + 0.5) * PERIOD for s in samples]
    bits = [measure.sample(time, wave[f"dout{bit}"], instants) for bit in range(8)]
    codes = measure.decode(bits, level)
    print("codes: " + " ".join(str(code) for code in codes))
    peak, rms = measure.fit_errors(codes, CYCLES)
    amplitude, offset, _ = measure.sine_fit(codes, CYCLES)
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"peak_error_lsb = {peak:.4f}")
    print(f"residual_lsb = {rms:.4f}")

    # supply power over the record
    start = instants[0] - (LATENCY + 0.5) * PERIOD
    end = start + RECORD * PERIOD
    power = measure.mean_power(time, wave["vdd"], wave["idd"], start, end)
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    measure.run_post(main, "adc_post")
