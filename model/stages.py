"""kradc stage decoder"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kradc_model as model  # noqa: E402
import measure  # noqa: E402

PERIOD = 25e-9
VREF = model.VREF
VCM = 0.6
LSB = 3.125e-3
BACK_END_LSB = VREF / 64
# the bench's -1 dBFS sine, 15 cycles in 32 samples
INPUT_AMPLITUDE = 0.3565
INPUT_FREQUENCY = 18.75e6
RECORD = 32
CYCLES = 15
FIRST_SAMPLE = 56
FORCED_LAST = model.CAL_SAMPLES
LATENCY = 3

ADC_NAMES = ["vdd", "idd", "rst_n", "cal_done"] + [f"dout{bit}" for bit in range(8)]
STAGE_NAMES = (["p1", "p1e", "p2", "p2e", "calen", "r1p", "r1n", "r2p", "r2n", "r3p", "r3n"]
               + [f"t{stage}_{bit}" for stage in (1, 2, 3) for bit in range(1, 7)]
               + [f"t4_{bit}" for bit in range(1, 8)])
SPLIT = ["calibration", "stage1", "stage2", "stage3", "flash", "rounding"]


def bench_input(instants):
    return INPUT_AMPLITUDE * np.sin(2 * np.pi * INPUT_FREQUENCY * np.asarray(instants))


def bench_slope(instants):
    return 2 * np.pi * INPUT_FREQUENCY * INPUT_AMPLITUDE * np.cos(2 * np.pi * INPUT_FREQUENCY * np.asarray(instants))


@dataclass
class Conversions:
    """Every conversion after reset release, numbered as the calibration logic numbers them."""

    sample: np.ndarray
    instant: np.ndarray
    vin: np.ndarray
    slope: np.ndarray
    decided: np.ndarray
    used: np.ndarray
    codes: np.ndarray
    residues: np.ndarray
    common: np.ndarray
    dout: np.ndarray


def next_after(edges, instants, name):
    index = np.searchsorted(edges, instants, side="right")
    if np.any(index >= len(edges)):
        raise measure.MeasureError(f"no {name} after {float(np.max(instants)):.4g} s")
    return edges[index]


def high_middle(time, phase, level, instants, name):
    """Middle of the first high interval of a phase that starts after each instant."""
    rises = next_after(measure.rising_edges(time, phase, level), instants, f"{name} rise")
    falls = next_after(measure.falling_edges(time, phase, level), rises, f"{name} fall")
    return (rises + falls) / 2


def read_run(folder):
    """Decode every conversion of an adc run folder."""
    folder = Path(folder)
    time, main = measure.read_table(folder / "adc.dat", ADC_NAMES)
    stage_time, wave = measure.read_table(folder / "adc_stage.dat", STAGE_NAMES)
    supply = float(main["vdd"][-1])
    level = supply / 2

    # find the reset release and the sampling edges
    releases = measure.rising_edges(time, main["rst_n"], level)
    if len(releases) != 1:
        raise measure.MeasureError(f"{len(releases)} reset releases seen, one expected")
    release = releases[0]
    p1e_falls = measure.falling_edges(stage_time, wave["p1e"], level)
    p2e_falls = measure.falling_edges(stage_time, wave["p2e"], level)

    # number the samples back from the first one taken with cal_en low
    after = p1e_falls[p1e_falls > release]
    calen = measure.logic_levels(measure.sample(stage_time, wave["calen"], after), supply, "calen")
    if len(after) == 0 or not calen[0] or np.all(calen):
        raise measure.MeasureError("cal_en is not high at reset release and low later")
    first_low = int(np.argmin(calen))
    if np.any(calen[first_low:]):
        raise measure.MeasureError("cal_en rises again after calibration")
    start = len(p1e_falls) - len(after) + first_low - FORCED_LAST
    # sample 0 is taken in the cycle of the release, which may end just before it
    if start < 0 or not release - PERIOD < p1e_falls[start] < release + PERIOD:
        raise measure.MeasureError(f"cal_en fell {first_low} samples after reset release, about {FORCED_LAST} "
                                   "expected")
    p1e_falls = p1e_falls[start:]
    # follow each sample through the pipeline, dropping those that the run ends before
    count = len(p1e_falls) - 1 - LATENCY
    sampled = p1e_falls[:count]
    second = next_after(p2e_falls, sampled, "p2e fall")
    third = p1e_falls[1:count + 1]
    fourth = next_after(p2e_falls, third, "p2e fall")
    if np.any(second >= third) or np.any(fourth >= p1e_falls[2:count + 2]):
        raise measure.MeasureError("p1e and p2e do not alternate")
    reads = [high_middle(stage_time, wave["p2"], level, sampled, "p2"),
             high_middle(stage_time, wave["p1"], level, second, "p1"),
             high_middle(stage_time, wave["p2"], level, third, "p2"),
             high_middle(stage_time, wave["p1"], level, fourth, "p1")]
    codes = np.zeros((count, 4), dtype=int)
    for stage, instants in enumerate(reads, start=1):
        width = 7 if stage == 4 else 6
        for bit in range(1, width + 1):
            name = f"t{stage}_{bit}"
            fired = measure.logic_levels(measure.sample(stage_time, wave[name], instants), supply, name)
            codes[:, stage - 1] += fired.astype(int)

    # read the residues where the next stage takes them
    residues = np.zeros((count, 3))
    common = np.zeros((count, 3))
    for stage, instants in enumerate((second, third, fourth), start=1):
        plus = measure.sample(stage_time, wave[f"r{stage}p"], instants)
        minus = measure.sample(stage_time, wave[f"r{stage}n"], instants)
        residues[:, stage - 1] = plus - minus
        common[:, stage - 1] = (plus + minus) / 2

    # set stage 1's input and code, forced through calibration
    sample = np.arange(count)
    vin = bench_input(sampled)
    slope = bench_slope(sampled)
    used = codes[:, 0].copy()
    for index in range(min(count, FORCED_LAST + 1)):
        _, slot, _, forced = model.schedule(index)
        used[index] = forced
        if slot is not None:
            vin[index] = model.STAGE_THRESHOLDS[slot]
            slope[index] = 0.0

    # read each output code in the middle of the cycle in which it is held
    bits = [measure.sample(time, main[f"dout{bit}"], p1e_falls[LATENCY:count + LATENCY]) for bit in range(8)]
    dout = measure.decode(bits, supply)
    return Conversions(sample, sampled, vin, slope, codes[:, 0], used, codes, residues, common, dout)


def fit_levels(vin, code, residue, slope):
    """Least-squares transfer residue = gain (vin + delay slope) - level[k], a level for every code present."""
    present = np.unique(code)
    basis = np.column_stack([vin, slope] + [-(code == k).astype(float) for k in present])
    weights, *_ = np.linalg.lstsq(basis, residue, rcond=None)
    levels = np.full(7, np.nan)
    levels[present] = weights[2:]
    return float(weights[0]), levels, float(weights[1] / weights[0])


def fit_linear(vin, code, residue):
    """Least-squares transfer residue = gain vin - step (k - 3) + offset, as levels."""
    basis = np.column_stack([vin, -(code - 3.0), np.ones(len(vin))])
    weights, *_ = np.linalg.lstsq(basis, residue, rcond=None)
    gain, step, offset = (float(value) for value in weights)
    return gain, step * (np.arange(7) - 3) - offset


def missed_decisions(vin, code, thresholds):
    """Decisions off the ideal count, and the largest distance of a missed input from its threshold."""
    ideal = np.sum(vin[:, None] > thresholds[None, :], axis=1)
    missed = np.nonzero(ideal != code)[0]
    if len(missed) == 0:
        return 0, 0.0
    distance = np.min(np.abs(vin[missed, None] - thresholds[None, :]), axis=1)
    return len(missed), float(np.max(distance))


def partial_sums(steps):
    partial = [0] * 7
    for k in range(4, 7):
        partial[k] = partial[k - 1] + steps[k - 1]
    for k in range(2, -1, -1):
        partial[k] = partial[k + 1] - steps[k]
    return np.array(partial)


def split_errors(conversions, steps, fits, rows):
    """Error of each output code against the fitted stages, split by where it arises (LSB).

    The parts add up to the code less 128 and the input at the converter's own gain (g1 g2 g3 / 64), less
    a constant, so the parts of a record's sine-fit residual add up to that residual.
    """
    k1, k2, k3, k4 = (conversions.codes[rows, stage] for stage in range(4))
    r1, r2, r3 = (conversions.residues[rows, stage] for stage in range(3))
    (g1, levels1), (g2, levels2), (g3, levels3) = ((fit["gain"], fit["levels"]) for fit in fits[:3])
    scale = 64 * LSB
    exact = (768 + partial_sums(steps)[k1] + 4 * model.back_end(k2, k3, k4)) / 8
    deviation = [fits[stage]["deviation"][rows] for stage in range(3)]
    flash = r3 - ((k4 - 4) * VREF / 4 + VREF / 8)
    parts = {
        "calibration": partial_sums(steps)[k1] / 8 - g2 * g3 * (levels1[k1] - levels1[3]) / scale,
        "stage1": g2 * g3 * deviation[0] / scale,
        "stage2": 8 * (k2 - 3) - g3 * (levels2[k2] - levels2[3]) / scale + g3 * deviation[1] / scale,
        "stage3": 2 * (k3 - 3) - (levels3[k3] - levels3[3]) / scale + deviation[2] / scale,
        "flash": -flash / scale,
        "rounding": conversions.dout[rows] - exact,
    }
    constant = -0.25 - (g2 * g3 * levels1[3] + g3 * levels2[3] + levels3[3]) / scale
    vin = conversions.vin[rows] + fits[0]["delay"] * conversions.slope[rows]
    total = conversions.dout[rows] - 128 - g1 * g2 * g3 * vin / scale - constant
    return parts, total


def without_sine(values):
    _, _, residual = measure.sine_fit(values, CYCLES)
    return residual


def analyse(conversions):
    """Stage fits, calibration steps and the split of the record's codes."""
    if len(conversions.sample) < FIRST_SAMPLE + RECORD:
        raise measure.MeasureError(f"{len(conversions.sample)} conversions, the record needs "
                                   f"{FIRST_SAMPLE + RECORD}")
    report = {}

    # fit each stage's transfer, stage 1 with a level for each code
    inputs = [conversions.vin, conversions.residues[:, 0], conversions.residues[:, 1]]
    codes = [conversions.used, conversions.codes[:, 1], conversions.codes[:, 2]]
    fits = []
    for stage in range(3):
        # leave out the forced mid code on a live input and any input past the back-end range
        inside = (conversions.sample != FORCED_LAST) & (np.abs(inputs[stage]) <= 0.4)
        delay = 0.0
        if stage == 0:
            gain, levels, delay = fit_levels(conversions.vin[inside], codes[0][inside],
                                             conversions.residues[inside, 0], conversions.slope[inside])
        else:
            gain, levels = fit_linear(inputs[stage][inside], codes[stage][inside], conversions.residues[inside, stage])
        effective = inputs[stage] + delay * conversions.slope if stage == 0 else inputs[stage]
        deviation = np.zeros(len(conversions.sample))
        deviation[inside] = (conversions.residues[inside, stage]
                             - (gain * effective[inside] - levels[codes[stage][inside]]))
        decided = conversions.decided if stage == 0 else codes[stage]
        live = conversions.sample > FORCED_LAST if stage == 0 else slice(None)
        missed, distance = missed_decisions(effective[live], decided[live], model.STAGE_THRESHOLDS)
        fits.append({"gain": gain, "levels": levels, "delay": delay, "step": (levels[6] - levels[0]) / 6,
                     "offset": -levels[3],
                     "rms": float(np.sqrt(np.mean(deviation[inside] ** 2))),
                     "peak": float(np.max(np.abs(deviation[inside]))), "missed": missed, "distance": distance,
                     "deviation": deviation})
    missed, distance = missed_decisions(conversions.residues[:, 2], conversions.codes[:, 3], model.FLASH_THRESHOLDS)
    fits.append({"missed": missed, "distance": distance})
    report["fits"] = fits

    # rebuild the steps in quarter back-end LSBs, from the codes and from the fitted stages
    calibration = slice(0, FORCED_LAST)
    back_ends = [int(model.back_end(*row[1:])) for row in conversions.codes[calibration]]
    steps = model.measure_steps(back_ends)
    back_end_gain = fits[1]["gain"] * fits[2]["gain"] / 16
    report["steps"] = steps
    report["fitted_steps"] = list(4 * back_end_gain * np.diff(fits[0]["levels"]) / BACK_END_LSB)

    # compare the codes with the correction of the decoded stage codes
    free = conversions.sample > FORCED_LAST
    expected = np.array([model.correct(*row, steps) for row in conversions.codes[free]])
    report["dout_mismatches"] = int(np.sum(expected != conversions.dout[free]))

    # split the record's codes, each part without its share of the fitted sine
    rows = np.arange(FIRST_SAMPLE, FIRST_SAMPLE + RECORD)
    parts, total = split_errors(conversions, steps, fits, rows)
    report["rows"] = rows
    report["total"] = total
    report["parts"] = {name: without_sine(values) for name, values in parts.items()}
    report["residual"] = without_sine(conversions.dout[rows])
    report["gain"] = fits[0]["gain"] * fits[1]["gain"] * fits[2]["gain"] / 64
    return report


