import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit
from kit import mos, pad, rect, ring, tap, via

# the sinks' left dummies lie left of the origin
LEFT, WIDTH, HEIGHT = -9.28, 92.5, 63.2
NSB_Y = 14.0
TRACK = 0.36
TRUNKS = {"fa": 36.97, "fb2": 37.67}


def v1(cell, x, y):
    via(cell, x, y, "Metal1", "Metal2")


def m1(cell, x, y1, y2, width=0.2):
    rect(cell, "Metal1", x - width / 2, y1, x + width / 2, y2)


def m2(cell, x1, x2, y, width=TRACK):
    rect(cell, "Metal2", x1, y - width / 2, x2, y + width / 2)


def sinks(cell):
    """Folding sinks XM3 (a) / XM4 (b), two rows facing a shared nsb strap, XMB7 at the end of the
    lower row, one dummy finger at each end of both rows."""
    x_rows = [1.5, 19.16, 38.42, 56.08]
    low, high = 1.6, 14.4
    x_xmb7 = 73.74

    # substrate ties, open at the tail trunks
    tap(cell, "p", LEFT + 0.3, 0.4, WIDTH - 0.5, 1.0, pcell=False)
    tap(cell, "p", LEFT + 0.3, 1.0, LEFT + 0.9, 27.0, pcell=False)
    tap(cell, "p", LEFT + 0.3, 27.0, 36.45, 27.6, pcell=False)
    tap(cell, "p", 38.3, 27.0, x_xmb7 + 8.96, 27.6, pcell=False)
    v1(cell, 36.1, 27.3)
    v1(cell, 38.65, 27.3)
    m2(cell, 35.9, 38.85, 27.3)

    # row 1 a b a b, row 2 b a b a
    tracks = {("a", 0): 5.6, ("b", 0): 9.6, ("a", 1): 22.4, ("b", 1): 18.4}
    drains = {key: [] for key in tracks}
    for row, (y, gate, order) in enumerate([(low, "top", "abab"), (high, "bottom", "baba")]):
        for x, name in zip(x_rows, order):
            strips, _, _ = mos(cell, "nmosHV", x, y, 24, 8, ng=2, gate=gate, bar=0.4,
                               metal="full" if row == 0 else "")
            v1(cell, strips[1], tracks[name, row])
            drains[name, row].append(strips[1])
            for source in (strips[0], strips[2]):
                m1(cell, source, *((1.0, low) if row == 0 else (high + 12, 27.0)), 0.16)

    # end dummies, gates strapped on the tie side and shorted to the tie with their strips
    for x in (LEFT + 1.5, x_xmb7 + 9.28):
        strips, _, _ = mos(cell, "nmosHV", x, low, 12, 8, gate="bottom", bar=0.3)
        rect(cell, "Metal1", strips[0] - 0.08, 1.0, strips[1] + 0.08, low)
    for x in (LEFT + 1.5, x_xmb7):
        strips, _, _ = mos(cell, "nmosHV", x, high, 12, 8, gate="top", bar=0.3)
        rect(cell, "Metal1", strips[0] - 0.08, high + 12, strips[1] + 0.08, 27.0)

    # xmb7 diode, its gate strapped below so that the dummy above stays clear of it, drain up
    # into the nsb strap
    strips, gates, bar_y = mos(cell, "nmosHV", x_xmb7, low, 12, 8, gate="bottom", bar=0.22,
                               metal="contacts")
    m1(cell, strips[0], 1.0, low, 0.16)
    rect(cell, "Metal1", gates[0] - 0.18, bar_y - 0.15, strips[1] + 0.08, bar_y + 0.15)
    m1(cell, strips[1], bar_y, low, 0.16)
    m1(cell, strips[1], low + 12, NSB_Y + 0.15, 0.16)

    # nsb strap: poly under the tail trunks, metal1 elsewhere
    rect(cell, "GatPoly", 1.84, low + 12.18, 72.8, high - 0.18)
    rect(cell, "Metal1", 1.84, NSB_Y - 0.15, 35.88, NSB_Y + 0.15)
    rect(cell, "Metal1", 38.76, NSB_Y - 0.15, strips[1] + 0.08, NSB_Y + 0.15)

    # drain tracks, each crossing the trunk of its net
    for (name, row), y in tracks.items():
        trunk = TRUNKS["fa" if name == "a" else "fb2"]
        xs = drains[name, row] + [trunk]
        m2(cell, min(xs) - 0.15, max(xs) + 0.15, y)
        v1(cell, trunk, y)
    return strips[1], NSB_Y, tracks


