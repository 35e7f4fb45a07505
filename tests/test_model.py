import cmath
import dataclasses
import json
import math
from pathlib import Path

import numpy
import pytest

from refbuf import model, model_bench, spice

CASES = Path(__file__).parent / "cases"

# round numbers, so that the answers below can be worked by hand:
# R_b(32) = 8000 - 32 * 10 = 7680, beta(32) = 7680 / 12000 = 0.64
BASE = dict(temp_c=27.0, vin_v=1.0, r_total_ohm=12000.0, r_bottom0_ohm=8000.0, r_unit_ohm=10.0,
            r_tree_ohm=1000.0, f_fb_hz=1e13, fb_supply_tau_s=0.0, f_rail1_hz=1e13, f_rail2_hz=1e13,
            f_notch_hz=1e14, q_notch=1.0, rail_kick=0.0, f_kick_hz=1e3, r_source_ohm=1000.0,
            a0=1e4, f_p1_hz=10.0, f_p2_hz=1e13, vos_v=0.0, supply_coupling=1e-4,
            output_supply_gain=0.0, f_output_supply_hz=1e13, q_output_supply=1.0,
            f_output_notch_hz=1e14, q_output_notch=1.0, c_tail_f=1e-30, c_in_f=1e-30,
            en_white_v_rthz=10e-9, f_corner_hz=1e-9, flicker_slope=1.0,
            slew_up_v_per_s=1e12, slew_down_v_per_s=1e12, rise_lag_v=1e-12,
            restart_s=0.0, bn_swing_v=1.0, bn_rate_v_per_s=1e6, bp_swing_v=1.0, bp_rate_v_per_s=1e6,
            sink_swing_v=1.0, sink_rate_v_per_s=1e6)


def params(**changes):
    return model.from_dict({**BASE, **changes})


# trim transfer

@pytest.mark.parametrize("code, expected", [
    (0, 1.5 / 1.00015),
    (1, 12000 / 7990 / (1 + 12000 / 7.99e7)),
    (32, 1.5625 / 1.00015625),
    (63, 12000 / 7370 / (1 + 12000 / 7.37e7)),
])
def test_trim_transfer_at_worked_codes(code, expected):
    assert math.isclose(model.vout_v(params(), code), expected, rel_tol=1e-12)


def test_input_and_offset_add_before_the_gain():
    p = params(vin_v=0.9, vos_v=2e-3)
    assert math.isclose(model.vout_v(p, 32), 0.902 * 1.5625 / 1.00015625, rel_tol=1e-12)


@pytest.mark.parametrize("vos, shift", [(2e-3, 3.125e-3), (-2e-3, -3.125e-3)])
def test_offset_moves_vout_by_its_own_sign(vos, shift):
    # the finite gain takes 1/(1 + 1/6400) off the 3.125 mV
    moved = model.vout_v(params(vos_v=vos), 32) - model.vout_v(params(), 32)
    assert math.isclose(moved, shift / 1.00015625, rel_tol=1e-9)
    assert math.isclose(model.offset_out_v(params(vos_v=vos)), shift, rel_tol=1e-12)


def test_ratio_error_against_gain_1p5():
    assert abs(model.ratio_error(params(), 0)) < 1e-15
    assert math.isclose(model.ratio_error(params(), 32), 1 / 24, rel_tol=1e-12)


# supply rejection

@pytest.mark.parametrize("code, loop", [(32, 6400.0), (0, 1e4 * 8000 / 12000)])
def test_one_pole_psrr_at_its_pole(code, loop):
    p = params()
    dc = -20 * math.log10(1e-4 * 1e4 / (1 + loop))
    pole = 10.0 * (1 + loop)
    assert math.isclose(model.psrr_db(p, 1e-3, code), dc, abs_tol=1e-6)
    # the supply gain falls by sqrt(2) at the pole, so the rejection rises by 3.01 dB
    assert math.isclose(model.psrr_db(p, pole, code) - dc, 10 * math.log10(2), abs_tol=1e-4)
    assert math.isclose(model.psrr_db(p, 10 * pole, code) - dc, 10 * math.log10(101), abs_tol=1e-4)


