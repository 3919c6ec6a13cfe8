#!/usr/bin/env python3
"""Crossings of process, supply, temperature and passives."""

import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lorikeet_rx.toml"
FAST_BENCHES = ["sp", "noise", "dac_ramp", "comparator"]
CORE_TARGET_MA = 1.5
SOURCES = ["spice", "benches", "rtl", "signoff", "tools"]


class CrossingError(Exception):
    pass


class Condition:
    def __init__(self, name, corner, process, passives, vdd, temp, generated=False):
        self.name = name
        self.corner = corner
        self.process = process
        self.passives = passives
        self.vdd = vdd
        self.temp = temp
        self.generated = generated

    def sim_arguments(self):
        arguments = ["--corner", self.corner]
        if not self.generated:
            arguments += ["--at", f"vdd={self.vdd:g}", "--at", f"temp={self.temp:g}"]
        return arguments


# crossings, the last four as added corners
CONDITIONS = [
    Condition("ss_cold_1v32", "ss_cold", "ss", "wcs", 1.32, -20),
    Condition("ss_hot_1v32", "ss_hot", "ss", "wcs", 1.32, 85),
    Condition("ff_cold_1v08", "ff_cold", "ff", "bcs", 1.08, -20),
    Condition("tt_1v08", "tt", "tt", "typical", 1.08, 27),
    Condition("tt_1v32", "tt", "tt", "typical", 1.32, 27),
    Condition("ss_cold_bcs", "ss_cold_bcs", "ss", "bcs", 1.08, -20, generated=True),
    Condition("ss_hot_bcs", "ss_hot_bcs", "ss", "bcs", 1.08, 85, generated=True),
    Condition("ff_cold_wcs", "ff_cold_wcs", "ff", "wcs", 1.32, -20, generated=True),
    Condition("ff_hot_wcs", "ff_hot_wcs", "ff", "wcs", 1.08, 85, generated=True),
]


class Limit:
    """The specification's bound on one figure: low and high are inclusive unless strict."""

    def __init__(self, text, low=None, high=None, strict=False):
        self.text = text
        self.low = low
        self.high = high
        self.strict = strict

    def met(self, value):
        if value is None or math.isnan(value):
            return False
        if self.low is not None and (value < self.low or (self.strict and value == self.low)):
            return False
        if self.high is not None and (value > self.high or (self.strict and value == self.high)):
            return False
        return True


# columns of the two tables: heading, bench, figure, limit, format
FAST_COLUMNS = [
    ("S21 (dB)", "sp", "s21_db", Limit("at least 11 dB", low=11), "{:.2f}"),
    ("NF (dB)", "noise", "nf_db", Limit("at most 4.5 dB", high=4.5), "{:.2f}"),
    ("S11 (dB)", "sp", "s11_max_db", Limit("at most -10 dB", high=-10), "{:.2f}"),
    ("K", "sp", "k_min", Limit("above 1", low=1, strict=True), "{:.3f}"),
    ("Core error (%)", "sp", "core_error_pct", Limit("within 8%", low=-8, high=8), "{:+.2f}"),
    ("Code", "sp", "code", Limit("1 to 62", low=1, high=62), "{:.0f}"),
    ("DAC monotonic", "dac_ramp", "dac_monotonic", Limit("1", low=1, high=1), "{:.0f}"),
    ("Comparator errors", "comparator", "cmp_errors", Limit("0", low=0, high=0), "{:.0f}"),
]
STARTUP_COLUMNS = [
    ("Cycles", "startup", "cal_cycles", Limit("at most 40", high=40), "{:.1f}"),
    ("Core error (%)", "startup", "bias_error_pct", Limit("within 8%", low=-8, high=8), "{:+.2f}"),
    ("Final code", "startup", "code", Limit("1 to 62", low=1, high=62), "{:.0f}"),
    ("Gain (dB)", "startup", "gain_db", Limit("at least 11 dB", low=11), "{:.2f}"),
]


def progress(message):
    print(f"crossings: {message}", flush=True)


def generated_config(base):
    """A configuration that includes the project's and adds the passive crossings."""
    lines = [f'include = "{base}"', ""]
    for condition in CONDITIONS:
        if not condition.generated:
            continue
        lines += ["[[corner]]", f'name = "{condition.corner}"', f'process = "{condition.process}"',
                  f"vdd = {condition.vdd}", f"temp = {condition.temp}"]
        lines += [f'{key} = "{condition.passives}"' for key in ("res", "cap", "hbt")]
        lines.append("")
    return "\n".join(lines)


