#!/usr/bin/env python3
"""Calibration search testbench runner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = re.compile(r"^sar_tb summary failures (\d+) unknown_outputs (\d+)\s*$")


def run_bench(rtl, build):
    """Compile and run the bench, return (failures, unknown_outputs, log)."""
    build.mkdir(parents=True, exist_ok=True)
    image = build / "sar_tb.vvp"

    # compile
    print(f"sar_tb: compiling {rtl}", flush=True)
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(rtl), str(ROOT / "tests" / "sar_tb.sv")],
        capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + compile_result.stdout + compile_result.stderr)

    # simulate
    print("sar_tb: running", flush=True)
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build)
    log = sim.stdout + sim.stderr
    (build / "sar_tb.log").write_text(log)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp exited with {sim.returncode}:\n{log}")

    # read the summary line
    for line in log.splitlines():
        match = SUMMARY.match(line)
        if match:
            return int(match.group(1)), int(match.group(2)), log
    raise RuntimeError("no summary line in the simulation log:\n" + log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "sar_cal.sv")
    default_build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sar"))
    parser.add_argument("--build", type=Path, default=default_build)
    args = parser.parse_args()

    try:
        failures, unknown_outputs, log = run_bench(args.rtl.resolve(), args.build.resolve())
    except (OSError, RuntimeError) as error:
        print(f"sar_tb: {error}", file=sys.stderr)
        return 1

    for line in log.splitlines():
        if not SUMMARY.match(line):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
