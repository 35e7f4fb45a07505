import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "ip"))


import gen_fb_trim as source
import kit
from kit import pad, rect, tap, via

EXTBLOCK = (111, 0)
# Cont, Metal1 and its pin purpose, as the rppd cell draws them on a head
HEAD_LAYERS = ((6, 0), (8, 0), (8, 2))
GRID = 0.005

# two source-drain pitches of a level-1 pair, so that every tap runs straight into its switch
ROW = 1.66
COLUMN_GAP = 0.4
TOP_COLUMNS, BOTTOM_COLUMNS = 3, 6
TAPS = 64
LEVELS = len(source.TREE_W)

# rppd heads' Metal1 from the body's edge
HEAD_OUT, HEAD_IN = 0.43, 0.13
# a tap's line runs at the middle of the next segment's head
TAP_LINE = ROW - (HEAD_OUT + HEAD_IN) / 2
STRIP = ROW / 2


def snap(value):
    return round(value / GRID) * GRID


def unit(layout, width):
    return kit.device(layout, "rppd", w=f"{snap(width):.3f}u", l=f"{source.L:g}u", b=0)


def end_dummy(layout, width, inner):
    """The kit's rppd with the contact bar and strip of one head (inner, "low" or "high") cut
    back to one contact at its left end."""
    name = f"rppd_end_{inner}_{snap(width):.3f}".replace(".", "p")
    if layout.has_cell(name):
        return layout.cell(name)
    device = unit(layout, width)
    cell = layout.create_cell(name)
    cut = {}
    for index in layout.layer_indexes():
        number = (layout.get_info(index).layer, layout.get_info(index).datatype)
        shapes = device.begin_shapes_rec(index)
        while not shapes.at_end():
            box = shapes.shape().dbbox().transformed(shapes.dtrans())
            upper = box.center().y > source.L / 2
            if number in HEAD_LAYERS and upper == (inner == "high"):
                cut[number] = box
            else:
                cell.shapes(index).insert(shapes.shape(), shapes.trans())
            shapes.next()
    contact, metal = cut[HEAD_LAYERS[0]], cut[HEAD_LAYERS[1]]
    rect(cell, "Cont", 0.07, contact.bottom, 0.23, contact.top)
    rect(cell, "Metal1", 0.02, metal.bottom, 0.3, metal.top)
    return cell