@pytest.mark.parametrize("coupling", [1e-4, -1e-4])
def test_supply_gain_keeps_the_coupling_sign(coupling):
    gain = model.supply_gain(params(supply_coupling=coupling), 1e-3)
    assert math.isclose(gain.real, coupling * 1e4 / 6401, rel_tol=1e-9)
    assert math.isclose(model.psrr_db(params(supply_coupling=coupling), 1e-3),
                        -20 * math.log10(1e-4 * 1e4 / 6401), abs_tol=1e-6)


@pytest.mark.parametrize("f", [1e3, 10e3])
def test_fb_supply_path_inside_the_loop_band(f):
    # loop crossing near 6.4 MHz, so the loop gain is at least 640 here
    p = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=1e9, fb_supply_tau_s=1e-9,
               supply_coupling=0.0)
    gain = model.supply_gain(p, f)
    assert math.isclose(abs(gain), 2 * math.pi * f * 1e-9 / 0.64, rel_tol=2e-3)

    # fb pushed up by the supply pulls VOUT down
    assert gain.imag < 0
    assert abs(gain.real) < 1e-2 * abs(gain)


# gate rail

def test_fb_supply_term_at_the_rail_poles():
    # 1/(1 + j)^2 = -j/2 turns j 2 pi f tau into pi f tau, real and positive
    p = params(fb_supply_tau_s=1e-9, f_rail1_hz=200e3, f_rail2_hz=200e3)
    term = model.fb_supply(p, 200e3)
    assert math.isclose(abs(term), math.pi * 200e3 * 1e-9, rel_tol=1e-9)
    assert math.isclose(math.degrees(cmath.phase(term)), 0.0, abs_tol=1e-4)


def test_fb_supply_term_between_two_rail_poles():
    # at the poles' geometric mean their lags add to 90 degrees and abs(H) = 1/(sqrt(5) sqrt(1.25))
    p = params(fb_supply_tau_s=1e-9, f_rail1_hz=100e3, f_rail2_hz=400e3)
    term = model.fb_supply(p, 200e3)
    assert math.isclose(abs(term), 2 * math.pi * 200e3 * 1e-9 / 2.5, rel_tol=1e-9)
    assert math.isclose(math.degrees(cmath.phase(term)), 0.0, abs_tol=1e-4)


def test_rail_at_its_notch_and_far_above():
    # at the notch only j/Q is left of the numerator
    p = params(f_rail1_hz=100e3, f_rail2_hz=400e3, f_notch_hz=2e6, q_notch=8.0)
    rail = model.gate_rail(p, 2e6)
    assert math.isclose(abs(rail), 1 / 8 / math.sqrt(401 * 26), rel_tol=1e-9)
    assert math.isclose(math.degrees(cmath.phase(rail)),
                        90 - math.degrees(math.atan(20) + math.atan(5)), abs_tol=1e-6)

    # far above every corner the feedthrough's floor f_r1 f_r2/f_n^2 is left
    assert math.isclose(model.gate_rail(p, 1e12).real, 0.01, rel_tol=1e-6)
    assert abs(model.gate_rail(p, 1e12).imag) < 1e-8


def test_rail_attenuation_adds_to_the_psrr():
    # with no core coupling the fb path alone sets the supply gain
    flat = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=1e9, fb_supply_tau_s=1e-9,
                  supply_coupling=0.0)
    railed = params(**{**dataclasses.asdict(flat), "f_rail1_hz": 100e3, "f_rail2_hz": 400e3,
                       "f_notch_hz": 2e6, "q_notch": 8.0})
    rail = abs(model.gate_rail(railed, 1e6))
    assert math.isclose(model.psrr_db(railed, 1e6) - model.psrr_db(flat, 1e6),
                        -20 * math.log10(rail), abs_tol=1e-9)


