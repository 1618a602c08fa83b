"""Correction RTL on the code-stream cases, in Icarus."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ZERO_CASE = "gain40db.stream"
MID_SCALE = 128
LEAST_CHECKS = 300


def run_stream(program, stream):
    print(f"running {stream.name}", flush=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+stream={stream}"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"streams: the bench stopped on {stream.name}: {result.stdout}{result.stderr}")
    summary = re.search(r"^(\d+) checks, (\d+) failures$", result.stdout, re.MULTILINE)
    if not summary:
        sys.exit(f"streams: no summary line from the bench on {stream.name}")
    checks, failures = int(summary.group(1)), int(summary.group(2))

    # a stream that checks almost nothing proves nothing
    if checks < LEAST_CHECKS:
        sys.exit(f"streams: {stream.name} made only {checks} checks, fewer than {LEAST_CHECKS}")
    for line in result.stdout.splitlines():
        if line.startswith("MISMATCH"):
            print(f"  {line}")
    print(f"  {checks} checks, {failures} failures", flush=True)
    outputs = {int(m.group(1)): int(m.group(2)) for m in re.finditer(r"dout sample (\d+) = (\d+)", result.stdout)}
    return failures, outputs


def zero_offset(stream, outputs):
    # take the samples whose stage codes are all 3, the zero input
    zero = []
    for line in stream.read_text().splitlines():
        words = line.split()
        if line.startswith("#") or not words:
            continue
        if words[1:5] == ["3", "3", "3", "3"] and int(words[0]) in outputs:
            zero.append(outputs[int(words[0])])
    if not zero:
        sys.exit(f"streams: no zero-input sample of {stream.name} was converted")
    return max(abs(code - MID_SCALE) for code in zero)


def main():
    streams = [Path(name).resolve() for name in sys.argv[1:]] or sorted(CASES.glob("*.stream"))
    if not streams:
        sys.exit(f"streams: no code streams in {CASES}")

    # build the bench once
    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder) / "tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests" / "tb_kradc_cal.sv"),
                        str(ROOT / "rtl" / "kradc_cal.sv")], check=True)
        total = 0
        offset = None
        for stream in streams:
            failures, outputs = run_stream(program, stream)
            total += failures
            if stream.name == ZERO_CASE:
                offset = zero_offset(stream, outputs)

    print(f"stream_failures = {total}")
    if offset is not None:
        print(f"zero_offset_lsb = {offset}")


if __name__ == "__main__":
    main()
