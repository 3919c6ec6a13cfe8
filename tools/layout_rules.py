#!/usr/bin/env python3
"""Latch-up and wide-line spacing rules."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as kdb

TECH = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech"

# metals come from the stream map, the front-end layers from the layer properties
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]
FRONT_END = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing",
             "PWell.block", "DigiSub.drawing", "IND.drawing"]

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


class SpacingRule:
    """Space beside a line wider than width_um over a parallel run above run_um."""

    def __init__(self, name, layers, width_um, run_um, space_um, excluded=None):
        self.name = name
        self.layers = layers
        self.width_um = width_um
        self.run_um = run_um
        self.space_um = space_um
        self.excluded = excluded


SPACING_RULES = [
    SpacingRule("m1_wide_space", ["Metal1"], 0.30, 1.0, 0.22),
    SpacingRule("m1_very_wide_space", ["Metal1"], 10.0, 10.0, 0.60),
    SpacingRule("mx_wide_space", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    SpacingRule("mx_very_wide_space", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    SpacingRule("tm2_wide_space", ["TopMetal2"], 5.0, 50.0, 5.0, excluded="IND.drawing"),
]


def progress(message):
    print(f"layout_rules: {message}", file=sys.stderr, flush=True)


def kit_tech(pdk_root):
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    tech = Path(pdk_root) / TECH
    if not tech.is_dir():
        raise RuleError(f"no IHP SG13G2 KLayout technology under {pdk_root}")
    return tech


def read_stream_map(path):
    """Drawn (NET) layer and datatype of each metal in the kit's stream map."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    layers = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#") and "NET" in fields[1].split(","):
            layers[fields[0]] = (int(fields[2]), int(fields[3]))
    return layers


def read_layer_properties(path):
    """Layer and datatype of each named layer in the kit's .lyp file."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
    return layers


def kit_layers(pdk_root):
    tech = kit_tech(pdk_root)
    stream = read_stream_map(tech / "sg13g2.map")
    properties = read_layer_properties(tech / "sg13g2.lyp")
    layers = {}
    for name in METALS:
        if name not in stream:
            raise RuleError(f"the kit's stream map has no drawn {name}")
        layers[name] = stream[name]
    for name in FRONT_END:
        if name not in properties:
            raise RuleError(f"the kit's layer properties have no {name}")
        layers[name] = properties[name]
    return layers


def load_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path} has no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    region = kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def circle(radius):
    """Polygon inscribed in a circle of radius (dbu), with vertices on the axes."""
    points = [kdb.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS))),
                        int(round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))))
              for k in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def latchup_violations(layout, cell, regions):
    """N+ areas outside NWell with any part farther than 20 um from a substrate tie."""
    extent = kdb.Region(cell.bbox())
    digisub = regions["DigiSub.drawing"]
    pwell = extent - regions["PWell.block"] - regions["NWell.drawing"]
    pwell -= digisub - digisub.sized(-1)

    # derive N+ areas and substrate ties
    active = regions["Activ.drawing"]
    nplus = (active - (regions["pSD.drawing"] + regions["nSD.block"])) & pwell
    ties = (active & regions["pSD.drawing"]) & pwell

    # grow the ties by the reach, Euclidean
    # Any part of an N+ area beyond the reach fails it. The kit's deck fails only
    # an area that touches no grown tie, so it passes a long strip that this flags.
    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM))).merged()
    beyond = nplus - reach
    failing = nplus.overlapping(beyond)
    progress(f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties, "
             f"{failing.count()} with a part beyond {TIE_REACH_UM:g} um")
    return failing.count()


def spacing_violations(layout, regions, rule):
    """Gaps under the rule's space between any line and a wide part."""
    half = to_dbu(layout, rule.width_um / 2)
    space = to_dbu(layout, rule.space_um)
    run = to_dbu(layout, rule.run_um) + 1
    total = 0
    for name in rule.layers:
        metal = regions[name]
        candidates = metal - regions[rule.excluded] if rule.excluded else metal

        # keep only parts wider than the rule's width
        wide = candidates.sized(-half).sized(half) & candidates

        # Check without shielding, because a wide line's own edges shield it from
        # a neighbour that is wide too. The kit's deck misses two wide lines this way.
        pairs = metal.separation_check(wide, space, False, kdb.Region.Euclidian, None, run,
                                       None, False)

        # count each gap once, though both of its sides can be wide
        gaps = pairs.polygons().merged().count()
        progress(f"{rule.name}: {name} has {metal.count()} shapes, {wide.count()} wide parts, "
                 f"{gaps} gaps under {rule.space_um:g} um")
        total += gaps
    return total


def measure(path, cell_name, pdk_root):
    layers = kit_layers(pdk_root)
    layout, cell = load_cell(path, cell_name)
    progress(f"reading {path}, cell {cell_name}, {layout.dbu:g} um a unit")
    regions = {name: flat_region(layout, cell, layer) for name, layer in layers.items()}
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {cell_name} has no shape on any layer that the rules read")

    counts = {"lu_b_violations": latchup_violations(layout, cell, regions)}
    for rule in SPACING_RULES:
        counts[f"{rule.name}_violations"] = spacing_violations(layout, regions, rule)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="lna_core")
    args = parser.parse_args(argv)
    try:
        counts = measure(args.gds, args.cell, os.environ.get("PDK_ROOT"))
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
