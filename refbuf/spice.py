"""Runs ngspice on decks that a command bench writes, inside signoff's run folder.

signoff hands a command bench the corner's model lines ($SIGNOFF_HEADER), the cells it judges
($SIGNOFF_NETLIST) and a folder of its own ($SIGNOFF_DIR). A deck here is that header and netlist,
the levels above the leaf cells, the bench fixtures, and a body. A run that exits non-zero or prints
an error line raises SpiceError, so the command exits non-zero and signoff voids the run.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ip/refbuf.spice", "tb/fixtures.spice"]
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I)


class SpiceError(Exception):
    """A simulation that failed or printed an error."""


def environment():
    """(header, netlist, folder) from signoff's variables; all three must be given."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} not set")
    return tuple(Path(os.environ[n]) for n in names)


def deck(title, body):
    """A whole deck: title, corner header, cells, levels above them, fixtures, body."""
    header, netlist, _ = environment()
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(name, text):
    """Write the deck NAME.sp in the run folder, run ngspice in batch mode, return its output."""
    folder = environment()[2]
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(out)
    bad = [line.strip() for line in out.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or bad:
        why = bad[0] if bad else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {path.name}: {why}")
    return out


def points(out, tag, width):
    """The lines 'TAG a b c ...' that a deck echoed, each with WIDTH numbers, as lists of floats."""
    rows = []
    for line in out.splitlines():
        f = line.split()
        if not f or f[0] != tag:
            continue
        try:
            if len(f) != width + 1:
                raise ValueError
            rows.append([float(x) for x in f[1:]])
        except ValueError:
            raise SpiceError(f"unparsed line: {line.strip()}") from None
    return rows
