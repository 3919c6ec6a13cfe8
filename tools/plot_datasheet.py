#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rfmeas  # noqa: E402
import startup_post  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BAND = (2.40, 2.4835)


def finish(figure, title, path):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def mark_band(axes, limit=None):
    axes.axvspan(*BAND, color="0.85")
    if limit is not None:
        axes.axhline(limit, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.grid(True, linewidth=0.3)


def plot_sparams(runs, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=100)

    # draw each corner
    for corner in CORNERS:
        path = runs / "sp" / corner / "sp.s2p"
        print(f"plot_datasheet: reading {path}")
        network = rfmeas.read_touchstone(path)
        ghz = network.f / 1e9
        shown = (ghz >= 1.0) & (ghz <= 4.0)
        for panel, (row, column) in zip(axes, ((1, 0), (0, 0), (1, 1))):
            panel.plot(ghz[shown], rfmeas.db20(network.s[shown, row, column]), label=corner)

    # label and mark the limits
    for panel, name, limit in zip(axes, ("S21", "S11", "S22"), (11, -10, None)):
        mark_band(panel, limit)
        panel.set_ylabel(f"{name} (dB)")
    axes[2].legend(fontsize=8)
    finish(figure, "Extracted core at five corners, after the trim search (bench sp)", output)


def plot_noise(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)

    # draw each corner
    for corner in CORNERS:
        path = runs / "noise" / corner / "nf_curve.txt"
        print(f"plot_datasheet: reading {path}")
        frequency, nf = rfmeas.read_nf_curve(path)
        axes.plot(frequency / 1e9, nf, label=corner)

    mark_band(axes, 4.5)
    axes.set_ylabel("NF (dB)")
    axes.legend(fontsize=8)
    finish(figure, "Extracted core at five corners, 50 ohm source (bench noise)", output)


def plot_calibration(runs, output, corner="tt"):
    path = runs / "startup" / corner / "startup.dat"
    print(f"plot_datasheet: reading {path}")
    waves = startup_post.read_waveforms(path)
    time = waves["time"]
    supply = startup_post.column(waves, "v(vdd)")
    shown = time <= 8.5e-6
    microseconds = 1e6 * time[shown]

    # code from its six bits, each against half the supply
    code = np.zeros_like(time)
    for bit, name in enumerate(startup_post.CODE_COLUMNS):
        code += (startup_post.column(waves, name) > supply / 2) * (1 << bit)
    difference = startup_post.column(waves, "v(x1.xafe.rep)") - startup_post.column(waves, "v(x1.xafe.ref)")
    core = -startup_post.column(waves, "i(vvddrf)")

    figure, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True)
    axes[0].step(microseconds, code[shown], where="post")
    axes[0].set_ylabel("code")
    axes[1].plot(microseconds, 1e3 * difference[shown])
    axes[1].set_ylabel("REP - REF (mV)")
    axes[1].set_ylim(-60, 60)
    axes[2].plot(microseconds, 1e3 * core[shown])
    axes[2].axhline(1.5, color="k", linewidth=0.8, linestyle="--")
    axes[2].set_ylabel("core current (mA)")
    axes[2].set_xlabel("time (us)")
    for panel in axes:
        panel.grid(True, linewidth=0.3)
    finish(figure, f"Start-up at {corner}, search co-simulated, extracted core (bench startup)", output)


def read_model_curves(path):
    """Model and transistor S21 over frequency from the model bench."""
    try:
        with open(path) as stream:
            names = stream.readline().strip().split(",")
            data = np.loadtxt(stream, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        raise rfmeas.MeasurementError(f"cannot read {path}: {error}") from error
    if names != ["frequency_hz", "model_s21_db", "transistor_s21_db"] or len(data) < 2:
        raise rfmeas.MeasurementError(f"{path}: expected frequency, model and transistor columns")
    return data[:, 0], data[:, 1], data[:, 2]


def plot_model(runs, output):
    figure, (gain_axes, error_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    # draw each corner, transistors solid and model dashed, and their difference
    for index, corner in enumerate(CORNERS):
        path = runs / "model" / corner / "s21_curves.csv"
        print(f"plot_datasheet: reading {path}")
        frequency, model, transistors = read_model_curves(path)
        ghz = frequency / 1e9
        shown = (ghz >= 1.0) & (ghz <= 4.0)
        colour = f"C{index}"
        gain_axes.plot(ghz[shown], transistors[shown], color=colour, label=corner)
        gain_axes.plot(ghz[shown], model[shown], color=colour, linestyle="--", linewidth=0.9)
        error_axes.plot(ghz[shown], model[shown] - transistors[shown], color=colour, label=corner)

    mark_band(gain_axes, 11)
    gain_axes.set_ylabel("S21 (dB), solid transistors, dashed model")
    mark_band(error_axes)
    for bound in (-0.5, 0.5):
        error_axes.axhline(bound, color="k", linewidth=0.8, linestyle="--")
    error_axes.set_ylim(-1.5, 1.5)
    error_axes.set_ylabel("model S21 - transistor S21 (dB)")
    error_axes.legend(fontsize=8)
    finish(figure, "Verilog-A model against the extracted core (bench model)", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/lorikeet_rx/spec"),
                        help="the spec folder of a signoff run")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args()

    try:
        plot_sparams(args.runs, args.doc / "sparams.png")
        plot_noise(args.runs, args.doc / "nf.png")
        plot_calibration(args.runs, args.doc / "calibration.png")
        plot_model(args.runs, args.doc / "model.png")
    except (rfmeas.MeasurementError, startup_post.MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
