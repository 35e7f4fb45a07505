import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["tb/refbuf_wired.spice", "tb/fixtures.spice"]
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I)


class SpiceError(Exception):
    """A simulation that failed or printed an error."""


def environment():
    """Header, netlist and folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} not set")
    return tuple(Path(os.environ[name]) for name in names)


def deck(title, body):
    """Title, corner header, cells, the levels above them, fixtures and body."""
    header, netlist, _ = environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(name, text):
    """Run a deck in ngspice's batch mode in the run folder and return its output."""
    folder = environment()[2]
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(out)
    errors = [line.strip() for line in out.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {path.name}: {reason}")
    return out


def points(out, tag, width):
    """Numbers of the echoed lines that start with tag, each line exactly width of them."""
    rows = []
    for line in out.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            if len(fields) != width + 1:
                raise ValueError
            rows.append([float(x) for x in fields[1:]])
        except ValueError:
            raise SpiceError(f"unparsed line: {line.strip()}") from None
    return rows
