"""Start-up time of the OTA common modes and bootstrap capacitors."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

PERIOD = 25e-9
RAMP_END = 50e-9
CM_TOLERANCE = 5e-3
CHARGE_TOLERANCE = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["p1", "p2", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "bpt", "bpb", "bnt", "bnb"]
    time, wave = measure.read_table(folder / "startup.dat", names)
    level = 0.5 * float(np.max(wave["p1"]))

    # each common mode at the end of its amplify phase, each bootstrap cap at the end of its recharge
    ends_p1 = measure.rising_edges(time, -wave["p1"], -level)
    ends_p2 = measure.rising_edges(time, -wave["p2"], -level)
    ends_p2 = ends_p2[ends_p2 < time[-1] - 0.1e-9]
    ends_p1 = ends_p1[ends_p1 < time[-1] - 0.1e-9]
    checks = {
        "stage1_cm": (ends_p2, (wave["r1p"] + wave["r1n"]) / 2, CM_TOLERANCE),
        "stage2_cm": (ends_p1, (wave["r2p"] + wave["r2n"]) / 2, CM_TOLERANCE),
        "stage3_cm": (ends_p2, (wave["r3p"] + wave["r3n"]) / 2, CM_TOLERANCE),
    }
    figures = {}
    for name, (instants, signal, tolerance) in checks.items():
        values = measure.sample(time, signal, instants - 0.1e-9)
        index = measure.settled_count(values, tolerance)
        clocks = measure.clocks_between(RAMP_END, instants[index], PERIOD)
        print(f"{name}_clocks = {clocks}")
        figures[name] = clocks
    for name, top, bottom in (("boot_p", "bpt", "bpb"), ("boot_n", "bnt", "bnb")):
        values = measure.sample(time, wave[top] - wave[bottom], ends_p2 - 0.1e-9)
        index = measure.settled_count(values, CHARGE_TOLERANCE * abs(values[-1]))
        clocks = measure.clocks_between(RAMP_END, ends_p2[index], PERIOD)
        print(f"{name}_clocks = {clocks}")
        figures[name] = clocks
    print(f"startup_clocks = {measure.worst(figures)[1]}")


if __name__ == "__main__":
    measure.run_post(main, "startup_post")
