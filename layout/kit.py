import os
import sys

_klayout = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
TECH = os.path.join(_klayout, "tech")
_lib = os.path.join(_klayout, "python")
sys.path += [_lib, os.path.join(_lib, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def um(value):
    return int(round(value * UM))


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, name, **params):
    """One kit PCell, parameters as the kit takes them (strings such as '2u')."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"kit pcell {name} {params} was not made")
    return cell


def place(parent, child, x, y, rotation=0, mirror=False):
    """Place child with its origin at (x, y) um; rotation in multiples of 90 degrees."""
    trans = db.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """A via stack from bottom to top metal (or GatPoly) centred at (x, y) um."""
    stack = device(cell.layout(), "via_stack", b_layer=bottom, t_layer=top,
                   vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)
    return place(cell, stack, x, y)


def label(cell, name, metal, x, y):
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.Text(name, db.Trans(um(x), um(y))))


def shapes_of(cell, name):
    """Merged shapes of one layer of a cell and its children, in um boxes (for finding device pins)."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]
