import dataclasses
import json
import math

import numpy

BOLTZMANN = 1.380649e-23
CODE_MAX = 63
CODE_NOMINAL = 32


class ParamError(Exception):
    """A parameter record that is missing, garbled or out of range."""


@dataclasses.dataclass(frozen=True)
class Params:
    # run point
    temp_c: float
    vin_v: float
    # feedback string and tree
    r_total_ohm: float
    r_bottom0_ohm: float
    r_unit_ohm: float
    r_tree_ohm: float
    f_fb_hz: float
    fb_supply_tau_s: float
    # gate rail
    f_rail1_hz: float
    f_rail2_hz: float
    f_notch_hz: float
    q_notch: float
    # bench source
    r_source_ohm: float
    # core
    a0: float
    f_p1_hz: float
    f_p2_hz: float
    vos_v: float
    supply_coupling: float
    en_white_v_rthz: float
    f_corner_hz: float
    slew_up_v_per_s: float
    slew_down_v_per_s: float


# fields that may be signed or zero; every other one must be positive
SIGNED = {"temp_c", "vos_v", "supply_coupling", "fb_supply_tau_s"}
# the dc fields that the block runs also give over supply and temperature
GRID_FIELDS = ("temp_c", "vdd_v", "vos_v", "a0", "r_total_ohm", "r_bottom0_ohm", "r_unit_ohm")


def check(fields, names):
    values = {}
    for name in names:
        if name not in fields:
            raise ParamError(f"parameter {name} is missing")
        value = fields[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamError(f"parameter {name} is not a number: {value!r}")
        try:
            value = float(value)
        except OverflowError:
            value = math.inf
        if not math.isfinite(value):
            raise ParamError(f"parameter {name} is not finite")
        if name not in SIGNED and value <= 0.0:
            raise ParamError(f"parameter {name} must be positive, got {value}")
        values[name] = value
    extra = set(fields) - set(names)
    if extra:
        raise ParamError(f"unknown parameters: {', '.join(sorted(extra))}")
    return values


def from_dict(fields):
    """Params from a mapping, every field present, finite and in range."""
    if not isinstance(fields, dict):
        raise ParamError("the parameter record is not a mapping")
    names = [field.name for field in dataclasses.fields(Params)]
    params = Params(**check(fields, names))
    if params.r_bottom0_ohm - CODE_MAX * params.r_unit_ohm <= 0.0:
        raise ParamError("r_bottom0_ohm - 63 r_unit_ohm must stay positive")
    if params.r_bottom0_ohm >= params.r_total_ohm:
        raise ParamError("r_bottom0_ohm must be below r_total_ohm")
    if params.f_notch_hz ** 2 <= params.f_rail1_hz * params.f_rail2_hz:
        raise ParamError("the rail's floor f_rail1_hz f_rail2_hz/f_notch_hz^2 must stay below 1")
    return params


def load(path):
    """Parameters at the run's point and the dc grid, from the record a block run wrote."""
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not a readable record ({error})") from None
    if not isinstance(record, dict) or set(record) != {"params", "grid"}:
        raise ParamError(f"{path}: the record must hold exactly 'params' and 'grid'")
    params = from_dict(record["params"])
    if not isinstance(record["grid"], list):
        raise ParamError(f"{path}: 'grid' is not a list")
    if not record["grid"]:
        raise ParamError(f"{path}: 'grid' is empty")
    grid = []
    for point in record["grid"]:
        if not isinstance(point, dict):
            raise ParamError(f"{path}: a grid point is not a mapping")
        grid.append(check(point, GRID_FIELDS))
    return params, grid


def at_point(params, point):
    """Params with the dc fields of one grid point."""
    return from_dict({**dataclasses.asdict(params),
                      **{name: point[name] for name in GRID_FIELDS if name != "vdd_v"}})


# ratio law and trim transfer

def r_bottom(p, code):
    """R_b(k) = R_b0 - k R_u."""
    return p.r_bottom0_ohm - code * p.r_unit_ohm


def beta(p, code):
    return r_bottom(p, code) / p.r_total_ohm


def ratio_error(p, code=CODE_NOMINAL, gain=1.5):
    """Ideal closed-loop gain R_tot/R_b(k) against its nominal."""
    return p.r_total_ohm / r_bottom(p, code) / gain - 1.0


def offset_out_v(p, code=CODE_NOMINAL):
    """The core's offset at VOUT, V_os/beta."""
    return p.vos_v / beta(p, code)


def vout_v(p, code):
    """VOUT(k) = (VIN + V_os) R_tot/R_b(k) / (1 + 1/(A beta(k)))."""
    b = beta(p, code)
    return (p.vin_v + p.vos_v) / b / (1.0 + 1.0 / (p.a0 * b))


# small signal, s = j 2 pi f

def core_gain(p, f):
    """A(f), two poles."""
    return p.a0 / ((1 + 1j * f / p.f_p1_hz) * (1 + 1j * f / p.f_p2_hz))


def feedback(p, f, code=CODE_NOMINAL):
    """beta(f), the string's ratio behind the fb pole."""
    return beta(p, code) / (1 + 1j * f / p.f_fb_hz)


def loop_gain(p, f, code=CODE_NOMINAL):
    """T(f) = A(f) beta(f)."""
    return core_gain(p, f) * feedback(p, f, code)


def phase_margin_deg(p, code=CODE_NOMINAL):
    low, high = p.f_p1_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(p, middle, code)) > 1.0:
            low = middle
        else:
            high = middle
    # sum the three lags rather than take the phase of T, which wraps past -180 and
    # would read an unstable loop as a wide margin
    lag = sum(math.atan(low / pole) for pole in (p.f_p1_hz, p.f_p2_hz, p.f_fb_hz))
    return 180.0 - math.degrees(lag)


