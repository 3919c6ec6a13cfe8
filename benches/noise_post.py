#!/usr/bin/env python3
"""Noise figure and its contributors from the noise bench's table."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rfmeas  # noqa: E402

REFERENCE = "source_reference"

# first match wins, so the more specific names come first
GROUPS = [
    ("lg", r"(^|\.)rlg$"),
    ("rb1", r"\.xrb1\."),
    ("m1", r"\.xm1_\d+\."),
    ("m2", r"\.xm2_\d+\."),
    ("ls", r"(^|\.)rls$"),
    ("l1", r"(^|\.)rl1$"),
    ("ld", r"(^|\.)rld$"),
    ("c0", r"\.xc0\."),
    # extracted devices lose their names, so the rest of the core goes here
    ("core", r"\.xcore\."),
]


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_table.txt"
    print(f"reading {path}", file=sys.stderr)
    try:
        table = rfmeas.read_noise_table(path)
        totals = rfmeas.device_totals(table)
        if REFERENCE not in table:
            raise rfmeas.MeasurementError(f"no {REFERENCE} in the noise table")
        source = table[REFERENCE]
        nf = rfmeas.noise_figure_db(table["onoise_total"] + source, source)
        sums = rfmeas.group_noise(totals, GROUPS)
    except rfmeas.MeasurementError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # each contributor as its term of F - 1
    for name, value in sums.items():
        print(f"noise_{name} = {value / source:.4f}")
    print(f"nf_db = {nf:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
