"""Tests of the residue budget arithmetic and of its reading of simulation output."""

import itertools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402

# draws with round statistics: means 12 and 2 mV, every sigma 2 mV
AT_TAPS = [0.010, 0.012, 0.014]
AT_RESIDUE_CM = [0.000, 0.002, 0.004]
OTA_OFFSETS = [-0.001, 0.001, 0.003]


def flip_lines(kinds, draws, low=-0.0011, high=-0.0009):
    lines = ["step 0", "comparator draws done"]
    for shift in (0, 1):
        for kind in kinds:
            for draw in range(draws):
                lines.append(f"flip {shift} {kind}_{draw} {low} {high}")
    return "\n".join(lines)


# budget arithmetic

def test_known_offsets_give_the_known_budget():
    print("threshold 30 mV, OTA 7 mV, beta 0.15")
    threshold = budget.threshold_error(AT_TAPS, AT_RESIDUE_CM, 0.002)
    assert threshold == pytest.approx(0.012 + 0.010 + 3 * 0.002 + 0.002, abs=1e-12)
    ota = budget.ota_error(OTA_OFFSETS)
    assert ota == pytest.approx(0.001 + 3 * 0.002, abs=1e-12)
    beta = budget.feedback_factor(60e-15, 160e-15)
    assert beta == pytest.approx(0.15, abs=1e-12)
    value = budget.residue_budget(threshold, ota, beta)
    assert value == pytest.approx(0.2 + 4 * 0.030 + 0.007 / 0.15, abs=1e-9)
    assert value == pytest.approx(0.366667, abs=1e-6)


def test_sign_of_the_offsets_does_not_ease_the_budget():
    print("mirrored draws, as at the -250 mV threshold")
    forward = budget.threshold_error(AT_TAPS, AT_RESIDUE_CM, 0.0)
    mirrored = budget.threshold_error(-np.array(AT_TAPS), -np.array(AT_RESIDUE_CM), 0.0)
    assert mirrored == pytest.approx(forward, abs=1e-12)
    assert forward == pytest.approx(0.028, abs=1e-12)

    # a common-mode shift against the mean still adds
    against = budget.threshold_error(AT_TAPS, np.array(AT_RESIDUE_CM) + 0.020, 0.0)
    assert against == pytest.approx(0.012 + 0.010 + 0.006, abs=1e-12)
    assert budget.ota_error(-np.array(OTA_OFFSETS)) == pytest.approx(0.007, abs=1e-12)


def test_budget_over_the_range_reads_over():
    print("the first-cut review case: 54 mV of threshold error and 45 mV at the output")
    value = budget.residue_budget(0.054, 0.009, 0.2)
    assert value == pytest.approx(0.461, abs=1e-9)
    assert value > 0.4


def test_worst_stage_is_picked_in_any_order():
    budgets = {1: 0.31, 2: 0.45, 3: 0.38}
    for order in itertools.permutations(budgets):
        print(f"stages in order {order}")
        assert budget.worst_stage({stage: budgets[stage] for stage in order}) == (2, 0.45)


def test_non_finite_or_missing_draws_fail():
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.threshold_error([0.01, float("nan"), 0.02], AT_RESIDUE_CM, 0.0)
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.ota_error([0.001, float("inf")])
    with pytest.raises(budget.BudgetError, match="no sigma"):
        budget.ota_error([0.001])
    with pytest.raises(budget.BudgetError, match="different draw counts"):
        budget.threshold_error(AT_TAPS, AT_RESIDUE_CM[:2], 0.0)
    with pytest.raises(budget.BudgetError):
        budget.feedback_factor(0.0, 160e-15)
    with pytest.raises(budget.BudgetError):
        budget.worst_stage({})


# reading the comparator run

def test_flip_lines_are_read():
    kinds = list(budget.COMPARATOR_SIZES)
    flips = budget.read_comparators(flip_lines(kinds, 3), 3)
    for kind in kinds:
        at_taps, at_residue_cm = flips[kind]
        assert np.allclose(at_taps, -0.001) and np.allclose(at_residue_cm, -0.001)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("flip 1 backend_1 -0.0011 -0.0009\n", ""), "missing"),
    (lambda text: text.replace("flip 0 stage1_1 -0.0011 -0.0009", "flip 0 stage1_1 -0.0011"), "unreadable"),
    (lambda text: text.replace("flip 0 stage1_1 -0.0011", "flip 0 stage1_1 nan"), "not finite"),
    (lambda text: text.replace("flip 0 stage1_1 -0.0011", "flip 0 stage1_1 abc"), "unreadable"),
    (lambda text: text.replace("comparator draws done", ""), "before its end"),
    (lambda text: text + "\nError: no such vector q_stage1_0", "failed"),
    (lambda text: text + "\nERROR: timestep too small", "failed"),
    (lambda text: text + "\nundecided stage1_0 0.02", "mid-rail"),
])
def test_garbled_comparator_output_fails(change, message):
    print(f"garbled comparator log: {message}")
    text = change(flip_lines(list(budget.COMPARATOR_SIZES), 3))
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_comparators(text, 3)


