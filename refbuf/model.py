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
    rail_kick: float
    f_kick_hz: float
    # bench source
    r_source_ohm: float
    # core
    a0: float
    f_p1_hz: float
    f_p2_hz: float
    vos_v: float
    supply_coupling: float
    output_supply_gain: float
    f_output_supply_hz: float
    q_output_supply: float
    f_output_notch_hz: float
    q_output_notch: float
    c_tail_f: float
    c_in_f: float
    en_white_v_rthz: float
    f_corner_hz: float
    flicker_slope: float
    slew_up_v_per_s: float
    slew_down_v_per_s: float
    rise_lag_v: float
    # wake-up
    restart_s: float
    bn_swing_v: float
    bn_rate_v_per_s: float
    bp_swing_v: float
    bp_rate_v_per_s: float
    sink_swing_v: float
    sink_rate_v_per_s: float


# fields that may take any sign and fields that may be zero, every other one positive
SIGNED = {"temp_c", "vos_v", "supply_coupling", "output_supply_gain", "fb_supply_tau_s"}
NOT_NEGATIVE = {"rail_kick", "restart_s"}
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
        if name in NOT_NEGATIVE and value < 0.0:
            raise ParamError(f"parameter {name} must not be negative, got {value}")
        if name not in SIGNED | NOT_NEGATIVE and value <= 0.0:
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


def input_feedforward(p, f):
    """x_in(f), VIN onto fb through the input pair's gates and their common source."""
    return 2j * math.pi * f * p.c_in_f * r_fb_ohm(p) / (1 + 1j * f / p.f_fb_hz)


def closed_loop_gain(p, f, code=CODE_NOMINAL):
    """VOUT/VIN = A(f) (1 - x_in(f)) / (1 + T(f))."""
    return core_gain(p, f) * (1 - input_feedforward(p, f)) / (1 + loop_gain(p, f, code))


def fb_ratio(p, f, code=CODE_NOMINAL):
    """v(fb)/v(VOUT) in the closed loop, the string's share and the input's."""
    return feedback(p, f, code) + input_feedforward(p, f) / closed_loop_gain(p, f, code)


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


def tail_supply(p, f, code=CODE_NOMINAL):
    """x_tail(f), AVDD onto fb through the input pair's gates from their common source."""
    return 2j * math.pi * f * p.c_tail_f * r_fb_ohm(p, code) / (1 + 1j * f / p.f_fb_hz)


def output_supply(p, f):
    """g(f), AVDD onto VOUT past the first stage: g_0 behind a pole pair, levelled by a notch."""
    pair = 1 - (f / p.f_output_supply_hz) ** 2 + 1j * f / (p.q_output_supply * p.f_output_supply_hz)
    notch = 1 - (f / p.f_output_notch_hz) ** 2 + 1j * f / (p.q_output_notch * p.f_output_notch_hz)
    return p.output_supply_gain * notch / pair


def supply_gain(p, f, code=CODE_NOMINAL):
    """VOUT/AVDD = (A(f) (s_in - x_fb(f) - x_tail(f)) + g(f)) / (1 + T(f)).

    s_in is the first stage's coupling referred to its input, and g the output stage's own.
    """
    at_input = p.supply_coupling - fb_supply(p, f) - tail_supply(p, f, code)
    return (core_gain(p, f) * at_input + output_supply(p, f)) / (1 + loop_gain(p, f, code))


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
    core = p.en_white_v_rthz ** 2 * (1.0 + (p.f_corner_hz / f) ** p.flicker_slope)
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


# settling and wake-up

STEP_S = 50e-12


def kick_gain(p):
    """k_t = k_q tau w_k, the pull of the relaxing rail on fb per volt of VOUT."""
    return p.rail_kick * p.fb_supply_tau_s * 2 * math.pi * p.f_kick_hz


def output_rate_limit(p):
    """SR_2, the output stage's own rate limit on a rising VOUT.

    V' = w2 d/(1 + w2 d/SR_2) leaves VOUT the measured lag d behind the stage while it slews up.
    A lag no larger than the linear one, SR_up/w2, leaves the output stage linear.
    """
    w2 = 2 * math.pi * p.f_p2_hz
    if w2 * p.rise_lag_v <= p.slew_up_v_per_s:
        return math.inf
    return p.slew_up_v_per_s / (1 - p.slew_up_v_per_s / (w2 * p.rise_lag_v))


