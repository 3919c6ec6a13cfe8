#!/usr/bin/env python3
"""Spread of the calibrated core current, drawn from block runs at the typical corner."""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import lnamodel  # noqa: E402
import measure  # noqa: E402

TARGET_MA = 1.5
LIMIT = 0.08
DRAWS = 10000
DRAW_SEED = 2440
MISMATCH_SEEDS = range(1, 41)
COMPARATOR_SEEDS = range(1, 9)
IREF = 150e-6

# comparator staircase, one firing a step
PERIOD = 250e-9
FIRST_EDGE = 200e-9
STEPS = [round(-4e-3 + 0.25e-3 * k, 6) for k in range(33)]


def progress(message):
    print(f"model-calibration: {message}", flush=True)


def mismatch_header(header, seed):
    text = Path(header).read_text()
    text, moslv = re.subn(r"(cornerMOSlv\.lib\s+mos_\w\w)\b", r"\1_mismatch", text)
    text, res = re.subn(r"(cornerRES\.lib\s+res_\w+?)\b", r"\1_mismatch", text)
    text, seeds = re.subn(r"seed=\d+", f"seed={seed}", text)
    if moslv != 1 or res != 1 or seeds != 1:
        raise bench.BenchError(f"{header}: expected one MOS section, one resistor section and one seed")
    return text


def code_lines(expression):
    """ngspice lines that set the code bits to an expression of $code."""
    return [f"let rest = {expression}",
            "foreach k 0 1 2 3 4 5",
            "  let level = $supply * (rest - 2 * floor(rest / 2))",
            "  alter vcode$k dc = $&level",
            "  let rest = floor(rest / 2)",
            "end",
            "op"]


def neighbour_lines():
    lines = []
    for name, expression in (("lower", "$code - 1"), ("upper", "$code + 1"), ("centre", "$code")):
        lines += code_lines(expression)
        lines += [f"let {name}_diff = v(x1.rep) - v(x1.ref)",
                  f"let {name}_ma = -1000 * i(vvddrf)",
                  f"print {name}_diff {name}_ma"]
    lines += ["let drop = v(vdd) - v(x1.ref)", "let vdd_pin = v(vdd)", "let vrep = v(x1.rep)",
              "let vref = v(x1.ref)", "let vb2 = v(x1.vb2)", "print drop vdd_pin vrep vref vb2",
              "quit"]
    return lines


def whole_circuit(env, folder):
    """The search on the whole circuit, then the codes either side of its result."""
    deck = bench.whole_circuit_deck("sp.sp", env, [("sp lin", bench.operating_point_lines() + neighbour_lines())])
    log = bench.run_ngspice(folder, "neighbours.sp", deck)
    names = ["lower_diff", "lower_ma", "upper_diff", "upper_ma", "centre_diff", "centre_ma",
             "drop", "vdd_pin", "vrep", "vref", "vb2"] + [f"op_{name}" for name in bench.OP_NETS]
    values = lnamodel.read_prints(log, names)
    code = re.search(r"^code = (\d+)$", log, re.MULTILINE)
    if not code:
        raise bench.BenchError("no code printed by the trim search")
    values["code"] = int(code.group(1))
    return values


def crossing_code(values):
    """Continuous code where REP meets REF, from the codes beside the search's result."""
    code = values["code"]
    pairs = [(code - 1, values["lower_diff"], code, values["centre_diff"]),
             (code, values["centre_diff"], code + 1, values["upper_diff"])]
    for low, low_diff, high, high_diff in pairs:
        if low_diff > 0 >= high_diff:
            return low + low_diff / (low_diff - high_diff)
    raise bench.BenchError("REP does not cross REF beside the search's code")


def resistor_chain(core, top, end):
    """The segments from top to end through one middle net."""
    first = [r for r in core["resistors"] if top in r["nodes"][:2]]
    for resistor in first:
        middle = next(net for net in resistor["nodes"][:2] if net != top)
        second = [r for r in core["resistors"] if set(r["nodes"][:2]) == {middle, end}]
        if len(second) == 1:
            return resistor, second[0]
    raise bench.BenchError(f"no two-segment resistor from {top} to {end}")


def mirror_lines(netlist):
    body = lnamodel.subckt_body(Path(netlist).read_text(), "bias_dac")
    wanted = {"xmn0": None, "xmna": None, "xmc0": None, "xmca": None}
    for line in body:
        words = line.split(" $")[0].split()
        if words[0].lower() in wanted:
            wanted[words[0].lower()] = words
    if any(words is None for words in wanted.values()):
        raise bench.BenchError("bias_dac lacks MN0, MNa, MC0 or MCa")
    return wanted


