#!/usr/bin/env python3
# LNA core layout

import json
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"

# layers
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
LABEL = 25
# cut, space and enclosure of each via level (Via1 to Via4, TopVia1, TopVia2)
CUT = {1: (0.19, 0.29, 0.05), 2: (0.19, 0.29, 0.05), 3: (0.19, 0.29, 0.05),
       4: (0.19, 0.29, 0.05), 5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}

# M1 array: 22 active columns of 2 um units in 5 rows, a dummy at each row end,
# and the active columns of M1r's units in each row (common centroid)
M1_ROWS = 5
M1_COLUMNS = 24
M1R_COLUMNS = [(2, 13), (6, 17), (5, 16), (4, 15), (8, 19)]
COLUMN_PITCH = 1.6
ROW_PITCH = 8.0
# row buses on Metal2, bottom and top of each M2 bus, from the row's diffusion edge
ROW_BUS = {"S1": (-0.8, -0.3), "G1": (2.8, 3.3), "VB1": (3.9, 4.4), "D1": (5.0, 5.5),
           "S2RD": (6.1, 6.9)}
# Metal3 straps over the columns, one net a column in turn
STRAP_NETS = ["G1", "D1", "S1"]

# M2 row: dummy, ten M2 units, M2r, dummy (w=12u l=0.35u ng=6 each)
M2_UNITS = ["dummy"] + ["m2"] * 10 + ["m2r", "dummy"]
UNIT_PITCH = 5.4

# MIM plates, 57.7 um squares in a 3 x 3 block with a shared Metal5 ground
PLATE = 57.7
PLATE_PITCH = 61.5
BLOCK = {(2, 0): "c0", (1, 0): "cdec", (0, 0): "cdec", (0, 1): "cdec", (0, 2): "cdec",
         (1, 1): "c3", (2, 1): "c3", (1, 2): "c3", (2, 2): "c3"}
NETS = {"c0": ("RFIN", "PADG"), "c3": ("S2", "VSS"), "cdec": ("VDDRF", "VSS")}
BLOCK_ORIGIN = (11.0, 11.0)


def um(value):
    return f"{value:g}u"


def name_of(pcell, params):
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    return f"{pcell}_{text}".replace(".", "p")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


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
        return sorted(set(boxes), key=lambda box: (box[1], box[0]))


