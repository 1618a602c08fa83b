#!/usr/bin/env python3
"""Crossed corners of the block benches"""

import argparse
import hashlib
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "work" / "crossed"
CONFIG = WORK / "crossed.toml"
CORE_CONFIG = WORK / "crossed_core.toml"

# process, supply, temperature and passive corner of each crossing
CORNERS = {
    "ss_cold_high": ("ss", 1.32, -40, "wcs"),
    "ff_hot_low": ("ff", 1.08, 85, "bcs"),
    "tt_wcs": ("tt", 1.2, 27, "wcs"),
    "tt_bcs": ("tt", 1.2, 27, "bcs"),
}

# shortest bench of each block, with its extra options
BENCHES = {
    "switch": [],
    "calmux": [],
    "ladder": [],
    "clkgen": [],
    "offset": ["--samples", "5"],
    "gain": [],
    "loop": [],
    "aperture": [],
    "bias": [],
    "backend": [],
    "core": [],
}

# the drawn stage-1 core runs its own configuration's settle bench, on the extracted layout
CONFIG_BENCH = {"core": (CORE_CONFIG, "settle")}

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


def corner_lines():
    lines = []
    for name, (process, vdd, temp, passive) in CORNERS.items():
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{passive}"', f'cap = "{passive}"', f'hbt = "{passive}"', ""]
    return lines


def write_config():
    lines = ['include = "signoff/kradc.toml"', 'name = "kradc_crossed"', ""] + corner_lines()

    # the bias block alone has no bench in the project's configuration
    lines += ["[[bench]]", 'name = "bias"', 'deck = "benches/bias.sp"', ""]
    WORK.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines))
    core = ['include = "signoff/kradc_mdac1_core.toml"', 'name = "kradc_mdac1_core_crossed"', ""]
    CORE_CONFIG.write_text("\n".join(core + corner_lines()))


def cell_state():
    diff = subprocess.run(["git", "diff", "--stat", "--", "cells/"], cwd=ROOT, capture_output=True, text=True)
    new = subprocess.run(["git", "status", "--short", "--", "cells/"], cwd=ROOT, capture_output=True, text=True)
    digest = hashlib.sha1(b"".join(path.read_bytes() for path in sorted((ROOT / "cells").glob("*.spice"))))
    return ((diff.stdout.strip() or "no change to cells/ against HEAD") + "\n" + new.stdout.strip()
            + f"\ncells/*.spice sha1 {digest.hexdigest()[:12]}")


def bias_started(figures):
    match = re.search(r"bias_start_clocks=([^,\s]+)", figures)
    try:
        clocks = float(match.group(1)) if match else math.nan
    except ValueError:
        clocks = math.nan
    return math.isfinite(clocks) and clocks <= 32


def run(bench, corner):
    out = WORK / bench / corner
    config, name = CONFIG_BENCH.get(bench, (CONFIG, bench))
    command = ["signoff", "sim", str(config.relative_to(ROOT)), name, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT))] + BENCHES[bench]
    state = cell_state()
    print(f"start {bench} at {corner}", flush=True)
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.time() - start) / 60

    # keep the log beside the run, since signoff empties the folder first
    out.mkdir(parents=True, exist_ok=True)
    text = result.stdout + result.stderr
    (out.parent / f"{corner}.log").write_text(" ".join(command) + "\n\n" + state + "\n\n" + text)
    rows = [ROW.match(line).groups() for line in text.splitlines() if ROW.match(line)]
    figures = next((line for line in text.splitlines() if line.startswith(f"{name} {corner}")), "")
    unmet = [row for row in rows if not row[1].startswith("met")]
    ok = result.returncode == 0 and figures != "" and not unmet

    # hold the bias block alone to the 32 clocks of the start-up row, since no row names it
    if bench == "bias":
        ok = ok and bias_started(figures)
    print(f"done {bench} at {corner} in {minutes:.1f} min, {'pass' if ok else 'FAIL'}", flush=True)
    return {"bench": bench, "corner": corner, "minutes": minutes, "code": result.returncode,
            "figures": figures, "rows": rows, "ok": ok, "command": " ".join(command),
            "cells": state.splitlines()[-1].split()[-1]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("-j", type=int, default=2, help="simulations at a time, at most 6")
    args = parser.parse_args()
    benches = args.bench.split(",")
    corners = args.corner.split(",")
    unknown = [name for name in benches if name not in BENCHES] + [name for name in corners if name not in CORNERS]
    if unknown:
        sys.exit(f"unknown bench or corner: {', '.join(unknown)}")

    # write the configuration and run every pair
    write_config()
    jobs = [(bench, corner) for bench in benches for corner in corners]
    workers = max(1, min(args.j, 6))
    print(f"running {len(jobs)} benches, {workers} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        fresh = list(pool.map(lambda job: run(*job), jobs))

    # merge with earlier runs of other pairs and summarise
    store = WORK / "results.json"
    kept = json.loads(store.read_text()) if store.exists() else []
    done = {(r["bench"], r["corner"]) for r in fresh}
    results = [r for r in kept if (r["bench"], r["corner"]) not in done] + fresh
    order = list(BENCHES)
    results.sort(key=lambda r: (order.index(r["bench"]), list(CORNERS).index(r["corner"])))
    store.write_text(json.dumps(results, indent=1))
    lines = ["| Bench | Corner | Minutes | Cells | Result | Rows |", "|---|---|---|---|---|---|"]
    for r in results:
        rows = "; ".join(f"{name} {status}" for name, status, _ in r["rows"]) or "no rows"
        verdict = "pass" if r["ok"] else ("no figures" if not r["figures"] else "FAIL")
        lines.append(f"| {r['bench']} | {r['corner']} | {r['minutes']:.1f} | {r.get('cells', '')} | {verdict} | {rows} |")
    lines.append("")
    for r in results:
        lines += [f"{r['command']}", f"    {r['figures'] or 'no figures, exit ' + str(r['code'])}"]
        lines += [f"    row {name}, {status}: {detail}" for name, status, detail in r["rows"]]
    summary = "\n".join(lines) + "\n"
    (WORK / "summary.md").write_text(summary)
    print(summary)
    total = sum(r["minutes"] for r in fresh)
    print(f"{total:.1f} core-minutes in this call")
    sys.exit(0 if all(r["ok"] for r in fresh) else 1)


if __name__ == "__main__":
    main()