def rail_response(freqs, f_rail1, f_rail2, f_notch, q_notch):
    p = params(f_rail1_hz=f_rail1, f_rail2_hz=f_rail2, f_notch_hz=f_notch, q_notch=q_notch)
    return [model.gate_rail(p, f) for f in freqs]


RAIL_FREQS = [1e3 * 10 ** (k / 20) for k in range(81)]


@pytest.mark.parametrize("rail", [(160e3, 440e3, 2.1e6, 7.6), (120e3, 320e3, 1.6e6, 7.7),
                                  (100e3, 900e3, 5e6, 0.8)])
def test_rail_fit_gives_back_its_poles_and_notch(rail):
    fitted = model_bench.fit_rail(RAIL_FREQS, rail_response(RAIL_FREQS, *rail))
    for value, expected in zip(fitted, rail):
        assert math.isclose(value, expected, rel_tol=1e-6)


@pytest.mark.parametrize("kick, corner", [(0.39, 180e3), (0.2, 40e3)])
def test_kick_fit_gives_back_its_corner(kick, corner):
    freqs = [1e3 * 10 ** (k / 20) for k in range(70)]
    values = [kick * 1j * f / corner / (1 + 1j * f / corner) for f in freqs]
    fitted = model_bench.fit_kick(freqs, values)
    assert math.isclose(fitted[0], kick, rel_tol=1e-9)
    assert math.isclose(fitted[1], corner, rel_tol=1e-9)


def test_kick_fit_refuses_a_low_pass():
    freqs = [1e3 * 10 ** (k / 20) for k in range(70)]
    with pytest.raises(spice.SpiceError, match="vq against VOUT"):
        model_bench.fit_kick(freqs, [0.4 / (1 + 1j * f / 180e3) for f in freqs])


def test_rail_fit_refuses_three_poles():
    response = [1 / (1 + 1j * f / 200e3) ** 3 for f in RAIL_FREQS]
    with pytest.raises(spice.SpiceError, match="gate rail"):
        model_bench.fit_rail(RAIL_FREQS, response)


# the core's own supply paths

OUTPUT = dict(output_supply_gain=-8e-3, f_output_supply_hz=1.5e6, q_output_supply=0.5,
              f_output_notch_hz=3e6, q_output_notch=1.2)


def test_output_supply_at_its_pair_and_far_above():
    # at the pair only j/Q is left of its denominator, and the notch gives 1 - 1/4 + j/2.4
    p = params(**OUTPUT)
    expected = -8e-3 * (0.75 + 1j / 2.4) / 2j
    assert abs(model.output_supply(p, 1.5e6) - expected) < 1e-12

    # far above, the floor g_0 (f_pair/f_notch)^2
    assert math.isclose(model.output_supply(p, 1e12).real, -2e-3, rel_tol=1e-5)
    assert math.isclose(model.output_supply(p, 1e-3).real, -8e-3, rel_tol=1e-9)


def test_output_supply_passes_the_loop_alone():
    # at 10 kHz 1 + T = 1 + 64000/(1 + 100j), abs 639.98, and the pair is still flat
    p = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=1e9, supply_coupling=0.0, **OUTPUT)
    assert math.isclose(abs(model.supply_gain(p, 10e3)), 8e-3 / 639.98, rel_tol=1e-4)


def test_tail_path_at_low_frequency():
    # 2 fF onto R_fb = 3764.8 Ohm, so fb rises with AVDD and VOUT falls
    p = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=50e6, supply_coupling=0.0,
               c_tail_f=2e-15)
    x = model.tail_supply(p, 1e3)
    assert math.isclose(x.imag, 2 * math.pi * 1e3 * 2e-15 * 3764.8, rel_tol=1e-4)
    assert abs(x.real) < 1e-3 * abs(x)
    gain = model.supply_gain(p, 1e3)
    assert math.isclose(abs(gain), abs(x) / 0.64, rel_tol=1e-3)
    assert gain.imag < 0


