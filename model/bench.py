#!/usr/bin/env python3
"""Model bench: block runs, the model's parameters, model against transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))
import lnamodel  # noqa: E402
import rfmeas  # noqa: E402

CELLS = ("lna_core", "bias_dac", "sa_comparator")
VA_SOURCE = ROOT / "model" / "lorikeet_rx.va"
CENTRE = 2.44e9
BAND = (2.40e9, 2.4835e9)
SWEEP_HALF = 0.06
SWEEP_STEP = 0.005
NOISE_BAND = 1e6

# nets of the whole circuit read after the final code
OP_NETS = {
    "g1": "x1.g1", "s1": "x1.s1", "d1": "x1.d1", "s2": "x1.s2", "d2": "x1.d2",
    "vb1": "x1.vb1", "vb2": "x1.vb2", "vddrf": "vddrf", "g2": "x1.xcore.g2",
    "s2rd": "x1.xcore.s2rd",
}

# op values of each unit
OP_VALUES = ("ids", "gm", "sid")

# gate, drain and source nets of each transistor
TERMINAL_NETS = {"m1": ("g1", "d1", "s1"), "mr": ("vb1", "s2rd", "s1"), "m2": ("g2", "d2", "s2")}


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            raise BenchError(f"{name}: no file {env[name]}")
    env["temp"] = float(env["SIGNOFF_TEMP"])
    env["pdk"] = os.environ.get("PDK_ROOT", "/opt/pdk")
    return env


def write_spiceinit(folder, pdk, osdi=None):
    kit = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / name).is_file():
            raise BenchError(f"missing kit model {kit / name}")
        lines.append(f"osdi {kit / name}")
    if osdi:
        lines.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck_name, deck):
    path = folder / deck_name
    path.write_text(deck)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    failed = result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE)
    if failed or "simulation interrupted" in text.lower() or "doanalyses" in text.lower():
        raise BenchError(f"ngspice failed on {deck_name} (exit {result.returncode}), see {log}")
    progress(f"{deck_name} done")
    return text


def expand(text, pdk):
    return text.replace("$PDK_ROOT", pdk).replace("$ROOT", str(ROOT))


def whole_circuit_deck(bench, env, additions):
    """A bench deck of the whole circuit on the run's netlist, with lines added before the first mark."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    out = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        match = re.fullmatch(r"\.include\s+\$ROOT/(\S+)", line.strip())
        if match:
            name = Path(match.group(1)).stem
            if name in CELLS:
                continue
            out.append(f"* {match.group(1)}")
            out.extend(expand((ROOT / match.group(1)).read_text(), env["pdk"]).splitlines())
            continue
        for mark, extra in additions:
            if line.strip().startswith(mark):
                out.extend(extra)
        out.append(line)
    text = "\n".join(out) + "\n"
    for mark, _ in additions:
        if not any(line.strip().startswith(mark) for line in lines):
            raise BenchError(f"benches/{bench} has no line starting '{mark}'")
    return text


def operating_point_lines():
    lines = []
    for name, net in OP_NETS.items():
        lines.append(f"let op_{name} = v({net})")
    lines.append("print " + " ".join(f"op_{name}" for name in OP_NETS))
    return lines


def transistor_runs(env, folder):
    """The sp and noise benches on the whole circuit, with the operating point read after the search."""
    sp_log = run_ngspice(folder, "transistor_sp.sp",
                         whole_circuit_deck("sp.sp", env, [("sp lin", operating_point_lines())]))
    names = [f"op_{name}" for name in OP_NETS] + ["core_ma"]
    op = lnamodel.read_prints(sp_log, names)
    code = re.search(r"^code = (\d+)$", sp_log, re.MULTILINE)
    if not code:
        raise BenchError("no code printed by the trim search")
    op["code"] = int(code.group(1))
    network = rfmeas.read_touchstone(folder / "sp.s2p")
    run_ngspice(folder, "transistor_noise.sp", whole_circuit_deck("noise.sp", env, []))
    table = rfmeas.read_noise_table(folder / "noise_table.txt")
    source = table.get("source_reference")
    if source is None:
        raise BenchError("no source_reference in the transistors' noise table")
    nf = rfmeas.noise_figure_db(table["onoise_total"] + source, source)
    return op, network, nf


def instance(name, nodes, model, params):
    return f"{name} {' '.join(nodes)} {model} " + " ".join(f"{k}={v}" for k, v in params.items())


