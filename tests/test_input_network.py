"""Known answers for the NFmin post script of make input-network."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import input_network  # noqa: E402


def test_290_kelvin_leaves_the_figures_alone():
    print("reading nfmin_sp.txt at 290 K")
    values = input_network.read_nfmin(CASES / "nfmin_sp.txt", 290 - 273.15)
    assert values["nfmin_sp_db"] == pytest.approx(3.0103, abs=1e-3)
    assert values["nf_sp_db"] == pytest.approx(3.9794, abs=1e-3)


def test_hot_circuit_is_referred_to_290_kelvin():
    # F - 1 = 1 at 358.15 K becomes 358.15/290 at 290 K
    print("reading nfmin_sp.txt at 85 C")
    values = input_network.read_nfmin(CASES / "nfmin_sp.txt", 85)
    assert values["nfmin_sp_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-3)
    assert values["nfmin_sp_db"] == pytest.approx(3.493, abs=1e-3)
    assert values["nf_sp_db"] > values["nfmin_sp_db"]


def test_garbled_table_fails():
    print("reading nfmin_garbled.txt")
    with pytest.raises(input_network.NetworkError):
        input_network.read_nfmin(CASES / "nfmin_garbled.txt", 27)


def test_missing_table_fails():
    print("reading a table that is not there")
    with pytest.raises(input_network.NetworkError):
        input_network.read_nfmin(CASES / "no_such_table.txt", 27)