def test_tail_and_string_add_at_fb():
    like = dict(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=1e9, supply_coupling=0.0)
    both = params(fb_supply_tau_s=1e-9, c_tail_f=2e-15, **like)
    alone = [params(fb_supply_tau_s=1e-9, **like), params(c_tail_f=2e-15, **like)]
    total = sum(model.supply_gain(q, 10e3) for q in alone)
    assert abs(model.supply_gain(both, 10e3) - total) < 1e-9 * abs(total)


OUTPUT_FREQS = [f for f in RAIL_FREQS if f <= model_bench.OUTPUT_FIT_HZ]


@pytest.mark.parametrize("pair, notch", [((1.5e6, 0.48), (3.2e6, 1.1)), ((1.2e6, 0.55), (2.9e6, 1.3)),
                                         ((400e3, 2.0), (5e6, 0.7))])
def test_output_fit_gives_back_its_pair_and_notch(pair, notch):
    p = params(output_supply_gain=1.0, f_output_supply_hz=pair[0], q_output_supply=pair[1],
               f_output_notch_hz=notch[0], q_output_notch=notch[1])
    fitted = model_bench.fit_output(OUTPUT_FREQS, [model.output_supply(p, f) for f in OUTPUT_FREQS])
    for value, expected in zip(fitted, pair + notch):
        assert math.isclose(value, expected, rel_tol=1e-6)


def test_output_fit_refuses_a_rising_gain():
    response = [(1 + 1j * f / 200e3) ** 2 for f in OUTPUT_FREQS]
    with pytest.raises(spice.SpiceError, match="output stage"):
        model_bench.fit_output(OUTPUT_FREQS, response)


def test_output_fit_refuses_three_poles():
    response = [1 / (1 + 1j * f / 200e3) ** 3 for f in OUTPUT_FREQS]
    with pytest.raises(spice.SpiceError, match="output stage"):
        model_bench.fit_output(OUTPUT_FREQS, response)


def test_supply_split_gives_back_each_path():
    # a core like the buffer's: A s_in and g through the open-loop output, 1.6 fF from the tail
    p = params(a0=1.6e5, f_p1_hz=58.0, f_p2_hz=50e6, supply_coupling=-5e-5, **OUTPUT)
    freqs = numpy.array(RAIL_FREQS)
    gain = numpy.array([model.core_gain(p, f) for f in freqs])
    supply = gain * -5e-5 + numpy.array([model.output_supply(p, f) for f in freqs])
    tail = 2j * math.pi * freqs * 1.6e-15
    split = model_bench.supply_split(freqs, gain, supply, tail)

    assert math.isclose(split["supply_coupling"], -5e-5, rel_tol=1e-4)
    assert math.isclose(split["c_tail_f"], 1.6e-15, rel_tol=1e-9)
    for name, value in OUTPUT.items():
        assert math.isclose(split[name], value, rel_tol=1e-3), name


# noise

WIDE_LOOP = dict(a0=1e6, f_p1_hz=1e5, f_p2_hz=1e14, f_fb_hz=1e14)

# 4kT at 300.15 K times the source, the string's two parts in parallel and the tree
RESISTORS = 4 * 1.380649e-23 * 300.15 * (1000 + 4320 * 7680 / 12000 + 1000)


def test_white_noise_integral():
    expected = math.sqrt(1e-16 + RESISTORS) / 0.64 * math.sqrt(10e6 - 100)
    assert math.isclose(model.noise_rms(params(**WIDE_LOOP)), expected, rel_tol=5e-3)
    assert math.isclose(model.noise_rms(params(**WIDE_LOOP), 1e3, 1e5),
                        math.sqrt(1e-16 + RESISTORS) / 0.64 * math.sqrt(1e5 - 1e3), rel_tol=5e-3)


