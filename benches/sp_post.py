#!/usr/bin/env python3
"""S21, worst S11 and S22 in band and least Rollett K from the sp bench's Touchstone file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rfmeas  # noqa: E402

CENTRE = 2.44e9
BAND = (2.40e9, 2.4835e9)
STABILITY = (0.1e9, 10e9)


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "sp.s2p"
    print(f"reading {path}", file=sys.stderr)
    try:
        network = rfmeas.read_touchstone(path)
        frequencies, s = network.f, network.s
        s21 = rfmeas.s21_db(frequencies, s, CENTRE)
        s11 = rfmeas.worst_s11_db(frequencies, s, *BAND)
        s22 = rfmeas.worst_s22_db(frequencies, s, *BAND)
        k = rfmeas.least_k(frequencies, s, *STABILITY)
    except rfmeas.MeasurementError as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1
    print(f"s21_db = {s21:.3f}")
    print(f"s11_max_db = {s11:.3f}")
    print(f"s22_max_db = {s22:.3f}")
    print(f"k_min = {k:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
