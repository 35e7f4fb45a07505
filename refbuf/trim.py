import argparse
import csv
import math
import re
import sys

TARGET_V = 1.500
CODE_MAX = 63
# span window of VOUT(63)/VOUT(0) - 1. Simulated parts lie within 5.94 .. 6.02 % (corners at 6.00 %
# and mismatch samples at 5.96 %, each widened by 4 sigma of the samples' 0.005 %), and readings
# with 300 uVrms of noise each add 4 sigma of 0.03 % on either side.
SPAN_LOW_PCT = 5.82
SPAN_HIGH_PCT = 6.14
# the window allows for this much reading noise. Noisier readings refuse good parts (0.28 % at
# 500 uVrms), and at 700 uVrms, half the 1.39 mV step at 1.5 V, the noise outweighs the trim's own
# error.
NOISE_MAX_UV = 300.0
# plain decimals only, because float() and int() also take "1_455", "inf", "nan" and the digits of
# other scripts
READING = re.compile(r"[+-]?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?")
CODE = re.compile(r"[0-9]+")
# a pin read in volts lies between avss and the highest avdd (0 .. 3.6 V), widened here by 0.5 V for
# one pulled past a rail. Readings in mV (about 1456 and 1544) or from another column fall outside,
# while a real part too far off to trim is left to the span and range checks, which name its fault.
READING_LOW_V = -0.5
READING_HIGH_V = 4.1


class TrimError(Exception):
    """A part or a file that the procedure refuses."""


def read_readings(path):
    """Readings in volts by code, for codes 0 and 63, from a tester CSV."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: not a readable CSV ({error})") from None
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0]] != ["code", "vout_v"]:
        raise TrimError(f"{path}: the first line must be the header 'code,vout_v'")
    readings = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TrimError(f"{path}:{number}: expected two fields 'code,vout_v', got {len(row)}")
        code_text, reading_text = (cell.strip(" \t") for cell in row)
        if not CODE.fullmatch(code_text):
            raise TrimError(f"{path}:{number}: code '{code_text}' is not a whole number")
        code = int(code_text)
        if code not in (0, CODE_MAX):
            raise TrimError(f"{path}:{number}: code {code} is not 0 or {CODE_MAX}")
        if not READING.fullmatch(reading_text):
            raise TrimError(f"{path}:{number}: reading '{reading_text}' is not a number")
        volts = float(reading_text)
        if not math.isfinite(volts):
            raise TrimError(f"{path}:{number}: reading {reading_text} is not finite")
        if not READING_LOW_V <= volts <= READING_HIGH_V:
            raise TrimError(f"{path}:{number}: reading {reading_text} lies outside "
                            f"{READING_LOW_V} .. {READING_HIGH_V} V: readings must be VOUT in "
                            "volts, not mV or another column")
        if code in readings:
            raise TrimError(f"{path}:{number}: a second reading for code {code}")
        readings[code] = volts
    for code in (0, CODE_MAX):
        if code not in readings:
            raise TrimError(f"{path}: no reading for code {code}")
    return readings


# the law is a ratio, VOUT(k) = VOUT(0)/(1 - k*r), not a straight line
def step_ratio(v0, v63):
    """r = R_u / R_b0 from the two end readings."""
    return (1.0 - v0 / v63) / CODE_MAX


def vout_at(code, v0, r):
    """VOUT predicted by the ratio law at a code."""
    return v0 / (1.0 - code * r)


def choose(v0, v63, target=TARGET_V):
    """Code, predicted VOUT and predicted error in volts for a part."""
    if not (math.isfinite(v0) and math.isfinite(v63)):
        raise TrimError("readings must be finite")
    if v0 <= 0.0 or v63 <= v0:
        raise TrimError(f"VOUT at code 63 ({v63:.6f} V) must exceed VOUT at code 0 ({v0:.6f} V), "
                        "both positive: pins exchanged, a stuck level or a dead part")
    span_pct = (v63 / v0 - 1.0) * 100.0
    if not SPAN_LOW_PCT <= span_pct <= SPAN_HIGH_PCT:
        raise TrimError(f"span {span_pct:.3f} % lies outside {SPAN_LOW_PCT} .. {SPAN_HIGH_PCT} %: "
                        "not a part this procedure can trim")
    r = step_ratio(v0, v63)

    # an end code still trims a target that lies outside the span by less than half its step
    low = v0 - (vout_at(1, v0, r) - v0) / 2
    high = v63 + (v63 - vout_at(CODE_MAX - 1, v0, r)) / 2
    if not low < target < high:
        raise TrimError(f"target {target:.4f} V lies outside the trim range "
                        f"{v0:.6f} .. {v63:.6f} V by half a step or more")
    ideal = (1.0 - v0 / target) / r
    code = min(CODE_MAX, max(0, int(math.floor(ideal + 0.5))))
    predicted = vout_at(code, v0, r)
    return code, predicted, predicted - target


def predicted_sigma(code, v0, v63, noise_v):
    """Standard deviation of VOUT predicted at a code, from independent noise on both readings."""
    # the law reads 1/VOUT(k) = (1 - k/63)/V0 + (k/63)/V63
    share = code / CODE_MAX
    predicted = vout_at(code, v0, step_ratio(v0, v63))
    return noise_v * predicted ** 2 * math.hypot((1.0 - share) / v0 ** 2, share / v63 ** 2)


def decimal(text):
    if not READING.fullmatch(text.strip(" \t")):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(text)


def microvolts(text):
    value = decimal(text)
    if not (math.isfinite(value) and value >= 0.0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite noise of zero or more")
    if value > NOISE_MAX_UV:
        raise argparse.ArgumentTypeError(f"{text} uV exceeds the {NOISE_MAX_UV:g} uV that the span "
                                         "window allows for: average the readings")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="refbuf.trim", description="Trim code of a part from its readings at codes 0 and 63.")
    parser.add_argument("csv", help="tester readings: header 'code,vout_v', rows for codes 0 and 63")
    parser.add_argument("--target", type=decimal, default=TARGET_V, help="target VOUT in volts")
    parser.add_argument("--reading-noise-uv", type=microvolts, default=0.0,
                        help="rms noise of each tester reading in microvolts")
    args = parser.parse_args(argv)
    try:
        readings = read_readings(args.csv)
        code, predicted, err = choose(readings[0], readings[CODE_MAX], args.target)
        sigma = predicted_sigma(code, readings[0], readings[CODE_MAX], args.reading_noise_uv * 1e-6)
    except TrimError as error:
        print(f"trim: refused: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"predicted_vout_v = {predicted:.6f}")
    print(f"predicted_error_mv = {err * 1e3:.4f}")
    print(f"predicted_error_sigma_mv = {sigma * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
