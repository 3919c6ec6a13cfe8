#!/usr/bin/env python3
# LNA core layout

import json
import os
import subprocess
from pathlib import Path

import gdstk

# device sizes, as in spice/lna_core.spice (um)
MOS = {
    "m1": dict(w=2.0, l=0.3, ng=1, count=100),
    "m1r": dict(w=2.0, l=0.3, ng=1, count=10),
    "m2": dict(w=12.0, l=0.35, ng=6, count=10),
    "m2r": dict(w=12.0, l=0.35, ng=6, count=1),
}
# MIM plates (w, l) of each capacitor, top plate net first
# An empty plate list leaves a capacitor of the device row out of the drawing.
MIM = {
    "c0": ("RFIN", "PADG", [(57.7, 57.7)]),
    "c1": ("PADG", "VSS", [(5.2, 5.2)]),
    "c2": ("G1", "VSS", [(7.0, 7.0)]),
    "c3": ("S2", "VSS", [(57.7, 57.7)] * 4),
    "c4": ("D1", "G2", [(30.5, 30.5)]),
    "c5": ("D2", "RFOUT", [(27.03, 27.03)]),
    "c6": ("RFOUT", "VSS", [(27.03, 27.03)]),
    "cb1": ("VB1", "VSS", [(36.5, 36.5)]),
    "cb2": ("VB2", "VSS", [(36.5, 36.5)]),
    "crep": ("REP", "VSS", [(25.8, 25.8)]),
    "cref": ("REF", "VSS", [(25.8, 25.8)]),
    "cdec": ("VDDRF", "VSS", [(57.7, 57.7)] * 8),
}
# resistors: kind, w, l, top head net, bottom head net
RES = {
    "rb1": ("rhigh", 0.5, 10.0, "VB1", "G1"),
    "rb2": ("rhigh", 0.5, 6.0, "VB2", "G2"),
    "rdr": ("rppd", 10.0, 0.5, "S2R", "S2RD"),
}
# Rref and Rrep, two segments each (w, l)
RREF = (1.0, 5.0)
RREP = (1.0, 4.995)

# M1 array: rows of active units between two dummies, with the
# active columns of M1r's units in each row (common centroid)
M1_ROWS = 5
M1R_COLUMNS = [(2, 13), (6, 17), (5, 16), (4, 15), (8, 19)]

# floorplan, left to right
DEVICE_ROW = ["c1", "c2", "cb1", "rb1", "m1_array", "rdr", "c4",
              "m2_row", "rb2", "r_sense", "cb2", "crep", "cref"]
# plate rows above the channel, bottom to top, where "key:n" takes the next n
# plates of a capacitor and a bare key the rest. Only the first row reaches
# the channel. Each upper row is right-aligned on the one below, so a
# capacitor that ends both rows joins on TopMetal1 straight up.
PLATE_ROWS = [
    ["c0", "c3", "c5", "c6", "cdec:1"],
    ["cdec"],
]
# channel tracks, bottom to top
TRACKS = ["VSS", "S2RD", "S2R", "S1", "VDD", "REF", "REP", "VB2",
          "VB1", "G1", "G2", "D1", "PADG", "D2", "RFOUT", "S2", "VSS_TOP"]
PORTS = ["RFIN", "PADG", "G1", "S1", "D1", "S2", "D2", "RFOUT", "VB1", "VB2",
         "REP", "REF", "VDDRF", "VDD", "VSS"]

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

# layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

GAP = 3.0
TRACK_WIDTH = 1.0
TRACK_PITCH = 2.0
CAP_GAP = 4.0


