#!/usr/bin/env python3

import math
import os
import sys

import klayout.db as db

# kit layer names and GDS numbers (sg13g2.lyp)
LAYERS = {
    "Activ.drawing": (1, 0),
    "nSD.block": (7, 21),
    "pSD.drawing": (14, 0),
    "NWell.drawing": (31, 0),
    "PWell.block": (46, 21),
    "Metal1.drawing": (8, 0),
    "Metal2.drawing": (10, 0),
    "Metal3.drawing": (30, 0),
    "Metal4.drawing": (50, 0),
    "Metal5.drawing": (67, 0),
    "TopMetal2.drawing": (134, 0),
    "IND.drawing": (27, 0),
}

LATCHUP_DISTANCE = 20.0

# rule, layer, space, wider than, run above (um)
WIDE_SPACING = [("M1.e", "Metal1.drawing", 0.22, 0.3, 1.0),
                ("M1.f", "Metal1.drawing", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    WIDE_SPACING += [(f"M{number}.e", f"Metal{number}.drawing", 0.24, 0.39, 1.0),
                     (f"M{number}.f", f"Metal{number}.drawing", 0.6, 10.0, 10.0)]
WIDE_SPACING.append(("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0))

# inscribed polygon for the tie distance: at most 2 nm short of the circle at 20 um
CIRCLE_VERTICES = 256


class RuleError(Exception):
    pass


def load(path, topcell=None):
    if not os.path.isfile(path):
        raise RuleError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise RuleError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if topcell is not None:
        top = layout.cell(topcell)
        if top is None:
            raise RuleError(f"{path} has no cell named {topcell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RuleError(f"{path} has several top cells ({names}): name one")
    return layout, tops[0]


class Shapes:
    """Flat merged regions of the top cell, by kit layer name."""

    def __init__(self, layout, top, layers=LAYERS):
        self.layout, self.top, self.layers = layout, top, layers
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.layers:
            raise RuleError(f"no layer definition for {name}")
        if name not in self.regions:
            index = self.layout.find_layer(*self.layers[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def found(self):
        return sum(region.count() for region in self.regions.values())

    def dbu(self, um):
        return int(round(um / self.layout.dbu))


def latchup(shapes):
    # the kit's derivation: nactiv = Activ - (pSD + nSD.block), pactiv = Activ & pSD,
    # p-well = outside NWell and PWell.block
    active = shapes["Activ.drawing"]
    psd = shapes["pSD.drawing"]
    wells = shapes["NWell.drawing"] + shapes["PWell.block"]
    nplus = (active - psd - shapes["nSD.block"]) - wells
    ties = (active & psd) - wells

    # every point of N+ within 20 um of a tie, not just its nearest edge
    radius = shapes.dbu(LATCHUP_DISTANCE)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
                         for k in range(CIRCLE_VERTICES)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return nplus - reach


def wide_spacing(shapes, layer, space, width, run, exclude=None):
    metal = shapes[layer]
    wide_source = metal - shapes[exclude] if exclude else metal
    half = shapes.dbu(width / 2)
    wide = wide_source.sized(-half).sized(half)

    # unshielded: shielded checks lose two wide lines facing each other, because each
    # line's own wide edge lies on its metal edge and hides the neighbour
    pairs = metal.separation_check(wide, shapes.dbu(space), False, db.Metrics.Projection,
                                   None, shapes.dbu(run) + 1, None, False)
    markers = pairs.polygons()
    markers.merge()
    return markers


def check(path, topcell=None, layers=LAYERS):
    layout, top = load(path, topcell)
    shapes = Shapes(layout, top, layers)
    results = [("LU.b", latchup(shapes))]
    for rule, layer, space, width, run in WIDE_SPACING:
        exclude = "IND.drawing" if rule == "TM2.bR" else None
        results.append((rule, wide_spacing(shapes, layer, space, width, run, exclude)))
    if shapes.found() == 0:
        raise RuleError(f"{path}: no shapes on any checked layer of {top.name}")
    return layout, results


def location(layout, polygon):
    center = polygon.bbox().center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOPCELL] (exit 0 pass, 1 violation, 2 cannot check)", file=sys.stderr)
        return 2
    try:
        layout, results = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: cannot check: {error}", file=sys.stderr)
        return 2

    failed = False
    for rule, markers in results:
        count = markers.count()
        failed |= count > 0
        places = " ".join(location(layout, polygon) for polygon in list(markers.each())[:5])
        print(f"{rule}: {count} violation{'' if count == 1 else 's'}" + (f" at {places}" if count else ""))
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
