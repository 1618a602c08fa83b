"""Tests of the offset bench's flip-point search on an ideal comparator."""

import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"


def search_control():
    text = DECK.read_text()
    start = text.index(".control")
    return text[start:]


def run_search(tmp_path, offset_v, level=None):
    """Run the bench's control block on a behavioural comparator with a known offset."""
    if level is None:
        high, low = "v(vdd)", "0"
    else:
        high = low = f"{level}"
    lines = ["kradc offset search on an ideal comparator",
             ".param vdiff=0.25",
             "Vdd vdd 0 1.2",
             "Vip inp 0 {0.6+vdiff/2}",
             "Vin inn 0 {0.6-vdiff/2}",

             # decide on the input against the +250 mV threshold plus the offset
             f"Bq q 0 V = (v(inp) - v(inn) > {0.25 + offset_v}) ? {high} : {low}",
             f"Bqb qb 0 V = (v(inp) - v(inn) > {0.25 + offset_v}) ? {low} : {high}",
             search_control()]
    deck = tmp_path / "offset_ideal.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [line.partition("=")[2].strip() for line in result.stdout.splitlines()
              if line.startswith("offset_mv =")]
    assert len(values) == 1, result.stdout
    return float(values[0]), result.stdout


@pytest.mark.parametrize("offset_mv", [-31.0, 0.4, 12.0, 47.0])
def test_offset_inside_the_window_is_found(tmp_path, offset_mv):
    print(f"ideal comparator {offset_mv} mV off")
    value, _ = run_search(tmp_path, offset_mv / 1000)
    assert value == pytest.approx(offset_mv, abs=0.1)


@pytest.mark.parametrize("offset_mv", [-70.0, 51.0, 90.0])
def test_offset_outside_the_window_is_refused(tmp_path, offset_mv):
    print(f"ideal comparator {offset_mv} mV off, outside the search")
    value, output = run_search(tmp_path, offset_mv / 1000)
    assert math.isnan(value)
    assert "outside" in output or "search window" in output


def test_decision_left_at_mid_rail_is_refused(tmp_path):
    print("outputs held at mid-rail")
    value, output = run_search(tmp_path, 0.01, level=0.6)
    assert math.isnan(value)
    assert "mid-rail" in output
