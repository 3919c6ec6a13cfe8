"""Known-answer tests of the drift bench on stand-in front ends."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "drift.sp"
NGSPICE = shutil.which("ngspice")
ENDS = [("cold_low", -20, 1.08), ("cold_high", -20, 1.32), ("hot_low", 85, 1.08), ("hot_high", 85, 1.32)]


def run_drift(case, thermometer="drift_thermometer.spice", drift_t=3e-4, drift_v=0.1, hold_step=0.005):
    """Run the bench's own deck with the front end and the thermometer's model replaced."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include $ROOT/spice/lorikeet_rx.spice",
                        f".include {CASES / case}\n.include {CASES / thermometer}")
    for block in ("bias_dac", "sa_comparator", "inductors"):
        body = body.replace(f".include $ROOT/spice/{block}.spice\n", "")
    body = body.replace(".include $ROOT/benches/host_iref.spice",
                        f".include {CASES / 'host_iref_ideal.spice'}")
    parameters = f".param vdd=1.2 drift_t={drift_t} drift_v={drift_v} hold_step={hold_step}"
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text(f"{title}\n{parameters}\n{body}")
        print(f"running drift on {case} with {thermometer}")
        assert NGSPICE, "ngspice is not on the PATH"
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=300, env=dict(os.environ, HOME=work))
    return result.returncode, result.stdout + result.stderr


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


def stand_in(code, temp, supply, drift_t, drift_v, hold=0.0):
    """Core current of the linear stand-in, in mA."""
    return (1.2 + 0.012 * code) * (1 + drift_t * (temp - 27)) * (1 + drift_v * (supply - 1.2)) * (1 + hold)


def expected(drift_t, drift_v, hold_step):
    """Codes by the search's rule and the worst errors, from the stand-in's own formula."""
    codes = {}
    for name, temp, supply in ENDS:
        code = 0
        for bit in (32, 16, 8, 4, 2, 1):
            if stand_in(code + bit, temp, supply, drift_t, drift_v) < 1.5:
                code += bit
        codes[name] = code

    def error(found, run):
        _, temp, supply = ENDS[run]
        current = stand_in(codes[ENDS[found][0]], temp, supply, drift_t, drift_v, hold_step)
        return 100 * (current / 1.5 - 1)

    def worst(pairs):
        return max((error(k, m) for k, m in pairs), key=abs)

    return codes, dict(
        calibrated_error_pct=worst([(k, k) for k in range(4)]),
        temperature_error_pct=worst([(k, k ^ 2) for k in range(4)]),
        supply_error_pct=worst([(k, k ^ 1) for k in range(4)]),
        joint_error_pct=worst([(k, 3 - k) for k in range(4)]))


@pytest.mark.parametrize("drift_t, drift_v, hold_step", [(3e-4, 0.1, 0.005), (-3e-4, -0.1, -0.005)])
def test_known_codes_and_worst_errors(drift_t, drift_v, hold_step):
    returncode, log = run_drift("drift_afe_linear.spice", drift_t=drift_t, drift_v=drift_v,
                                hold_step=hold_step)
    assert returncode == 0, log
    values = figures(log)
    codes, errors = expected(drift_t, drift_v, hold_step)
    for name, _, _ in ENDS:
        assert values[f"code_{name}"] == codes[name]
    # the bond wires drop 0.75 mV of VDDRF, 0.008% of the current here
    for name, value in errors.items():
        assert values[name] == pytest.approx(value, abs=0.01), name


def test_known_answer_by_hand():
    returncode, log = run_drift("drift_afe_linear.spice")
    assert returncode == 0, log
    values = figures(log)
    assert [values[f"code_{name}"] for name, _, _ in ENDS] == [28, 25, 24, 21]
    # code 28 (1.536 mA at 27 C and 1.2 V) held at 85 C and 1.32 V, HOLD high
    assert values["held_cold_low_at_hot_high_ma"] == pytest.approx(
        1.536 * 1.0174 * 1.012 * 1.005, rel=2e-4)
    assert values["joint_error_pct"] == pytest.approx(100 * (1.536 * 1.0174 * 1.012 * 1.005 / 1.5 - 1), abs=0.01)
    assert values["joint_error_pct"] > 0
    # mirrored, the negative end is the larger: -6.5% against +4.6%
    _, mirrored = run_drift("drift_afe_linear.spice", drift_t=-3e-4, drift_v=-0.1, hold_step=-0.005)
    assert figures(mirrored)["joint_error_pct"] == pytest.approx(
        100 * (1.452 * (1 - 3e-4 * 58) * (1 - 0.1 * 0.12) * 0.995 / 1.5 - 1), abs=0.01)


def test_hold_is_high_only_in_the_held_runs():
    _, plain = run_drift("drift_afe_linear.spice", hold_step=0.0)
    _, held = run_drift("drift_afe_linear.spice", hold_step=0.02)
    plain, held = figures(plain), figures(held)
    for name, _, _ in ENDS:
        assert held[f"code_{name}"] == plain[f"code_{name}"]
        ratio = held[f"held_{name}_at_{name}_ma"] / plain[f"held_{name}_at_{name}_ma"]
        assert ratio == pytest.approx(1.02, rel=1e-4)


def test_failed_operating_point_stops_the_deck():
    returncode, log = run_drift("drift_afe_hot_no_op.spice")
    assert returncode != 0
    assert re.search(r"^Error: search step 32 solved \d of 4 points", log, re.M)
    assert "joint_error_pct" not in figures(log)


def test_missing_sense_nodes_stop_the_deck():
    returncode, log = run_drift("drift_afe_no_sense.spice")
    assert returncode != 0
    assert re.search(r"^Error: search step 32 read no REP or REF", log, re.M)
    assert not any(name.startswith("code_") for name in figures(log))


def test_temperature_that_never_reaches_the_models_stops_the_deck():
    returncode, log = run_drift("drift_afe_linear.spice", thermometer="drift_thermometer_frozen.spice")
    assert returncode != 0
    assert re.search(r"^Error: the thermometer read 200 mV at -20 C and 200 mV at 85 C", log, re.M)
    assert "joint_error_pct" not in figures(log)