def parse_figures(text, benches):
    """Figures that signoff sim printed, one line a bench: 'BENCH WHERE: name=value, ...'."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) [^:]+: (\w+=\S+(?:, \w+=\S+)*)$", line)
        if not match or match.group(1) not in benches:
            continue
        bench = match.group(1)
        if bench in figures:
            raise CrossingError(f"two figure lines for bench {bench}")
        values = {}
        for item in match.group(2).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name] = float(value)
            except ValueError as error:
                raise CrossingError(f"unreadable figure {item} of bench {bench}") from error
        figures[bench] = values
    return figures


def derive(figures):
    """Core current error of the DC search in the sp bench."""
    sp = figures.get("sp")
    if sp is not None and "core_ma" in sp:
        sp["core_error_pct"] = 100 * (sp["core_ma"] / CORE_TARGET_MA - 1)
    return figures


def netlists_of(folder):
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error}") from error
    if not rows or "netlist" not in rows[0]:
        raise CrossingError(f"{path} has no rows")
    return {row["netlist"] for row in rows}


def pick_worst(results):
    """Crossing with the largest core error, then the one with the highest S11 of the rest."""
    measured = {name: figures["sp"] for name, figures in results.items()
                if "sp" in figures and "core_error_pct" in figures["sp"]
                and "s11_max_db" in figures["sp"]}
    if len(measured) < 2:
        raise CrossingError("fewer than two crossings have sp figures")
    by_error = max(measured, key=lambda name: abs(measured[name]["core_error_pct"]))
    rest = [name for name in measured if name != by_error]
    by_s11 = max(rest, key=lambda name: measured[name]["s11_max_db"])
    return [by_error, by_s11]


def run_sim(config, benches, condition, folder):
    """One signoff sim at one crossing, with its log beside the run folder."""
    command = (["signoff", "sim", config, *benches, *condition.sim_arguments(),
                "--samples", "0", "--out", str(folder), "-j", "1"])
    progress(f"{condition.name}: {' '.join(benches)}")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (ROOT / f"{folder}.log").write_text(" ".join(command) + "\n" + log)
    figures = derive(parse_figures(result.stdout, benches))
    missing = [bench for bench in benches if bench not in figures]
    if missing:
        progress(f"{condition.name}: no figures from {' '.join(missing)} (exit {result.returncode})")
    netlists = netlists_of(ROOT / folder) if not missing else set()
    return figures, netlists


def design_statement():
    """Commit of the checkout and any change to the design's sources beside it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short=12", "HEAD")
    if head.returncode != 0:
        return "The design was not in a git checkout, so its version is not recorded."
    changes = git("status", "--porcelain", "--", *SOURCES).stdout.split("\n")
    changed = sorted({line[3:] for line in changes if line.strip()})
    statement = f"The runs used the design at commit ``{head.stdout.strip()}``"
    if changed:
        return statement + ", with uncommitted changes to " + ", ".join(
            f"``{path}``" for path in changed) + "."
    return statement + ", with no uncommitted change under " + ", ".join(
        f"{folder}/" for folder in SOURCES) + "."


def cell(figures, bench, name, limit, form):
    value = figures.get(bench, {}).get(name)
    if value is None:
        return "no result"
    mark = "met" if limit.met(value) else "missed"
    return f"{form.format(value)} ({mark})"


