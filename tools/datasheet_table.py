#!/usr/bin/env python3
"""Results table of the datasheet and the README from a signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by tools/datasheet_table.py from a signoff run; do not edit by hand -->"
END = "<!-- end of results table -->"

# what each bench simulates
SOURCES = {
    "sp": "extracted core",
    "noise": "extracted core",
    "sp_package": "extracted core, package model",
    "startup": "extracted core, search co-simulated",
    "startup_iref_late": "extracted core, search co-simulated",
    "drift": "schematic DAC, extracted core",
    "hold_edge": "schematic DAC, extracted core",
    "dac_ramp": "schematic DAC, extracted core",
    "comparator": "schematic",
    "model": "model against extracted core",
    "iip3": "extracted core",
    "sar_tb": "RTL in Icarus",
    "sar_flow": "routed logic",
    "layout_rules": "drawn core",
    "layout_antenna": "drawn core",
}


# benches that run once, with no corner
ONCE = {"sar_tb", "sar_flow", "layout_rules", "layout_antenna"}


class TableError(Exception):
    pass


def read_rows(configuration):
    """Every [[spec]] of a configuration and of the files that it includes."""
    path = Path(configuration)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    rows = []
    included = data.get("include")
    if included:
        for name in [included] if isinstance(included, str) else included:
            rows += read_rows(Path(name))
    return rows + data.get("spec", [])


def read_values(path):
    """Values of each row, keyed by row name, as lists of (where, value)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: row {record.get('row')!r} has value {record.get('value')!r}") from error
            if not math.isfinite(value):
                raise TableError(f"{path}: row {record['row']!r} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = ", ".join(parts) if parts else "printed"
    return text + (" (stretch)" if row.get("stretch") else "")


def status(row, found):
    low = min(value for _, value in found)
    high = max(value for _, value in found)
    met = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
    if "min" not in row and "max" not in row:
        return "printed"
    if met:
        return "met"
    return "unmet (stretch)" if row.get("stretch") else "unmet"


def build_table(rows, values):
    lines = ["| Figure | Limit | Min | Typ (tt) | Max | Unit | Run | Simulated | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    unmet = []
    for row in rows:
        name = row["name"]
        if name not in values:
            lines.append(f"| {row['about']} | {limit_text(row)} | | | | {row.get('unit', '')} "
                         f"| `{row['figure'].split('.')[0]}` | | not run |")
            unmet.append(name)
            continue
        found = values[name]
        typical = [value for where, value in found if where == "tt"]
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {name}: no source is known for bench {bench}")
        low = min(value for _, value in found)
        high = max(value for _, value in found)
        state = status(row, found)
        if state.startswith("unmet"):
            unmet.append(name)
        if bench in ONCE:
            where = "once"
        else:
            where = f"{len(found)} runs" if len(found) > 1 else found[0][0]
        lines.append(f"| {row['about']} | {limit_text(row)} | {number(low)} "
                     f"| {number(typical[0]) if typical else ''} | {number(high)} | {row.get('unit', '')} "
                     f"| `{bench}`, {where} | {SOURCES[bench]} | {state} |")
    return "\n".join(lines) + "\n", unmet


def replace_between_markers(path, text):
    path = Path(path)
    content = path.read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.DOTALL)
    if len(pattern.findall(content)) != 1:
        raise TableError(f"{path}: expected one pair of results-table markers")
    path.write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}{END}", content))
    print(f"datasheet_table: wrote the table into {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/lorikeet_rx.toml"))
    parser.add_argument("--values", type=Path, default=Path("build/signoff/lorikeet_rx/spec/values.csv"))
    parser.add_argument("documents", type=Path, nargs="*", help="files with the table's markers")
    args = parser.parse_args()

    try:
        print(f"datasheet_table: reading {args.values}")
        table, unmet = build_table(read_rows(args.config), read_values(args.values))
        for document in args.documents:
            replace_between_markers(document, table)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    if not args.documents:
        print(table, end="")
    print(f"datasheet_table: unmet or not run: {', '.join(unmet) if unmet else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
