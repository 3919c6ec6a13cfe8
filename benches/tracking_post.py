#!/usr/bin/env python3
"""Tracking bench figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from startup_post import (CLOCK_PERIOD, CODE_COLUMNS, CORE_TARGET, GUARD_BEFORE_TONE,  # noqa: E402
                          RAMP_END, SETTLE_AFTER_DONE, MeasureError, column, host_setting,
                          print_figures, read_waveforms, record_path, rising_crossing, window_mean)

STEP_THRESHOLD = 0.02
SETTLED_WITHIN = 0.005
SETTLE_AFTER_STEP = 500e-9
SETTLE_AFTER_TRACK = 500e-9
CODE_GRID = 10e-9

# The logic sees TRACK through a two-flop synchroniser, so a step may still
# land up to three clock cycles after the pin falls.
SYNC_CYCLES = 3


def falling_crossing(time, value, level, after=-np.inf):
    """First time after `after` at which value falls through level, interpolated."""
    return rising_crossing(time, -value, -level, after)


def code_series(waves, times):
    """Code at each time, each bit judged against half the supply at that time."""
    time = waves["time"]
    half = 0.5 * np.interp(times, time, column(waves, "v(vdd)"))
    code = np.zeros(len(times), dtype=int)
    for bit, name in enumerate(CODE_COLUMNS):
        code |= (np.interp(times, time, column(waves, name)) > half).astype(int) << bit
    return code


def measure(waves, clock_period=CLOCK_PERIOD):
    time = waves["time"]
    vdd = column(waves, "v(vdd)")
    if time[-1] < RAMP_END + 2 * clock_period:
        raise MeasureError("simulation ends before the ramp is over")
    start_supply = float(np.interp(RAMP_END + clock_period, time, vdd))
    if start_supply < 0.5:
        raise MeasureError(f"supply is {start_supply:.3g} V after the ramp")

    # calibration at the starting supply
    done_time = rising_crossing(time, column(waves, "v(done)"), start_supply / 2, after=RAMP_END)
    if done_time is None:
        raise MeasureError("DONE never rises after the supply ramp")
    settled = done_time + SETTLE_AFTER_DONE

    # supply step after DONE
    step_start = rising_crossing(time, vdd, start_supply + STEP_THRESHOLD, after=settled)
    if step_start is None:
        raise MeasureError("the supply never steps after DONE")
    final_supply = vdd[-1]
    step_end = rising_crossing(time, vdd, final_supply - SETTLED_WITHIN, after=step_start)
    if step_end is None:
        raise MeasureError("the supply never settles after its step")

    # TRACK window, if the host raised it
    track = column(waves, "v(track)")
    track_level = 0.5 * start_supply
    track_rise = rising_crossing(time, track, track_level, after=settled)
    track_fall = None
    if track_rise is not None:
        track_fall = falling_crossing(time, track, track_level, after=track_rise)
        if track_fall is None:
            raise MeasureError("TRACK never falls, so no held current can be read")

    # code on a fine grid after DONE
    grid = np.arange(settled, time[-1], CODE_GRID)
    codes = code_series(waves, grid)
    changes = grid[1:][np.diff(codes) != 0]
    calibrated = int(codes[0])
    figures = {"cal_code": calibrated, "final_code": int(codes[-1])}
    if track_rise is None:
        tracking = np.zeros(len(changes), dtype=bool)
    else:
        tracking = (changes > track_rise) & (changes < track_fall + SYNC_CYCLES * clock_period)
    figures["steps_frozen"] = int(np.count_nonzero(~tracking))
    figures["steps_tracking"] = int(np.count_nonzero(tracking))

    # Take the trim as the code held longest after the sense comes back
    # on, because tracking tries the code above it for one comparison in five.
    if track_rise is not None and track_rise < step_start:
        before = codes[(grid > track_rise) & (grid < step_start)]
        values, counts = np.unique(before, return_counts=True)
        figures["restore_shift_lsb"] = int(abs(values[np.argmax(counts)] - calibrated))

    # held core current before the step and at the end
    core = -column(waves, "i(vvddrf)")
    first_stop = step_start if track_rise is None else min(track_rise, step_start)
    figures["cal_error_pct"] = 100 * (window_mean(time, core, settled, first_stop) / CORE_TARGET - 1)
    source = column(waves, "v(rf_source)")
    moving = np.nonzero(np.abs(source) > 0.1 * np.max(np.abs(source)))[0] if np.any(source) else []
    end = time[moving[0]] - GUARD_BEFORE_TONE if len(moving) else time[-1]
    last_start = step_end + SETTLE_AFTER_STEP
    if track_fall is not None:
        last_start = max(last_start, track_fall + SYNC_CYCLES * clock_period + SETTLE_AFTER_TRACK)
    figures["final_error_pct"] = 100 * (window_mean(time, core, last_start, end) / CORE_TARGET - 1)
    figures["final_supply_v"] = window_mean(time, vdd, last_start, end)
    return figures


def main():
    try:
        path = record_path()
        print(f"tracking_post: reading {path}", flush=True)
        clock_period = host_setting("clock_period", CLOCK_PERIOD)
        figures = measure(read_waveforms(path), clock_period)
    except MeasureError as error:
        print(f"tracking_post: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
