import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit
from kit import mos, pad, rect, tap, via


def draw(layout, labels=True):
    cell = layout.create_cell("cs_output")
    ports = {}

    # driver, 28 fingers of 10u; sources down to the tie, drains to a metal2 bar
    x0, yn = 3.5, 2.8
    tap(cell, "p", 0.5, 0.8, 47.0, 1.8)
    strips, driver_gates, in_bar = mos(cell, "nmosHV", x0, yn, 280, 0.7, ng=28,
                                          metal="contacts")
    for source in strips[0::2]:
        rect(cell, "Metal1", source - 0.08, 1.8, source + 0.08, yn)
    for drain in strips[1::2]:
        via(cell, drain, yn + 5, "Metal1", "Metal2", 1, 4)
    rect(cell, "Metal2", strips[1] - 0.15, yn + 4.2, 43.4, yn + 5.8)

    # load, 16 fingers of 9.5u in one n-well tied at the top
    yp = yn + 11.4
    strips, load_gates, vbp_bar = mos(cell, "pmosHV", x0, yp, 152, 2, ng=16, gate="bottom",
                                        metal="contacts")
    top = yp + 9.5
    rect(cell, "NWell", x0 - 0.62, yp - 0.62, strips[-1] + 0.85, top + 2.2)
    tap(cell, "n", x0, top + 0.9, strips[-1] + 0.23, top + 1.9)
    for source in strips[0::2]:
        rect(cell, "Metal1", source - 0.08, top, source + 0.08, top + 0.9)
    for drain in strips[1::2]:
        via(cell, drain, yp + 4.75, "Metal1", "Metal2", 1, 4)
    rect(cell, "Metal2", strips[1] - 0.15, yp + 3.95, 43.4, yp + 5.55)
    rect(cell, "ThickGateOx", 0.6, yn - 0.52, strips[-1] + 0.85, top + 0.62)

    # out spine joins both drain bars and Rz
    rect(cell, "Metal2", 42.6, yn + 4.2, 43.4, yp + 5.55)
    ports["out"] = pad(cell, 43.0, 16.0, "Metal2")

    # Rz, its far end up to Cc's top plate
    rz = kit.device(layout, "rppd", w="2u", l="7.42u", b=0)
    kit.place(cell, rz, 44.0, 12.0)
    rect(cell, "Metal1", 42.6, 11.57, 46.0, 11.87)
    via(cell, 43.0, 11.72, "Metal1", "Metal2")
    rect(cell, "Metal1", 44.8, 19.55, 45.2, 26.5)

    # Cc, bottom plate to in, top plate to nz
    cc = kit.device(layout, "cmim", w="48.3u", l="48.3u")
    kit.place(cell, cc, 1.0, 28.5)
    # two by two cuts: with one, the Metal2 to Metal4 squares are under minimum area
    via(cell, 45.0, 26.0, "Metal1", "TopMetal1", 2, 2)
    rect(cell, "TopMetal1", 44.18, 25.18, 45.82, 29.5)
    rect(cell, "Metal1", 1.8, in_bar - 0.15, driver_gates[0], in_bar + 0.15)
    via(cell, 2.1, in_bar, "Metal1", "Metal2")
    rect(cell, "Metal2", 1.8, in_bar - 0.15, 2.4, 27.2)
    via(cell, 2.1, 26.9, "Metal2", "Metal5", 2, 2)
    rect(cell, "Metal5", 1.75, 26.6, 2.45, 28.0)
    ports["in"] = pad(cell, 2.1, 21.0, "Metal2")

    # power-down pull-down on in
    strips, gates, pd_bar = mos(cell, "nmosHV", 0.9, in_bar - 2.2, 1, 1, gate="bottom",
                                metal="contacts")
    rect(cell, "Metal1", strips[1] - 0.1, in_bar - 1.2, strips[1] + 0.1, in_bar)
    rect(cell, "Metal1", strips[0] - 0.1, 1.8, strips[0] + 0.1, in_bar - 2.2)
    via(cell, gates[0], pd_bar, "Metal1", "Metal2")
    rect(cell, "Metal2", -1.0, pd_bar - 0.15, gates[0], pd_bar + 0.15)
    ports["pd"] = pad(cell, -1.0, pd_bar, "Metal2")

    # bias and supply pads
    rect(cell, "Metal1", 0.15, vbp_bar - 0.15, load_gates[0], vbp_bar + 0.15)
    ports["vbp"] = pad(cell, 0.7, vbp_bar, "Metal1")
    ports["avss"] = [pad(cell, 1.2, 1.3, "Metal1"), pad(cell, 45.0, 1.3, "Metal1")]
    ports["avdd"] = [pad(cell, 6.0, top + 1.4, "Metal1")]

    if labels:
        kit.label_ports(cell, ports)
    return cell, ports


if __name__ == "__main__":
    kit.write_block(draw)
