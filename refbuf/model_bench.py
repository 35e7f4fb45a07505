import dataclasses
import json
import math
import os
import re
import sys

import numpy

from refbuf import model, spice, trim_bench

CODES = (0, 1, 2, 4, 8, 16, 32, 63)
PSRR_POINTS = (("10k", 10e3), ("100k", 100e3), ("1m", 1e6))
TEMPS = trim_bench.TEMPS
SUPPLIES = trim_bench.SUPPLIES
# largest relative miss of a fitted response
FIT_MISS = 0.25
# the core's supply sweep, 20 a decade from 1 kHz to 10 MHz, and the top of the output's fit
SUPPLY_POINTS = 81
OUTPUT_FIT_HZ = 5e6

# the core loaded by fb_trim and the line, the loop closed for dc only
OPEN_LOOP = """
XPKG vsup avdd fx_pkg
XRS vsrc vin 0 fx_rs
VIM vin vinp 0
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code=32
XCORE avdd 0 0 vinp inn vout refbuf_core
XFB avdd 0 vout fb t5 t4 t3 t2 t1 t0 fb_trim
XWIRES fb vout vin 0 refbuf_wires
XLINE vout vfar 0 fx_line
RDC fb inn 1g
* the input pair's current into the dc hold
VHOLD inn hold 0
CDC hold 0 1
"""

CORE = """
VSUP vsup 0 DC {vdd} AC 0
VREF vsrc 0 DC 1.0 AC 1
""" + OPEN_LOOP + """
* a lone source resistor, whose noise is taken off the input-referred figure
XRN 0 rn 0 fx_rs

* starting guess only
.nodeset v(vout)=1.5 v(fb)=1.0 v(inn)=1.0 v(vinp)=1.0
"""

CORE_CONTROL = """
.control
op
let vo = v(vout)
let vd = v(vinp) - v(inn)
let b32 = v(fb)/v(vout)
echo "OP $&vo $&vd $&b32"

ac lin 3 0.1 1meg
let a = v(vout)/(v(vinp) - v(inn))
let cin = imag(i(vim))/(2*pi*frequency*v(vinp))
let ar = real(a[0])
let ai = imag(a[0])
let cin1m = cin[2]
echo "GAIN $&ar $&ai"
echo "CIN $&cin1m"

* dominant pole at -3 dB, phase where the loop at code 32 crosses unity
ac dec 40 0.1 1g
let am = abs(v(vout)/(v(vinp) - v(inn)))
let ap = cph(v(vout)/(v(vinp) - v(inn)))
let tm = am*op1.b32
let a3 = am[0]/sqrt(2)
meas ac f_p1 when am=a3 fall=1
meas ac f_x when tm=1 fall=1
meas ac ph_x find ap at=f_x
echo "POLES $&f_p1 $&f_x $&ph_x"

* supply paths against the gain, below the output's poles to above them
alter vref acmag = 0
alter vsup acmag = 1
ac dec 20 1k 10meg
{supply}
alter vref acmag = 1
alter vsup acmag = 0
ac dec 20 1k 10meg
{gain}

{grid}
.endc
"""

# sparse, because klu breaks .noise
NOISE_CONTROL = """
* a firmer shunt than the sign-off's, because sparse 1.3 took minutes over the operating point
* with 1e15 Ohm
.option rshunt=1e12
.control
* input-referred noise, the source resistor taken off
noise v(vout) vref dec 2 1k 1meg
setplot noise1
let vin_sq = inoise_spectrum^2
noise v(rn) vref dec 2 1k 1meg
setplot noise3
let core_sq = noise1.vin_sq - onoise_spectrum^2
let i = 0
while i < length(frequency)
  let f = real(frequency[i])
  let n = real(core_sq[i])
  echo "NOISE $&f $&n"
  let i = i + 1
end
.endc
"""

def open_loop(source, control):
    """The open-loop core driven from a PWL source at vsrc, with control lines of its own."""
    return ("\nVSUP vsup 0 DC {vdd}\nVREF vsrc 0 PWL(" + source + ")\n" + OPEN_LOOP
            + ".save v(vout)\n.option klu\n\n.control\n" + control + ".endc\n")


SLEW = open_loop("0 1.0 100n 1.0 101n 1.2 600n 1.2 601n 0.8", """tran 0.2n 1.1u
meas tran t_up_lo when v(vout)=1.55 rise=1 from=100n
meas tran t_up_hi when v(vout)=1.75 rise=1 from=100n
meas tran t_dn_hi when v(vout)=1.75 fall=1 from=600n
meas tran t_dn_lo when v(vout)=1.55 fall=1 from=600n
let up = 0.2/(t_up_hi - t_up_lo)
let dn = 0.2/(t_dn_lo - t_dn_hi)
echo "SLEW $&up $&dn"
""")

# 20 ns of rising slew, then the input back at balance
PULSE = open_loop("0 1.0 100n 1.0 101n 1.2 121n 1.2 122n 1.0", """tran 0.1n 250n
meas tran v_back find v(vout) at=122n
meas tran v_end find v(vout) at=250n
let travel = v_end - v_back
echo "TRAVEL $&travel"
""")

# running, 20 us of power-down as in the wake deck, then awake
WAKE = """
VSUP vsup 0 DC {vdd}
VREF vsrc 0 DC 1.0
VPD pd 0 PWL(0 0 2u 0 2.001u {vdd} 22u {vdd} 22.001u 0)
""" + OPEN_LOOP.replace("XCORE avdd 0 0 ", "XCORE avdd 0 pd ") + """
.save v(avdd) v(xcore.vbn) v(xcore.vbp) v(xcore.{sink})
.option klu

.control
tran 5n 25u 0 5n
wrdata bias_wake.txt v(avdd) v(xcore.vbn) v(xcore.vbp) v(xcore.{sink})
.endc
"""
T_RUNNING = 1.9e-6
T_WAKE = 22.0005e-6

STRING = """
.param code=0
VSUP vsup 0 DC {vdd} AC 0
XPKG vsup avdd fx_pkg
VO vout 0 DC 1.5 AC 0
XTRIM vsup t5 t4 t3 t2 t1 t0 0 fx_trim code={code}
XFB avdd 0 vout fb t5 t4 t3 t2 t1 t0 fb_trim
* no vin in this deck
XWIRES fb vout 0 0 refbuf_wires
XCIN fb 0 cparasitic c={cin}
ITEST 0 fb DC 0 AC 0

* the bench's source resistor, at a few millivolts
VRS rs 0 DC 0.01
XRS rs 0 0 fx_rs
"""

STRING_CONTROL = """
.control
op
let rs = 0.01/(-i(vrs))
echo "SOURCE $&rs"
{ends}
alterparam code=32
reset
op
alter itest acmag = 1
ac lin 1 1k 1k
let rth = real(v(fb))
echo "RTH $&rth"
alter itest acmag = 0
alter vo acmag = 1
ac lin 1 {f_x} {f_x}
let ph_fb = cph(v(fb)/v(vout))
echo "POLE $&ph_fb"
ac dec 20 1k 3meg
{kick}
alter vo acmag = 0
alter vsup acmag = 1
* at 1 khz, where the gate rail is still flat
ac lin 1 1k 1k
let x = imag(v(fb)/v(vsup))/(2*pi*1e3)
echo "TAU $&x"
ac dec 20 1k 10meg
{rail}
.endc
"""


def points_lines(grid, body):
    """Control lines of body at each (temp, supply) of grid, restoring nothing."""
    return "\n".join(line.format(t=temp, v=supply) for temp, supply in grid for line in body)


def echo_sweep(tag, expression):
    """Control lines that echo each point of an ac sweep of expression as tag f re im."""
    return "\n".join([
        f"let sweep = {expression}", "let count = length(frequency)", "let i = 0",
        "while i < count", "  let sf = real(frequency[i])", "  let sr = real(sweep[i])",
        "  let si = imag(sweep[i])", f'  echo "{tag} $&sf $&sr $&si"', "  let i = i + 1", "end"])


def corner():
    return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])


def one(rows, tag):
    if len(rows) != 1:
        raise spice.SpiceError(f"{len(rows)} lines tagged {tag}, expected one")
    return rows[0]


