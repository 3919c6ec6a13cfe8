"""Known answers for the model's parameter reading, noise pair and make-target measurements."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import calibration  # noqa: E402
import two_tone  # noqa: E402
import lnamodel  # noqa: E402
import measure  # noqa: E402


# SPICE numbers and the coils
def test_spice_numbers_keep_their_scale():
    print("reading SPICE numbers")
    assert lnamodel.spice_number("4.05n") == pytest.approx(4.05e-9)
    assert lnamodel.spice_number("7.1p") == pytest.approx(7.1e-12)
    assert lnamodel.spice_number("5meg") == pytest.approx(5e6)
    assert lnamodel.spice_number("33k") == pytest.approx(33e3)
    assert lnamodel.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert lnamodel.spice_number("1.4pF") == pytest.approx(1.4e-12)


def test_garbled_number_fails():
    for text in ("abc", "4.05x", "", "1..2n"):
        with pytest.raises(lnamodel.ModelError):
            lnamodel.spice_number(text)


def test_coils_come_with_their_series_resistance():
    print("reading spice/inductors.spice")
    coils = lnamodel.read_inductors(ROOT / "spice" / "inductors.spice")
    assert coils["lg"] == pytest.approx(4.05e-9)
    assert coils["l1"] == pytest.approx(7.1e-9)
    for coil in ("lg", "ls", "l1", "ld"):
        assert coils["r" + coil] == pytest.approx(2 * math.pi * 2.44e9 * coils[coil] / 10, rel=1e-9)


def test_coil_takes_the_wire_default_from_the_subckt_line(tmp_path):
    print("moving lg_wire's default to 1 nH in a copy")
    text = (ROOT / "spice" / "inductors.spice").read_text()
    assert " lg_wire=0 " in text
    (tmp_path / "inductors.spice").write_text(text.replace(" lg_wire=0 ", " lg_wire=1n "))
    coils = lnamodel.read_inductors(tmp_path / "inductors.spice")
    assert coils["lg"] == pytest.approx(3.05e-9)
    assert coils["rlg"] == pytest.approx(2 * math.pi * 2.44e9 * 3.05e-9 / 10, rel=1e-9)
    assert coils["ls"] == pytest.approx(3.0e-9)


def test_unit_slip_of_the_fault_reaches_the_coil(tmp_path):
    print("applying the L1 unit slip to a copy")
    shutil.copytree(ROOT / "spice", tmp_path / "spice")
    patch = (CASES / "fault_l1_unit.patch").read_text()
    result = subprocess.run(["patch", "-p1"], input=patch, cwd=tmp_path, text=True, capture_output=True)
    assert result.returncode == 0, result.stdout + result.stderr
    coils = lnamodel.read_inductors(tmp_path / "spice" / "inductors.spice")
    assert coils["l1"] == pytest.approx(7.1e-12)
    assert coils["lg"] == pytest.approx(4.05e-9)


def test_missing_coil_resistor_fails():
    with pytest.raises(lnamodel.ModelError, match="rld"):
        lnamodel.read_inductors(CASES / "inductors_no_rld.spice")


def test_missing_inductor_file_fails(tmp_path):
    with pytest.raises(lnamodel.ModelError):
        lnamodel.read_inductors(tmp_path / "none.spice")


# extracted core
def test_wiring_is_lumped_by_kept_nets():
    print("lumping the small core's wiring")
    core = lnamodel.read_core(CASES / "model_core_small.spice")
    params, dropped = lnamodel.lump_wiring(core["wires"])
    # both orders of D1 and G1 add into one coupling
    assert params["cx_g1_d1"] == pytest.approx(25e-15)
    # VB1 and the replica's drain are RF ground
    assert params["cp_g1"] == pytest.approx(42e-15)
    assert params["cp_d1"] == pytest.approx(25e-15)
    assert params["cp_padg"] == pytest.approx(1e-15)
    assert params["cp_s1"] == 0
    assert dropped == 0


def test_unplaced_wiring_fails():
    core = lnamodel.read_core(CASES / "model_core_unplaced.spice")
    with pytest.raises(lnamodel.ModelError, match="no place"):
        lnamodel.lump_wiring(core["wires"])


def test_mims_by_role():
    core = lnamodel.read_core(CASES / "model_core_small.spice")
    roles = lnamodel.mim_roles(core["mims"])
    assert roles["c3"] == [("57.7u", "57.7u"), ("57.7u", "57.7u")]
    assert roles["c4"] == [("30.5u", "30.5u")]
    assert roles["c0"] == [("57.7u", "57.7u")]
    assert roles["c1"] == [("5.2u", "5.2u")]


def test_missing_mim_fails():
    core = lnamodel.read_core(CASES / "model_core_no_c2.spice")
    with pytest.raises(lnamodel.ModelError, match="c2"):
        lnamodel.mim_roles(core["mims"])


def test_garbled_core_fails():
    with pytest.raises(lnamodel.ModelError):
        lnamodel.read_core(CASES / "model_core_garbled.spice")


def test_swapped_unit_keeps_its_drain_area():
    print("grouping M1's units")
    core = lnamodel.read_core(CASES / "model_core_small.spice")
    groups = lnamodel.unit_groups(core, "g1", "d1", "s1")
    counts = {(params["ad"], params["as"]): count for params, count in groups}
    # X10 is drawn source first, so its 0.68p source area becomes the drain's
    assert counts == {("0.68p", "0.68p"): 1, ("0.68p", "0.38p"): 2}
    assert sum(count for _, count in groups) == 3
    with pytest.raises(lnamodel.ModelError):
        lnamodel.unit_groups(core, "g2", "d2", "s2")


# small-signal elements of a unit
ELEMENTS = dict(gm=1.9e-4, gmb=2.5e-5, gds=1.2e-5, ggs=2.5e-6, gsd=4.7e-7, gsb=1.1e-6,
                cgs=4.0e-15, cgd=0.73e-15, cgb=0.43e-15, cdb=0.95e-15, csb=1.16e-15,
                cds=-0.22e-15, cm=-1.26e-15, csd=-0.24e-15, csg=0.07e-15)


def test_unit_elements_come_back_from_their_admittance():
    print("round trip of the unit's element model")
    omega = 2 * math.pi * 2.44e9
    y = lnamodel.unit_admittance(omega=omega, **ELEMENTS)
    elements, mismatch = lnamodel.unit_elements(y, omega)
    for name, value in ELEMENTS.items():
        assert elements[name] == pytest.approx(value, rel=1e-6), name
    assert mismatch < 1e-9


def test_transcapacitance_sign_is_kept():
    omega = 2 * math.pi * 2.44e9
    flipped = dict(ELEMENTS, cm=-ELEMENTS["cm"])
    y = lnamodel.unit_admittance(omega=omega, **flipped)
    elements, _ = lnamodel.unit_elements(y, omega)
    assert elements["cm"] == pytest.approx(1.26e-15, rel=1e-6)
    assert elements["cgd"] == pytest.approx(0.73e-15, rel=1e-6)


def test_garbled_admittance_fails():
    omega = 2 * math.pi * 2.44e9
    y = lnamodel.unit_admittance(omega=omega, **ELEMENTS)
    y[1, 1] = complex("nan")
    with pytest.raises(lnamodel.ModelError):
        lnamodel.unit_elements(y, omega)
    with pytest.raises(lnamodel.ModelError):
        lnamodel.unit_elements(np.zeros((2, 2)), omega)


# cubic term
def test_cubic_term_of_a_known_curve():
    print("fitting a known cubic")
    centre = 0.45
    voltage = np.arange(centre - 0.06, centre + 0.0601, 0.005)
    step = voltage - centre
    current = 1.5e-5 + 1.9e-4 * step + 2.0e-3 * step ** 2 - 6.5e-4 * step ** 3
    a1, a2, a3 = lnamodel.polynomial_terms(voltage, current, centre)
    assert a1 == pytest.approx(1.9e-4, rel=1e-6)
    assert a2 == pytest.approx(2.0e-3, rel=1e-6)
    assert a3 == pytest.approx(-6.5e-4, rel=1e-5)


def test_cubic_fit_refuses_a_bad_sweep():
    voltage = np.linspace(0.4, 0.5, 11)
    with pytest.raises(lnamodel.ModelError):
        lnamodel.polynomial_terms(voltage, voltage ** 3, 0.55)
    with pytest.raises(lnamodel.ModelError):
        lnamodel.polynomial_terms(voltage[:5], voltage[:5], 0.42)
    current = voltage.copy()
    current[3] = np.nan
    with pytest.raises(lnamodel.ModelError):
        lnamodel.polynomial_terms(voltage, current, 0.45)


# noise pair
def forward(rn, gu, ycor):
    gopt = math.sqrt(gu / rn + ycor.real ** 2)
    return 1 + 2 * rn * (gopt + ycor.real), complex(gopt, -ycor.imag)


def test_noise_pair_of_known_parameters():
    print("noise pair from Fmin, Rn and Yopt")
    rn, gu, ycor = 25.0, 5.0e-4, complex(8.0e-4, 7.3e-3)
    fmin, yopt = forward(rn, gu, ycor)
    got = lnamodel.noise_pair(fmin, rn, yopt)
    assert got[0] == pytest.approx(gu, rel=1e-9)
    assert got[1] == pytest.approx(ycor.real, rel=1e-9)
    assert got[2] == pytest.approx(ycor.imag, rel=1e-9)
    # F is least at Yopt, and a series 50 ohm resistor alone gives 3 dB at 50 ohm
    assert lnamodel.noise_factor(rn, *got, yopt) == pytest.approx(fmin, rel=1e-9)
    assert lnamodel.noise_factor(rn, *got, yopt * 1.3) > fmin
    assert lnamodel.noise_factor(50.0, 0.0, 0.0, 0.0, complex(0.02, 0)) == pytest.approx(2.0)


def test_unphysical_noise_parameters_fail():
    with pytest.raises(lnamodel.ModelError):
        lnamodel.noise_pair(0.9, 25.0, complex(0.01, 0.01))
    with pytest.raises(lnamodel.ModelError):
        lnamodel.noise_pair(1.2, -1.0, complex(0.01, 0.01))
    with pytest.raises(lnamodel.ModelError):
        lnamodel.noise_pair(float("nan"), 25.0, complex(0.01, 0.01))
    # Fmin too high for this Rn and Gopt leaves Gu negative
    with pytest.raises(lnamodel.ModelError, match="negative"):
        lnamodel.noise_pair(2.5, 25.0, complex(0.01, 0.0))


def test_printed_values_are_read_once():
    text = "a = 1.5e-3\n b = -2\nnoise line\n"
    assert lnamodel.read_prints(text, ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}
    with pytest.raises(lnamodel.ModelError, match="twice"):
        lnamodel.read_prints(text + "a = 3\n", ["a"])
    with pytest.raises(lnamodel.ModelError, match="not printed"):
        lnamodel.read_prints(text, ["a", "c"])
    with pytest.raises(lnamodel.ModelError):
        lnamodel.read_prints("a = nan\n", ["a"])


# the compiled model's noise pair against the formula
def pair_deck(params, osdi, bcor_sign):
    values = dict(params, bcor=bcor_sign * params["bcor"])
    card = " ".join(f"{name}={value:.6e}" for name, value in values.items())
    return "\n".join([
        "noise pair check",
        f".model lna lorikeet_rx {card}",
        "vsource source 0 dc 0 ac 1",
        "rsource source rfin 50 noisy=0",
        "rload rfout 0 50 noisy=0",
        "nlna rfin rfout 0 lna",
        ".control",
        f"pre_osdi {osdi}",
        "set sqrnoise",
        "noise v(rfout) vsource lin 1 2.44e9 2.44e9 1",
        "setplot noise1",
        "let factor = 1 + real(inoise_spectrum) / (4 * 1.380649e-23 * 290 * 50)",
        "print factor",
        ".endc",
        ".end",
    ]) + "\n"


def test_compiled_noise_pair_gives_the_formula(tmp_path):
    """With every other source silent and 50 ohm plus Lg at G1, F follows the pair alone."""
    print("compiling the model with openvaf")
    osdi = tmp_path / "lorikeet_rx.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "lorikeet_rx.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    lg = 2e-9
    params = {"rn": 25.0, "gu": 5.0e-4, "gcor": 8.0e-4, "bcor": 7.3e-3, "fnoise": 2.44e9,
              "c0": 1e-6, "c1": 0.0, "c2": 0.0, "lg": lg, "rlg": 1e-6, "rl1": 1e-6, "rld": 1e-6,
              "rb1": 1e12, "rb2": 1e12, "sid2": 0.0}
    omega = 2 * math.pi * 2.44e9
    ys = 1 / complex(50, omega * lg)
    factors = []
    for sign in (1, -1):
        (tmp_path / "pair.sp").write_text(pair_deck(params, osdi, sign))
        run = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert run.returncode == 0, run.stdout + run.stderr
        factors.append(lnamodel.read_prints(run.stdout, ["factor"])["factor"])
        print(f"bcor sign {sign:+d}: F = {factors[-1]:.5f}")
    expected = lnamodel.noise_factor(25.0, 5.0e-4, 8.0e-4, 7.3e-3, ys)
    flipped = lnamodel.noise_factor(25.0, 5.0e-4, 8.0e-4, -7.3e-3, ys)
    assert factors[0] == pytest.approx(expected, rel=2e-3)
    assert factors[1] == pytest.approx(flipped, rel=2e-3)
    assert abs(expected - flipped) > 0.05


# tones and intercept
def test_tone_amplitudes_of_two_known_tones():
    print("two tones on a whole-cycle window")
    step = 10e-12
    times = np.arange(100000) * step
    values = 0.3 * np.sin(2 * np.pi * 2.44e9 * times) + 0.002 * np.cos(2 * np.pi * 2.439e9 * times + 1)
    assert measure.tone_amplitude(times, values, 2.44e9) == pytest.approx(0.3, rel=1e-6)
    assert measure.tone_amplitude(times, values, 2.439e9) == pytest.approx(0.002, rel=1e-4)
    assert measure.tone_amplitude(times, values, 2.442e9) < 1e-9


def test_tone_window_must_hold_whole_cycles():
    times = np.arange(1000) * 10e-12
    values = np.sin(2 * np.pi * 2.44e9 * times)
    with pytest.raises(measure.MeasureError, match="whole"):
        measure.tone_amplitude(times, values, 2.4401e9)
    uneven = times.copy()
    uneven[10] += 3e-12
    with pytest.raises(measure.MeasureError, match="uniform"):
        measure.tone_amplitude(uneven, values, 1e9)
    values[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(times, values, 1e9)


def test_power_of_a_sine():
    assert measure.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm(measure.available_amplitude(-20.0) / 2) == pytest.approx(-20.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)


def test_intercept_of_ideal_lines():
    print("intercept of slope-1 and slope-3 lines")
    pin = np.array([-45.0, -40.0, -35.0, -30.0, -25.0])
    fund = pin + 17.0
    im3 = 3 * pin + 17.0 + 2 * 8.0
    figures = measure.intercept(pin, fund, im3)
    # IM3 meets the fundamental where 3 Pin + 33 = Pin + 17, at -8 dBm
    assert figures["iip3_dbm"] == pytest.approx(-8.0, abs=1e-9)
    assert figures["oip3_dbm"] == pytest.approx(9.0, abs=1e-9)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=1e-9)
    assert figures["fundamental_slope"] == pytest.approx(1.0, abs=1e-9)
    shuffled = measure.intercept(pin[::-1], fund[::-1], im3[::-1])
    assert shuffled["iip3_dbm"] == pytest.approx(-8.0, abs=1e-9)


def test_intercept_refuses_swapped_or_short_input():
    pin = np.array([-45.0, -40.0, -35.0])
    fund = pin + 17.0
    im3 = 3 * pin + 33.0
    with pytest.raises(measure.MeasureError, match="below"):
        measure.intercept(pin, im3, fund)
    with pytest.raises(measure.MeasureError):
        measure.intercept(pin[:2], fund[:2], im3[:2])
    with pytest.raises(measure.MeasureError):
        measure.intercept(pin, fund, im3[:2])


# calibration statistics
def test_calibrated_error_without_spread_is_the_centre():
    print("calibration draws without spread")
    errors, codes = measure.calibrated_errors(100, 1, crossing=35.4, lsb=0.006, centre_code=35,
                                              centre_error=0.004, sigmas={"replica": 0.0})
    assert np.all(codes == 35)
    assert np.allclose(errors, 0.004)


def test_calibrated_error_follows_the_lsb_and_clips():
    errors, codes = measure.calibrated_errors(10, 1, crossing=37.2, lsb=0.006, centre_code=35,
                                              centre_error=0.0, sigmas={})
    assert np.all(codes == 37)
    assert errors[0] == pytest.approx(0.012)
    _, codes = measure.calibrated_errors(10, 1, crossing=70.0, lsb=0.006, centre_code=35,
                                         centre_error=0.0, sigmas={})
    assert np.all(codes == 63)


def test_calibrated_spread_of_a_known_sigma():
    print("10000 draws of a 2% spread")
    errors, _ = measure.calibrated_errors(10000, 7, crossing=5000.5, lsb=1e-4, centre_code=5000,
                                          centre_error=0.0, sigmas={"a": 0.012, "b": 0.016},
                                          codes=10000)
    stats = measure.spread(errors, 0.04)
    assert stats["sigma"] == pytest.approx(0.02, rel=0.03)
    assert stats["mean"] == pytest.approx(0.0, abs=0.001)
    # 2 sigma either side leaves 4.55% outside
    assert stats["share_outside"] == pytest.approx(0.0455, abs=0.006)
    again, _ = measure.calibrated_errors(10000, 7, crossing=5000.5, lsb=1e-4, centre_code=5000,
                                         centre_error=0.0, sigmas={"b": 0.016, "a": 0.012},
                                         codes=10000)
    assert np.array_equal(errors, again)


def test_spread_counts_both_sides():
    stats = measure.spread([0.09, -0.01, 0.0, -0.085], 0.08)
    assert stats["outside"] == 2
    assert stats["low"] == pytest.approx(-0.085)
    assert stats["high"] == pytest.approx(0.09)
    stats = measure.spread([-0.09, 0.01, 0.0, 0.085], 0.08)
    assert stats["outside"] == 2
    assert stats["high"] == pytest.approx(0.085)


def test_bad_calibration_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.calibrated_errors(10, 1, 35.0, 0.0, 35, 0.0, {})
    with pytest.raises(measure.MeasureError):
        measure.calibrated_errors(10, 1, 35.0, 0.006, 35, 0.0, {"a": float("nan")})
    with pytest.raises(measure.MeasureError):
        measure.spread([0.01, float("nan")], 0.08)
    with pytest.raises(measure.MeasureError):
        measure.spread([0.01], 0.08)


# calibration block runs

def test_offset_from_a_rising_staircase():
    print("comparator offset from its decisions")
    steps = np.array(calibration.STEPS)
    levels = np.where(steps > 0.3e-3, 1.2, 0.0)
    assert calibration.offset_from_decisions(levels, 0.6) == pytest.approx(0.375e-3)
    levels = np.where(steps > -0.6e-3, 1.2, 0.0)
    assert calibration.offset_from_decisions(levels, 0.6) == pytest.approx(-0.625e-3)


def test_offset_outside_or_unsteady_fails():
    steps = np.array(calibration.STEPS)
    with pytest.raises(bench.BenchError, match="outside"):
        calibration.offset_from_decisions(np.full(steps.size, 1.2), 0.6)
    with pytest.raises(bench.BenchError, match="outside"):
        calibration.offset_from_decisions(np.zeros(steps.size), 0.6)
    levels = np.where(steps > 0, 1.2, 0.0)
    levels[-3] = 0.0
    with pytest.raises(bench.BenchError, match="more than once"):
        calibration.offset_from_decisions(levels, 0.6)
    with pytest.raises(bench.BenchError):
        calibration.offset_from_decisions(levels[:-1], 0.6)


def test_crossing_code_between_neighbours():
    print("REP meets REF between codes")
    values = {"code": 35, "lower_diff": 2e-3, "centre_diff": 1e-3, "upper_diff": -3e-3}
    assert calibration.crossing_code(values) == pytest.approx(35.25)
    values = {"code": 35, "lower_diff": 1e-3, "centre_diff": -3e-3, "upper_diff": -5e-3}
    assert calibration.crossing_code(values) == pytest.approx(34.25)
    with pytest.raises(bench.BenchError):
        calibration.crossing_code({"code": 35, "lower_diff": 3e-3, "centre_diff": 2e-3, "upper_diff": 1e-3})


def test_mismatch_header_switches_sections(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerRES.lib res_typ\n"
                      ".lib /k/cornerCAP.lib cap_typ\n.option seed=1 method=gear\n")
    text = calibration.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text
    assert "cap_typ\n" in text and "seed=7" in text
    header.write_text(".lib /k/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(bench.BenchError):
        calibration.mismatch_header(header, 7)


# wrdata readers
def test_sweep_reader_gives_drain_current(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.40 -1.0e-5\n 0.41 -1.2e-5\n")
    voltage, current = bench.read_sweep(path)
    assert list(voltage) == [0.40, 0.41]
    assert current[1] == pytest.approx(1.2e-5)
    path.write_text(" 0.40 -1.0e-5\n 0.41 x\n")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path)
    path.write_text(" 0.40 -1.0e-5 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path)
    with pytest.raises(bench.BenchError):
        bench.read_sweep(tmp_path / "none.txt")


def test_wave_reader_needs_the_whole_window(tmp_path):
    path = tmp_path / "wave.txt"
    count = int(round(two_tone.WINDOW / two_tone.STEP))
    times = np.arange(count + 5) * two_tone.STEP
    np.savetxt(path, np.column_stack([times, np.sin(times * 1e9)]))
    got_times, _ = two_tone.read_wave(path)
    assert got_times.size == count
    np.savetxt(path, np.column_stack([times[:100], times[:100]]))
    with pytest.raises(measure.MeasureError, match="fewer"):
        two_tone.read_wave(path)
    with pytest.raises(measure.MeasureError):
        two_tone.read_wave(tmp_path / "none.txt")
