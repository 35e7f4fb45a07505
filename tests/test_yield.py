import json
import math
from pathlib import Path

import numpy
import pytest

from refbuf import model, trim, trim_bench, yield_

CASES = Path(__file__).parent / "cases"

# the model's good record with the string, offset and gain that the trim sees
PARAMS = dict(json.loads((CASES / "model_good.json").read_text())["params"], temp_c=27.0, vin_v=1.0,
              r_total_ohm=11000.0, r_bottom0_ohm=7550.0, r_unit_ohm=6.78, a0=200000.0,
              vos_v=-80e-6)
LIMIT_V = 3e-3


def record(vos_v=-80e-6, bottom_ratio=7550.0 / 11000.0, unit_ratio=6.78 / 11000.0, drift_v_per_c=0.0):
    """A model record whose offset moves by drift_v_per_c from its value at 27 C."""
    r_total = PARAMS["r_total_ohm"]
    grid = [dict(temp_c=t, vdd_v=v, vos_v=vos_v + drift_v_per_c * (t - 27), a0=PARAMS["a0"],
                 r_total_ohm=r_total, r_bottom0_ohm=bottom_ratio * r_total,
                 r_unit_ohm=unit_ratio * r_total)
            for t in trim_bench.TEMPS for v in trim_bench.SUPPLIES]
    params = dict(PARAMS, vos_v=vos_v, r_bottom0_ohm=bottom_ratio * r_total,
                  r_unit_ohm=unit_ratio * r_total)
    return dict(params=params, grid=grid)


def write(folder, run, content):
    path = yield_.record_path(folder, run)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))


def make_records(tmp_path, spread_v=1e-6, spread_ratio=1e-7, samples=16, corners=yield_.CORNERS):
    """Four corners alike and samples spread about them by the given amounts, alternating in sign."""
    for name in corners:
        write(tmp_path / "corners", name, record())
    for number in range(1, samples + 1):
        sign = 1 if number % 2 else -1
        scale = sign * (1 + number / samples)
        write(tmp_path / "mismatch", f"tt_sample_{number}",
              record(vos_v=-80e-6 + scale * spread_v,
                     bottom_ratio=7550.0 / 11000.0 + scale * spread_ratio,
                     unit_ratio=6.78 / 11000.0 + scale * spread_ratio / 100.0 * (number % 3 - 1)))
    return tmp_path


def unit_ratio_for_span(bottom_ratio, span_pct):
    """R_u/R_tot that gives R_b0/(R_b0 - 63 R_u) - 1 = span_pct."""
    span = span_pct / 100.0
    return bottom_ratio * span / ((1.0 + span) * trim.CODE_MAX)


def case_record(entry):
    """A record from a case entry: its span, offset and shift of R_b0/R_tot."""
    bottom_ratio = 7550.0 / 11000.0 * (1.0 + entry["bottom_ppm"] * 1e-6)
    return record(vos_v=entry["vos_uv"] * 1e-6, bottom_ratio=bottom_ratio,
                  unit_ratio=unit_ratio_for_span(bottom_ratio, entry["span_pct"]))


def case_records(tmp_path, case):
    """Four corners alike and the case's mismatch samples, written as model records."""
    content = json.loads((CASES / case).read_text())
    for name in yield_.CORNERS:
        write(tmp_path / "corners", name, case_record(content["corner"]))
    for number, entry in enumerate(content["samples"], start=1):
        write(tmp_path / "mismatch", f"tt_sample_{number}", case_record(entry))
    return tmp_path, numpy.array([entry["span_pct"] for entry in content["samples"]])


def phi(z):
    return 0.5 * math.erfc(-z / math.sqrt(2.0))


def nominal_points(content):
    return [model.at_point(model.from_dict(content["params"]),
                           {**point, "temp_c": float(point["temp_c"])})
            for point in sorted(content["grid"], key=lambda p: yield_.POINTS.index(
                (float(p["temp_c"]), float(p["vdd_v"]))))]


def test_nominal_part_trims_to_the_best_code_with_the_model_error():
    content = record(drift_v_per_c=2e-6)
    points = nominal_points(content)
    result = yield_.corner_run(points, numpy.zeros((2, len(points), 3)), numpy.zeros((2, 2)))

    at_trim = points[yield_.POINTS.index(yield_.TRIM_AT)]
    best = min(range(64), key=lambda k: abs(model.vout_v(at_trim, k) - trim.TARGET_V))
    assert list(result["codes"]) == [best, best]

    worst = max(abs(model.vout_v(p, best) - trim.TARGET_V) for p in points)
    assert result["error"] == pytest.approx([worst, worst], abs=1e-12)
    assert worst > 0.1e-3


def test_worst_is_found_at_either_end_of_the_range():
    # the same drift either way round: the worst sits at -40 C in one, at 85 C in the other
    errors = []
    for drift in (3e-6, -3e-6):
        points = nominal_points(record(drift_v_per_c=drift))
        result = yield_.corner_run(points, numpy.zeros((1, len(points), 3)), numpy.zeros((1, 2)))
        errors.append(result["error"][0])
    assert errors[0] > 0.15e-3 and errors[1] > 0.15e-3
    assert errors[0] != pytest.approx(errors[1], abs=1e-6)


def test_tiny_spreads_give_full_yield(tmp_path):
    folder = make_records(tmp_path)
    figures = yield_.run(folder, 500, 1, 0.0, LIMIT_V)
    for result in figures["corners"].values():
        assert result["passed"] == 500
        assert result["refused"] == {}
    assert figures["samples"] == 16


def test_huge_spreads_lose_parts(tmp_path):
    folder = make_records(tmp_path, spread_v=40e-3, spread_ratio=5e-3)
    figures = yield_.run(folder, 500, 1, 0.0, LIMIT_V)
    for result in figures["corners"].values():
        assert result["passed"] < 300
        assert sum(result["refused"].values()) > 200


def test_fixed_seed_repeats_and_another_seed_differs(tmp_path):
    folder = make_records(tmp_path, spread_v=20e-3, spread_ratio=2e-3)
    first = yield_.run(folder, 300, 7, 50e-6, LIMIT_V)["corners"]["tt"]
    again = yield_.run(folder, 300, 7, 50e-6, LIMIT_V)["corners"]["tt"]
    other = yield_.run(folder, 300, 8, 50e-6, LIMIT_V)["corners"]["tt"]
    assert numpy.array_equal(first["codes"], again["codes"])
    assert not numpy.array_equal(first["codes"], other["codes"])


def test_refusals_are_counted_by_reason():
    points = nominal_points(record())
    delta = numpy.zeros((5, len(points), 3))
    noise = numpy.zeros((5, 2))
    delta[1, :, 2] = 6.78 / 11000.0                 # the unit doubled: span near 12 %
    delta[2, :, 0] = 0.2                            # VOUT far above the range
    delta[3, :, 0] = -0.2                           # and far below it
    noise[4, 0] = 1.0                               # a reading on the wrong pin
    result = yield_.corner_run(points, delta, noise)
    assert result["refused"] == {"span_outside_window": 1, "target_outside_range": 2,
                                 "v63_not_above_v0": 1}
    assert list(result["codes"] >= 0) == [True, False, False, False, False]
    assert len(result["error"]) == 1


def test_reading_noise_moves_the_code():
    points = nominal_points(record())
    parts = 200
    noise = numpy.random.default_rng(3).standard_normal((parts, 2)) * 2e-3
    result = yield_.corner_run(points, numpy.zeros((parts, len(points), 3)), noise)
    assert len(set(result["codes"][result["kept"]])) > 1


def run_main(folder, *extra):
    return yield_.main([str(folder), "--parts", "50", *extra])


def test_main_prints_the_figures(tmp_path, capsys):
    assert run_main(make_records(tmp_path), "--seed", "5") == 0
    out = capsys.readouterr().out
    assert "seed = 5" in out and "parts = 50" in out and "samples = 16" in out
    assert "yield_pct = 100.00" in out and "run_time_s = " in out
    assert "| all | 200 | 0 | 100.00 |" in out


