import subprocess
import sys

from refbuf import spice

TEMPS = (-40, 27, 85)
SUPPLIES = (3.0, 3.3, 3.6)
TARGET = 1.5

BENCH = """
.param code=0
VSUP vsup 0 DC 3.3
VREF vsrc 0 DC 1.0
XB vsup vsrc vout vfar fx_bench code={code}
.save v(vout)
.option klu
* starting guess only
.nodeset v(vout)=1.5 v(xb.xdut.fb)=1.0 v(xb.vin)=1.0
"""


GRID = (TEMPS, SUPPLIES)
TRIM_POINT = ((27,), (3.3,))


def op_points(groups):
    """Control lines for an operating point at each code, temperature and supply of groups."""
    # lone operating points, because a dc sweep in temperature falls back on gmin stepping at
    # every step under the mismatch models
    lines = [".control"]
    for code, (temps, supplies) in groups:
        lines += [f"alterparam code={code}", "reset"]
        for t in temps:
            for v in supplies:
                lines += [f"option temp={t}", f"alter vsup dc={v}", "op",
                          "let vo = (v(vout) - 1.5)*1e6", f'echo "POINT {code} {t} {v} $&vo"']
    return "\n".join(lines + [".endc"])


def simulate(name, groups):
    """VOUT by code, temperature and supply from one deck over groups."""
    out = spice.run(name, spice.deck(f"trim bench: {name}", BENCH + op_points(groups)))
    # printed as microvolts from 1.5 V: ngspice's $& keeps six significant digits
    got = {(int(code), int(temp), supply): 1.5 + microvolts * 1e-6
           for code, temp, supply, microvolts in spice.points(out, "POINT", 4)}
    want = sum(len(temps) * len(supplies) for _, (temps, supplies) in groups)
    if len(got) != want:
        raise spice.SpiceError(f"{name}: {len(got)} of {want} points printed")
    for key, volts in got.items():
        if not 1.40 < volts < 1.60:
            raise spice.SpiceError(f"{name}: VOUT {volts:.6f} V at code {key[0]}, {key[1]} C, "
                                   f"{key[2]} V lies outside 1.40..1.60 V: a failed operating point")
    return got


def main():
    folder = spice.environment()[2]
    ends = simulate("readings", [(0, TRIM_POINT), (63, TRIM_POINT)])
    v0, v63 = ends[(0, 27, 3.3)], ends[(63, 27, 3.3)]
    readings = folder / "codes.csv"
    readings.write_text(f"code,vout_v\n0,{v0:.7f}\n63,{v63:.7f}\n")
    procedure = subprocess.run([sys.executable, "-m", "refbuf.trim", str(readings)],
                               capture_output=True, text=True, cwd=spice.ROOT)
    if procedure.returncode != 0:
        raise spice.SpiceError(f"the procedure refused the part: {procedure.stderr.strip()}")
    chosen = {key.strip(): float(value)
              for key, value in (line.split("=") for line in procedure.stdout.splitlines())}
    code = int(chosen["code"])
    codes = (code, 32) if code != 32 else (32,)
    # code 0 at the trim point again: the same sample must give the same reading in this deck
    sweep = simulate("sweep", [(c, GRID) for c in codes] + [(0, TRIM_POINT)])
    again = sweep[(0, 27, 3.3)]
    if abs(again - v0) > 2e-6:
        raise spice.SpiceError(f"the sweep deck gave {again:.7f} V at code 0, 27 C, 3.3 V where "
                               f"the readings deck gave {v0:.7f} V: not the same part")
    trimmed = max(abs(sweep[(code, t, v)] - TARGET) for t in TEMPS for v in SUPPLIES)
    untrimmed = max(abs(sweep[(32, t, v)] - TARGET) for t in TEMPS for v in SUPPLIES)
    print(f"vout_c0_v = {v0:.7f}")
    print(f"vout_c63_v = {v63:.7f}")
    print(f"code = {code}")
    print(f"predicted_error_mv = {chosen['predicted_error_mv']:.4f}")
    print(f"err_trim_point_mv = {abs(sweep[(code, 27, 3.3)] - TARGET) * 1e3:.4f}")
    print(f"err_trimmed_mv = {trimmed * 1e3:.4f}")
    print(f"err_untrimmed_mv = {untrimmed * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SpiceError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
