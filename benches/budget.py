"""Residue budget of each stage from mismatch draws."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# draws, taken by count with fixed seeds
COMPARATOR_DRAWS = 24
OTA_DRAWS = 48
COMPARATOR_SEED = 11
OTA_SEED = 12

# comparator search at the +250 mV threshold
THRESHOLD_V = 0.25
TAP_CM_V = 0.6
RESIDUE_CM_SHIFT_V = 0.010
SEARCH_SPAN_V = 0.064
SEARCH_STEPS = 8
CLOCK_DELAY_NS = 1.0
DECISION_WINDOW_NS = 2.0

# OTA operating points and input capacitance
OTA_INPUT_R = "1Meg"
OTA_FEEDBACK_R = "9Meg"
OTA_STEP_V = 0.004
OTA_LEAST_GAIN = 10.0
OTA_CM_WINDOW_V = 0.1
VCM_V = 0.6
CAP_FREQUENCY_HZ = 100e6

# residue budget
INNER_RESIDUE_V = 0.2
STAGE_GAIN = 4
SIGMAS = 3
LADDER_KICKBACK_V = 0.002
# allow 25 ps of stage-1 sampling skew at 42 mV/ns, above the aperture bench's 24 ps at ss_cold
SKEW_V = 25e-12 * 42e6
UNIT_CAPS = 4

COMPARATOR_SIZES = {"stage1": 1, "backend": 0.5}
OTA_PARAMS = {"stage1": "size=2 cside=5.73u wpair=60u lpair=0.2u lcasn=0.5u", "backend": "size=1"}

STAGES = [
    {"stage": 1, "comparator": "stage1", "ota": "stage1", "unit_side": "6.27u", "skew": True},
    {"stage": 2, "comparator": "backend", "ota": "backend", "unit_side": "4.42u", "skew": False},
    {"stage": 3, "comparator": "backend", "ota": "backend", "unit_side": "3.6u", "skew": False},
]

ERROR_PATTERN = re.compile(r"error|too small|singular|aborted|no convergence|not found", re.IGNORECASE)


class BudgetError(Exception):
    pass


# statistics and budget

def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise BudgetError(f"no {what}")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"a {what} is not finite")
    return array


def spread(values, what):
    array = finite(values, what)
    if array.size < 2:
        raise BudgetError(f"one {what} gives no sigma")
    return float(np.mean(array)), float(np.std(array, ddof=1))


def threshold_error(at_taps, at_residue_cm, systematic):
    """Worst threshold error at 3 sigma from paired draws at the two common modes."""
    at_taps = finite(at_taps, "comparator offset")
    at_residue_cm = finite(at_residue_cm, "comparator offset")
    if at_taps.size != at_residue_cm.size:
        raise BudgetError("the two common modes have different draw counts")
    mean, sigma = spread(at_taps, "comparator offset")
    shifted_mean, shifted_sigma = spread(at_residue_cm, "comparator offset")

    # take either threshold sign and either common-mode sign
    common_mode_term = abs(shifted_mean - mean)
    return abs(mean) + common_mode_term + SIGMAS * max(sigma, shifted_sigma) + systematic


def ota_error(offsets):
    mean, sigma = spread(offsets, "OTA offset")
    return abs(mean) + SIGMAS * sigma


def feedback_factor(unit_cap, input_cap):
    unit_cap = float(unit_cap)
    input_cap = float(input_cap)
    if not (math.isfinite(unit_cap) and math.isfinite(input_cap)) or unit_cap <= 0 or input_cap < 0:
        raise BudgetError(f"no feedback factor from a {unit_cap} F unit cap and {input_cap} F at the input")
    return unit_cap / (UNIT_CAPS * unit_cap + input_cap)


def residue_budget(threshold, ota, beta):
    if not all(math.isfinite(value) for value in (threshold, ota, beta)) or beta <= 0:
        raise BudgetError("a budget term is not finite")
    return INNER_RESIDUE_V + STAGE_GAIN * threshold + ota / beta


def worst_stage(budgets):
    if not budgets:
        raise BudgetError("no stage budgets")
    return max(budgets.items(), key=lambda item: item[1])


# decks

def mismatch_header(text, seed):
    """Corner header with the kit's mismatch sections and this deck's seed."""
    lines = []
    sections = 0
    seeded = False
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+((mos|res|cap|hbt)_\w+)\s*$", line, re.IGNORECASE)
        if match:
            section = match.group(2)
            if not section.endswith("_mismatch"):
                section = f"{section}_mismatch"
            line = f".lib {match.group(1)} {section}"
            sections += match.group(3).lower() == "mos"
        if re.match(r"^\.option", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\S+", "", line)
            line = f"{line} seed={seed}"
            seeded = True
        lines.append(line)
    if sections == 0:
        raise BudgetError("the corner header has no MOS model section")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def comparator_deck(header, netlist, draws):
    lines = ["* kradc comparator draws at the +250 mV threshold", f".include {header}", f".include {netlist}",
             ".param vcmoff=0", "", "* supply and clock",
             "Vdd vdd 0 {vdd}", f"Vck ck_src 0 PULSE(0 {{vdd}} {CLOCK_DELAY_NS}n 50p 50p 12.45n 25n)"]

    # one comparator per draw, each on its own sources
    names = []
    for kind, size in COMPARATOR_SIZES.items():
        for draw in range(draws):
            name = f"{kind}_{draw}"
            names.append(name)
            lines += [
                "", f"* {kind} draw {draw}",
                f".param vd_{name}={THRESHOLD_V}",
                f"Vip_{name} ip_{name}_src 0 {{{TAP_CM_V}+vcmoff+vd_{name}/2}}",
                f"Vin_{name} in_{name}_src 0 {{{TAP_CM_V}+vcmoff-vd_{name}/2}}",
                f"Rip_{name} ip_{name}_src inp_{name} 50",
                f"Rin_{name} in_{name}_src inn_{name} 50",
                f"Vrp_{name} rp_{name}_src 0 {TAP_CM_V + THRESHOLD_V / 2}",
                f"Vrn_{name} rn_{name}_src 0 {TAP_CM_V - THRESHOLD_V / 2}",
                f"Rrp_{name} rp_{name}_src refp_{name} 1k",
                f"Rrn_{name} rn_{name}_src refn_{name} 1k",
                f"XCrp_{name} refp_{name} 0 cap_cmim w=36.5u l=36.5u",
                f"XCrn_{name} refn_{name} 0 cap_cmim w=36.5u l=36.5u",
                f"Rck_{name} ck_src ck_{name} 50",
                f"X_{name} vdd 0 inp_{name} inn_{name} refp_{name} refn_{name} ck_{name} q_{name} qb_{name} "
                f"kradc_cmp size={size}",
                f"XLq_{name} q_{name} 0 cparasitic c=11f",
                f"XLqb_{name} qb_{name} 0 cparasitic c=11f",
            ]

    # bisect every flip point at once, at the tap common mode and then off it
    count = len(names)
    stop = CLOCK_DELAY_NS + DECISION_WINDOW_NS
    control = ["", ".control", "set num_threads=1", "save vdd " + " ".join(f"q_{n} qb_{n}" for n in names)]
    for index, shift in enumerate((0.0, RESIDUE_CM_SHIFT_V)):
        control += [f"alterparam vcmoff = {shift}",
                    f"let lo = vector({count}) * 0 - {SEARCH_SPAN_V}",
                    f"let hi = vector({count}) * 0 + {SEARCH_SPAN_V}",
                    "let step = 0",
                    f"while step < {SEARCH_STEPS}",
                    "  let mid = (lo + hi) / 2"]
        for number, name in enumerate(names):
            control += [f"  let vd = {THRESHOLD_V} + mid[{number}]", f"  alterparam vd_{name} = $&vd"]
        control += ["  reset", f"  tran 10p {stop}n", "  let last = length(time) - 1",
                    "  let full = v(vdd)[last] / 2"]
        for number, name in enumerate(names):
            control += [f"  let gap = v(q_{name})[last] - v(qb_{name})[last]",
                        "  if abs(gap) < full",
                        f"    echo \"undecided {name} $&gap\"",
                        "  end",
                        "  if gap > 0",
                        f"    let hi[{number}] = mid[{number}]",
                        "  else",
                        f"    let lo[{number}] = mid[{number}]",
                        "  end"]
        control += ["  let step = step + 1", "end"]
        for number, name in enumerate(names):
            control += [f"let low = lo[{number}]", f"let high = hi[{number}]",
                        f"echo \"flip {index} {name} $&low $&high\""]
    control += ["echo \"comparator draws done\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def ota_deck(header, netlist, draws):
    lines = ["* kradc OTA draws at the amplify-phase operating point", f".include {header}",
             f".include {netlist}", "", "* supply, bias and VCM",
             "Vdd vdd 0 {vdd}", "Vbs vbs 0 {vdd}", f".include {ROOT}/benches/bias_source.inc",
             "XBIAS vdd 0 ibias vbn vbcn vbcp vbp vcmi kradc_bias",
             f"Vcm vcm_src 0 {VCM_V}", "Rcm vcm_src vcm 10", "",
             "* hold the amplify phase",
             "Vp1 p1 0 0", "Vp2 p2 0 {vdd}", "Vtpon tpon 0 0", "Vtpoff tpoff 0 {vdd}", "",
             "* differential input about VCMI",
             "Vdiff vdiff 0 0",
             "Eip ip_src vcmi vdiff 0 0.5", "Ein in_src vcmi vdiff 0 -0.5", "",
             "* voltage that Cs and Cc hold",
             "Ehold hold 0 vcm vbp 1"]

    # one OTA per draw in a resistive loop of beta 0.1, with an open top-plate switch on both inputs
    # The loop keeps every output near VCM, where a DC operating point is found at every corner.
    names = []
    for kind, params in OTA_PARAMS.items():
        for draw in range(draws):
            name = f"{kind}_{draw}"
            names.append(name)
            lines += [
                "", f"* {kind} draw {draw}",
                f"Rip_{name} ip_src inp_{name} {OTA_INPUT_R}",
                f"Rin_{name} in_src inn_{name} {OTA_INPUT_R}",
                f"Rfp_{name} outp_{name} inn_{name} {OTA_FEEDBACK_R}",
                f"Rfn_{name} outn_{name} inp_{name} {OTA_FEEDBACK_R}",
                f"Iacp_{name} 0 inp_{name} dc 0 ac 1",
                f"Iacn_{name} inn_{name} 0 dc 0 ac 1",
                f"XTP_{name} inp_{name} vcmi tpon tpoff vdd 0 kradc_sw size=0.5",
                f"XTN_{name} inn_{name} vcmi tpon tpoff vdd 0 kradc_sw size=0.5",
                f"X_{name} vdd 0 inp_{name} inn_{name} outp_{name} outn_{name} vcm p1 p2 p2 vbn vbcn vbcp vbp "
                f"kradc_ota {params}",
                f"Ecp_{name} hcp_{name} outp_{name} hold 0 -1",
                f"Ecn_{name} hcn_{name} outn_{name} hold 0 -1",
                f"Rcp_{name} hcp_{name} x_{name}.cmfb 100Meg",
                f"Rcn_{name} hcn_{name} x_{name}.cmfb 100Meg",
            ]

    # unit caps of each stage
    lines += ["", "* unit caps"]
    for stage in STAGES:
        number = stage["stage"]
        side = stage["unit_side"]
        lines += [f"Vcu{number} cu{number} 0 0 ac 1", f"XCU{number} cu{number} 0 cap_cmim w={side} l={side}"]

    # two operating points give each OTA its gain and offset
    omega = 2 * math.pi * CAP_FREQUENCY_HZ
    control = ["", ".control", "set num_threads=1", "set numdgt=10"]
    for point, drive in enumerate((0.0, OTA_STEP_V)):
        control += [f"alter vdiff = {drive}", "op", "let bias = v(vcmi)", f"echo \"vcmi {point} $&bias\""]
        for name in names:
            control += [f"let vin = v(inp_{name}) - v(inn_{name})",
                        f"let vout = v(outp_{name}) - v(outn_{name})",
                        f"let cm = (v(outp_{name}) + v(outn_{name})) / 2",
                        f"echo \"point {point} {name} $&vin $&vout $&cm\""]

    # input capacitance from a differential AC current
    control += ["alter vdiff = 0", f"ac lin 1 {CAP_FREQUENCY_HZ:g} {CAP_FREQUENCY_HZ:g}"]
    for name in names:
        control += [f"let c = imag(1 / v(inp_{name})) / {omega:.6e}", f"echo \"input {name} $&c\""]
    for stage in STAGES:
        number = stage["stage"]
        control += [f"let c = -imag(i(vcu{number})) / {omega:.6e}", f"echo \"unit {number} $&c\""]
    control += ["echo \"ota draws done\"", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# simulation output

def check_log(text, marker, what):
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise BudgetError(f"the {what} run failed: {line.strip()}")
    if marker not in text:
        raise BudgetError(f"the {what} run stopped before its end")


def read_comparators(text, draws):
    """Flip points per comparator size, at the tap common mode and off it."""
    check_log(text, "comparator draws done", "comparator")
    for line in text.splitlines():
        if line.startswith("undecided"):
            raise BudgetError(f"a comparator left its outputs mid-rail: {line.strip()}")
    flips = {(shift, kind): [None] * draws for shift in (0, 1) for kind in COMPARATOR_SIZES}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "flip":
            continue
        if len(words) != 5:
            raise BudgetError(f"unreadable flip line: {line.strip()}")
        kind, _, draw = words[2].rpartition("_")
        try:
            shift, draw, low, high = int(words[1]), int(draw), float(words[3]), float(words[4])
        except ValueError:
            raise BudgetError(f"unreadable flip line: {line.strip()}") from None
        if (shift, kind) not in flips or not 0 <= draw < draws:
            raise BudgetError(f"unexpected flip line: {line.strip()}")
        if not (math.isfinite(low) and math.isfinite(high)):
            raise BudgetError(f"a flip point is not finite: {line.strip()}")

        # a bound that never moved means the flip point lies outside the search
        if low <= -SEARCH_SPAN_V * (1 - 1e-9) or high >= SEARCH_SPAN_V * (1 - 1e-9) or high <= low:
            raise BudgetError(f"the search did not bracket the flip point of {words[2]}: {low} to {high} V")
        flips[(shift, kind)][draw] = (low + high) / 2
    for (shift, kind), values in flips.items():
        if any(value is None for value in values):
            raise BudgetError(f"flip points of the {kind} comparator are missing")
    return {kind: (np.array(flips[(0, kind)]), np.array(flips[(1, kind)])) for kind in COMPARATOR_SIZES}


def read_capacitances(text, draws):
    check_log(text, "ota draws done", "OTA")
    inputs = {kind: [] for kind in OTA_PARAMS}
    units = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("input", "unit"):
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise BudgetError(f"unreadable capacitance line: {line.strip()}") from None
        if not math.isfinite(value) or value <= 0:
            raise BudgetError(f"a capacitance is not positive and finite: {line.strip()}")
        if words[0] == "input":
            kind = words[1].rpartition("_")[0]
            if kind not in inputs:
                raise BudgetError(f"unexpected capacitance line: {line.strip()}")
            inputs[kind].append(value)
        else:
            units[int(words[1])] = value
    for kind, values in inputs.items():
        if len(values) != draws:
            raise BudgetError(f"the {kind} OTA has {len(values)} input capacitances where {draws} are due")
    if sorted(units) != [stage["stage"] for stage in STAGES]:
        raise BudgetError("unit capacitances are missing")
    return {kind: float(np.mean(values)) for kind, values in inputs.items()}, units


def ota_offset(first, second, name):
    """Input offset of one OTA from two operating points, vout = gain x (vin + offset)."""
    (vin1, vout1, cm1), (vin2, vout2, cm2) = first, second
    if not all(math.isfinite(value) for value in (*first, *second)):
        raise BudgetError(f"OTA {name} has a value that is not finite")
    if vin2 == vin1:
        raise BudgetError(f"the input of OTA {name} did not move between its operating points")
    gain = (vout2 - vout1) / (vin2 - vin1)
    if gain < OTA_LEAST_GAIN:
        raise BudgetError(f"OTA {name} has a gain of {gain:.3g}")
    for common in (cm1, cm2):
        if abs(common - VCM_V) > OTA_CM_WINDOW_V:
            raise BudgetError(f"OTA {name} sits at a {common:.3f} V output common mode")
    return vout1 / gain - vin1


def read_otas(text, draws):
    check_log(text, "ota draws done", "OTA")
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        if len(words) != 6:
            raise BudgetError(f"unreadable OTA line: {line.strip()}")
        try:
            point, values = int(words[1]), tuple(float(word) for word in words[3:])
        except ValueError:
            raise BudgetError(f"unreadable OTA line: {line.strip()}") from None
        points[(point, words[2])] = values
    offsets = {}
    for kind in OTA_PARAMS:
        values = []
        for draw in range(draws):
            name = f"{kind}_{draw}"
            if (0, name) not in points or (1, name) not in points:
                raise BudgetError(f"operating points of OTA {name} are missing")
            values.append(ota_offset(points[(0, name)], points[(1, name)], name))
        offsets[kind] = np.array(values)
    return offsets


# runs

def simulate(deck, text, folder):
    deck.write_text(text)
    log = deck.with_suffix(".log")
    print(f"running {deck.name}", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    errors = deck.with_suffix(".err")

    # keep the two streams apart, because ngspice's notes on stderr break its printed lines
    with open(log, "w") as output, open(errors, "w") as error_output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=output,
                                stderr=error_output)
    if result.returncode != 0:
        raise BudgetError(f"ngspice stopped on {deck.name} with code {result.returncode}, see {log}")
    return log.read_text() + "\n" + errors.read_text()


def stage_figures(comparators, otas, input_caps, unit_caps):
    budgets = {}
    for stage in STAGES:
        number = stage["stage"]
        systematic = LADDER_KICKBACK_V + (SKEW_V if stage["skew"] else 0.0)
        at_taps, at_residue_cm = comparators[stage["comparator"]]
        threshold = threshold_error(at_taps, at_residue_cm, systematic)
        ota = ota_error(otas[stage["ota"]])
        beta = feedback_factor(unit_caps[number], input_caps[stage["ota"]])
        budgets[number] = residue_budget(threshold, ota, beta)
        print(f"stage {number}: threshold error {1000 * threshold:.2f} mV, OTA offset {1000 * ota:.2f} mV, "
              f"beta {beta:.4f} (Cu {1e15 * unit_caps[number]:.1f} fF, input {1e15 * input_caps[stage['ota']]:.1f} fF)")
    return budgets


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header_path = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not folder.is_dir() or not header_path.is_file() or not netlist.is_file():
        raise BudgetError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name a folder and two files")
    offset = int(os.environ.get("SIGNOFF_SEED") or 0)

    # copy the kit's init beside the decks
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    header = header_path.read_text()
    (folder / "comparator_header.spice").write_text(mismatch_header(header, COMPARATOR_SEED + 100 * offset))
    (folder / "ota_header.spice").write_text(mismatch_header(header, OTA_SEED + 100 * offset))

    # draw the comparators
    text = simulate(folder / "comparators.sp",
                    comparator_deck(folder / "comparator_header.spice", netlist, COMPARATOR_DRAWS), folder)
    comparators = read_comparators(text, COMPARATOR_DRAWS)
    for kind, (at_taps, at_residue_cm) in comparators.items():
        for label, values in (("tap", at_taps), ("residue", at_residue_cm)):
            mean, sigma = spread(values, "comparator offset")
            print(f"{kind} comparator at the {label} common mode: mean {1000 * mean:.2f} mV, "
                  f"sigma {1000 * sigma:.2f} mV over {values.size} draws")

    # draw the OTAs and measure their input capacitance
    text = simulate(folder / "otas.sp", ota_deck(folder / "ota_header.spice", netlist, OTA_DRAWS), folder)
    input_caps, unit_caps = read_capacitances(text, OTA_DRAWS)
    otas = read_otas(text, OTA_DRAWS)
    for kind, values in otas.items():
        mean, sigma = spread(values, "OTA offset")
        print(f"{kind} OTA: mean {1000 * mean:.2f} mV, sigma {1000 * sigma:.2f} mV over {values.size} draws")

    budgets = stage_figures(comparators, otas, input_caps, unit_caps)
    for number, value in budgets.items():
        print(f"residue_budget{number}_v = {value:.4f}")
    print(f"residue_budget_v = {worst_stage(budgets)[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BudgetError as error:
        sys.exit(f"budget: {error}")
