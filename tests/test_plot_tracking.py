"""Tests of the tracking plot on small records."""

import subprocess
import sys
from pathlib import Path

from test_tracking_post import waveforms, write

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "plot_tracking.py"
CASES = ROOT / "tests" / "cases"


def plot(tracking, frozen, out):
    print(f"plotting {tracking.name} and {frozen.name}")
    return subprocess.run([sys.executable, str(SCRIPT), "--tracking", str(tracking), "--frozen", str(frozen),
                           "--out", str(out)], capture_output=True, text=True)


def test_writes_a_png(tmp_path):
    write(tmp_path / "tracking.dat", waveforms())
    write(tmp_path / "frozen.dat", waveforms(track=False, code_steps=()))
    result = plot(tmp_path / "tracking.dat", tmp_path / "frozen.dat", tmp_path / "tracking.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "tracking.png").read_bytes()[:4] == b"\x89PNG"


def test_garbled_record_fails(tmp_path):
    write(tmp_path / "tracking.dat", waveforms())
    result = plot(tmp_path / "tracking.dat", CASES / "startup_garbled.dat", tmp_path / "tracking.png")
    assert result.returncode != 0
    assert not (tmp_path / "tracking.png").exists()


def test_record_without_core_current_fails(tmp_path):
    waves = waveforms()
    del waves["i(vvddrf)"]
    write(tmp_path / "tracking.dat", waves)
    write(tmp_path / "frozen.dat", waveforms(track=False))
    result = plot(tmp_path / "tracking.dat", tmp_path / "frozen.dat", tmp_path / "tracking.png")
    assert result.returncode != 0
    assert "i(vvddrf)" in result.stderr