def name_of(pcell, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{pcell}_{text}".replace(".", "p")


def um(value):
    return f"{value:g}u"


class Kit:
    """PCell variants that the drawing asks for, made in one KLayout run."""

    def __init__(self, library):
        self.library = library
        self.wanted = {}
        self.cells = {}
        self.placements = []

    def want(self, pcell, **params):
        text = {key: um(value) if isinstance(value, float) else str(value)
                for key, value in params.items()}
        name = name_of(pcell, text)
        self.wanted[name] = {"pcell": pcell, "params": text}
        return name

    def generate(self):
        folder = BUILD / "cells"
        folder.mkdir(parents=True, exist_ok=True)
        listing = folder / "cells.json"
        listing.write_text(json.dumps(self.wanted, indent=1, sort_keys=True))
        environment = dict(os.environ)
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        environment["KLAYOUT_PATH"] = str(kit / "libs.tech" / "klayout")
        print(f"lna_core: {len(self.wanted)} kit cells through KLayout", flush=True)
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                        "-rd", f"cells={listing}", "-rd", f"out={folder}"],
                       check=True, env=environment, stdout=subprocess.DEVNULL)
        for name in self.wanted:
            source = gdstk.read_gds(str(folder / f"{name}.gds"))
            cell = [c for c in source.cells if c.name == name][0]
            self.library.add(cell)
            self.cells[name] = cell
        for cell, name, x, y in self.placements:
            cell.add(gdstk.Reference(self.cells[name], (x, y)))

    def metal1(self, name):
        boxes = []
        for polygon in self.cells[name].polygons:
            if (polygon.layer, polygon.datatype) == METAL[1]:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
        return sorted(boxes, key=lambda box: (box[1], box[0]))


