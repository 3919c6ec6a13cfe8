#!/usr/bin/env python3
"""Start-up bench figures."""

import os
import sys
from pathlib import Path

import numpy as np

RAMP_END = 2e-6
CLOCK_PERIOD = 250e-9
CORE_TARGET = 1.5e-3
IREF = 150e-6
RESET_CODE = 32
TONE_FREQUENCY = 2.44e9
TONE_CYCLES = 49
SAMPLES_PER_CYCLE = 64

# windows, after DONE and before the tone or the first firing
SETTLE_AFTER_DONE = 250e-9
SEARCH_TAIL = 500e-9
GUARD_BEFORE_TONE = 25e-9
PRECAL_WINDOW = 500e-9
GUARD_BEFORE_FIRING = 10e-9
SHORTEST_WINDOW = 100e-9
TONE_SETTLE = 10e-9

CODE_COLUMNS = [f"v(x1.code{bit})" for bit in range(6)]
SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Read a wrdata file with one time column and a header of vector names."""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 10:
        raise MeasureError(f"{path} has no usable header or data")
    if not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"vector {name} is missing")
    return waves[name]


def rising_crossing(time, value, level, after=-np.inf):
    """First time after `after` at which value rises through level, interpolated."""
    above = value > level
    for index in np.nonzero(~above[:-1] & above[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing > after:
            return crossing
    return None


def window_mean(time, value, start, stop):
    """Time average of a non-uniformly sampled signal over [start, stop]."""
    if stop - start < SHORTEST_WINDOW:
        raise MeasureError(f"averaging window {start:.4g} s to {stop:.4g} s is too short")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)


def fundamental(time, value, frequency, start, stop):
    """Complex amplitude at frequency over [start, stop], whole cycles."""
    count = int(round((stop - start) * frequency)) * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, value)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def code_at(waves, supply, when):
    time = waves["time"]
    code = 0
    for bit, name in enumerate(CODE_COLUMNS):
        if np.interp(when, time, column(waves, name)) > supply / 2:
            code |= 1 << bit
    return code


def spice_number(text):
    """A number as a deck gives it, such as 125n or 1.35e-4."""
    text = text.strip().lower()
    scale = 1.0
    if text and text[-1] in SPICE_SCALES:
        scale = SPICE_SCALES[text[-1]]
        text = text[:-1]
    try:
        return float(text) * scale
    except ValueError as error:
        raise MeasureError(f"cannot read {text!r} as a number") from error


def host_setting(name, default):
    """A parameter that signoff sim --at sets, else the deck's default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    value = spice_number(text)
    if not value > 0:
        raise MeasureError(f"{name} = {text} is not positive")
    return value


