import json
import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from refbuf import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(case, *options):
    """Run the procedure as the tester does: a process, its output and exit code."""
    p = subprocess.run([sys.executable, "-m", "refbuf.trim", str(CASES / case), *options],
                       capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


def readings(case):
    """V0 and V63 of a case file, read here without the procedure."""
    rows = (CASES / case).read_text(encoding="utf-8").split()[1:]
    values = dict(row.split(",") for row in rows)
    return float(values["0"]), float(values["63"])


def law(code, v0, v63):
    """VOUT at a code by the ratio law, written out again here."""
    return v0 / (1 - code * (1 - v0 / v63) / 63)


def end_offset_and_half_step(case, end):
    """How far 1.5 V lies outside the span at one end, and half of that end's step."""
    v0, v63 = readings(case)
    if end == 0:
        return v0 - 1.5, (law(1, v0, v63) - v0) / 2
    return 1.5 - v63, (v63 - law(62, v0, v63)) / 2


def test_synthetic_part_with_known_code():
    # Readings made by the ratio law with the designed span and a part whose exact code is 41.
    rc, out, err = run("known_code41_low_first.csv")
    assert rc == 0, err
    f = figures(out)
    assert f["code"] == 41
    assert abs(f["predicted_error_mv"]) < 0.01


def test_known_code_near_the_top_of_the_range():
    rc, out, err = run("known_code3.csv")
    assert rc == 0, err
    assert figures(out)["code"] == 3


def test_unequal_readings_in_both_orders_give_one_code():
    a = run("known_code41_low_first.csv")
    b = run("known_code41_high_first.csv")
    assert a[0] == 0 and b[0] == 0
    assert figures(a[1]) == figures(b[1])


def span_of(case):
    v0, v63 = readings(case)
    return (v63 / v0 - 1) * 100


@pytest.mark.parametrize("case, span", [("span_inside_tolerance.csv", 6.10),
                                        ("span_mismatch_mean.csv", 5.96),
                                        ("span_just_inside_low.csv", 5.83),
                                        ("span_just_inside_high.csv", 6.13)])
def test_span_inside_the_window_is_trimmed(case, span):
    assert span_of(case) == pytest.approx(span, abs=1e-4)
    rc, out, err = run(case)
    assert rc == 0, err
    assert 0 <= figures(out)["code"] <= 63


@pytest.mark.parametrize("case, span", [("span_just_outside.csv", 5.80),
                                        ("span_just_outside_high.csv", 6.16),
                                        ("span_one_width_low.csv", 5.51),
                                        ("span_one_width_high.csv", 6.29),
                                        ("span_stuck_trim2.csv", 5.5816)])
def test_span_outside_the_window_is_refused_though_the_target_is_in_range(case, span):
    v0, v63 = readings(case)
    assert span_of(case) == pytest.approx(span, abs=1e-4)
    assert v0 < 1.5 < v63
    rc, out, err = run(case)
    assert rc == 2
    assert out == ""
    assert f"span {span:.3f} % lies outside 5.82 .. 6.14 %" in err


def span_refusals(case):
    """Parts at each of the case's spans read with its noise, and the fraction refused at each."""
    content = json.loads((CASES / case).read_text())
    rng = numpy.random.default_rng(content["seed"])
    noise_v = content["reading_noise_uv"] * 1e-6
    v0 = content["v0_v"]
    fractions = []
    for span in content["spans_pct"]:
        noise = rng.standard_normal((content["parts"], 2)) * noise_v
        refused = 0
        for n0, n63 in noise:
            try:
                trim.choose(v0 + n0, v0 * (1 + span / 100) + n63)
            except trim.TrimError as error:
                assert "span" in str(error)
                refused += 1
        fractions.append(refused / content["parts"])
    return content, fractions


def test_simulated_parts_read_with_300_uvrms_are_not_refused():
    # spans of the corners and mismatch samples widened by 4 sigma of their spread
    content, fractions = span_refusals("span_parts_at_simulated_extremes.json")
    assert content["spans_pct"] == [5.94, 6.02]
    assert all(fraction < 1e-3 for fraction in fractions)


def test_refusals_one_sigma_inside_either_edge():
    # one sigma of the measured span (0.03 % for 300 uVrms on each reading) inside the window
    content, fractions = span_refusals("span_parts_one_sigma_inside_edges.json")
    v0 = content["v0_v"]
    for span, fraction in zip(content["spans_pct"], fractions):
        sigma = 100 * content["reading_noise_uv"] * 1e-6 * math.hypot(1, 1 + span / 100) / v0
        inside = min(span - trim.SPAN_LOW_PCT, trim.SPAN_HIGH_PCT - span)
        assert inside / sigma == pytest.approx(1.0, abs=0.01)
        expected = 0.5 * math.erfc(inside / sigma / math.sqrt(2))
        assert fraction == pytest.approx(expected, rel=0.08)


def test_ratio_law_is_not_a_straight_line():
    # a chord through codes 0 and 63 is about 1.4 mV off at mid-code, so the law must keep
    # its end points and bow away from the chord
    v0, v63 = 1.455, 1.455 * 1.06
    r = trim.step_ratio(v0, v63)
    assert math.isclose(trim.vout_at(63, v0, r), v63, rel_tol=1e-12)
    chord = v0 + (v63 - v0) * 32 / 63
    assert 1.0e-3 < chord - trim.vout_at(32, v0, r) < 2.0e-3


def test_every_code_is_reachable_and_error_within_half_a_step():
    r = (1 - 1 / 1.06) / 63
    for k in range(64):
        # the target lies 0.3 of a step above code k (below it at the top code)
        v0 = 1.5 * (1 - (k + (0.3 if k < 63 else -0.3)) * r)
        code, _, err = trim.choose(v0, v0 * 1.06)
        assert code == k
        step = trim.vout_at(k + 1, v0, r) - trim.vout_at(k, v0, r)
        assert abs(err) <= 0.5 * step


@pytest.mark.parametrize("case, says", [
    ("garbled.csv", "not a readable CSV"),
    ("garbled_fields.csv", "expected two fields"),
    ("missing_code63.csv", "no reading for code 63"),
    ("duplicate_code0.csv", "a second reading for code 0"),
    ("nonfinite_nan.csv", "'nan' is not a number"),
    ("nonfinite_inf.csv", "'inf' is not a number"),
    ("reading_overflow.csv", "1e999 is not finite"),
    ("reading_digit_separator.csv", "'1_455' is not a number"),
    ("reading_with_unit.csv", "'1.455 V' is not a number"),
    ("reading_trailing_text.csv", "'1.531429 x' is not a number"),
    ("reading_arabic_indic_digits.csv", "is not a number"),
    ("reading_fullwidth_digits.csv", "is not a number"),
    ("reading_hex.csv", "'0x1.71cp+0' is not a number"),
    ("code_digit_separator.csv", "code '6_3' is not a whole number"),
    ("code_fullwidth_digits.csv", "is not a whole number"),
    ("wrong_code.csv", "is not 0 or 63"),
    ("v63_not_above_v0.csv", "must exceed"),
    ("v63_equal_v0.csv", "must exceed"),
    ("span_too_small.csv", "outside 5.82 .. 6.14 %"),
    ("span_too_large.csv", "outside 5.82 .. 6.14 %"),
    ("target_below_span.csv", "outside the trim range"),
    ("target_above_span.csv", "outside the trim range"),
    ("target_below_span_beyond_half_step.csv", "outside the trim range"),
    ("target_above_span_beyond_half_step.csv", "outside the trim range"),
])
def test_refused_parts_and_files(case, says):
    rc, out, err = run(case)
    assert rc != 0
    assert out == ""
    assert says in err


@pytest.mark.parametrize("case, end", [("target_below_span_within_half_step.csv", 0),
                                       ("target_above_span_within_half_step.csv", 63)])
def test_target_outside_the_span_by_less_than_half_a_step_trims_to_the_end_code(case, end):
    offset, half_step = end_offset_and_half_step(case, end)
    assert 0 < offset < half_step
    rc, out, err = run(case)
    assert rc == 0, err
    f = figures(out)
    assert f["code"] == end
    assert f["predicted_error_mv"] == pytest.approx(offset * 1e3 * (1 if end == 0 else -1), abs=1e-4)


@pytest.mark.parametrize("case, end", [("target_below_span_beyond_half_step.csv", 0),
                                       ("target_above_span_beyond_half_step.csv", 63)])
def test_cases_beyond_half_a_step_lie_within_one_step(case, end):
    # the refusals above are then set by the half step, not by the whole one
    offset, half_step = end_offset_and_half_step(case, end)
    assert half_step < offset < 2 * half_step


def test_byte_order_mark_before_the_header_is_accepted():
    assert (CASES / "bom_header.csv").read_bytes().startswith(b"\xef\xbb\xbf")
    rc, out, err = run("bom_header.csv")
    assert rc == 0, err
    assert figures(out) == figures(run("known_code41_low_first.csv")[1])


def test_other_scripts_digits_are_read_as_numbers_by_python():
    # the cases refused above would otherwise pass as good readings and codes
    assert float("\u0661.\u0664\u0664\u0664\u0667\u0664\u0664") == 1.444744
    assert float("\uff11.\uff15\uff13\uff11\uff14\uff12\uff19") == 1.531429
    assert int("\uff16\uff13") == int("6_3") == 63
    assert float("1_455") == 1455.0


def test_reading_noise_gives_the_sigma_of_the_law_at_the_chosen_code():
    v0, v63 = readings("reading_noise_code20.csv")
    rc, out, err = run("reading_noise_code20.csv", "--reading-noise-uv", "300")
    assert rc == 0, err
    f = figures(out)
    assert f["code"] == 20

    # each reading's noise through the law's slope at code 20, taken numerically
    step = 1e-6
    slope_v0 = (law(20, v0 + step, v63) - law(20, v0 - step, v63)) / (2 * step)
    slope_v63 = (law(20, v0, v63 + step) - law(20, v0, v63 - step)) / (2 * step)
    sigma_mv = 300e-3 * math.hypot(slope_v0, slope_v63)
    assert 0.2 < sigma_mv < 0.25
    assert f["predicted_error_sigma_mv"] == pytest.approx(sigma_mv, abs=1e-4)


def test_reading_noise_at_an_end_code_is_that_reading_alone():
    rc, out, err = run("target_below_span_within_half_step.csv", "--reading-noise-uv", "300")
    assert rc == 0, err
    assert figures(out)["predicted_error_sigma_mv"] == 0.3


def test_reading_noise_defaults_to_zero():
    rc, out, err = run("known_code41_low_first.csv")
    assert rc == 0, err
    assert figures(out)["predicted_error_sigma_mv"] == 0.0


@pytest.mark.parametrize("noise", ["-1", "nan", "inf"])
def test_reading_noise_must_be_finite_and_not_negative(noise):
    rc, out, err = run("known_code41_low_first.csv", "--reading-noise-uv", noise)
    assert rc == 2
    assert out == ""


def test_readings_in_mv_are_refused_as_not_in_volts():
    rc, out, err = run("readings_in_mv.csv")
    assert rc == 2
    assert out == ""
    assert "reading 1456.914 lies outside -0.5 .. 4.1 V: readings must be VOUT in volts" in err
    assert "trim range" not in err


def test_readings_in_mv_are_a_part_that_trims_when_read_in_volts():
    v0, v63 = readings("readings_in_mv.csv")
    code, _, err = trim.choose(v0 / 1000, v63 / 1000)
    assert 0 < code < 63
    assert abs(err) < 1e-3


@pytest.mark.parametrize("v0, v63, says", [("0.000", "0.000", "must exceed"),
                                           ("-0.002", "0.001", "must exceed"),
                                           ("3.600", "3.600", "must exceed"),
                                           ("1.300", "1.378", "outside the trim range")])
def test_dead_stuck_and_far_off_parts_keep_their_own_reason(tmp_path, v0, v63, says):
    # a pin between its rails is never refused as a reading in the wrong unit
    path = tmp_path / "part.csv"
    path.write_text(f"code,vout_v\n0,{v0}\n63,{v63}\n")
    p = subprocess.run([sys.executable, "-m", "refbuf.trim", str(path)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2
    assert says in p.stderr
    assert "in volts" not in p.stderr


@pytest.mark.parametrize("noise, says", [("1_0", "'1_0' is not a number"),
                                         ("1e9", "1e9 uV exceeds the 300 uV that the span window"),
                                         ("301", "301 uV exceeds the 300 uV that the span window"),
                                         ("7e2", "7e2 uV exceeds the 300 uV"),
                                         ("0x10", "'0x10' is not a number"),
                                         ("\uff13\uff10\uff10", "is not a number"),
                                         ("", "'' is not a number")])
def test_reading_noise_must_be_a_plain_decimal_within_the_window_noise(noise, says):
    rc, out, err = run("known_code41_low_first.csv", "--reading-noise-uv", noise)
    assert rc == 2
    assert out == ""
    assert says in err
    assert "sigma" not in err


def test_reading_noise_bound_is_the_noise_of_the_span_window():
    for case in ("span_parts_at_simulated_extremes.json", "span_parts_one_sigma_inside_edges.json"):
        assert json.loads((CASES / case).read_text())["reading_noise_uv"] == trim.NOISE_MAX_UV
    rc, out, err = run("known_code41_low_first.csv", "--reading-noise-uv", "300")
    assert rc == 0, err
    assert 0.2 < figures(out)["predicted_error_sigma_mv"] < 0.25


def test_reading_noise_bound_lies_well_inside_half_a_step():
    # at half a step the noise would outweigh the trim's own error
    v0, v63 = readings("known_code41_low_first.csv")
    step_mv = (law(42, v0, v63) - law(41, v0, v63)) * 1e3
    assert 1.35 < step_mv < 1.45
    assert trim.NOISE_MAX_UV * 1e-3 < step_mv / 4


@pytest.mark.parametrize("target", ["1.5_0", "\uff11.5", "inf"])
def test_target_must_be_a_plain_decimal(target):
    rc, out, err = run("known_code41_low_first.csv", "--target", target)
    assert rc == 2
    assert out == ""
    assert "is not a number" in err
