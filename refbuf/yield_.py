import argparse
import dataclasses
import datetime
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy

from refbuf import model, trim, trim_bench

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "refbuf.limits.toml"
LIMIT_ROW = "trim_error"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot")
SAMPLE_CORNER = "tt"
MIN_SAMPLES = 8
RECORD = "model_params.json"
# spread fields by block: the core's offset, the string's two ratios
GROUPS = ([0], [1, 2])

POINTS = [(float(t), float(v)) for t in trim_bench.TEMPS for v in trim_bench.SUPPLIES]
TRIM_AT = (float(trim_bench.TRIM_POINT[0][0]), float(trim_bench.TRIM_POINT[1][0]))

# words of the procedure's messages and the reason each one stands for
REASONS = (("finite", "reading_not_finite"), ("must exceed", "v63_not_above_v0"),
           ("span", "span_outside_window"), ("trim range", "target_outside_range"))


class YieldError(Exception):
    """Records or settings that the run cannot use."""


def record_path(folder, run):
    return Path(folder) / "spec" / "model" / run / RECORD


def load_run(path):
    """Params at each grid point, in the order of POINTS, from one model record."""
    if not path.is_file():
        raise YieldError(f"{path} is missing")
    try:
        params, grid = model.load(path)
        points = {(point["temp_c"], point["vdd_v"]): point for point in grid}
        if len(points) != len(grid) or set(points) != set(POINTS):
            raise YieldError(f"{path}: the grid is not the {len(POINTS)} points of "
                             f"{trim_bench.TEMPS} C x {trim_bench.SUPPLIES} V")
        return [model.at_point(params, points[point]) for point in POINTS]
    except model.ParamError as error:
        raise YieldError(f"{path}: {error}") from None


def load_corners(folder):
    return {name: load_run(record_path(folder, name)) for name in CORNERS}


def load_samples(folder):
    """Mismatch samples by number, each as load_run gives it."""
    runs = Path(folder) / "spec" / "model"
    prefix = f"{SAMPLE_CORNER}_sample_"
    samples = {}
    for run in sorted(runs.glob(prefix + "*")):
        number = run.name[len(prefix):]
        if not number.isdigit():
            raise YieldError(f"{run}: not a sample folder")
        samples[int(number)] = load_run(run / RECORD)
    if len(samples) < MIN_SAMPLES:
        raise YieldError(f"{len(samples)} mismatch samples at {SAMPLE_CORNER} under {runs}, "
                         f"at least {MIN_SAMPLES} needed")
    return [samples[number] for number in sorted(samples)]


def spread_fields(points):
    """Offset and the string's two ratios at each grid point, shape (points, 3)."""
    return numpy.array([[p.vos_v, p.r_bottom0_ohm / p.r_total_ohm, p.r_unit_ohm / p.r_total_ohm]
                        for p in points])


def sample_statistics(samples):
    """The samples' mean spread fields, and each sample's about that mean, scaled so that D.T @ D is
    their covariance."""
    fields = numpy.array([spread_fields(points) for points in samples])
    if numpy.all(fields == fields[0]):
        raise YieldError("the mismatch samples are all alike: no mismatch in their records")
    mean = fields.mean(axis=0)
    return mean, (fields - mean) / math.sqrt(len(samples) - 1)


def span_pct(p):
    """VOUT(63)/VOUT(0) - 1 of one point's Params, in percent."""
    return (model.vout_v(p, trim.CODE_MAX) / model.vout_v(p, 0) - 1.0) * 100.0


