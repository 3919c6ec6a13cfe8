"""Known-answer tests of the decap_ac bench on stand-in cores."""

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
BENCH = ROOT / "benches" / "decap_ac.sp"
NGSPICE = shutil.which("ngspice")
FIGURES = ["decap_c_pf_0g55", "decap_c_pf_2g44", "decap_esr_mohm_0g55", "decap_esr_mohm_2g44"]


def run_decap_ac(case):
    """Run the bench's own deck with the core replaced by a stand-in."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    include = ".include $ROOT/spice/lna_core.spice"
    assert include in body, "the bench no longer includes the core"
    body = body.replace(include, f".include {CASES / case}")
    deck = f"{title}\n.param vdd=1.2\n{body}"
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "deck.sp"
        path.write_text(deck)
        print(f"running decap_ac on {case}")
        assert NGSPICE, "ngspice is not on the PATH"
        result = subprocess.run([NGSPICE, "-b", str(path)], cwd=work, capture_output=True,
                                text=True, timeout=120, env=dict(os.environ, HOME=work))
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout + result.stderr, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def series_model(impedance, frequency):
    """Capacitance (pF) and resistance (mohm) of an impedance as a series RC."""
    return -1e12 / (2 * math.pi * frequency * impedance.imag), 1e3 * impedance.real


def test_series_rc():
    values = run_decap_ac("decap_series_rc.spice")
    for band in ("0g55", "2g44"):
        assert values[f"decap_c_pf_{band}"] == pytest.approx(40.0, rel=1e-4)
        assert values[f"decap_esr_mohm_{band}"] == pytest.approx(100.0, rel=1e-4)


def test_two_branches_differ_with_frequency():
    values = run_decap_ac("decap_two_branches.spice")
    for band, frequency in (("0g55", 0.55e9), ("2g44", 2.44e9)):
        omega = 2 * math.pi * frequency
        admittance = 1j * omega * 20e-12 + 1 / (1 + 1 / (1j * omega * 20e-12))
        capacitance, resistance = series_model(1 / admittance, frequency)
        assert values[f"decap_c_pf_{band}"] == pytest.approx(capacitance, rel=1e-4)
        assert values[f"decap_esr_mohm_{band}"] == pytest.approx(resistance, rel=1e-4)
    # the lossy branch counts for less at the higher frequency
    assert values["decap_c_pf_0g55"] > values["decap_c_pf_2g44"]
    assert values["decap_esr_mohm_0g55"] > values["decap_esr_mohm_2g44"]


def test_open_port_gives_no_figure():
    values = run_decap_ac("decap_open.spice")
    assert not any(name in values for name in FIGURES), values


def test_missing_core_gives_no_figure():
    values = run_decap_ac("decap_missing.spice")
    assert not any(name in values for name in FIGURES), values
