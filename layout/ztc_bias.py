import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit
from kit import bridge, pad, rect, ring, tap, via

NMOS_TOP = 10.5
PMOS_BOTTOM = 16.5
# channel tracks from the top; where a pmos and an nmos pin share an x, the pmos net is higher
TRACKS = ["vbn", "vbp", "vcp", "nc", "na", "ns", "nx"]
RING = (31.6, 0.5, 54.1, 24.3)
SEGMENT_PITCH = 0.9
SEGMENTS = 56
EXTBLOCK = (111, 0)
PD_X = 56.3


def draw(layout, labels=True):
    cell = layout.create_cell("ztc_bias")
    ports = {}
    track = {net: PMOS_BOTTOM - 1.2 - 0.6 * i for i, net in enumerate(TRACKS)}
    span = {net: [] for net in TRACKS}

    def stub(x, y, net):
        rect(cell, "Metal1", x - 0.1, min(y, track[net]), x + 0.1, max(y, track[net]))
        via(cell, x, track[net], "Metal1", "Metal2")
        span[net].append(x)

    def riser(x, net, y):
        rect(cell, "Metal2", x - 0.15, min(y, track[net]), x + 0.15, max(y, track[net]))
        span[net].append(x)

    def link(x1, x2, y, *strips):
        rect(cell, "Metal1", x1 - 0.1, y - 0.15, x2 + 0.1, y + 0.15)
        edge = PMOS_BOTTOM if y > NMOS_TOP + 1 else NMOS_TOP
        for x in strips:
            rect(cell, "Metal1", x - 0.1, min(y, edge), x + 0.1, max(y, edge))

    # short gate bars, so that the strips of one finger pass them
    def pmos(x, w, ng=1, l=2, metal="contacts"):
        return kit.mos(cell, "pmosHV", x, PMOS_BOTTOM, w, l, ng, "bottom", metal=metal)

    def nmos(x, w, l, metal="contacts"):
        return kit.mos(cell, "nmosHV", x, NMOS_TOP - w, w, l, metal=metal)

    # pmos row, gates to the channel below
    xp5b, gate_5b, bar = pmos(2.0, 2)
    xp5a, gates_5a, _ = pmos(7.8, 8, ng=2)
    xp3c, gate_3c, _ = pmos(13.9, 4)
    xp3, gate_3, _ = pmos(17.5, 4, ng=2)
    xp4, gate_4, _ = pmos(24.0, 4)
    # core mirror, two fingers each in one orientation as d a b b a d (a XP1, b XP2)
    mirror = [pmos(34.0 + 3.0 * k, 2) for k in range(6)]

    link(xp5b[0], gate_5b[0], bar)
    stub(xp5b[0], PMOS_BOTTOM, "vcp")
    link(xp5b[1], gates_5a[0], bar, xp5b[1], xp5a[1])
    stub(xp3c[0], PMOS_BOTTOM, "vbn")
    stub(gate_3c[0], bar, "vcp")
    link(xp3c[1], xp3[0], bar, xp3c[1], xp3[0])
    stub(gate_3[0], bar, "nc")
    link(gate_4[0], xp4[1], bar)
    stub(xp4[1], PMOS_BOTTOM, "vbp")

    # xp3's outer drains joined on metal2
    for drain in (xp3[0], xp3[2]):
        via(cell, drain, PMOS_BOTTOM + 1, "Metal1", "Metal2")
    rect(cell, "Metal2", xp3[0] - 0.15, PMOS_BOTTOM + 0.85, xp3[2] + 0.15, PMOS_BOTTOM + 1.15)

    # core mirror: dummies shorted to avdd, the four fingers on one nc strap
    for (strips, _, _), name in zip(mirror, "dabbad"):
        if name == "d":
            rect(cell, "Metal1", strips[0] - 0.08, bar - 0.15, strips[1] + 0.08, PMOS_BOTTOM)
        else:
            stub(strips[1], PMOS_BOTTOM, "nc" if name == "a" else "na")
    first, last = mirror[1][1][0], mirror[4][1][0]
    rect(cell, "GatPoly", first - 1.0, bar - 0.2, last + 1.0, bar + 0.2)
    stub(first, bar, "nc")

    # nmos row, tops aligned, gates to the channel above
    xs3, gate_s3, bar = nmos(11.18, 1, 1)
    xs2, gate_s2, _ = nmos(13.76, 2, 2)
    xn5, gate_n5, _ = nmos(17.34, 1, 2)
    xn4c, gate_4c, _ = nmos(20.92, 2, 2)
    xn4, gate_n4, _ = nmos(24.5, 2, 2)
    xn3, gate_n3, _ = nmos(28.08, 2, 2)
    xm1, gate_m1, _ = nmos(34.0, 2, 2)
    xm2, gate_m2, _ = nmos(37.6, 8, 2)

    stub(xs3[0], NMOS_TOP, "na")
    stub(gate_s3[0], bar, "ns")
    stub(gate_s2[0], bar, "nx")
    stub(xs2[1], NMOS_TOP, "ns")
    stub(gate_n5[0], bar, "nx")
    stub(xn5[1], NMOS_TOP, "vcp")
    stub(xn4c[0], NMOS_TOP, "vbp")
    stub(gate_4c[0], bar, "na")
    link(xn4c[1], xn4[0], bar, xn4c[1], xn4[0])
    stub(gate_n4[0], bar, "vbn")
    link(xn3[0], gate_n3[0], bar)
    stub(xn3[0], NMOS_TOP, "vbn")
    stub(gate_m1[0], bar, "nx")
    stub(xm2[0], NMOS_TOP, "nx")
    stub(gate_m2[0], bar, "na")
    stub(xm2[1], NMOS_TOP, "nc")

    stub(xm1[1], NMOS_TOP, "na")

    # drain shared across the channel, avdd to XS3
    rect(cell, "Metal1", xs3[1] - 0.1, NMOS_TOP, xs3[1] + 0.1, PMOS_BOTTOM)

    # substrate rail, core guard ring
    x1, y1, x2, y2 = RING
    tap(cell, "p", 0.5, y1, x1 - 0.3, y1 + 1.0)
    bridge(cell, "p", x1 - 0.3, y1, x1, y1 + 1.0)
    ring(cell, "p", x1, y1, x2, y2)
    for source in (xs2[0], xn5[0], xn4[1], xn3[1], xm1[0]):
        rect(cell, "Metal1", source - 0.1, y1 + 1.0, source + 0.1, NMOS_TOP - 1)
    rect(cell, "ThickGateOx", 0.0, y1 - 0.27, x2 + 0.27, y2 + 0.3)

    # n-wells: n5 alone, the outer pmos, the core mirror
    mirror_right = mirror[-1][0][1] + 0.15
    for left, right in ((2.0, 4.68), (7.8, xp4[1] + 0.15), (34.0, mirror_right)):
        tap(cell, "n", left, 21.0, right, 22.0)
        rect(cell, "NWell", left - 0.62, PMOS_BOTTOM - 0.62, right + 0.62, 22.62)
    for source in (xp5b[1], xp5a[0], xp5a[2], xp3[1], xp4[0]):
        rect(cell, "Metal1", source - 0.1, PMOS_BOTTOM + 2, source + 0.1, 21.0)
    for strips, _, _ in mirror:
        rect(cell, "Metal1", strips[0] - 0.1, PMOS_BOTTOM + 2, strips[0] + 0.1, 21.0)
    for strips, _, _ in (mirror[0], mirror[-1]):
        rect(cell, "Metal1", strips[1] - 0.1, PMOS_BOTTOM + 2, strips[1] + 0.1, 21.0)

    # start-up pull-up XS1, gate out to the pd pad, its own tap row above
    ys = 25.6
    xs1 = kit.device(layout, "pmosHV", w="0.3u", l="50u", ng=1)
    kit.place(cell, xs1, 0.8, ys)
    rect(cell, "GatPoly", 50.35, ys - 0.6, 50.65, ys - 0.18)
    via(cell, 50.5, ys - 0.45, "GatPoly", "Metal2")
    rect(cell, "Metal1", 50.3, ys - 0.65, 50.7, ys - 0.25)
    rect(cell, "Metal2", 50.35, ys - 0.6, PD_X, ys - 0.3)
    tap(cell, "n", 0.8, 26.4, 53.6, 27.4)
    rect(cell, "NWell", 0.18, 24.92, 54.22, 28.02)
    rect(cell, "ThickGateOx", 0.0, y2 + 0.3, 54.3, 27.7)
    rect(cell, "Metal1", 51.23, ys + 0.3, 51.43, 26.4)
    # the 0.3u drain strip and one via are under the Metal1 minimum area
    rect(cell, "Metal1", 0.8, ys - 0.1, 1.1, ys + 0.4)
    via(cell, 0.95, ys + 0.15, "Metal1", "Metal2")
    riser(0.95, "ns", ys + 0.15)

    # avdd: outer rail and core tap up to the XS1 tap row
    for x, y in ((8.6, 21.5), (39.5, 21.5)):
        via(cell, x, y, "Metal1", "Metal2")
        via(cell, x, 26.9, "Metal1", "Metal2")
        rect(cell, "Metal2", x - 0.15, y, x + 0.15, 26.9)

    # reference resistor: two rows of 56 equal segments in series
    rppd = kit.device(layout, "rppd", w="0.5u", l="1.5u", b=0)
    x0 = x2 + 1.0
    rows = (5.8, 2.6)
    last = x0 + (SEGMENTS - 1) * SEGMENT_PITCH
    for row, y in enumerate(rows):
        for k in range(SEGMENTS):
            kit.place(cell, rppd, x0 + k * SEGMENT_PITCH, y)
        # neighbours' pSD and EXTBlock leave 0.04 um slivers, so one cover spans the row
        rect(cell, "pSD", x0 - 0.18, y - 0.61, last + 0.68, y + 2.11)
        cover = kit.db.DBox(x0 - 0.2, y - 0.61, last + 0.7, y + 2.11)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(cover)
        for k in range(SEGMENTS - 1):
            high = (k % 2 == 1) if row == 0 else (k % 2 == 0)
            head = y + 1.63 if high else y - 0.43
            rect(cell, "Metal1", x0 + k * SEGMENT_PITCH + 0.02, head,
                 x0 + (k + 1) * SEGMENT_PITCH + 0.48, head + 0.3)
    rect(cell, "Metal1", last + 0.02, rows[0] + 1.63, last + 1.1, rows[0] + 1.93)
    rect(cell, "Metal1", last + 0.8, rows[1] - 0.43, last + 1.1, rows[0] + 1.93)
    rect(cell, "Metal1", last + 0.02, rows[1] - 0.43, last + 1.1, rows[1] - 0.13)
    rect(cell, "Metal1", x0 + 0.02, y1 + 1.0, x0 + 0.48, rows[1] - 0.13)
    # on metal2, so the switches' tie row can pass on metal1
    via(cell, x0 + 0.25, rows[0] + 1.78, "Metal1", "Metal2")
    riser(x0 + 0.25, "nx", rows[0] + 1.78)
    tap(cell, "p", x2 + 0.6, y1, last + 1.5, y1 + 1.0)
    rect(cell, "Metal1", x2, y1, x2 + 0.6, y1 + 1.0)

    # decoupling caps: vbn to avss on the left, vbp to avdd on the right
    plate = 28.8
    kit.place(cell, kit.device(layout, "cmim", w="45u", l="45u"), 0.9, plate + 0.6)
    kit.place(cell, kit.device(layout, "cmim", w="45u", l="45u"), 48.3, plate + 0.6)
    vbp_x = x2 + 12.0
    for x, net in ((26.5, "vbn"), (vbp_x, "vbp")):
        riser(x, net, 27.5)
        via(cell, x, 27.5, "Metal2", "TopMetal1", 2, 2)
        rect(cell, "TopMetal1", x - 0.82, 26.68, x + 0.82, plate + 1.5)
    via(cell, 33.2, y2 - 0.5, "Metal1", "Metal2")
    rect(cell, "Metal2", 33.05, y2 - 0.5, 33.35, 27.5)
    via(cell, 33.2, 27.5, "Metal2", "Metal5", 2, 2)
    rect(cell, "Metal5", 32.85, 27.2, 33.55, plate + 0.1)
    via(cell, 53.0, 26.9, "Metal1", "Metal5", 2, 2)
    rect(cell, "Metal5", 52.65, 26.6, 53.35, plate + 0.1)

    # power-down switches right of the ring: the inverter as one column, then the clamps
    # pdb runs in the row that vcp leaves free here
    track["pdb"], span["pdb"] = track["vcp"], []
    xpdn, _, nbar = nmos(PD_X + 0.5, 0.5, 0.5, metal="")
    xqn, _, _ = nmos(PD_X + 2.2, 1, 1, metal="")
    xqa, _, _ = nmos(PD_X + 4.3, 0.5, 1, metal="")
    xqs, gate_qs, _ = nmos(PD_X + 6.4, 0.5, 1, metal="")
    xpdp, gate_pdp, pbar = pmos(PD_X + 0.5, 1, l=0.5, metal="")
    xqc, gate_qc, _ = pmos(PD_X + 2.3, 0.5, l=1, metal="")
    xqp, gate_qp, _ = pmos(PD_X + 4.6, 1, l=1, metal="")

    # pd on one poly bar over the nmos row and one under xpdp, joined on metal1
    rect(cell, "GatPoly", PD_X - 0.15, nbar - 0.2, gate_qs[0] + 0.5, nbar + 0.2)
    rect(cell, "GatPoly", PD_X - 0.15, pbar - 0.2, gate_pdp[0], pbar + 0.2)
    for y in (nbar, pbar):
        via(cell, PD_X, y, "GatPoly", "Metal1")
    rect(cell, "Metal1", PD_X - 0.1, nbar, PD_X + 0.1, pbar)
    via(cell, PD_X, nbar + 0.23, "Metal1", "Metal3", 2, 2)
    rect(cell, "Metal3", PD_X - 0.3, nbar + 0.23, PD_X + 0.3, ys - 0.45)

    # pdb: the inverter's drains across the channel, the clamps' gates on one bar
    rect(cell, "Metal1", xpdn[1] - 0.1, NMOS_TOP, xpdn[1] + 0.1, PMOS_BOTTOM)
    stub(xpdn[1], NMOS_TOP, "pdb")
    rect(cell, "GatPoly", gate_qc[0] - 0.5, pbar - 0.2, gate_qp[0] + 0.5, pbar + 0.2)
    contact = (xqc[1] + xqp[0]) / 2
    via(cell, contact, pbar, "GatPoly", "Metal1")
    stub(contact, pbar, "pdb")

    stub(xqs[1], NMOS_TOP, "ns")
    stub(xqa[1], NMOS_TOP, "na")
    stub(xqn[1], NMOS_TOP, "vbn")
    stub(xqc[0], PMOS_BOTTOM, "nc")
    stub(xqp[1], PMOS_BOTTOM, "vbp")

    # sources: nmos down to a tie row off the ring, pmos up to their own well tap
    tie_top = NMOS_TOP - 1.5
    tap(cell, "p", x2, tie_top - 0.5, xqs[1] + 0.4, tie_top, pcell=False)
    for source in (xpdn[0], xqn[0], xqa[0], xqs[0]):
        rect(cell, "Metal1", source - 0.1, tie_top, source + 0.1, NMOS_TOP - 0.4)
    well_tap = PMOS_BOTTOM + 1.5
    tap(cell, "n", xpdp[0] - 0.15, well_tap, xqp[1] + 0.15, well_tap + 1.0)
    rect(cell, "NWell", xpdp[0] - 0.77, PMOS_BOTTOM - 0.62, xqp[1] + 0.77, well_tap + 1.62)
    for source in (xpdp[0], xqc[1], xqp[0]):
        rect(cell, "Metal1", source - 0.1, PMOS_BOTTOM + 0.4, source + 0.1, well_tap)
    # one implant over the row, the devices' own leave 0.26 um gaps
    rect(cell, "pSD", xpdp[0] - 0.33, PMOS_BOTTOM - 0.4, xqp[1] + 0.33, PMOS_BOTTOM + 1.4)
    rect(cell, "ThickGateOx", x2 + 0.2, tie_top - 0.8, xqs[1] + 0.8, y2 + 0.3)

    # well tap to avdd along the start-up's tap row
    rect(cell, "Metal1", 53.6, 26.4, xqc[0] + 0.2, 27.4)
    rect(cell, "Metal1", xqc[0] - 0.2, well_tap + 1.0, xqc[0] + 0.2, 26.4)

    # channel tracks
    for net, xs in span.items():
        rect(cell, "Metal2", min(xs) - 0.2, track[net] - 0.15, max(xs) + 0.2, track[net] + 0.15)

    # ports
    ports["avss"] = [pad(cell, 2.0, 1.0, "Metal1"), pad(cell, last, 1.0, "Metal1")]
    ports["avdd"] = [pad(cell, 3.0, 26.9, "Metal1")]
    ports["vbn"] = pad(cell, 26.5, 23.5, "Metal2")
    ports["vbp"] = pad(cell, vbp_x, 20.0, "Metal2")
    ports["pd"] = pad(cell, PD_X, ys - 0.45, "Metal2")

    if labels:
        kit.label_ports(cell, ports)
    return cell, ports


if __name__ == "__main__":
    kit.write_block(draw)