def list_table(headings, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return lines


def condition_row(condition):
    how = "``" + " ".join(condition.sim_arguments()) + "``"
    if condition.generated:
        how += " (added corner)"
    return [condition.name, condition.process, condition.passives, f"{condition.vdd:.2f} V",
            f"{condition.temp:g} C", how]


def drawn_note():
    """The drawn cells that the configuration simulates from their extraction."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    if not drawn:
        return ""
    # signoff calls a run schematic while any block in it is one
    return (" as signoff names it, where " + ", ".join(drawn)
            + " is its extracted layout and the other blocks are schematics")


def render(results, netlists, startup, picks, design, command):
    sources = sorted(netlists) or ["no netlist"]
    lines = [
        "Crossings",
        "=========",
        "",
        "The sign-off corners hold process, supply and temperature together at five",
        "points. The crossings below pair the other ends of the specification's",
        "ranges: slow transistors at the high supply, fast transistors at the low",
        "supply, the typical process at both supply ends, and each transistor corner",
        "against the opposite corner of the resistors and capacitors. Every block's",
        "shortest testbench runs once at each crossing, outside CI. The start-up",
        "testbench then runs at the crossing with the largest core current error",
        "after the DC search and at the one with the highest S11.",
        "",
        f"This page is written by ``tools/crossings.py``, from the command",
        f"``{command}``. Edit the script, not the page.",
        "",
        *textwrap.wrap(design + " Every figure comes from the " + " and ".join(sources)
                       + " netlist" + drawn_note() + ".", 78),
        "",
        "Conditions",
        "----------",
        "",
        "The crossings of locked corners are run on ``signoff/lorikeet_rx.toml`` with",
        "``signoff sim ... --corner CORNER --at vdd=V --at temp=T``, and keep that",
        "corner's resistors and capacitors. The passive crossings are corners of a",
        "configuration that the script writes in its output folder, which includes",
        "``signoff/lorikeet_rx.toml`` and adds them.",
        "",
    ]
    lines += list_table(["Crossing", "MOS", "Resistors and capacitors", "Supply",
                         "Temperature", "Arguments"],
                        [condition_row(condition) for condition in CONDITIONS])
    lines += [
        "",
        "Block testbenches",
        "-----------------",
        "",
        "Each figure is marked against the specification's limit, listed at the end.",
        "The core error and code come from the DC search in ``sp``, which applies",
        "the calibration logic's rule to the comparator inputs at each trial code.",
        "",
    ]
    rows = []
    for condition in CONDITIONS:
        figures = results.get(condition.name, {})
        rows.append([condition.name] + [cell(figures, bench, name, limit, form)
                                        for _, bench, name, limit, form in FAST_COLUMNS])
    lines += list_table(["Crossing"] + [column[0] for column in FAST_COLUMNS], rows)
    lines += [
        "",
        "Start-up",
        "--------",
        "",
        f"The crossing with the largest core error is {picks[0]}, and the one with the",
        f"highest S11 of the rest is {picks[1]}. The whole circuit starts up there with",
        "the search co-simulated.",
        "",
    ]
    rows = [[name] + [cell(startup.get(name, {}), bench, figure, limit, form)
                      for _, bench, figure, limit, form in STARTUP_COLUMNS] for name in picks]
    lines += list_table(["Crossing"] + [column[0] for column in STARTUP_COLUMNS], rows)
    lines += ["", "Limits", "------", ""]
    limits = [[heading, bench, limit.text] for heading, bench, _, limit, _ in FAST_COLUMNS]
    limits += [[f"{heading}, start-up", bench, limit.text]
               for heading, bench, _, limit, _ in STARTUP_COLUMNS]
    lines += list_table(["Figure", "Testbench", "Limit"], limits)
    return "\n".join(lines) + "\n"


def missed(results, startup, picks):
    """Figures that are absent or outside their limit."""
    problems = []
    for condition in CONDITIONS:
        figures = results.get(condition.name, {})
        for heading, bench, name, limit, _ in FAST_COLUMNS:
            if not limit.met(figures.get(bench, {}).get(name)):
                problems.append(f"{condition.name} {heading}")
    for name in picks:
        for heading, bench, figure, limit, _ in STARTUP_COLUMNS:
            if not limit.met(startup.get(name, {}).get(bench, {}).get(figure)):
                problems.append(f"{name} start-up {heading}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block testbenches at the crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--command", help="the command to name on the page")
    args = parser.parse_args(argv)
    command = args.command or " ".join(["python3", "tools/crossings.py", *(argv or sys.argv[1:])])
    out = Path(args.out)
    (ROOT / out).mkdir(parents=True, exist_ok=True)

    # write and check the configuration with the passive corners
    generated = out / "crossings.toml"
    (ROOT / generated).write_text(generated_config(CONFIG))
    check = subprocess.run(["signoff", "validate", str(generated)], cwd=ROOT,
                           capture_output=True, text=True)
    if check.returncode != 0:
        print(f"crossings: error: {generated} is not valid\n{check.stdout}{check.stderr}",
              file=sys.stderr)
        return 1
    config_of = {condition.name: str(generated) if condition.generated else CONFIG
                 for condition in CONDITIONS}

    # run the block testbenches at every crossing
    def fast(condition):
        return run_sim(config_of[condition.name], FAST_BENCHES, condition,
                       out / condition.name)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(fast, CONDITIONS))
    results = {condition.name: figures for condition, (figures, _) in zip(CONDITIONS, outcomes)}
    netlists = set().union(*(found for _, found in outcomes))

    # start up at the two worst crossings
    try:
        picks = pick_worst(results)
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    progress(f"start-up at {picks[0]} and {picks[1]}")
    by_name = {condition.name: condition for condition in CONDITIONS}

    def slow(name):
        return run_sim(config_of[name], ["startup"], by_name[name], out / f"{name}_startup")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        started = list(pool.map(slow, picks))
    startup = {name: figures for name, (figures, _) in zip(picks, started)}
    netlists |= set().union(*(found for _, found in started))

    # write the page
    table = ROOT / args.table
    table.write_text(render(results, netlists, startup, picks, design_statement(), command))
    progress(f"wrote {table.relative_to(ROOT)}")
    problems = missed(results, startup, picks)
    for problem in problems:
        progress(f"missed or absent: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