def core_runs():
    """The core alone: offset, gain and poles, supply coupling, noise, input capacitance, dc grid."""
    grid = [(t, v) for t in TEMPS for v in SUPPLIES]
    body = ["option temp={t}", "alter vsup dc={v}", "op", "let vo = v(vout)",
            "let vd = v(vinp) - v(inn)", 'echo "GRIDOP {t} {v} $&vo $&vd"', "ac lin 1 0.1 0.1",
            "let a = abs(v(vout)/(v(vinp) - v(inn)))", 'echo "GRIDA {t} {v} $&a"']
    control = (CORE_CONTROL.replace("{grid}", points_lines(grid, body))
               .replace("{supply}", echo_sweep("SUPPLY", "v(vout)/v(vsup)") + "\n"
                        + echo_sweep("TAIL", "i(vhold)/v(vsup)"))
               .replace("{gain}", echo_sweep("OPEN", "v(vout)/(v(vinp) - v(inn))")))
    out = spice.run("core", spice.deck("model bench: the core alone", CORE + ".option klu\n" + control))
    noise = spice.points(spice.run("core_noise", spice.deck("model bench: the core's noise",
                                                            CORE + NOISE_CONTROL)), "NOISE", 2)

    vout_op, vd_op, _ = one(spice.points(out, "OP", 3), "OP")
    a_re, a_im = one(spice.points(out, "GAIN", 2), "GAIN")
    a0 = abs(complex(a_re, a_im))
    (cin,) = one(spice.points(out, "CIN", 1), "CIN")
    f_p1, f_x, phase_x = one(spice.points(out, "POLES", 3), "POLES")
    supply = {tag: spice.points(out, tag, 3) for tag in ("OPEN", "SUPPLY", "TAIL")}
    if any(len(rows) != SUPPLY_POINTS for rows in supply.values()):
        raise spice.SpiceError(f"the core's supply sweep is not {SUPPLY_POINTS} points from 1 kHz")
    freqs = numpy.array([f for f, _, _ in supply["OPEN"]])
    gain, to_out, tail = (numpy.array([complex(re, im) for _, re, im in supply[tag]])
                          for tag in ("OPEN", "SUPPLY", "TAIL"))
    if len(noise) != 7 or round(noise[0][0]) != 1000 or round(noise[-1][0]) != 1000000:
        raise spice.SpiceError("noise points from 1 kHz to 1 MHz, two a decade, not printed")

    # the second pole that gives the phase at the crossing, the first pole's lag taken off
    lag = -phase_x - math.atan(f_x / f_p1)
    if not 0.0 < lag < math.pi / 2:
        raise spice.SpiceError(f"the core's phase at {f_x:.3g} Hz does not fit two poles")
    en_white, f_corner, slope = fit_flicker([noise[k] for k in (0, 3, 6)])
    core = dict(a0=a0, f_p1_hz=f_p1, f_p2_hz=f_x / math.tan(lag),
                vos_v=vout_op / a0 - vd_op,
                c_in_f=cin, **supply_split(freqs, gain, to_out, tail),
                en_white_v_rthz=en_white, f_corner_hz=f_corner, flicker_slope=slope)

    ops = {(t, v): (vo, vd) for t, v, vo, vd in spice.points(out, "GRIDOP", 4)}
    gains = {(t, v): a for t, v, a in spice.points(out, "GRIDA", 3)}
    if set(ops) != set(grid) or set(gains) != set(grid):
        raise spice.SpiceError("the core's grid is not complete")
    dc = {}
    for point in grid:
        (vo, vd), a = ops[point], gains[point]
        dc[point] = dict(vos_v=vo / a - vd, a0=a)
    return core, dc, f_x


def fit_flicker(points):
    """White density, 1/f corner and slope from the core's density at f, r f and r^2 f.

    With S(f) = S_w + K f^-a, the differences give r^a = (S1 - S2)/(S2 - S3).
    """
    (f1, s1), (f2, s2), (f3, s3) = points
    ratio = f2 / f1
    if not (s1 > s2 > s3 > 0.0) or not math.isclose(f3 / f2, ratio, rel_tol=1e-3):
        raise spice.SpiceError("the core's noise does not fall from 1 kHz to 1 MHz")
    slope = math.log((s1 - s2) / (s2 - s3)) / math.log(ratio)
    if not 0.5 < slope < 2.0:
        raise spice.SpiceError(f"the core's flicker slope {slope:.3f} lies outside 0.5..2")
    flicker1 = (s1 - s2) / (1 - ratio ** -slope)
    white = s1 - flicker1
    if white <= 0.0:
        raise spice.SpiceError("the core's noise leaves no white floor")
    return math.sqrt(white), f1 * (flicker1 / white) ** (1 / slope), slope