def read_limit_mv(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise YieldError(f"cannot read the limit from {path}: {error}") from None
    for row in rows:
        if row.get("name") == LIMIT_ROW and isinstance(row.get("max"), (int, float)):
            return float(row["max"])
    raise YieldError(f"{path}: no row {LIMIT_ROW} with a max")


def reason_of(message):
    for words, reason in REASONS:
        if words in message:
            return reason
    return "other: " + re.sub(r"[-+]?\d+(\.\d+)?", "#", message)


def part_params(nominal, delta):
    """The nominal point's Params with the parts' offsets and ratios, as arrays over the parts."""
    return dataclasses.replace(
        nominal, vos_v=nominal.vos_v + delta[:, 0],
        r_bottom0_ohm=(nominal.r_bottom0_ohm / nominal.r_total_ohm + delta[:, 1]) * nominal.r_total_ohm,
        r_unit_ohm=(nominal.r_unit_ohm / nominal.r_total_ohm + delta[:, 2]) * nominal.r_total_ohm)


def corner_run(points, delta, noise_v):
    """Trim every part at the trim point and take its worst error over the grid."""
    parts = len(delta)
    grid = [part_params(nominal, delta[:, j]) for j, nominal in enumerate(points)]
    at_trim = grid[POINTS.index(TRIM_AT)]

    # tester readings
    with numpy.errstate(all="ignore"):
        v0 = model.vout_v(at_trim, 0) + noise_v[:, 0]
        v63 = model.vout_v(at_trim, trim.CODE_MAX) + noise_v[:, 1]

    # product procedure
    span = (v63 / v0 - 1.0) * 100.0
    codes = numpy.full(parts, -1)
    refused = {}
    for part in range(parts):
        try:
            codes[part] = trim.choose(float(v0[part]), float(v63[part]))[0]
        except trim.TrimError as error:
            reason = reason_of(str(error))
            refused[reason] = refused.get(reason, 0) + 1
    kept = codes >= 0

    # over supply and temperature
    trimmed = numpy.zeros(parts)
    untrimmed = numpy.zeros(parts)
    for p in grid:
        outside = kept & ((model.r_bottom(p, trim.CODE_MAX) <= 0.0)
                          | (p.r_bottom0_ohm >= p.r_total_ohm))
        if numpy.any(outside):
            raise YieldError(f"{numpy.count_nonzero(outside)} trimmed parts lie outside the "
                             f"model's range at {p.temp_c} C")
        with numpy.errstate(all="ignore"):
            error = numpy.abs(model.vout_v(p, numpy.where(kept, codes, 0)) - trim.TARGET_V)
            untrimmed = numpy.maximum(untrimmed, numpy.abs(model.vout_v(p, model.CODE_NOMINAL)
                                                           - trim.TARGET_V))
        trimmed = numpy.maximum(trimmed, numpy.where(kept, error, 0.0))
    return dict(codes=codes, kept=kept, error=trimmed[kept], untrimmed=untrimmed, refused=refused,
                span_pct=span)


def run(folder, parts, seed, reading_noise_v, limit_v):
    """Yield figures for the records under folder, by corner and over all corners."""
    corners = load_corners(Path(folder) / "corners")
    samples = load_samples(Path(folder) / "mismatch")
    mean, spread = sample_statistics(samples)

    # drawn about the samples' own mean, its shift from the tt record kept at every corner, because
    # every mismatch sample puts the span near 5.96 % where the corners' records give 6.00 %
    shift = mean - spread_fields(corners[SAMPLE_CORNER])

    # Offset and ratios are drawn apart: they belong to different devices, and a sample's core and
    # string decks do not share their mismatch draws, so their correlation over the samples is chance.
    streams = numpy.random.SeedSequence(seed).spawn(len(GROUPS) + len(CORNERS))
    delta = numpy.repeat(shift[numpy.newaxis], parts, axis=0)
    for group, stream in zip(GROUPS, streams):
        weights = numpy.random.default_rng(stream).standard_normal((parts, len(samples)))
        delta[:, :, group] += numpy.einsum("ps,sjk->pjk", weights, spread[:, :, group])

    results = {}
    for name, stream in zip(CORNERS, streams[len(GROUPS):]):
        noise = numpy.random.default_rng(stream).standard_normal((parts, 2)) * reading_noise_v
        results[name] = corner_run(corners[name], delta, noise)
    for result in results.values():
        result["passed"] = int(numpy.count_nonzero(result["error"] <= limit_v))

    trim_index = POINTS.index(TRIM_AT)
    sigma = numpy.sqrt(numpy.sum(spread[:, trim_index, :] ** 2, axis=0))
    spans = dict(corners=[span_pct(corners[name][trim_index]) for name in CORNERS],
                 samples=[span_pct(points[trim_index]) for points in samples])
    return dict(samples=len(samples), sigma=sigma, shift=shift[trim_index], spans=spans,
                corners=results)


def summary(results, parts):
    """Counts and error statistics of one corner or of several together."""
    error = numpy.concatenate([r["error"] for r in results])
    refused = {}
    for r in results:
        for reason, count in r["refused"].items():
            refused[reason] = refused.get(reason, 0) + count
    total = parts * len(results)
    return dict(total=total, passed=sum(r["passed"] for r in results),
                refused=refused,
                mean=float(error.mean()) if len(error) else math.nan,
                sigma=float(error.std(ddof=1)) if len(error) > 1 else math.nan,
                worst=float(error.max()) if len(error) else math.nan,
                untrimmed=float(numpy.concatenate([r["untrimmed"] for r in results]).max()))


def mv(volts):
    return "n/a" if math.isnan(volts) else f"{volts * 1e3:.4f}"


def report(figures, args, limit_v, started, elapsed):
    parts = args.parts
    spans = figures["spans"]
    lines = [f"started_utc = {started}",
             f"seed = {args.seed}",
             f"parts = {parts}",
             f"reading_noise_uv = {args.reading_noise_uv:g}",
             f"samples = {figures['samples']}",
             f"limit_mv = {limit_v * 1e3:g}",
             f"target_v = {trim.TARGET_V:.3f}",
             f"sigma_vos_uv = {figures['sigma'][0] * 1e6:.2f}",
             f"sigma_bottom_ratio_ppm = {figures['sigma'][1] * 1e6:.2f}",
             f"sigma_unit_ratio_ppm = {figures['sigma'][2] * 1e6:.3f}",
             f"shift_vos_uv = {figures['shift'][0] * 1e6:.2f}",
             f"shift_bottom_ratio_ppm = {figures['shift'][1] * 1e6:.2f}",
             f"shift_unit_ratio_ppm = {figures['shift'][2] * 1e6:.3f}",
             f"span_corners_pct = {min(spans['corners']):.4f} .. {max(spans['corners']):.4f}",
             f"span_samples_pct = {min(spans['samples']):.4f} .. {max(spans['samples']):.4f}",
             f"span_samples_mean_pct = {numpy.mean(spans['samples']):.4f}",
             f"span_samples_sigma_pct = {numpy.std(spans['samples'], ddof=1):.4f}",
             f"span_window_pct = {trim.SPAN_LOW_PCT} .. {trim.SPAN_HIGH_PCT}",
             "",
             "| corner | parts | refused | yield % | mean mV | sigma mV | worst mV | untrimmed worst mV |",
             "|---|---|---|---|---|---|---|---|"]
    rows = [(name, summary([r], parts)) for name, r in figures["corners"].items()]
    every = summary(list(figures["corners"].values()), parts)
    for name, s in rows + [("all", every)]:
        lines.append(f"| {name} | {s['total']} | {sum(s['refused'].values())} | "
                     f"{100.0 * s['passed'] / s['total']:.2f} | {mv(s['mean'])} | {mv(s['sigma'])} | "
                     f"{mv(s['worst'])} | {mv(s['untrimmed'])} |")
    lines += ["",
              f"yield_pct = {100.0 * every['passed'] / every['total']:.2f}",
              f"err_mean_mv = {mv(every['mean'])}",
              f"err_sigma_mv = {mv(every['sigma'])}",
              f"err_worst_mv = {mv(every['worst'])}",
              f"refused_pct = {100.0 * sum(every['refused'].values()) / every['total']:.2f}"]
    for reason, count in sorted(every["refused"].items()):
        where = ", ".join(f"{name} {s['refused'][reason]}" for name, s in rows
                          if reason in s["refused"])
        lines.append(f"refused.{reason} = {count} ({where})")
    lines.append(f"run_time_s = {elapsed:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="refbuf.yield_", description="Trimmed error of virtual parts drawn from the model records.")
    parser.add_argument("folder", help="folder holding corners/ and mismatch/ of the model bench")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--reading-noise-uv", type=trim.decimal, default=0.0,
                        help="rms noise of each tester reading, in microvolts")
    args = parser.parse_args(argv)
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")
    begin = time.perf_counter()
    try:
        if args.parts < 2:
            raise YieldError("--parts must be at least 2")
        if args.seed < 0:
            raise YieldError("--seed must not be negative")
        if not (math.isfinite(args.reading_noise_uv) and args.reading_noise_uv >= 0.0):
            raise YieldError("--reading-noise-uv must be finite and not negative")
        limit_v = read_limit_mv() * 1e-3
        figures = run(args.folder, args.parts, args.seed, args.reading_noise_uv * 1e-6, limit_v)
    except YieldError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 2
    print(report(figures, args, limit_v, started, time.perf_counter() - begin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
