"""Writes the small layouts that test layout/rules.py, each with a known count of violations per rule.

Generated: run `python3 tests/cases/make_rule_cases.py` to write tests/cases/rules_*.gds (not committed)."""
import sys
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent
DBU = 0.001

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, layout, x, y):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def pair(cell, layout, layer, width, gap, run, offset=0.0):
    """Two parallel lines of equal width, facing over run with gap between them."""
    box(cell, layout, layer, 0, 0, run, width)
    box(cell, layout, layer, offset, width + gap, offset + run, 2 * width + gap)


# latch-up tie distance

def lu_near(cell, layout):
    box(cell, layout, ACTIV, 10, 0, 12, 2)
    tie(cell, layout, 0, 0)


def lu_strip_too_long(cell, layout):
    box(cell, layout, ACTIV, 2, 0, 40, 2)
    tie(cell, layout, 0, 0)


def lu_no_tie(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, ACTIV, 50, 0, 52, 2)


def lu_inside_well(cell, layout):
    box(cell, layout, ACTIV, 0, 0, 2, 2)
    box(cell, layout, NWELL, -1, -1, 3, 3)


def lu_uncontacted_tie(cell, layout):
    box(cell, layout, ACTIV, 10, 0, 12, 2)
    box(cell, layout, ACTIV, 0, 0, 1, 1)
    box(cell, layout, PSD, -0.1, -0.1, 1.1, 1.1)


def lu_diagonal(cell, layout):
    # corner at 14.14 um in x and y from the tie corner, 20.0 um straight: just outside
    box(cell, layout, ACTIV, 1 + 14.15, 1 + 14.15, 20, 20)
    tie(cell, layout, 0, 0)


# wide metal spacing

def m1_wide_close(cell, layout):
    pair(cell, layout, METAL1, 0.5, 0.20, 5)


def m1_wide_clear(cell, layout):
    pair(cell, layout, METAL1, 0.5, 0.22, 5)


def m1_narrow_close(cell, layout):
    pair(cell, layout, METAL1, 0.3, 0.20, 5)


def m1_short_run(cell, layout):
    pair(cell, layout, METAL1, 0.5, 0.20, 5, offset=4.2)


def m1_wide_beside_narrow(cell, layout):
    box(cell, layout, METAL1, 0, 0, 5, 0.5)
    box(cell, layout, METAL1, 0, 0.7, 5, 0.9)


def m1_notch(cell, layout):
    # a u-shaped wide strap whose arms face each other over 0.2 um
    box(cell, layout, METAL1, 0, 0, 0.5, 5)
    box(cell, layout, METAL1, 0.7, 0, 1.2, 5)
    box(cell, layout, METAL1, 0, 5, 1.2, 5.5)


def m1_very_wide(cell, layout):
    pair(cell, layout, METAL1, 12, 0.5, 12)


def m3_wide_close(cell, layout):
    pair(cell, layout, METAL3, 0.5, 0.23, 3)


def m3_wide_clear(cell, layout):
    pair(cell, layout, METAL3, 0.5, 0.24, 3)


def tm2_long(cell, layout):
    pair(cell, layout, TOPMETAL2, 6, 4, 60)


def tm2_short(cell, layout):
    pair(cell, layout, TOPMETAL2, 6, 4, 40)


def clean_mix(cell, layout):
    lu_near(cell, layout)
    box(cell, layout, METAL1, 0, 10, 5, 10.5)
    box(cell, layout, METAL1, 0, 11, 5, 11.5)


# expected violations of each case, by rule
CASES = {
    lu_near: {},
    lu_strip_too_long: {"LU.b": 1},
    lu_no_tie: {"LU.b": 2},
    lu_inside_well: {},
    lu_uncontacted_tie: {"LU.b": 1},
    lu_diagonal: {"LU.b": 1},
    m1_wide_close: {"M1.wide": 1},
    m1_wide_clear: {},
    m1_narrow_close: {},
    m1_short_run: {},
    m1_wide_beside_narrow: {"M1.wide": 1},
    m1_notch: {"M1.wide": 1},
    m1_very_wide: {"M1-5.wide10": 1},
    m3_wide_close: {"Mn.wide": 1},
    m3_wide_clear: {},
    tm2_long: {"TM2.wide": 1},
    tm2_short: {},
    clean_mix: {},
}


def write(draw, folder=HERE):
    layout = db.Layout()
    layout.dbu = DBU
    draw(layout.create_cell("top"), layout)
    path = Path(folder) / f"rules_{draw.__name__}.gds"
    layout.write(str(path))
    return path


def main():
    for draw in CASES:
        print(write(draw))


if __name__ == "__main__":
    sys.exit(main())
