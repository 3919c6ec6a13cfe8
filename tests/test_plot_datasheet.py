"""Datasheet plot readers against known and garbled files."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plot_datasheet  # noqa: E402
import rfmeas  # noqa: E402


def test_model_curves_keep_their_columns(tmp_path):
    path = tmp_path / "s21_curves.csv"
    path.write_text("frequency_hz,model_s21_db,transistor_s21_db\n2.4e9,16.9,16.5\n2.5e9,16.0,16.2\n")
    frequency, model, transistors = plot_datasheet.read_model_curves(path)
    assert list(frequency) == [2.4e9, 2.5e9]
    assert list(model) == [16.9, 16.0]
    assert list(transistors) == [16.5, 16.2]


@pytest.mark.parametrize("text", ["", "frequency_hz,transistor_s21_db,model_s21_db\n2.4e9,1,2\n2.5e9,1,2\n",
                                  "frequency_hz,model_s21_db,transistor_s21_db\n2.4e9,abc,1\n"])
def test_garbled_model_curves_fail(tmp_path, text):
    path = tmp_path / "s21_curves.csv"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasurementError):
        plot_datasheet.read_model_curves(path)
    with pytest.raises(rfmeas.MeasurementError):
        plot_datasheet.read_model_curves(tmp_path / "missing.csv")
