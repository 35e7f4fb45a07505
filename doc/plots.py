import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from refbuf import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_hot": "tab:orange"}
SUPPLY_STYLES = {3.0: ":", 3.3: "-", 3.6: "--"}
MODEL_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
TARGET_V = 1.5
SIZE_IN = (6.4, 4.0)
DPI = 100
MAX_BYTES = 100_000


class PlotError(Exception):
    """A run output that is missing or cannot be parsed."""


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def read_columns(path, vectors):
    """Scale and values of a wrdata file holding `vectors` real vectors, one scale each."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line: {line.strip()}") from None
        if len(values) != 2 * vectors:
            raise PlotError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data lines, too few for a curve")
    table = numpy.array(rows)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not numpy.allclose(table[:, 2 * k], scale, rtol=1e-9, atol=0.0):
            raise PlotError(f"{path}: the scales of the vectors differ")
    if numpy.any(numpy.diff(scale) <= 0):
        raise PlotError(f"{path}: the scale does not rise")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def read_points(path):
    """POINT code temp supply microvolts lines of a trim or model bench log, as VOUT in volts."""
    points = {}
    for line in read_text(path).splitlines():
        fields = line.split()
        if not fields or fields[0] != "POINT":
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            code, temp, supply = int(fields[1]), int(fields[2]), float(fields[3])
            microvolts = float(fields[4])
        except ValueError:
            raise PlotError(f"{path}: unparsed line: {line.strip()}") from None
        if not math.isfinite(microvolts):
            raise PlotError(f"{path}: a reading is not finite: {line.strip()}")
        volts = TARGET_V + microvolts * 1e-6
        # the trim bench repeats code 0 at the trim point, so a repeat must agree
        if abs(points.get((code, temp, supply), volts) - volts) > 2e-6:
            raise PlotError(f"{path}: two readings disagree at code {code}, {temp} C, {supply} V")
        points[(code, temp, supply)] = volts
    if not points:
        raise PlotError(f"{path}: no POINT lines")
    return points


def read_figure(path, name):
    """A figure printed as 'name = number' in a command's log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]} is not a number") from None


class Run:
    """The run folder that signoff sim --out wrote."""

    def __init__(self, folder, corners):
        self.spec = Path(folder) / "spec"
        if not self.spec.is_dir():
            raise PlotError(f"{self.spec}: no such folder; run make plots")
        self.corners = corners

    def file(self, bench, corner, name):
        path = self.spec / bench / corner / name
        if not path.is_file():
            raise PlotError(f"{path} is missing: the {bench} bench at {corner} left no {name}")
        return path

    def model_corners(self):
        """Corners with a model run; a run that is there must have left its record."""
        corners = [corner for corner in self.corners if (self.spec / "model" / corner).is_dir()]
        if not corners:
            raise PlotError(f"{self.spec / 'model'}: no model run at any of {', '.join(self.corners)}")
        return corners

    def model_params(self, corner):
        params, _ = model.load(self.file("model", corner, "model_params.json"))
        return params


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path}: {size} bytes, over {MAX_BYTES}")
    print(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}: {size} bytes")


def plot_trimmed(run, path):
    fig, (axis,) = figure()
    for corner in run.corners:
        points = read_points(run.file("trim", corner, "sweep.log"))
        code = read_figure(run.file("trim", corner, "command.log"), "code")
        if code != int(code) or not 0 <= code <= model.CODE_MAX:
            raise PlotError(f"trim at {corner}: code {code} is not a trim code")
        code = int(code)
        temps = sorted({temp for c, temp, _ in points if c == code})
        supplies = sorted({supply for c, _, supply in points if c == code})
        if len(temps) < 2 or set(supplies) != set(SUPPLY_STYLES):
            raise PlotError(f"trim at {corner}: the sweep at code {code} does not span "
                            "temperature and the three supplies")
        for supply in supplies:
            missing = [temp for temp in temps if (code, temp, supply) not in points]
            if missing:
                raise PlotError(f"trim at {corner}: no point at code {code}, {supply} V, {missing[0]} C")
            error_mv = [(points[(code, temp, supply)] - TARGET_V) * 1e3 for temp in temps]
            axis.plot(temps, error_mv, SUPPLY_STYLES[supply], marker="o", markersize=3,
                      color=COLOURS[corner], label=f"{corner}, code {code}" if supply == 3.3 else None)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VOUT - 1.500 V (mV)")
    axis.grid(True, alpha=0.3)
    corners = axis.legend(loc="upper left", fontsize=8)
    axis.add_artist(corners)
    lines = [plt.Line2D([], [], color="grey", linestyle=style) for style in SUPPLY_STYLES.values()]
    axis.legend(lines, [f"{supply} V" for supply in SUPPLY_STYLES], loc="upper right", fontsize=8)
    save(fig, path)


