"""Two-tone IIP3 measurement against synthetic amplifiers with known intercepts."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "iip3.py"
CASES = ROOT / "tests" / "cases"

LOW_TONE = 2.44e9
HIGH_TONE = 2.441e9
START = 45e-9
STOP = 1.05e-6
STEP = 12.8e-12
GAIN = 7.0
IIP3_DBM = -10.0


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def time_grid(seed=1):
    """Steps of 0.6 to 1 times 12.8 ps, as a transient's output rows."""
    steps = STEP * np.random.default_rng(seed).uniform(0.6, 1.0, int((STOP - START) / (0.6 * STEP)) + 10)
    time = START + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < STOP], STOP)


def record(pin_dbm, iip3_dbm=IIP3_DBM, lower_extra=1.0, upper_extra=1.0, product_scale=1.0):
    """Cubic amplifier y = GAIN * (x - x^3 / a^2 * 4/3) on the EMF, a the intercept's EMF.

    lower_extra and upper_extra scale one product alone, product_scale both.
    """
    time = time_grid()
    amplitude = emf_amplitude(pin_dbm)
    emf = amplitude * (np.sin(2 * np.pi * LOW_TONE * time) + np.sin(2 * np.pi * HIGH_TONE * time))
    intercept = emf_amplitude(iip3_dbm)
    cubic = -4 / 3 / intercept**2
    output = GAIN * (emf + cubic * emf**3)

    # own share of each product, taken out and put back scaled
    product = GAIN * 0.75 * cubic * amplitude**3
    lower = product * np.sin(2 * np.pi * (2 * LOW_TONE - HIGH_TONE) * time)
    upper = product * np.sin(2 * np.pi * (2 * HIGH_TONE - LOW_TONE) * time)
    output += (product_scale * lower_extra - 1) * lower + (product_scale * upper_extra - 1) * upper

    # the EMF reaches the input through 50 ohm into about 50 ohm
    return {"time": time, "rf_source": emf, "rfin": emf / 2, "rfout": output / 2}


def write(path, waves):
    names = list(waves)
    np.savetxt(path, np.column_stack([waves[name] for name in names]), header=" ".join(names), comments="")
    return path


def run(*args):
    print(f"running iip3.py {' '.join(map(str, args))}")
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result, figures


def pair(tmp_path, low=None, high=None):
    low = write(tmp_path / "low.dat", low if low is not None else record(-40))
    high = write(tmp_path / "high.dat", high if high is not None else record(-30))
    return low, high


def expected_iip3(iip3_dbm, pin_dbm):
    """Intercept read at one level, with the cubic's own gain compression."""
    ratio = emf_amplitude(pin_dbm) ** 2 / emf_amplitude(iip3_dbm) ** 2
    compression = 20 * math.log10(1 - 3 * ratio)
    return iip3_dbm + compression / 2


def test_known_intercept(tmp_path):
    result, figures = run(*pair(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["pin_low_dbm"] == pytest.approx(-40, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(-30, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(IIP3_DBM, -40), abs=0.05)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_iip3(IIP3_DBM, -30), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.05)


def test_other_intercept(tmp_path):
    low = record(-40, iip3_dbm=-4.0)
    high = record(-30, iip3_dbm=-4.0)
    result, figures = run(*pair(tmp_path, low, high))
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(-4.0, -40), abs=0.05)


def test_tones_in_both_orders(tmp_path):
    paths = pair(tmp_path)
    _, forward = run(*paths, "--tones", LOW_TONE, HIGH_TONE)
    result, reverse = run(*paths, "--tones", HIGH_TONE, LOW_TONE)
    assert result.returncode == 0, result.stderr
    assert reverse["iip3_dbm"] == pytest.approx(forward["iip3_dbm"], abs=1e-4)
    assert reverse["iip3_dbm"] == pytest.approx(expected_iip3(IIP3_DBM, -40), abs=0.05)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_stronger_product_sets_intercept(tmp_path, side):
    # one product 2 dB up, which takes 1 dB off the intercept
    extra = 10 ** (2 / 20)
    keys = {"lower_extra": extra} if side == "lower" else {"upper_extra": extra}
    low, high = pair(tmp_path, record(-40, **keys), record(-30, **keys))
    for tones in ((LOW_TONE, HIGH_TONE), (HIGH_TONE, LOW_TONE)):
        result, figures = run(low, high, "--tones", *tones)
        assert result.returncode == 0, result.stderr
        assert figures["iip3_dbm"] == pytest.approx(expected_iip3(IIP3_DBM, -40) - 1.0, abs=0.05)


@pytest.mark.parametrize("scale_db", [-4.0, 4.0])
def test_slope_outside_refused(tmp_path, scale_db):
    # products 4 dB off at the high level read a slope of 2.6 or 3.4
    scale = 10 ** (scale_db / 20)
    result, figures = run(*pair(tmp_path, high=record(-30, product_scale=scale)))
    assert result.returncode != 0
    assert "slope" in result.stderr
    assert "iip3_dbm" not in figures


def test_slope_inside_passes(tmp_path):
    # 2 dB off the products at the high level reads 3.2, still inside
    result, figures = run(*pair(tmp_path, high=record(-30, product_scale=10 ** (2 / 20))))
    assert result.returncode == 0, result.stderr
    assert figures["im3_slope"] == pytest.approx(3.2, abs=0.02)


def test_linear_amplifier_refused(tmp_path):
    low = record(-40, product_scale=0.0)
    high = record(-30, product_scale=0.0)
    waves = [low, high]
    for waves_at in waves:
        waves_at["rfout"] = GAIN / 2 * waves_at["rf_source"]
    result, figures = run(*pair(tmp_path, low, high))
    assert result.returncode != 0
    assert "iip3_dbm" not in figures


def test_equal_levels_refused(tmp_path):
    result, figures = run(*pair(tmp_path, high=record(-40)))
    assert result.returncode != 0
    assert "iip3_dbm" not in figures


def test_off_bin_window_refused(tmp_path):
    result, figures = run(*pair(tmp_path), "--window", 0.9e-6)
    assert result.returncode != 0
    assert "iip3_dbm" not in figures


def test_short_record_refused(tmp_path):
    waves = record(-30)
    keep = waves["time"] > 0.2e-6
    result, figures = run(*pair(tmp_path, high={name: value[keep] for name, value in waves.items()}))
    assert result.returncode != 0
    assert "shorter" in result.stderr


def test_missing_vector_fails(tmp_path):
    waves = record(-30)
    del waves["rfout"]
    result, figures = run(*pair(tmp_path, high=waves))
    assert result.returncode != 0
    assert "rfout" in result.stderr


def test_missing_file_fails(tmp_path):
    low, _ = pair(tmp_path)
    result, figures = run(low, tmp_path / "absent.dat")
    assert result.returncode != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    low, _ = pair(tmp_path)
    result, figures = run(low, CASES / "iip3_garbled.dat")
    assert result.returncode != 0
    assert not figures
