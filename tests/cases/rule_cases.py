"""Small GDS cases for scripts/layout_rules.py, written at test time."""

import os

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# what the script prints when no wide line has a neighbour nearby
NO_NEIGHBOUR = 10.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def nplus(cell, x0, y0, size=0.5):
    box(cell, ACTIV, x0, y0, x0 + size, y0 + size)


def tie(cell, x0, y0, width=1.0, height=1.0):
    box(cell, ACTIV, x0, y0, x0 + width, y0 + height)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + width + 0.1, y0 + height + 0.1)
    box(cell, METAL1, x0 + 0.2, y0 + 0.2, x0 + width - 0.2, y0 + height - 0.2)


def base(cell):
    """An N+ area whose far side lies 2 um from a tie, for the metal cases."""
    nplus(cell, -10.0, -10.0)
    tie(cell, -8.0, -10.5, height=1.5)


def lines(cell, layer, width, length, space, x0=0.0, y0=0.0):
    """Two parallel horizontal lines `space` apart."""
    box(cell, layer, x0, y0, x0 + length, y0 + width)
    box(cell, layer, x0, y0 + width + space, x0 + length, y0 + 2 * width + space)


def tie_diagonal(cell):
    # The far corner of the N+ square sits 15 um left of and 20 um below the tie.
    nplus(cell, 0.0, 0.0)
    tie(cell, 15.0, 20.0)


def tie_near(cell):
    nplus(cell, 0.0, 0.0)
    tie(cell, 5.0, -0.5, height=1.5)
    # N+ inside an n-well is an n-well tie, not counted
    nplus(cell, 60.0, 0.0)
    box(cell, NWELL, 59.0, -1.0, 61.5, 1.5)


def tie_worst_left(cell):
    # the far N+ area comes first in the file
    nplus(cell, -8.5, 0.0)
    tie(cell, 0.0, -0.5, height=1.5)
    nplus(cell, 5.5, 0.0)


def tie_worst_right(cell):
    # the far N+ area comes last
    nplus(cell, -5.0, 0.0)
    tie(cell, 0.0, -0.5, height=1.5)
    nplus(cell, 9.0, 0.0)


def metal2_close(cell):
    base(cell)
    lines(cell, METAL2, 0.5, 5.0, 0.20)


def metal2_clear(cell):
    base(cell)
    lines(cell, METAL2, 0.5, 5.0, 0.30)


def metal2_short_run(cell):
    # a run under 1 um is not held to the wide rule
    base(cell)
    lines(cell, METAL2, 0.5, 0.9, 0.20)
    lines(cell, METAL2, 0.5, 5.0, 0.30, y0=5.0)


def metal2_narrow(cell):
    # lines of 0.39 um are not wide
    base(cell)
    lines(cell, METAL2, 0.39, 5.0, 0.21)


def topmetal2_close(cell):
    base(cell)
    lines(cell, TOPMETAL2, 6.0, 60.0, 4.0)


def worst_metal1(cell):
    base(cell)
    lines(cell, METAL1, 0.5, 5.0, 0.25)
    lines(cell, METAL2, 0.5, 5.0, 0.30, y0=5.0)


def worst_metal2(cell):
    base(cell)
    lines(cell, METAL1, 0.5, 5.0, 0.28)
    lines(cell, METAL2, 0.5, 5.0, 0.26, y0=5.0)


def labelled(cell):
    base(cell)
    cell.add(gdstk.Label("vss", (-7.5, -9.75), layer=METAL1[0], texttype=25))


def only_metal(cell):
    box(cell, METAL3, 0.0, 0.0, 5.0, 5.0)


def no_tie(cell):
    nplus(cell, 0.0, 0.0)
    box(cell, METAL1, 0.0, 0.0, 5.0, 0.5)
    box(cell, PSD, 10.0, 10.0, 11.0, 11.0)


# name: builder, tie_distance_max_um, wide_spacing_margin_um
CASES = {
    "tie_diagonal": (tie_diagonal, 25.0, NO_NEIGHBOUR),
    "tie_near": (tie_near, 5.0, NO_NEIGHBOUR),
    "tie_worst_left": (tie_worst_left, 8.5, NO_NEIGHBOUR),
    "tie_worst_right": (tie_worst_right, 8.5, NO_NEIGHBOUR),
    "metal2_close": (metal2_close, 2.0, -0.04),
    "metal2_clear": (metal2_clear, 2.0, 0.06),
    "metal2_short_run": (metal2_short_run, 2.0, 0.06),
    "metal2_narrow": (metal2_narrow, 2.0, NO_NEIGHBOUR),
    "topmetal2_close": (topmetal2_close, 2.0, -1.0),
    "worst_metal1": (worst_metal1, 2.0, 0.03),
    "worst_metal2": (worst_metal2, 2.0, 0.02),
    "labelled": (labelled, 2.0, NO_NEIGHBOUR),
}

# name: builder, words the error must hold
BROKEN = {
    "only_metal": (only_metal, "no Activ"),
    "no_tie": (no_tie, "no substrate tie"),
}


def write(folder, name):
    """Write case NAME as NAME.gds in folder and return its path."""
    builder = {**CASES, **BROKEN}[name][0]
    cell = gdstk.Cell("top")
    builder(cell)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = os.path.join(folder, f"{name}.gds")
    library.write_gds(path)
    return path