def pair(cell, px, py):
    """Input pair XM1 (a) / XM2 (b): d a b b a d over d b a a b d in one n-well on ntail."""
    ring(cell, "p", px, py, px + 26.52, py + 31.3, 0.6, pcell=False)
    rect(cell, "NWell", px + 1.3, py + 1.3, px + 25.22, py + 30.0)
    ring(cell, "n", px + 1.92, py + 1.92, px + 24.6, py + 29.38, 0.6, pcell=False)

    columns = [4.3, 6.58, 10.24, 13.9, 17.56, 21.22]
    rows = [(3.62, "top", "dabbad"), (17.68, "bottom", "dbaabd")]
    bus = [py + 3.07, py + 28.23]
    drain_y = {("a", 0): 4.42, ("b", 0): 5.52, ("a", 1): 26.88, ("b", 1): 25.78}
    gate_y = {"a": py + 15.0, "b": py + 16.3}
    drains = {key: [] for key in drain_y}
    stubs = []
    for row, (y, gate, order) in enumerate(rows):
        # each pmosHV draws pSD 0.18 um past its Activ, leaving a 0.24 um notch between
        # neighbours 0.6 um apart: one pSD over the row fills it
        rect(cell, "pSD", px + 4.12, py + y - 0.4, px + 23.08, py + y + 10.4)
        for x, name in zip(columns, order):
            x0, y0 = px + x, py + y
            if name == "d":
                strips, _, bar_y = mos(cell, "pmosHV", x0, y0, 10, 1, gate=gate)
                rect(cell, "Metal1", strips[0] - 0.08, bar_y - 0.15, strips[1] + 0.08, bar_y + 0.15)
                for strip in strips:
                    m1(cell, strip, min(bus[row], bar_y), max(bus[row], bar_y), 0.16)
                continue
            strips, _, bar_y = mos(cell, "pmosHV", x0, y0, 20, 1, ng=2, gate=gate)
            for source in (strips[0], strips[2]):
                m1(cell, source, min(bus[row], y0), max(bus[row], y0 + 10), 0.16)
            v1(cell, strips[1], py + drain_y[name, row])
            drains[name, row].append(strips[1])

            # gate stub to its track, row 1 from the first finger, row 2 from the second
            stub = x0 + (0.84 if row == 0 else 2.22)
            m1(cell, stub, min(bar_y, gate_y[name]), max(bar_y, gate_y[name]))
            v1(cell, stub, gate_y[name])
            stubs.append(stub)

    # ntail buses and the join on the right
    for y in bus:
        rect(cell, "Metal1", px + 4.29, y - 0.15, px + 23.6, y + 0.15)
    rect(cell, "Metal1", px + 23.3, py + 2.92, px + 23.6, py + 28.38)

    # well tie strap, kept on its own
    rect(cell, "Metal1", px + 23.6, py + 9.85, px + 24.0, py + 10.15)

    # row 2 drains join row 1 on the left, row 1 tracks run on to the cascodes
    for name, join in (("a", px + 3.02), ("b", px + 3.62)):
        low, high = py + drain_y[name, 0], py + drain_y[name, 1]
        m1(cell, join, low, high)
        v1(cell, join, low)
        v1(cell, join, high)
        m2(cell, join - 0.15, max(drains[name, 1]) + 0.15, high)

    # inputs: pads side by side so their metal3 drops clear each other, tracks of equal length
    for y in gate_y.values():
        m2(cell, px - 2.3, max(stubs) + 0.2, y)
    point = lambda x, y: (round(px + x, 3), round(py + y, 3))
    return {"fa": (py + 4.42, max(drains["a", 0])), "fb2": (py + 5.52, max(drains["b", 0])),
            "inp": (px - 1.8, gate_y["a"]), "inn": (px - 0.3, gate_y["b"]),
            "ntail": point(23.45, 6.12), "tie": point(24.3, 10.0), "tail": point(23.45, 10.0)}