class Array:
    """rppd units of one width in columns of rows, one orientation, with a dummy row below and
    above. count units run in series up the first column (down when down is set), across at its
    end, back along the next, and so on; places left over in the last column are dummies too.
    A dummy row is shorted by one plate, or with links set by a strip at each dummy's left end,
    the dummies' inner heads then cut back to the contact under it."""

    def __init__(self, cell, width, x0, y0, columns, rows, count, down=False, links=False):
        self.cell, self.width, self.x0, self.y0 = cell, snap(width), x0, y0
        self.rows = rows
        self.pitch = self.width + COLUMN_GAP
        self.x_end = x0 + columns * self.pitch - COLUMN_GAP
        layout = cell.layout()
        cells = [unit(layout, width)] * (rows + 2)
        if links:
            cells[0], cells[-1] = end_dummy(layout, width, "high"), end_dummy(layout, width, "low")
        for column in range(columns):
            for row in range(rows + 2):
                kit.place(cell, cells[row], self.x(column), self.y(row))

        order = []
        for index in range(count):
            column, step = divmod(index, rows)
            up = (column % 2 == 0) != down
            order.append((column, 1 + step if up else rows - step, up))
        for (column, row, up), (column2, row2, _) in zip(order, order[1:]):
            if column == column2:
                low = min(row, row2)
                self.metal(column, self.high(low)[0], self.low(low + 1)[1])
            else:
                y1, y2 = self.high(row) if up else self.low(row)
                rect(cell, "Metal1", self.x(column) + self.width - 0.02, y1, self.x(column2) + 0.02, y2)
        column, row, up = order[0]
        self.start = (column, self.low(row) if up else self.high(row))
        column, row, up = order[-1]
        self.end = (column, self.high(row) if up else self.low(row))

        # dummies: shorted to avss by one plate each row, spare places joined to the end row
        for row in (0, rows + 1):
            if links:
                for x in map(self.x, range(columns)):
                    rect(cell, "Metal1", x + 0.02, self.low(row)[0], x + 0.3, self.high(row)[1])
            else:
                self.plate(row)
        spare = columns * rows - count
        if spare:
            if up:
                self.metal(column, self.low(rows - spare + 1)[0], self.high(rows + 1)[1])
            else:
                self.metal(column, self.low(0)[0], self.high(spare)[1])

        # neighbours' pSD and EXTBlock leave slivers, so one cover spans the array
        y1, y2 = self.y(0) - 0.61, self.y(rows + 1) + source.L + 0.61
        rect(cell, "pSD", x0 - 0.18, y1, self.x_end + 0.18, y2)
        cover = kit.db.DBox(x0 - 0.2, y1, self.x_end + 0.2, y2)
        cell.shapes(cell.layout().layer(*EXTBLOCK)).insert(cover)

    def x(self, column):
        return self.x0 + column * self.pitch

    def y(self, row):
        return self.y0 + row * ROW

    def low(self, row):
        return self.y(row) - HEAD_OUT, self.y(row) - HEAD_IN

    def high(self, row):
        return self.y(row) + source.L + HEAD_IN, self.y(row) + source.L + HEAD_OUT

    def metal(self, column, y1, y2):
        rect(self.cell, "Metal1", self.x(column) + 0.02, y1, self.x(column) + self.width - 0.02, y2)

    def plate(self, row, right=None):
        y1, y2 = self.low(row)[0], self.high(row)[1]
        rect(self.cell, "Metal1", self.x0 + 0.02, y1, right or self.x_end - 0.02, y2)
        return y1, y2


