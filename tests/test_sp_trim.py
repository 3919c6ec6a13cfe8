"""Trim code, core current and crossing current read by the sp bench's post script."""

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


def trim_log(code=34, current=1.5, sense=0.5, neighbour=35, neighbour_current=1.52,
             neighbour_sense=-0.5, neighbour_first=True, hold_current=1.512):
    """The lines that the deck prints after its search."""
    final = [f"code = {code}", f"core_ma = {current}", f"sense_mv = {sense}", "vs2 = 3.56e-01"]
    beside = [f"neighbour_code = {neighbour}", f"neighbour_core_ma = {neighbour_current}",
              f"neighbour_sense_mv = {neighbour_sense}"]
    lines = beside + final if neighbour_first else final + beside
    return "\n".join(lines + [f"hold_core_ma = {hold_current}"]) + "\n"


def test_known_code_and_current(tmp_path):
    result = run_folder(tmp_path, (CASES / "sp_run.log").read_text())
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["trim_code"] == 34
    assert values["core_current_ma"] == pytest.approx(1.5063, abs=1e-4)
    # +0.5 mV at 34 and -1.5 mV at 35: a quarter of the way, 1.5063 + 0.0098 / 4
    assert values["crossing_code"] == pytest.approx(34.25, abs=1e-3)
    assert values["crossing_current_ma"] == pytest.approx(1.50876, abs=1e-4)
    assert values["hold_current_ma"] == pytest.approx(1.5197, abs=1e-4)
    assert values["s21_db"] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("sense, neighbour_sense, code, current", [
    (0.5, -0.5, 34.5, 1.51),
    (0.25, -0.75, 34.25, 1.505),
    (0.75, -0.25, 34.75, 1.515),
    (0.0, -1.0, 34.0, 1.5),
    (1.0, 0.0, 35.0, 1.52),
])
def test_known_crossing(tmp_path, sense, neighbour_sense, code, current):
    text = trim_log(sense=sense, neighbour_sense=neighbour_sense)
    values = figures(run_folder(tmp_path, text).stdout)
    assert values["crossing_code"] == pytest.approx(code, abs=1e-6)
    assert values["crossing_current_ma"] == pytest.approx(current, abs=1e-6)


def test_swapped_signs_move_the_crossing(tmp_path):
    quarter = figures(run_folder(tmp_path, trim_log(sense=0.25, neighbour_sense=-0.75)).stdout)
    swapped = figures(run_folder(tmp_path, trim_log(sense=0.75, neighbour_sense=-0.25)).stdout)
    assert quarter["crossing_current_ma"] == pytest.approx(1.505, abs=1e-6)
    assert swapped["crossing_current_ma"] == pytest.approx(1.515, abs=1e-6)


@pytest.mark.parametrize("neighbour_first", [True, False])
def test_neighbour_below_the_code(tmp_path, neighbour_first):
    # code 35 with REP under REF, code 34 above it: a quarter of the way down from 35
    text = trim_log(code=35, current=1.52, sense=-0.25, neighbour=34, neighbour_current=1.5,
                    neighbour_sense=0.75, neighbour_first=neighbour_first)
    values = figures(run_folder(tmp_path, text).stdout)
    assert values["trim_code"] == 35
    assert values["crossing_code"] == pytest.approx(34.75, abs=1e-6)
    assert values["crossing_current_ma"] == pytest.approx(1.515, abs=1e-6)


@pytest.mark.parametrize("neighbour_first", [True, False])
def test_order_of_the_lines(tmp_path, neighbour_first):
    values = figures(run_folder(tmp_path, trim_log(neighbour_first=neighbour_first)).stdout)
    assert values["crossing_current_ma"] == pytest.approx(1.51, abs=1e-6)


def test_last_code_line_wins(tmp_path):
    text = "code = 12\ncore_ma = 0.9\nsense_mv = 3.0\n" + (CASES / "sp_run.log").read_text()
    values = figures(run_folder(tmp_path, text).stdout)
    assert values["trim_code"] == 34
    assert values["core_current_ma"] == pytest.approx(1.5063, abs=1e-4)
    assert values["crossing_current_ma"] == pytest.approx(1.50876, abs=1e-4)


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


@pytest.mark.parametrize("name", ["code", "core_ma", "sense_mv", "neighbour_code",
                                  "neighbour_core_ma", "neighbour_sense_mv", "hold_core_ma"])
def test_missing_line_fails(tmp_path, name):
    text = "".join(line + "\n" for line in trim_log().splitlines()
                   if not line.startswith(name + " = "))
    result = run_folder(tmp_path, text)
    assert result.returncode != 0
    assert f"no {name} line" in result.stderr
    assert "crossing_current_ma" not in result.stdout


@pytest.mark.parametrize("values", [
    dict(sense=0.5, neighbour_sense=0.2),
    dict(sense=-0.5, neighbour_sense=-0.2),
    dict(sense=0.0, neighbour_sense=0.0),
    dict(neighbour=36),
    dict(neighbour=34),
])
def test_bracket_without_crossing_fails(tmp_path, values):
    result = run_folder(tmp_path, trim_log(**values))
    assert result.returncode != 0
    assert "crossing_current_ma" not in result.stdout


@pytest.mark.parametrize("values", [
    dict(code=0, sense=-57.1, neighbour=1, neighbour_sense=-61.0),
    dict(code=63, sense=20.0, neighbour=62, neighbour_sense=22.0),
])
def test_trim_range_run_out_prints_no_crossing(tmp_path, values):
    result = run_folder(tmp_path, trim_log(**values))
    assert result.returncode == 0
    output = figures(result.stdout)
    assert output["trim_code"] == values["code"]
    assert output["s21_db"] == pytest.approx(-3.0, abs=0.01)
    assert "crossing_current_ma" not in output
    assert "trim range ran out" in result.stderr


@pytest.mark.parametrize("values", [
    dict(code=0, sense=57.1, neighbour=1, neighbour_sense=61.0),
    dict(code=63, sense=-20.0, neighbour=62, neighbour_sense=-22.0),
])
def test_range_end_on_the_wrong_side_fails(tmp_path, values):
    result = run_folder(tmp_path, trim_log(**values))
    assert result.returncode != 0
    assert "crossing_current_ma" not in result.stdout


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
    trim_log(sense="0.5x"),
    trim_log(neighbour_sense="nan"),
    trim_log(neighbour="35.5"),
    trim_log(neighbour=64),
    trim_log(neighbour_current=-1.52),
])
def test_garbled_log_fails(tmp_path, text):
    result = run_folder(tmp_path, text)
    assert result.returncode != 0
    assert "trim_code" not in result.stdout
