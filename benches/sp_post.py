#!/usr/bin/env python3
"""S21, worst S11 and S22 in band and least Rollett K from the sp bench's Touchstone file."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rfmeas  # noqa: E402

CENTRE = 2.44e9
BAND = (2.40e9, 2.4835e9)
STABILITY = (0.1e9, 10e9)
CODES = range(64)


def read_trim(path):
    """Trim code and core current that the deck echoes after its search."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise rfmeas.MeasurementError(f"{path}: cannot read the deck's log ({error})") from error

    # take the last of each, which follows the final op
    codes = re.findall(r"^code = (\S+)\s*$", text, re.M)
    currents = re.findall(r"^core_ma = (\S+)\s*$", text, re.M)
    if not codes or not currents:
        raise rfmeas.MeasurementError(f"{path}: no code or core_ma line from the deck")
    try:
        code = int(codes[-1])
        current = float(currents[-1])
    except ValueError as error:
        raise rfmeas.MeasurementError(f"{path}: unreadable code or core_ma ({error})") from error
    if code not in CODES:
        raise rfmeas.MeasurementError(f"{path}: code {code} is outside 0 to 63")
    if not math.isfinite(current) or current <= 0:
        raise rfmeas.MeasurementError(f"{path}: core current {current} mA is not positive")
    return code, current


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the sp bench")
    parser.add_argument("touchstone", nargs="?")
    parser.add_argument("--log", help="the deck's log, for the trim code and core current")
    args = parser.parse_args(argv[1:])

    # under signoff both files are in the run folder
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(args.touchstone) if args.touchstone else folder / "sp.s2p"
    log = Path(args.log) if args.log else (None if args.touchstone else folder / "run.log")
    print(f"reading {path}", file=sys.stderr)
    try:
        network = rfmeas.read_touchstone(path)
        frequencies, s = network.f, network.s
        s21 = rfmeas.s21_db(frequencies, s, CENTRE)
        s11 = rfmeas.worst_s11_db(frequencies, s, *BAND)
        s22 = rfmeas.worst_s22_db(frequencies, s, *BAND)
        k = rfmeas.least_k(frequencies, s, *STABILITY)
        trim = None
        if log is not None:
            print(f"reading {log}", file=sys.stderr)
            trim = read_trim(log)
    except rfmeas.MeasurementError as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1
    print(f"s21_db = {s21:.3f}")
    print(f"s11_max_db = {s11:.3f}")
    print(f"s22_max_db = {s22:.3f}")
    print(f"k_min = {k:.4f}")
    if trim is not None:
        print(f"trim_code = {trim[0]}")
        print(f"core_current_ma = {trim[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
