"""Planted layouts for the layout rule script."""

from pathlib import Path

import klayout.db as kdb

# SG13G2 layer and datatype, typed from the kit's layer table
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
METAL1_LABEL = (8, 25)


def nplus(x, y, width=2.0, height=2.0):
    return [(ACTIV, (x, y, x + width, y + height))]


def tie(x, y, width=2.0, height=2.0):
    box = (x, y, x + width, y + height)
    return [(ACTIV, box), (PSD, box)]


def lines(layer, wide, narrow, gap, run, length=5.0):
    """A wide line along x and a neighbour above it, gap um away, run um long."""
    return [(layer, (0.0, 0.0, length, wide)),
            (layer, (0.0, wide + gap, run, wide + gap + narrow))]


# latch-up cases, named by the distance from the farthest part of the N+ area
LATCHUP = {
    "tie_21um": (nplus(0, 0) + tie(21, 0), 1),
    "tie_19um": (nplus(0, 0) + tie(19, 0), 0),
    "tie_diagonal_21um": (nplus(0, 0) + tie(15, 15), 1),
    "tie_diagonal_18um": (nplus(0, 0) + tie(13, 13), 0),
    "nplus_in_nwell": (nplus(0, 0) + [(NWELL, (-3, -3, 5, 5))], 0),
    "tie_in_nwell": (nplus(0, 0) + tie(7, 0) + [(NWELL, (4, -3, 12, 5))], 1),
    "strip_beyond_reach": (nplus(0, 0, width=30.0, height=1.0) + tie(-3, 0, height=1.0), 1),
    "one_of_two_far": (nplus(0, 0) + nplus(0, 30) + tie(4, 0), 1),
}

# wide-line cases, each with the one count it expects
SPACING = {
    "m1_wide_0p21": (lines(METAL1, 0.5, 0.2, 0.21, 5.0), "m1_wide_space", 1),
    "m1_wide_0p22": (lines(METAL1, 0.5, 0.2, 0.22, 5.0), "m1_wide_space", 0),
    "m1_wide_0p23": (lines(METAL1, 0.5, 0.2, 0.23, 5.0), "m1_wide_space", 0),
    "m1_just_wide_0p21": (lines(METAL1, 0.31, 0.2, 0.21, 5.0), "m1_wide_space", 1),
    "m1_narrow_0p21": (lines(METAL1, 0.30, 0.30, 0.21, 5.0), "m1_wide_space", 0),
    "m1_run_0p9": (lines(METAL1, 0.5, 0.2, 0.21, 0.9), "m1_wide_space", 0),
    "m1_run_1p1": (lines(METAL1, 0.5, 0.2, 0.21, 1.1), "m1_wide_space", 1),
    "m1_two_wide_0p21": (lines(METAL1, 0.5, 0.5, 0.21, 5.0), "m1_wide_space", 1),
    "m1_two_wide_0p22": (lines(METAL1, 0.5, 0.5, 0.22, 5.0), "m1_wide_space", 0),
    "m1_both_sides": (lines(METAL1, 0.5, 0.2, 0.21, 5.0)
                      + [(METAL1, (0.0, 1.12, 5.0, 1.62))], "m1_wide_space", 2),
    "m1_very_wide_0p59": (lines(METAL1, 12.0, 1.0, 0.59, 12.0, length=12.0),
                          "m1_very_wide_space", 1),
    "m1_very_wide_0p60": (lines(METAL1, 12.0, 1.0, 0.60, 12.0, length=12.0),
                          "m1_very_wide_space", 0),
    "m3_wide_0p23": (lines(METAL3, 0.5, 0.2, 0.23, 5.0), "mx_wide_space", 1),
    "m3_wide_0p24": (lines(METAL3, 0.5, 0.2, 0.24, 5.0), "mx_wide_space", 0),
    "m3_two_wide_0p23": (lines(METAL3, 0.5, 0.5, 0.23, 5.0), "mx_wide_space", 1),
    "m3_two_wide_0p24": (lines(METAL3, 0.5, 0.5, 0.24, 5.0), "mx_wide_space", 0),
    "m3_narrow_0p23": (lines(METAL3, 0.39, 0.39, 0.23, 5.0), "mx_wide_space", 0),
    "m3_run_0p9": (lines(METAL3, 0.5, 0.2, 0.23, 0.9), "mx_wide_space", 0),
    "m2_m4_m5_wide_0p23": (lines(METAL2, 0.5, 0.2, 0.23, 5.0) + lines(METAL4, 0.5, 0.2, 0.23, 5.0)
                           + lines(METAL5, 0.5, 0.2, 0.23, 5.0), "mx_wide_space", 3),
    "m3_very_wide_0p59": (lines(METAL3, 12.0, 1.0, 0.59, 12.0, length=12.0),
                          "mx_very_wide_space", 1),
    "m3_very_wide_0p60": (lines(METAL3, 12.0, 1.0, 0.60, 12.0, length=12.0),
                          "mx_very_wide_space", 0),
    "m3_very_wide_run_9": (lines(METAL3, 12.0, 1.0, 0.59, 9.0, length=12.0),
                           "mx_very_wide_space", 0),
    "m3_width_10_0p59": (lines(METAL3, 10.0, 1.0, 0.59, 12.0, length=12.0),
                         "mx_very_wide_space", 0),
    "tm2_wide_4p9": (lines(TOPMETAL2, 6.0, 2.0, 4.9, 60.0, length=60.0), "tm2_wide_space", 1),
    "tm2_wide_5p0": (lines(TOPMETAL2, 6.0, 2.0, 5.0, 60.0, length=60.0), "tm2_wide_space", 0),
    "tm2_two_wide_4p9": (lines(TOPMETAL2, 6.0, 6.0, 4.9, 60.0, length=60.0), "tm2_wide_space", 1),
    "tm2_two_wide_5p0": (lines(TOPMETAL2, 6.0, 6.0, 5.0, 60.0, length=60.0), "tm2_wide_space", 0),
    "tm2_width_5_4p9": (lines(TOPMETAL2, 5.0, 2.0, 4.9, 60.0, length=60.0), "tm2_wide_space", 0),
    "tm2_run_45_4p9": (lines(TOPMETAL2, 6.0, 2.0, 4.9, 45.0, length=60.0), "tm2_wide_space", 0),
    "tm2_inductor_4p9": (lines(TOPMETAL2, 6.0, 2.0, 4.9, 60.0, length=60.0)
                         + [(IND, (-1.0, -1.0, 61.0, 7.0))], "tm2_wide_space", 0),
}

RULES = ["lu_b", "m1_wide_space", "m1_very_wide_space", "mx_wide_space",
         "mx_very_wide_space", "tm2_wide_space"]


def expected_counts(name):
    """Every rule's count for a case, zero where the case plants nothing."""
    counts = {f"{rule}_violations": 0 for rule in RULES}
    if name in LATCHUP:
        counts["lu_b_violations"] = LATCHUP[name][1]
    else:
        counts[f"{SPACING[name][1]}_violations"] = SPACING[name][2]
    return counts


def shapes_of(name):
    return LATCHUP[name][0] if name in LATCHUP else SPACING[name][0]


def write_gds(path, shapes, cell_name="lna_core", label=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, box in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(kdb.DBox(*box))
    if label:
        index = layout.layer(*METAL1_LABEL)
        cell.shapes(index).insert(kdb.DText("VSS", kdb.DTrans(0.0, 0.0)))
    layout.write(str(path))
    return Path(path)


def write_case(name, folder):
    return write_gds(Path(folder) / f"{name}.gds", shapes_of(name))