def test_flip_point_outside_the_search_fails():
    span = budget.SEARCH_SPAN_V
    text = flip_lines(list(budget.COMPARATOR_SIZES), 2, low=-span, high=-span + 0.0002)
    with pytest.raises(budget.BudgetError, match="did not bracket"):
        budget.read_comparators(text, 2)
    text = flip_lines(list(budget.COMPARATOR_SIZES), 2, low=span - 0.0002, high=span)
    with pytest.raises(budget.BudgetError, match="did not bracket"):
        budget.read_comparators(text, 2)


# reading the OTA run

def ota_points(offsets, gain=200.0, common=0.6, drive=0.004, beta=0.1):
    """Two closed-loop operating points of linear OTAs, as the OTA deck prints them."""
    lines = ["ota draws done"]
    names = [f"{kind}_{draw}" for kind in budget.OTA_PARAMS for draw in range(len(offsets) // 2)]
    for point, source in enumerate((0.0, drive)):
        for name, offset in zip(names, offsets):
            vin = (0.9 * source - gain * beta * offset) / (1 + gain * beta)
            vout = gain * (vin + offset)
            lines.append(f"point {point} {name} {vin:.10g} {vout:.10g} {common}")
    return "\n".join(lines)


def test_ota_points_give_the_input_offset():
    print("linear OTAs of gain 200 in a loop of beta 0.1")
    offsets = [0.002, -0.001, 0.0005, -0.003]
    result = budget.read_otas(ota_points(offsets), 2)
    values = np.concatenate([result[kind] for kind in budget.OTA_PARAMS])
    assert np.allclose(values, offsets, atol=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("point 1 backend_1", "skipped 1 backend_1"), "missing"),
    (lambda text: text.replace("point 0 stage1_0 ", "point 0 stage1_0 x"), "unreadable"),
    (lambda text: text.replace("point 1 stage1_1 ", "point 1 stage1_1 nan "), "unreadable|not finite"),
    (lambda text: text.replace("ota draws done", ""), "before its end"),
    (lambda text: text + "\nError: Transient op failed, timestep too small", "failed"),
])
def test_garbled_ota_output_fails(change, message):
    print(f"garbled OTA log: {message}")
    text = change(ota_points([0.001, -0.001, 0.002, 0.0]))
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_otas(text, 2)


def test_ota_without_gain_or_common_mode_fails():
    with pytest.raises(budget.BudgetError, match="gain"):
        budget.read_otas(ota_points([0.001] * 4, gain=2.0), 2)
    with pytest.raises(budget.BudgetError, match="common mode"):
        budget.read_otas(ota_points([0.001] * 4, common=1.1), 2)
    with pytest.raises(budget.BudgetError, match="did not move"):
        budget.read_otas(ota_points([0.001] * 4, drive=0.0), 2)


def test_capacitances_are_read_and_checked():
    lines = ["ota draws done"]
    lines += [f"input {kind}_{draw} 1.6E-13" for kind in budget.OTA_PARAMS for draw in range(2)]
    lines += [f"unit {stage['stage']} 3E-14" for stage in budget.STAGES]
    inputs, units = budget.read_capacitances("\n".join(lines), 2)
    assert inputs == {kind: pytest.approx(1.6e-13) for kind in budget.OTA_PARAMS}
    assert units == {stage["stage"]: pytest.approx(3e-14) for stage in budget.STAGES}
    with pytest.raises(budget.BudgetError, match="unit capacitances"):
        budget.read_capacitances("\n".join(lines[:-1]), 2)
    with pytest.raises(budget.BudgetError, match="positive and finite"):
        budget.read_capacitances("\n".join(lines + ["input stage1_0 nan"]), 2)
    with pytest.raises(budget.BudgetError, match="input capacitances"):
        budget.read_capacitances("\n".join(lines[:2] + lines[3:]), 2)


# header and command

def test_header_takes_the_mismatch_sections_and_the_seed():
    header = "\n".join([
        "* ss_cold",
        ".lib /kit/cornerMOSlv.lib mos_ss",
        ".lib /kit/cornerRES.lib res_wcs",
        ".lib /kit/cornerDIO.lib dio_ss",
        ".option seed=1 method=gear reltol=1e-4",
    ])
    text = budget.mismatch_header(header, 11)
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in text
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in text
    assert ".lib /kit/cornerDIO.lib dio_ss\n" in text
    assert "seed=11" in text and "seed=1 " not in text
    with pytest.raises(budget.BudgetError, match="MOS"):
        budget.mismatch_header("* empty\n.option seed=1\n", 11)


def test_command_without_its_files_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "budget.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "budget:" in result.stderr
    assert "residue_budget" not in result.stdout
