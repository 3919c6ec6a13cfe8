#!/usr/bin/env python3
"""Two-tone IIP3"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

TONES = (2.44e9, 2.441e9)
WINDOW = 1e-6
SAMPLES = 1 << 15
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
LEAST_STEP_DB = 3.0

SOURCE = "rf_source"
OUTPUT = "rfout"


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Read a wrdata file with one time column and a header of vector names."""
    path = Path(path)
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 10:
        raise MeasureError(f"{path} has no usable header or data")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not rise at every row")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    for name in (SOURCE, OUTPUT):
        if name not in waves:
            raise MeasureError(f"{path}: vector {name} is missing")
    return waves


def dbm(volts_peak, resistance):
    """Power of a sine of this peak amplitude into the resistance, in dBm."""
    if volts_peak <= 0:
        raise MeasureError("a tone or product has no amplitude")
    return 10 * math.log10(volts_peak**2 / (2 * resistance) / 1e-3)


def resample(time, value, grid):
    """Cubic Lagrange interpolation through the four nearest rows.

    Linear interpolation between rows of 12.8 ps reads a 2.44 GHz tone
    0.02 dB low and leaves a floor near the products, so four points are used.
    """
    index = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    points = index[:, None] + np.arange(4)
    nodes = time[points]
    values = value[points]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for k in range(4):
            if k != j:
                weight *= (grid - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
        result += weight * values[:, j]
    return result


def spectrum(time, value, window):
    """Peak amplitudes on bins of 1/window over the last whole window."""
    stop = time[-1]
    start = stop - window
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than the {window:.4g} s window")
    grid = start + np.arange(SAMPLES) * window / SAMPLES
    samples = resample(time, value, grid)
    return 2 * np.abs(np.fft.rfft(samples)) / SAMPLES


def bin_of(frequency, window):
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz has no whole number of cycles in {window:g} s")
    if not 0 < round(cycles) < SAMPLES // 2:
        raise MeasureError(f"{frequency:g} Hz lies beyond the sampled band")
    return int(round(cycles))


def products(tones):
    low, high = sorted(tones)
    if not 0 < low < high:
        raise MeasureError("the two tones must be positive and different")
    return low, high, 2 * low - high, 2 * high - low


def measure_level(waves, tones, window=WINDOW):
    """Source and output powers of one level, in dBm."""
    low, high, lower_product, upper_product = products(tones)
    time = waves["time"]
    source = spectrum(time, waves[SOURCE], window)
    output = spectrum(time, waves[OUTPUT], window)

    # available power of each tone from the source's EMF
    available = [dbm(source[bin_of(f, window)] / 2, SOURCE_RESISTANCE) for f in (low, high)]
    if abs(available[0] - available[1]) > 0.5:
        raise MeasureError(f"tones differ by {abs(available[0] - available[1]):.2f} dB at the source")
    tones_out = [dbm(output[bin_of(f, window)], LOAD_RESISTANCE) for f in (low, high)]
    products_out = [dbm(output[bin_of(f, window)], LOAD_RESISTANCE) for f in (lower_product, upper_product)]
    return {
        "pin": sum(available) / 2,
        "fundamental": sum(tones_out) / 2,
        "products": products_out,
    }


def intercept(level):
    """Input intercept of the stronger product."""
    return level["pin"] + (level["fundamental"] - max(level["products"])) / 2


def measure(low_waves, high_waves, tones=TONES, window=WINDOW):
    low = measure_level(low_waves, tones, window)
    high = measure_level(high_waves, tones, window)
    step = high["pin"] - low["pin"]
    if step < LEAST_STEP_DB:
        raise MeasureError(f"the levels are {step:.2f} dB apart, under {LEAST_STEP_DB} dB, so no slope can be read")

    # each product must rise 3 dB for each dB of input
    slopes = [(h - l) / step for l, h in zip(low["products"], high["products"])]
    worst = max(slopes, key=lambda slope: abs(slope - SLOPE))
    if not abs(worst - SLOPE) <= SLOPE_TOLERANCE:
        raise MeasureError(
            f"IM3 slope {worst:.3f} between {low['pin']:.2f} and {high['pin']:.2f} dBm "
            f"is outside {SLOPE} +/- {SLOPE_TOLERANCE}, so the levels are not weakly nonlinear")

    return {
        "iip3_dbm": intercept(low),
        "iip3_high_dbm": intercept(high),
        "im3_slope": worst,
        "pin_low_dbm": low["pin"],
        "pin_high_dbm": high["pin"],
        "gain_db": low["fundamental"] - low["pin"],
        "im3_low_dbc": max(low["products"]) - low["fundamental"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 from two two-tone records 10 dB apart")
    parser.add_argument("low", nargs="?", help="record at the lower level (default: $SIGNOFF_DIR/iip3_low.dat)")
    parser.add_argument("high", nargs="?", help="record at the higher level (default: $SIGNOFF_DIR/iip3_high.dat)")
    parser.add_argument("--tones", nargs=2, type=float, default=TONES, metavar="HZ")
    parser.add_argument("--window", type=float, default=WINDOW, metavar="SECONDS")
    arguments = parser.parse_args(argv)

    if arguments.low and arguments.high:
        paths = [Path(arguments.low), Path(arguments.high)]
    elif not arguments.low and "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [folder / "iip3_low.dat", folder / "iip3_high.dat"]
    else:
        print("iip3: give both records, or run with SIGNOFF_DIR set", file=sys.stderr)
        return 1

    try:
        records = []
        for path in paths:
            print(f"iip3: reading {path}", flush=True)
            records.append(read_waveforms(path))
        figures = measure(*records, tones=arguments.tones, window=arguments.window)
    except MeasureError as error:
        print(f"iip3: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
