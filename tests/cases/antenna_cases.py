"""Planted layouts for the antenna script."""

from pathlib import Path

import klayout.db as kdb

# SG13G2 layer and datatype, typed from the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
RECOG_DIODE = (99, 31)

# One transistor gate of 0.13 x 1 um (0.13 um2), its poly led out to a contact under a
# small Metal1 pad.
GATE = [
    (ACTIV, (0.0, 0.0, 1.0, 1.0)),
    (GATPOLY, (0.435, -0.18, 0.565, 1.8)),
    (GATPOLY, (0.35, 1.4, 0.65, 1.8)),
    (CONT, (0.41, 1.51, 0.57, 1.67)),
    (METAL1, (0.3, 1.4, 0.7, 1.8)),
]



def wire(area):
    """A Metal1 wire 1 um wide on the pad, of this area in um2."""
    return [(METAL1, (0.3, 1.8, 1.3, 1.8 + area))]


# With the pad's 0.16 um2, the deck's ratio is (0.16 + area) / 0.13 against 200.
WIRE = wire(100.0)

# the same length on Metal2, through one via at the far end of a short Metal1 stub
WIRE_METAL2 = [
    (METAL1, (0.3, 1.8, 0.7, 2.6)),
    (VIA1, (0.41, 2.3, 0.57, 2.46)),
    (METAL2, (0.2, 2.2, 1.2, 102.2)),
]



def diode(side):
    """An N+ diode of side x side um tied to the wire by one contact, marked as a dantenna."""
    box = (3.0, 50.0, 3.0 + side, 50.0 + side)
    middle = 50.0 + side / 2
    return [
        (ACTIV, box),
        (RECOG_DIODE, box),
        (CONT, (3.0 + side / 2 - 0.08, middle - 0.08, 3.0 + side / 2 + 0.08, middle + 0.08)),
        (METAL1, (1.3, middle - 0.2, 3.0 + side / 2 + 0.2, middle + 0.2)),
    ]


DIODE = diode(1.0)

# An unprotected net over the ratio is marked once at each metal from the first that
# breaks it up to TopMetal2, because the deck sums the ratio upwards.
CASES = {
    "gate_alone": (GATE, {}),
    "gate_long_metal1": (GATE + WIRE, {"ant_b": 7}),
    "gate_long_metal1_diode": (GATE + WIRE + DIODE, {}),
    "gate_long_metal1_small_diode": (GATE + WIRE + diode(0.3), {"ant_b": 7, "ant_g": 1}),
    "gate_long_metal2": (GATE + WIRE_METAL2, {"ant_b": 6}),
    "ratio_190": (GATE + wire(24.54), {}),
    "ratio_210": (GATE + wire(27.14), {"ant_b": 7}),
}


def write_gds(path, shapes, cell_name="lna_core"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    layout.write(str(path))
    return Path(path)


def write_case(name, folder, cell_name="lna_core"):
    return write_gds(Path(folder) / f"{name}.gds", CASES[name][0], cell_name)
