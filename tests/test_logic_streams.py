"""Calibration and correction RTL against hand-made code streams in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = sorted((ROOT / "tests" / "cases").glob("*.stream"))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    out = tmp_path_factory.mktemp("icarus") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "tests" / "tb_kradc_cal.sv"),
                    str(ROOT / "rtl" / "kradc_cal.sv")], check=True)
    return out


def run(bench, stream):
    print(f"running {stream.name}")
    return subprocess.run(["vvp", "-n", str(bench), f"+stream={stream}"], capture_output=True, text=True)


@pytest.mark.parametrize("stream", CASES, ids=[case.stem for case in CASES])
def test_stream(bench, stream):
    result = run(bench, stream)
    assert result.returncode == 0, result.stdout + result.stderr
    summary = re.search(r"(\d+) checks, (\d+) failures", result.stdout)
    assert summary, result.stdout
    assert int(summary.group(1)) > 300
    assert int(summary.group(2)) == 0, result.stdout
    done = int(re.search(r"cal_done in cycle (\d+)", result.stdout).group(1))
    assert 0 < done <= 64


def test_zero_input_reads_mid_scale_with_short_steps():
    # stage-1 gain 3.81 (40 dB at beta 0.2): every step is 61 back-end LSBs, and zero input (codes 3 3 3 3)
    # must still read 128, which the RTL run of the same stream checks
    rows = [line.split() for line in (ROOT / "tests" / "cases" / "gain40db.stream").read_text().splitlines()
            if not line.startswith("#")]
    assert all(step == "244" for step in rows_steps())
    zero = [row for row in rows if row[1:5] == ["3", "3", "3", "3"] and row[9] != "-1"]
    assert len(zero) >= 2 and all(row[9] == "128" for row in zero)


def rows_steps():
    lines = (ROOT / "tests" / "cases" / "gain40db.stream").read_text().splitlines()
    return [line for line in lines if line.startswith("# steps ")][0].split()[2:]


def test_garbled_stream_fails(bench, tmp_path):
    garbled = tmp_path / "garbled.stream"
    garbled.write_text("# garbled\n0 3 3 x 4 1 0 1 0 -1\n")
    assert run(bench, garbled).returncode != 0
    missing = tmp_path / "missing.stream"
    assert run(bench, missing).returncode != 0
