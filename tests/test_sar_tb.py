"""Calibration search bench and its planted bugs."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tests" / "sar_tb.py"
CASES = ROOT / "tests" / "cases"


def run_runner(*arguments):
    result = subprocess.run([sys.executable, str(RUNNER), *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result, {name: int(value) for name, value in figures.items()}


def test_design_passes(tmp_path):
    result, figures = run_runner("--build", str(tmp_path))
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert "TRACK falls met a trial code" in result.stdout


# each bug with a word that its failures must name
BUGS = [
    ("sar_bug_inverted_dec.patch", "expected"),
    ("sar_bug_firing_edge.patch", "expected"),
    ("sar_bug_no_cal_fail.patch", "cal_fail 0"),
    ("sar_bug_frozen_trial.patch", "frozen at"),
    ("sar_bug_no_wake.patch", "after HOLD fell"),
]


@pytest.mark.parametrize("patch, symptom", BUGS)
def test_planted_bug_is_caught(tmp_path, patch, symptom):
    patch_file = CASES / patch
    assert patch_file.read_text().startswith("deliberate test bug")

    # apply the bug to a copy of the design
    buggy = tmp_path / "sar_cal.sv"
    with patch_file.open() as stream:
        subprocess.run(["patch", "--quiet", "-o", str(buggy), str(ROOT / "rtl" / "sar_cal.sv")],
                       stdin=stream, check=True)

    result, figures = run_runner("--rtl", str(buggy), "--build", str(tmp_path / "build"))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0
    assert symptom in result.stdout


@pytest.mark.parametrize("patch", [bug for bug, _ in BUGS])
def test_planted_bug_applies_to_the_tree(patch):
    with (CASES / patch).open() as stream:
        result = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT)],
                                stdin=stream, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_design_fails(tmp_path):
    result, figures = run_runner("--rtl", str(tmp_path / "absent.sv"), "--build", str(tmp_path))
    assert result.returncode != 0
    assert "failures" not in figures


def test_garbled_design_fails(tmp_path):
    garbled = tmp_path / "sar_cal.sv"
    garbled.write_text("module sar_cal(input logic clk;\n")
    result, figures = run_runner("--rtl", str(garbled), "--build", str(tmp_path / "build"))
    assert result.returncode != 0
    assert "failures" not in figures