def mismatch_deck(env, seed, core, mirror, op):
    lines = ["lorikeet-rx calibration mismatch", mismatch_header(env["SIGNOFF_HEADER"], seed)]

    # M1 and M1r at the whole circuit's voltages
    for net in ("g1", "vb1", "s1", "d1", "s2rd"):
        lines.append(f"vn_{net} n_{net} 0 {op['op_' + net]:.9g}")
    count = 0
    for device in core["mos"]:
        nodes = device["nodes"]
        if nodes[1] in ("g1", "vb1") and nodes[1] in nodes[:3] and "s1" in nodes[:3]:
            count += 1
            mapped = [f"n_{net}" for net in nodes[:3]] + ["0"]
            lines.append(bench.instance(f"xu{count}", mapped, "sg13_lv_nmos", device["params"]))

    # Rrep and Rref with the same voltage across each
    lines.append(f"vtop ntop 0 {op['vdd_pin']:.9g}")
    lines.append(f"vrep nrep 0 {op['vrep']:.9g}")
    lines.append(f"vref nref 0 {op['vrep']:.9g}")
    for name, end in (("rep", "rep"), ("ref", "ref")):
        first, second = resistor_chain(core, "vdd", end)
        lines.append(bench.instance(f"x{name}1", ["ntop", f"nm_{name}", "0"], first["model"], first["params"]))
        lines.append(bench.instance(f"x{name}2", [f"nm_{name}", f"n{end}", "0"], second["model"],
                                    second["params"]))

    # reference mirror, IREF in and its copy sunk from REF
    lines.append(f"iiref 0 niref {IREF:g}")
    lines.append(f"vvb2 nvb2 0 {op['vb2']:.9g}")
    lines.append(f"vrefm nrefm 0 {op['vref']:.9g}")
    nets = {"iref": "niref", "vb2": "nvb2", "vss": "0", "n0": "nn0", "na": "nna", "ref": "nrefm"}
    for name, words in mirror.items():
        position = words.index("sg13_lv_nmos")
        mapped = [nets[net.lower()] for net in words[1:position]]
        params = lnamodel.parse_params(words[position + 1:])
        lines.append(bench.instance(name, mapped, "sg13_lv_nmos", params))

    lines += [".control", "op",
              "let m1_a = -i(vn_d1)", "let m1r_a = -i(vn_s2rd)",
              "let rep_a = i(vrep)", "let ref_a = i(vref)", "let copy_a = -i(vrefm)",
              "print m1_a m1r_a rep_a ref_a copy_a", ".endc", ".end"]
    return "\n".join(lines) + "\n", count


