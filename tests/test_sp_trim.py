"""Trim code and core current read by the sp bench's post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SP_POST = ROOT / "benches" / "sp_post.py"


def run_folder(folder, log_text=None):
    """Run the post script as signoff does, in a run folder with the pad's Touchstone file."""
    shutil.copy(CASES / "rf_pad3db.s2p", folder / "sp.s2p")
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    print(f"running sp_post.py in {folder.name}")
    result = subprocess.run([sys.executable, str(SP_POST)], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(result.stdout, result.stderr)
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def test_known_code_and_current(tmp_path):
    result = run_folder(tmp_path, (CASES / "sp_run.log").read_text())
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["trim_code"] == 34
    assert values["core_current_ma"] == pytest.approx(1.5063, abs=1e-4)
    assert values["s21_db"] == pytest.approx(-3.0, abs=0.01)


def test_last_code_line_wins(tmp_path):
    text = "code = 12\ncore_ma = 0.9\n" + (CASES / "sp_run.log").read_text()
    values = figures(run_folder(tmp_path, text).stdout)
    assert values["trim_code"] == 34
    assert values["core_current_ma"] == pytest.approx(1.5063, abs=1e-4)


def test_explicit_log_option(tmp_path):
    result = subprocess.run([sys.executable, str(SP_POST), str(CASES / "rf_pad3db.s2p"),
                             "--log", str(CASES / "sp_run.log")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["trim_code"] == 34


def test_missing_log_fails(tmp_path):
    result = run_folder(tmp_path)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("text", [
    "code = 34\n",
    "core_ma = 1.5\n",
    "code = x34\ncore_ma = 1.5\n",
    "code = 34\ncore_ma = 1.5e+0q\n",
    "code = 64\ncore_ma = 1.5\n",
    "code = -1\ncore_ma = 1.5\n",
    "code = 34\ncore_ma = -1.5\n",
    "code = 34\ncore_ma = nan\n",
    "",
])
def test_garbled_log_fails(tmp_path, text):
    result = run_folder(tmp_path, text)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout
