import itertools
import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def subckt_ports(path, name):
    for line in path.read_text(encoding="utf-8").splitlines():
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def instance_pins(testbench, folder):
    """Pins of x1, in order, from xschem's netlist of a testbench."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"

    # an empty home and no display, so no user setting or X server takes part
    home = folder / "home"
    home.mkdir()
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH [join [list $XSCHEM_SHAREDIR/xschem_library/devices "
                      f"{{{ROOT / 'ip'}}} {{{CASES}}}] :]\n", encoding="utf-8")
    env = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    env["HOME"] = str(home)
    output = folder / "netlist"
    process = subprocess.run([xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
                              "-o", str(output), str(CASES / testbench)],
                             env=env, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                             text=True, timeout=120)
    # xschem exits with 10 when its netlist check reports an error, such as an undriven net
    assert process.returncode == 0, (f"xschem exited with {process.returncode}:\n"
                                     f"{process.stdout}{process.stderr}")
    netlist = output / (Path(testbench).stem + ".spice")
    assert netlist.is_file(), f"xschem wrote no {netlist.name}:\n{process.stderr}"

    lines = [line.split() for line in netlist.read_text(encoding="utf-8").splitlines()]
    instances = [words for words in lines if words[:1] == ["x1"]]
    assert len(instances) == 1, f"{netlist.name}: {len(instances)} lines for x1"
    return instances[0][1:-1]


def mismatches(pins, ports):
    """Positions, counted from 1, where the instance's pins and the .subckt's ports differ."""
    return [(position, pin, port)
            for position, (pin, port) in enumerate(itertools.zip_longest(pins, ports), start=1)
            if pin != port]


def test_symbol_pins_follow_the_subckt(tmp_path):
    ports = subckt_ports(ROOT / "ip" / "refbuf.spice", "refbuf")
    assert len(ports) == 11
    pins = instance_pins("refbuf_tb.sch", tmp_path)
    assert mismatches(pins, ports) == []


def test_swapped_pins_are_reported(tmp_path):
    ports = subckt_ports(ROOT / "ip" / "refbuf.spice", "refbuf")
    pins = instance_pins("refbuf_pins_swapped_tb.sch", tmp_path)
    assert mismatches(pins, ports) == [(10, "trim0", "trim1"), (11, "trim1", "trim0")]


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AssertionError, match="xschem is not on PATH"):
        instance_pins("refbuf_tb.sch", tmp_path)


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(AssertionError, match="xschem exited with|xschem wrote no"):
        instance_pins("no_such_tb.sch", tmp_path)