def at_rest(p, vin, code=CODE_NOMINAL):
    """(x, VOUT, fb, z) at rest with vin at the input."""
    vout = p.a0 * vin / (1 + p.a0 * beta(p, code))
    return (vout, vout, beta(p, code) * vout, vout)


def loop_transient(p, vin, state, t_end, code=CODE_NOMINAL, dt=STEP_S):
    """VOUT at each step of dt from state (x, VOUT, fb, z), fourth-order Runge-Kutta.

    x is the first stage's output referred to VOUT, its rate held within the slew rates. The output
    stage follows it, with a rate limit of its own when VOUT rises. fb follows the string and the
    rail's pull, and z is VOUT low-passed at the rail's corner.
    """
    w1, w2, wf, wk = (2 * math.pi * f for f in (p.f_p1_hz, p.f_p2_hz, p.f_fb_hz, p.f_kick_hz))
    gain, b, kt = p.a0 * w1, beta(p, code), kick_gain(p)
    limit = output_rate_limit(p)
    fastest = max(w2, wf, gain * b)
    if fastest * dt > 0.5:
        raise ParamError(f"a pole at {fastest / (2 * math.pi):.3g} Hz is too fast for {dt} s steps")

    def rates(state):
        x, vout, fb, z = state
        stage = min(max(gain * (vin - fb) - w1 * x, -p.slew_down_v_per_s), p.slew_up_v_per_s)
        lag = x - vout
        output = w2 * lag / (1 + w2 * lag / limit) if lag > 0 else w2 * lag
        return (stage, output, wf * ((b - kt) * vout + kt * z - fb), wk * (vout - z))

    def ahead(state, slopes, h):
        return tuple(value + h * slope for value, slope in zip(state, slopes))

    # plain floats, because small numpy arrays would make this loop several times slower
    state = tuple(float(value) for value in state)
    count = int(math.ceil(t_end / dt))
    vout = numpy.empty(count)
    for k in range(count):
        k1 = rates(state)
        k2 = rates(ahead(state, k1, 0.5 * dt))
        k3 = rates(ahead(state, k2, 0.5 * dt))
        k4 = rates(ahead(state, k3, dt))
        state = tuple(value + dt / 6 * (s1 + 2 * s2 + 2 * s3 + s4)
                      for value, s1, s2, s3, s4 in zip(state, k1, k2, k3, k4))
        vout[k] = state[1]
    return dt * numpy.arange(1, count + 1), vout


def last_exit_s(t, vout, final, tol_v):
    """Last time VOUT lies tol_v or more from final."""
    outside = numpy.nonzero(numpy.abs(vout - final) >= tol_v)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise ParamError(f"the loop does not settle to {tol_v} V within {t[-1]:.3g} s")
    return float(t[outside[-1] + 1])


def settling_s(p, step_v=0.3, tol_v=1e-3, code=CODE_NOMINAL, t_end=1e-6):
    """The slower of a rising and a falling output step of step_v, each to within tol_v."""
    low = p.vin_v
    high = low + step_v * (beta(p, code) + 1 / p.a0)
    times = []
    for start, end in ((low, high), (high, low)):
        t, vout = loop_transient(p, end, at_rest(p, start, code), t_end, code)
        times.append(last_exit_s(t, vout, at_rest(p, end, code)[1], tol_v))
    return max(times)


def bias_chain_s(p):
    """Restart of the reference, then vbn, vbp and the sinks' gates, each swung at its own rate."""
    return (p.restart_s + p.bn_swing_v / p.bn_rate_v_per_s + p.bp_swing_v / p.bp_rate_v_per_s
            + p.sink_swing_v / p.sink_rate_v_per_s)


def wake_s(p, tol_v=1e-3, code=CODE_NOMINAL, t_end=2e-6):
    """The bias chain, then VOUT from AVSS to within tol_v of its operating point."""
    t, vout = loop_transient(p, p.vin_v, (0.0, 0.0, 0.0, 0.0), t_end, code)
    return bias_chain_s(p) + last_exit_s(t, vout, at_rest(p, p.vin_v, code)[1], tol_v)
