"""Trim procedure of the reference-line buffer: two tester readings in, one trim code out.

The feedback string is a ratio (architecture.md, "Error budget after trim"; DR-2): code k taps k
segments below the code-0 tap, so the resistance under the tap is R_b(k) = R_b0 - k * R_u and

    VOUT(k) = G / R_b(k) = VOUT(0) / (1 - k * r),        r = R_u / R_b0,

where G = (VIN + V_os) * R_tot / (1 + 1/(A*beta)) does not depend on the code. The readings at codes
0 and 63 give r = (1 - V0 / V63) / 63; the code for the target is k* = (1 - V0 / target) / r, rounded
to the nearest code; the predicted residual error is V0 / (1 - k * r) - target.

A part is refused (a message and a non-zero exit, DR-3) when a reading is missing, repeated or not a
finite number, when V63 <= V0, when the span V63 / V0 - 1 lies outside the designed span and its
tolerance, or when the target lies outside [V0, V63].

Usage: python3 -m refbuf.trim codes.csv [--target 1.5]
The CSV has a header line `code,vout_v` and one row for each of codes 0 and 63, in either order.
"""

import argparse
import csv
import math
import sys

TARGET_V = 1.500
CODE_MAX = 63
# Designed span of the trim range, VOUT(63)/VOUT(0) - 1, in percent (ip/fb_trim.spice: R_u and
# R_b(32)), and the tolerance around it inside which a part is accepted. The ratio bench gave
# 5.999..6.002 % over the four corners and 5.960..5.971 % over eight resistor mismatch seeds at tt
# (schematic), so +-0.15 % holds every simulated part; a part beyond it is not this design.
SPAN_PCT = 6.0
SPAN_TOL_PCT = 0.15


class TrimError(Exception):
    """A part or a file that the procedure refuses."""


def read_readings(path):
    """Return {code: volts} for codes 0 and 63 from a tester CSV, or raise TrimError."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise TrimError(f"cannot read {path}: {e.strerror}") from None
    except (csv.Error, UnicodeDecodeError) as e:
        raise TrimError(f"{path}: not a readable CSV ({e})") from None
    rows = [r for r in rows if any(c.strip() for c in r)]
    if not rows or [c.strip() for c in rows[0]] != ["code", "vout_v"]:
        raise TrimError(f"{path}: the first line must be the header 'code,vout_v'")
    readings = {}
    for n, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TrimError(f"{path}:{n}: expected two fields 'code,vout_v', got {len(row)}")
        try:
            code = int(row[0].strip())
        except ValueError:
            raise TrimError(f"{path}:{n}: code '{row[0].strip()}' is not a whole number") from None
        if code not in (0, CODE_MAX):
            raise TrimError(f"{path}:{n}: code {code} is not 0 or {CODE_MAX}")
        try:
            volts = float(row[1].strip())
        except ValueError:
            raise TrimError(f"{path}:{n}: reading '{row[1].strip()}' is not a number") from None
        if not math.isfinite(volts):
            raise TrimError(f"{path}:{n}: reading {row[1].strip()} is not finite")
        if code in readings:
            raise TrimError(f"{path}:{n}: a second reading for code {code}")
        readings[code] = volts
    for code in (0, CODE_MAX):
        if code not in readings:
            raise TrimError(f"{path}: no reading for code {code}")
    return readings


def step_ratio(v0, v63):
    """r = R_u / R_b0 from the two end readings."""
    return (1.0 - v0 / v63) / CODE_MAX


def vout_at(code, v0, r):
    """VOUT predicted by the ratio law at a code."""
    return v0 / (1.0 - code * r)


def choose(v0, v63, target=TARGET_V):
    """Return (code, predicted VOUT, predicted error in V) for a part, or raise TrimError."""
    if not (math.isfinite(v0) and math.isfinite(v63)):
        raise TrimError("readings must be finite")
    if v0 <= 0.0 or v63 <= v0:
        raise TrimError(f"VOUT at code 63 ({v63:.6f} V) must exceed VOUT at code 0 ({v0:.6f} V), "
                        "both positive: pins exchanged, a stuck level or a dead part")
    span_pct = (v63 / v0 - 1.0) * 100.0
    if abs(span_pct - SPAN_PCT) > SPAN_TOL_PCT:
        raise TrimError(f"span {span_pct:.3f} % lies outside {SPAN_PCT} % +- {SPAN_TOL_PCT} %: "
                        "not a part this procedure can trim")
    if not v0 <= target <= v63:
        raise TrimError(f"target {target:.4f} V lies outside the trim range "
                        f"{v0:.6f} .. {v63:.6f} V")
    r = step_ratio(v0, v63)
    ideal = (1.0 - v0 / target) / r
    code = min(CODE_MAX, max(0, int(math.floor(ideal + 0.5))))
    predicted = vout_at(code, v0, r)
    return code, predicted, predicted - target


def main(argv=None):
    p = argparse.ArgumentParser(prog="refbuf.trim", description=__doc__.splitlines()[0])
    p.add_argument("csv", help="tester readings: header 'code,vout_v', rows for codes 0 and 63")
    p.add_argument("--target", type=float, default=TARGET_V, help="target VOUT in volts")
    a = p.parse_args(argv)
    try:
        readings = read_readings(a.csv)
        code, predicted, err = choose(readings[0], readings[CODE_MAX], a.target)
    except TrimError as e:
        print(f"trim: refused: {e}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"predicted_vout_v = {predicted:.6f}")
    print(f"predicted_error_mv = {err * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
