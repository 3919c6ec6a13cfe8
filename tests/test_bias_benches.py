"""Known-answer tests of the dac_ramp bench's figures on stand-in front ends."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "dac_ramp.sp"
NGSPICE = shutil.which("ngspice")


def run_dac_ramp(case):
    """Run the bench's own deck with the front end replaced by a stand-in."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include $ROOT/spice/lorikeet_rx.spice", f".include {CASES / case}")
    body = body.replace(".include $ROOT/spice/inductors.spice", "")
    body = body.replace(".include $ROOT/benches/host_iref.spice", f".include {CASES / 'host_iref_ideal.spice'}")
    deck = f"{title}\n.param vdd=1.2\n{body}"
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text(deck)
        print(f"running dac_ramp on {case}")
        assert NGSPICE, "ngspice is not on the PATH"
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=300, env=dict(os.environ, HOME=work))
    return result.stdout + result.stderr


def figures(log):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        found[name] = float(value)
    return found


def test_linear_ramp():
    log = run_dac_ramp("bias_afe_linear.spice")
    values = figures(log)
    assert values["dac_monotonic"] == 1
    assert values["dac_min_step_pct"] == pytest.approx(100 * 10e-6 / 1.52e-3, rel=1e-3)
    assert values["dac_max_step_pct"] == pytest.approx(100 * 10e-6 / 1.52e-3, rel=1e-3)
    assert values["dac_span_low_pct"] == pytest.approx(100 * (1.20 / 1.52 - 1), rel=1e-3)
    assert values["dac_span_high_pct"] == pytest.approx(100 * (1.83 / 1.52 - 1), rel=1e-3)
    assert values["core_code32_ma"] == pytest.approx(1.52, rel=1e-3)
    assert values["vb1_code32"] == pytest.approx(0.5, rel=1e-3)
    # 1 uA a step on 1 kohm against 152 mV at code 32
    assert values["replica_min_step_pct"] == pytest.approx(100 * 1e-3 / 0.152, rel=1e-3)


def test_replica_dip_is_not_monotonic():
    log = run_dac_ramp("bias_afe_replica_dip.spice")
    values = figures(log)
    assert values["dac_min_step_pct"] > 0
    assert values["replica_min_step_pct"] == pytest.approx(-100 * 1e-3 / 0.150, rel=1e-3)
    assert values["dac_monotonic"] == 0


def test_dip_is_not_monotonic():
    log = run_dac_ramp("bias_afe_dip.spice")
    values = figures(log)
    assert values["dac_monotonic"] == 0
    assert values["dac_min_step_pct"] == pytest.approx(-100 * 10e-6 / 1.50e-3, rel=1e-3)
    assert values["dac_max_step_pct"] == pytest.approx(100 * 10e-6 / 1.50e-3, rel=1e-3)


def test_reversed_polarity_is_caught():
    log = run_dac_ramp("bias_afe_reversed.spice")
    values = figures(log)
    assert values["dac_monotonic"] == 0
    assert values["dac_max_step_pct"] < 0
    assert values["dac_span_low_pct"] > 0 > values["dac_span_high_pct"]


def test_missing_nodes_raise_an_error():
    log = run_dac_ramp("bias_afe_open.spice")
    assert re.search(r"^Error: ", log, re.M)
    assert not re.search(r"^vb1_code32 = \S", log, re.M)


def test_flat_ramp_is_not_monotonic():
    log = run_dac_ramp("bias_afe_flat.spice")
    values = figures(log)
    assert values["dac_monotonic"] == 0
    assert values["dac_min_step_pct"] == pytest.approx(0, abs=1e-9)


def test_failed_operating_points_are_not_monotonic():
    log = run_dac_ramp("bias_afe_no_op.spice")
    values = figures(log)
    assert re.search(r"^Error: ", log, re.M)
    assert values.get("dac_monotonic", 0) == 0


def test_sweep_that_stops_part_way_is_an_error():
    log = run_dac_ramp("bias_afe_no_op_upper.spice")
    values = figures(log)
    assert re.search(r"^Error: DAC sweep solved 32 of 64 codes", log, re.M)
    assert "dac_monotonic" not in values
    assert "vb1_code32" not in values