def plot_against_model(run, path, bench, name, measured, modelled, ylabel, log_y):
    """Transistor curves of a bench beside the model's at each corner that has a model record."""
    fig, (axis,) = figure()
    draw = axis.loglog if log_y else axis.semilogx
    with_model = run.model_corners()
    for corner in run.corners:
        freq, (values,) = read_columns(run.file(bench, corner, name), 1)
        draw(freq, measured(corner, values), color=COLOURS[corner], label=corner)
        if corner in with_model:
            params = run.model_params(corner)
            draw(freq, [modelled(params, f) for f in freq], "--", color=COLOURS[corner])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left", title="solid: transistors, dashed: model",
                title_fontsize=8)
    save(fig, path)


def plot_psrr(run, path):
    plot_against_model(run, path, "psrr", "psrr_curve.txt", lambda corner, psrr: psrr,
                       model.psrr_db, "PSRR from AVDD (dB)", log_y=False)


def noise_nv(corner, density):
    if numpy.any(density <= 0):
        raise PlotError(f"noise at {corner}: a density is not positive")
    return density * 1e9


def plot_noise(run, path):
    plot_against_model(run, path, "noise", "noise_density.txt", noise_nv,
                       lambda params, f: model.noise_density(params, f) * 1e9,
                       "Output noise (nV/rtHz)", log_y=True)


def plot_step(run, path):
    fig, edges = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True)
    windows = ((0.9, 1.4), (2.9, 3.4))
    for k, corner in enumerate(run.corners):
        time, (vout, source) = read_columns(run.file("settle", corner, "step.txt"), 2)
        for axis, (start, stop) in zip(edges, windows):
            if time[0] > start * 1e-6 or time[-1] < stop * 1e-6:
                raise PlotError(f"settle at {corner}: step.txt does not cover {start} to {stop} us")
            inside = (time >= start * 1e-6) & (time <= stop * 1e-6)
            axis.plot(time[inside] * 1e6, vout[inside], color=COLOURS[corner], label=f"VOUT, {corner}")
            if k == 0:
                axis.plot(time[inside] * 1e6, source[inside], color="grey", linestyle="--",
                          label="source")
    for axis in edges:
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.3)
    edges[0].set_ylabel("Voltage (V)")
    edges[0].legend(fontsize=8, loc="center right")
    save(fig, path)


def plot_wake(run, path):
    fig, (full, close) = figure(rows=2)
    for corner in run.corners:
        time, (vout, pd) = read_columns(run.file("wake", corner, "wake.txt"), 2)
        falling = numpy.flatnonzero((pd[:-1] > 1.5) & (pd[1:] <= 1.5))
        if len(falling) != 1:
            raise PlotError(f"wake at {corner}: {len(falling)} falling edges of pd, expected one")
        since = (time - time[falling[0]]) * 1e6
        inside = (since >= -1.0) & (since <= 4.0)
        if since[0] > -1.0 or since[-1] < 4.0:
            raise PlotError(f"wake at {corner}: wake.txt does not cover -1 to 4 us about pd falling")
        full.plot(since[inside], vout[inside], color=COLOURS[corner], label=corner)
        close.plot(since[inside], (vout[inside] - 1.5) * 1e3, color=COLOURS[corner])
    full.set_ylabel("VOUT (V)")
    close.set_ylabel("VOUT - 1.5 V (mV)")
    close.set_ylim(-20, 25)
    close.set_xlabel("Time from pd falling (us)")
    for axis in (full, close):
        axis.grid(True, alpha=0.3)
    full.legend(fontsize=8, loc="upper left")
    save(fig, path)