def print_report(conversions, report):
    fits = report["fits"]
    print(f"{len(conversions.sample)} conversions after reset release, "
          f"{report['dout_mismatches']} output codes off the correction of the decoded stage codes")
    print()
    print("stage  gain    step_mV  offset_mV  fit_rms_mV  fit_peak_mV  missed  worst_miss_mV")
    for stage, fit in enumerate(fits[:3], start=1):
        print(f"{stage:<6} {fit['gain']:<7.4f} {fit['step'] * 1e3:<8.2f} {fit['offset'] * 1e3:<10.2f} "
              f"{fit['rms'] * 1e3:<11.3f} {fit['peak'] * 1e3:<12.3f} {fit['missed']:<7} {fit['distance'] * 1e3:.1f}")
    print(f"flash  {'':<7} {'':<8} {'':<10} {'':<11} {'':<12} {fits[3]['missed']:<7} {fits[3]['distance'] * 1e3:.1f}")
    print(f"stage 1 takes the input {fits[0]['delay'] * 1e12:.1f} ps after the fall of P1E")
    print(f"gain of the stages, g1 g2 g3 / 64: {report['gain']:.4f}")
    print()
    print("step  from codes  from fitted stages  ideal  (quarter back-end LSB)")
    for index, (digital, fitted) in enumerate(zip(report["steps"], report["fitted_steps"]), start=1):
        print(f"{index:<5} {digital:<11} {fitted:<19.1f} {model.IDEAL_STEP}")
    print()
    print("record codes after the sine fit, LSB")
    print("sample  code  residual  " + "  ".join(f"{name:>11}" for name in SPLIT))
    for index, row in enumerate(report["rows"]):
        print(f"{row:<7} {conversions.dout[row]:<5} {report['residual'][index]:+9.3f}  "
              + "  ".join(f"{report['parts'][name][index]:+11.3f}" for name in SPLIT))
    print("rms                " + f"{np.sqrt(np.mean(report['residual'] ** 2)):9.3f}  "
          + "  ".join(f"{np.sqrt(np.mean(report['parts'][name] ** 2)):11.3f}" for name in SPLIT))


