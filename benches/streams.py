"""Mid-scale offset of the correction RTL with short stage-1 steps, from the gain40db code stream."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STREAM = ROOT / "tests" / "cases" / "gain40db.stream"
MID_SCALE = 128


def main():
    with tempfile.TemporaryDirectory() as folder:
        program = Path(folder) / "tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "tests" / "tb_kradc_cal.sv"),
                        str(ROOT / "rtl" / "kradc_cal.sv")], check=True)
        print(f"running {STREAM.name}")
        result = subprocess.run(["vvp", "-n", str(program), f"+stream={STREAM}"], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"streams: the bench stopped: {result.stdout}{result.stderr}")
    summary = re.search(r"(\d+) checks, (\d+) failures", result.stdout)
    if not summary:
        sys.exit("streams: no summary line from the bench")
    outputs = {int(m.group(1)): int(m.group(2)) for m in re.finditer(r"dout sample (\d+) = (\d+)", result.stdout)}

    # samples whose stage codes are all 3, the zero input
    zero = []
    for line in STREAM.read_text().splitlines():
        words = line.split()
        if not line.startswith("#") and words[1:5] == ["3", "3", "3", "3"] and int(words[0]) in outputs:
            zero.append(outputs[int(words[0])])
    if not zero:
        sys.exit("streams: no zero-input sample was converted")
    print(f"stream_failures = {summary.group(2)}")
    print(f"zero_offset_lsb = {max(abs(code - MID_SCALE) for code in zero)}")


if __name__ == "__main__":
    main()