def test_flicker_noise_integral():
    # a 1 THz corner buries the white floor and the resistors a million times over
    p = params(f_corner_hz=1e12, **WIDE_LOOP)
    expected = math.sqrt(1e-16 * 1e12 * math.log(10e6 / 100)) / 0.64
    assert math.isclose(model.noise_rms(p), expected, rel_tol=5e-3)


def test_noise_density_below_the_corner():
    p = params(f_corner_hz=1e4, **WIDE_LOOP)
    expected = math.sqrt(1e-16 * (1 + 1e4 / 1e3) + RESISTORS) / 0.64
    assert math.isclose(model.noise_density(p, 1e3), expected, rel_tol=1e-5)


@pytest.mark.parametrize("f", [100.0, 1e3, 1e4])
def test_flicker_slope_steeper_than_one_over_f(f):
    # (1e4/f)^1.5 is 1000, 31.6 and 1 at the three points
    p = params(f_corner_hz=1e4, flicker_slope=1.5, **WIDE_LOOP)
    expected = math.sqrt(1e-16 * (1 + (1e4 / f) ** 1.5) + RESISTORS) / 0.64
    assert math.isclose(model.noise_density(p, f), expected, rel_tol=1e-5)


def densities(white, corner, slope, freqs):
    return [(f, white ** 2 * (1 + (corner / f) ** slope)) for f in freqs]


@pytest.mark.parametrize("corner, slope", [(47e3, 1.14), (80e3, 1.0), (5e3, 0.8)])
def test_flicker_fit_gives_back_its_slope(corner, slope):
    points = densities(15e-9, corner, slope, [1e3, 10 ** 4.5, 1e6])
    white, fitted_corner, fitted_slope = model_bench.fit_flicker(points)
    assert math.isclose(white, 15e-9, rel_tol=1e-9)
    assert math.isclose(fitted_corner, corner, rel_tol=1e-9)
    assert math.isclose(fitted_slope, slope, rel_tol=1e-9)


def test_flicker_fit_refuses_a_rising_density():
    points = [(1e3, 1e-15), (10 ** 4.5, 2e-15), (1e6, 1e-16)]
    with pytest.raises(spice.SpiceError, match="does not fall"):
        model_bench.fit_flicker(points)


def test_flicker_fit_refuses_a_slope_out_of_range():
    points = densities(15e-9, 1e5, 3.0, [1e3, 10 ** 4.5, 1e6])
    with pytest.raises(spice.SpiceError, match="outside 0.5..2"):
        model_bench.fit_flicker(points)


# settling

# loop crossing at 6.4 MHz and two poles at 1 GHz, which raise the closed-loop pole by a factor
# 1 + W (tau_2 + tau_fb), 1.3 %
ONE_POLE = dict(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=1e9)
CROSSING = 2 * math.pi * 1e5 * 100 * 0.64
W_LOOP = CROSSING * (1 + CROSSING * 2 / (2 * math.pi * 1e9))


def test_one_pole_settling():
    expected = math.log(0.3 / 1e-3) / W_LOOP
    assert math.isclose(model.settling_s(params(**ONE_POLE)), expected, rel_tol=2e-3)


@pytest.mark.parametrize("up, down", [(2e6, 5e6), (5e6, 2e6)])
def test_slew_takes_the_slower_rate(up, down):
    # slew at 2 V/us until the loop can follow, then settle linearly from there
    linear = 2e6 / W_LOOP
    expected = (0.3 - linear) / 2e6 + math.log(linear / 1e-3) / W_LOOP
    p = params(slew_up_v_per_s=up, slew_down_v_per_s=down, **ONE_POLE)
    assert math.isclose(model.settling_s(p), expected, rel_tol=2e-3)


