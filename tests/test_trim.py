import math
import subprocess
import sys
from pathlib import Path

import pytest

from refbuf import trim

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(case):
    """Run the procedure as the tester does: a process, its output and exit code."""
    p = subprocess.run([sys.executable, "-m", "refbuf.trim", str(CASES / case)],
                       capture_output=True, text=True, cwd=ROOT)
    return p.returncode, p.stdout, p.stderr


def figures(stdout):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in stdout.splitlines())}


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


def test_span_inside_its_tolerance_is_trimmed():
    # 6.10 %: inside 6.0 % +- 0.15 %
    rc, out, err = run("span_inside_tolerance.csv")
    assert rc == 0, err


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
    ("nonfinite_nan.csv", "not finite"),
    ("nonfinite_inf.csv", "not finite"),
    ("wrong_code.csv", "is not 0 or 63"),
    ("v63_not_above_v0.csv", "must exceed"),
    ("v63_equal_v0.csv", "must exceed"),
    ("span_too_small.csv", "outside 6.0 %"),
    ("span_too_large.csv", "outside 6.0 %"),
    ("span_just_outside.csv", "outside 6.0 %"),
    ("target_below_span.csv", "outside the trim range"),
    ("target_above_span.csv", "outside the trim range"),
])
def test_refused_parts_and_files(case, says):
    rc, out, err = run(case)
    assert rc != 0
    assert out == ""
    assert says in err
