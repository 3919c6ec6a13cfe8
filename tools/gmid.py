#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, and the M1 sizing table."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "gmid"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.5, 0.75, 1.0]
SIZING_LENGTHS = [0.13, 0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35]
VDS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2]
TEMPS = [-20, 27, 85]
UNIT_W = 2.0
VGS_STEP = 0.01

# M1 and its replica
CORE_CURRENT = 1.5e-3
M1_UNITS = 100
M1R_UNITS = 10
M1_VDS = 0.3
FREQUENCY = 2.44e9
MISMATCH_BUDGET = 0.024
MIN_CGG = 0.45e-12
WORST_OF_TEN = 2.56

# kit mismatch figures for sg13_lv_nmos (sg13g2_moslv_mismatch.lib)
DELVTO_MM = 3.9e-3
FACTUO_MM = 0.005
DL_MM = 2e-9
DW_MM = 4e-9
LENGTH_STEP = 0.005


def run_ngspice(deck, name):
    path = RUN / name
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (RUN / (path.stem + ".log")).write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("errors", ""):
        sys.exit(f"ngspice failed on {name}, see {path.stem}.log")
    return log


def write_spiceinit():
    source = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = source.read_text()
    (RUN / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def device_name(kind, index):
    return f"x{kind}{index}"


def sweep_deck(lengths):
    """One deck per kind and all lengths in parallel on ideal gate and drain sources."""
    lines = ["gm/ID sweep", ".lib cornerMOSlv.lib mos_tt",
             "vg g 0 0", "vd d 0 0.6",
             "egp gp 0 g 0 -1", "edp dp 0 d 0 -1"]
    saves = []
    for index, length in enumerate(lengths):
        n = device_name("n", index)
        p = device_name("p", index)
        lines.append(f"{n} d g 0 0 sg13_lv_nmos w={UNIT_W}u l={length}u ng=1")
        lines.append(f"{p} dp gp 0 0 sg13_lv_pmos w={UNIT_W}u l={length}u ng=1")
        for kind, inst in (("n", n), ("p", p)):
            device = f"n.{inst}.nsg13_lv_{kind}mos"
            for quantity in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol"):
                saves.append(f"@{device}[{quantity}]")
    lines.append(".control")
    lines.append("save " + " ".join(saves))
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    for temp in TEMPS:
        lines.append(f"option temp={temp}")
        for vds in VDS:
            lines.append(f"alter vd dc={vds}")
            lines.append(f"dc vg 0 1.2 {VGS_STEP}")
            lines.append(f"wrdata sweep_{temp}_{vds}.txt " + " ".join(saves))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return header, data


def build_tables():
    run_ngspice(sweep_deck(LENGTHS), "sweep.sp")
    tables = {}
    for kind in ("n", "p"):
        rows = []
        for temp in TEMPS:
            for vds in VDS:
                header, data = read_wrdata(RUN / f"sweep_{temp}_{vds}.txt")
                vgs = data[:, 0]
                for index, length in enumerate(LENGTHS):
                    device = f"n.{device_name(kind, index)}.nsg13_lv_{kind}mos"
                    column = {q: data[:, header.index(f"@{device}[{q}]")]
                              for q in ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")}
                    current = np.abs(column["ids"])
                    for k in range(len(vgs)):
                        if current[k] < 1e-12:
                            continue
                        gm = abs(column["gm"][k])
                        # PSP's cgg leaves out the overlap capacitances
                        cgg = abs(column["cgg"][k]) + abs(column["cgsol"][k]) + abs(column["cgdol"][k])
                        cgd = abs(column["cgdol"][k])
                        rows.append((temp, vds, length, round(vgs[k], 4),
                                     current[k] / UNIT_W, gm / current[k],
                                     abs(column["gds"][k]) / current[k],
                                     cgg / UNIT_W, cgd / UNIT_W,
                                     gm / (2 * math.pi * cgg) if cgg > 0 else 0.0))
        path = RUN / f"sg13_lv_{kind}mos.csv"
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["temp_c", "vds_v", "l_um", "vgs_v", "id_per_um_a",
                             "gm_id_per_v", "gds_id_per_v", "cgg_per_um_f", "cgd_per_um_f",
                             "ft_hz"])
            writer.writerows(rows)
        tables[kind] = np.array(rows)
        print(f"wrote {path.relative_to(ROOT)} ({len(rows)} rows)")
    return tables


def bias_point(table, length, current_per_um, vds=M1_VDS, temp=27):
    """Interpolate VGS and the small-signal ratios at a current density."""
    pick = (table[:, 0] == temp) & (table[:, 1] == vds) & np.isclose(table[:, 2], length)
    rows = table[pick]
    rows = rows[np.argsort(rows[:, 3])]
    log_current = np.log(rows[:, 4])
    target = math.log(current_per_um)
    return {name: float(np.interp(target, log_current, rows[:, column]))
            for name, column in (("vgs", 3), ("gm_id", 5), ("cgg_per_um", 7),
                                 ("cgd_per_um", 8), ("ft", 9))}


def sensitivity_deck(length, vgs, unit_w):
    """ID of one unit at L, L +- step and W + step, for the length and width draws."""
    lines = ["length sensitivity", ".lib cornerMOSlv.lib mos_tt",
             f"vg g 0 {vgs:.4f}", f"vd d 0 {M1_VDS}"]
    variants = [("nom", length, unit_w), ("lp", length + LENGTH_STEP, unit_w),
                ("lm", length - LENGTH_STEP, unit_w), ("wp", length, unit_w + 0.02)]
    for name, l_um, w_um in variants:
        lines.append(f"x{name} d g 0 0 sg13_lv_nmos w={w_um}u l={l_um:.4f}u ng=1")
    lines += [".control", "op"]
    for name, _, _ in variants:
        lines.append(f"print @n.x{name}.nsg13_lv_nmos[ids]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_prints(log):
    values = {}
    for line in log.splitlines():
        if "=" in line and line.strip().startswith("@n."):
            name, value = line.split("=", 1)
            values[name.strip().split(".")[1]] = float(value.split(",")[0])
    return values


def nfmin_deck(length, vgs, unit_w):
    """Lone unit between two 50 ohm ports, biased by the ports' own DC values."""
    return "\n".join([
        "lone device noise parameters", ".lib cornerMOSlv.lib mos_tt",
        f"v1 g 0 dc {vgs:.4f} ac 1 portnum=1 z0=50",
        f"v2 d 0 dc {M1_VDS} portnum=2 z0=50",
        f"xm d g 0 0 sg13_lv_nmos w={unit_w}u l={length}u ng=1 rfmode=1",
        ".control", f"sp lin 1 {FREQUENCY} {FREQUENCY} 1",
        "print nfmin", ".endc", ".end", ""])


def unit_sigma(table, length, width, unit_current):
    """Quick sigma of M1r against M1 from the threshold term alone."""
    point = bias_point(table, length, unit_current / width)
    area_factor = 1 / M1R_UNITS + 1 / M1_UNITS
    return point["gm_id"] * DELVTO_MM / math.sqrt(width * length) * math.sqrt(area_factor)


def unit_width_for_budgets(table, length, unit_current):
    """Narrowest unit on a 0.5 um grid with M1's least gate capacitance and, with
    a 10% allowance for the length draw, the mismatch budget."""
    width = UNIT_W
    while width < 20:
        point = bias_point(table, length, unit_current / width)
        cgg_ok = point["cgg_per_um"] * width * M1_UNITS >= MIN_CGG
        sigma_ok = unit_sigma(table, length, width, unit_current) <= 0.9 * MISMATCH_BUDGET
        if cgg_ok and sigma_ok:
            return width
        width += 0.5
    return width


def sizing_table(tables, unit_w=None):
    unit_current = CORE_CURRENT / M1_UNITS
    area_factor = 1 / M1R_UNITS + 1 / M1_UNITS
    rows = []
    for length in SIZING_LENGTHS:
        width = unit_w or unit_width_for_budgets(tables["n"], length, unit_current)
        point = bias_point(tables["n"], length, unit_current / width)
        tag = f"{length}_{width}"

        # noise parameters of the lone device
        log = run_ngspice(nfmin_deck(length, point["vgs"], width), f"nfmin_{tag}.sp")
        nfmin_db = next(float(line.split("=")[1].split(",")[0])
                        for line in log.splitlines() if line.startswith("nfmin"))
        f_ratio = FREQUENCY / point["ft"]
        # classic estimate with short-channel gamma and delta
        nfmin_ft_db = 10 * math.log10(1 + 2.3 * f_ratio)

        # current draws of one unit
        log = run_ngspice(sensitivity_deck(length, point["vgs"], width), f"sens_{tag}.sp")
        ids = parse_prints(log)
        length_slope = (ids["xlp"] - ids["xlm"]) / (2 * LENGTH_STEP * 1e-6) / ids["xnom"]
        width_slope = (ids["xwp"] - ids["xnom"]) / 0.02e-6 / ids["xnom"]
        area = width * length
        sigma_vt = DELVTO_MM / math.sqrt(area)
        unit_terms = {
            "vt": point["gm_id"] * sigma_vt,
            "l": abs(length_slope) * DL_MM,
            "w": abs(width_slope) * DW_MM,
            "u0": FACTUO_MM / math.sqrt(area),
        }
        unit_sigma = math.sqrt(sum(term ** 2 for term in unit_terms.values()))
        sigma = unit_sigma * math.sqrt(area_factor)
        rows.append({
            "l_um": length, "unit_w_um": width, "vgs_v": point["vgs"], "gm_id": point["gm_id"],
            "ft_ghz": point["ft"] / 1e9,
            "cgg_pf": point["cgg_per_um"] * width * M1_UNITS * 1e12,
            "cgd_pf": point["cgd_per_um"] * width * M1_UNITS * 1e12,
            "nfmin_db": nfmin_db, "nfmin_ft_db": nfmin_ft_db,
            "sigma_vt_pct": 100 * unit_terms["vt"] * math.sqrt(area_factor),
            "sigma_l_pct": 100 * unit_terms["l"] * math.sqrt(area_factor),
            "sigma_pct": 100 * sigma,
            "worst_pct": 100 * WORST_OF_TEN * sigma,
            "meets": sigma <= MISMATCH_BUDGET and point["cgg_per_um"] * width * M1_UNITS >= MIN_CGG,
        })
    return rows


def print_sizing(rows, name):
    header = (f"{'L um':>6} {'W um':>5} {'VGS V':>6} {'gm/ID':>6} {'fT GHz':>7} {'Cgg pF':>7} {'Cgd pF':>7} "
              f"{'NFmin dB':>9} {'fT est':>7} {'sVT %':>6} {'sL %':>6} {'sigma %':>8} "
              f"{'2.56s %':>8} {'both':>7}")
    print(header)
    for row in rows:
        print(f"{row['l_um']:6.2f} {row['unit_w_um']:5.1f} {row['vgs_v']:6.3f} {row['gm_id']:6.1f} "
              f"{row['ft_ghz']:7.1f} {row['cgg_pf']:7.3f} {row['cgd_pf']:7.3f} {row['nfmin_db']:9.2f} "
              f"{row['nfmin_ft_db']:7.2f} {row['sigma_vt_pct']:6.2f} "
              f"{row['sigma_l_pct']:6.2f} {row['sigma_pct']:8.2f} {row['worst_pct']:8.2f} "
              f"{'meets' if row['meets'] else 'misses':>7}")
    with open(RUN / name, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    write_spiceinit()

    # sweep both kinds over length, VGS, VDS and temperature
    print("sweeping sg13_lv_nmos and sg13_lv_pmos")
    tables = build_tables()

    # size M1 at 1.5 mA over 100 units
    print(f"M1 sizing at {CORE_CURRENT * 1e3:.1f} mA over {M1_UNITS} units, "
          f"VDS {M1_VDS} V, tt 27 C, replica {M1R_UNITS} units")
    print(f"units of w={UNIT_W} um")
    fixed = sizing_table(tables, UNIT_W)
    print_sizing(fixed, "m1_sizing_fixed_width.csv")
    print(f"narrowest unit on a 0.5 um grid with M1's Cgg >= {MIN_CGG * 1e12:.2f} pF "
          f"and sigma within the budget")
    print_sizing(sizing_table(tables), "m1_sizing.csv")
    print("wrote build/gmid/m1_sizing_fixed_width.csv and build/gmid/m1_sizing.csv")

    # pick the shortest length whose w=2u unit meets both budgets
    choice = next((row for row in fixed if row["meets"]), None)
    if choice is None:
        print("no length meets both budgets with the w=2u unit")
        return 1
    print(f"M1 unit: w={UNIT_W}u l={choice['l_um']}u, sigma {choice['sigma_pct']:.2f}% "
          f"against {100 * MISMATCH_BUDGET:.1f}%, Cgg {choice['cgg_pf']:.2f} pF, "
          f"NFmin {choice['nfmin_db']:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