def block_deck(env, core, op):
    """Units of M1, M1r and M2, the MIMs and the bias resistors at the run's corner."""
    groups = {
        "m1": lnamodel.unit_groups(core, "g1", "d1", "s1"),
        "mr": lnamodel.unit_groups(core, "vb1", "s2rd", "s1"),
        "m2": lnamodel.unit_groups(core, "g2", "d2", "s2"),
    }
    lines = ["lorikeet-rx model blocks", f".include {env['SIGNOFF_HEADER']}"]
    printed = []

    # each unit three times at the whole circuit's terminal voltages, AC on one terminal
    for name, units in groups.items():
        bias = {"g": op["op_" + TERMINAL_NETS[name][0]], "d": op["op_" + TERMINAL_NETS[name][1]],
                "s": op["op_" + TERMINAL_NETS[name][2]]}
        for index, (params, _) in enumerate(units):
            for driven in lnamodel.TERMINALS:
                tag = f"{name}_{index}{driven}"
                for terminal in lnamodel.TERMINALS:
                    ac = " ac 1" if terminal == driven else ""
                    lines.append(f"v{terminal}_{tag} n{terminal}_{tag} 0 dc {bias[terminal]:.9g}{ac}")
                lines.append(instance(f"x{tag}", [f"nd_{tag}", f"ng_{tag}", f"ns_{tag}", "0"],
                                      "sg13_lv_nmos", params))

    # MIMs of the RF path, one of each size
    roles = lnamodel.mim_roles(core["mims"])
    sizes = sorted({size for role in roles.values() for size in role})
    for index, (w, l) in enumerate(sizes):
        lines.append(f"vc_{index} nc_{index} 0 dc 0 ac 1")
        lines.append(f"xc_{index} nc_{index} 0 cap_cmim w={w} l={l}")

    # RB1 and RB2, 10 mV across each at its bias
    resistors = {"rb1": lnamodel.resistor_between(core, "vb1", "g1"),
                 "rb2": lnamodel.resistor_between(core, "vb2", "g2")}
    bias = {"rb1": op["op_vb1"], "rb2": op["op_vb2"]}
    for name, resistor in resistors.items():
        lines.append(f"vr_{name}a nr_{name}a 0 {bias[name] + 0.01:.9g}")
        lines.append(f"vr_{name}b nr_{name}b 0 {bias[name]:.9g}")
        lines.append(instance(f"x{name}", [f"nr_{name}a", f"nr_{name}b", "0"], resistor["model"],
                              resistor["params"]))

    lines.append(".control")
    lines.append("op")
    for name, units in groups.items():
        for index in range(len(units)):
            for value in OP_VALUES:
                label = f"{name}_{index}_{value}"
                lines.append(f"let {label} = @n.x{name}_{index}g.nsg13_lv_nmos[{value}]")
                printed.append(label)
    for name in resistors:
        lines.append(f"let {name} = 0.01 / i(vr_{name}b)")
        printed.append(name)
    for start in range(0, len(printed), 8):
        lines.append("print " + " ".join(printed[start:start + 8]))
    at_op = len(printed)

    # admittances and MIMs at the centre frequency
    lines.append(f"ac lin 1 {CENTRE:g} {CENTRE:g}")
    for name, units in groups.items():
        for index in range(len(units)):
            for driven in lnamodel.TERMINALS:
                tag = f"{name}_{index}{driven}"
                for terminal in lnamodel.TERMINALS:
                    label = f"y_{name}_{index}_{terminal}{driven}"
                    lines.append(f"let {label}_re = -real(i(v{terminal}_{tag}))")
                    lines.append(f"let {label}_im = -imag(i(v{terminal}_{tag}))")
                    printed += [f"{label}_re", f"{label}_im"]
    for index in range(len(sizes)):
        lines.append(f"let cap_{index} = -imag(i(vc_{index})) / (2 * pi * {CENTRE:g})")
        printed.append(f"cap_{index}")
    for start in range(at_op, len(printed), 8):
        lines.append("print " + " ".join(printed[start:start + 8]))

    # gate sweeps for the cubic term
    for name in ("m1", "m2"):
        gate = op["op_" + TERMINAL_NETS[name][0]]
        lines.append(f"dc vg_{name}_0g {gate - SWEEP_HALF:.9g} {gate + SWEEP_HALF + SWEEP_STEP / 2:.9g} "
                     f"{SWEEP_STEP:g}")
        lines.append(f"wrdata sweep_{name}.txt i(vd_{name}_0g)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", groups, roles, sizes, printed


def read_sweep(path):
    """Gate voltage and drain current of one unit from wrdata columns."""
    if not path.is_file():
        raise BenchError(f"{path}: no sweep written")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise BenchError(f"{path}: unreadable line {line!r}") from error
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns")
    return data[:, 0], -data[:, 1]


def block_parameters(env, folder, core, op):
    deck, groups, roles, sizes, printed = block_deck(env, core, op)
    log = run_ngspice(folder, "blocks.sp", deck)
    values = lnamodel.read_prints(log, [name.lower() for name in printed])
    omega = 2 * math.pi * CENTRE
    params = {}

    # MIMs by role, at the corner
    size_value = {size: values[f"cap_{index}"] for index, size in enumerate(sizes)}
    for role, members in roles.items():
        params[role] = sum(size_value[size] for size in members)

    # transistors, all units together
    totals = {}
    for name, units in groups.items():
        total = {}
        for index, (_, count) in enumerate(units):
            y = np.array([[complex(values[f"y_{name}_{index}_{row}{column}_re"],
                                   values[f"y_{name}_{index}_{row}{column}_im"])
                           for column in lnamodel.TERMINALS] for row in lnamodel.TERMINALS])
            elements, mismatch = lnamodel.unit_elements(y, omega)
            elements["ids"] = values[f"{name}_{index}_ids"]
            elements["gm_op"] = values[f"{name}_{index}_gm"]
            elements["sid"] = values[f"{name}_{index}_sid"]
            elements["yss_re"] = y[2, 2].real
            elements["yss_im"] = y[2, 2].imag / omega
            progress(f"{name} unit {index} ({count} of them): element model within "
                     f"{100 * mismatch:.2f}% of its admittance")
            for key, value in elements.items():
                total[key] = total.get(key, 0.0) + count * value
        totals[name] = total
    for name, suffix in (("m1", "1"), ("m2", "2")):
        for key in ("gm", "gmb", "gds", "ggs", "gsd", "gsb", "cgs", "cgd", "cgb", "cdb", "csb", "cds", "cm", "csd", "csg"):
            params[key + suffix] = totals[name][key]

    params["sid2"] = totals["m2"]["sid"]

    # replica units seen from S1 with gate and drain at RF ground
    params["gsr"] = totals["mr"]["yss_re"]
    params["csr"] = totals["mr"]["yss_im"]
    params["rb1"] = values["rb1"]
    params["rb2"] = values["rb2"]

    # cubic terms from the gate sweeps of the most common unit
    for name, suffix in (("m1", "1"), ("m2", "2")):
        voltage, current = read_sweep(folder / f"sweep_{name}.txt")
        count = sum(number for _, number in groups[name])
        gate = op["op_" + TERMINAL_NETS[name][0]]
        a1, _, a3 = lnamodel.polynomial_terms(voltage, current, gate)
        gm_op = values[f"{name}_0_gm"]
        if abs(a1 - gm_op) > 0.03 * gm_op:
            raise BenchError(f"{name}: sweep slope {a1:.4g} S against op gm {gm_op:.4g} S")
        params["gm3_" + suffix] = count * a3
    stack = {name: totals[name]["ids"] for name in totals}
    return params, stack


def first_stage_deck(env, core, op, wiring, coils):
    """M1 and its replica units on S1, RB1 and Ls, ports at G1 and D1, noisy .sp."""
    lines = ["lorikeet-rx first stage noise", f".include {env['SIGNOFF_HEADER']}"]
    lines.append(f"vvb1 nvb1 0 {op['op_vb1']:.9g}")
    rb1 = lnamodel.resistor_between(core, "vb1", "g1")
    lines.append(instance("xrb1", ["nvb1", "ng1", "0"], rb1["model"], rb1["params"]))
    lines.append("cin ng1 p1 1u")
    lines.append("vport1 p1 0 dc 0 ac 1 portnum=1 z0=50")
    count = 0
    for device in core["mos"]:
        nodes = device["nodes"]
        if nodes[1] == "g1" and set(nodes[:3]) == {"g1", "d1", "s1"}:
            mapped = [{"g1": "ng1", "d1": "nd1", "s1": "ns1"}[net] for net in nodes[:3]] + ["0"]
        elif nodes[1] == "vb1" and set(nodes[:3]) == {"vb1", "s2rd", "s1"}:
            mapped = [{"vb1": "nvb1", "s2rd": "nrd", "s1": "ns1"}[net] for net in nodes[:3]] + ["0"]
        else:
            continue
        count += 1
        lines.append(instance(f"xu{count}", mapped, "sg13_lv_nmos", device["params"]))
    lines.append(f"vrd nrd 0 {op['op_s2rd']:.9g}")
    lines.append(f"lls ns1 nlsm {coils['ls']:.9g}")
    lines.append(f"rls nlsm 0 {coils['rls']:.9g}")

    # extracted wiring inside the stage
    for name, a, b in (("cx_g1_s1", "ng1", "ns1"), ("cx_g1_d1", "ng1", "nd1"),
                       ("cx_s1_d1", "ns1", "nd1"), ("cp_s1", "ns1", "0"), ("cp_d1", "nd1", "0")):
        if wiring[name] > 0:
            lines.append(f"c{name} {a} {b} {wiring[name]:.6g}")

    # drain fed through a choke, port 2 AC-coupled
    lines.append(f"vdd1 ndc 0 {op['op_d1']:.9g}")
    lines.append("lchoke ndc nd1 1m")
    lines.append("cout nd1 p2 1u")
    lines.append("vport2 p2 0 dc 0 portnum=2 z0=50")
    lines.append(".control")
    lines.append(f"sp lin 3 {CENTRE - 1e7:g} {CENTRE + 1e7:g} 1")
    lines.append("let nfmin_db = real(NFmin[1])")
    lines.append("let rn_ohm = real(Rn[1])")
    lines.append("let sopt_re = real(SOpt[1])")
    lines.append("let sopt_im = imag(SOpt[1])")
    lines.append("print nfmin_db rn_ohm sopt_re sopt_im")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def noise_parameters(env, folder, core, op, wiring, coils):
    log = run_ngspice(folder, "first_stage.sp", first_stage_deck(env, core, op, wiring, coils))
    values = lnamodel.read_prints(log, ["nfmin_db", "rn_ohm", "sopt_re", "sopt_im"])
    kelvin = env["temp"] + 273.15

    # ngspice refers these to the circuit temperature, not 290 K
    fmin = 1 + (10 ** (values["nfmin_db"] / 10) - 1) * kelvin / lnamodel.T0
    rn = values["rn_ohm"] * kelvin / lnamodel.T0
    yopt = lnamodel.gamma_to_admittance(complex(values["sopt_re"], values["sopt_im"]))
    gu, gcor, bcor = lnamodel.noise_pair(fmin, rn, yopt)
    return {"rn": rn, "gu": gu, "gcor": gcor, "bcor": bcor, "fnoise": CENTRE}, fmin, yopt


def model_decks(env, model_card):
    sweep = "sp lin 991 0.1e9 10e9 0"
    sp = "\n".join([
        "lorikeet-rx model S-parameters",
        f".include {model_card}",
        f".temp {env['temp']:g}",
        "nlna rfin rfout 0 lna",
        "vport1 rfin 0 dc 0 ac 1 portnum=1 z0=50",
        "vport2 rfout 0 dc 0 portnum=2 z0=50",
        ".control",
        sweep,
        "let Rbase = 50",
        "wrs2p model.s2p",
        ".endc",
        ".end",
    ]) + "\n"
    noise = "\n".join([
        "lorikeet-rx model noise",
        f".include {model_card}",
        f".temp {env['temp']:g}",
        "vsource source 0 dc 0 ac 1",
        "rsource source rfin 50 noisy=0",
        "rload rfout 0 50 noisy=0",
        "nlna rfin rfout 0 lna",
        ".control",
        "set sqrnoise",
        f"noise v(rfout) vsource lin 3 {CENTRE - NOISE_BAND / 2:.6g} {CENTRE + NOISE_BAND / 2:.6g} 1",
        f"let source_reference = 4 * 1.380649e-23 * 290 * 50 * {NOISE_BAND:g} * onoise_total / inoise_total",
        "print onoise_total inoise_total source_reference > model_noise.txt",
        ".endc",
        ".end",
    ]) + "\n"
    return sp, noise


def compile_model(folder):
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    osdi = folder / "lorikeet_rx.osdi"
    result = subprocess.run(["openvaf", str(VA_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed (exit {result.returncode}), see {folder / 'openvaf.log'}")
    return osdi


def write_curves(path, model, transistors):
    if not np.allclose(model.f, transistors.f):
        raise BenchError("model and transistor sweeps differ")
    with open(path, "w") as out:
        out.write("frequency_hz,model_s21_db,transistor_s21_db\n")
        for f, a, b in zip(model.f, rfmeas.db20(model.s[:, 1, 0]), rfmeas.db20(transistors.s[:, 1, 0])):
            out.write(f"{f:.6e},{a:.4f},{b:.4f}\n")


def report_parameters(params):
    units = {"c": "F", "l": "H", "r": "ohm", "g": "S", "b": "S"}
    for name in sorted(params):
        unit = units.get(name[0], "")
        if name.startswith("gm3"):
            unit = "A/V^3"
        elif name == "fnoise":
            unit = "Hz"
        elif name == "sid2":
            unit = "A^2/Hz"
        print(f"  parameter {name:<16} {params[name]: .5e} {unit}")


def main():
    started = time.process_time()
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    progress("compiling the Verilog-A model")
    osdi = compile_model(folder)
    write_spiceinit(folder, env["pdk"], osdi)

    progress("whole circuit: trim search, .sp and .noise on transistors")
    op, transistors, nf = transistor_runs(env, folder)
    progress(f"code {op['code']}, core {op['core_ma']:.4f} mA")

    progress("block runs: units of M1, M1r and M2, MIMs, RB1 and RB2")
    core = lnamodel.read_core(env["SIGNOFF_NETLIST"])
    wiring, dropped = lnamodel.lump_wiring(core["wires"])
    coils = lnamodel.read_inductors(ROOT / "spice" / "inductors.spice")
    params, stack = block_parameters(env, folder, core, op)
    params.update(wiring)
    params.update(coils)
    params["lbond"] = 1e-9
    params["rbond"] = 0.5
    progress(f"M1 units carry {stack['m1'] * 1e3:.4f} mA, M1r {stack['mr'] * 1e3:.4f} mA, "
             f"M2 {stack['m2'] * 1e3:.4f} mA; wiring left out {dropped * 1e15:.2f} fF")

    progress("first stage alone: noisy .sp at G1")
    noise, fmin, yopt = noise_parameters(env, folder, core, op, wiring, coils)
    params.update(noise)
    progress(f"first stage NFmin {10 * math.log10(fmin):.3f} dB, Rn {noise['rn']:.2f} ohm, "
             f"Zopt {1 / yopt:.1f} ohm")

    card = folder / "model_params.spice"
    lnamodel.write_params(card, params)
    progress(f"parameters written to {card}")
    report_parameters(params)

    progress("model: .sp and .noise")
    sp_deck, noise_deck = model_decks(env, card)
    run_ngspice(folder, "model_sp.sp", sp_deck)
    run_ngspice(folder, "model_noise.sp", noise_deck)
    model = rfmeas.read_touchstone(folder / "model.s2p")
    table = rfmeas.read_noise_table(folder / "model_noise.txt")
    source = table.get("source_reference")
    if source is None:
        raise BenchError("no source_reference in the model's noise table")
    model_nf = rfmeas.noise_figure_db(table["onoise_total"] + source, source)

    write_curves(folder / "s21_curves.csv", model, transistors)
    model_s21 = rfmeas.s21_db(model.f, model.s, CENTRE)
    s21 = rfmeas.s21_db(transistors.f, transistors.s, CENTRE)
    model_s11 = rfmeas.worst_s11_db(model.f, model.s, *BAND)
    s11 = rfmeas.worst_s11_db(transistors.f, transistors.s, *BAND)

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    progress(f"CPU time {cpu:.1f} s")
    print(f"s21_error_db = {model_s21 - s21:.3f}")
    print(f"model_s21_db = {model_s21:.3f}")
    print(f"s21_db = {s21:.3f}")
    print(f"model_nf_db = {model_nf:.3f}")
    print(f"nf_db = {nf:.3f}")
    print(f"model_s11_max_db = {model_s11:.3f}")
    print(f"s11_max_db = {s11:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, lnamodel.ModelError, rfmeas.MeasurementError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
