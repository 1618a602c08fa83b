"""Tests of the settle and startup benches' judging code on records with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import settle_post  # noqa: E402
import startup_post  # noqa: E402

VDD = 1.2
VCM = 0.6
PERIOD = 25e-9
TAU = 2.3e-9


def run_script(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def write_table(path, time, columns):
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, data)


# settling

def pole(window, tau=TAU, final=0.4, start=5e-9):
    time = np.arange(0, start + window + 1e-9, 10e-12)
    residue = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, residue, start, start + window


def test_pole_in_a_long_window_reads_its_time():
    print("2.3 ns pole held 52 ns")
    time, residue, start, end = pole(52e-9)
    value, settled = settle_post.settling(time, residue, start, end, settle_post.BAND)
    assert value == pytest.approx(TAU * np.log(1000), abs=0.02e-9)
    assert value == pytest.approx(15.9e-9, abs=0.05e-9)
    assert settled == pytest.approx(0.4, abs=1e-6)


def test_pole_in_a_12_ns_window_fails():
    print("2.3 ns pole in a 12 ns window")
    time, residue, start, end = pole(12e-9)
    with pytest.raises(measure.MeasureError, match="still moves"):
        settle_post.settling(time, residue, start, end, settle_post.BAND)


def test_window_too_short_for_the_drift_check_fails():
    time, residue, start, end = pole(8e-9)
    with pytest.raises(measure.MeasureError, match="too short"):
        settle_post.settling(time, residue, start, end, settle_post.BAND)


def test_slow_tail_at_the_window_end_fails():
    print("fast step with a 3 mV tail of 20 ns")
    time, residue, start, end = pole(52e-9)
    after = np.clip(time - start, 0, None)
    residue = residue + 3e-3 * (1 - np.exp(-after / 20e-9))
    with pytest.raises(measure.MeasureError, match="still moves"):
        settle_post.settling(time, residue, start, end, settle_post.BAND)


def test_slower_pole_reads_longer():
    fast = settle_post.settling(*pole(52e-9, tau=1.0e-9), settle_post.BAND)[0]
    slow = settle_post.settling(*pole(52e-9, tau=2.0e-9), settle_post.BAND)[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_flat_residue_is_no_step():
    time = np.arange(0, 60e-9, 10e-12)
    with pytest.raises(measure.MeasureError, match="no step"):
        settle_post.settling(time, np.full_like(time, 0.4), 5e-9, 57e-9, settle_post.BAND)


def test_non_finite_residue_fails():
    time, residue, start, end = pole(52e-9)
    residue[100] = np.nan
    with pytest.raises(measure.MeasureError, match="not numbers"):
        settle_post.settling(time, residue, start, end, settle_post.BAND)


def test_full_scale_step_must_end_near_full_scale():
    assert settle_post.due_residue(0.4, 0.392) == (6, pytest.approx(0.4))
    with pytest.raises(measure.MeasureError, match="settled at"):
        settle_post.due_residue(0.4, 0.159)
    with pytest.raises(measure.MeasureError, match="settled at"):
        settle_post.due_residue(0.4, -0.4)


def test_overdrive_accepts_either_code_near_its_threshold():
    assert settle_post.due_residue(0.251, -0.19) == (6, pytest.approx(-0.196))
    assert settle_post.due_residue(0.251, 0.20) == (5, pytest.approx(0.204))
    with pytest.raises(measure.MeasureError):
        settle_post.due_residue(0.251, 0.0)


def test_common_mode_error_takes_the_worst_of_either_sign():
    instants = np.arange(4)
    reference = np.full(4, VCM)
    assert settle_post.common_mode_error(instants, VCM + np.array([0.008, -0.012, 0, 0]), reference) == pytest.approx(0.012)
    assert settle_post.common_mode_error(instants, VCM + np.array([-0.008, 0.012, 0, 0]), reference) == pytest.approx(0.012)
    with pytest.raises(measure.MeasureError):
        settle_post.common_mode_error([], [], [])


def settle_record(path, step_tau, overdrive_tau, overdrive_final=-0.196, hold=40e-9, cm_offset=0.0, held_cm=0.0):
    """A settle bench record: clocks as the deck runs them, each stepped cycle held long."""
    rises = list(60e-9 + PERIOD * np.arange(35))
    rises += [rises[-1] + PERIOD + hold, rises[-1] + 2 * PERIOD + hold]
    rises += list(rises[-1] + PERIOD + hold + PERIOD * np.arange(3))
    finals = {34: (0.4, step_tau), 36: (overdrive_final, overdrive_tau)}
    time = np.arange(0, rises[-1] + 15e-9, 20e-12)
    p2 = np.zeros_like(time)
    p2e = np.zeros_like(time)
    residue = np.zeros_like(time)
    common_mode = np.full_like(time, VCM + cm_offset)
    for cycle, (rise, following) in enumerate(zip(rises[:-1], rises[1:])):
        start = rise + 12.7e-9
        p2[(time > start) & (time < following - 0.2e-9)] = VDD
        p2e[(time > start) & (time < following - 0.4e-9)] = VDD
        final, tau = finals.get(cycle, (-0.4, 1e-9))
        inside = (time > start) & (time < following - 0.2e-9)
        residue[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
        if cycle in finals:
            common_mode[inside] += held_cm
    write_table(path, time, [common_mode + residue / 2, common_mode - residue / 2, p2, p2e, np.full_like(time, VCM)])


def test_settle_script_reads_a_whole_record(tmp_path):
    print("settle script on a synthetic record")
    settle_record(tmp_path / "settle.dat", 1.5e-9, 2.3e-9, cm_offset=-0.007)
    result = run_script("settle_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["settle_step_ns"] == pytest.approx(1.5 * np.log(1000), abs=0.05)
    assert values["settle_overdrive_ns"] == pytest.approx(2.3 * np.log(1000 * 0.196 / 0.4), abs=0.05)
    assert values["settle_ns"] == pytest.approx(values["settle_overdrive_ns"])
    assert values["cm1_error_mv"] == pytest.approx(7.0, abs=0.01)


def test_settle_script_prints_held_phases_apart(tmp_path):
    settle_record(tmp_path / "settle.dat", 1.5e-9, 2.3e-9, cm_offset=0.003, held_cm=-0.02)
    values = figures(run_script("settle_post.py", tmp_path).stdout)
    assert values["cm1_error_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["cm1_held_mv"] == pytest.approx(17.0, abs=0.01)


def test_settle_script_takes_the_worse_case_in_either_order(tmp_path):
    settle_record(tmp_path / "settle.dat", 2.3e-9, 1.5e-9)
    values = figures(run_script("settle_post.py", tmp_path).stdout)
    assert values["settle_ns"] == pytest.approx(2.3 * np.log(1000), abs=0.05)


def test_settle_script_fails_on_a_short_window(tmp_path):
    print("settle script on a record whose amplify phase was not held")
    settle_record(tmp_path / "settle.dat", TAU, TAU, hold=0.0)
    result = run_script("settle_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout


def test_settle_script_fails_on_a_wrong_residue(tmp_path):
    settle_record(tmp_path / "settle.dat", 1.5e-9, 1.5e-9, overdrive_final=0.1)
    result = run_script("settle_post.py", tmp_path)
    assert result.returncode != 0
    assert "overdrive: the residue settled at" in result.stderr


def test_settle_script_fails_on_a_missing_file(tmp_path):
    result = run_script("settle_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle.dat: no such file" in result.stderr


def test_settle_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "settle.dat").write_text("1e-9 0.6 garbled\n")
    result = run_script("settle_post.py", tmp_path)
    assert result.returncode != 0
    assert "settle.dat" in result.stderr
    assert "settle_ns" not in result.stdout


# start-up

RAMP_END = startup_post.RAMP_END
CLOCKS = 48
INSTANTS = RAMP_END + (np.arange(CLOCKS) + 0.9) * PERIOD


def test_clean_common_mode_settle_reads_its_clock():
    print("common mode from 100 mV with a 2-clock time constant")
    error = 0.1 * np.exp(-(np.arange(CLOCKS) + 0.9) / 2)
    instant = startup_post.settled_instant(INSTANTS, error, startup_post.CM_TOLERANCE)
    assert startup_post.clocks_after(instant, RAMP_END, PERIOD) == 7
    instant = startup_post.settled_instant(INSTANTS, -error, startup_post.CM_TOLERANCE)
    assert startup_post.clocks_after(instant, RAMP_END, PERIOD) == 7


def test_stuck_common_mode_fails():
    print("common mode flat, 100 mV off VCM")
    with pytest.raises(measure.MeasureError):
        startup_post.settled_instant(INSTANTS, np.full(CLOCKS, 0.1), startup_post.CM_TOLERANCE)


def test_slow_common_mode_drift_fails():
    print("common mode drifting with a 30-clock time constant")
    error = 0.1 * np.exp(-(np.arange(CLOCKS) + 0.9) / 30)
    with pytest.raises(measure.MeasureError):
        startup_post.settled_instant(INSTANTS, error, startup_post.CM_TOLERANCE)


def test_common_mode_entering_its_band_at_the_end_fails():
    error = np.full(CLOCKS, 0.02)
    error[-4:] = 0.0
    with pytest.raises(measure.MeasureError):
        startup_post.settled_instant(INSTANTS, error, startup_post.CM_TOLERANCE)


def test_settled_charge_and_drift():
    print("bootstrap charge: clean, 30-clock drift, stuck at zero")
    clean = 1.15 * (1 - np.exp(-(np.arange(CLOCKS) + 0.9) / 3))
    settled = startup_post.settled_value(clean, (0.96, 1.32), startup_post.CHARGE_TOLERANCE)
    assert settled == pytest.approx(1.15, rel=1e-4)
    instant = startup_post.settled_instant(INSTANTS, clean - settled, 0.01 * settled)
    assert startup_post.clocks_after(instant, RAMP_END, PERIOD) == 14
    slow = 1.15 * (1 - np.exp(-(np.arange(CLOCKS) + 0.9) / 30))
    with pytest.raises(measure.MeasureError, match="still moving"):
        startup_post.settled_value(slow, (0.96, 1.32), startup_post.CHARGE_TOLERANCE)
    with pytest.raises(measure.MeasureError, match="running range"):
        startup_post.settled_value(np.zeros(CLOCKS), (0.96, 1.32), startup_post.CHARGE_TOLERANCE)


def test_bias_at_zero_current_fails():
    with pytest.raises(measure.MeasureError, match="running range"):
        startup_post.settled_value(np.full(CLOCKS, 1e-9), startup_post.BIAS_RUNNING, startup_post.BIAS_TOLERANCE)


def startup_record(path, cm_tau_clocks=(2, 3, 4), cm_offset=0.0, charge_tau_clocks=3, bias=20e-6):
    """A startup bench record: phases as the macro makes them, each level settling exponentially."""
    time = np.arange(0, RAMP_END + (CLOCKS + 0.5) * PERIOD, 0.1e-9)
    started = time > 60e-9
    phase = np.mod(time - 60e-9, PERIOD)
    p1e = np.where(started & (phase > 0.2e-9) & (phase < 12.3e-9), VDD, 0.0)
    p2e = np.where(started & (phase > 12.7e-9) & (phase < 24.8e-9), VDD, 0.0)
    clocks = np.clip((time - RAMP_END) / PERIOD, 0, None)
    columns = [p1e, p2e]
    for tau in cm_tau_clocks:
        common_mode = VCM + cm_offset + 0.3 * np.exp(-clocks / tau)
        columns += [common_mode + 0.01, common_mode - 0.01]
    charge = 1.15 * (1 - np.exp(-clocks / charge_tau_clocks))
    columns += [charge + 0.3, np.full_like(time, 0.3), charge, np.zeros_like(time)]
    columns += [np.full_like(time, VCM), np.full_like(time, VDD), bias * (1 - np.exp(-clocks / 2))]
    write_table(path, time, columns)


def test_startup_script_reads_a_whole_record(tmp_path):
    print("startup script on a synthetic record")
    startup_record(tmp_path / "startup.dat")
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 0.3 exp(-n/4) within 5 mV from n = 16.4, sampled where the flash latches
    assert values["stage3_cm_clocks"] == 17
    assert values["stage1_cm_clocks"] == 9
    assert values["boot_p_clocks"] == 15
    assert values["startup_clocks"] == 17


def test_startup_script_fails_on_an_offset_common_mode(tmp_path):
    startup_record(tmp_path / "startup.dat", cm_offset=0.1)
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "against VCM" in result.stderr


def test_startup_script_fails_on_a_dead_bias(tmp_path):
    startup_record(tmp_path / "startup.dat", bias=0.0)
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "bias current" in result.stderr


def test_startup_script_fails_on_a_short_run(tmp_path):
    startup_record(tmp_path / "startup.dat")
    data = np.loadtxt(tmp_path / "startup.dat")
    np.savetxt(tmp_path / "startup.dat", data[data[:, 0] < RAMP_END + 32 * PERIOD])
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "record ends" in result.stderr


def test_startup_script_fails_on_a_missing_or_garbled_file(tmp_path):
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "startup.dat: no such file" in result.stderr
    (tmp_path / "startup.dat").write_text("0 1 2\n3 4\n")
    result = run_script("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "startup.dat" in result.stderr