def cascodes(cell, y1):
    """NMOS cascodes XM5 (a) / XM6 (b) as a b b a, and the vcn / vcp bias devices above."""
    x_row = [21.6, 25.26, 28.92, 32.58]
    fa, fb2, out, nm = y1 + 0.8, y1 + 1.9, y1 + 3.0, y1 + 4.1
    ends = {}
    for x, name in zip(x_row, "abba"):
        strips, _, bar_y = mos(cell, "nmosHV", x, y1, 10, 1, ng=2)
        for source in (strips[0], strips[2]):
            v1(cell, source, fa if name == "a" else fb2)
            ends.setdefault(name + "s", []).append(source)
        v1(cell, strips[1], out if name == "a" else nm)
        ends.setdefault(name + "d", []).append(strips[1])
    rect(cell, "Metal1", x_row[0] + 0.34, bar_y - 0.15, x_row[-1] + 2.72, bar_y + 0.15)

    # vcn diode xmb2 over nr diode xmb5, xmb3 pulls vcp
    y2 = y1 + 6.6
    top = y2 + 20.6
    strips2, _, bar2 = mos(cell, "nmosHV", 21.6, y2, 40, 1, ng=2, gate="bottom")
    for drain in strips2[1::2]:
        m1(cell, drain, bar2, y2, 0.16)
    for source in strips2[0::2]:
        v1(cell, source, y2 + 3.4)
    rect(cell, "Metal1", 22.2, bar_y, 22.5, bar2)
    strips5, _, _ = mos(cell, "nmosHV", 25.26, y2, 40, 0.7, ng=4, gate="bottom")
    for drain in strips5[1::2]:
        m1(cell, drain, bar2, y2, 0.16)
    for source in strips5[0::2]:
        m1(cell, source, y2 + 10, top, 0.16)
    v1(cell, strips5[1], y2 + 3.4)
    m2(cell, strips2[0] - 0.15, strips5[1] + 0.15, y2 + 3.4)
    strips3, _, _ = mos(cell, "nmosHV", 33.24, y2, 1, 2, gate="bottom")
    m1(cell, strips3[0], y2 + 1, top, 0.16)
    m1(cell, strips3[1], y2 + 1, y2 + 2.05, 0.16)
    v1(cell, strips3[1], y2 + 1.9)
    v1(cell, 34.0, bar2)
    tap(cell, "p", 21.3, top, 38.3, top + 0.6, pcell=False)
    return {"fa": (fa, min(ends["as"])), "fb2": (fb2, min(ends["bs"])),
            "out": (out, max(ends["ad"])), "nm": (nm, max(ends["bd"])),
            "vcp": (y2 + 1.9, strips3[1]), "vcn": strips2[1], "vcn_y": y2 + 7.4,
            "vbn": (34.0, bar2)}


