"""Known answers and failures of the c against rc comparison."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "rc_compare.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rc_compare_runs as runs  # noqa: E402


def compare(tmp_path, c_run=runs.C_RUN, rc_run=runs.RC_RUN, report=True):
    c_folder = runs.write_run(tmp_path / "c", c_run, report=False)
    rc_folder = runs.write_run(tmp_path / "rc", rc_run, report=report)
    print(f"comparing {c_folder} with {rc_folder}")
    result = subprocess.run([sys.executable, str(SCRIPT), "--c", str(c_folder),
                             "--rc", str(rc_folder), "--out", str(tmp_path / "table.md")],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_known_deltas_within_aims(tmp_path):
    result = compare(tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["s21_delta_tt_db"] == pytest.approx(-0.3)
    assert values["nf_delta_tt_db"] == pytest.approx(0.2)
    assert values["s21_delta_ff_hot_db"] == pytest.approx(-0.2)
    assert values["nf_delta_ff_hot_db"] == pytest.approx(0.1)
    assert "| tt | 16.00 / 15.70 | 2.50 / 2.70 | -15.0 / -15.0 | 1.80 / 1.80 | 35 / 38 | 1.500 / 1.497 |" \
        in result.stdout
    assert "| ff_hot | 15.00 / 14.80 |" in result.stdout
    assert (tmp_path / "table.md").read_text() in result.stdout


@pytest.mark.parametrize("corner, values, figure", [
    ("tt", {"s21_db": 15.4}, "S21 | tt"),
    ("ff_hot", {"s21_db": 14.4}, "S21 | ff_hot"),
    ("ff_hot", {"s21_db": 15.6}, "S21 | ff_hot"),
    ("tt", {"nf_db": 2.85}, "NF | tt"),
    ("ff_hot", {"nf_db": 2.75}, "NF | ff_hot"),
])
def test_delta_over_its_aim_fails(tmp_path, corner, values, figure):
    result = compare(tmp_path, rc_run=runs.changed(runs.RC_RUN, corner, **values))
    assert result.returncode == 1
    assert re.search(rf"\| {re.escape(figure)} \| [^|]+ \| [^|]+ \| missed \|", result.stdout)


def test_delta_just_inside_its_aim_passes(tmp_path):
    result = compare(tmp_path, rc_run=runs.changed(runs.RC_RUN, "tt", s21_db=15.55, nf_db=2.79))
    assert result.returncode == 0


def test_other_corners_are_not_held_to_the_aims(tmp_path):
    result = compare(tmp_path, rc_run=runs.changed(runs.RC_RUN, "ss_hot", s21_db=10.0, nf_db=5.0))
    assert result.returncode == 0
    assert "| ss_hot | 16.00 / 10.00 | 2.50 / 5.00 |" in result.stdout


@pytest.mark.parametrize("tt_s21, ff_hot_s21, corner, worst", [
    (15.6, 14.9, "tt", -0.4),
    (15.9, 14.6, "ff_hot", -0.4),
    (15.9, 14.7, "ff_hot", -0.3),
])
def test_worst_delta_in_either_order(tmp_path, tt_s21, ff_hot_s21, corner, worst):
    rc_run = runs.changed(runs.RC_RUN, "tt", s21_db=tt_s21)
    rc_run = runs.changed(rc_run, "ff_hot", s21_db=ff_hot_s21)
    result = compare(tmp_path, rc_run=rc_run)
    assert figures(result.stdout)["s21_delta_worst_db"] == pytest.approx(worst)
    assert f"worst S21 delta {worst:+.2f} dB at {corner}" in result.stderr


def test_worst_delta_keeps_its_sign(tmp_path):
    rc_run = runs.changed(runs.RC_RUN, "tt", nf_db=2.3)
    rc_run = runs.changed(rc_run, "ff_hot", nf_db=3.2)
    result = compare(tmp_path, rc_run=rc_run)
    assert figures(result.stdout)["nf_delta_worst_db"] == pytest.approx(-0.2)


def test_missing_corner_fails(tmp_path):
    c_folder = runs.write_run(tmp_path / "c", runs.C_RUN, report=False)
    rc_folder = runs.write_run(tmp_path / "rc", runs.RC_RUN)
    (rc_folder / "spec" / "noise" / "ff_cold" / "post.log").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--c", str(c_folder), "--rc", str(rc_folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no noise run at ff_cold" in result.stderr
    assert "_delta_" not in result.stdout


def test_corner_missing_from_the_c_run_fails(tmp_path):
    c_run = {corner: values for corner, values in runs.C_RUN.items() if corner != "ss_hot"}
    result = compare(tmp_path, c_run=c_run)
    assert result.returncode != 0
    assert "_delta_" not in result.stdout


def test_missing_figure_fails(tmp_path):
    rc_run = {corner: dict(values) for corner, values in runs.RC_RUN.items()}
    del rc_run["tt"]["trim_code"]
    result = compare(tmp_path, rc_run=rc_run)
    assert result.returncode != 0
    assert "no trim_code" in result.stderr


@pytest.mark.parametrize("line", ["nf_db = 2.x5", "nf_db = nan", "nf_db = inf"])
def test_garbled_figure_fails(tmp_path, line):
    c_folder = runs.write_run(tmp_path / "c", runs.C_RUN, report=False)
    rc_folder = runs.write_run(tmp_path / "rc", runs.RC_RUN)
    (rc_folder / "spec" / "noise" / "tt" / "post.log").write_text(line + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--c", str(c_folder), "--rc", str(rc_folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "_delta_" not in result.stdout


@pytest.mark.parametrize("text", [None, "{not json", '{"verdict": "FAIL"}'])
def test_missing_or_garbled_report_fails(tmp_path, text):
    c_folder = runs.write_run(tmp_path / "c", runs.C_RUN, report=False)
    rc_folder = runs.write_run(tmp_path / "rc", runs.RC_RUN, report=False)
    if text is not None:
        (rc_folder / "report.json").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), "--c", str(c_folder), "--rc", str(rc_folder)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "report.json" in result.stderr
    assert "_delta_" not in result.stdout


def test_missing_run_folder_fails(tmp_path):
    rc_folder = runs.write_run(tmp_path / "rc", runs.RC_RUN)
    result = subprocess.run([sys.executable, str(SCRIPT), "--c", str(tmp_path / "absent"),
                             "--rc", str(rc_folder)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "_delta_" not in result.stdout


def test_known_crossing_current_difference(tmp_path):
    result = compare(tmp_path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["crossing_current_delta_tt_pct"] == pytest.approx(0.1)
    assert values["crossing_current_delta_ff_hot_pct"] == pytest.approx(0.0)
    assert values["crossing_current_delta_worst_pct"] == pytest.approx(0.1)
    assert "| tt | 1.5000 | 1.5015 | +0.10% |" in result.stdout
    assert "| Crossing current | tt | +0.10% | within 0.2% | met |" in result.stdout


@pytest.mark.parametrize("corner, current", [
    ("tt", 1.5033), ("tt", 1.4967), ("ff_hot", 1.5033), ("ff_hot", 1.4967),
])
def test_crossing_current_over_its_aim_fails(tmp_path, corner, current):
    result = compare(tmp_path, rc_run=runs.changed(runs.RC_RUN, corner, crossing_current_ma=current))
    assert result.returncode == 1
    assert re.search(rf"\| Crossing current \| {corner} \| [+-]0\.22% \| within 0\.2% \| missed \|",
                     result.stdout)


@pytest.mark.parametrize("tt_current, ff_hot_current, corner, worst", [
    (1.5027, 1.4985, "tt", 0.18),
    (1.5015, 1.4973, "ff_hot", -0.18),
])
def test_worst_crossing_difference_in_either_order(tmp_path, tt_current, ff_hot_current, corner, worst):
    rc_run = runs.changed(runs.RC_RUN, "tt", crossing_current_ma=tt_current)
    rc_run = runs.changed(rc_run, "ff_hot", crossing_current_ma=ff_hot_current)
    result = compare(tmp_path, rc_run=rc_run)
    assert result.returncode == 0
    assert figures(result.stdout)["crossing_current_delta_worst_pct"] == pytest.approx(worst)
    assert f"worst Crossing current delta {worst:+.2f}% at {corner}" in result.stderr


def test_missing_crossing_current_fails(tmp_path):
    c_run = {corner: dict(values) for corner, values in runs.C_RUN.items()}
    del c_run["ss_cold"]["crossing_current_ma"]
    result = compare(tmp_path, c_run=c_run)
    assert result.returncode != 0
    assert "no crossing_current_ma" in result.stderr
    assert "_delta_" not in result.stdout


def test_crossing_current_of_zero_fails(tmp_path):
    result = compare(tmp_path, c_run=runs.changed(runs.C_RUN, "tt", crossing_current_ma=0.0))
    assert result.returncode != 0
    assert "_delta_" not in result.stdout
