"""Known-answer tests of the HOLD-edge bench on a stand-in front end."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "hold_edge.sp"
NGSPICE = shutil.which("ngspice")


def run_bench(tau=200e-9, step=0.01, kick=0.06, edit=None):
    """Run the bench's own deck with the front end replaced by the stand-in."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include $ROOT/spice/lorikeet_rx.spice",
                        f".include {CASES / 'hold_afe_settling.spice'}")
    for block in ("bias_dac", "sa_comparator", "inductors"):
        body = body.replace(f".include $ROOT/spice/{block}.spice\n", "")
    body = body.replace(".include $ROOT/benches/host_iref.spice",
                        f".include {CASES / 'host_iref_ideal.spice'}")
    if edit:
        body = body.replace(*edit)
    parameters = f".param vdd=1.2 hold_tau={tau} hold_step={step} hold_kick={kick}"
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text(f"{title}\n{parameters}\n{body}")
        print(f"running hold_edge with tau {tau:g} s, step {step:g}, kick {kick:g} V")
        assert NGSPICE, "ngspice is not on the PATH"
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=300, env=dict(os.environ, HOME=work))
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}, log


def settle_error(tau, step):
    """Error 600 ns after the edge against the held current, in %."""
    return -100 * step * math.exp(-600e-9 / tau) / (1 + step)


@pytest.mark.parametrize("tau, step", [(200e-9, 0.01), (100e-9, 0.01), (200e-9, -0.01)])
def test_known_settling(tau, step):
    values, log = run_bench(tau=tau, step=step)
    assert "settle_error_pct" in values, log
    assert values["settle_error_pct"] == pytest.approx(settle_error(tau, step), rel=0.05, abs=2e-4)


def test_known_kicks():
    values, log = run_bench(kick=0.06)
    assert values["vb2_kick_mv"] == pytest.approx(-60, abs=2), log
    assert values["s2_kick_mv"] == pytest.approx(-42, abs=2), log
    larger, _ = run_bench(kick=0.12)
    assert larger["vb2_kick_mv"] == pytest.approx(-120, abs=3)


def test_short_transient_gives_no_figure():
    values, log = run_bench(edit=("tran 1n 1.3u 0 5n", "tran 1n 0.5u 0 5n"))
    assert "settle_error_pct" not in values, log


def test_missing_node_gives_no_figure():
    values, log = run_bench(edit=("min v(x1.vb2)", "min v(x1.vb3)"))
    assert "settle_error_pct" not in values, log
