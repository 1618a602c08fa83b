"""Stage-1 settling time from the settle bench's waveforms."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

# the stepped sample is amplified in the p2 that follows this instant
AFTER = 165e-9
BAND = 0.001 * 0.4


def settle(path, label):
    time, wave = measure.read_table(path, ["outp", "outn", "p2", "p2e"])
    level = 0.5 * max(wave["p2"])
    start = measure.first_after(measure.rising_edges(time, wave["p2"], level), AFTER)
    end = measure.first_after(measure.rising_edges(time, -wave["p2e"], -level), start)
    residue = wave["outp"] - wave["outn"]
    value = measure.settle_time(time, residue, start, end, BAND)
    final = float(residue[time <= end][-1])
    print(f"settle_{label}_ns = {value * 1e9:.3f}")
    print(f"residue_{label}_v = {final:.4f}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {"step": settle(folder / "settle_fs.dat", "step"),
               "overdrive": settle(folder / "settle_od.dat", "overdrive")}
    case, value = measure.worst(figures)
    print(f"settle case {case}")
    print(f"settle_ns = {value * 1e9:.3f}")


if __name__ == "__main__":
    measure.run_post(main, "settle_post")