class Canvas:
    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell

    def place(self, name, x, y):
        self.kit.placements.append((self.cell, name, x, y))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((round(x0, 3), round(x1, 3)))
        y0, y1 = sorted((round(y0, 3), round(y1, 3)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METAL[level], x0, y0, x1, y1)

    def vias(self, level, x0, y0, x1, y1, side=None):
        """Fill a box with vias of one level, the metal enclosure kept inside the box."""
        if level == 5:
            size, space, margin = 0.42, 0.42, 0.42
        else:
            size, space, margin = 0.19, 0.29, 0.05
        side = margin if side is None else side
        columns = int((x1 - x0 - 2 * side + space + 1e-6) // (size + space))
        rows = int((y1 - y0 - 2 * margin + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"via{level} does not fit in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
        bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
        # snap to the 5 nm grid
        left = round(round(left / 0.005) * 0.005, 3)
        bottom = round(round(bottom / 0.005) * 0.005, 3)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(VIA[level], x, y, x + size, y + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=LABEL))


class Block(Canvas):
    """A device group in its own cell, with the M3 stubs that leave through its top."""

    def __init__(self, kit, name):
        super().__init__(kit, kit.library.new_cell(name))
        self.exits = []
        self.left = self.right = self.top = 0.0

    def exit(self, net, x0, x1, y):
        self.exits.append((net, x0, x1, y))

    def ring(self, x0, y0, x1, y1):
        """Substrate tie ring of ptap1 strips around the inner box."""
        side = 0.78
        gap = 0.5
        across = self.kit.want("ptap1", w=round(x1 - x0 + 2 * side, 3), l=side)
        upright = self.kit.want("ptap1", w=side, l=round(y1 - y0 - 2 * gap, 3))
        self.place(across, x0 - side, y0 - side)
        self.place(across, x0 - side, y1)
        self.place(upright, x0 - side, y0 + gap)
        self.place(upright, x1, y0 + gap)
        inner = 0.14
        self.metal(1, x0 - side + inner, y0 - side + inner, x1 + side - inner, y0 - inner)
        self.metal(1, x0 - side + inner, y1 + inner, x1 + side - inner, y1 + side - inner)
        self.metal(1, x0 - side + inner, y0 - side + inner, x0 - inner, y1 + side - inner)
        self.metal(1, x1 + inner, y0 - side + inner, x1 + side - inner, y1 + side - inner)


def mos_geometry(size):
    pitch = size["l"] + 0.38
    finger = size["w"] / size["ng"]
    strips = [0.15 + k * pitch for k in range(size["ng"] + 1)]
    gates = [(0.34 + j * pitch, 0.34 + j * pitch + size["l"]) for j in range(size["ng"])]
    width = size["ng"] * pitch + 0.3
    return finger, strips, gates, width


def m1_array(kit):
    """M1 and M1r units in rows between dummies, row buses on Metal2, trunks on Metal3."""
    size = MOS["m1"]
    unit = kit.want("nmos", w=size["w"], l=size["l"], ng=1)
    height, strips, gates, width = mos_geometry(dict(size, ng=1))
    active_columns = (size["count"] + MOS["m1r"]["count"]) // M1_ROWS
    assert active_columns * M1_ROWS == size["count"] + MOS["m1r"]["count"]
    assert sum(len(columns) for columns in M1R_COLUMNS) == MOS["m1r"]["count"]
    columns = active_columns + 2
    column_pitch = 1.6

    # M1r's centroid must sit on the array's
    placed = [(row, column) for row, chosen in enumerate(M1R_COLUMNS) for column in chosen]
    centre = ((M1_ROWS - 1) / 2, (active_columns - 1) / 2)
    for axis in (0, 1):
        mean = sum(place[axis] for place in placed) / len(placed)
        assert abs(mean - centre[axis]) < 1e-9, "M1r is off the array's centroid"
    bus = {}
    top_buses = ["G1", "VB1", "D1", "S2RD"]
    bottom_buses = ["S1"]
    for k, net in enumerate(top_buses):
        bus[net] = height + 0.9 + 0.8 * k
    for k, net in enumerate(bottom_buses):
        bus[net] = -1.0 - 0.8 * k
    row_pitch = bus[top_buses[-1]] + 0.5 - bus[bottom_buses[-1]] + 0.4
    gate_right = gates[0][1]
    block = Block(kit, "m1_array")
    block.strips = (unit, strips)

    # ring hugging the dummies, trunks outside it
    right_edge = (columns - 1) * column_pitch + width
    ring = (-0.82, bus[bottom_buses[-1]] - 0.42, right_edge + 0.82,
            (M1_ROWS - 1) * row_pitch + bus[top_buses[-1]] + 0.5 + 0.6)
    block.ring(*ring)
    trunks = {"G1": -3.2, "VB1": -4.8}
    for k, net in enumerate(["D1", "S1", "S2RD"]):
        trunks[net] = ring[2] + 0.78 + 0.8 + 1.6 * k

    spans = {}
    for row in range(M1_ROWS):
        base = row * row_pitch
        for column in range(columns):
            left = column * column_pitch
            block.place(unit, left, base)
            block.rect(GATPOLY, left, base + height + 0.16, left + gate_right, base + height + 0.46)
            block.rect(CONT, left + 0.07, base + height + 0.23, left + 0.23, base + height + 0.39)
            if column in (0, columns - 1):
                # dummy with every terminal on the ring
                outer = ring[0] - 0.5 if column == 0 else ring[2] + 0.5
                block.metal(1, left + 0.02, base + height + 0.23, left + 0.28, base + height + 0.75)
                block.metal(1, left + 0.75, base + height, left + 0.91, base + height + 0.75)
                block.metal(1, min(outer, left + 0.02), base + height + 0.5,
                            max(outer, left + 0.91), base + height + 0.75)
                block.metal(1, left + 0.07, base - 0.45, left + 0.23, base)
                block.metal(1, min(outer, left + 0.07), base - 0.45,
                            max(outer, left + 0.23), base - 0.2)
                continue
            replica = (column - 1) in M1R_COLUMNS[row]
            nets = ("VB1", "S2RD", "S1") if replica else ("G1", "D1", "S1")
            gate_net, drain_net, source_net = nets
            # gate stub up to its bus
            top = base + bus[gate_net] + 0.25 + 0.145
            block.metal(1, left + 0.02, base + height + 0.23, left + 0.28, top)
            block.vias(1, left + 0.02, top - 0.29, left + 0.28, top, side=0.03)
            # drain stub up to its bus
            centre = base + bus[drain_net] + 0.25
            block.metal(1, left + 0.75, base + height, left + 0.91, centre + 0.145)
            block.metal(1, left + 0.715, centre - 0.145, left + 0.945, centre + 0.145)
            block.vias(1, left + 0.715, centre - 0.145, left + 0.945, centre + 0.145, side=0.02)
            # source stub down to its bus
            centre = base + bus[source_net] + 0.25
            block.metal(1, left + 0.07, centre - 0.145, left + 0.23, base)
            block.metal(1, left + 0.035, centre - 0.145, left + 0.265, centre + 0.145)
            block.vias(1, left + 0.035, centre - 0.145, left + 0.265, centre + 0.145, side=0.02)
            for net in nets:
                low, high = spans.get((row, net), (left, left + 1.0))
                spans[(row, net)] = (min(low, left), max(high, left + 1.0))

    # row buses out to the trunks
    lowest = {}
    for (row, net), (low, high) in spans.items():
        bottom = row * row_pitch + bus[net]
        trunk = trunks[net]
        if trunk < low:
            block.metal(2, trunk, bottom, high, bottom + 0.5)
        else:
            block.metal(2, low, bottom, trunk + 1.0, bottom + 0.5)
        block.vias(2, trunk, bottom, trunk + 1.0, bottom + 0.5)
        lowest[net] = min(lowest.get(net, bottom), bottom)
    top = ring[3] + 0.78
    for net, trunk in trunks.items():
        block.metal(3, trunk, lowest[net], trunk + 1.0, top)
        block.exit(net, trunk, trunk + 1.0, top)

    # ground from the top of the ring
    middle = right_edge / 2
    block.stack(1, 3, middle - 0.5, ring[3] + 0.14, middle + 0.5, ring[3] + 0.64)
    block.metal(3, middle - 0.5, ring[3] + 0.14, middle + 0.5, top)
    block.exit("VSS", middle - 0.5, middle + 0.5, top)
    block.left = min(trunks.values())
    block.right = max(trunks.values()) + 1.0
    block.top = top
    return block


def m2_row(kit):
    """M2 units side by side, M2r beside them, gates joined along the top."""
    size = MOS["m2"]
    unit = kit.want("nmos", w=size["w"], l=size["l"], ng=size["ng"])
    height, strips, gates, width = mos_geometry(size)
    unit_pitch = width + 0.72
    groups = [("G2", "D2", "S2", [unit_pitch * k for k in range(size["count"])])]
    replica_left = unit_pitch * size["count"] + 1.6
    groups.append(("VB2", "REP", "S2R",
                   [replica_left + unit_pitch * k for k in range(MOS["m2r"]["count"])]))
    block = Block(kit, "m2_row")
    block.strips = (unit, strips)
    last_right = groups[-1][3][-1] + width
    ring = (-2.4, -1.82, last_right + 2.4, height + 2.3)
    block.ring(*ring)
    top = ring[3] + 0.78
    middle_stub = strips[len(strips) // 2 if (len(strips) // 2) % 2 else len(strips) // 2 - 1]

    for group, (gate_net, drain_net, source_net, lefts) in enumerate(groups):
        first, last = lefts[0], lefts[-1]
        for left in lefts:
            block.place(unit, left, 0)
            for g0, g1 in gates:
                centre = left + (g0 + g1) / 2
                block.rect(CONT, centre - 0.08, height + 0.27, centre + 0.08, height + 0.43)
            block.rect(GATPOLY, left + gates[0][0], height + 0.12, left + gates[-1][1], height + 0.5)
            for k, centre in enumerate(strips):
                centre += left
                if k % 2 == 0:
                    block.metal(1, centre - 0.08, -0.4, centre + 0.08, 0.0)
                else:
                    block.metal(1, centre - 0.145, 0.0, centre + 0.145, height)
                    block.vias(1, centre - 0.145, 0.0, centre + 0.145, height)
                    block.metal(2, centre - 0.145, 0.0, centre + 0.145, height + 0.8)
            # source and drain stubs through the top
            source = left + strips[0]
            block.vias(2, source - 0.25, -1.0, source + 0.25, -0.4)
            block.metal(3, source - 0.25, -1.0, source + 0.25, top)
            block.exit(source_net, source - 0.25, source + 0.25, top)
            drain = left + middle_stub
            block.vias(2, drain - 0.25, height + 0.7, drain + 0.25, height + 1.5)
            block.metal(3, drain - 0.25, height + 0.7, drain + 0.25, top)
            block.exit(drain_net, drain - 0.25, drain + 0.25, top)
        # buses of the group
        low = first + strips[0] - 0.4
        high = last + strips[-1] + 0.4
        block.metal(1, low, -1.0, high, -0.4)
        block.metal(2, low, -1.0, high, -0.4)
        block.vias(1, low, -1.0, high, -0.4)
        drains = strips[1::2]
        block.metal(2, first + drains[0] - 0.145, height + 0.7, last + drains[-1] + 0.145, height + 1.5)
        if group == 0:
            pad = (first - 1.6, first - 0.9)
            bar = (pad[0], last + gates[-1][1])
        else:
            pad = (last + width + 0.9, last + width + 1.6)
            bar = (first + gates[0][0], pad[1])
        block.metal(1, bar[0], height + 0.22, bar[1], height + 0.48)
        block.stack(1, 3, pad[0], height - 0.1, pad[1], height + 0.6)
        block.metal(3, pad[0] + 0.1, height - 0.1, pad[1] - 0.1, top)
        block.exit(gate_net, pad[0] + 0.1, pad[1] - 0.1, top)

    # ground from the top of the ring, between M2 and M2r
    middle = (groups[0][3][-1] + width + replica_left) / 2
    block.stack(1, 3, middle - 0.5, ring[3] + 0.14, middle + 0.5, ring[3] + 0.64)
    block.metal(3, middle - 0.5, ring[3] + 0.14, middle + 0.5, top)
    block.exit("VSS", middle - 0.5, middle + 0.5, top)
    block.left = ring[0] - 0.78
    block.right = ring[2] + 0.78
    block.top = top
    return block


def resistor_heads(kind, w, l):
    if kind == "rppd":
        return (0.02, -0.43, w - 0.02, -0.13), (0.02, l + 0.13, w - 0.02, l + 0.43)
    return (0.02, -0.41, w - 0.02, -0.15), (0.02, l + 0.15, w - 0.02, l + 0.41)


def resistor(kit, key):
    """One resistor: top head straight up, bottom head out to the right and up."""
    kind, w, l, top_net, bottom_net = RES[key]
    name = kit.want(kind, w=w, l=l)
    block = Block(kit, key)
    block.check = [(name, resistor_heads(kind, w, l))]
    bottom_head, top_head = resistor_heads(kind, w, l)
    top = top_head[3] + 1.0
    block.place(name, 0, 0)
    x0, y0, x1, y1 = top_head
    y1 = max(y1, y0 + 0.36)
    stub = min(x1 - x0, 1.0)
    block.stack(1, 3, x0, y0, x0 + stub, y1)
    block.metal(3, x0, y0, x0 + stub, top)
    block.exit(top_net, x0, x0 + stub, top)
    x0, y0, x1, y1 = bottom_head
    y0 = min(y0, y1 - 0.36)
    block.metal(1, x0, y0, x1, y1)
    block.vias(1, x0, y0, x0 + min(x1 - x0, 1.0), y1)
    block.metal(2, x0, y0, w + 1.1, y1)
    block.vias(2, w + 0.6, y0, w + 1.1, y1)
    block.metal(3, w + 0.6, y0, w + 1.1, top)
    block.exit(bottom_net, w + 0.6, w + 1.1, top)
    block.left = -0.2
    block.right = w + 1.1
    block.top = top
    return block


def r_sense(kit):
    """Rref and Rrep as A B B A between two dummies."""
    segments = [RREF, RREF, RREP, RREP, RREF, RREF]
    spacing = 2.4
    block = Block(kit, "r_sense")
    block.check = []
    head_sets = []
    for k, (w, l) in enumerate(segments):
        name = kit.want("rppd", w=w, l=l)
        block.place(name, k * spacing, 0)
        pair = resistor_heads("rppd", w, l)
        block.check.append((name, pair))
        head_sets.append([(x0 + k * spacing, y0, x1 + k * spacing, y1) for x0, y0, x1, y1 in pair])
    top = max(h[1][3] for h in head_sets) + 1.4
    lowest = min(h[0][1] for h in head_sets)
    bar = (lowest - 0.9, lowest - 0.5)

    # dummies to ground
    for k in (0, 5):
        x0, _, x1, _ = head_sets[k][0]
        block.metal(1, x0, bar[0], x1, head_sets[k][1][3])
    block.metal(1, head_sets[0][0][0], bar[0], head_sets[5][0][2], bar[1])
    x0, _, x1, _ = head_sets[0][0]
    block.stack(1, 3, x0, bar[0], x1, bar[1])
    block.metal(3, x0 + 0.2, bar[0], x1 - 0.2, top)
    block.exit("VSS", x0 + 0.2, x1 - 0.2, top)
    # REPM joins the Rrep segments, REFM runs over them on Metal2
    a, b = head_sets[2][1], head_sets[3][1]
    block.metal(1, a[0], a[1], b[2], b[3])
    for k in (1, 4):
        block.stack(1, 2, *head_sets[k][1])
    a, b = head_sets[1][1], head_sets[4][1]
    block.metal(2, a[0], a[1], b[2], a[3])
    # VDD joins the first segments, the ends go up
    a, b = head_sets[1][0], head_sets[2][0]
    block.metal(1, a[0], a[1], b[2], a[3])
    for k, net in [(1, "VDD"), (3, "REP"), (4, "REF")]:
        x0, y0, x1, y1 = head_sets[k][0]
        block.stack(1, 3, x0, y0, x1, y1)
        block.metal(3, x0 + 0.2, y0, x1 - 0.2, top)
        block.exit(net, x0 + 0.2, x1 - 0.2, top)
    block.left = head_sets[0][0][0] - 0.2
    block.right = head_sets[5][0][2] + 0.2
    block.top = top
    return block


class Capacitor:
    def __init__(self, kit, key, index):
        self.key = key
        self.index = index
        self.top_net, self.bottom_net, plates = MIM[key]
        self.w, self.l = plates[index]
        self.name = kit.want("cmim", w=self.w, l=self.l)
        self.x = self.y = 0.0

    @property
    def m5(self):
        return (self.x - 0.6, self.y - 0.6, self.x + self.w + 0.6, self.y + self.l + 0.6)

    @property
    def tm1(self):
        return (self.x + 0.5, self.y + 0.5, self.x + self.w - 0.5, self.y + self.l - 0.5)


def capacitors(kit, key):
    return [Capacitor(kit, key, k) for k in range(len(MIM[key][2]))]


def plate_rows(kit):
    taken = {}
    rows = []
    for entries in PLATE_ROWS:
        row = []
        for entry in entries:
            key, _, count = entry.partition(":")
            first = taken.get(key, 0)
            taken[key] = first + int(count) if count else len(MIM[key][2])
            row += [Capacitor(kit, key, k) for k in range(first, taken[key])]
        rows.append(row)
    for key in MIM:
        if key not in DEVICE_ROW and taken.get(key) != len(MIM[key][2]):
            raise SystemExit(f"lna_core: {key} has {len(MIM[key][2])} plates, "
                             f"the plate rows place {taken.get(key, 0)}")
    return rows


class Channel:
    """Horizontal Metal4 tracks between the device row and the plates above."""

    SPACE = {3: 0.4, 5: 0.6, 6: 1.8}

    def __init__(self, canvas, bottom):
        self.canvas = canvas
        self.track = {net: bottom + 1.0 + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
        self.top = self.track[TRACKS[-1]] + TRACK_WIDTH
        self.claims = []
        self.reach = {}

    def y(self, net):
        return self.track[net]

    def touch(self, net, x0, x1):
        low, high = self.reach.get(net, (x0, x1))
        self.reach[net] = (min(low, x0), max(high, x1))

    def free(self, level, net, box):
        space = self.SPACE[level]
        for other in self.claims:
            if other[0] != level or other[1] == net:
                continue
            o = other[2]
            if box[0] < o[2] + space and o[0] < box[2] + space and box[1] < o[3] + space and o[1] < box[3] + space:
                return False
        return True

    def claim(self, level, net, box):
        if not self.free(level, net, box):
            raise ValueError(f"channel: {net} on level {level} at {box} clashes")
        self.claims.append((level, net, box))

    def stub(self, net, x0, x1, y):
        """Metal3 from a block's top up to its track."""
        track = self.y(net)
        self.claim(3, net, (x0, y, x1, track + TRACK_WIDTH))
        self.canvas.metal(3, x0, y, x1, track + TRACK_WIDTH)
        self.canvas.vias(3, x0, track, x1, track + TRACK_WIDTH)
        self.touch(net, x0, x1)

    def tab(self, net, plate, from_above, low, high, preferred):
        """Plate edge (TopMetal1 box, or Metal5 box of a bottom plate) to a track."""
        level, box = plate
        track = self.y(net)
        centre = track + TRACK_WIDTH / 2
        if from_above:
            y0, y1 = centre - 1.05, box[1] + 1.0
        else:
            y0, y1 = box[3] - 1.0, centre + 1.05
        low, high = max(low, box[0]), min(high, box[2])

        def shapes(x):
            pad = (x + 0.32, centre - 0.73, x + 1.78, centre + 0.73)
            if level == 6:
                return [(6, (x, y0, x + 2.1, y1)), (5, pad)]
            return [(5, (pad[0], min(y0, pad[1]), pad[2], max(y1, pad[3])))]

        for step in range(400):
            x = round(preferred + (step // 2) * 0.5 * (1 if step % 2 == 0 else -1), 3)
            if x < low or x + 2.1 > high:
                continue
            if all(self.free(lv, net, shape) for lv, shape in shapes(x)):
                break
        else:
            raise ValueError(f"channel: no room for {net} near {preferred}")
        for lv, shape in shapes(x):
            self.claim(lv, net, shape)
            self.canvas.metal(lv, *shape)
        if level == 6:
            self.canvas.vias(5, x, centre - 1.05, x + 2.1, centre + 1.05)
        pad = (x + 0.32, centre - 0.73, x + 1.78, centre + 0.73)
        self.canvas.vias(4, pad[0], track, pad[2], track + TRACK_WIDTH)
        self.touch(net, pad[0], pad[2])

    def draw_tracks(self, left, right):
        for net, y in self.track.items():
            if net.startswith("VSS"):
                x0, x1 = left, right
            else:
                x0, x1 = self.reach[net]
                x0, x1 = x0 - 0.5, x1 + 0.5
            self.canvas.metal(4, x0, y, x1, y + TRACK_WIDTH)
            self.reach[net] = (x0, x1)
        # ties between the two ground tracks at both ends
        for x in (left, right - 1.0):
            self.canvas.metal(3, x, self.track["VSS"], x + 1.0, self.track["VSS_TOP"] + TRACK_WIDTH)
            self.canvas.vias(3, x, self.track["VSS"], x + 1.0, self.track["VSS"] + TRACK_WIDTH)
            self.canvas.vias(3, x, self.track["VSS_TOP"], x + 1.0, self.track["VSS_TOP"] + TRACK_WIDTH)


def build():
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    kit = Kit(library)
    core = Canvas(kit, library.new_cell("lna_core"))
    makers = {"m1_array": m1_array, "m2_row": m2_row, "r_sense": r_sense}

    # device row, top edges on one line below the channel
    row_top = -GAP
    cursor = 0.0
    blocks = []
    device_caps = []
    for key in DEVICE_ROW:
        if key in MIM:
            for cap in capacitors(kit, key):
                cap.x = cursor + 0.6
                cap.y = row_top - 0.6 - cap.l
                device_caps.append(cap)
                cursor += cap.w + 1.2 + GAP
            continue
        block = makers[key](kit) if key in makers else resistor(kit, key)
        x = cursor - block.left
        y = row_top - block.top
        core.cell.add(gdstk.Reference(block.cell, (x, y)))
        blocks.append((block, x, y))
        cursor = x + block.right + GAP
    width = cursor - GAP

    # channel above the device row
    channel = Channel(core, 0.0)
    for block, x, y in blocks:
        for net, x0, x1, top in block.exits:
            channel.stub(net, x + x0, x + x1, y + top)

    # plate rows above the channel
    rows = plate_rows(kit)
    bottom = channel.top + CAP_GAP
    right = None
    for row in rows:
        cursor = 0.6
        for cap in row:
            cap.x = cursor
            cap.y = bottom
            cursor += cap.w + 1.2 + GAP
        shift = 0.0 if right is None else right - (row[-1].x + row[-1].w)
        for cap in row:
            cap.x = round(cap.x + shift, 3)
        right = row[-1].x + row[-1].w
        bottom += max(cap.l for cap in row) + 1.2 + GAP
        width = max(width, right + 1.2)
    top_caps = rows[0]
    plates = [cap for row in rows for cap in row]

    for cap in device_caps + plates:
        core.place(cap.name, cap.x, cap.y)

    # bottom plates of the device row to the lower ground track
    ground = channel.y("VSS")
    for cap in device_caps:
        if cap.bottom_net == "VSS":
            x0, _, x1, y1 = cap.m5
            channel.claim(5, "VSS", (x0, y1, x1, ground + TRACK_WIDTH + 0.05))
            core.metal(5, x0, y1, x1, ground + TRACK_WIDTH + 0.05)
            core.vias(4, x0 + 0.5, ground, x1 - 0.5, ground + TRACK_WIDTH)

    # plate tabs into the channel
    for cap in device_caps:
        middle = (cap.x + cap.w / 2) - 1.05
        channel.tab(cap.top_net, (6, cap.tm1), False, cap.tm1[0], cap.tm1[2], middle)
        if cap.bottom_net != "VSS":
            channel.tab(cap.bottom_net, (5, cap.m5), False, cap.m5[0], cap.m5[2], middle + 4.0)
    for cap in top_caps:
        middle = (cap.x + cap.w / 2) - 1.05
        if cap.top_net in channel.track:
            channel.tab(cap.top_net, (6, cap.tm1), True, cap.tm1[0], cap.tm1[2], middle)
        if cap.bottom_net != "VSS":
            channel.tab(cap.bottom_net, (5, cap.m5), True, cap.m5[0], cap.m5[2], middle + 4.0)
    channel.draw_tracks(-4.0, width + 4.0)

    # ground sheet: rings round the grounded plates, merged, plus their strips
    # down to the upper ground track. A plain sheet would need slits (Slt.c).
    ground = channel.y("VSS_TOP")
    grounded = [c for c in plates if c.bottom_net == "VSS"]
    sheet = [gdstk.rectangle(c.m5[:2], c.m5[2:]) for c in grounded]
    sheet = gdstk.offset(sheet, 2.2, join="miter")
    sheet += [gdstk.rectangle((c.m5[0], ground - 0.05), (c.m5[2], c.m5[1]))
              for c in grounded if c in top_caps]
    # a band under every upper row, and risers to it from the shorter plates below
    for lower, upper in zip(rows, rows[1:]):
        above = min(c.m5[1] for c in upper)
        sheet.append(gdstk.rectangle((min(c.m5[0] for c in upper), above - 2.2),
                                     (max(c.m5[2] for c in upper), above)))
        sheet += [gdstk.rectangle((c.m5[0], c.m5[3]), (c.m5[2], above - 1.0))
                  for c in lower if c.bottom_net == "VSS" and c.m5[3] < above - 1.0]
    holes = [gdstk.rectangle(c.m5[:2], c.m5[2:]) for c in plates if c.bottom_net != "VSS"]
    holes += [gdstk.rectangle(box[:2], box[2:]) for level, net, box in channel.claims
              if level == 5 and net != "VSS" and box[3] > ground - 0.65]
    holes = gdstk.offset(holes, 1.0, join="miter")
    sheet = gdstk.boolean(sheet, [], "or")
    for polygon in gdstk.boolean(sheet, holes, "not", layer=METAL[5][0], datatype=METAL[5][1]):
        core.cell.add(polygon)
    for cap in grounded:
        if cap in top_caps:
            core.vias(4, cap.m5[0] + 0.5, ground, cap.m5[2] - 0.5, ground + TRACK_WIDTH)

    # plates of one capacitor joined on TopMetal1, along a row and up to the next
    for row in rows + [device_caps]:
        for left, right in zip(row, row[1:]):
            if left.key == right.key:
                middle = (left.y + left.l / 2)
                core.metal(6, left.tm1[2] - 1.0, middle - 5.0, right.tm1[0] + 1.0, middle + 5.0)
    for lower, upper in zip(rows, rows[1:]):
        for key in {cap.key for cap in lower} & {cap.key for cap in upper}:
            below = [cap for cap in lower if cap.key == key][-1]
            over = [cap for cap in upper if cap.key == key][-1]
            low, high = max(below.tm1[0], over.tm1[0]), min(below.tm1[2], over.tm1[2])
            if high - low < 10.0:
                raise SystemExit(f"lna_core: {key} must end both plate rows to join up")
            middle = (low + high) / 2
            core.metal(6, middle - 5.0, below.tm1[3] - 1.0, middle + 5.0, over.tm1[1] + 1.0)

    # port labels
    for net in PORTS:
        if net in channel.reach:
            x0, _ = channel.reach[net]
            core.label(4, net, x0 + 0.5, channel.y(net) + TRACK_WIDTH / 2)
    for cap in plates:
        if cap.index == 0 and cap.top_net in ("RFIN", "VDDRF"):
            core.label(6, cap.top_net, cap.tm1[0] + 2.0, cap.tm1[1] + 2.0)
    return library, kit, core, blocks, channel, device_caps, rows


def check_cells(kit, blocks):
    """The wiring assumes where the PCells put strips and heads: confirm it."""
    for block, _, _ in blocks:
        if hasattr(block, "strips"):
            name, expected = block.strips
            drawn = sorted(round((box[0] + box[2]) / 2, 3) for box in kit.metal1(name))
            if drawn != [round(x, 3) for x in expected]:
                raise SystemExit(f"lna_core: strips of {name} are at {drawn}, "
                                 f"the wiring expects {expected}")
        for name, expected in getattr(block, "check", []):
            drawn = kit.metal1(name)
            if [drawn[0], drawn[-1]] != [tuple(round(v, 3) for v in box) for box in expected]:
                raise SystemExit(f"lna_core: heads of {name} are {drawn[0]} {drawn[-1]}, "
                                 f"the wiring expects {expected}")


def main():
    library, kit, core, blocks, channel, device_caps, rows = build()
    kit.generate()
    check_cells(kit, blocks)
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "lna_core.gds"
    library.write_gds(str(out))
    print(f"lna_core: wrote {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