class Canvas:
    def __init__(self, kit, cell):
        self.kit = kit
        self.cell = cell
        self.cuts = {level: 0 for level in VIA}
        self.grid = {level: {} for level in VIA}

    def free_cut(self, level, x, y):
        """True, and the cut taken, unless it lands on or too near one already drawn."""
        size, space, _ = CUT[level]
        pitch = size + space
        key = (int(x // pitch), int(y // pitch))
        cells = self.grid[level]
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                for ox, oy in cells.get((key[0] + i, key[1] + j), ()):
                    if abs(ox - x) < pitch - 1e-6 and abs(oy - y) < pitch - 1e-6:
                        return False
        cells.setdefault(key, []).append((x, y))
        return True

    def place(self, name, x, y):
        self.kit.placements.append((self.cell, name, x, y))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def metal(self, level, x0, y0, x1, y1):
        self.rect(METAL[level], x0, y0, x1, y1)

    def cut(self, level, x, y):
        half = CUT[level][0] / 2
        if self.free_cut(level, snap(x - half), snap(y - half)):
            self.rect(VIA[level], x - half, y - half, x + half, y + half)
            self.cuts[level] += 1

    def vias(self, level, x0, y0, x1, y1, side=None):
        """Fill a box with cuts of one level, the enclosure kept inside the box."""
        size, space, margin = CUT[level]
        side = margin if side is None else side
        columns = int((x1 - x0 - 2 * side + space + 1e-6) // (size + space))
        rows = int((y1 - y0 - 2 * margin + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"via{level} does not fit in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        count = 0
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                if self.free_cut(level, x, y):
                    self.rect(VIA[level], x, y, x + size, y + size)
                    count += 1
        self.cuts[level] += count
        return count

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high + 1):
            self.metal(level, x0, y0, x1, y1)
        for level in range(low, high):
            self.vias(level, x0, y0, x1, y1)

    def wire(self, level, width, points):
        """Manhattan wire through the points, ends extended by half its width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.metal(level, min(xa, xb) - half, min(ya, yb) - half,
                       max(xa, xb) + half, max(ya, yb) + half)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))

    def ring(self, x0, y0, x1, y1, side=1.3):
        """Substrate tie ring of ptap1 strips around the inner box, Metal1 on it."""
        gap = 0.5
        across = self.kit.want("ptap1", w=round(x1 - x0 + 2 * side, 3), l=side)
        upright = self.kit.want("ptap1", w=side, l=round(y1 - y0 - 2 * gap, 3))
        self.place(across, x0 - side, y0 - side)
        self.place(across, x0 - side, y1)
        self.place(upright, x0 - side, y0 + gap)
        self.place(upright, x1, y0 + gap)
        inner = 0.14
        sides = {"south": (x0 - side + inner, y0 - side + inner, x1 + side - inner, y0 - inner),
                 "north": (x0 - side + inner, y1 + inner, x1 + side - inner, y1 + side - inner),
                 "west": (x0 - side + inner, y0 - side + inner, x0 - inner, y1 + side - inner),
                 "east": (x1 + inner, y0 - side + inner, x1 + side - inner, y1 + side - inner)}
        for box in sides.values():
            self.metal(1, *box)
        return sides


class Capacitor:
    def __init__(self, kit, key, top_net, bottom_net, size, x, y):
        self.key = key
        self.top_net = top_net
        self.bottom_net = bottom_net
        self.w = self.l = size
        self.name = kit.want("cmim", w=size, l=size)
        self.x, self.y = x, y

    @property
    def mim(self):
        return (self.x, self.y, self.x + self.w, self.y + self.l)

    @property
    def m5(self):
        return (self.x - 0.6, self.y - 0.6, self.x + self.w + 0.6, self.y + self.l + 0.6)

    @property
    def tm1(self):
        """Inside the kit's TopMetal1 plate of every size."""
        return (self.x + 0.5, self.y + 0.5, self.x + self.w - 0.5, self.y + self.l - 0.5)

    @property
    def edge(self):
        """Outside it, for spacing."""
        return (self.x - 0.02, self.y - 0.02, self.x + self.w + 0.02, self.y + self.l + 0.02)


def m1_array(kit, core, x0, y0):
    """M1 and M1r units, Metal2 row buses, Metal3 straps, S1 sheets above.

    G1 straps end in a collector below the rows, D1 straps in one above."""
    unit = kit.want("nmos", w=2.0, l=0.3, ng=1)
    height = 2.0
    right = (M1_COLUMNS - 1) * COLUMN_PITCH + 0.98
    top_bus = (M1_ROWS - 1) * ROW_PITCH + ROW_BUS["S2RD"][1]
    bottom_bus = ROW_BUS["S1"][0]
    collector = {"G1": (bottom_bus - 2.4, bottom_bus - 0.6), "D1": (top_bus + 0.6, top_bus + 2.4)}
    ring = (x0 - 0.82, y0 + collector["G1"][0] - 1.2, x0 + right + 0.82, y0 + collector["D1"][1] + 1.2)
    s1_trunk = (ring[2] + 1.9, y0 + bottom_bus - 0.5, ring[2] + 3.9, y0 + top_bus)
    sides = core.ring(*ring)
    trunk = {"VB1": (x0 - 3.4, x0 - 2.6), "S2RD": (x0 - 6.8, x0 - 4.0)}

    # units, stubs and row buses
    placed = [(row, column) for row, chosen in enumerate(M1R_COLUMNS) for column in chosen]
    middle = ((M1_ROWS - 1) / 2, (M1_COLUMNS - 3) / 2)
    for axis in (0, 1):
        mean = sum(place[axis] for place in placed) / len(placed)
        assert abs(mean - middle[axis]) < 1e-9, "M1r is off the array's centroid"
    for row in range(M1_ROWS):
        base = y0 + row * ROW_PITCH
        bus = {net: (base + low, base + high) for net, (low, high) in ROW_BUS.items()}
        replica_right = 0.0
        for column in range(M1_COLUMNS):
            left = x0 + column * COLUMN_PITCH
            core.place(unit, left, base)
            core.rect(GATPOLY, left, base + height + 0.16, left + 0.64, base + height + 0.46)
            core.rect(CONT, left + 0.07, base + height + 0.23, left + 0.23, base + height + 0.39)
            if column in (0, M1_COLUMNS - 1):
                # dummy with every terminal on the ring
                outer = ring[0] - 0.5 if column == 0 else ring[2] + 0.5
                core.metal(1, left + 0.02, base + height + 0.23, left + 0.28, base + height + 0.75)
                core.metal(1, left + 0.75, base + height, left + 0.91, base + height + 0.75)
                core.metal(1, min(outer, left + 0.02), base + height + 0.5,
                           max(outer, left + 0.91), base + height + 0.75)
                core.metal(1, left + 0.07, base - 0.45, left + 0.23, base)
                core.metal(1, min(outer, left + 0.07), base - 0.45,
                           max(outer, left + 0.23), base - 0.2)
                continue
            replica = (column - 1) in M1R_COLUMNS[row]
            gate_net, drain_net, source_net = ("VB1", "S2RD", "S1") if replica else ("G1", "D1", "S1")
            if replica:
                replica_right = max(replica_right, left + 0.98)
            low, high = bus[gate_net]
            core.metal(1, left + 0.02, base + height + 0.23, left + 0.28, high)
            core.vias(1, left + 0.02, low, left + 0.28, high, side=0.035)
            low, high = bus[drain_net]
            if drain_net == "S2RD":
                # M1r's drain on a wider stub and four cuts, for S2RD's drop
                core.metal(1, left + 0.715, base + height - 0.5, left + 1.215, high)
                core.metal(1, left + 0.715, low, left + 1.425, high)
                core.vias(1, left + 0.715, low, left + 1.425, high, side=0.02)
            else:
                core.metal(1, left + 0.715, base + height - 0.5, left + 0.945, high)
                core.vias(1, left + 0.715, low, left + 0.945, high, side=0.02)
            low, high = bus[source_net]
            core.metal(1, left + 0.035, low, left + 0.265, base + 0.5)
            core.vias(1, left + 0.035, low, left + 0.265, high, side=0.02)
        for net in ("S1", "G1", "D1"):
            core.metal(2, x0 - 0.01, bus[net][0], x0 + right + 0.01, bus[net][1])
        for net in ("VB1", "S2RD"):
            # S2RD runs on past the last drain's four cuts
            end = replica_right + (0.52 if net == "S2RD" else 0.0)
            core.metal(2, trunk[net][0], bus[net][0], end, bus[net][1])
            core.vias(2, trunk[net][0], bus[net][0], trunk[net][1], bus[net][1], side=0.05)

    # straps on every other column, Metal3 and Metal4, one net after another;
    # the free column between them keeps the nets' coupling low
    s1_strap = None
    for column in range(0, M1_COLUMNS, 2):
        net = STRAP_NETS[(column // 2) % 3]
        sx0 = x0 + column * COLUMN_PITCH - 0.01
        sx1 = sx0 + 1.0
        low = y0 + (collector["G1"][0] if net == "G1" else bottom_bus)
        high = y0 + (collector["D1"][1] if net == "D1" else top_bus)
        core.metal(3, sx0, low, sx1, high)
        if net == "D1":
            # D1 straps joined to TopMetal1 strips over them in every row
            middle = (sx0 + sx1) / 2
            core.metal(6, middle - 0.82, y0 + bottom_bus + 1.1, middle + 0.82, high)
            for row in range(M1_ROWS):
                base = y0 + row * ROW_PITCH + ROW_BUS["D1"][0] - 0.5
                core.stack(3, 5, sx0, base, sx1, base + 1.5)
                core.vias(5, sx0, base, sx1, base + 1.5, side=0.29)
        for row in range(M1_ROWS):
            bus_low, bus_high = ROW_BUS[net]
            base = y0 + row * ROW_PITCH
            core.vias(2, sx0, base + bus_low, sx1, base + bus_high)

    # S1 row buses doubled on Metal4 and carried east to the S1 trunk
    for row in range(M1_ROWS):
        base = y0 + row * ROW_PITCH
        low, high = base + ROW_BUS["S1"][0], base + ROW_BUS["S1"][1]
        core.metal(2, x0 - 0.01, low, s1_trunk[2], high)
        core.metal(4, x0 - 0.01, low, s1_trunk[2], high)
        for column in range(4, M1_COLUMNS, 6):
            sx0 = x0 + column * COLUMN_PITCH - 0.01
            core.vias(3, sx0, low, sx0 + 1.0, high)
        core.metal(2, s1_trunk[0], low - 0.5, s1_trunk[2], high)
        core.vias(2, s1_trunk[0], low - 0.5, s1_trunk[2], high)
    core.stack(3, 4, *s1_trunk)
    s1_strap = s1_trunk

    # collectors, Metal3 up to TopMetal1 along the whole array
    for net, (low, high) in collector.items():
        core.stack(3, 6, x0 - 0.01, y0 + low, x0 + right + 0.01, y0 + high)

    # ring up to Metal5 on three sides; the west side carries the M2 buses out
    core.stack(1, 5, *sides["south"])
    core.stack(1, 4, *sides["north"])

    # trunks of VB1 and S2RD on Metal3, out past the top of the ring
    top = ring[3] + 1.3 + 2.0
    for net, (a, b) in trunk.items():
        core.metal(3, a, y0 + bottom_bus, b, top)
    return dict(ring=ring, sides=sides, trunk=trunk, top=top,
                g1=(x0 - 0.01, y0 + collector["G1"][0], x0 + right + 0.01, y0 + collector["G1"][1]),
                d1=(x0 - 0.01, y0 + collector["D1"][0], x0 + right + 0.01, y0 + collector["D1"][1]),
                s1=s1_strap)


def m2_row(kit, core, x0, y0):
    """M2 units in one row between dummies, M2r at the east end.

    Gates are joined by poly bars at both ends of the fingers, drains leave
    upward and sources downward on Metal2 fingers, and the two gate bars meet
    in a connector at the west end."""
    unit = kit.want("nmos", w=12.0, l=0.35, ng=6)
    strips = [0.15 + 0.73 * k for k in range(7)]
    gates = [0.34 + 0.73 * k for k in range(6)]
    width = 4.68
    last = (len(M2_UNITS) - 1) * UNIT_PITCH + width
    m2_first = UNIT_PITCH
    m2_last = 10 * UNIT_PITCH + width
    replica = 11 * UNIT_PITCH
    ring = (x0 - 4.0, y0 - 7.6, x0 + last + 0.6, y0 + 9.6)
    sides = core.ring(*ring)

    def gate_bar(left, top):
        if top:
            core.rect(GATPOLY, left + gates[0], y0 + 2.12, left + gates[-1] + 0.35, y0 + 2.5)
            core.metal(1, left + 0.005, y0 + 2.22, left + width - 0.005, y0 + 2.48)
            for gate in gates:
                core.rect(CONT, left + gate + 0.095, y0 + 2.27, left + gate + 0.255, y0 + 2.43)
        else:
            core.rect(GATPOLY, left + gates[0], y0 - 0.5, left + gates[-1] + 0.35, y0 - 0.12)
            core.metal(1, left + 0.005, y0 - 0.48, left + width - 0.005, y0 - 0.22)
            for gate in gates:
                core.rect(CONT, left + gate + 0.095, y0 - 0.43, left + gate + 0.255, y0 - 0.27)

    for index, kind in enumerate(M2_UNITS):
        left = x0 + index * UNIT_PITCH
        core.place(unit, left, y0)
        gate_bar(left, True)
        if kind == "dummy":
            # dummy: strips and gates on the ring
            for centre in strips:
                core.metal(1, left + centre - 0.145, y0, left + centre + 0.145, y0 + 2.48)
            outer = ring[0] - 0.6 if index == 0 else ring[2] + 0.6
            core.metal(1, min(outer, left), y0 + 2.22, max(outer, left + width), y0 + 2.48)
            continue
        if kind == "m2":
            gate_bar(left, False)
        for k, centre in enumerate(strips):
            x = left + centre
            core.metal(1, x - 0.145, y0, x + 0.145, y0 + 2.0)
            core.vias(1, x - 0.145, y0, x + 0.145, y0 + 2.0)
            if k % 2:
                core.metal(2, x - 0.145, y0, x + 0.145, y0 + (8.9 if kind == "m2" else 5.4))
                if kind == "m2":
                    # bottom gate pad between the source fingers
                    core.metal(2, x - 0.145, y0 - 0.755, x + 0.145, y0 - 0.235)
                    core.cut(1, x, y0 - 0.35)
                    core.cut(2, x, y0 - 0.35)
            else:
                core.metal(2, x - 0.145, y0 - (6.9 if kind == "m2" else 3.4), x + 0.145, y0 + 2.0)
                # top gate pad between the drain fingers
                core.metal(2, x - 0.145, y0 + 2.235, x + 0.145, y0 + 2.755)
                core.cut(1, x, y0 + 2.35)
                core.cut(2, x, y0 + 2.35)

    # G2: both gate bands and the west connector
    east = x0 + m2_last + 0.22
    bands = [(x0 - 3.2, y0 + 2.2, east, y0 + 3.9), (x0 - 3.2, y0 - 1.9, east, y0 - 0.2),
             (x0 - 3.2, y0 - 1.9, x0 - 0.4, y0 + 3.9)]
    # the bands stay on Metal3 alone, which halves their coupling to D2 and S2
    for box in bands[:2]:
        core.metal(3, *box)
    core.stack(3, 5, *bands[2])

    # D2 above and S2 below, Metal2 to TopMetal1
    d2 = (x0 + m2_first + strips[1] - 0.145, y0 + 5.9, x0 + m2_last - width + strips[5] + 0.145, y0 + 8.9)
    s2 = (x0 + m2_first + strips[0] - 0.145, y0 - 6.9, x0 + m2_last - width + strips[6] + 0.145, y0 - 3.9)
    for box in (d2, s2):
        core.stack(2, 6, *box)

    # M2r: VB2 on Metal3 over its top pads, REP and S2R on Metal2, all out to the east
    # S2R fills the space under M2r, because every ohm in it lowers M1r's drain by 0.15 mV
    exit_x = ring[2] + 1.3 + 1.0
    left = x0 + replica
    core.metal(3, left, y0 + 2.2, exit_x, y0 + 2.7)
    core.metal(2, left + strips[1] - 0.145, y0 + 4.9, exit_x, y0 + 5.4)
    core.metal(2, left + strips[0] - 0.145, y0 - 5.4, exit_x, y0 - 0.3)

    # ring: Metal5 north and south, Metal4 on the west (G2 leaves on Metal5)
    core.stack(1, 4, *sides["north"])
    core.stack(1, 5, *sides["south"])
    core.stack(1, 4, *sides["west"])
    return dict(ring=ring, sides=sides, d2=d2, s2=s2, g2=bands[2], exit_x=exit_x,
                vb2=(exit_x, y0 + 2.45), rep=(exit_x, y0 + 5.15), s2r=(exit_x, y0 - 3.15))


def resistor_heads(kind, w, l):
    if kind == "rppd":
        return (0.02, -0.43, w - 0.02, -0.13), (0.02, l + 0.13, w - 0.02, l + 0.43)
    return (0.02, -0.41, w - 0.02, -0.15), (0.02, l + 0.15, w - 0.02, l + 0.41)


def head_up(core, box, level):
    """Metal1 head up to a Metal level, cuts as many as fit."""
    x0, y0, x1, y1 = box
    y0, y1 = min(y0, y1 - 0.36), max(y1, y0 + 0.36)
    for k in range(1, level):
        core.metal(k, x0, y0, x1, y1)
    core.metal(level, x0, y0, x1, y1)
    for k in range(1, level):
        core.vias(k, x0, y0, x1, y1, side=0.03)
    return (x0, y0, x1, y1)


def r_sense(kit, core, ox, oy):
    """Rref, Rrep, Rrep, Rref between two dummies; only heads carry metal.

    Rref's segments are joined at their bottom heads and Rrep's at their top
    heads, each on Metal2 of the same width and length with two Via1 cuts a
    head. VDD, REP and REF leave each resistor through the same pad, so both
    resistors have the same wiring in series."""
    segments = [(1.0, 5.0), (1.0, 5.0), (1.0, 5.05), (1.0, 5.05), (1.0, 5.0), (1.0, 5.0)]
    spacing = 2.4
    heads = []
    for k, (w, l) in enumerate(segments):
        core.place(kit.want("rppd", w=w, l=l), ox + k * spacing, oy)
        low, high = resistor_heads("rppd", w, l)
        x = ox + k * spacing
        heads.append(((x + low[0], oy + low[1], x + low[2], oy + low[3]),
                      (x + high[0], oy + high[1], x + high[2], oy + high[3])))

    def centre(box):
        return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # dummies: top head round the outside to the bottom head, both down to a ground bar
    bar = (oy - 9.0, oy - 8.4)
    for k, outer in ((0, -1), (5, 1)):
        low, high = heads[k]
        edge = low[0] - 0.6 if outer < 0 else low[2] + 0.3
        core.metal(1, min(edge, low[0]), low[1], max(edge + 0.3, low[2]), low[3])
        core.metal(1, min(edge, high[0]), high[1], max(edge + 0.3, high[2]), high[3])
        core.metal(1, edge, bar[0], edge + 0.3, high[3])
    core.metal(1, heads[0][0][0] - 2.6, bar[0], heads[5][0][2] + 0.6, bar[1])

    # REFM: a straight Metal2 bar over the bottom heads
    a, b = heads[1][0], heads[4][0]
    for box in (a, b):
        core.metal(2, *box)
        core.vias(1, *box, side=0.1)
    core.metal(2, a[0], a[1], b[2], a[3])
    joint = centre(b)[0] - centre(a)[0]

    # REPM: a Metal2 loop over the top heads, as long as the REFM bar
    a, b = heads[2][1], heads[3][1]
    for box in (a, b):
        core.metal(2, *box)
        core.vias(1, *box, side=0.1)
    (xa, ya), (xb, _) = centre(a), centre(b)
    rise = (joint - (xb - xa)) / 2
    core.wire(2, a[3] - a[1], [(xa, ya), (xa, ya + rise), (xb, ya + rise), (xb, ya)])

    # pads: each free head out on Metal1, away from the body, and up to Metal3
    ports = {}
    pads = {}
    for name, (k, end) in {"VDDREF": (1, 1), "VDDREP": (2, 0), "REP": (3, 0), "REF": (4, 1)}.items():
        x0, y0, x1, y1 = heads[k][end]
        if end:
            core.metal(1, x0, y0, x1, y1 + 3.2)
            core.stack(1, 3, x0, y1 + 0.6, x1, y1 + 3.2)
            pads[name] = ((x0 + x1) / 2, y1 + 1.9)
        else:
            core.metal(1, x0, y0 - 3.2, x1, y1)
            core.stack(1, 3, x0, y0 - 3.2, x1, y0 - 0.6)
            pads[name] = ((x0 + x1) / 2, y0 - 1.9)
    ports["REP"], ports["REF"] = pads["REP"], pads["REF"]

    # VDD: one Metal3 path round the west end between its two pads, the pin halfway
    (xr, yr), (xp, yp) = pads["VDDREF"], pads["VDDREP"]
    west = ox - 2.0
    core.wire(3, 1.0, [(xr, yr), (west, yr), (west, yp), (xp, yp)])
    half = ((xr - west) + (yr - yp) + (xp - west)) / 2
    ports["VDD"] = (west, yr - (half - (xr - west)))
    ports["VSS"] = (heads[0][0][0] - 1.6, (bar[0] + bar[1]) / 2)
    return ports


def guard(kit, core, x, y, ground_x):
    """Off NMOS unit whose drain and source junctions protect a bias net's gates.

    Its gate goes west on Metal1 to a ring at ground_x; returns the Metal2
    point of its junctions."""
    core.place(kit.want("nmos", w=2.0, l=0.3, ng=1), x, y)
    core.rect(GATPOLY, x, y + 2.16, x + 0.64, y + 2.46)
    core.rect(CONT, x + 0.07, y + 2.23, x + 0.23, y + 2.39)
    core.metal(1, x + 0.02, y + 2.18, x + 0.28, y + 2.75)
    core.metal(1, ground_x, y + 2.45, x + 0.28, y + 2.75)
    core.metal(1, x + 0.07, y - 0.6, x + 0.23, y + 0.5)
    core.metal(1, x + 0.75, y - 0.6, x + 0.91, y + 0.5)
    core.metal(1, x + 0.0, y - 1.0, x + 0.98, y - 0.5)
    core.metal(2, x + 0.0, y - 1.0, x + 0.98, y - 0.5)
    core.vias(1, x + 0.0, y - 1.0, x + 0.98, y - 0.5)
    return (x + 0.49, y - 0.75)


def mos_decoupling(kit, core, plate, margin_x, gap_x, fingers=20, finger_w=36.0, length=1.2):
    """One multi-finger thin-oxide NMOS under a decoupling plate.

    Each gate is contacted at both ends of its poly, as the model's two gate
    contacts assume, and both gate bars (VDDRF) leave west to the margin stack.
    Sources and drains leave east on Metal2 and Metal3 straps, and the ties
    above and below the device on their own bars, to the Metal5 gap beside
    the plate."""
    # A finger wider than 36 um puts the diffusion's middle more than 20 um
    # from the ties above and below (LU.b), so long fingers stop there.
    device = kit.want("nmos", w=round(fingers * finger_w, 3), l=length, ng=fingers)
    pitch = length + 0.38
    gates = [0.34 + pitch * k for k in range(fingers)]
    strips = [0.15 + pitch * k for k in range(fingers + 1)]
    width = fingers * pitch + 0.3
    x = plate.x + 1.5
    y = snap(plate.y + (PLATE - finger_w) / 2)
    core.place(device, x, y)

    # gate bars above and below the fingers, contacts along each gate
    # (lower edges of the poly, the contacts and the Metal1 of each bar)
    contacts = int((length - 0.14 + 0.18 + 1e-6) // 0.34)
    offset = (length - contacts * 0.34 + 0.18) / 2
    bars = [(finger_w + 0.12, finger_w + 0.27, finger_w + 0.22), (-0.5, -0.43, -0.72)]
    for poly, contact, metal in bars:
        core.rect(GATPOLY, x + gates[0], y + poly, x + gates[-1] + length, y + poly + 0.38)
        for gate in gates:
            for k in range(contacts):
                cx = x + gate + offset + 0.34 * k
                core.rect(CONT, cx, y + contact, cx + 0.16, y + contact + 0.16)
        for level in (1, 2, 3):
            core.metal(level, margin_x[0], y + metal, x + width, y + metal + 0.5)
        core.vias(1, x, y + metal, x + width, y + metal + 0.5)
        core.vias(2, margin_x[0], y + metal, x + width, y + metal + 0.5)

    # ties above and below, each on its own bar east to the gap
    tie = kit.want("ptap1", w=round(width, 3), l=0.78)
    for base in (y - 1.8, y + finger_w + 1.02):
        core.place(tie, x, base)
        core.metal(1, x, base + 0.14, gap_x[1], base + 0.64)
        core.metal(2, x, base + 0.14, gap_x[1], base + 0.64)
        core.vias(1, x, base + 0.14, x + width, base + 0.64)

    # source and drain straps across the fingers, Metal2 and Metal3 east to the gap
    straps = int(finger_w // 3.0)
    for k in range(straps):
        middle = y + (finger_w - 3.0 * straps) / 2 + 3.0 * (k + 0.5)
        low, high = middle - 0.6, middle + 0.6
        for strip in strips:
            core.metal(1, x + strip - 0.115, low, x + strip + 0.115, high)
            core.vias(1, x + strip - 0.115, low, x + strip + 0.115, high, side=0.02)
        core.metal(2, x + strips[0] - 0.145, low, gap_x[1], high)
        core.metal(3, x + strips[0] - 0.145, low, gap_x[1], high)
        core.vias(2, x + strips[0] - 0.145, low, gap_x[0], high)
    core.stack(2, 5, gap_x[0], y - 1.8, gap_x[1], y + finger_w + 1.8)
    return fingers


def build():
    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    kit = Kit(library)
    core = Canvas(kit, library.new_cell("lna_core"))
    checks = []

    # plate block
    bx, by = BLOCK_ORIGIN
    plates = {}
    for (i, j), key in BLOCK.items():
        top, bottom = NETS[key]
        cap = Capacitor(kit, key, top, bottom, PLATE, bx + PLATE_PITCH * i, by + PLATE_PITCH * j)
        plates[(i, j)] = cap
        core.place(cap.name, cap.x, cap.y)
    block_m5 = (bx - 0.6, by - 0.6, bx + 2 * PLATE_PITCH + PLATE + 0.6, by + 2 * PLATE_PITCH + PLATE + 0.6)
    c0 = plates[(2, 0)]

    # ground sheet on Metal5 over the block, around C0 and its PADG tab
    padg_m5 = (c0.m5[0], 1.0, c0.m5[0] + 24.0, c0.m5[3])
    ground = [gdstk.rectangle(block_m5[:2], block_m5[2:])]
    keep_out = [gdstk.rectangle((c0.m5[0] - 1.0, 0.0), (c0.m5[2] + 1.0, c0.m5[3] + 1.0))]

    # PADG: C0's bottom plate out below it, TopVia1 up to the PADG TopMetal1
    core.metal(5, *padg_m5)
    farm = (c0.m5[0], 1.0, padg_m5[2], c0.edge[1] - 1.64)
    core.metal(6, *farm)
    core.vias(5, *farm)
    core.label(6, "PADG", farm[0] + 20.0, (farm[1] + farm[3]) / 2)
    core.label(6, "RFIN", c0.x + PLATE / 2, c0.y + PLATE / 2)
    c1 = Capacitor(kit, "c1", "PADG", "VSS", 5.2, c0.x - 10.0, 2.5)
    core.place(c1.name, c1.x, c1.y)
    core.metal(6, c1.tm1[0] + 1.0, c1.tm1[1], farm[0] + 2.0, c1.tm1[3])
    ground.append(gdstk.rectangle((c1.m5[0], c1.m5[1]), (c1.m5[2], by)))

    # C3 and the decoupling plates joined on TopMetal1
    for (i, j), cap in plates.items():
        for di, dj in ((1, 0), (0, 1)):
            other = plates.get((i + di, j + dj))
            if other is None or other.key != cap.key or cap.key == "c0":
                continue
            if di:
                middle = cap.y + PLATE / 2
                core.metal(6, cap.tm1[2] - 1.0, middle - 15.0, other.tm1[0] + 1.0, middle + 15.0)
            else:
                middle = cap.x + PLATE / 2
                core.metal(6, middle - 15.0, cap.tm1[3] - 1.0, middle + 15.0, other.tm1[1] + 1.0)
    vddrf = [cap for cap in plates.values() if cap.key == "cdec"]

    # MOS decoupling under the two west plates, joined on a VDDRF strip in the margin
    margin = (1.0, bx - 1.3)
    gap = (bx + PLATE + 0.8, bx + PLATE_PITCH - 0.8)
    decoupling = sum(mos_decoupling(kit, core, plates[(0, j)], margin, gap) for j in (0, 1))
    strip = (margin[0], plates[(0, 0)].y, margin[1], plates[(0, 1)].y + PLATE)
    for level in (2, 3, 4):
        core.metal(level, *strip)
    for level in (2, 3):
        core.vias(level, *strip)
    core.metal(6, *strip)
    # Metal5 and TopVia1 only in pads, to spare Metal5 density
    for k in range(6):
        pad = (strip[0], strip[1] + 4.0 + 21.0 * k, strip[2], strip[1] + 8.0 + 21.0 * k)
        core.metal(5, *pad)
        core.vias(4, *pad)
        core.vias(5, *pad)
    for j in (0, 1):
        cap = plates[(0, j)]
        for k in range(3):
            middle = cap.y + 10.0 + 18.0 * k
            core.metal(6, strip[0], middle - 3.0, cap.tm1[0] + 2.0, middle + 3.0)
    core.label(6, "VDDRF", plates[(0, 1)].x + 10.0, plates[(0, 1)].y + 10.0)

    # M1 array on the block's top edge
    m1x = bx + 7.0
    m1y = block_m5[3] - 0.5 + 1.3 + 1.2 + 2.4 + 0.8
    m1 = m1_array(kit, core, m1x, m1y)
    ground.append(gdstk.rectangle((m1["sides"]["south"][0], block_m5[3] - 1.0),
                                  (m1["sides"]["south"][2], m1["sides"]["south"][3])))

    # G1: collector out to the west over C2, the pin on the collector
    g1 = m1["g1"]
    c2 = Capacitor(kit, "c2", "G1", "VSS", 7.0, 2.4, g1[1] - 0.5)
    core.place(c2.name, c2.x, c2.y)
    core.metal(6, c2.tm1[0], g1[1], g1[2], g1[3])
    ground.append(gdstk.rectangle((c2.m5[0], block_m5[3] - 1.5), (bx + 2.0, c2.m5[3])))
    core.label(6, "G1", g1[0] + 10.0, (g1[1] + g1[3]) / 2)
    s1 = m1["s1"]
    core.label(3, "S1", (s1[0] + s1[2]) / 2, (s1[1] + s1[3]) / 2)

    # C4 east of M1, D1 collector over to its top plate
    d1 = m1["d1"]
    c4 = Capacitor(kit, "c4", "D1", "G2", 30.5, m1["s1"][2] + 1.6, block_m5[3] + 2.6)
    core.place(c4.name, c4.x, c4.y)
    core.metal(6, d1[0], d1[1], c4.tm1[0] + 2.0, d1[3])
    core.metal(6, m1["ring"][2] + 0.9, c4.tm1[1], c4.tm1[0] + 2.0, d1[3])
    core.label(6, "D1", d1[0] + 10.0, (d1[1] + d1[3]) / 2)

    # M2 row on the top edge of C3
    m2x = c4.m5[2] + 0.6 + 5.3
    m2y = block_m5[3] - 0.5 + 1.3 + 7.6
    m2 = m2_row(kit, core, m2x, m2y)
    g2 = m2["g2"]
    core.metal(5, c4.m5[2] - 1.0, g2[1], g2[2], g2[3])
    for name in ("south",):
        side = m2["sides"][name]
        ground.append(gdstk.rectangle((side[0], block_m5[3] - 1.0), (side[2], side[3])))

    # S2 down onto C3's upper plates
    s2 = m2["s2"]
    core.metal(6, s2[0], plates[(1, 2)].tm1[3] - 3.0, s2[2], s2[3])
    core.label(6, "S2", s2[0] + 5.0, (s2[1] + s2[3]) / 2)

    # right column: bias bypass, sense filters and C6, grounds merged into the sheet
    rx = block_m5[2] + 1.6
    cb1 = Capacitor(kit, "cb1", "VB1", "VSS", 36.5, rx, by)
    cb2 = Capacitor(kit, "cb2", "VB2", "VSS", 36.5, rx, cb1.m5[3] + 1.2)
    cref = Capacitor(kit, "cref", "REF", "VSS", 25.8, rx, cb2.m5[3] + 1.2)
    crep = Capacitor(kit, "crep", "REP", "VSS", 25.8, rx, cref.m5[3] + 1.2)
    c6 = Capacitor(kit, "c6", "RFOUT", "VSS", 27.03, rx, block_m5[3] - 27.03 - 0.6)
    column = [cb1, cb2, cref, crep, c6]
    for cap in column:
        core.place(cap.name, cap.x, cap.y)
        ground.append(gdstk.rectangle(cap.m5[:2], cap.m5[2:]))
    ground.append(gdstk.rectangle((block_m5[2] - 1.0, by - 0.6), (rx + 2.0, c6.m5[3])))
    for low, high in zip(column, column[1:]):
        ground.append(gdstk.rectangle((rx - 0.6, low.m5[3] - 0.5), (rx + 20.0, high.m5[1] + 0.5)))

    # C5 above C6, D2 over to its top plate, RFOUT from C5's bottom to C6's top
    c5 = Capacitor(kit, "c5", "D2", "RFOUT", 27.03, rx, block_m5[3] + 2.6)
    core.place(c5.name, c5.x, c5.y)
    d2 = m2["d2"]
    core.metal(6, d2[0], d2[1], c5.tm1[0] + 2.0, d2[3] + 6.0)
    core.label(6, "D2", d2[0] + 5.0, (d2[1] + d2[3]) / 2)
    farm = (c5.edge[2] + 1.64, c5.m5[1], c5.edge[2] + 1.64 + 6.0, c5.m5[3])
    core.metal(5, c5.m5[0], c5.m5[1], farm[2], c5.m5[3])
    core.metal(6, *farm)
    core.vias(5, *farm)
    core.metal(6, farm[0], c6.tm1[1] + 4.0, farm[2], farm[3])
    core.metal(6, c6.tm1[2] - 2.0, c6.tm1[1] + 4.0, farm[2], c6.tm1[3] - 4.0)
    core.label(6, "RFOUT", (farm[0] + farm[2]) / 2, c5.y + 10.0)

    # G1 bias resistor west of the array: G1 end into the collector on Metal3,
    # VB1 end to the VB1 trunk on Metal2
    trunk = m1["trunk"]
    rb1 = kit.want("rhigh", w=0.5, l=10.0)
    # RB1's VB1 head and the guard's junctions meet VB1 row buses head on
    array_y = g1[1] + 3.2
    rb1_x, rb1_y = 5.0, array_y + ROW_PITCH + 4.15 - 10.33
    core.place(rb1, rb1_x, rb1_y)
    low, high = resistor_heads("rhigh", 0.5, 10.0)
    head = head_up(core, (rb1_x + low[0], rb1_y + low[1], rb1_x + low[2], rb1_y + low[3]), 3)
    core.wire(3, 0.5, [((head[0] + head[2]) / 2, head[1] + 0.25), ((head[0] + head[2]) / 2, (g1[1] + g1[3]) / 2),
                       (g1[0] + 1.0, (g1[1] + g1[3]) / 2)])
    head = head_up(core, (rb1_x + high[0], rb1_y + high[1], rb1_x + high[2], rb1_y + high[3]), 2)
    middle = (head[1] + head[3]) / 2
    core.wire(2, 0.5, [(head[0] + 0.25, middle), (trunk["VB1"][1], middle)])
    core.vias(2, trunk["VB1"][0], middle - 0.25, trunk["VB1"][1], middle + 0.25, side=0.05)

    # antenna protection on VB1 beside the array's ring
    dx, dy = 8.0, array_y + 3 * ROW_PITCH + 4.15 + 0.75
    junction = guard(kit, core, dx, dy, m1["sides"]["west"][0] + 0.3)
    core.wire(2, 0.5, [junction, (trunk["VB1"][1], junction[1])])
    core.vias(2, trunk["VB1"][0], junction[1] - 0.25, trunk["VB1"][1], junction[1] + 0.25, side=0.05)

    # M2r's source through RDR to M1r's drains; S2R up on a wide Metal4 riser,
    # S2RD over the top on TopMetal2, which no other net uses
    ex = m2["exit_x"]
    rdr = kit.want("rppd", w=10.0, l=0.5)
    rdr_x, rdr_y = ex + 2.0, m2["rep"][1] + 6.0
    core.place(rdr, rdr_x, rdr_y)
    low, high = resistor_heads("rppd", 10.0, 0.5)
    head = head_up(core, (rdr_x + low[0], rdr_y + low[1] - 1.9, rdr_x + low[2], rdr_y + low[3]), 4)
    bar = (m2["s2r"][1] - 2.25, m2["s2r"][1] + 2.35)
    core.metal(2, ex - 1.0, bar[0], rdr_x + 4.0, bar[1])
    core.stack(2, 4, rdr_x, bar[0], rdr_x + 4.0, bar[1])
    core.metal(4, rdr_x, bar[0], rdr_x + 4.0, head[3])
    head = head_up(core, (rdr_x + high[0], rdr_y + high[1], rdr_x + high[2], rdr_y + high[3] + 1.9), 3)

    # the TopMetal2 landing clears the D2 bar on TopMetal1
    d2_top = m2["d2"][3] + 6.0
    east_stack = (rdr_x + 2.5, d2_top + 1.9, rdr_x + 10.5, d2_top + 7.9)
    core.metal(3, east_stack[0], head[1], east_stack[2], east_stack[3])
    core.stack(3, 7, *east_stack)
    west_stack = (trunk["S2RD"][0] - 5.2, m1["top"] + 1.0, trunk["S2RD"][1] - 0.1, m1["top"] + 7.0)
    core.metal(3, trunk["S2RD"][0], m1["top"] - 2.0, trunk["S2RD"][1], west_stack[3])
    core.stack(3, 7, *west_stack)
    # the S2RD trunk doubled on Metal4 down the array
    core.stack(3, 4, trunk["S2RD"][0], m1["g1"][3] + 1.0, trunk["S2RD"][1], west_stack[1])
    band = (m1["top"] + 10.2, m1["top"] + 18.2)
    core.metal(7, east_stack[0], east_stack[1], east_stack[2], band[1])
    core.metal(7, west_stack[0], band[0], east_stack[2], band[1])
    core.metal(7, west_stack[0], west_stack[1], west_stack[2], band[1])

    # bias plates' top plates out to the east on TopMetal1 pads
    east = cb1.edge[2] + 1.7
    rails = {"VB1": east + 18.0, "VB2": east + 21.0, "REP": east + 24.0}
    for cap in (cb1, cb2):
        middle = cap.y + cap.l / 2
        pad = (east, middle - 2.0, east + 3.0, middle + 2.0)
        core.stack(2, 6, *pad)
        core.metal(6, cap.tm1[2] - 2.0, pad[1], pad[2], pad[3])
        rail = rails[cap.top_net]
        core.wire(2, 1.0, [(pad[2] - 0.5, middle), (rail, middle)])
        core.vias(2, rail - 0.5, middle - 0.5, rail + 0.5, middle + 0.5)

    # VB1 and VB2 rails up the east side, over the top on Metal4
    vb1_band, vb2_band = m1["top"] + 14.0, m1["top"] + 16.0
    for net, band in (("VB1", vb1_band), ("VB2", vb2_band)):
        rail = rails[net]
        start = cb1.y + cb1.l / 2 if net == "VB1" else cb2.y + cb2.l / 2
        core.wire(3, 1.0, [(rail, start), (rail, band)])
        core.vias(3, rail - 0.5, band - 0.5, rail + 0.5, band + 0.5)
    core.wire(4, 1.0, [(rails["VB1"], vb1_band), ((trunk["VB1"][0] + trunk["VB1"][1]) / 2, vb1_band)])
    core.metal(3, trunk["VB1"][0], m1["top"] - 2.0, trunk["VB1"][1], vb1_band + 0.5)
    core.vias(3, trunk["VB1"][0], vb1_band - 0.5, trunk["VB1"][1], vb1_band + 0.5)
    core.label(4, "VB1", rails["VB1"] - 20.0, vb1_band)

    # VB2 from M2r east to its rail, with its antenna diode
    vb2_y = m2["vb2"][1]
    core.vias(2, ex - 1.0, vb2_y - 0.25, ex, vb2_y + 0.25, side=0.05)
    core.metal(2, ex - 1.0, vb2_y - 0.25, rails["VB2"] + 0.5, vb2_y + 0.25)
    core.vias(2, rails["VB2"] - 0.5, vb2_y - 0.25, rails["VB2"] + 0.5, vb2_y + 0.25, side=0.05)
    junction = guard(kit, core, ex + 12.0, vb2_y - 4.0, m2["sides"]["east"][0] + 0.3)
    core.wire(2, 0.5, [junction, (junction[0], vb2_y)])

    # RB2 above C4: G2 end on a Metal5 tab of C4's bottom plate, VB2 end up to the band
    rb2 = kit.want("rhigh", w=0.5, l=6.0)
    rb2_x, rb2_y = c4.x + 10.0, c4.m5[3] + 2.0
    core.place(rb2, rb2_x, rb2_y)
    low, high = resistor_heads("rhigh", 0.5, 6.0)
    head = head_up(core, (rb2_x + low[0], rb2_y + low[1] - 0.2, rb2_x + low[2], rb2_y + low[3]), 5)
    core.metal(5, head[0], c4.m5[3] - 1.0, head[2], head[3])
    head = head_up(core, (rb2_x + high[0], rb2_y + high[1], rb2_x + high[2], rb2_y + high[3] + 0.2), 3)
    core.wire(3, 1.0, [(rb2_x + 0.25, head[1] + 0.25), (rb2_x + 0.25, vb2_band)])
    core.vias(3, rb2_x - 0.25, vb2_band - 0.5, rb2_x + 0.75, vb2_band + 0.5, side=0.05)
    core.wire(4, 1.0, [(rails["VB2"], vb2_band), (rb2_x, vb2_band)])
    core.label(4, "VB2", rails["VB2"] - 20.0, vb2_band)

    # Rref and Rrep as A B B A between dummies, east of the rails, sensed at their heads
    rail = rails["REP"]
    level = cref.y + cref.l / 2
    sense = r_sense(kit, core, rail + 4.0, level - 10.0)
    rep_y = m2["rep"][1]
    core.metal(2, ex - 1.0, rep_y - 0.25, rail + 0.5, rep_y + 0.25)
    core.stack(2, 3, rail - 0.5, rep_y - 1.2, rail + 0.5, rep_y + 1.2)
    core.wire(3, 1.0, [(rail, rep_y), (rail, sense["REP"][1] - 3.0),
                       (sense["REP"][0], sense["REP"][1] - 3.0), sense["REP"]])
    for cap, net in ((cref, "REF"), (crep, "REP")):
        middle = cap.y + cap.l / 2
        pad = (east, middle - 2.0, east + 3.0, middle + 2.0)
        core.stack(2, 6, *pad)
        core.metal(6, cap.tm1[2] - 2.0, pad[1], pad[2], pad[3])
        target = sense["REF"][0] if net == "REF" else rail
        core.wire(2, 1.0, [(pad[2] - 0.5, middle), (target, middle)])
        core.vias(2, target - 0.5, middle - 0.5, target + 0.5, middle + 0.5)
    core.wire(3, 1.0, [sense["REF"], (sense["REF"][0], level)])
    core.label(3, "REP", *sense["REP"])
    core.label(3, "REF", *sense["REF"])
    core.label(3, "VDD", *sense["VDD"])
    x, y = sense["VSS"]
    core.stack(1, 5, x - 1.0, y - 0.3, x + 1.0, y + 0.3)
    ground.append(gdstk.rectangle((cref.m5[0], y - 0.3), (x + 1.0, y + 0.3)))

    # VSS pin on the sheet, in the gap at the middle of the block
    core.label(5, "VSS", bx + PLATE_PITCH * 1.5 - 1.9, by + PLATE_PITCH * 1.5 - 1.9)

    # ground sheet, merged and drawn
    sheet = gdstk.boolean(ground, keep_out, "not")
    for polygon in gdstk.boolean(sheet, [], "or", layer=METAL[5][0], datatype=METAL[5][1]):
        core.cell.add(polygon)

    assert decoupling == 40, decoupling
    return library, kit, core, dict(m1=m1, m2=m2, c4=c4, c5=c5, c6=c6, column=column,
                                    plates=plates, vddrf=vddrf)


def main():
    library, kit, core, parts = build()
    kit.generate()
    BUILD.mkdir(parents=True, exist_ok=True)
    out = BUILD / "lna_core.gds"
    library.write_gds(str(out))
    print(f"lna_core: wrote {out.relative_to(ROOT)}, cuts {core.cuts}")


if __name__ == "__main__":
    main()
