"""Tests of the crossings script's reading, marking and choice of start-up runs."""

import math
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

# printed by signoff sim at one crossing, shortened
PRINTED = """\
sp ss_cold temp=-20.0 vdd=1.32: code=54, core_ma=1.62, vs2=0.3129, s21_db=17.373, s11_max_db=-12.766, k_min=1.3312
dac_ramp ss_cold temp=-20.0 vdd=1.32: dac_monotonic=1, core_code32_ma=1.4307
row s21, met on the schematic: 17.373 dB (at least 11) at ss_cold temp=-20.0 vdd=1.32
Not a sign-off. Schematic of lna_core; runs in build/x/spec
"""


def sp_only(error_pct, s11):
    core = crossings.CORE_TARGET_MA * (1 + error_pct / 100)
    return {"sp": {"core_ma": core, "core_error_pct": error_pct, "s11_max_db": s11}}


def test_reads_each_bench_line():
    print("reading a printed run")
    figures = crossings.derive(crossings.parse_figures(PRINTED, ["sp", "dac_ramp", "noise"]))
    assert set(figures) == {"sp", "dac_ramp"}
    assert figures["sp"]["s11_max_db"] == -12.766
    assert figures["dac_ramp"]["dac_monotonic"] == 1
    assert figures["sp"]["core_error_pct"] == pytest.approx(8.0)


def test_core_error_sign_and_scale():
    low = crossings.derive({"sp": {"core_ma": 1.38}})
    assert low["sp"]["core_error_pct"] == pytest.approx(-8.0)


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("sp tt: code=37, s21_db=16.5dB\n", ["sp"])


def test_repeated_bench_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("sp tt: code=37\nsp tt: code=38\n", ["sp"])


def test_limits_at_their_edges():
    s21 = crossings.Limit("at least 11 dB", low=11)
    assert s21.met(11.0) and not s21.met(10.99)
    k = crossings.Limit("above 1", low=1, strict=True)
    assert k.met(1.001) and not k.met(1.0)
    error = crossings.Limit("within 8%", low=-8, high=8)
    assert error.met(-8.0) and error.met(8.0) and not error.met(-8.01) and not error.met(8.01)
    assert not error.met(None) and not error.met(math.nan)


def test_worst_pick_in_both_orders():
    results = {"a": sp_only(-6.5, -12.0), "b": sp_only(2.0, -11.0), "c": sp_only(1.0, -13.0)}
    assert crossings.pick_worst(results) == ["a", "b"]
    reversed_results = dict(reversed(list(results.items())))
    assert crossings.pick_worst(reversed_results) == ["a", "b"]


def test_worst_pick_when_one_crossing_is_worst_twice():
    results = {"a": sp_only(5.0, -10.5), "b": sp_only(-4.0, -11.0), "c": sp_only(1.0, -14.0)}
    assert crossings.pick_worst(results) == ["a", "b"]
    results = {"c": sp_only(1.0, -14.0), "b": sp_only(-4.0, -11.0), "a": sp_only(5.0, -10.5)}
    assert crossings.pick_worst(results) == ["a", "b"]


def test_worst_pick_needs_two_crossings():
    with pytest.raises(crossings.CrossingError):
        crossings.pick_worst({"a": sp_only(1.0, -12.0), "b": {}})


def test_absent_figures_count_as_missed():
    results = {condition.name: {} for condition in crossings.CONDITIONS}
    problems = crossings.missed(results, {}, ["tt_1v08", "tt_1v32"])
    assert len(problems) == len(crossings.CONDITIONS) * len(crossings.FAST_COLUMNS) + 2 * len(
        crossings.STARTUP_COLUMNS)


def test_page_marks_a_miss():
    figures = {"sp": {"s21_db": 10.5, "s11_max_db": -12.0, "k_min": 1.2, "core_error_pct": 1.0,
                      "code": 40}, "noise": {"nf_db": 3.0}, "dac_ramp": {"dac_monotonic": 1},
               "comparator": {"cmp_errors": 0}}
    results = {condition.name: figures for condition in crossings.CONDITIONS}
    page = crossings.render(results, {"schematic"}, {}, ["tt_1v08", "tt_1v32"],
                            "The runs used a test design.", "make crossings")
    assert "10.50 (missed)" in page
    assert "-12.00 (met)" in page
    assert "no result" in page


def test_passive_corners_oppose_the_transistors():
    config = tomllib.loads(crossings.generated_config("signoff/lorikeet_rx.toml"))
    assert config["include"] == "signoff/lorikeet_rx.toml"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert set(corners) == {"ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_wcs"}
    for corner in corners.values():
        passives = "bcs" if corner["process"] == "ss" else "wcs"
        assert corner["res"] == corner["cap"] == passives
