import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.lay as lay

import cs_output
import fc_stage
import kit
import ztc_bias
from kit import rect, via

GAP = 6.0
PAD = 0.55
SIGNAL = 1.0
SUPPLY = 4.0
PITCH = 2.0

# core nets: block port names on each, and the core port it is labelled as
NETS = {
    "avss": {"ztc_bias": "avss", "fc_stage": "avss", "cs_output": "avss"},
    "avdd": {"ztc_bias": "avdd", "fc_stage": "avdd", "cs_output": "avdd"},
    "vbp": {"ztc_bias": "vbp", "fc_stage": "vbp", "cs_output": "vbp"},
    "vbn": {"ztc_bias": "vbn", "fc_stage": "vbn"},
    "inp": {"fc_stage": "inp"},
    "inn": {"fc_stage": "inn"},
    "out1": {"fc_stage": "out", "cs_output": "in"},
    "vout": {"cs_output": "out"},
    "pd": {"ztc_bias": "pd", "cs_output": "pd"},
}
PORTS = ["avdd", "avss", "pd", "inp", "inn", "vout"]
BELOW = ["avss"]


def place_blocks(layout, top):
    placed, x = {}, 0.0
    for module in (ztc_bias, fc_stage, cs_output):
        cell, ports = module.draw(layout, labels=False)
        box = cell.dbbox()
        dx = x - box.left
        kit.place(top, cell, dx, -box.bottom)
        placed[cell.name] = {name: [(px + dx, py - box.bottom) for px, py in kit.points(where)]
                             for name, where in ports.items()}
        x += box.width() + GAP
    return placed


def drops(placed):
    """Every pad with its net, and whether its metal3 drop runs up or down."""
    result = []
    for net, members in NETS.items():
        for block, port in members.items():
            for x, y in placed[block][port]:
                result.append((net, x, y, net in BELOW))
    return result


def check_drops(result, low, high):
    # a drop must not cross another net's pad on metal3
    for net, x, y, down in result:
        y1, y2 = (low, y) if down else (y, high)
        for other, ox, oy, _ in result:
            if other != net and abs(ox - x) < 2 * PAD + 0.3 and y1 - PAD - 0.3 < oy < y2 + PAD + 0.3:
                raise RuntimeError(f"drop of {net} at ({x:.2f}, {y:.2f}) crosses pad of {other} at ({ox:.2f}, {oy:.2f})")


def draw(layout, labels=True):
    top = layout.create_cell("refbuf_core")
    placed = place_blocks(layout, top)
    box = top.dbbox()
    result = drops(placed)

    # metal4 tracks: supplies and signals above, avss below
    above = [net for net in NETS if net not in BELOW]
    tracks, y = {}, box.top + 3.0
    for net in above:
        width = SUPPLY if net == "avdd" else SIGNAL
        tracks[net] = y + width / 2
        y += width + PITCH
    tracks["avss"] = box.bottom - 3.0 - SUPPLY / 2
    check_drops(result, tracks["avss"], max(tracks.values()))

    left, right = box.left - 2.0, box.right + 2.0
    for net, centre in tracks.items():
        half = (SUPPLY if net in ("avdd", "avss") else SIGNAL) / 2
        xs = [x for n, x, _, _ in result if n == net]
        x1, x2 = (left, right) if net in ("avdd", "avss") else (min(xs) - 1.0, max(xs) + 1.0)
        rect(top, "Metal4", x1, centre - half, x2, centre + half)
        if labels and net in PORTS:
            kit.label(top, net, "Metal4", x1 + 1.0, centre)

    for net, x, y, _ in result:
        rect(top, "Metal3", x - 0.3, y, x + 0.3, tracks[net])
        via(top, x, tracks[net], "Metal3", "Metal4", 2, 2)
    return top


if __name__ == "__main__":
    layout = kit.new_layout()
    top = draw(layout)
    top.flatten(True)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/refbuf_core.gds")
    print(f"refbuf_core {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

    # picture for the documents
    view = lay.LayoutView()
    view.load_layout("build/gds/refbuf_core.gds")
    view.load_layer_props(os.path.join(kit.TECH, "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    os.makedirs("doc/plots", exist_ok=True)
    view.save_image("doc/plots/refbuf_core.png", 800, 400)
