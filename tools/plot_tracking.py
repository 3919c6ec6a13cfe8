#!/usr/bin/env python3
"""Core current and trim code across the tracking bench's supply step."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup_post  # noqa: E402
import tracking_post  # noqa: E402

GRID = 10e-9
SMOOTH = 100e-9


def traces(path):
    """Time in us, core current error in % and code on a regular grid after the ramp."""
    waves = startup_post.read_waveforms(path)
    time = waves["time"]

    # stop before the tone at the end, which the current would show
    tone = np.nonzero(np.abs(startup_post.column(waves, "v(rf_source)")) > 0)[0]
    stop = time[tone[0]] if len(tone) else time[-1]
    grid = np.arange(tracking_post.RAMP_END, stop, GRID)
    if len(grid) < 10:
        raise startup_post.MeasureError(f"{path} ends before the supply ramp is over")
    core = np.interp(grid, time, -startup_post.column(waves, "i(vvddrf)"))

    # average over 100 ns so the clock's ripple does not hide the steps
    width = int(round(SMOOTH / GRID))
    core = np.convolve(core, np.ones(width) / width, mode="same")
    error = 100 * (core / startup_post.CORE_TARGET - 1)
    inside = slice(width, len(grid) - width)
    return 1e6 * grid[inside], error[inside], tracking_post.code_series(waves, grid[inside])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tracking", type=Path, required=True, help="startup.dat of tracking")
    parser.add_argument("--frozen", type=Path, required=True, help="startup.dat of tracking_frozen")
    parser.add_argument("--title", default="")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    try:
        runs = [("TRACK high 9 to 26 us", traces(args.tracking)),
                ("TRACK low", traces(args.frozen))]
    except startup_post.MeasureError as error:
        print(f"plot_tracking: {error}", file=sys.stderr)
        return 1

    # plot the current near its target and the code beneath it
    figure, axes = plt.subplots(2, 1, figsize=(6.5, 4.2), dpi=80, sharex=True)
    for label, (time, error, code) in runs:
        axes[0].plot(time, np.clip(error, -3, 6), label=label, linewidth=1)
        axes[1].step(time, code, where="post", label=label, linewidth=1)
    axes[0].set_ylabel("core current error (%)")
    axes[1].set_ylabel("code")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)
    plt.close(figure)
    print(f"plot_tracking: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
