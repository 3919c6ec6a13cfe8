#!/usr/bin/env python3
"""REP and S2R around a comparator firing, before and after a change."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup_post  # noqa: E402

NODES = [("v(x1.xafe.rep)", "REP"), ("v(x1.xafe.xcore.s2r)", "S2R")]


def window(path, start, stop):
    """Time in ns and the two nodes in V between start and stop."""
    waves = startup_post.read_waveforms(path)
    time = waves["time"]
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise startup_post.MeasureError(f"{path} has no points from {start:g} to {stop:g} s")
    traces = {label: startup_post.column(waves, name)[keep] for name, label in NODES}
    return 1e9 * time[keep], traces


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--before", type=Path, required=True, help="startup.dat before")
    parser.add_argument("--after", type=Path, required=True, help="startup.dat after")
    parser.add_argument("--start", type=float, default=7.70e-6)
    parser.add_argument("--stop", type=float, default=7.80e-6)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        runs = [("before", window(args.before, args.start, args.stop)),
                ("after", window(args.after, args.start, args.stop))]
    except startup_post.MeasureError as error:
        print(f"plot_firing: {error}", file=sys.stderr)
        return 1

    # clip the runaway of a stopped run, so the settled traces stay readable
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), dpi=80)
    for axis, (_, label) in zip(axes, NODES):
        for run, (time, traces) in runs:
            axis.plot(time, np.clip(traces[label], -0.5, 1.5), label=run, linewidth=1)
        axis.set_xlabel("time (ns)")
        axis.set_ylabel(f"{label} (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    plt.close(figure)
    print(f"plot_firing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
