"""Back-end closed-loop gains from the backend bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

PERIOD = 25e-9
CLOCK_START = 60e-9
FIRST_SAMPLE = 26
HELD_START = 935e-9
HELD_PERIOD = 105e-9
LEVELS = 8
VREF = 0.4
INPUT_LSB = 2 * VREF / 512

# The DAC steps are judged against the reference that the stages and the ladder share, which
# the ladder current pulls about 20 mV under 0.4 V through the bench's 10 ohm sources.
REFERENCE_WINDOW = (0.8, 1.2)

# The 0.38 mV rms of the error budget that the back-end gains may take, referred to the input.
BUDGET_MV = 0.38

# A residue counts as settled when its 2 ns mean moved by at most a quarter of 0.1% of full scale
# over the last 10 ns of a held phase.
TAIL = 2e-9
DRIFT_SPAN = 10e-9
DRIFT_LIMIT = 0.25 * 0.001 * 0.4
GRID = 5e-12

# Stage 2's residues must reach past +-0.15 V, and no residue may sit further than 80 mV from
# 4 x input - (k - 3) Vref, which a wrong code read would.
SPAN = 0.15
DUE_TOLERANCE = 0.08
FIT_LIMIT = 0.005

NAMES = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "sum2p", "sum2n", "sum3p", "sum3n",
         "p1", "p1e", "p2", "p2e", "vcm", "vdd", "vrefp", "vrefn",
         "a2q1", "a2q2", "a2q3", "a2q4", "a2q5", "a2q6", "a3q1", "a3q2", "a3q3", "a3q4", "a3q5", "a3q6"]


def mean_over(time, signal, start, end):
    grid = np.arange(start, end, GRID)
    return float(np.mean(np.interp(grid, time, signal)))


def drift(time, signal, end):
    """Change of the 2 ns mean of a residue over the last 10 ns before end."""
    if end - TAIL - DRIFT_SPAN < time[0]:
        raise measure.MeasureError("the held phase starts before the record")
    settled = mean_over(time, signal, end - TAIL, end)
    earlier = mean_over(time, signal, end - TAIL - DRIFT_SPAN, end - DRIFT_SPAN)
    return abs(settled - earlier)


def edge_in(edges, start, end, label):
    found = edges[(edges >= start) & (edges < end)]
    if len(found) != 1:
        raise measure.MeasureError(f"{label}: {len(found)} edges between {start * 1e9:.1f} and {end * 1e9:.1f} ns")
    return float(found[0])


def code_at(time, wave, prefix, at, supply):
    bits = [measure.logic_levels(measure.sample(time, wave[f"{prefix}{index}"], at), supply,
                                 f"{prefix}{index} at {at * 1e9:.2f} ns")[0] for index in range(1, 7)]
    return int(sum(bits))


def reference(time, wave):
    vref = wave["vrefp"] - wave["vrefn"]
    if np.ptp(vref[time > HELD_START]) > 0.02:
        raise measure.MeasureError("the reference moves by more than 20 mV")
    value = float(np.mean(vref[time > HELD_START]))
    if not REFERENCE_WINDOW[0] * VREF < value < REFERENCE_WINDOW[1] * VREF:
        raise measure.MeasureError(f"the reference is {value:.4f} V")
    return value


def fit_stage(inputs, codes, residues, label):
    """Least-squares residue = gain x input - step (k - 3) + offset, with the rms distance from it."""
    inputs, codes, residues = (np.asarray(values, dtype=float) for values in (inputs, codes, residues))
    if len(set(codes.tolist())) < 2:
        raise measure.MeasureError(f"{label}: one stage code only, so gain and step cannot be told apart")
    basis = np.column_stack([inputs, -(codes - 3), np.ones(len(inputs))])
    if np.linalg.matrix_rank(basis) < 3:
        raise measure.MeasureError(f"{label}: the inputs do not determine gain, step and offset")
    (gain, step, offset), *_ = np.linalg.lstsq(basis, residues, rcond=None)
    rms = float(np.sqrt(np.mean((residues - basis @ np.array([gain, step, offset])) ** 2)))
    if not np.all(np.isfinite([gain, step, offset, rms])):
        raise measure.MeasureError(f"{label}: the fit is not finite")
    if rms > FIT_LIMIT:
        raise measure.MeasureError(f"{label}: the residues lie {rms * 1e3:.2f} mV rms from the fit")
    return float(gain), float(step), float(offset), rms


def check_due(inputs, codes, residues, label):
    due = 4 * np.asarray(inputs) - (np.asarray(codes) - 3) * VREF
    worst = int(np.argmax(np.abs(due - residues)))
    if abs(due[worst] - residues[worst]) > DUE_TOLERANCE:
        raise measure.MeasureError(f"{label}: residue {residues[worst]:+.4f} V where {due[worst]:+.4f} V is due "
                                   f"for input {inputs[worst]:+.4f} V at code {codes[worst]}")


def conversions(time, wave, supply, amplify_starts, label):
    """Inputs, codes and residues of stages 2 and 3 for the samples amplified from each start."""
    level = 0.5 * supply
    p1e_falls = measure.falling_edges(time, wave["p1e"], level)
    p2e_falls = measure.falling_edges(time, wave["p2e"], level)
    rows = []
    for number, (start, length) in enumerate(amplify_starts):
        name = f"{label} {number + 1}"

        # stage 2 takes the level at the last fall of P2E before it amplifies
        residue2_at = edge_in(p1e_falls, start, start + length - 7.5e-9, name)
        taken = p2e_falls[p2e_falls < residue2_at - 5e-9]
        if len(taken) == 0:
            raise measure.MeasureError(f"{name}: no sampling edge before the amplify phase")
        sample_at = float(taken[-1])
        residue3_at = edge_in(p2e_falls, residue2_at, start + length + 5e-9, name)

        # read the codes 5 ns before each stage's residue is taken
        code2 = code_at(time, wave, "a2q", residue2_at - 5e-9, supply)
        code3 = code_at(time, wave, "a3q", residue3_at - 5e-9, supply)

        # take inputs, residues and summing nodes at the instants
        values = {
            "at2": residue2_at, "at3": residue3_at, "code2": code2, "code3": code3,
            "in2": float(measure.sample(time, wave["r1p"] - wave["r1n"], sample_at)[0]),
            "out2": float(measure.sample(time, wave["r2p"] - wave["r2n"], residue2_at)[0]),
            "sum2": float(measure.sample(time, wave["sum2n"] - wave["sum2p"], residue2_at)[0]),
            "out3": float(measure.sample(time, wave["r3p"] - wave["r3n"], residue3_at)[0]),
            "sum3": float(measure.sample(time, wave["sum3n"] - wave["sum3p"], residue3_at)[0]),
            "cm2": float(measure.sample(time, (wave["r2p"] + wave["r2n"]) / 2 - wave["vcm"], residue2_at)[0]),
            "cm3": float(measure.sample(time, (wave["r3p"] + wave["r3n"]) / 2 - wave["vcm"], residue3_at)[0]),
            "drift2": drift(time, wave["r2p"] - wave["r2n"], residue2_at),
            "drift3": drift(time, wave["r3p"] - wave["r3n"], residue3_at),
        }
        values["in3"] = values["out2"]
        print(f"{name}: stage 2 {values['in2'] * 1e3:+8.3f} mV, code {code2}, residue {values['out2'] * 1e3:+8.3f} mV"
              f" | stage 3 code {code3}, residue {values['out3'] * 1e3:+8.3f} mV")
        rows.append(values)
    return rows


def column(rows, key):
    return np.array([row[key] for row in rows], dtype=float)


def open_loop_gain(rows, stage):
    """OTA gain from the settled residues against the differential summing-node voltage."""
    output, summing = column(rows, f"out{stage}"), column(rows, f"sum{stage}")
    slope = np.polyfit(summing, output, 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise measure.MeasureError(f"stage {stage}: the settled residues give no positive OTA gain ({slope:.3g})")
    return float(slope)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, wave = measure.read_table(folder / "backend.dat", NAMES)
    supply = float(np.median(wave["vdd"][time > 0.5 * time[-1]]))
    for phase in ("p1", "p1e", "p2", "p2e"):
        high, low = float(np.max(wave[phase])), float(np.min(wave[phase]))
        if high < 0.9 * supply or low > 0.1 * supply:
            raise measure.MeasureError(f"{phase} does not swing between the rails ({low:.3f} to {high:.3f} V)")
    if time[-1] < HELD_START + LEVELS * HELD_PERIOD:
        raise measure.MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the last held cycle")

    # read the conversions at the 25 ns clock and in the held cycles
    normal = [(CLOCK_START + (FIRST_SAMPLE + 1 + index) * PERIOD, PERIOD) for index in range(LEVELS)]
    held = [(HELD_START + index * HELD_PERIOD, HELD_PERIOD) for index in range(LEVELS)]
    clocked = conversions(time, wave, supply, normal, "clocked")
    settled = conversions(time, wave, supply, held, "held")

    # refuse a record that does not span or a held residue still moving
    residues = column(clocked, "out2")
    if residues.min() > -SPAN or residues.max() < SPAN:
        raise measure.MeasureError(f"the stage-2 residues span only {residues.min():+.3f} to "
                                   f"{residues.max():+.3f} V, not +-{SPAN} V")
    for stage in (2, 3):
        moved = column(settled, f"drift{stage}")
        if moved.max() > DRIFT_LIMIT:
            raise measure.MeasureError(f"stage {stage}: a held residue still moved by {moved.max() * 1e3:.3f} mV "
                                       f"in its last {DRIFT_SPAN * 1e9:.0f} ns")
    for rows, label in ((clocked, "clocked"), (settled, "held")):
        for stage in (2, 3):
            check_due(column(rows, f"in{stage}"), column(rows, f"code{stage}").astype(int),
                      column(rows, f"out{stage}"), f"{label} stage {stage}")

    # fit each stage at the next stage's sampling instant and after the held phase
    vref = reference(time, wave)
    print(f"reference {vref * 1e3:.2f} mV")
    figures = {}
    for stage in (2, 3):
        fits = {}
        for rows, label in ((clocked, "clocked"), (settled, "held")):
            fits[label] = fit_stage(column(rows, f"in{stage}"), column(rows, f"code{stage}"),
                                    column(rows, f"out{stage}"), f"{label} stage {stage}")
        gain, step, offset, rms = fits["clocked"]
        gain_held, step_held, _, _ = fits["held"]
        ota = open_loop_gain(settled, stage)
        figures[stage] = (gain, step, gain_held)
        print(f"stage {stage}: offset {offset * 1e3:+.2f} mV, fit rms {rms * 1e3:.3f} mV")
        print(f"gain{stage} = {gain:.4f}")
        print(f"dac_gain{stage} = {4 * step / vref:.4f}")
        print(f"gain{stage}_held = {gain_held:.4f}")
        print(f"dac_gain{stage}_held = {4 * step_held / vref:.4f}")
        print(f"settle_loss{stage}_pct = {100 * (1 - gain / gain_held):.3f}")
        print(f"ota_gain{stage}_db = {20 * np.log10(ota):.2f}")
        print(f"beta{stage}_whole = {1 / (ota * (4 / gain_held - 1)):.4f}")
        print(f"cm{stage}_error_mv = {1e3 * np.max(np.abs(column(clocked, f'cm{stage}'))):.2f}")

    # weigh each code step against its 16 and 4 back-end LSBs
    # The sawtooth that a short step leaves over a stage's bin has an rms of 1 / sqrt(12) of it.
    gain2, step2, _ = figures[2]
    gain3, step3, _ = figures[3]
    slope3 = (16 - 16 * step3 / vref + 4 * gain3) / vref
    error2 = 16 - slope3 * step2
    error3 = 4 - 4 * step3 / vref
    rms_mv = 1e3 * INPUT_LSB * np.hypot(error2, error3) / np.sqrt(12)
    print(f"step2_error_lsb = {error2:.3f}")
    print(f"step3_error_lsb = {error3:.3f}")
    print(f"backend_error_mv = {rms_mv:.3f}")
    print(f"the back-end gains leave {rms_mv:.3f} mV rms at the input against the {BUDGET_MV} mV budget")


if __name__ == "__main__":
    measure.run_post(main, "backend_post")