def held(changes, initial=0.0, edge=50e-12):
    """Breakpoints of a waveform that takes each (time, value) in turn with a linear edge."""
    times, values = [0.0], [initial]
    for instant, value in sorted(changes, key=lambda change: change[0]):
        times += [instant, instant + edge]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def write_model_run(folder, pipeline, supply=1.2, hold=4, common=(0.0, 0.0, 0.0), rejected=(), delay=0.0,
                    release=8e-9):
    """Write an adc run folder (adc.dat, adc_stage.dat, run.log) made by the model on the bench's record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = 10e-9
    periods = hold + FIRST_SAMPLE + RECORD + LATENCY + 4
    edges = start + PERIOD * np.arange(periods)

    # run the model on every sample from the one taken at reset release
    count = periods - hold - LATENCY - 1
    sampled = edges[hold:hold + count] + 12.125e-9
    live = bench_input(sampled + delay)
    rows = []
    for index in range(count):
        _, slot, _, forced = model.schedule(index)
        vin = live[index] if slot is None else model.STAGE_THRESHOLDS[slot]
        decided = pipeline.stages[0].decide(live[index])
        codes, residues, value = [], [], vin
        for stage_index, stage in enumerate(pipeline.stages):
            code = stage.decide(value)
            if stage_index == 0:
                code = decided if forced is None else forced
            codes.append(code)
            value = stage.residue(value, code)
            residues.append(value)
        codes.append(int(np.sum(value > model.FLASH_THRESHOLDS + pipeline.flash_offsets)))
        rows.append((decided, codes, residues))
    steps = model.measure_steps([model.back_end(*codes[1:]) for _, codes, _ in rows[:FORCED_LAST]])
    douts = [model.correct(decided, *codes[1:], steps) for decided, codes, _ in rows]

    # draw the phases with 50 ps edges
    phases = {"p1": (0.3e-9, 12.3e-9), "p1e": (0.3e-9, 12.1e-9), "p2": (12.75e-9, 24.8e-9), "p2e": (12.75e-9, 24.6e-9)}
    waves = {}
    for name, (rise, fall) in phases.items():
        waves[name] = held([(edge + rise, supply) for edge in edges] + [(edge + fall, 0.0) for edge in edges])

    # hold each stage's bits after its decision and its residue while it amplifies
    bit_changes = {f"t{stage}_{bit}": [] for stage in (1, 2, 3, 4) for bit in range(1, 8 if stage == 4 else 7)}
    residue_changes = {stage: [] for stage in (1, 2, 3)}
    for index, (decided, codes, residues) in enumerate(rows):
        edge = edges[hold + index]
        stage_codes = [decided] + codes[1:]
        windows = [edge + 12.2e-9, edge + 24.7e-9, edge + 37.2e-9, edge + 49.7e-9]
        for stage, (code, begin) in enumerate(zip(stage_codes, windows), start=1):
            for bit in range(1, 8 if stage == 4 else 7):
                if bit <= code:
                    bit_changes[f"t{stage}_{bit}"] += [(begin, supply), (begin + 13e-9, 0.0)]
        amplify = [(edge + 12.75e-9, edge + 24.8e-9), (edge + 25.3e-9, edge + 37.3e-9),
                   (edge + 37.75e-9, edge + 49.8e-9)]
        for stage, (begin, end) in enumerate(amplify, start=1):
            residue_changes[stage] += [(begin, residues[stage - 1]), (end, 0.0)]
    for name, changes in bit_changes.items():
        waves[name] = held(changes)
    for stage, changes in residue_changes.items():
        difference = held(changes)
        middle = VCM + common[stage - 1]
        waves[f"r{stage}p"] = (difference[0], middle + difference[1] / 2)
        waves[f"r{stage}n"] = (difference[0], middle - difference[1] / 2)
    waves["calen"] = held([(edges[hold + FORCED_LAST - 1] + 12.5e-9, 0.0)], supply)

    # add reset, CAL_DONE and the output codes three cycles after their samples
    waves["vdd"] = (np.array([0.0]), np.array([supply]))
    waves["idd"] = (np.array([0.0]), np.array([1e-3]))
    waves["rst_n"] = held([(edges[hold] + release, supply)])
    waves["cal_done"] = held([(edges[hold + FIRST_SAMPLE] + 0.5e-9, supply)])
    for bit in range(8):
        waves[f"dout{bit}"] = held([(edges[hold + index + LATENCY] + 0.5e-9, supply * ((code >> bit) & 1))
                                    for index, code in enumerate(douts)])

    # write both tables on one grid
    grid = np.unique(np.concatenate([times for times, _ in waves.values()]
                                    + [np.arange(0.0, edges[-1] + PERIOD, 1e-9)]))
    for file, names in (("adc.dat", ADC_NAMES), ("adc_stage.dat", STAGE_NAMES)):
        columns = []
        for name in names:
            times, values = waves[name]
            columns += [grid, np.interp(grid, times, values)]
        np.savetxt(folder / file, np.column_stack(columns), fmt="%.9e")
    log = ["Circuit: kradc model run", ""]
    for instant in rejected:
        log += ["Instance: a.xadc.alogic   Message: XSPICE time is behind vtime:", f"XSPICE {instant:.16g}",
                f"Cosim  {instant:.16g}"]
    (folder / "run.log").write_text("\n".join(log + ["No. of Data Rows : 1", ""]))
    return {"steps": steps, "douts": douts, "rows": rows, "release": edges[hold] + release}


def main():
    parser = argparse.ArgumentParser(description="Decode the stages of an adc run.")
    parser.add_argument("folder", type=Path, help="run folder holding adc.dat and adc_stage.dat")
    arguments = parser.parse_args()
    print(f"reading {arguments.folder}")
    conversions = read_run(arguments.folder)
    print_report(conversions, analyse(conversions))


if __name__ == "__main__":
    measure.run_post(main, "stages")
