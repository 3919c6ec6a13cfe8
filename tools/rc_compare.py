#!/usr/bin/env python3
"""Capacitance against resistance extraction of the core."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# column title, bench, figure printed by its post script, format
FIGURES = [
    ("S21 (dB)", "sp", "s21_db", "{:.2f}"),
    ("NF (dB)", "noise", "nf_db", "{:.2f}"),
    ("Worst S11 (dB)", "sp", "s11_max_db", "{:.1f}"),
    ("Least K", "sp", "k_min", "{:.2f}"),
    ("Trim code", "sp", "trim_code", "{:.0f}"),
    ("Core current (mA)", "sp", "core_current_ma", "{:.3f}"),
    ("Crossing current (mA)", "sp", "crossing_current_ma", "{:.4f}"),
]

# rc minus c, held within these at the named corners; "%" aims are relative to c
AIMS = [
    ("S21", "s21_db", 0.5, "dB"),
    ("NF", "nf_db", 0.3, "dB"),
    ("Crossing current", "crossing_current_ma", 0.2, "%"),
]
AIM_CORNERS = ["tt", "ff_hot"]


class CompareError(Exception):
    pass


def progress(message):
    print(f"rc_compare: {message}", file=sys.stderr, flush=True)


def read_figures(path):
    """Figures that a post script printed as name = number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from error
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            number = float(value)
        except ValueError as error:
            raise CompareError(f"{path}: {name} is not a number ({value})") from error
        if not math.isfinite(number):
            raise CompareError(f"{path}: {name} is {value}")
        figures[name] = number
    return figures


def read_run(folder, corners=CORNERS):
    """Each corner's figures from a run folder's spec/BENCH/CORNER/post.log."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise CompareError(f"{folder} holds no spec folder of a run")
    run = {}
    for corner in corners:
        values = {}
        for _, bench, figure, _ in FIGURES:
            if figure in values:
                continue
            log = folder / "spec" / bench / corner / "post.log"
            if not log.is_file():
                raise CompareError(f"no {bench} run at {corner} in {folder}")
            printed = read_figures(log)
            if figure not in printed:
                raise CompareError(f"{log} has no {figure}")
            values.update({name: printed[name] for _, _, name, _ in FIGURES if name in printed})
        run[corner] = values
    return run


def read_verdict(folder):
    """Verdict of a signoff run, which must have judged its rows."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        verdict = report["verdict"]
        spec = report["checks"]["spec"]["status"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompareError(f"cannot read the run's verdict from {path}: {error}") from error
    return verdict, spec


def difference(c_value, rc_value, unit):
    """rc minus c, in per cent of c for a relative figure."""
    if unit != "%":
        return rc_value - c_value
    if c_value <= 0:
        raise CompareError(f"cannot take a per cent of {c_value}")
    return 100 * (rc_value - c_value) / c_value


def deltas(c_run, rc_run):
    """rc minus c of each aimed figure at each aimed corner."""
    rows = []
    for title, figure, aim, unit in AIMS:
        for corner in AIM_CORNERS:
            delta = difference(c_run[corner][figure], rc_run[corner][figure], unit)
            rows.append((title, corner, delta, aim, unit, abs(delta) <= aim))
    return rows


def worst_deltas(rows):
    """Largest rc minus c in magnitude for each aimed figure, with its corner."""
    worst = {}
    for title, corner, delta, _, _, _ in rows:
        if title not in worst or abs(delta) > abs(worst[title][1]):
            worst[title] = (corner, delta)
    return worst


def comparison_table(c_run, rc_run, corners=CORNERS):
    head = ["Corner"] + [title for title, _, _, _ in FIGURES]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in corners:
        cells = [corner]
        for _, _, figure, form in FIGURES:
            cells.append(f"{form.format(c_run[corner][figure])} / "
                         f"{form.format(rc_run[corner][figure])}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def crossing_table(c_run, rc_run, corners=CORNERS):
    lines = ["| Corner | c (mA) | rc (mA) | rc minus c |", "|---|---|---|---|"]
    for corner in corners:
        c_value, rc_value = c_run[corner]["crossing_current_ma"], rc_run[corner]["crossing_current_ma"]
        lines.append(f"| {corner} | {c_value:.4f} | {rc_value:.4f} | "
                     f"{difference(c_value, rc_value, '%'):+.2f}% |")
    return "\n".join(lines)


def delta_table(rows):
    lines = ["| Figure | Corner | rc minus c | Aim | Status |", "|---|---|---|---|---|"]
    for title, corner, delta, aim, unit, met in rows:
        status = "met" if met else "missed"
        space = "" if unit == "%" else " "
        lines.append(f"| {title} | {corner} | {delta:+.2f}{space}{unit} | within {aim:g}{space}{unit} "
                     f"| {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the c and rc runs of the core")
    parser.add_argument("--c", required=True, help="the capacitance run's folder (signoff sim --out)")
    parser.add_argument("--rc", required=True, help="the rc run's folder (build/signoff/NAME)")
    parser.add_argument("--out", help="also write the tables to this file")
    args = parser.parse_args(argv)

    try:
        verdict, spec = read_verdict(args.rc)
        progress(f"rc run verdict {verdict}, spec check {spec}")
        progress(f"reading {args.c}")
        c_run = read_run(args.c)
        progress(f"reading {args.rc}")
        rc_run = read_run(args.rc)
    except CompareError as error:
        print(f"rc_compare: error: {error}", file=sys.stderr)
        return 2

    try:
        rows = deltas(c_run, rc_run)
        crossings = crossing_table(c_run, rc_run)
    except CompareError as error:
        print(f"rc_compare: error: {error}", file=sys.stderr)
        return 2
    text = ("Capacitance / rc extraction of the core at each corner\n\n"
            + comparison_table(c_run, rc_run) + "\n\n"
            + "Core current interpolated to REP = REF\n\n" + crossings + "\n\n"
            + "rc minus capacitance extraction\n\n" + delta_table(rows) + "\n")
    print(text)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)

    # print each delta and the worst of each figure as name = number
    units = {title: unit for title, _, _, unit in AIMS}
    for corner in CORNERS:
        c_value, rc_value = c_run[corner]["crossing_current_ma"], rc_run[corner]["crossing_current_ma"]
        print(f"crossing_current_delta_{corner}_pct = {difference(c_value, rc_value, '%'):.3f}")
    for title, corner, delta, _, unit, _ in rows:
        if unit == "dB":
            print(f"{title.lower()}_delta_{corner}_db = {delta:.3f}")
    for title, (corner, delta) in worst_deltas(rows).items():
        name = title.lower().replace(" ", "_")
        if units[title] == "%":
            print(f"{name}_delta_worst_pct = {delta:.3f}")
            progress(f"worst {title} delta {delta:+.2f}% at {corner}")
        else:
            print(f"{name}_delta_worst_db = {delta:.3f}")
            progress(f"worst {title} delta {delta:+.2f} dB at {corner}")

    missed = [f"{title} at {corner}" for title, corner, _, _, _, met in rows if not met]
    if missed:
        progress("over the aim: " + ", ".join(missed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