def test_output_rate_limit_from_the_lag():
    # w2 = 2 pi 100 MHz, so 10 V/us leaves a linear lag of 15.9 mV
    w2 = 2 * math.pi * 1e8
    linear = params(f_p2_hz=1e8, slew_up_v_per_s=10e6, rise_lag_v=10e6 / w2)
    assert model.output_rate_limit(linear) == math.inf
    limit = model.output_rate_limit(params(f_p2_hz=1e8, slew_up_v_per_s=10e6, rise_lag_v=0.05))
    assert math.isclose(w2 * 0.05 / (1 + w2 * 0.05 / limit), 10e6, rel_tol=1e-12)


def test_lag_carries_the_output_past_its_final_value():
    # a loop like the buffer's: with VOUT held back while slewing, the stage slews on until fb is
    # near VIN, and VOUT then overshoots
    like = dict(a0=2e5, f_p1_hz=60.0, f_p2_hz=75e6, f_fb_hz=50e6, slew_up_v_per_s=10e6,
                slew_down_v_per_s=10e6)
    low, high = 1.0, 1.0 + 0.3 * 0.64
    peaks = []
    for lag in (1e-12, 0.1):
        p = params(rise_lag_v=lag, **like)
        _, vout = model.loop_transient(p, high, model.at_rest(p, low), 300e-9)
        peaks.append(vout.max() - model.at_rest(p, high)[1])
    assert peaks[0] < 1e-4 < 1e-3 < peaks[1]


def test_rail_tail_after_a_step():
    # a loop crossing at 64 MHz holds (beta - k_t) VOUT + k_t z at VIN, so VOUT is left
    # k_t/(beta - k_t) of the step high, and that decays at w_k beta/(beta - k_t) as z follows
    fast = dict(a0=1e5, f_p1_hz=1e3, f_p2_hz=1e9, f_fb_hz=1e9)
    p = params(rail_kick=0.4, f_kick_hz=200e3, fb_supply_tau_s=1.2e-9, **fast)
    kick = 0.4 * 1.2e-9 * 2 * math.pi * 200e3
    assert math.isclose(model.kick_gain(p), kick, rel_tol=1e-12)
    low, high = 1.0, 1.0 + 0.3 * (0.64 + 1e-5)
    t, vout = model.loop_transient(p, high, model.at_rest(p, low), 600e-9)
    final = model.at_rest(p, high)[1]
    step = final - model.at_rest(p, low)[1]
    rate = 2 * math.pi * 200e3 * 0.64 / (0.64 - kick)
    # within 1 %, the loop's own lag
    for time in (400e-9, 600e-9):
        tail = kick / (0.64 - kick) * step * math.exp(-rate * time)
        assert math.isclose(numpy.interp(time, t, vout) - final, tail, rel_tol=1e-2)


def test_wake_is_the_chain_and_the_output():
    chain = dict(restart_s=50e-9, bn_swing_v=1.0, bn_rate_v_per_s=4e6, bp_swing_v=1.2,
                 bp_rate_v_per_s=2e6, sink_swing_v=0.5, sink_rate_v_per_s=1e6)
    p = params(**chain, **ONE_POLE)
    assert math.isclose(model.bias_chain_s(p), 50e-9 + 250e-9 + 600e-9 + 500e-9, rel_tol=1e-12)
    # VOUT rises from AVSS to 1.5625 V without slewing
    output = math.log(1.5625 / 1e-3) / W_LOOP
    assert math.isclose(model.wake_s(p), 1.4e-6 + output, rel_tol=2e-3)


def test_unsettled_loop_is_refused():
    p = params(**ONE_POLE)
    with pytest.raises(model.ParamError, match="does not settle"):
        model.settling_s(p, t_end=50e-9)


def test_pole_too_fast_for_the_step_is_refused():
    with pytest.raises(model.ParamError, match="too fast"):
        model.settling_s(params())


# closed loop with the input's feedforward