def comparator_deck(env, seed, vcm, vdd):
    lines = ["lorikeet-rx comparator offset staircase", mismatch_header(env["SIGNOFF_HEADER"], seed),
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {env['pdk']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f"vvdd vdd 0 {vdd:.9g}"]
    points = {"p": [f"0 {vcm + STEPS[0] / 2:.9g}"], "n": [f"0 {vcm - STEPS[0] / 2:.9g}"]}
    for k in range(1, len(STEPS)):
        change = FIRST_EDGE - 63e-9 + PERIOD * k
        for side, sign in (("p", 1), ("n", -1)):
            points[side].append(f"{change * 1e9:.3f}n {vcm + sign * STEPS[k - 1] / 2:.9g}")
            points[side].append(f"{change * 1e9 + 1:.3f}n {vcm + sign * STEPS[k] / 2:.9g}")
    for side in ("p", "n"):
        lines.append(f"vin{side} in{side}_source 0 pwl(" + " ".join(points[side]) + ")")
        lines.append(f"xrin{side} in{side}_source in{side} 0 rppd w=1u l=10u b=0")
        lines.append(f"xcin{side} in{side} 0 cap_cmim w=15u l=15u")
    stop = FIRST_EDGE + PERIOD * len(STEPS)
    lines += [f"vclk clk_source 0 pulse(0 {vdd:.9g} {FIRST_EDGE * 1e9:g}n 150p 150p 124.85n 250n)",
              "rclk clk_source clk_drive 100",
              "xbufclk clk clk_drive vdd 0 sg13g2_buf_2",
              "xwclk clk 0 cparasitic c=30f",
              f"ven en_source 0 {vdd:.9g}",
              "ren en_source en_drive 100",
              "xbufen en en_drive vdd 0 sg13g2_buf_2",
              "xwen en 0 cparasitic c=30f",
              "xdut inp inn clk en out vdd 0 sa_comparator",
              "xload load_out out vdd 0 sg13g2_buf_2",
              "xwout out 0 cparasitic c=20f",
              ".save v(out)",
              f".tran 0.1n {stop * 1e9:g}n 0 1n",
              ".control", "run"]
    names = []
    for k in range(len(STEPS)):
        sample = FIRST_EDGE + 124e-9 + PERIOD * k
        lines.append(f"meas tran out{k} find v(out) at={sample * 1e9:.3f}n")
        names.append(f"out{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def offset_from_decisions(levels, threshold):
    """Input at which the decisions turn from low to high, for a rising staircase."""
    high = [level > threshold for level in levels]
    if len(high) != len(STEPS):
        raise bench.BenchError("one decision a step is needed")
    if high[0] or not high[-1]:
        raise bench.BenchError("the offset lies outside the staircase")
    first = high.index(True)
    if not all(high[first:]):
        raise bench.BenchError("decisions turn more than once on a rising staircase")
    return (STEPS[first - 1] + STEPS[first]) / 2


def run_comparator(env, folder, seed, vcm, vdd):
    deck, names = comparator_deck(env, seed, vcm, vdd)
    log = bench.run_ngspice(folder, f"comparator_{seed}.sp", deck)
    values = lnamodel.read_prints(log, names)
    return offset_from_decisions([values[name] for name in names], vdd / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="run folder of the model bench at tt")
    parser.add_argument("--out", default="build/model-calibration")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    run = Path(args.run).resolve()
    env = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
           "pdk": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            progress(f"error: no {env[name]}, run the model bench at tt first")
            return 1
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench.write_spiceinit(folder, env["pdk"])

    progress("whole circuit at tt: the search and the codes beside its result")
    op = whole_circuit(env, folder)
    crossing = crossing_code(op)
    lsb = (op["upper_ma"] - op["lower_ma"]) / 2 / op["centre_ma"]
    centre_error = op["centre_ma"] / TARGET_MA - 1
    progress(f"code {op['code']}, core {op['centre_ma']:.4f} mA ({100 * centre_error:+.2f}%), "
             f"REP meets REF at code {crossing:.2f}, LSB {100 * lsb:.3f}% of the core current, "
             f"REF {1e3 * op['drop']:.1f} mV below VDD")

    progress(f"mismatch op points, seeds {MISMATCH_SEEDS[0]} to {MISMATCH_SEEDS[-1]}")
    core = lnamodel.read_core(env["SIGNOFF_NETLIST"])
    mirror = mirror_lines(env["SIGNOFF_NETLIST"])
    ratios = {"replica": [], "resistors": [], "mirror": []}
    for seed in MISMATCH_SEEDS:
        deck, count = mismatch_deck(env, seed, core, mirror, op)
        if count != 110:
            raise bench.BenchError(f"expected 100 M1 and 10 M1r units, found {count}")
        log = bench.run_ngspice(folder, f"mismatch_{seed}.sp", deck)
        values = lnamodel.read_prints(log, ["m1_a", "m1r_a", "rep_a", "ref_a", "copy_a"])
        ratios["replica"].append(10 * values["m1r_a"] / values["m1_a"] - 1)
        ratios["resistors"].append(values["rep_a"] / values["ref_a"] - 1)
        ratios["mirror"].append(values["copy_a"] / IREF - 1)
    sigmas = {name: statistics.stdev(values) for name, values in ratios.items()}
    for name, values in ratios.items():
        progress(f"{name}: mean {100 * statistics.mean(values):+.3f}%, sigma {100 * sigmas[name]:.3f}% "
                 f"over {len(values)} seeds")

    progress(f"comparator offset, staircase of {1e3 * (STEPS[1] - STEPS[0]):.2f} mV steps, "
             f"seeds {COMPARATOR_SEEDS[0]} to {COMPARATOR_SEEDS[-1]}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        offsets = list(pool.map(lambda seed: run_comparator(env, folder, seed, op["vref"], op["vdd_pin"]),
                                COMPARATOR_SEEDS))
    for seed, offset in zip(COMPARATOR_SEEDS, offsets):
        progress(f"  seed {seed}: offset {1e3 * offset:+.3f} mV")
    offset_sigma = math.sqrt(sum(value ** 2 for value in offsets) / len(offsets))
    sigmas["comparator"] = offset_sigma / op["drop"]
    progress(f"comparator: rms offset {1e3 * offset_sigma:.3f} mV, {100 * sigmas['comparator']:.3f}% "
             f"of the {1e3 * op['drop']:.0f} mV across Rref")

    progress(f"{DRAWS} draws, seed {DRAW_SEED}")
    errors, codes = measure.calibrated_errors(DRAWS, DRAW_SEED, crossing, lsb, op["code"], centre_error, sigmas)
    stats = measure.spread(errors, LIMIT)
    print(f"calibrated_mean_pct = {100 * stats['mean']:.3f}")
    print(f"calibrated_sigma_pct = {100 * stats['sigma']:.3f}")
    print(f"calibrated_low_pct = {100 * stats['low']:.3f}")
    print(f"calibrated_high_pct = {100 * stats['high']:.3f}")
    print(f"codes_low = {int(codes.min())}")
    print(f"codes_high = {int(codes.max())}")
    print(f"outside_8pct = {stats['outside']}")
    print(f"outside_8pct_share = {stats['share_outside']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, lnamodel.ModelError, measure.MeasureError) as error:
        progress(f"error: {error}")
        sys.exit(1)
