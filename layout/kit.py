import os
import shutil
import sys
import tempfile

_klayout = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
TECH = os.path.join(_klayout, "tech")
_lib = os.path.join(_klayout, "python")
sys.path += [_lib, os.path.join(_lib, "pycell4klayout-api/source/python")]

import klayout.db as db
import klayout.lay as lay

# the kit's cell library writes each preprocessed module to a fixed name in the temp folder and
# deletes it after loading, so two layout builds at once delete each other's files; each process
# loads it through a temp folder of its own
_private = tempfile.mkdtemp(prefix="sg13g2-pycell-")
tempfile.tempdir = _private
try:
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
finally:
    tempfile.tempdir = None
    shutil.rmtree(_private, ignore_errors=True)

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


def mos(cell, kind, x, y, w, l, ng=1, gate="top", bar=0.38, metal="full"):
    """An HV MOS with its Activ corner at (x, y), gates strapped in GatPoly bar um above or below.
    metal "full" puts Metal1 over the whole strap, "contacts" only from the first poly contact to
    the last (the strips of one finger can then pass it), "" none. Returns the strips' x, the
    gates' x and the strap's y."""
    transistor = device(cell.layout(), kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    place(cell, transistor, x, y)
    height = w / ng
    fingers = sorted((box for box in shapes_of(transistor, "GatPoly") if box.height() > height),
                     key=lambda box: box.left)
    strips = sorted(x + box.center().x for box in shapes_of(transistor, "Metal1"))
    gates = [x + box.center().x for box in fingers]
    left, right = x + fingers[0].left, x + fingers[-1].right
    if gate == "top":
        strap = y + height + bar
        rect(cell, "GatPoly", left, y + height + 0.18, right, strap + 0.2)
    else:
        strap = y - bar
        rect(cell, "GatPoly", left, strap - 0.2, right, y - 0.18)
    if metal:
        for centre in gates:
            via(cell, centre, strap, "GatPoly", "Metal1")
        if metal == "contacts":
            left, right = gates[0] - 0.18, gates[-1] + 0.18
        rect(cell, "Metal1", left, strap - 0.15, right, strap + 0.15)
    return strips, gates, strap


def pad(cell, x, y, bottom):
    """A port pad: a via stack from bottom up to about 1.1 x 1.0 um of Metal3."""
    via(cell, x, y, bottom, "Metal3", 3, 3)
    return (round(x, 3), round(y, 3))


def tap(cell, kind, x1, y1, x2, y2, pcell=True):
    """A p (substrate) or n (well) tie filling a box under Metal1. Without pcell it is drawn here
    with one row of contacts, which also keeps out the nBuLay that ntap1 adds."""
    rect(cell, "Metal1", x1, y1, x2, y2)
    if pcell:
        tie = device(cell.layout(), kind + "tap1", w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u")
        place(cell, tie, x1, y1)
        return
    rect(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        rect(cell, "pSD", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    along = x2 - x1 >= y2 - y1
    start, stop = (x1, x2) if along else (y1, y2)
    count = int((stop - start - 0.56) / 0.36) + 1
    first = (start + stop) / 2 - (count - 1) * 0.18
    middle = (y1 + y2) / 2 if along else (x1 + x2) / 2
    for index in range(count):
        centre = first + index * 0.36
        cx, cy = (centre, middle) if along else (middle, centre)
        rect(cell, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def bridge(cell, kind, x1, y1, x2, y2):
    """Activ and Metal1 (and pSD on a p tie) across a gap between two tie pieces."""
    rect(cell, "Activ", x1, y1, x2, y2)
    if kind == "p":
        rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect(cell, "Metal1", x1, y1, x2, y2)


def ring(cell, kind, x1, y1, x2, y2, width=1.0, pcell=True):
    # abutted pcells would put contacts 0.16 um apart across a seam, so their sides stop short
    # and are bridged
    gap = 0.3 if pcell else 0.0
    tap(cell, kind, x1, y1, x2, y1 + width, pcell)
    tap(cell, kind, x1, y2 - width, x2, y2, pcell)
    for left in (x1, x2 - width):
        tap(cell, kind, left, y1 + width + gap, left + width, y2 - width - gap, pcell)
        if gap:
            bridge(cell, kind, left, y1 + width, left + width, y1 + width + gap)
            bridge(cell, kind, left, y2 - width - gap, left + width, y2 - width)


def points(where):
    return where if isinstance(where, list) else [where]


def label_ports(cell, ports, skip=()):
    for name, where in ports.items():
        if name not in skip:
            for x, y in points(where):
                label(cell, name, "Metal3", x, y)


def write_block(draw):
    layout = new_layout()
    cell, ports = draw(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{cell.name}.gds")
    print(cell.dbbox(), ports)


def picture(path, image, width, height):
    """A PNG of a GDS in the kit's colours, the devices' value labels hidden (they would cover the
    string)."""
    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.join(TECH, "sg13g2.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if properties.source_layer == 63:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(image), exist_ok=True)
    view.save_image(image, width, height)