def mirror(cell, y1):
    """PMOS cascode mirror: XM7 (a) / XM8 (b) over XM9 (a) / XM10 (b), d a b b a d, and XMB4."""
    x0 = 4.44
    ring(cell, "n", x0 - 1.2, y1 - 3.8, 19.35, y1 + 10.9, 0.6, pcell=False)
    rect(cell, "NWell", x0 - 1.82, y1 - 4.42, 19.97, y1 + 11.52)
    rect(cell, "pSD", x0 - 0.18, y1 + 4.9, 17.7, y1 + 9.7)
    out, nm, supply = y1 + 3.0, y1 + 4.1, y1 + 7.3
    ends = {"a": [], "b": []}
    links = {"a": [], "b": []}
    sources = []
    for index, name in enumerate("dabbad"):
        x = x0 + 2.28 * index
        top, _, _ = mos(cell, "pmosHV", x, y1 + 5.3, 4, 1)
        cascode, _, bar_y = mos(cell, "pmosHV", x + 0.5, y1 + 0.5, 4, 0.5, gate="bottom", bar=0.4)
        m1(cell, top[1], y1 + 4.5, y1 + 5.3, 0.16)
        if name == "d":
            # gates and strips of both dummies up to the well ring
            rect(cell, "Metal1", top[0] - 0.08, y1 + 9.3, top[1] + 0.08, y1 + 10.3)
            rect(cell, "Metal1", cascode[0] - 0.08, bar_y - 0.15, cascode[1] + 0.08, y1 + 0.6)
            continue
        v1(cell, top[0], supply)
        sources.append(top[0])
        v1(cell, cascode[0], out if name == "a" else nm)
        ends[name].append(cascode[0])
        links[name].append(top[1])
    m2(cell, x0 - 1.05, max(sources) + 0.15, supply)
    v1(cell, x0 - 0.9, supply)

    # pa and pb: the two halves of each stack share one node
    for name, y in (("a", y1 + 4.65), ("b", y1 + 5.15)):
        for x in links[name]:
            v1(cell, x, y)
        m2(cell, min(links[name]) - 0.15, max(links[name]) + 0.15, y, 0.2)

    # nm: gates of the top row to the cascode drains, down between the last pair and its dummy
    nm_x = max(links["a"]) + 0.45
    rect(cell, "Metal1", x0 + 2.62, y1 + 9.53, nm_x + 0.1, y1 + 9.83)
    m1(cell, nm_x, nm, y1 + 9.83)
    v1(cell, nm_x, nm)

    # xmb4 diode under the cascodes, sharing their vcp strap
    strips, _, _ = mos(cell, "pmosHV", x0 + 2.78, y1 - 2.3, 2, 4, bar=0.4)
    m1(cell, strips[1], y1 - 0.3, bar_y + 0.15, 0.16)
    m1(cell, strips[0], y1 - 3.2, y1 - 2.3, 0.16)
    vcp_x = nm_x - 0.24
    rect(cell, "Metal1", x0 + 3.12, bar_y - 0.15, vcp_x + 0.15, bar_y + 0.15)
    v1(cell, vcp_x, bar_y)
    return {"out": min(ends["a"]), "nm": min(ends["b"]), "vcp": (vcp_x, bar_y),
            "avdd": (8.1, y1 + 10.6)}


def tail(cell, y1, ntail):
    """Tail XMT with XMB1 and XMB6, all on vbp, in their own avdd n-well."""
    ring(cell, "n", 66.12, y1 - 1.5, 79.9, y1 + 9.3, 0.6, pcell=False)
    rect(cell, "NWell", 65.5, y1 - 2.12, 80.52, y1 + 9.92)
    strips, _, bar_y = mos(cell, "pmosHV", 67.32, y1, 20, 2, ng=4, bar=0.4)
    for source in strips[0::2]:
        m1(cell, source, y1 - 0.9, y1, 0.16)
    for drain in strips[1::2]:
        v1(cell, drain, ntail[1])
    v1(cell, *ntail)
    m2(cell, ntail[0] - 0.15, strips[3] + 0.15, ntail[1])
    rect(cell, "Metal1", 67.66, bar_y - 0.15, 78.2, bar_y + 0.15)

    # xmb1 and xmb6 face the tail across its vbp strap
    rect(cell, "pSD", 68.32, y1 + 5.4, 74.64, y1 + 8.2)
    bias = {}
    for name, x, w in (("vcn", 68.5, 1), ("nsb", 71.78, 2)):
        strips, _, _ = mos(cell, "pmosHV", x, y1 + 5.8, w, 2, gate="bottom", bar=0.4,
                           metal="")
        m1(cell, strips[0], y1 + 5.8 + w, y1 + 8.7, 0.16)
        bias[name] = strips[1]
    v1(cell, bias["vcn"], y1 + 6.3)
    v1(cell, bias["nsb"], y1 + 6.8)
    return bias, (78.2, bar_y), (78.0, y1 + 9.0)