def string(cell, y0):
    """The three sections stacked: bottom units, the trim column, top units. Returns the taps as
    (y, x where the tree's line starts), tap k at index k, the three arrays and the vout pad."""
    rows = TAPS - 1
    # the end dummies keep the column's pitch. A plate over them, or their own head strips, would
    # run 0.3 um beside the end taps, so their inner heads keep one contact, which a strip at the
    # left end joins to the far head and its avss
    trim = Array(cell, source.W_SEGMENT, 0.0, y0, 1, rows, rows, links=True)
    taps = [y0 + (rows - k) * ROW + TAP_LINE for k in range(TAPS)]

    # tap0 is a lone head, and its line would fall on the dummy's head above: it steps up
    # beside the column
    x = trim.x_end
    y1, y2 = trim.high(rows)
    rect(cell, "Metal1", x - 0.1, y1, x + 0.5, y2)
    rect(cell, "Metal1", x + 0.2, y1, x + 0.5, taps[0] + 0.1)
    nodes = [(y, x - 0.1) for y in taps]
    nodes[0] = (taps[0], x + 0.2)

    bottom_rows = -(-source.N_BOTTOM // BOTTOM_COLUMNS)
    bottom = Array(cell, source.W_BOTTOM, 0.0, trim.y(0) - (bottom_rows + 2) * ROW, BOTTOM_COLUMNS,
                   bottom_rows, source.N_BOTTOM, down=True)
    top = Array(cell, source.W_TOP, 0.0, trim.y(rows + 1) + ROW, TOP_COLUMNS,
                -(-source.N_TOP // TOP_COLUMNS), source.N_TOP)

    # the dummy rows where two sections meet form one plate
    rect(cell, "Metal1", 0.02, bottom.high(bottom.rows + 1)[1], bottom.x_end - 0.02, trim.low(0)[0])
    rect(cell, "Metal1", 0.02, trim.high(rows + 1)[1], top.x_end - 0.02, top.low(0)[0])

    # tap63 down to the bottom units, tap0 up to the top units, round the left side
    ends = ((trim.low(1), bottom.start), (trim.high(rows), top.start))
    for (y1, y2), (_, (z1, z2)) in ends:
        rect(cell, "Metal1", -1.2, y1, 0.02, y2)
        rect(cell, "Metal1", -1.2, z1, 0.02, z2)
        rect(cell, "Metal1", -1.2, min(y1, z1), -0.9, max(y2, z2))

    # avss down the right side of the bottom and top units
    for array in (bottom, top):
        x = array.x_end + 0.4
        array.plate(0, x + 0.3)
        array.plate(array.rows + 1, x + 0.3)
        rect(cell, "Metal1", x, array.low(0)[0], x + 0.3, array.high(array.rows + 1)[1])

    # the string's end at the bottom joins the spare place beside it
    column, (y1, y2) = bottom.end
    bottom.metal(column, y1, y2 + 0.3)

    # vout from the last top unit, over the dummy row to a pad
    column, (y1, y2) = top.end
    x1 = top.x(column)
    for k in range(3):
        via(cell, x1 + 0.8 + k * 1.2, (y1 + y2) / 2, "Metal1", "Metal2")
    y_vout = top.high(top.rows + 1)[1] + 1.5
    rect(cell, "Metal2", x1 + 0.5, (y1 + y2) / 2 - 0.1, x1 + 3.5, y_vout)
    vout = pad(cell, x1 + 2.0, y_vout, "Metal2")
    return nodes, trim, bottom, top, vout


def gate_stack(cell, x, y):
    """Gate contact up to a Metal3 bus, its lone Metal1 and Metal2 pads over their minimum area."""
    via(cell, x, y, "GatPoly", "Metal3")
    rect(cell, "Metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
    rect(cell, "Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def switches(cell, x, y_low, finger, fingers):
    """nmosHV fingers turned so that gates run along x: Activ from x to x + finger, the first
    source-drain strip centred at y_low. Returns the strips' and the gates' y."""
    device = kit.device(cell.layout(), "nmosHV", w=f"{finger * fingers:g}u", l=f"{source.TREE_L:g}u",
                        ng=fingers)
    strips = sorted(box.center().x for box in kit.shapes_of(device, "Metal1"))
    if abs(strips[1] - strips[0] - STRIP) > 1e-6:
        raise RuntimeError(f"nmosHV strips {strips[1] - strips[0]:.3f} um apart, the taps are {ROW} um")
    gates = sorted(box.center().x for box in kit.shapes_of(device, "GatPoly") if box.height() > finger)
    kit.place(cell, device, x + finger, y_low - strips[0], rotation=1)
    return [y_low + s - strips[0] for s in strips], [y_low + g - strips[0] for g in gates]


def tree(cell, nodes, x, y_bottom, y_top):
    """Six levels in columns, level 1 at the taps (y, x where each line starts). Each pair of
    switches that share an output is one device: one finger each (S G D G S) or two
    (D G S G D G S G D). Gates leave on the right to two Metal3 buses a level (sel, then sel_b),
    inputs come in on the left. Returns the buses, fb's end and the right edge."""
    buses = []
    for level in range(1, LEVELS + 1):
        bit = level - 1
        fingers = source.TREE_NG[bit]
        finger = source.TREE_W[bit] / fingers
        jog = x + 0.3
        x_act = x + (0.9 if level > 1 else 0.0)
        x_sel = x_act + finger + (0.6 if fingers == 1 else 0.85)
        x_sel_b = x_sel + 0.8
        stacks = {x_sel: [], x_sel_b: []}
        outputs = []
        for m in range(len(nodes) // 2):
            (upper, upper_from), (lower, lower_from) = nodes[2 * m], nodes[2 * m + 1]
            centre = (upper + lower) / 2
            strips, gates = switches(cell, x_act, centre - fingers * STRIP, finger, 2 * fingers)
            if fingers == 1:
                inputs, out = [strips[0], strips[2]], strips[1]
            else:
                inputs, out = [strips[1], strips[3]], strips[2]

            # inputs
            for y_in, (node, start) in zip(inputs, ((lower, lower_from), (upper, upper_from))):
                if level == 1:
                    rect(cell, "Metal1", start, y_in - 0.1, x_act + 0.3, y_in + 0.1)
                    continue
                rect(cell, "Metal2", start, node - 0.1, jog + 0.1, node + 0.1)
                rect(cell, "Metal2", jog - 0.1, min(node, y_in) - 0.1, jog + 0.1, max(node, y_in) + 0.1)
                rect(cell, "Metal2", jog - 0.1, y_in - 0.1, x_act + 0.3, y_in + 0.1)
                via(cell, x_act + 0.2, y_in, "Metal1", "Metal2")

            # output
            if fingers == 1:
                x_out = x_act + finger - 0.2
            else:
                x_out = x_act + finger + 0.35
                for y in strips[0::2]:
                    rect(cell, "Metal1", x_act + finger - 0.1, y - 0.08, x_out + 0.1, y + 0.08)
                rect(cell, "Metal1", x_out - 0.1, strips[0] - 0.08, x_out + 0.1, strips[-1] + 0.08)
            via(cell, x_out, out, "Metal1", "Metal2")
            outputs.append((out, x_out - 0.1))

            # gates: the lower device on sel, the upper on sel_b
            half = len(gates) // 2
            for group, bus, sign in ((gates[:half], x_sel, -1), (gates[half:], x_sel_b, 1)):
                for y in group:
                    rect(cell, "GatPoly", x_act + finger, y - 0.225, bus + 0.15, y + 0.225)
                if fingers == 1:
                    # the contact steps away from the output strip
                    y = group[0] + sign * 0.5
                    rect(cell, "GatPoly", bus - 0.15, min(y - 0.15, group[0] - 0.225),
                         bus + 0.15, max(y + 0.15, group[0] + 0.225))
                else:
                    y = (group[0] + group[-1]) / 2
                    rect(cell, "GatPoly", bus - 0.15, group[0] - 0.225, bus + 0.15, group[-1] + 0.225)
                gate_stack(cell, bus, y)
                stacks[bus].append(y)

        buses.append({"x_act": x_act, "sel": x_sel, "sel_b": x_sel_b,
                      "top_sel": max(stacks[x_sel]) + 0.25, "top_sel_b": max(stacks[x_sel_b]) + 0.25})
        x_tie = x_sel_b + 0.7
        tap(cell, "p", x_tie, y_bottom, x_tie + 0.6, y_top, pcell=False)
        for y1, y2 in ((y_bottom - 0.5, y_bottom), (y_top, y_top + 0.5)):
            rect(cell, "Metal1", x_tie, y1, x_tie + 0.6, y2)
        nodes = outputs
        x = x_tie + 0.6
    (fb, start), = nodes
    return buses, (fb, start), x


def drivers(cell, buses, y_top, x_avss):
    """Two inverters a bit, under the bit's level: trim to sel_b, sel_b to sel, both supplied
    from vq. Returns the trim pads, the vq rail's right end and the lowest y."""
    layout = cell.layout()
    y_rail = y_top - 1.0
    yp = y_rail - 2.0
    yn = yp - 3.2
    ym = yn + 1.6
    avss = (yn - 1.1, yn - 0.5)
    pins = []
    for bus in buses:
        xd = bus["x_act"] - 0.5
        for k in range(2):
            x = xd + 2.6 * k
            kit.place(cell, kit.device(layout, "nmosHV", w="0.5u", l="0.5u", ng=1), x, yn)
            kit.place(cell, kit.device(layout, "pmosHV", w="0.5u", l="0.5u", ng=1), x, yp)
            rect(cell, "GatPoly", x + 0.34, yn + 0.6, x + 0.84, yp - 0.1)
            rect(cell, "Metal1", x + 0.95, yn, x + 1.11, yp + 0.5)
            rect(cell, "Metal1", x + 0.07, avss[1], x + 0.23, yn + 0.25)
            rect(cell, "Metal1", x + 0.07, yp + 0.25, x + 0.23, y_rail)

        # trim pin down to its pad
        via(cell, xd + 0.59, ym, "GatPoly", "Metal2")
        rect(cell, "Metal1", xd + 0.44, ym - 0.18, xd + 0.74, ym + 0.18)
        y_pin = 1.3
        rect(cell, "Metal2", xd + 0.49, y_pin, xd + 0.69, ym)
        pins.append(pad(cell, xd + 0.59, y_pin, "Metal2"))

        # sel_b to the second gate
        via(cell, xd + 3.19, ym, "GatPoly", "Metal1")
        rect(cell, "Metal1", xd + 0.95, ym - 0.1, xd + 3.32, ym + 0.1)

        # outputs up to the level's buses, sel_b above the pin's contact and sel below it
        outputs = ((xd + 1.03, bus["sel_b"], ym + 0.55), (xd + 3.63, bus["sel"], ym - 0.55))
        for x_out, x_bus, y in outputs:
            via(cell, x_out, y, "Metal1", "Metal2")
            # at least 0.75 um long, for the Metal2 minimum area
            x1 = min(x_out, x_bus) - 0.1
            rect(cell, "Metal2", x1, y - 0.1, max(max(x_out, x_bus) + 0.1, x1 + 0.75), y + 0.1)
            via(cell, x_bus, y, "Metal2", "Metal3")
        bus["bottom_sel_b"], bus["bottom_sel"] = ym + 0.55, ym - 0.55

    x1, x2 = buses[0]["x_act"] - 0.8, buses[-1]["x_act"] - 0.5 + 2.6 + 1.48
    tap(cell, "p", x1, avss[0], x2, avss[1], pcell=False)
    rect(cell, "Metal1", x_avss, avss[0], x1, avss[1])
    tap(cell, "n", x1, y_rail, x2, y_top, pcell=False)
    rect(cell, "NWell", x1 - 0.7, yp - 0.62, x2 + 0.7, y_top + 0.7)
    return pins, (x2, (y_rail + y_top) / 2), avss[0] - 0.3


def rail_filter(cell, x, y, plate):
    """vq1 and vq from avdd: the long devices and the diodes in one row in their own avdd
    n-well, the two cmims above. Returns the avdd pad (below the big cap's middle), vq's via
    stack (Metal4), the cmims' lower edge and right end, and the lowest y clear of the well."""
    layout = cell.layout()
    gap = 0.6
    parts = [("XMQD1", source.Q1_W, 0.5), ("XMQ1", source.Q1_W, source.Q1_L),
             ("XMQ2_0", source.Q2_W, source.Q2_L), ("XMQ2_1", source.Q2_W, source.Q2_L),
             ("XMQD2", source.Q1_W, 0.5)]
    strips, gates = {}, {}
    left = x
    for name, w, l in parts:
        metal = "full" if name.startswith("XMQD") else "contacts"
        strips[name], gates[name], strap = kit.mos(cell, "pmosHV", left, y, w, l, gate="bottom",
                                                   metal=metal)
        left = strips[name][-1] + 0.15 + gap
    right = left - gap
    rect(cell, "pSD", x - 0.18, y - 0.4, right + 0.18, y + 0.9)

    # neighbours joined: avdd, vq1, vq1_1, vq
    for (a, _, _), (b, _, _) in zip(parts, parts[1:]):
        rect(cell, "Metal1", strips[a][-1] - 0.08, y, strips[b][0] + 0.08, y + 0.3)

    # gates: the long devices' to avss below, the diodes' to their own drains
    for name in ("XMQ1", "XMQ2_0", "XMQ2_1"):
        centre = gates[name][0]
        rect(cell, "Metal1", centre - 0.15, plate, centre + 0.15, strap)
    for name in ("XMQD1", "XMQD2"):
        x_strip = strips[name][0]
        rect(cell, "Metal1", x_strip - 0.08, strap - 0.15, gates[name][0], strap + 0.15)
        rect(cell, "Metal1", x_strip - 0.08, strap, x_strip + 0.08, y)

    # avdd: n-well tie above, the diodes' sources up to it
    y_tie = y + 1.5
    tap(cell, "n", x, y_tie, right, y_tie + 1.0, pcell=False)
    for x_strip in (strips["XMQD1"][-1], strips["XMQD2"][-1]):
        rect(cell, "Metal1", x_strip - 0.08, y + 0.3, x_strip + 0.08, y_tie)
    rect(cell, "NWell", x - 0.92, y - 1.2, right + 0.92, y_tie + 1.7)
    rect(cell, "ThickGateOx", x - 1.2, plate + 0.3, right + 1.2, y_tie + 2.0)
    avdd = pad(cell, x + source.Q1_C / 2, y_tie + 0.5, "Metal1")

    # caps, bottom plates to avss on one Metal5 strip
    y_cap = y_tie + 3.0
    x_big = x - 0.6
    x_small = x_big + source.Q1_C + 1.2 + 1.0
    for x_cap, side in ((x_big, source.Q1_C), (x_small, source.Q2_C)):
        cap = kit.device(layout, "cmim", w=f"{side:g}u", l=f"{side:g}u")
        kit.place(cell, cap, x_cap + 0.6, y_cap + 0.6)
    rect(cell, "Metal5", x_big, y_cap, x_small + source.Q2_C + 1.2, y_cap + 1.0)

    # top plates down to the row: vq1 to the XMQ1 / XMQ2_0 junction, vq to XMQ2_1 / XMQD2
    y_stack = y_cap - 1.3
    ends = {}
    for net, (a, b), x_plate in (("vq1", ("XMQ1", "XMQ2_0"), x_big + 2.0),
                                 ("vq", ("XMQ2_1", "XMQD2"), x_small + 2.0)):
        x_joint = (strips[a][-1] + strips[b][0]) / 2
        via(cell, x_joint, y + 0.15, "Metal1", "Metal2")
        via(cell, x_plate, y_stack, "Metal2", "TopMetal1", 2, 2)
        rect(cell, "TopMetal1", x_plate - 0.82, y_stack - 0.82, x_plate + 0.82, y_cap + 1.5)
        rect(cell, "Metal2", x_joint - 0.1, y + 0.15, x_joint + 0.1, y_stack)
        rect(cell, "Metal2", min(x_joint, x_plate) - 0.1, y_stack - 0.1,
             max(x_joint, x_plate) + 0.1, y_stack + 0.1)
        ends[net] = (x_plate, y_stack)

    # the vq1 diode's drain over the row to the junction
    x_diode = strips["XMQD1"][0]
    via(cell, x_diode, y + 0.25, "Metal1", "Metal2")
    x_joint = (strips["XMQ1"][-1] + strips["XMQ2_0"][0]) / 2
    rect(cell, "Metal2", x_diode - 0.1, y + 0.25, x_diode + 0.1, y + 1.0)
    rect(cell, "Metal2", x_diode - 0.1, y + 0.8, x_joint + 0.1, y + 1.0)
    return avdd, ends["vq"], y_cap, x_small + source.Q2_C + 1.2, y_tie + 2.5


def draw(layout, labels=True):
    top = layout.create_cell("fb_trim")
    ports = {}
    y0 = 44.5
    nodes, trim, bottom, upper, ports["vout"] = string(top, y0)

    # avss plates under and over the tree, 1.14 um from the end taps' lines
    x_tree = snap(trim.x_end + 2.0)
    first, last = nodes[0][0], nodes[-1][0]
    low_plate = (last - 2.27, last - 1.14)
    high_plate = (first + 1.14, first + 2.27)
    buses, (fb, start), x_end = tree(top, nodes, x_tree, low_plate[1] + 0.3, high_plate[0] - 0.3)
    rect(top, "Metal1", trim.x_end - 0.1, low_plate[0], x_end, low_plate[1])
    # the rail filter's long gates land on the high plate, over the column too
    rect(top, "Metal1", 0.02, high_plate[0], x_end, high_plate[1])
    rect(top, "ThickGateOx", x_tree - 0.9, low_plate[0] - 0.3, x_end + 0.3, high_plate[1] + 0.3)

    # fb to its pad beside level 6
    x_fb = x_end + 1.2
    rect(top, "Metal2", start, fb - 0.1, x_fb, fb + 0.1)
    ports["fb"] = pad(top, x_fb, fb, "Metal2")
    ports["avss"] = [pad(top, x_end + 1.2, sum(low_plate) / 2, "Metal1")]

    # gate drivers under the tree
    x_avss = bottom.x_end + 0.4
    pins, (x_vq, y_vq), y_low = drivers(top, buses, low_plate[0] - 1.1, x_avss)
    for bit, where in enumerate(pins):
        ports[f"trim{bit}"] = where
    for bus in buses:
        for name in ("sel", "sel_b"):
            rect(top, "Metal3", bus[name] - 0.15, bus["bottom_" + name],
                 bus[name] + 0.15, bus["top_" + name])
    rect(top, "ThickGateOx", x_tree - 1.3, y_low, x_end + 0.3, low_plate[0] - 0.3)

    # rail filter over the tree, vq down the right side to the drivers' rail
    x_filter = snap(upper.x_end + 3.0)
    (x_avdd, y_avdd), (x_stack, y_stack), y_cap, x_right, y_clear = rail_filter(
        top, x_filter, high_plate[1] + 2.0, high_plate[1])
    x_line = max(x_right, x_fb + 1.5) + 1.0
    # the cap's via stack already holds Metal4
    rect(top, "Metal4", x_stack - 0.35, y_stack - 0.5, x_line + 0.5, y_stack + 0.5)
    rect(top, "Metal4", x_line - 0.5, y_vq - 0.5, x_line + 0.5, y_stack + 0.5)
    rect(top, "Metal4", x_vq - 0.5, y_vq - 0.5, x_line + 0.5, y_vq + 0.5)
    via(top, x_vq - 0.4, y_vq, "Metal1", "Metal4", 2, 2)

    # cap bottom plates to the avss plate over the tree
    x_down = x_end - 0.6
    via(top, x_down, sum(high_plate) / 2, "Metal1", "Metal5", 2, 2)
    rect(top, "Metal5", x_down - 0.35, sum(high_plate) / 2 - 0.3, x_down + 0.35, y_cap + 0.5)

    # substrate ties round the block, and under the big cap, whose middle lies 20 um inside its
    # edge, a strip up its left side and one across its middle
    box = top.dbbox()
    x1, y1 = (math.floor((value - 1.6) * 100) / 100 for value in (box.left, box.bottom))
    x2, y2 = (math.ceil((value + 1.6) * 100) / 100 for value in (box.right, box.top))
    kit.ring(top, "p", x1, y1, x2, y2, 1.0, pcell=False)
    x_tie = x_filter - 0.6
    y_middle = y_cap + 0.6 + source.Q1_C / 2
    tap(top, "p", x_tie, y_clear, x_tie + 0.6, y2 - 1.0, pcell=False)
    tap(top, "p", x_tie + 0.6, y_middle - 0.3, x2 - 1.0, y_middle + 0.3, pcell=False)

    # a tie up the bottom units' right side too, since their middle would lie 20 um from the ring
    tap(top, "p", x_avss + 0.4, y1 + 1.0, x_avss + 1.0, trim.y(0) - 1.0, pcell=False)

    # ring to avss: the plates over and under the tree, the outer dummy rows, the bottom units'
    # right side
    for low, high in (low_plate, high_plate):
        rect(top, "Metal1", x_end, low, x2 - 0.5, high)
    for array, row in ((bottom, 0), (upper, upper.rows + 1)):
        rect(top, "Metal1", x1 + 0.5, array.low(row)[0], 0.1, array.high(row)[1])
    rect(top, "Metal1", x_avss, y1 + 0.5, x_avss + 0.4, trim.y(0) - 1.0)

    # avdd from the rail's n-well tie up under the big cap to the top edge
    rect(top, "Metal3", x_avdd - 1.0, y_avdd, x_avdd + 1.0, y2)
    ports["avdd"] = (x_avdd, round(y2 - 0.5, 3))

    if labels:
        kit.label_ports(top, ports)
    return top, ports


if __name__ == "__main__":
    layout = kit.new_layout()
    top, ports = draw(layout)
    top.flatten(True)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/fb_trim.gds")
    box = top.dbbox()
    print(f"fb_trim {box.width():.1f} x {box.height():.1f} um")
    kit.picture("build/gds/fb_trim.gds", "doc/plots/fb_trim.png", 400, 800)
