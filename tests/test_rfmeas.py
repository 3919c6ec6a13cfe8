"""Known answers for the RF measurements of the sp and noise benches."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import rfmeas  # noqa: E402

SP_POST = ROOT / "benches" / "sp_post.py"
NOISE_POST = ROOT / "benches" / "noise_post.py"


def run_script(script, *args):
    print(f"running {script.name} {' '.join(str(a) for a in args)}")
    result = subprocess.run([sys.executable, str(script), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result


def figures(text):
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def test_pad_gives_minus_3_db_and_stable():
    result = run_script(SP_POST, CASES / "rf_pad3db.s2p")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["s21_db"] == pytest.approx(-3.0, abs=0.01)
    # K of a matched pad is (1 + |S21|^4) / (2 |S21|^2) = 1.248
    assert values["k_min"] == pytest.approx(1.248, abs=0.005)


def test_unstable_two_port_gives_k_below_one():
    result = run_script(SP_POST, CASES / "rf_unstable.s2p")
    assert result.returncode == 0
    assert figures(result.stdout)["k_min"] == pytest.approx(-0.292, abs=0.002)


def test_matched_line_gives_low_s11():
    result = run_script(SP_POST, CASES / "rf_line.s2p")
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["s11_max_db"] < -40
    assert values["s11_max_db"] == pytest.approx(-60.0, abs=0.1)
    assert values["s21_db"] == pytest.approx(0.0, abs=0.01)


def two_port(s11, s21=0.5, s12=0.01, s22=0.1):
    s = np.zeros((len(s11), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return s


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_in_either_order(order):
    frequencies = np.array([2.40e9, 2.44e9, 2.4835e9, 2.6e9])[::order]
    magnitudes = np.array([10 ** (-20 / 20), 10 ** (-15 / 20), 10 ** (-12 / 20),
                           10 ** (-3 / 20)])[::order]
    s = two_port(magnitudes)
    # the -3 dB point lies outside the band and must be ignored
    assert rfmeas.worst_s11_db(frequencies, s, 2.40e9, 2.4835e9) == pytest.approx(-12.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_k_in_either_order(order):
    frequencies = np.array([1e9, 2e9, 3e9])[::order]
    s21 = np.array([0.5, 5.0, 0.5])[::order]
    s = two_port(np.full(3, 0.1), s21=s21, s12=0.05)
    k = rfmeas.rollett_k(s)
    assert rfmeas.least_k(frequencies, s, 0.5e9, 4e9) == pytest.approx(min(k))
    assert rfmeas.least_k(frequencies, s, 0.5e9, 4e9) == pytest.approx(k[1])
    assert k[1] < k[0] and k[1] < k[2]


def test_asymmetric_two_port_keeps_its_indices():
    result = run_script(SP_POST, CASES / "rf_amplifier.s2p")
    assert result.returncode == 0
    values = figures(result.stdout)
    # S21 is 5 (13.98 dB) and S12 0.05 (-26.02 dB) at 2.44 GHz
    assert values["s21_db"] == pytest.approx(13.979, abs=0.01)
    # worst S11 is 0.2 at 2.40 GHz, worst S22 0.3 at 2.44 GHz
    assert values["s11_max_db"] == pytest.approx(-13.979, abs=0.01)
    assert values["s22_max_db"] == pytest.approx(-10.458, abs=0.01)
    # the least K lies at 1 GHz, outside the band
    assert values["k_min"] == pytest.approx(0.967, abs=0.002)


def test_s21_and_s12_apart():
    frequencies = np.array([2.40e9, 2.44e9, 2.48e9])
    s = two_port(np.full(3, 0.1), s21=4.0, s12=0.02)
    assert rfmeas.s21_db(frequencies, s, 2.44e9) == pytest.approx(20 * math.log10(4.0))
    s = two_port(np.full(3, 0.1), s21=0.02, s12=4.0)
    assert rfmeas.s21_db(frequencies, s, 2.44e9) == pytest.approx(20 * math.log10(0.02))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_s22_in_either_order(order):
    frequencies = np.array([2.30e9, 2.40e9, 2.44e9, 2.4835e9])[::order]
    magnitudes = np.array([10 ** (-2 / 20), 10 ** (-11 / 20), 10 ** (-18 / 20),
                           10 ** (-14 / 20)])[::order]
    s = two_port(np.full(4, 0.05), s22=magnitudes)
    # the -2 dB point lies outside the band, and S11 must not be read
    assert rfmeas.worst_s22_db(frequencies, s, 2.40e9, 2.4835e9) == pytest.approx(-11.0)


def test_s21_outside_sweep_fails():
    frequencies = np.array([1e9, 2e9])
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.s21_db(frequencies, two_port(np.zeros(2)), 2.44e9)


def test_noise_figure_of_known_powers():
    assert rfmeas.noise_figure_db(2.0, 1.0) == pytest.approx(10 * math.log10(2))
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.noise_figure_db(0.5, 1.0)


def test_device_totals_sum_the_parts_of_osdi_devices():
    table = {
        "onoise_total": 3.0,
        "onoise_total_rsource": 1.0,
        "onoise_total_rsource_thermal": 1.0,
        "onoise_total_rsource_1overf": 0.0,
        # the bare entry of an OSDI device is not its output noise
        "onoise_total_n.x1.xrb1.nr1": 7.0,
        "onoise_total_n.x1.xrb1.nr1_body thermal noise": 1.5,
        "onoise_total_n.x1.xrb1.nr1_end 1 resistance thermal noise": 0.5,
    }
    totals = rfmeas.device_totals(table)
    assert totals == {"rsource": 1.0, "n.x1.xrb1.nr1": 2.0}


def test_missing_files_fail():
    assert run_script(SP_POST, CASES / "rf_no_such_file.s2p").returncode != 0
    assert run_script(NOISE_POST, CASES / "rf_no_such_file.txt").returncode != 0


def test_noise_table_without_reference_fails(tmp_path):
    table = tmp_path / "noise_table.txt"
    table.write_text("onoise_total = 1e-13\nonoise_total_rload_thermal = 1e-13\n")
    assert run_script(NOISE_POST, table).returncode != 0


def test_garbled_inputs_fail():
    assert run_script(SP_POST, CASES / "rf_garbled.s2p").returncode != 0
    assert run_script(NOISE_POST, CASES / "rf_noise_garbled.txt").returncode != 0


NOISE_BENCH = ROOT / "benches" / "noise.sp"


def bench_noise_lines():
    """The noise bench's source and load, and its .control lines from the noise analysis on."""
    lines = NOISE_BENCH.read_text().splitlines()
    ports = [line for line in lines if re.match(r"(vsource|rsource|rload)\s", line)]
    start = next(i for i, line in enumerate(lines) if line.strip() == "set sqrnoise")
    stop = next(i for i, line in enumerate(lines) if i > start and line.strip() == ".endc")
    assert len(ports) == 3, ports
    return ports, lines[start:stop]