def draw(layout, labels=True):
    cell = layout.create_cell("fc_stage")
    ports = {}

    # one thick-oxide layer over the block, so the PCells' own leave no gaps
    rect(cell, "ThickGateOx", LEFT, 0, WIDTH, HEIGHT)

    nsb_x, nsb_y, sink_tracks = sinks(cell)
    y_pair = 29.2
    y1 = y_pair + 3.62
    p = pair(cell, 38.3, y_pair)
    c = cascodes(cell, y1)
    m = mirror(cell, y1)
    bias, vbp, avdd_tail = tail(cell, y1, p["ntail"])

    # folding nodes: pair to cascodes, trunks down to the sinks
    for net, trunk in TRUNKS.items():
        y, x_pair = p[net]
        m2(cell, c[net][1] - 0.15, x_pair + 0.15, y)
        v1(cell, trunk, y)
        m1(cell, trunk, sink_tracks["a" if net == "fa" else "b", 0], y)

    # out and nm to the mirror
    m2(cell, m["out"] - 0.15, c["out"][1] + 0.15, c["out"][0])
    m2(cell, m["nm"] - 0.15, c["nm"][1] + 0.15, c["nm"][0])

    # vcp: mirror strap to xmb3
    vcp_x, vcp_y = m["vcp"]
    v1(cell, 20.6, vcp_y)
    m2(cell, vcp_x - 0.15, 20.75, vcp_y)
    m1(cell, 20.6, vcp_y, c["vcp"][0])
    v1(cell, 20.6, c["vcp"][0])
    m2(cell, 20.45, c["vcp"][1] + 0.15, c["vcp"][0])

    # vcn over the pair, nsb down the right edge
    top_vcn, top_avdd = 61.3, 62.3
    v1(cell, c["vcn"], c["vcn_y"])
    rect(cell, "Metal2", c["vcn"] - 0.18, c["vcn_y"], c["vcn"] + 0.18, top_vcn + 0.18)
    rect(cell, "Metal2", bias["vcn"] - 0.18, y1 + 6.3, bias["vcn"] + 0.18, top_vcn + 0.18)
    m2(cell, c["vcn"] - 0.18, bias["vcn"] + 0.18, top_vcn)
    m2(cell, bias["nsb"] - 0.15, nsb_x + 0.18, y1 + 6.8)
    rect(cell, "Metal2", nsb_x - 0.18, nsb_y, nsb_x + 0.18, y1 + 6.8 + 0.18)
    v1(cell, nsb_x, nsb_y)

    # supplies
    for x, y in (m["avdd"], avdd_tail):
        v1(cell, x, y)
        rect(cell, "Metal2", x - 0.18, y, x + 0.18, top_avdd)
    m2(cell, m["avdd"][0] - 0.18, avdd_tail[0] + 0.18, top_avdd)
    rect(cell, "Metal1", 45.0, 27.6, 45.6, y_pair + 0.6)

    # ports
    ports["avdd"] = [pad(cell, m["avdd"][0], top_avdd, "Metal2"),
                     pad(cell, 50.0, top_avdd, "Metal2"), pad(cell, 74.0, top_avdd, "Metal2")]
    ports["avss"] = [pad(cell, 12.0, 0.7, "Metal1"), pad(cell, 45.0, 0.7, "Metal1"),
                     pad(cell, 87.4, 0.7, "Metal1")]
    ports["inp"] = pad(cell, *p["inp"], "Metal2")
    ports["inn"] = pad(cell, *p["inn"], "Metal2")
    ports["out"] = pad(cell, 20.6, c["out"][0], "Metal2")
    ports["vbp"] = pad(cell, *vbp, "Metal1")
    ports["vbn"] = pad(cell, *c["vbn"], "Metal2")
    ports["ntail_tie"] = p["tie"]
    ports["ntail"] = p["tail"]

    if labels:
        kit.label_ports(cell, ports, skip=("ntail_tie", "ntail"))
    return cell, ports


if __name__ == "__main__":
    kit.write_block(draw)
