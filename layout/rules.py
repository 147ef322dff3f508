"""Two of the kit's layout rules measured on a GDS: the latch-up tie distance (LU.b) and the space beside wide metal.

Usage: python3 -m layout.rules build/gds/core.gds [--cell core]
Prints every violation and a count for each rule, and exits 1 when any rule is broken or the file cannot be read."""
import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    layers: tuple
    wider_than_um: float
    run_above_um: float
    space_um: float


# width and run are both strict bounds, as the rule text reads
WIDE_RULES = [
    WideRule("M1.wide", ("Metal1",), 0.3, 1.0, 0.22),
    WideRule("Mn.wide", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    WideRule("M1-5.wide10", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    WideRule("TM2.wide", ("TopMetal2",), 5.0, 50.0, 5.0),
]


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox
    detail: str

    def __str__(self):
        return (f"{self.rule:12s} {self.layer:10s} ({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                f"({self.box.right:.3f}, {self.box.top:.3f}) um  {self.detail}")


class Flat:
    """Merged flat regions of one cell's layers."""

    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"{path}: not a readable layout ({error})") from None
        tops = self.layout.top_cells()
        if cell is not None:
            found = self.layout.cell(cell)
            if found is None:
                raise ValueError(f"{path}: no cell named {cell}")
            self.top = found
        elif len(tops) == 1:
            self.top = tops[0]
        else:
            raise ValueError(f"{path}: {len(tops)} top cells, name the one to check")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def box(self, item):
        return item.bbox().to_dtype(self.dbu)


def tie_distance(flat, reach_um=TIE_REACH_UM):
    """N+ active outside an n-well that lies farther than reach_um from every contacted p+ tie outside a well."""
    activ, psd, nwell = flat.region(ACTIV), flat.region(PSD), flat.region(NWELL)
    n_plus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(flat.region(CONT))

    # the disc's vertices lie on the circle, so the reach is never overstated
    radius = flat.to_dbu(reach_um)
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])
    reached = ties.minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    beyond = (n_plus - reached).merged()
    return [Violation("LU.b", "Activ", flat.box(polygon), f"N+ {polygon.area() * flat.dbu ** 2:.2f} um2 beyond {reach_um:g} um of a tie")
            for polygon in beyond.each()]


def wide_spacing(flat, rule):
    found = []
    for layer in rule.layers:
        metal = flat.region(METALS[layer])
        if metal.is_empty():
            continue
        half = flat.to_dbu(rule.wider_than_um / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges() & metal.edges()
        pairs = metal.space_check(flat.to_dbu(rule.space_um), False, db.Region.Projection, None,
                                  flat.to_dbu(rule.run_above_um) + 1, None)
        marks = db.Region()
        for pair in pairs.each():
            on_wide = [(db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second)]
            if max(on_wide) > 0:
                marks.insert(pair.polygon(0))
        for mark in marks.merged().each():
            found.append(Violation(rule.name, layer, flat.box(mark),
                                   f"space under {rule.space_um:g} um beside metal wider than {rule.wider_than_um:g} um"))
    return found


def check(path, cell=None):
    flat = Flat(path, cell)
    found = tie_distance(flat)
    for rule in WIDE_RULES:
        found += wide_spacing(flat, rule)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        found = check(args.gds, args.cell)
    except (ValueError, OSError) as error:
        print(f"rules: {error}")
        return 2
    for violation in found:
        print(violation)
    counts = {name: 0 for name in ["LU.b"] + [rule.name for rule in WIDE_RULES]}
    for violation in found:
        counts[violation.rule] += 1
    for name, count in counts.items():
        print(f"{name} violations = {count}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