def measure(waves, clock_period=CLOCK_PERIOD, iref=IREF):
    time = waves["time"]
    vdd = column(waves, "v(vdd)")
    vddrf = column(waves, "v(vddrf)")
    supply = vdd[-1]
    if supply < 0.5:
        raise MeasureError(f"supply ends at {supply:.3g} V")
    if time[-1] < RAMP_END + 2 * clock_period:
        raise MeasureError("simulation ends before the ramp is over")

    # calibration time
    done_time = rising_crossing(time, column(waves, "v(done)"), supply / 2, after=RAMP_END)
    if done_time is None:
        raise MeasureError("DONE never rises after the supply ramp")
    figures = {"cal_cycles": (done_time - RAMP_END) / clock_period}

    # tone start from the source itself
    source = column(waves, "v(rf_source)")
    peak = np.max(np.abs(source))
    if peak <= 0:
        raise MeasureError("no tone on the RF source")
    tone_start = time[np.argmax(np.abs(source) > 0.1 * peak)]

    # core current after calibration
    start = done_time + SETTLE_AFTER_DONE
    stop = tone_start - GUARD_BEFORE_TONE
    core = -column(waves, "i(vvddrf)")
    core_current = window_mean(time, core, start, stop)
    figures["bias_error_pct"] = 100 * (core_current / CORE_TARGET - 1)
    figures["bias_error_iref_pct"] = 100 * (core_current / (10 * iref) - 1)

    # core current at the reset code, before the first firing
    enable_time = rising_crossing(time, column(waves, "v(x1.en)"), supply / 2, after=RAMP_END)
    if enable_time is None:
        raise MeasureError("EN never rises, so the search never fired")
    precal_start = enable_time - PRECAL_WINDOW
    precal_stop = enable_time - GUARD_BEFORE_FIRING
    if precal_start < RAMP_END:
        raise MeasureError("the first firing comes before the supply has settled")
    for when in np.linspace(precal_start, precal_stop, 5):
        if code_at(waves, supply, when) != RESET_CODE:
            raise MeasureError(f"code is not {RESET_CODE} before the first firing")
    precal_current = window_mean(time, core, precal_start, precal_stop)
    figures["bias_error_precal_pct"] = 100 * (precal_current / CORE_TARGET - 1)

    # supply power, host reference counted as V * I
    power = (vdd * -column(waves, "i(vvdd)") + vddrf * core
             + iref * column(waves, "v(iref)"))
    figures["power_mw"] = 1e3 * window_mean(time, power, start, stop)

    # transducer gain over whole cycles at the end
    tone_stop = time[-1]
    tone_from = tone_stop - TONE_CYCLES / TONE_FREQUENCY
    if tone_from < tone_start + TONE_SETTLE:
        raise MeasureError("the tone is too short for the gain window")
    output = fundamental(time, column(waves, "v(rfout)"), TONE_FREQUENCY, tone_from, tone_stop)
    emf = fundamental(time, source, TONE_FREQUENCY, tone_from, tone_stop)
    if abs(output) == 0:
        raise MeasureError("no output at the tone frequency")
    figures["gain_db"] = 20 * np.log10(2 * abs(output) / abs(emf))

    # IREF pin, peak over the whole run and settled after calibration
    iref_pin = column(waves, "v(iref)")
    figures["iref_pin_peak_v"] = float(np.max(iref_pin))
    figures["iref_pin_v"] = window_mean(time, iref_pin, start, stop)

    # final code, failure flag and replica headroom
    figures["code"] = code_at(waves, supply, stop)
    figures["cal_fail"] = int(np.interp(stop, time, column(waves, "v(cal_fail)")) > supply / 2)

    # Read the replica's headroom at the end of the search, because the
    # sense supply is off after DONE while TRACK is low.
    tail_start = done_time - SEARCH_TAIL
    tail_stop = done_time - GUARD_BEFORE_FIRING
    difference = column(waves, "v(x1.xafe.s2)") - column(waves, "v(x1.xafe.xcore.s2r)")
    figures["vs2_minus_vs2r_mv"] = 1e3 * window_mean(time, difference, tail_start, tail_stop)
    drain = column(waves, "v(x1.xafe.rep)") - column(waves, "v(x1.xafe.xcore.s2r)")
    figures["m2r_vds_mv"] = 1e3 * window_mean(time, drain, tail_start, tail_stop)
    return figures


def record_path():
    """The record named on the command line, else startup.dat in signoff's run folder."""
    if len(sys.argv) > 1:
        return Path(sys.argv[1])
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "startup.dat"
    raise MeasureError("no data file given and SIGNOFF_DIR not set")


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


def main():
    try:
        path = record_path()
        print(f"startup_post: reading {path}", flush=True)
        clock_period = host_setting("clock_period", CLOCK_PERIOD)
        iref = host_setting("iref_final", IREF)
        print(f"startup_post: clock period {clock_period * 1e9:.4g} ns, IREF {iref * 1e6:.4g} uA", flush=True)
        figures = measure(read_waveforms(path), clock_period, iref)
    except MeasureError as error:
        print(f"startup_post: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
