#!/usr/bin/env python3
"""Antenna markers of the kit's deck."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "antenna.drc"
TIMEOUT_S = 600


class AntennaError(Exception):
    pass


def progress(message):
    print(f"antenna: {message}", file=sys.stderr, flush=True)


def kit_deck(pdk_root):
    if not pdk_root:
        raise AntennaError("PDK_ROOT is not set")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise AntennaError(f"no IHP SG13G2 antenna deck under {pdk_root}")
    return deck


def rule_of(category):
    """Rule key of a report category, 'Ant.b_Metal2' giving ant_b."""
    match = re.fullmatch(r"'?Ant\.([a-z])(_\w+)?'?", category.strip())
    if not match:
        raise AntennaError(f"unknown report category {category!r}")
    return f"ant_{match.group(1)}"


def read_report(path, cell):
    """Markers of each rule in a .lyrdb, with every rule that the deck wrote at zero."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"cannot read the report {path}: {error}") from error
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report database")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"{path} reports cell {root.findtext('top-cell')!r}, not {cell}")

    # the deck names every rule it ran as a category, so a report without them is cut short
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"{path} has no categories or no items")
    counts = {}
    for category in categories.findall("category"):
        counts.setdefault(rule_of(category.findtext("name", "")), 0)
    if "ant_a" not in counts or "ant_b" not in counts:
        raise AntennaError(f"{path} lists no Ant.a or Ant.b rule")
    for item in items.findall("item"):
        rule = rule_of(item.findtext("category", ""))
        if rule not in counts:
            raise AntennaError(f"{path} has a marker of unlisted rule {rule}")
        counts[rule] += 1
    return counts


def run_deck(deck, gds, cell, folder, timeout):
    """Run the deck on one cell on one thread, returning its report's counts."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"no layout file {gds}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{gds.stem}.{cell}.antenna.lyrdb"
    log = folder / f"{gds.stem}.{cell}.antenna.log"
    report.unlink(missing_ok=True)

    # Give the report as an absolute path, because the deck resolves a relative one
    # against the layout's folder.
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    progress(f"running the antenna deck on {gds.name}, cell {cell}")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, cwd=folder)
    except subprocess.TimeoutExpired as error:
        raise AntennaError(f"the antenna deck ran over {timeout} s on {cell}") from error
    except OSError as error:
        raise AntennaError(f"cannot run klayout: {error}") from error

    # KLayout exits 0 when the report cannot be saved, so its log is read too.
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.startswith("ERROR")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise AntennaError(f"the antenna deck failed on {cell}: {first} (log {log})")
    if not report.is_file():
        raise AntennaError(f"the antenna deck wrote no report for {cell} (log {log})")
    counts = read_report(report, cell)
    progress(f"{cell}: {sum(counts.values())} markers in {report}")
    return counts


def measure(pairs, pdk_root, folder, timeout=TIMEOUT_S):
    deck = kit_deck(pdk_root)
    totals = {}
    for gds, cell in pairs:
        for rule, count in run_deck(deck, gds, cell, folder, timeout).items():
            totals[rule] = totals.get(rule, 0) + count
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="antenna markers of GDS cells, summed")
    parser.add_argument("layouts", nargs="+", metavar="GDS CELL",
                        help="pairs of a GDS file and its top cell")
    parser.add_argument("--out", help="folder for the reports and logs "
                        "(default: $SIGNOFF_DIR, else a temporary folder)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S,
                        help="seconds for each cell's run")
    args = parser.parse_args(argv)
    if len(args.layouts) % 2:
        parser.error("give each GDS file with its top cell")
    pairs = list(zip(args.layouts[0::2], args.layouts[1::2]))

    try:
        folder = args.out or os.environ.get("SIGNOFF_DIR")
        if folder:
            totals = measure(pairs, os.environ.get("PDK_ROOT"), folder, args.timeout)
        else:
            with tempfile.TemporaryDirectory(prefix="antenna-") as scratch:
                totals = measure(pairs, os.environ.get("PDK_ROOT"), scratch, args.timeout)
    except AntennaError as error:
        print(f"antenna: error: {error}", file=sys.stderr)
        return 2

    print(f"antenna_markers = {sum(totals.values())}")
    for rule in sorted(totals):
        print(f"{rule}_markers = {totals[rule]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
