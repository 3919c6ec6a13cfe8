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


def last_value(text, name, path, kind=float):
    """The last 'name = value' line of the log, which follows the final op."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise rfmeas.MeasurementError(f"{path}: no {name} line from the deck")
    try:
        value = kind(found[-1])
    except ValueError as error:
        raise rfmeas.MeasurementError(f"{path}: unreadable {name} ({error})") from error
    if not math.isfinite(value):
        raise rfmeas.MeasurementError(f"{path}: {name} is {value}")
    return value


def crossing(code, current, sense, neighbour, neighbour_current, neighbour_sense):
    """Code and core current where REP meets REF, linear between two adjacent codes."""
    if abs(neighbour - code) != 1:
        raise rfmeas.MeasurementError(f"codes {code} and {neighbour} are not adjacent")
    if sense * neighbour_sense > 0 or sense == neighbour_sense:
        raise rfmeas.MeasurementError(
            f"REP - REF is {sense:g} mV at code {code} and {neighbour_sense:g} mV at "
            f"code {neighbour}, so the two codes do not bracket the crossing")
    fraction = sense / (sense - neighbour_sense)
    return (code + fraction * (neighbour - code),
            current + fraction * (neighbour_current - current))


def read_trim(path):
    """Trim code, core current and the interpolated crossing that the deck echoes after its search."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise rfmeas.MeasurementError(f"{path}: cannot read the deck's log ({error})") from error

    code = last_value(text, "code", path, int)
    current = last_value(text, "core_ma", path)
    sense = last_value(text, "sense_mv", path)
    neighbour = last_value(text, "neighbour_code", path, int)
    neighbour_current = last_value(text, "neighbour_core_ma", path)
    neighbour_sense = last_value(text, "neighbour_sense_mv", path)
    hold_current = last_value(text, "hold_core_ma", path)
    for value in (code, neighbour):
        if value not in CODES:
            raise rfmeas.MeasurementError(f"{path}: code {value} is outside 0 to 63")
    for value in (current, neighbour_current, hold_current):
        if value <= 0:
            raise rfmeas.MeasurementError(f"{path}: core current {value} mA is not positive")
    # a search pinned at an end of the trim range has no crossing to interpolate
    if range_ran_out(code, sense, neighbour_sense):
        print(f"sp_post: the trim range ran out at code {code} (REP - REF {sense:g} mV), "
              "so no crossing current is printed", file=sys.stderr)
        return dict(code=code, current=current, hold_current=hold_current,
                    crossing_code=None, crossing_current=None)
    crossing_code, crossing_current = crossing(code, current, sense, neighbour,
                                               neighbour_current, neighbour_sense)
    return dict(code=code, current=current, hold_current=hold_current,
                crossing_code=crossing_code, crossing_current=crossing_current)


def range_ran_out(code, sense, neighbour_sense):
    """True where the replica is still too strong at code 0, or too weak at code 63."""
    if code == CODES[0]:
        return sense < 0 and neighbour_sense < 0
    if code == CODES[-1]:
        return sense > 0 and neighbour_sense > 0
    return False


def main(argv):
    parser = argparse.ArgumentParser(description="figures of the sp bench")
    parser.add_argument("touchstone", nargs="?")
    parser.add_argument("--log", help="the deck's log, for the trim code and core currents")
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
        print(f"trim_code = {trim['code']}")
        print(f"core_current_ma = {trim['current']:.4f}")
        print(f"hold_current_ma = {trim['hold_current']:.4f}")
        if trim["crossing_current"] is not None:
            print(f"crossing_code = {trim['crossing_code']:.3f}")
            print(f"crossing_current_ma = {trim['crossing_current']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