def plot_loop(run, path):
    fig, (magnitude, phase) = figure(rows=2)
    for corner in run.corners:
        freq, (gain, degrees) = read_columns(run.file("loop", corner, "loop_gain.txt"), 2)
        if numpy.any(gain <= 0):
            raise PlotError(f"loop at {corner}: a magnitude is not positive")
        magnitude.semilogx(freq, 20 * numpy.log10(gain), color=COLOURS[corner], label=corner)
        phase.semilogx(freq, degrees, color=COLOURS[corner])
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(90))
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8, loc="lower left")
    save(fig, path)


def plot_transfer(run, path):
    fig, (transfer, error) = figure(rows=2)
    codes = numpy.arange(model.CODE_MAX + 1)
    for corner in run.model_corners():
        log = run.file("model", corner, "buffer.log")
        points = read_points(log)
        by_code = {code: volts for (code, _, _), volts in points.items()}
        if sorted(by_code) != list(MODEL_CODES) or len(points) != len(MODEL_CODES):
            raise PlotError(f"{log}: POINT lines for codes {sorted(by_code)}, "
                            f"expected one each for {list(MODEL_CODES)}")
        params = run.model_params(corner)
        simulated = numpy.array([by_code[code] for code in MODEL_CODES])
        predicted = numpy.array([model.vout_v(params, code) for code in MODEL_CODES])
        transfer.plot(codes, [model.vout_v(params, code) for code in codes], color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, model")
        transfer.plot(MODEL_CODES, simulated, "o", color=COLOURS[corner], markersize=4,
                      fillstyle="none")
        error.plot(MODEL_CODES, (predicted - simulated) * 1e6, "o-", color=COLOURS[corner],
                   markersize=3, linewidth=0.8)
    transfer.set_ylabel("VOUT (V)")
    error.set_ylabel("Model - buffer (uV)")
    error.set_xlabel("Trim code")
    for axis in (transfer, error):
        axis.grid(True, alpha=0.3)
    transfer.legend(fontsize=8, loc="upper left", title="circles: whole buffer", title_fontsize=8)
    save(fig, path)


PLOTS = {"trim_vout": plot_trimmed, "psrr": plot_psrr, "noise": plot_noise, "step": plot_step,
         "loop_gain": plot_loop, "trim_transfer": plot_transfer, "wake": plot_wake}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py",
                                     description="The datasheet's plots from a signoff sim run folder.")
    parser.add_argument("run", help="folder that signoff sim --out wrote, e.g. build/plots")
    parser.add_argument("--into", default=str(ROOT / "doc" / "plots"), help="folder for the PNGs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between")
    parser.add_argument("--only", help="these plots alone, with commas between: " + ", ".join(PLOTS))
    args = parser.parse_args(argv)
    corners = tuple(args.corners.split(","))
    unknown = [corner for corner in corners if corner not in COLOURS]
    if unknown:
        print(f"plots: unknown corner {unknown[0]}", file=sys.stderr)
        return 2
    names = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: unknown plot {unknown[0]}", file=sys.stderr)
        return 2
    into = Path(args.into)
    try:
        run = Run(args.run, corners)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    into.mkdir(parents=True, exist_ok=True)

    # every plot whose inputs are whole is drawn, and any that is not fails the script
    failed = 0
    for name in names:
        try:
            PLOTS[name](run, into / f"{name}.png")
        except (PlotError, model.ParamError) as error:
            plt.close("all")
            print(f"plots: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"plots: {failed} plot(s) not made", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
