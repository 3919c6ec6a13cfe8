"""Tracking bench measurements against waveforms with known answers."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "tracking_post.py"

START = 1.08
FINAL = 1.32
DONE_TIME = 7.875e-6
TRACK_RISE = 9e-6
TRACK_FALL = 26e-6
STEP = 13e-6
TONE = 28e-6


def waveforms(track=True, code_steps=((10e-6, 36), (11e-6, 35), (15e-6, 36), (17e-6, 37)),
              cal_current=1.5195e-3, final_current=1.506e-3, step=True):
    """Synthetic tracking record in 5 ns steps."""
    time = np.arange(0, TONE + 36e-9, 5e-9)
    supply = START * np.clip(time / 2e-6, 0, 1)
    if step:
        supply = supply + (FINAL - START) * np.clip((time - STEP) / 1e-6, 0, 1)
    done = supply * (time > DONE_TIME)
    high = (time > TRACK_RISE) & (time < TRACK_FALL) if track else np.zeros_like(time, dtype=bool)
    code = np.full(len(time), 35)
    for when, value in code_steps:
        code[time >= when] = value
    core = np.where(time < STEP, cal_current, final_current) * np.clip(time / 2e-6, 0, 1)
    waves = {
        "time": time,
        "v(done)": done,
        "v(track)": START * high,
        "v(vdd)": supply,
        "i(vvddrf)": -core,
        "v(rf_source)": np.where(time >= TONE, 6.32e-3 * np.sin(2 * np.pi * 2.44e9 * (time - TONE)), 0.0),
    }
    for bit in range(6):
        waves[f"v(x1.code{bit})"] = supply * ((code >> bit) & 1)
    return waves


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    return path


def run(path):
    print(f"running tracking_post.py on {path.name}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, figures


def test_known_answers(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms()))
    assert result.returncode == 0, result.stderr
    assert figures["cal_code"] == 35
    assert figures["final_code"] == 37
    assert figures["steps_tracking"] == 4
    assert figures["steps_frozen"] == 0
    # one trial of the code above, 1 us long, is no shift of the trim
    assert figures["restore_shift_lsb"] == 0
    assert figures["cal_error_pct"] == pytest.approx(1.30, abs=0.01)
    assert figures["final_error_pct"] == pytest.approx(0.40, abs=0.01)
    assert figures["final_supply_v"] == pytest.approx(FINAL, abs=1e-3)


def test_trim_dropped_after_wake(tmp_path):
    steps = ((10e-6, 33), (11e-6, 34), (12e-6, 33), (15e-6, 35))
    result, figures = run(write(tmp_path / "startup.dat", waveforms(code_steps=steps)))
    assert result.returncode == 0, result.stderr
    assert figures["restore_shift_lsb"] == 2


def test_step_after_track_falls_is_frozen(tmp_path):
    steps = ((15e-6, 36), (27e-6, 37))
    result, figures = run(write(tmp_path / "startup.dat", waveforms(code_steps=steps)))
    assert result.returncode == 0, result.stderr
    assert figures["steps_tracking"] == 1
    assert figures["steps_frozen"] == 1
    assert figures["restore_shift_lsb"] == 0


def test_frozen_record(tmp_path):
    steps = ((14e-6, 34), (20e-6, 33))
    result, figures = run(write(tmp_path / "startup.dat", waveforms(track=False, code_steps=steps,
                                                                    final_current=1.47e-3)))
    assert result.returncode == 0, result.stderr
    assert figures["steps_frozen"] == 2
    assert figures["steps_tracking"] == 0
    assert "restore_shift_lsb" not in figures
    assert figures["final_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_errors_keep_their_sign(tmp_path):
    _, low = run(write(tmp_path / "low.dat", waveforms(cal_current=1.47e-3, final_current=1.53e-3)))
    _, high = run(write(tmp_path / "high.dat", waveforms(cal_current=1.53e-3, final_current=1.47e-3)))
    assert low["cal_error_pct"] == pytest.approx(-2.0, abs=0.01)
    assert low["final_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert high["cal_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert high["final_error_pct"] == pytest.approx(-2.0, abs=0.01)


def test_missing_step_fails(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms(step=False)))
    assert result.returncode != 0
    assert "never steps" in result.stderr
    assert not figures


def test_track_never_falling_fails(tmp_path):
    waves = waveforms()
    waves["v(track)"] = START * (waves["time"] > TRACK_RISE)
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert not figures


def test_missing_track_fails(tmp_path):
    waves = waveforms()
    del waves["v(track)"]
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert "v(track)" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time v(done)\n1e-9 zero\n")
    result, figures = run(path)
    assert result.returncode != 0
    assert not figures
