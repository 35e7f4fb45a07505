import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import fb_trim
import kit
import refbuf_core
from kit import rect, via

RING = 1.0
GAP = 1.0
AVSS = 6.0
AVDD = 4.0
VOUT = 3.0
TRIM = 0.6
# pins reach this far in from the edge
DEPTH = 1.0

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# LEF direction and use of each pin, in the order of the macro's subcircuit
PINS = [("avdd", "INOUT", "POWER"), ("avss", "INOUT", "GROUND"), ("vin", "INPUT", "ANALOG"),
        ("vout", "OUTPUT", "ANALOG"), ("pd", "INPUT", "SIGNAL")]
PINS += [(f"trim{bit}", "INPUT", "SIGNAL") for bit in range(5, -1, -1)]


def core_ports(core):
    """The core's labelled ports with the Metal4 track under each, their labels taken away."""
    layout = core.layout()
    text = layout.layer(*kit.TEXT["Metal4"])
    metal = db.Region(core.begin_shapes_rec(kit.layer(layout, "Metal4"))).merged()
    ports = {}
    for shape in list(core.shapes(text).each()):
        point = db.Point(shape.text.x, shape.text.y)
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        track = metal.interacting(probe).bbox().to_dtype(layout.dbu)
        ports[shape.text.string] = (point.to_dtype(layout.dbu), track)
        core.shapes(text).erase(shape)
    return ports


def draw(layout):
    top = layout.create_cell("refbuf")
    core = refbuf_core.draw(layout)
    tracks = core_ports(core)
    kit.place(top, core, 0, 0)
    below = core.dbbox()

    # fb_trim turned a quarter over the core, its fb pad right over the core's inn
    strip, ports = fb_trim.draw(layout, labels=False)
    box = strip.dbbox()
    inn = tracks["inn"][0]
    dx, dy = inn.x - ports["fb"][1], below.top + GAP + box.right
    kit.place(top, strip, dx, dy, rotation=3)

    def moved(point):
        return dx + point[1], dy - point[0]

    above = db.DBox(dx + box.bottom, dy - box.right, dx + box.top, dy - box.left)

    # edges: avss strap and tie ring on the left, vout and avdd risers and the ring on the right
    x_vout = above.right + 1.5
    x_avdd = x_vout + VOUT + GAP
    right = max(x_avdd + AVDD + GAP + RING, below.right + GAP)
    ring = db.DBox(below.left - AVSS, below.bottom, right, above.top + GAP + RING)
    # the ring's p-implant overhangs it
    edges = ring.enlarged(0.05, 0.05)
    x0, x1 = edges.left, edges.right
    pins = {}

    # core tracks out to the edges
    for net in ("avdd", "avss"):
        track = tracks[net][1]
        rect(top, "Metal4", x0, track.bottom, x1, track.top)
        pins[net] = [("Metal4", side, track.bottom, track.top) for side in ("left", "right")]
    track = tracks["pd"][1]
    rect(top, "Metal4", x0, track.bottom, track.left + 1.0, track.top)
    pins["pd"] = [("Metal4", "left", track.bottom, track.top)]
    track = tracks["inp"][1]
    rect(top, "Metal4", track.right - 1.0, track.bottom, x1, track.top)
    pins["vin"] = [("Metal4", "right", track.bottom, track.top)]

    # vout: the driver's track widened out to the pin and up the right side to the string's top
    point, track = tracks["vout"]
    rect(top, "Metal4", track.left, point.y - VOUT / 2, x1, point.y + VOUT / 2)
    pins["vout"] = [("Metal4", "right", point.y - VOUT / 2, point.y + VOUT / 2)]
    x, y = moved(ports["vout"])
    rect(top, "Metal5", x_vout, point.y - VOUT / 2, x_vout + VOUT, y + VOUT / 2)
    via(top, x_vout + VOUT / 2, point.y, "Metal4", "Metal5", 5, 5)
    rect(top, "Metal5", x - 1.0, y - VOUT / 2, x_vout + VOUT, y + VOUT / 2)
    via(top, x, y, "Metal3", "Metal5", 2, 2)

    # fb: straight down from the string's pad onto the core's inn
    x, y = moved(ports["fb"])
    rect(top, "Metal3", x - 0.3, inn.y, x + 0.3, y)

    # avdd: a riser from the core's track up the right side to the string's pad
    track = tracks["avdd"][1]
    x, y = moved(ports["avdd"])
    rect(top, "Metal5", x_avdd, track.bottom, x_avdd + AVDD, y + 1.0)
    via(top, x_avdd + AVDD / 2, (track.bottom + track.top) / 2, "Metal4", "Metal5", 8, 8)
    rect(top, "Metal3", x - 1.0, y - 1.0, x_avdd + AVDD, y + 1.0)
    via(top, x_avdd + AVDD / 2, y, "Metal3", "Metal5", 4, 4)

    # avss: from the string's pad across to the left edge and down onto the core's track
    track = tracks["avss"][1]
    x, y = moved(ports["avss"][0])
    rect(top, "Metal5", x0, track.bottom, x0 + AVSS, y + AVSS / 2)
    rect(top, "Metal5", x0, y - AVSS / 2, x + 1.5, y + AVSS / 2)
    via(top, x0 + AVSS / 2 + DEPTH / 2, (track.bottom + track.top) / 2, "Metal4", "Metal5", 8, 8)
    via(top, x, y, "Metal3", "Metal5", 3, 3)

    # trim pins straight out to the left edge
    for bit in range(6):
        x, y = moved(ports[f"trim{bit}"])
        rect(top, "Metal3", x0, y - TRIM / 2, x + 0.3, y + TRIM / 2)
        pins[f"trim{bit}"] = [("Metal3", "left", y - TRIM / 2, y + TRIM / 2)]

    # substrate ring, on avss under the core's avss track and bridged to the core's and the
    # string's own ties
    kit.ring(top, "p", ring.left, ring.bottom, ring.right, ring.top, RING, pcell=False)
    x = x0 + DEPTH + 2.0
    while x < x1 - DEPTH - 2.0:
        via(top, x, ring.bottom + RING / 2, "Metal1", "Metal4", 2, 2)
        x += 20.0
    ties = db.Region(core.begin_shapes_rec(kit.layer(layout, "Activ")))
    ties &= db.Region(core.begin_shapes_rec(layout.layer(14, 0)))
    for polygon in ties.merged().each():
        tie = polygon.bbox().to_dtype(layout.dbu)
        x = round(tie.center().x, 2)
        landing = db.DBox(x - 0.5, tie.bottom, x + 0.5, tie.bottom + 0.3).to_itype(layout.dbu)
        if tie.bottom < 1.0 and (db.Region(landing) - db.Region(polygon)).is_empty():
            kit.bridge(top, "p", x - 0.5, ring.bottom + RING, x + 0.5, tie.bottom + 0.3)
    for k in range(1, 5):
        x = round(above.left + k * above.width() / 5, 2)
        kit.bridge(top, "p", x - 0.5, above.top - 0.5, x + 0.5, ring.top - RING)

    for net, shapes in pins.items():
        for metal, side, y_low, y_high in shapes:
            x = x0 + DEPTH / 2 if side == "left" else x1 - DEPTH / 2
            kit.label(top, net, metal, x, (y_low + y_high) / 2)
    return top, edges, pins