def slew_run():
    """Slew rates, and how far VOUT travels on once the input returns after 20 ns of rising slew."""
    out = spice.run("slew", spice.deck("model bench: the core's slew", SLEW))
    up, down = one(spice.points(out, "SLEW", 2), "SLEW")
    pulse = spice.run("pulse", spice.deck("model bench: the core after slewing", PULSE))
    (travel,) = one(spice.points(pulse, "TRAVEL", 1), "TRAVEL")
    return dict(slew_up_v_per_s=up, slew_down_v_per_s=down, rise_lag_v=travel)


def fit_biquad(freqs, values, rounds=20):
    """(1 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2) with s = jf/f_0, least squares on the relative error.

    Returns f_0, (b1, b2, a1, a2) and the largest relative miss.
    """
    freqs = numpy.asarray(freqs, dtype=float)
    values = numpy.asarray(values, dtype=complex)
    scale = math.sqrt(freqs[0] * freqs[-1])
    s = 1j * freqs / scale

    # linear in b and a once the last round weighs each point
    weight = numpy.abs(values)
    for _ in range(rounds):
        rows = numpy.column_stack([s, s ** 2, -values * s, -values * s ** 2]) / weight[:, None]
        target = (values - 1.0) / weight
        b1, b2, a1, a2 = numpy.linalg.lstsq(numpy.vstack([rows.real, rows.imag]),
                                            numpy.concatenate([target.real, target.imag]),
                                            rcond=None)[0]
        weight = numpy.abs(1 + a1 * s + a2 * s ** 2) * numpy.abs(values)

    fitted = (1 + b1 * s + b2 * s ** 2) / (1 + a1 * s + a2 * s ** 2)
    miss = float(numpy.max(numpy.abs(fitted / values - 1.0)))
    return scale, (float(b1), float(b2), float(a1), float(a2)), miss


def fit_rail(freqs, values):
    """Poles, notch and notch Q of the gate rail's response."""
    scale, (b1, b2, a1, a2), miss = fit_biquad(freqs, values)
    if min(a1, a2, b1, b2) <= 0.0 or a1 ** 2 < 4 * a2:
        raise spice.SpiceError("the gate rail's response does not fit two real poles and a notch")
    if miss > FIT_MISS:
        raise spice.SpiceError(f"the gate rail's fit misses its response by {miss:.3f}")
    root = math.sqrt(a1 ** 2 - 4 * a2)
    poles = sorted(scale * 2 / (a1 + sign * root) for sign in (1, -1))
    return poles[0], poles[1], scale / math.sqrt(b2), math.sqrt(b2) / b1


def fit_output(freqs, values):
    """Pole pair and notch, each with its Q, of the output stage's supply gain over its first value.

    The pair is not split into two real poles, because its Q lies close to 0.5 and crosses it
    between corners.
    """
    scale, (b1, b2, a1, a2), miss = fit_biquad(freqs, values)
    if min(a1, a2, b1, b2) <= 0.0:
        raise spice.SpiceError("the output stage's supply gain does not fit a pole pair and notch")
    if miss > FIT_MISS:
        raise spice.SpiceError(f"the output stage's supply fit misses its gain by {miss:.3f}")
    return scale / math.sqrt(a2), math.sqrt(a2) / a1, scale / math.sqrt(b2), math.sqrt(b2) / b1


def supply_split(freqs, gain, supply, tail):
    """The core's supply paths from its open-loop sweeps against AVDD and against its input.

    At the lowest point, far above the dominant pole and far below the output's poles, A is almost
    imaginary and the output stage's own gain g almost real, so their imaginary parts give the first
    stage's coupling s_in, and VOUT/AVDD - A s_in is g. g is fitted up to 5 MHz, because above its
    notch it rises again towards the loop's crossing, which one notch does not follow. The tail's
    capacitance onto the input pair's gates is read at 1 MHz, as the input capacitance is.
    """
    coupling = supply[0].imag / gain[0].imag
    output = supply - gain * coupling
    below = freqs <= OUTPUT_FIT_HZ
    f_pair, q_pair, f_notch, q_notch = fit_output(freqs[below], output[below] / output[0].real)
    at = int(numpy.argmin(numpy.abs(numpy.log(freqs / 1e6))))
    if not math.isclose(freqs[at], 1e6, rel_tol=1e-3):
        raise spice.SpiceError("the core's supply sweep has no point at 1 MHz")
    return dict(supply_coupling=float(coupling), output_supply_gain=float(output[0].real),
                f_output_supply_hz=f_pair, q_output_supply=q_pair,
                f_output_notch_hz=f_notch, q_output_notch=q_notch,
                c_tail_f=float(tail[at].imag / (2 * math.pi * freqs[at])))


