#!/usr/bin/env python3
"""Two-tone IIP3 of the Verilog-A model in transient."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402

TONES = (2.440e9, 2.441e9)
STEP = 10e-12
SETTLE = 100e-9
WINDOW = 1e-6
POWERS = (-40, -35, -30, -25, -20, -15, -10)


def progress(message):
    print(f"model-iip3: {message}", flush=True)


def deck(params, osdi, amplitude, data):
    stop = SETTLE + WINDOW
    return "\n".join([
        "lorikeet-rx model two-tone",
        f".include {params}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-10",
        f"vtone1 source mid 0 sin(0 {amplitude:.9g} {TONES[0]:.9g})",
        f"vtone2 mid 0 0 sin(0 {amplitude:.9g} {TONES[1]:.9g})",
        "rsource source rfin 50",
        "rload rfout 0 50",
        "nlna rfin rfout 0 lna",
        ".control",
        f"pre_osdi {osdi}",
        f"tran {STEP:g} {stop:g} {SETTLE:g} {STEP:g}",
        "linearize v(rfout)",
        f"wrdata {data} v(rfout)",
        ".endc",
        ".end",
    ]) + "\n"


def read_wave(path):
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no waveform written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2:
        raise measure.MeasureError(f"{path}: expected two columns")
    count = int(round(WINDOW / STEP))
    if data.shape[0] < count:
        raise measure.MeasureError(f"{path}: {data.shape[0]} points, fewer than the window's {count}")
    return data[:count, 0], data[:count, 1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_params.spice of a model bench run")
    parser.add_argument("--out", default="build/model-iip3")
    args = parser.parse_args()
    params = Path(args.params).resolve()
    if not params.is_file():
        progress(f"error: no parameter file {params}")
        return 1
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "lorikeet_rx.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lorikeet_rx.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        progress(f"error: openvaf failed: {result.stderr.strip()}")
        return 1
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    im3_tones = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
    rows = []
    progress(f"tones {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, each at the listed available power")
    progress(f"{'Pin dBm':>8} {'Pout dBm':>9} {'IM3 dBm':>9}")
    for power in POWERS:
        amplitude = measure.available_amplitude(power)
        name = f"tone_{power:+d}".replace("+", "p").replace("-", "m")
        data = folder / f"{name}.txt"
        (folder / f"{name}.sp").write_text(deck(params, osdi, amplitude, data))
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
            progress(f"error: ngspice failed at {power} dBm, see {folder / (name + '.log')}")
            return 1
        times, values = read_wave(data)
        fundamental = np.mean([measure.dbm(measure.tone_amplitude(times, values, f)) for f in TONES])
        im3 = max(measure.dbm(measure.tone_amplitude(times, values, f)) for f in im3_tones)
        rows.append((power, fundamental, im3))
        progress(f"{power:8.1f} {fundamental:9.2f} {im3:9.2f}")

    pin, fund, im3 = (np.array(column) for column in zip(*rows))
    figures = measure.intercept(pin, fund, im3, points=3)
    progress(f"fitted on the three lowest powers: fundamental slope {figures['fundamental_slope']:.3f}, "
             f"IM3 slope {figures['im3_slope']:.3f}")
    print(f"model_gain_db = {figures['gain_db']:.2f}")
    print(f"model_im3_slope = {figures['im3_slope']:.3f}")
    print(f"model_iip3_dbm = {figures['iip3_dbm']:.2f}")
    print(f"model_oip3_dbm = {figures['oip3_dbm']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        progress(f"error: {error}")
        sys.exit(1)