def test_without_input_capacitance_fb_follows_the_string():
    p = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=50e6)
    assert abs(model.fb_ratio(p, 15e6) - model.feedback(p, 15e6)) < 1e-12


def test_input_feedforward_at_low_frequency():
    # 100 fF on R_fb = 4320 * 7680 / 12000 + 1000 = 3764.8 Ohm
    p = params(a0=1e5, f_p1_hz=100.0, f_p2_hz=1e9, f_fb_hz=50e6, c_in_f=100e-15)
    x = model.input_feedforward(p, 1e3)
    assert math.isclose(x.imag, 2 * math.pi * 1e3 * 100e-15 * 3764.8, rel_tol=1e-3)

    # deep inside the loop VOUT/VIN is 1/beta, so fb carries beta x_in on top of the string
    extra = model.fb_ratio(p, 1e3) - model.feedback(p, 1e3)
    assert abs(extra - 0.64 * x) < 1e-3 * abs(x)
    assert math.isclose(abs(model.closed_loop_gain(p, 1e3)), 1 / 0.64, rel_tol=1e-3)


# stability

def test_phase_margin_with_the_crossing_on_the_second_pole():
    # |T| = 1 at f_p2 = 10 MHz takes 45 degrees from each pole, less atan(1e-5) from the first
    a0 = math.sqrt((1 + 1e10) * 2) / 0.64
    p = params(a0=a0, f_p1_hz=100.0, f_p2_hz=1e7, f_fb_hz=1e17)
    assert math.isclose(model.phase_margin_deg(p), 45.0 + math.degrees(1e-5), abs_tol=1e-6)


@pytest.mark.parametrize("a0, f_p1, f_p2", [(2e5, 60.0, 70e6), (1e4, 1e3, 5e6)])
def test_two_pole_phase_margin(a0, f_p1, f_p2):
    # (1 + x/f_p1^2)(1 + x/f_p2^2) = (0.64 a0)^2 solved for x = f_u^2
    a, b, loop = f_p1 ** 2, f_p2 ** 2, 0.64 * a0
    linear = 1 / a + 1 / b
    crossing = math.sqrt((-linear + math.sqrt(linear ** 2 + 4 * (loop ** 2 - 1) / (a * b))) * a * b / 2)
    expected = 180 - math.degrees(math.atan(crossing / f_p1) + math.atan(crossing / f_p2))
    p = params(a0=a0, f_p1_hz=f_p1, f_p2_hz=f_p2, f_fb_hz=1e17)
    assert math.isclose(model.phase_margin_deg(p), expected, abs_tol=1e-6)


def test_unstable_loop_has_a_negative_margin():
    # the fb pole and the second pole both at 1 MHz, crossing at 10 MHz
    a0 = math.sqrt((1 + 1e10) * 101 ** 2) / 0.64
    p = params(a0=a0, f_p1_hz=100.0, f_p2_hz=1e6, f_fb_hz=1e6)
    expected = 180 - math.degrees(math.atan(1e5) + 2 * math.atan(10))
    assert expected < -78
    assert math.isclose(model.phase_margin_deg(p), expected, abs_tol=1e-6)


# parameter records

def test_record_is_read_with_its_grid():
    p, grid = model.load(CASES / "model_good.json")
    assert p.a0 == 2e5 and p.vos_v == -8e-5 and p.slew_up_v_per_s == 9.5e6
    assert [(point["temp_c"], point["vdd_v"]) for point in grid] == [(-40, 3.0), (85, 3.6)]

    hot = model.at_point(p, grid[1])
    assert (hot.temp_c, hot.a0, hot.r_unit_ohm) == (85, 1.3e5, 9.9)
    assert hot.f_p1_hz == p.f_p1_hz


def good_record():
    return json.loads((CASES / "model_good.json").read_text())


def without(fields, name):
    return {key: value for key, value in fields.items() if key != name}


