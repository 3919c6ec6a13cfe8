"""Start-up bench measurements against waveforms with known answers."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "startup_post.py"
CASES = ROOT / "tests" / "cases"

SUPPLY = 1.2
DONE_TIME = 7.875e-6
ENABLE_TIME = 3.875e-6
FIRST_DECISION = 4.125e-6
TONE_START = 8.55e-6
STOP = 8.586e-6
EMF = 6.32e-3


def waveforms(done_rises=True, final_code=37, output_amplitude=15.8e-3, stop=STOP, failed=False):
    """Synthetic start-up record: 1 ns steps, 5 ps steps under the tone."""
    time = np.concatenate((np.arange(8550) * 1e-9, np.linspace(TONE_START, stop, int(round((stop - TONE_START) / 5e-12)) + 1)))
    ramp = np.clip(time / 2e-6, 0, 1)
    after_decision = time > FIRST_DECISION
    tone = np.where(time >= TONE_START, np.sin(2 * np.pi * 2.44e9 * (time - TONE_START)), 0.0)

    # DONE rises through half the supply at DONE_TIME
    done = SUPPLY * np.clip((time - DONE_TIME) / 100e-12 + 0.5, 0, 1)
    if not done_rises:
        done = SUPPLY - done
    enable = SUPPLY * ((time > ENABLE_TIME) & (time < DONE_TIME))

    # 1.38 mA at the reset code, 1.56 mA from the first decision on
    core = np.where(after_decision, 1.56e-3, 1.38e-3) * ramp
    logic = 0.5e-3 * ramp
    waves = {
        "time": time,
        "v(done)": done,
        "v(cal_fail)": done if failed else np.zeros_like(time),
        "v(x1.en)": enable,
        "v(vdd)": SUPPLY * ramp,
        "v(vddrf)": SUPPLY * ramp,
        "i(vvdd)": -logic,
        "i(vvddrf)": -core,
        "v(iref)": 0.55 * ramp + 0.35 * np.exp(-((time - 1.5e-6) / 50e-9) ** 2),
        "v(rf_source)": EMF * tone,
        "v(rfout)": 0.3 + output_amplitude * np.cos(2 * np.pi * 2.44e9 * (time - TONE_START)) * (tone != 0),
    }
    for bit in range(6):
        value = np.where(after_decision, (final_code >> bit) & 1, (32 >> bit) & 1)
        waves[f"v(x1.code{bit})"] = SUPPLY * value * ramp
    # replica on until DONE, then off with the sense supply
    searching = time < DONE_TIME
    waves["v(x1.xafe.s2)"] = np.full_like(time, 0.352)
    waves["v(x1.xafe.xcore.s2r)"] = np.where(searching, 0.340, 0.0)
    waves["v(x1.xafe.rep)"] = np.where(searching, 0.650, 0.0)
    return waves


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    return path


def run(path, settings=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(settings or {})
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                            env=environment)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def test_known_answers(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms()))
    assert result.returncode == 0, result.stderr
    assert figures["cal_cycles"] == pytest.approx(23.5, abs=0.01)
    assert figures["bias_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["bias_error_precal_pct"] == pytest.approx(-8.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.2 * 2.06 + 0.55 * 0.15, abs=0.005)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=0.02)
    assert figures["code"] == 37
    assert figures["cal_fail"] == 0
    assert figures["vs2_minus_vs2r_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["m2r_vds_mv"] == pytest.approx(310.0, abs=0.01)
    assert figures["iref_pin_v"] == pytest.approx(0.55, abs=1e-4)
    # the bump of 0.35 V sits where the ramp has reached 0.4125 V
    assert figures["iref_pin_peak_v"] == pytest.approx(0.4125 + 0.35, abs=0.002)


def test_failure_flag(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms(failed=True)))
    assert result.returncode == 0, result.stderr
    assert figures["cal_fail"] == 1


def test_missing_failure_flag_fails(tmp_path):
    waves = waveforms()
    del waves["v(cal_fail)"]
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert "cal_fail" in result.stderr


def test_gain_scales_with_output(tmp_path):
    _, low = run(write(tmp_path / "low.dat", waveforms(output_amplitude=7.9e-3)))
    _, high = run(write(tmp_path / "high.dat", waveforms(output_amplitude=15.8e-3)))
    assert high["gain_db"] - low["gain_db"] == pytest.approx(6.02, abs=0.02)


def test_short_tone_fails(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms(stop=TONE_START + 25e-9)))
    assert result.returncode != 0
    assert "too short" in result.stderr
    assert "gain_db" not in figures


def test_clock_period_from_setting(tmp_path):
    path = write(tmp_path / "startup.dat", waveforms())
    result, figures = run(path, {"SIGNOFF_CLOCK_PERIOD": "125n"})
    assert result.returncode == 0, result.stderr
    assert figures["cal_cycles"] == pytest.approx(47.0, abs=0.02)
    _, slow = run(path, {"SIGNOFF_CLOCK_PERIOD": "5e-7"})
    assert slow["cal_cycles"] == pytest.approx(11.75, abs=0.01)


def test_iref_error_against_setting(tmp_path):
    path = write(tmp_path / "startup.dat", waveforms())
    _, nominal = run(path)
    assert nominal["bias_error_iref_pct"] == pytest.approx(4.0, abs=0.01)
    result, low = run(path, {"SIGNOFF_IREF_FINAL": "135u"})
    assert result.returncode == 0, result.stderr
    # 1.56 mA against 1.35 mA, while the 1.5 mA row figure stays put
    assert low["bias_error_iref_pct"] == pytest.approx(100 * (1.56 / 1.35 - 1), abs=0.01)
    assert low["bias_error_pct"] == pytest.approx(4.0, abs=0.01)
    assert low["power_mw"] == pytest.approx(1.2 * 2.06 + 0.55 * 0.135, abs=0.005)


@pytest.mark.parametrize("text", ["fast", "-250n", "0"])
def test_garbled_setting_fails(tmp_path, text):
    result, _ = run(write(tmp_path / "startup.dat", waveforms()), {"SIGNOFF_CLOCK_PERIOD": text})
    assert result.returncode != 0


def test_falling_done_fails(tmp_path):
    result, figures = run(write(tmp_path / "startup.dat", waveforms(done_rises=False)))
    assert result.returncode != 0
    assert "DONE" in result.stderr
    assert not figures


def test_missing_done_fails(tmp_path):
    waves = waveforms()
    waves["v(done)"] = np.zeros_like(waves["time"])
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert not figures


def test_code_moved_before_firing_fails(tmp_path):
    waves = waveforms()
    waves["v(x1.code0)"] = np.full_like(waves["time"], SUPPLY)
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert not figures


def test_missing_vector_fails(tmp_path):
    waves = waveforms()
    del waves["i(vvddrf)"]
    result, figures = run(write(tmp_path / "startup.dat", waves))
    assert result.returncode != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    result, figures = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert not figures


def test_garbled_file_fails():
    result, figures = run(CASES / "startup_garbled.dat")
    assert result.returncode != 0
    assert not figures
