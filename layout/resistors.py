#!/usr/bin/env python3

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "ip"))

import klayout.db as db

from rules import RuleError, load

# kit layer numbers (sg13g2.lyp)
LAYERS = {
    "PolyRes": (128, 0), "EXTBlock": (111, 0), "pSD": (14, 0), "SalBlock": (28, 0),
    "nSD": (7, 0), "nSD.block": (7, 21), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
              "Via4", "Metal5"]

# under the 5 nm grid step, so a width one step off is caught
TOLERANCE = 0.003


class StringError(Exception):
    pass


def expected():
    """The string's sections as the generator writes them: name, count, w, l (um)."""
    import gen_fb_trim
    sections = []
    for name, prefix in (("top", "XRT"), ("trim", "XRS"), ("bottom", "XRB")):
        sizes = [re.search(r"\bw=([\d.]+)u l=([\d.]+)u", line).groups()
                 for line in gen_fb_trim.netlist().splitlines() if line.startswith(prefix)]
        if not sizes or len(set(sizes)) != 1:
            raise StringError(f"the generator's {name} section has no single size: {sorted(set(sizes))}")
        w, l = map(float, sizes[0])
        sections.append((name, len(sizes), w, l))
    return sections


def bodies(layout, top):
    """Every rppd body as the kit's LVS finds it, with the nets of its two heads, and the places
    where two bodies overlap. A body is PolyRes under EXTBlock, pSD and SalBlock, outside nSD,
    touching GatPoly heads."""
    layers = {name: layout.find_layer(*number) for name, number in LAYERS.items()}

    def region(name):
        index = layers[name]
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # overlapping cells merge into one body and hide a unit
    index = layers["PolyRes"]
    overlaps = [] if index is None else [
        f"({p.bbox().center().x * layout.dbu:.3f}, {p.bbox().center().y * layout.dbu:.3f})"
        for p in db.Region(top.begin_shapes_rec(index)).merged(False, 2).each()]

    body = (region("PolyRes") & region("EXTBlock") & region("pSD") & region("SalBlock"))
    body = (body - region("nSD") - region("nSD.block")).merged()
    poly = region("GatPoly")
    body = body.interacting(poly.sized(5))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {name: l2n.make_layer(layers[name], name) for name in CONDUCTORS if layers[name] is not None}
    for name in made:
        l2n.connect(made[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        if lower in made and upper in made:
            l2n.connect(made[lower], made[upper])
    l2n.extract_netlist()

    found = []
    for polygon in body.each():
        box = polygon.bbox()
        where = f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"
        if not polygon.is_box():
            raise StringError(f"rppd body at {where} is not a rectangle")
        sides = {}
        for side, strip in (("below", db.Box(box.left, box.bottom - 5, box.right, box.bottom)),
                            ("above", db.Box(box.left, box.top, box.right, box.top + 5)),
                            ("left", db.Box(box.left - 5, box.bottom, box.left, box.top)),
                            ("right", db.Box(box.right, box.bottom, box.right + 5, box.top))):
            heads = poly & db.Region(strip)
            if not heads.is_empty():
                sides[side] = heads.bbox().center()
        if set(sides) == {"below", "above"}:
            w, l = box.width(), box.height()
        elif set(sides) == {"left", "right"}:
            w, l = box.height(), box.width()
        else:
            heads = ", ".join(sides) or "none"
            raise StringError(f"rppd body at {where} has no heads on two opposite sides ({heads})")
        nets = []
        for centre in sides.values():
            point = db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)
            net = l2n.probe_net(made["GatPoly"], point) if "GatPoly" in made else None
            nets.append(None if net is None else net.cluster_id)
        shorted = nets[0] is not None and nets[0] == nets[1]
        found.append({"where": where, "w": w * layout.dbu, "l": l * layout.dbu, "dummy": shorted})
    return found, overlaps


def check(path, sections, topcell=None, tolerance=TOLERANCE):
    """Compare the drawn rppd bodies with the sections (name, count, w, l). A dummy is a body
    whose two heads are one net; it is counted apart and must have a section's width too.
    Returns the report lines and the differences."""
    try:
        layout, top = load(path, topcell)
    except RuleError as error:
        raise StringError(str(error)) from None
    found, overlaps = bodies(layout, top)
    if not found:
        raise StringError(f"{path}: no rppd body in {top.name}")

    tally = {name: {"units": [], "dummies": []} for name, *_ in sections}
    differences = [f"rppd bodies overlap at {where}" for where in overlaps]
    for item in found:
        match = [name for name, _, w, _ in sections if abs(item["w"] - w) <= tolerance]
        if len(match) != 1:
            differences.append(f"rppd at {item['where']}: w={item['w']:.3f} l={item['l']:.3f} fits "
                               + ("no section" if not match else "several sections: " + ", ".join(match)))
            continue
        tally[match[0]]["dummies" if item["dummy"] else "units"].append(item)

    lines = []
    for name, count, w, l in sections:
        units, dummies = tally[name]["units"], tally[name]["dummies"]
        lines.append(f"{name}: {len(units)} units (expected {count}), {len(dummies)} dummies, w={w:.4f} l={l:.4f}")
        if len(units) != count:
            differences.append(f"{name}: {len(units)} units drawn, the generator has {count}")
        for item in units + dummies:
            if abs(item["l"] - l) > tolerance:
                differences.append(f"{name}: rppd at {item['where']} has l={item['l']:.3f}, expected {l:.4f}")
    return lines, differences


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: resistors.py GDS [TOPCELL] (exit 0 pass, 1 difference, 2 cannot check)", file=sys.stderr)
        return 2
    try:
        lines, differences = check(argv[1], expected(), argv[2] if len(argv) == 3 else None)
    except StringError as error:
        print(f"string: cannot check: {error}", file=sys.stderr)
        return 2
    for line in lines + differences:
        print(line)
    print("string: FAIL" if differences else "string: PASS")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