def fit_kick(freqs, values):
    """k and f_k of vq/VOUT = k (jf/f_k)/(1 + jf/f_k), least squares on the relative error."""
    freqs = numpy.asarray(freqs, dtype=float)
    values = numpy.asarray(values, dtype=complex)
    # Q = jf a - jf c Q with a = k/f_k and c = 1/f_k
    rows = numpy.column_stack([1j * freqs, -1j * freqs * values]) / values[:, None]
    a, c = numpy.linalg.lstsq(numpy.vstack([rows.real, rows.imag]),
                              numpy.concatenate([numpy.ones(len(freqs)), numpy.zeros(len(freqs))]),
                              rcond=None)[0]
    if a <= 0.0 or c <= 0.0:
        raise spice.SpiceError("vq against VOUT does not fit one high-pass corner")
    fitted = a * 1j * freqs / (1 + 1j * freqs * c)
    miss = numpy.max(numpy.abs(fitted / values - 1.0))
    if miss > FIT_MISS:
        raise spice.SpiceError(f"the fit of vq against VOUT misses by {miss:.3f}")
    return float(a / c), float(1 / c)


def string_runs(cin, f_x):
    """fb_trim alone: the string at codes 0 and 63 over the grid, the tree, fb pole and supply paths."""
    grid = [(t, v) for t in TEMPS for v in SUPPLIES]
    body = ["alterparam code=0", "reset", "option temp={t}", "alter vsup dc={v}", "op",
            "let i0 = -i(vo)", "let b0 = v(fb)/1.5", 'echo "ENDS0 {t} {v} $&i0 $&b0"',
            "alterparam code=63", "reset", "option temp={t}", "alter vsup dc={v}", "op",
            "let b63 = v(fb)/1.5", 'echo "ENDS63 {t} {v} $&b63"']
    temp, vdd = corner()
    here = points_lines([(temp, vdd)], body).replace("ENDS", "HERE")
    ends = points_lines(grid, body) + "\n" + here
    control = (STRING_CONTROL.replace("{ends}", ends).replace("{f_x}", f"{f_x:.6g}")
               .replace("{kick}", echo_sweep("KICK", "v(xfb.vq)/v(vout)"))
               .replace("{rail}", echo_sweep("RAIL", "v(xfb.vq)/v(avdd)")))
    deck = STRING.replace("{cin}", f"{cin:.6g}")
    out = spice.run("string", spice.deck("model bench: fb_trim alone", deck + ".option klu\n" + control))

    (r_source,) = one(spice.points(out, "SOURCE", 1), "SOURCE")
    (rth,) = one(spice.points(out, "RTH", 1), "RTH")
    (phase_fb,) = one(spice.points(out, "POLE", 1), "POLE")
    if not -math.pi / 2 < phase_fb < 0.0:
        raise spice.SpiceError(f"the string's phase at {f_x:.3g} Hz does not fit one pole")
    # the pole that gives the string's phase where the loop crosses unity, as for the core's second
    # pole, because the taps' spread capacitance lags more there than the -3 dB point implies
    f_fb = f_x / math.tan(-phase_fb)
    kick = spice.points(out, "KICK", 3)
    if len(kick) < 60:
        raise spice.SpiceError(f"{len(kick)} points of vq against VOUT, expected at least 60")
    rail_kick, f_kick = fit_kick([f for f, _, _ in kick], [complex(re, im) for _, re, im in kick])
    (tau,) = one(spice.points(out, "TAU", 1), "TAU")
    rail = spice.points(out, "RAIL", 3)
    if len(rail) != 81:
        raise spice.SpiceError(f"{len(rail)} points of the gate rail, expected 81")
    f_rail1, f_rail2, f_notch, q_notch = fit_rail([f for f, _, _ in rail],
                                                  [complex(re, im) for _, re, im in rail])

    def law(i0, b0, b63):
        r_total = 1.5 / i0
        return dict(r_total_ohm=r_total, r_bottom0_ohm=b0 * r_total,
                    r_unit_ohm=(b0 - b63) * r_total / model.CODE_MAX)

    def by_point(low, high):
        first = {(t, v): (i0, b0) for t, v, i0, b0 in spice.points(out, low, 4)}
        last = {(t, v): b63 for t, v, b63 in spice.points(out, high, 3)}
        if set(first) != set(last):
            raise spice.SpiceError(f"{low} and {high} points differ")
        return {point: law(*first[point], last[point]) for point in first}

    dc = by_point("ENDS0", "ENDS63")
    if set(dc) != set(grid):
        raise spice.SpiceError("the string's grid is not complete")
    here = by_point("HERE0", "HERE63")
    if set(here) != {(temp, vdd)}:
        raise spice.SpiceError("the string at the run's point was not printed")
    string = here[(temp, vdd)]
    below = string["r_bottom0_ohm"] - model.CODE_NOMINAL * string["r_unit_ohm"]
    above = string["r_total_ohm"] - below
    string.update(r_tree_ohm=rth - above * below / string["r_total_ohm"], f_fb_hz=f_fb,
                  fb_supply_tau_s=tau, f_rail1_hz=f_rail1, f_rail2_hz=f_rail2,
                  f_notch_hz=f_notch, q_notch=q_notch, rail_kick=rail_kick, f_kick_hz=f_kick)
    return string, dc, r_source