def gate_rail(p, f):
    """H_rail(f) = vq/AVDD, two RC poles and the notch where the wells' feedthrough cancels them."""
    notch = 1 - (f / p.f_notch_hz) ** 2 + 1j * f / (p.q_notch * p.f_notch_hz)
    return notch / ((1 + 1j * f / p.f_rail1_hz) * (1 + 1j * f / p.f_rail2_hz))


def fb_supply(p, f):
    """x_fb(f), AVDD onto fb through the tree's gates on the rail."""
    return 2j * math.pi * f * p.fb_supply_tau_s / (1 + 1j * f / p.f_fb_hz) * gate_rail(p, f)


def supply_gain(p, f, code=CODE_NOMINAL):
    """VOUT/AVDD: the core's input-referred coupling and the string's at fb, over 1 + T(f)."""
    return core_gain(p, f) * (p.supply_coupling - fb_supply(p, f)) / (1 + loop_gain(p, f, code))


def psrr_db(p, f, code=CODE_NOMINAL):
    return -20.0 * math.log10(abs(supply_gain(p, f, code)))


# noise

def thermal_density(r_ohm, temp_c):
    """4kTR, V^2/Hz."""
    return 4.0 * BOLTZMANN * (temp_c + 273.15) * r_ohm


def r_fb_ohm(p, code=CODE_NOMINAL):
    """Resistance seen at fb: the string's two parts in parallel and the tree's path."""
    below = r_bottom(p, code)
    above = p.r_total_ohm - below
    return above * below / p.r_total_ohm + p.r_tree_ohm


def input_noise_density(p, f, code=CODE_NOMINAL):
    """Core, source and fb resistance at the input, V/rtHz."""
    core = p.en_white_v_rthz ** 2 * (1.0 + p.f_corner_hz / f)
    resistors = thermal_density(p.r_source_ohm + r_fb_ohm(p, code), p.temp_c)
    return math.sqrt(core + resistors)


def noise_density(p, f, code=CODE_NOMINAL):
    """Output density, the input's shaped by the noise gain A/(1 + T), V/rtHz."""
    gain = core_gain(p, f) / (1 + loop_gain(p, f, code))
    return input_noise_density(p, f, code) * abs(gain)


def noise_rms(p, f_low=100.0, f_high=10e6, code=CODE_NOMINAL, points_per_decade=200):
    """Output noise integrated over f_low..f_high, trapezoids on a log grid, Vrms."""
    count = int(math.ceil(math.log10(f_high / f_low) * points_per_decade))
    freqs = numpy.geomspace(f_low, f_high, count + 1)
    power = numpy.array([noise_density(p, f, code) ** 2 for f in freqs])
    return math.sqrt(float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(freqs))))


# settling

def closed_loop_poles(p, code=CODE_NOMINAL):
    """Poles of A/(1 + A beta) with the two core poles and the fb pole, rad/s."""
    w1, w2, wf = (2 * math.pi * f for f in (p.f_p1_hz, p.f_p2_hz, p.f_fb_hz))
    open_poles = numpy.poly([-w1, -w2, -wf])
    loop = p.a0 * beta(p, code) * w1 * w2 * wf
    return numpy.roots(open_poles + numpy.array([0.0, 0.0, 0.0, loop]))


def step_error(p, t, code=CODE_NOMINAL):
    """Remaining error of the linear closed loop, a fraction of the step, at times t."""
    poles = closed_loop_poles(p, code)
    w1, w2, wf = (2 * math.pi * f for f in (p.f_p1_hz, p.f_p2_hz, p.f_fb_hz))
    # H(s) = A0 w1 w2 (s + wf) / prod(s - poles), normalised to 1 at dc
    gain = p.a0 * w1 * w2
    final = gain * wf / numpy.prod(-poles)
    error = numpy.zeros_like(t, dtype=complex)
    for k, pole in enumerate(poles):
        others = numpy.prod([pole - q for j, q in enumerate(poles) if j != k])
        residue = gain * (pole + wf) / (pole * others)
        error += residue * numpy.exp(pole * numpy.asarray(t))
    return -error.real / final.real


def linear_settling_s(p, step_v, tol_v, code=CODE_NOMINAL, t_max=5e-6, points=50001):
    """Last time the linear response to step_v lies tol_v or more from its final value."""
    t = numpy.linspace(0.0, t_max, points)
    outside = numpy.nonzero(numpy.abs(step_error(p, t, code)) * step_v >= tol_v)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ParamError(f"the loop does not settle to {tol_v} V within {t_max} s")
    return float(t[outside[-1] + 1])


def settling_s(p, step_v=0.3, tol_v=1e-3, code=CODE_NOMINAL):
    """Slew at the worse of the two rates, then the closed-loop poles to tol_v, for an output step."""
    w_loop = 2 * math.pi * p.a0 * p.f_p1_hz * beta(p, code)
    times = []
    for rate in (p.slew_up_v_per_s, p.slew_down_v_per_s):
        linear_v = min(step_v, rate / w_loop)
        times.append((step_v - linear_v) / rate + linear_settling_s(p, linear_v, tol_v, code))
    return max(times)
