"""Planted-layout tests of the antenna script."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "antenna.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import antenna_cases as cases  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
import antenna  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RULES = [f"ant_{letter}" for letter in "abcdefghi"]


def run_antenna(*arguments, pdk_root=PDK_ROOT, timeout=None):
    print(f"running the antenna script on {' '.join(str(a) for a in arguments)}")
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    env.pop("SIGNOFF_DIR", None)
    extra = ["--timeout", str(timeout)] if timeout else []
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments), *extra],
                            capture_output=True, text=True, timeout=300, env=env)
    print(result.stdout, result.stderr)
    return result


def counts_of(result):
    assert result.returncode == 0, result.stderr
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), result.stdout
    return {name: int(value) for name, value in found}


def expected(markers):
    counts = {f"{rule}_markers": markers.get(rule, 0) for rule in RULES}
    counts["antenna_markers"] = sum(markers.values())
    return counts


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_planted_case(name, tmp_path):
    path = cases.write_case(name, tmp_path)
    counts = counts_of(run_antenna(path, "lna_core", "--out", tmp_path / "reports"))
    assert counts == expected(cases.CASES[name][1])


def test_long_wire_marks_and_diode_clears(tmp_path):
    bare = counts_of(run_antenna(cases.write_case("gate_long_metal1", tmp_path), "lna_core"))
    protected = counts_of(run_antenna(cases.write_case("gate_long_metal1_diode", tmp_path),
                                      "lna_core"))
    assert bare["antenna_markers"] > 0
    assert protected["antenna_markers"] == 0


def test_pairs_are_summed(tmp_path):
    first = cases.write_case("gate_long_metal1", tmp_path)
    second = cases.write_case("gate_long_metal2", tmp_path, cell_name="other_block")
    counts = counts_of(run_antenna(first, "lna_core", second, "other_block"))
    assert counts == expected({"ant_b": 13})


def test_missing_gds_fails(tmp_path):
    result = run_antenna(tmp_path / "absent.gds", "lna_core")
    assert result.returncode != 0
    assert "no layout file" in result.stderr
    assert "antenna_markers" not in result.stdout


def test_missing_cell_fails(tmp_path):
    path = cases.write_case("gate_long_metal1", tmp_path, cell_name="other")
    result = run_antenna(path, "lna_core")
    assert result.returncode != 0
    assert "antenna_markers" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    result = run_antenna(path, "lna_core")
    assert result.returncode != 0
    assert "antenna_markers" not in result.stdout


def test_odd_argument_count_fails(tmp_path):
    path = cases.write_case("gate_alone", tmp_path)
    result = run_antenna(path, "lna_core", path)
    assert result.returncode != 0
    assert "antenna_markers" not in result.stdout


def test_missing_kit_deck_fails(tmp_path):
    path = cases.write_case("gate_alone", tmp_path)
    result = run_antenna(path, "lna_core", pdk_root=tmp_path / "nokit")
    assert result.returncode != 0
    assert "antenna_markers" not in result.stdout


def test_time_out_fails(tmp_path):
    path = cases.write_case("gate_long_metal1", tmp_path)
    result = run_antenna(path, "lna_core", timeout=0.01)
    assert result.returncode != 0
    assert "ran over" in result.stderr
    assert "antenna_markers" not in result.stdout


def test_report_of_the_planted_case_reads_back(tmp_path):
    path = cases.write_case("gate_long_metal1_small_diode", tmp_path)
    counts_of(run_antenna(path, "lna_core", "--out", tmp_path))
    report = tmp_path / "gate_long_metal1_small_diode.lna_core.antenna.lyrdb"
    assert antenna.read_report(report, "lna_core") == {
        rule: {"ant_b": 7, "ant_g": 1}.get(rule, 0) for rule in RULES}


@pytest.mark.parametrize("text", [
    "",
    "<report-database><top-cell>lna_core</top-cell>",
    "<?xml version='1.0'?><other/>",
    "<report-database><top-cell>lna_core</top-cell><categories/><items/></report-database>",
    "<report-database><top-cell>other</top-cell><categories><category><name>Ant.a</name>"
    "</category><category><name>Ant.b_Metal1</name></category></categories><items/>"
    "</report-database>",
    "<report-database><top-cell>lna_core</top-cell><categories><category><name>Ant.a</name>"
    "</category><category><name>Ant.b_Metal1</name></category></categories><items><item>"
    "<category>'Ant.z_Metal1'</category></item></items></report-database>",
])
def test_garbled_report_fails(tmp_path, text):
    report = tmp_path / "garbled.lyrdb"
    report.write_text(text)
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(report, "lna_core")


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError):
        antenna.read_report(tmp_path / "absent.lyrdb", "lna_core")


def run_with_stand_in(tmp_path, body):
    """Run the script with a stand-in klayout first on the PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    stand_in = folder / "klayout"
    stand_in.write_text("#!/bin/sh\n" + body)
    stand_in.chmod(0o755)
    path = cases.write_case("gate_alone", tmp_path)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PATH=f"{folder}:{os.environ['PATH']}")
    env.pop("SIGNOFF_DIR", None)
    print(f"running the antenna script with a stand-in klayout: {body.strip()}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "lna_core"],
                            capture_output=True, text=True, timeout=60, env=env)
    print(result.stdout, result.stderr)
    return result


def test_deck_that_writes_no_report_fails(tmp_path):
    result = run_with_stand_in(tmp_path, "exit 0\n")
    assert result.returncode != 0
    assert "wrote no report" in result.stderr
    assert "antenna_markers" not in result.stdout


def test_deck_error_with_exit_zero_fails(tmp_path):
    result = run_with_stand_in(tmp_path, "echo 'ERROR: RuntimeError: Unable to open file'\nexit 0\n")
    assert result.returncode != 0
    assert "Unable to open file" in result.stderr
    assert "antenna_markers" not in result.stdout


def test_deck_exit_status_fails(tmp_path):
    result = run_with_stand_in(tmp_path, "exit 3\n")
    assert result.returncode != 0
    assert "exit status 3" in result.stderr
    assert "antenna_markers" not in result.stdout