def crossing(t, v, level, after):
    """First time past `after` at which v crosses level, by linear interpolation."""
    start = numpy.searchsorted(t, after)
    side = numpy.sign(v[start:] - level)
    change = numpy.nonzero(side[1:] != side[:-1])[0]
    if len(change) == 0:
        raise spice.SpiceError(f"no crossing of {level:.4g} V after {after:.4g} s")
    k = start + change[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def ramp(t, v, start_v, end_v, after):
    """Mean rate from 20 to 80 % of the way from start_v to end_v, and when it left start_v."""
    t20 = crossing(t, v, start_v + 0.2 * (end_v - start_v), after)
    t80 = crossing(t, v, start_v + 0.8 * (end_v - start_v), after)
    rate = 0.6 * abs(end_v - start_v) / (t80 - t20)
    return rate, t20 - 0.2 * abs(end_v - start_v) / rate


def core_net(path):
    """A net inside the core by its schematic path. An extracted core is one flat subcircuit, in
    which signoff names xst1.nsb as xst1_nsb."""
    netlist = spice.environment()[1].read_text()
    flat = re.search(r"(?im)^\.subckt\s+fc_stage\b", netlist) is None
    return path.replace(".", "_") if flat else path


def wake_run():
    """The bias chain of the core alone after 20 us of power-down: each line's swing and rate."""
    deck = WAKE.replace("{sink}", core_net("xst1.nsb"))
    spice.run("bias_wake", spice.deck("model bench: the bias chain waking", deck))
    data = numpy.loadtxt(spice.environment()[2] / "bias_wake.txt")
    t = data[:, 0]
    avdd, vbn, vbp, sink = (data[:, 2 * k + 1] for k in range(4))
    running = {name: float(numpy.interp(T_RUNNING, t, v))
               for name, v in (("avdd", avdd), ("vbn", vbn), ("vbp", vbp), ("sink", sink))}
    sink_pd = float(numpy.interp(T_WAKE, t, sink))

    bn_rate, bn_start = ramp(t, vbn, 0.0, running["vbn"], T_WAKE)
    bp_rate, _ = ramp(t, vbp, running["avdd"], running["vbp"], T_WAKE)
    sink_rate, sink_start = ramp(t, sink, sink_pd, running["sink"], T_WAKE)
    # the sinks' gates start to charge once vbp has fallen far enough to turn their bias device
    # on, before vbp has settled
    bp_needed = running["avdd"] - float(numpy.interp(sink_start, t, vbp))
    if not 0.0 < bp_needed <= running["avdd"] - running["vbp"]:
        raise spice.SpiceError(f"vbp had fallen {bp_needed:.3f} V when the sinks' gates started")
    return dict(restart_s=bn_start - T_WAKE,
                bn_swing_v=running["vbn"], bn_rate_v_per_s=bn_rate,
                bp_swing_v=bp_needed, bp_rate_v_per_s=bp_rate,
                sink_swing_v=running["sink"] - sink_pd, sink_rate_v_per_s=sink_rate)


def transistor_figures(name, names):
    """Figures that a deck under tb/ prints, run here on the same cells and corner."""
    title, *lines = (spice.ROOT / "tb" / f"{name}.sp").read_text().splitlines()
    # its own includes and end give way to those of spice.deck, as signoff's do
    body = [line for line in lines
            if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    out = spice.run(f"{name}_transistors", spice.deck(f"model bench: {title}", "\n".join(body)))
    figures = {}
    for wanted in names:
        found = re.findall(rf"^{wanted}\s*=\s*(\S+)", out, re.M)
        if not found:
            raise spice.SpiceError(f"tb/{name}.sp printed no {wanted}")
        figures[wanted] = float(found[-1])
    return figures


def mismatch_sample():
    """The run draws mismatch when its header loads a kit section named *_mismatch."""
    header = spice.environment()[0].read_text()
    return re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", header, re.M) is not None


def main():
    folder = spice.environment()[2]
    temp, vdd = corner()
    core, core_dc, f_x = core_runs()
    slew = slew_run()
    string, string_dc, r_source = string_runs(core["c_in_f"], f_x)
    wake = wake_run()

    params = model.from_dict(dict(temp_c=temp, vin_v=1.0, r_source_ohm=r_source,
                                  **core, **slew, **string, **wake))
    grid = [dict(temp_c=t, vdd_v=v, **core_dc[(t, v)], **string_dc[(t, v)])
            for t in TEMPS for v in SUPPLIES]
    record = dict(params=dataclasses.asdict(params), grid=grid)
    (folder / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")
    # the record read back as every user of it reads it
    params, _ = model.load(folder / "model_params.json")

    # the kit draws each device's mismatch as the netlist is read, so a deck with another netlist
    # is another part, and the comparison holds only without mismatch
    sample = mismatch_sample()
    if sample:
        print("model bench: a mismatch sample, so the whole buffer is not compared; "
              "the record serves the yield run", file=sys.stderr)
    else:
        buffer = trim_bench.simulate("buffer", [(code, ((int(temp),), (vdd,))) for code in CODES])
        errors = []
        for code in CODES:
            simulated = buffer[(code, int(temp), vdd)]
            predicted = model.vout_v(params, code)
            errors.append(abs(predicted - simulated))
            print(f"err_c{code}_mv = {(predicted - simulated) * 1e3:.4f}")
        print(f"max_err_mv = {max(errors) * 1e3:.4f}")

    print(f"model_vout_c32_v = {model.vout_v(params, 32):.6f}")
    print(f"model_pm_deg = {model.phase_margin_deg(params):.2f}")
    for label, f in PSRR_POINTS:
        print(f"model_psrr_{label}_db = {model.psrr_db(params, f):.2f}")
    print(f"model_vn_uvrms = {model.noise_rms(params) * 1e6:.2f}")
    print(f"model_t_settle_ns = {model.settling_s(params) * 1e9:.1f}")
    print(f"model_t_bias_us = {model.bias_chain_s(params) * 1e6:.3f}")
    print(f"model_t_wake_us = {model.wake_s(params) * 1e6:.3f}")
    if not sample:
        settle = transistor_figures("settle", ["t_settle_ns"])
        wake = transistor_figures("wake", ["t_wake_us"])
        psrr = transistor_figures("psrr", [f"psrr_{label}_db" for label, _ in PSRR_POINTS])
        print(f"t_settle_ns = {settle['t_settle_ns']:.1f}")
        print(f"t_wake_us = {wake['t_wake_us']:.3f}")
        for label, f in PSRR_POINTS:
            simulated = psrr[f"psrr_{label}_db"]
            print(f"psrr_{label}_db = {simulated:.2f}")
            print(f"psrr_err_{label}_db = {model.psrr_db(params, f) - simulated:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, model.ParamError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
