"""Tests of the firing plot on small start-up records."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "plot_firing.py"
CASES = ROOT / "tests" / "cases"


def write_record(path, rep_offset):
    time = np.linspace(7.70e-6, 7.80e-6, 21)
    rep = 0.62 + rep_offset - 0.04 * (time > 7.75e-6)
    s2r = np.full_like(time, 0.35)
    with open(path, "w") as stream:
        stream.write("time v(x1.xafe.rep) v(x1.xafe.xcore.s2r)\n")
        for row in zip(time, rep, s2r):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def plot(before, after, out):
    print(f"plotting {before.name} against {after.name}")
    return subprocess.run([sys.executable, str(SCRIPT), "--before", str(before), "--after", str(after),
                           "--out", str(out)], capture_output=True, text=True)


def test_writes_a_png(tmp_path):
    write_record(tmp_path / "before.dat", 0.0)
    write_record(tmp_path / "after.dat", 0.01)
    result = plot(tmp_path / "before.dat", tmp_path / "after.dat", tmp_path / "firing.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "firing.png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "after.dat", 0.0)
    result = plot(CASES / "startup_garbled.dat", tmp_path / "after.dat", tmp_path / "firing.png")
    assert result.returncode != 0
    assert not (tmp_path / "firing.png").exists()


def test_record_without_s2r_fails(tmp_path):
    write_record(tmp_path / "after.dat", 0.0)
    text = (tmp_path / "after.dat").read_text().replace("v(x1.xafe.xcore.s2r)", "v(x1.xafe.s2)")
    (tmp_path / "before.dat").write_text(text)
    result = plot(tmp_path / "before.dat", tmp_path / "after.dat", tmp_path / "firing.png")
    assert result.returncode != 0
    assert "s2r" in result.stderr
