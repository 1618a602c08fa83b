"""Tests of the stage decoder and the adc figures on runs made by the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import kradc_model as model  # noqa: E402
import measure  # noqa: E402
import stages  # noqa: E402

# stage-1 DAC steps at the output, 2% apart
UNEVEN_STEPS = [0.404, 0.396, 0.400, 0.408, 0.392, 0.400]


def pipeline(gains=(3.9, 3.8, 4.1), offsets=(0.004, -0.003, 0.002), steps=None):
    built = model.Pipeline.with_stage1(gain=gains[0], steps=steps)
    built.stages[0].offset = offsets[0]
    built.stages[1] = model.Stage(gain=gains[1], offset=offsets[1])
    built.stages[2] = model.Stage(gain=gains[2], offset=offsets[2])
    return built


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    print("writing a model run with known gains and offsets")
    made = stages.write_model_run(folder, pipeline(), common=(0.003, -0.007, 0.005))
    conversions = stages.read_run(folder)
    return folder, made, conversions, stages.analyse(conversions)


def figures(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "adc_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, cwd=ROOT)
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    codes = re.search(r"^codes: (.*)$", result.stdout, re.M)
    return result, values, codes.group(1).split() if codes else None


def test_finds_the_gains_and_offsets_back(known):
    _, _, _, report = known
    for fit, gain, offset in zip(report["fits"], (3.9, 3.8, 4.1), (0.004, -0.003, 0.002)):
        assert fit["gain"] == pytest.approx(gain, abs=1e-6)
        assert fit["offset"] == pytest.approx(offset, abs=1e-6)
        assert fit["step"] == pytest.approx(0.4, abs=1e-6)
        assert fit["rms"] < 1e-6
    assert report["gain"] == pytest.approx(3.9 * 3.8 * 4.1 / 64, abs=1e-6)


def test_follows_each_sample_through_the_pipeline(known):
    _, made, conversions, report = known
    for index, (decided, codes, residues) in enumerate(made["rows"][:len(conversions.sample)]):
        assert conversions.decided[index] == decided
        assert list(conversions.codes[index, 1:]) == codes[1:]
        assert conversions.residues[index] == pytest.approx(residues, abs=1e-9)
    assert conversions.common[:, 0] == pytest.approx(0.603, abs=1e-9)
    assert conversions.common[:, 1] == pytest.approx(0.593, abs=1e-9)
    assert report["dout_mismatches"] == 0


def test_steps_agree_with_the_model(known):
    _, made, _, report = known
    assert report["steps"] == made["steps"] == model.calibrate(pipeline())


def test_split_adds_up_to_the_residual(known):
    _, _, conversions, report = known
    parts, total = stages.split_errors(conversions, report["steps"], report["fits"], report["rows"])
    assert sum(parts.values()) == pytest.approx(total, abs=1e-9)
    assert sum(report["parts"].values()) == pytest.approx(report["residual"], abs=1e-9)
    assert np.max(np.abs(report["parts"]["stage1"])) < 1e-6
    assert np.max(np.abs(report["parts"]["stage3"])) < 1e-6
    # stage 3 at 4.1 reads each stage-2 DAC step as 16.4 back-end LSBs where 16 are counted
    assert np.sqrt(np.mean(report["parts"]["stage2"] ** 2)) > 0.1


def test_uneven_stage1_levels_are_found_and_calibrated(tmp_path):
    print("writing a model run with uneven stage-1 steps and an ideal back end")
    built = pipeline(gains=(3.9, 4.0, 4.0), offsets=(0.0, 0.0, 0.0), steps=UNEVEN_STEPS)
    stages.write_model_run(tmp_path, built)
    report = stages.analyse(stages.read_run(tmp_path))
    assert np.diff(report["fits"][0]["levels"]) == pytest.approx(UNEVEN_STEPS, abs=1e-6)
    assert report["fitted_steps"] == pytest.approx([4 * step / stages.BACK_END_LSB for step in UNEVEN_STEPS])
    # a noiseless step is known to a back-end LSB, four quarter units
    assert np.max(np.abs(np.array(report["steps"]) - report["fitted_steps"])) <= 4
    assert report["steps"] == model.calibrate(built)
    assert np.sqrt(np.mean(report["parts"]["calibration"] ** 2)) < 0.3


def test_finds_the_stage1_sampling_delay(tmp_path):
    stages.write_model_run(tmp_path, pipeline(), delay=30e-12)
    report = stages.analyse(stages.read_run(tmp_path))
    assert report["fits"][0]["delay"] == pytest.approx(30e-12, abs=0.1e-12)
    assert report["fits"][0]["rms"] < 20e-6
    assert report["fits"][0]["gain"] == pytest.approx(3.9, abs=1e-4)
    parts, total = stages.split_errors(stages.read_run(tmp_path), report["steps"], report["fits"], report["rows"])
    assert sum(parts.values()) == pytest.approx(total, abs=1e-6)


def test_counts_flash_decisions_off_their_thresholds(tmp_path):
    built = pipeline()
    built.flash_offsets = np.array([0.0, 0.0, 0.0, 0.03, 0.0, 0.0, 0.0])
    stages.write_model_run(tmp_path, built)
    report = stages.analyse(stages.read_run(tmp_path))
    missed, distance = report["fits"][3]["missed"], report["fits"][3]["distance"]
    assert missed > 0
    assert 0 < distance <= 0.03


def test_numbers_the_samples_from_cal_en(tmp_path):
    # a release in p2 comes after the first sample's p1e fall
    for hold, release in ((7, 8e-9), (4, 20e-9)):
        stages.write_model_run(tmp_path, pipeline(), hold=hold, release=release)
        conversions = stages.read_run(tmp_path)
        report = stages.analyse(conversions)
        assert report["steps"] == model.calibrate(pipeline())
        assert report["dout_mismatches"] == 0
        assert conversions.instant[0] == pytest.approx(10e-9 + stages.PERIOD * hold + 12.125e-9, abs=1e-12)


def test_refuses_missing_and_garbled_runs(known, tmp_path):
    folder = known[0]
    with pytest.raises(measure.MeasureError, match="no such file"):
        stages.read_run(tmp_path)
    for name in ("adc.dat", "run.log"):
        (tmp_path / name).write_bytes((folder / name).read_bytes())
    lines = (folder / "adc_stage.dat").read_text().splitlines()

    # hold a bit at mid-rail
    table = np.loadtxt(lines)
    column = 2 * stages.STAGE_NAMES.index("t2_1") + 1
    table[:, column] = 0.6
    np.savetxt(tmp_path / "adc_stage.dat", table)
    with pytest.raises(measure.MeasureError, match="t2_1 is at 0.600 V"):
        stages.read_run(tmp_path)

    # keep cal_en high
    table = np.loadtxt(lines)
    table[:, 2 * stages.STAGE_NAMES.index("calen") + 1] = 1.2
    np.savetxt(tmp_path / "adc_stage.dat", table)
    with pytest.raises(measure.MeasureError, match="cal_en"):
        stages.read_run(tmp_path)

    # cut a column off
    (tmp_path / "adc_stage.dat").write_text("\n".join(line.rsplit(" ", 2)[0] for line in lines))
    with pytest.raises(measure.MeasureError, match="columns"):
        stages.read_run(tmp_path)


def test_adc_figures_of_a_model_run(known):
    folder, made, conversions, report = known
    result, values, codes = figures(folder)
    assert result.returncode == 0, result.stderr
    assert [int(code) for code in codes] == made["douts"][stages.FIRST_SAMPLE:stages.FIRST_SAMPLE + stages.RECORD]
    assert values["gain"] == pytest.approx(values["fit_amplitude_lsb"] / 114.08, abs=1e-4)
    assert values["residual_lsb"] == pytest.approx(np.sqrt(np.mean(report["residual"] ** 2)), abs=1e-4)
    assert values["cal_clocks"] == 56
    assert values["power_mw"] == pytest.approx(1.2, abs=1e-3)
    assert values["cm1_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert values["cm2_error_mv"] == pytest.approx(7.0, abs=1e-3)
    assert values["cm3_error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert values["cm_error_mv"] == pytest.approx(7.0, abs=1e-3)


def test_adc_gain_of_an_ideal_model_run(tmp_path):
    stages.write_model_run(tmp_path, pipeline(gains=(4.0, 4.0, 4.0), offsets=(0.0, 0.0, 0.0)),
                           common=(-0.012, 0.002, -0.004))
    result, values, _ = figures(tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["gain"] == pytest.approx(1.0, abs=0.01)
    assert values["residual_lsb"] < 0.35
    # over the 10 mV that the common-mode row allows
    assert values["cm_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert values["cm1_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert values["cm3_error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_adc_refuses_a_small_record(tmp_path):
    stages.write_model_run(tmp_path, pipeline(gains=(1.6, 4.0, 4.0), offsets=(0.0, 0.0, 0.0)))
    result, _, _ = figures(tmp_path)
    assert result.returncode != 0
    assert "span" in result.stderr or "under half" in result.stderr


def test_adc_fails_on_a_step_rejected_after_reset_release(tmp_path):
    made = stages.write_model_run(tmp_path, pipeline(), rejected=[1e-9])
    result, _, _ = figures(tmp_path)
    assert result.returncode == 0, result.stderr
    stages.write_model_run(tmp_path, pipeline(), rejected=[1e-9, made["release"] + 40e-9])
    result, _, _ = figures(tmp_path)
    assert result.returncode != 0
    assert "rejected a step" in result.stderr
    (tmp_path / "run.log").unlink()
    result, _, _ = figures(tmp_path)
    assert result.returncode != 0
    assert "run.log: no such file" in result.stderr


def test_adc_fails_without_the_stage_table(tmp_path):
    stages.write_model_run(tmp_path, pipeline())
    (tmp_path / "adc_stage.dat").unlink()
    result, _, _ = figures(tmp_path)
    assert result.returncode != 0
    assert "adc_stage.dat: no such file" in result.stderr


def test_missed_decisions_take_the_largest_miss_in_both_orders():
    thresholds = model.STAGE_THRESHOLDS
    vin = np.array([0.06, -0.02, 0.30])
    code = np.array([3, 2, 6])
    assert stages.missed_decisions(vin, code, thresholds) == (2, pytest.approx(0.03))
    assert stages.missed_decisions(vin[::-1], code[::-1], thresholds) == (2, pytest.approx(0.03))
    assert stages.missed_decisions(vin, np.array([4, 3, 6]), thresholds) == (0, 0.0)
