#!/usr/bin/env python3


def bisect(f, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (f(low) > 0) == (f(middle) > 0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# string, um and Ohm at typical
# one length for every rppd, so the head fraction and the ratio have no first-order tc
L = 0.5
GRID = 0.005
R_TOTAL = 11000.0
SPAN = 0.060
# units about 4u wide to hold the ratio drift under mismatch
UNIT = 49.9
N_BOTTOM = round(0.6476 * R_TOTAL / UNIT)
N_TOP = round(0.3136 * R_TOTAL / UNIT)

# tree, level 1 at the taps to level 6 at fb
# widths grow about sqrt(2) a level, the least total width for the path resistance
TREE_W = [2.0, 2.9, 4.0, 5.3, 6.0, 8.4]
TREE_NG = [1, 1, 2, 2, 2, 2]
TREE_L = 0.45

# gate rail filter, um
Q1_W, Q1_L, Q1_C = 0.5, 10.0, 40.0
Q2_W, Q2_L, Q2_N, Q2_C = 0.3, 15.0, 2, 13.0


def rppd(w, l=L):
    # the body sees w + 0.012u, the model's weff and xw together
    return 70.0 / w + 260.0 * l / (w + 0.012)


def width_for(r):
    return bisect(lambda w: rppd(w) - r, 0.3, 500.0)


def microns(w):
    return f"{w:.4f}".rstrip("0").rstrip(".") + "u"


def chain(emit, name, nodes, width):
    """rppd units in series through nodes, all of one width."""
    for i in range(len(nodes) - 1):
        emit(f"X{name}{i} {nodes[i]} {nodes[i+1]} avss rppd w={microns(width)} l={L}u")


step = SPAN / (63 + 31 * SPAN)
R_B32 = 2.0 / 3.0 * R_TOTAL
R_U = step * R_B32
R_BOTTOM = R_B32 - 31 * R_U
R_TOP = R_TOTAL - R_BOTTOM - 63 * R_U


def on_grid(top, segment, bottom):
    """Widths on the layout grid that keep the gain at code 32 and the span nearest their aim.
    Rounding each width alone moved the gain by -370 ppm."""
    def error(widths):
        r_top, r_u, r_bottom = N_TOP * rppd(widths[0]), rppd(widths[1]), N_BOTTOM * rppd(widths[2])
        gain = (r_top + 63 * r_u + r_bottom) / (r_bottom + 31 * r_u)
        span = (r_bottom + 63 * r_u) / r_bottom - 1
        return max(abs(gain / 1.5 - 1), abs(span - SPAN))

    steps = range(-12, 13)
    nearest = [round(w / GRID) * GRID for w in (top, segment, bottom)]
    candidates = ([round((w + d * GRID) / GRID) * GRID for w, d in zip(nearest, (a, b, c))]
                  for a in steps for b in steps for c in steps)
    return min(candidates, key=error)


W_TOP, W_SEGMENT, W_BOTTOM = on_grid(width_for(R_TOP / N_TOP), width_for(R_U),
                                     width_for(R_BOTTOM / N_BOTTOM))


def netlist():
    lines = [".subckt fb_trim avdd avss vout fb trim5 trim4 trim3 trim2 trim1 trim0",
             "* written by ip/gen_fb_trim.py, edit the generator"]
    emit = lines.append

    emit("")
    emit("* quiet gate rail, two rc sections")
    emit("* no dc flows into vq, so the long devices and the cmims only filter avdd; two poles near")
    emit("* 200 khz take 25 db off at 1 mhz and leave a power-up tail of a few microseconds")
    emit(f"XMQ1 vq1 avss avdd avdd sg13_hv_pmos w={Q1_W}u l={Q1_L}u")
    emit(f"XCQ1 vq1 avss cap_cmim w={Q1_C}u l={Q1_C}u")
    emit("* wells of xmq2 on avdd with xmq1's; their capacitance passes avdd onto vq again above")
    emit("* about 2 mhz, at about -36 db")
    nodes = ["vq1"] + [f"vq1_{i}" for i in range(1, Q2_N)] + ["vq"]
    for i in range(Q2_N):
        emit(f"XMQ2_{i} {nodes[i+1]} avss {nodes[i]} avdd sg13_hv_pmos w={Q2_W}u l={Q2_L}u")
    emit(f"XCQ2 vq avss cap_cmim w={Q2_C}u l={Q2_C}u")
    emit("* diodes lift both nodes to a threshold below avdd at power-up, then sit at zero bias")
    emit("XMQD1 vq1 vq1 avdd avdd sg13_hv_pmos w=0.5u l=0.5u")
    emit("XMQD2 vq vq avdd avdd sg13_hv_pmos w=0.5u l=0.5u")

    emit("")
    emit("* gate drivers, both polarities from vq")
    for bit in range(6):
        emit(f"XMIP{bit} sel{bit}_b trim{bit} vq vq sg13_hv_pmos w=0.5u l=0.5u")
        emit(f"XMIN{bit} sel{bit}_b trim{bit} avss avss sg13_hv_nmos w=0.5u l=0.5u")
        emit(f"XMBP{bit} sel{bit} sel{bit}_b vq vq sg13_hv_pmos w=0.5u l=0.5u")
        emit(f"XMBN{bit} sel{bit} sel{bit}_b avss avss sg13_hv_nmos w=0.5u l=0.5u")

    emit("")
    emit("* string top, vout to tap0")
    chain(emit, "RT", ["vout"] + [f"st{i}" for i in range(1, N_TOP)] + ["tap0"], W_TOP)

    emit("")
    emit("* trim segments")
    chain(emit, "RS", [f"tap{k}" for k in range(64)], W_SEGMENT)

    emit("")
    emit("* string bottom, tap63 to avss")
    chain(emit, "RB", ["tap63"] + [f"sb{i}" for i in range(1, N_BOTTOM)] + ["avss"], W_BOTTOM)

    below = [f"tap{k}" for k in range(64)]
    for level in range(1, 7):
        bit = level - 1
        w, ng = TREE_W[bit], TREE_NG[bit]
        above = [f"n{level}_{m}" for m in range(len(below) // 2)] if level < 6 else ["fb"]
        emit("")
        emit(f"* tree level {level}, trim{bit}")
        for m, node in enumerate(above):
            emit(f"XM{level}_{2*m} {node} sel{bit}_b {below[2*m]} avss sg13_hv_nmos w={w}u l={TREE_L}u ng={ng}")
            emit(f"XM{level}_{2*m+1} {node} sel{bit} {below[2*m+1]} avss sg13_hv_nmos w={w}u l={TREE_L}u ng={ng}")
        below = above

    emit(".ends fb_trim")
    return "\n".join(lines)


if __name__ == "__main__":
    print(netlist())
