#!/usr/bin/env python3
"""S-parameter plot of the sp bench at every corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path,
                        default=Path("build/signoff/lorikeet_rx/spec/sp"),
                        help="folder that holds one run folder a corner")
    parser.add_argument("--output", type=Path, default=Path("doc/sparams.png"))
    args = parser.parse_args()

    figure, (gain_axes, match_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # read and draw each corner
    for corner in CORNERS:
        path = args.runs / corner / "sp.s2p"
        print(f"plot_sp: reading {path}")
        network = rfmeas.read_touchstone(path)
        ghz = network.f / 1e9
        band = (ghz >= 1.0) & (ghz <= 4.0)
        gain_axes.plot(ghz[band], 20 * np.log10(np.abs(network.s[band, 1, 0])), label=corner)
        match_axes.plot(ghz[band], 20 * np.log10(np.abs(network.s[band, 0, 0])), label=corner)

    # mark the band and the limits
    for axes, limit in ((gain_axes, 11), (match_axes, -10)):
        axes.axvspan(2.40, 2.4835, color="0.85")
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    gain_axes.set_ylabel("S21 (dB)")
    match_axes.set_ylabel("S11 (dB)")
    match_axes.legend(fontsize=8)
    figure.suptitle("lorikeet-rx, extracted core, after the trim search (bench sp)", fontsize=9)
    figure.tight_layout()

    # write a small PNG
    figure.savefig(args.output)
    print(f"plot_sp: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