def set_param(name, value):
    def change(record):
        record["params"][name] = value
    return change


def drop_param(name):
    def change(record):
        record["params"] = without(record["params"], name)
    return change


def change_grid(record):
    record["grid"][0] = without(record["grid"][0], "a0")


# each variant is the good record with one fault, written by the test
@pytest.mark.parametrize("change, says", [
    (drop_param("a0"), "parameter a0 is missing"),
    (set_param("gain_db", 106.0), "unknown parameters: gain_db"),
    (set_param("a0", "200000"), "a0 is not a number"),
    (set_param("vin_v", True), "vin_v is not a number"),
    (set_param("vos_v", math.nan), "vos_v is not finite"),
    (set_param("f_p1_hz", math.inf), "f_p1_hz is not finite"),
    (set_param("a0", 2 * 10 ** 400), "a0 is not finite"),
    (set_param("r_unit_ohm", 0.0), "r_unit_ohm must be positive"),
    (set_param("r_source_ohm", -1000.0), "r_source_ohm must be positive"),
    (set_param("r_unit_ohm", 130.0), "must stay positive"),
    (set_param("r_bottom0_ohm", 12000.0), "must be below r_total_ohm"),
    (drop_param("f_rail1_hz"), "parameter f_rail1_hz is missing"),
    (set_param("f_rail3_hz", 1e6), "unknown parameters: f_rail3_hz"),
    (set_param("f_rail2_hz", "440e3"), "f_rail2_hz is not a number"),
    (set_param("q_notch", math.nan), "q_notch is not finite"),
    (set_param("f_notch_hz", math.inf), "f_notch_hz is not finite"),
    (set_param("f_rail1_hz", 0.0), "f_rail1_hz must be positive"),
    (set_param("f_rail2_hz", -440e3), "f_rail2_hz must be positive"),
    (set_param("q_notch", -7.5), "q_notch must be positive"),
    (set_param("f_notch_hz", 200e3), "floor f_rail1_hz f_rail2_hz/f_notch_hz"),
    (drop_param("output_supply_gain"), "parameter output_supply_gain is missing"),
    (set_param("q_output_supply", 0.0), "q_output_supply must be positive"),
    (set_param("f_output_notch_hz", -3e6), "f_output_notch_hz must be positive"),
    (set_param("c_tail_f", -1.5e-15), "c_tail_f must be positive"),
    (drop_param("rise_lag_v"), "parameter rise_lag_v is missing"),
    (set_param("rail_kick", -0.1), "rail_kick must not be negative"),
    (set_param("restart_s", -1e-9), "restart_s must not be negative"),
    (set_param("sink_rate_v_per_s", 0.0), "sink_rate_v_per_s must be positive"),
    (set_param("flicker_slope", math.nan), "flicker_slope is not finite"),
    (change_grid, "parameter a0 is missing"),
    (lambda record: record.update(grid={"temp_c": 27}), "'grid' is not a list"),
    (lambda record: record.pop("grid"), "exactly 'params' and 'grid'"),
    (lambda record: record.update(grid=[]), "'grid' is empty"),
    (lambda record: record["grid"][1].update(vdd_v=0.0), "vdd_v must be positive"),
])
def test_refused_records(tmp_path, change, says):
    record = good_record()
    change(record)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ParamError, match=says):
        model.load(path)


def test_refused_files(tmp_path):
    with pytest.raises(model.ParamError, match="not a readable record"):
        model.load(CASES / "model_not_json.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text((CASES / "model_good.json").read_text()[:200])
    with pytest.raises(model.ParamError, match="not a readable record"):
        model.load(truncated)
    with pytest.raises(model.ParamError, match="cannot read"):
        model.load(tmp_path / "absent.json")


@pytest.mark.parametrize("record", [None, [], "params"])
def test_record_that_is_not_a_mapping(record):
    with pytest.raises(model.ParamError, match="not a mapping"):
        model.from_dict(record)