def lef(layout, top, width, height, pins):
    """The abstract of the macro with its origin at the lower left corner: pins as the last
    DEPTH um of their wires at the edge, OBS over the rest of every metal used."""

    def box(side, y_low, y_high):
        left = 0.0 if side == "left" else width - DEPTH
        return db.DBox(left, y_low, left + DEPTH, y_high)

    def number(value):
        return f"{value:.3f}"

    def rects(boxes, indent):
        ordered = sorted(boxes, key=lambda b: (b.left, b.bottom, b.right, b.top))
        return [f"{indent}RECT {' '.join(number(v) for v in (b.left, b.bottom, b.right, b.top))} ;"
                for b in ordered]

    lines = ["# generated by layout/refbuf.py", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;', "", f"MACRO {top.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {top.name} 0 0 ;", f"  SIZE {number(width)} BY {number(height)} ;",
             "  SYMMETRY X Y ;"]
    taken, sides = {}, {}
    for name, direction, use in PINS:
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        by_layer = {}
        for metal, side, y_low, y_high in pins[name]:
            by_layer.setdefault(metal, []).append(box(side, y_low, y_high))
            sides.setdefault(metal, set()).add(side)
        for metal in sorted(by_layer):
            lines.append(f"      LAYER {metal} ;")
            lines += rects(by_layer[metal], "        ")
            taken.setdefault(metal, []).extend(by_layer[metal])
        lines += ["    END", f"  END {name}"]

    # each layer covered whole, less a strip along an edge where it has pins; anything else
    # left in such a strip gets a box of its own
    lines.append("  OBS")
    for metal in METALS:
        region = db.Region(top.begin_shapes_rec(kit.layer(layout, metal))).merged()
        if region.is_empty():
            continue
        left = DEPTH if "left" in sides.get(metal, ()) else 0.0
        right = DEPTH if "right" in sides.get(metal, ()) else 0.0
        cover = [db.DBox(left, 0, width - right, height)]
        rest = region - db.Region([b.to_itype(layout.dbu) for b in cover + taken.get(metal, [])])
        cover += [polygon.bbox().to_dtype(layout.dbu) for polygon in rest.merged().each()]
        lines.append(f"    LAYER {metal} ;")
        lines += rects(cover, "      ")
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    layout = kit.new_layout()
    top, edges, pins = draw(layout)
    top.flatten(True)

    # origin at the lower left corner
    top.transform(db.DTrans(-edges.left, -edges.bottom))
    if top.dbbox() != db.DBox(0, 0, edges.width(), edges.height()):
        raise RuntimeError(f"refbuf reaches {top.dbbox()}, outside its edges {edges}")
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/refbuf.gds")
    os.makedirs("build/lef", exist_ok=True)
    shifted = {net: [(metal, side, y_low - edges.bottom, y_high - edges.bottom)
                     for metal, side, y_low, y_high in shapes] for net, shapes in pins.items()}
    with open("build/lef/refbuf.lef", "w") as stream:
        stream.write(lef(layout, top, edges.width(), edges.height(), shifted))
    print(f"refbuf {edges.width():.1f} x {edges.height():.1f} um")
    kit.picture("build/gds/refbuf.gds", "doc/plots/refbuf.png", 800, 560)