def pad_noise_figure(tmp_path, temp_c):
    """Run the noise bench's own lines on the pad at one temperature, and read NF through noise_post."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    ports, control = bench_noise_lines()
    pad = (CASES / "rf_pad_noise.sp").read_text().splitlines()
    deck = [pad[0], f".temp {temp_c}", *ports, *pad[1:], ".control", *control, ".endc", ".end"]
    (tmp_path / "pad.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the noise bench's lines on the pad at {temp_c} C")
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path,
                         capture_output=True, text=True, env=dict(os.environ))
    assert run.returncode == 0, run.stdout + run.stderr
    result = run_script(NOISE_POST, tmp_path / "noise_table.txt")
    assert result.returncode == 0
    return figures(result.stdout)["nf_db"]


def expected_pad_nf(temp_c):
    loss = 10 ** (3.0 / 10)
    return 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)


def test_pad_noise_figure_at_290_k(tmp_path):
    nf = pad_noise_figure(tmp_path, 16.85)
    assert nf == pytest.approx(3.0, abs=0.02)


def test_pad_noise_figure_at_85_c_keeps_the_source_at_290_k(tmp_path):
    nf = pad_noise_figure(tmp_path, 85)
    # 3.48 dB, not the 3.01 dB that a source following the corner would give
    assert nf == pytest.approx(expected_pad_nf(85), abs=0.02)
    assert nf > 3.3


def write_nf_curve(path, densities, frequencies=(2.0e9, 2.44e9, 3.0e9)):
    rows = "\n".join(f"{f:.6e} {d:.6e}" for f, d in zip(frequencies, densities))
    path.write_text(" frequency         inoise_spectrum  \n" + rows + "\n")
    return path


def test_nf_curve_known_answers(tmp_path):
    source = 4 * 1.380649e-23 * 290 * 50
    frequency, nf = rfmeas.read_nf_curve(write_nf_curve(tmp_path / "nf.txt", [source, 0.0, 3 * source]))
    assert frequency[1] == pytest.approx(2.44e9)
    assert nf == pytest.approx([10 * math.log10(2), 0.0, 10 * math.log10(4)], abs=1e-6)


@pytest.mark.parametrize("text", [
    "",
    " frequency         onoise_spectrum\n2e9 1e-18\n3e9 1e-18\n",
    " frequency         inoise_spectrum\n2e9 1e-18\n3e9 nan\n",
    " frequency         inoise_spectrum\n3e9 1e-18\n2e9 1e-18\n",
    " frequency         inoise_spectrum\n2e9 -1e-18\n3e9 1e-18\n",
    " frequency         inoise_spectrum\n2e9 abc\n",
])
def test_garbled_nf_curve_fails(tmp_path, text):
    path = tmp_path / "nf.txt"
    path.write_text(text)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.read_nf_curve(path)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.read_nf_curve(tmp_path / "missing.txt")
