"""Planted-layout tests of the layout rule script."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import layout_rules_cases as cases  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def run_rules(path, *extra, pdk_root=PDK_ROOT):
    print(f"running the layout rules on {Path(path).name}")
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                          capture_output=True, text=True, timeout=120, env=env)


def counts_of(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), result.stdout
    return {name: int(value) for name, value in found}


@pytest.mark.parametrize("name", sorted(cases.LATCHUP) + sorted(cases.SPACING))
def test_planted_case(name, tmp_path):
    path = cases.write_case(name, tmp_path)
    assert counts_of(run_rules(path)) == cases.expected_counts(name)


def test_cell_option_picks_the_named_cell(tmp_path):
    path = cases.write_gds(tmp_path / "renamed.gds", cases.shapes_of("m1_wide_0p21"),
                           cell_name="core_copy")
    counts = counts_of(run_rules(path, "--cell", "core_copy"))
    assert counts == cases.expected_counts("m1_wide_0p21")


def test_missing_file_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_missing_cell_fails(tmp_path):
    path = cases.write_gds(tmp_path / "other.gds", cases.shapes_of("tie_19um"), cell_name="other")
    result = run_rules(path)
    assert result.returncode != 0
    assert "no cell lna_core" in result.stderr
    assert "_violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    result = run_rules(path)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_cell_without_measured_layers_fails(tmp_path):
    path = cases.write_gds(tmp_path / "label_only.gds", [], label=True)
    result = run_rules(path)
    assert result.returncode != 0
    assert "no shape" in result.stderr


def test_missing_kit_layer_table_fails(tmp_path):
    path = cases.write_case("m1_wide_0p21", tmp_path)
    result = run_rules(path, pdk_root=tmp_path / "nokit")
    assert result.returncode != 0
    assert "_violations" not in result.stdout