def test_missing_corner_fails(tmp_path, capsys):
    folder = make_records(tmp_path, corners=("tt", "ss_cold", "ff_hot"))
    assert run_main(folder) == 2
    assert "sf_hot" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    folder = make_records(tmp_path)
    write(folder / "corners", "ff_hot", '{"params": {"temp_c": 27.0,')
    assert run_main(folder) == 2
    assert "ff_hot" in capsys.readouterr().err


def test_record_with_a_grid_point_missing_fails(tmp_path, capsys):
    folder = make_records(tmp_path)
    content = record()
    content["grid"] = content["grid"][:-1]
    write(folder / "mismatch", "tt_sample_3", content)
    assert run_main(folder) == 2
    assert "grid" in capsys.readouterr().err


def test_sample_without_its_record_fails(tmp_path, capsys):
    folder = make_records(tmp_path)
    yield_.record_path(folder / "mismatch", "tt_sample_4").unlink()
    assert run_main(folder) == 2
    assert "tt_sample_4" in capsys.readouterr().err


def test_too_few_samples_fail(tmp_path, capsys):
    folder = make_records(tmp_path, samples=yield_.MIN_SAMPLES - 1)
    assert run_main(folder) == 2
    assert "samples" in capsys.readouterr().err


def test_samples_without_mismatch_fail(tmp_path, capsys):
    folder = make_records(tmp_path, spread_v=0.0, spread_ratio=0.0)
    assert run_main(folder) == 2
    assert "alike" in capsys.readouterr().err


def test_parts_keep_the_samples_mean_span(tmp_path):
    # samples at 5.96 %, the corners' records at 6.00 %, and the parts follow the samples everywhere
    folder, spans = case_records(tmp_path, "yield_samples_shifted.json")
    figures = yield_.run(folder, 2000, 1, 0.0, LIMIT_V)
    assert figures["spans"]["corners"] == pytest.approx([6.0] * 4, abs=1e-4)
    assert numpy.mean(figures["spans"]["samples"]) == pytest.approx(spans.mean(), abs=1e-4)
    for result in figures["corners"].values():
        assert result["refused"] == {}
        assert numpy.mean(result["span_pct"]) == pytest.approx(spans.mean(), abs=1e-3)
        assert numpy.std(result["span_pct"]) == pytest.approx(spans.std(ddof=1), rel=0.2)


def test_refusals_near_the_window_edge_follow_the_reading_noise(tmp_path):
    # samples 0.04 % above the window's low edge: with 300 uVrms on each reading the measured span
    # falls below it in about 8 % of parts, and drawn about the corners' 6.00 % in none
    folder, spans = case_records(tmp_path, "yield_samples_near_edge.json")
    noise_v = 300e-6
    assert yield_.run(folder, 2000, 1, 0.0, LIMIT_V)["corners"]["tt"]["refused"] == {}

    figures = yield_.run(folder, 2000, 1, noise_v, LIMIT_V)
    v0 = 1.0 / (7550.0 / 11000.0)
    ratio = 1.0 + spans.mean() / 100.0
    sigma_pct = math.hypot(100.0 * noise_v * math.hypot(1.0, ratio) / v0, spans.std(ddof=1))
    expected = (phi((trim.SPAN_LOW_PCT - spans.mean()) / sigma_pct)
                + phi((spans.mean() - trim.SPAN_HIGH_PCT) / sigma_pct))
    assert 0.06 < expected < 0.11
    results = list(figures["corners"].values())
    refused = [result["refused"].get("span_outside_window", 0) for result in results]
    assert sum(refused) / (2000 * len(refused)) == pytest.approx(expected, rel=0.12)
    assert all(sum(result["refused"].values()) == count for result, count in zip(results, refused))


def test_main_prints_the_spans_and_the_window(tmp_path, capsys):
    folder, spans = case_records(tmp_path, "yield_samples_shifted.json")
    assert run_main(folder) == 0
    out = capsys.readouterr().out
    assert "span_corners_pct = 6.0000 .. 6.0000" in out
    assert f"span_samples_mean_pct = {spans.mean():.4f}" in out
    assert f"span_window_pct = {trim.SPAN_LOW_PCT} .. {trim.SPAN_HIGH_PCT}" in out
