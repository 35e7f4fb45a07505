import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from boxes import write_gds

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "resistors.py"

spec = importlib.util.spec_from_file_location("layout_resistors", SCRIPT)
resistors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(resistors)

# written out again from the kit's sg13g2.lyp
KIT = {"PolyRes": (128, 0), "EXTBlock": (111, 0), "pSD": (14, 0), "SalBlock": (28, 0),
       "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "nSD": (7, 0)}

SECTIONS = [("narrow", 3, 2.0, 0.5), ("wide", 2, 6.0, 0.5)]


def unit(x, y, w, l=0.5, dummy=False):
    """An rppd drawn as the kit's cell draws it: body, heads below and above, contacts, Metal1."""
    shapes = [("PolyRes", x, y, x + w, y + l), ("SalBlock", x - 0.2, y, x + w + 0.2, y + l),
              ("pSD", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61),
              ("EXTBlock", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61),
              ("GatPoly", x, y - 0.43, x + w, y), ("GatPoly", x, y + l, x + w, y + l + 0.43),
              ("Cont", x + 0.07, y - 0.36, x + w - 0.07, y - 0.2),
              ("Cont", x + 0.07, y + l + 0.2, x + w - 0.07, y + l + 0.36),
              ("Metal1", x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
              ("Metal1", x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)]
    if dummy:
        shapes.append(("Metal1", x + w - 0.3, y - 0.43, x + w - 0.02, y + l + 0.43))
    return shapes


def column(x, widths, dummies=1):
    """Units stacked 1.66 um apart with dummies at both ends."""
    shapes = []
    sizes = [widths[0]] * dummies + widths + [widths[-1]] * dummies
    for row, w in enumerate(sizes):
        dummy = row < dummies or row >= len(sizes) - dummies
        shapes += unit(x, row * 1.66, w, dummy=dummy)
    return shapes


def gds(path, shapes, top="TOP"):
    return write_gds(path, shapes, KIT, top)


def check(path):
    return resistors.check(str(path), SECTIONS)


def good():
    return column(0.0, [2.0] * 3) + column(10.0, [6.0] * 2)


def test_matching_string_passes(tmp_path):
    lines, differences = check(gds(tmp_path / "good.gds", good()))
    assert differences == []
    assert "narrow: 3 units (expected 3), 2 dummies, w=2.0000 l=0.5000" in lines
    assert "wide: 2 units (expected 2), 2 dummies, w=6.0000 l=0.5000" in lines


def test_missing_segment_fails(tmp_path):
    shapes = column(0.0, [2.0] * 2) + column(10.0, [6.0] * 2)
    _, differences = check(gds(tmp_path / "short.gds", shapes))
    assert differences == ["narrow: 2 units drawn, the generator has 3"]


def test_changed_width_fails(tmp_path):
    shapes = column(0.0, [2.0, 2.01, 2.0]) + column(10.0, [6.0] * 2)
    _, differences = check(gds(tmp_path / "wide.gds", shapes))
    assert any("w=2.010 l=0.500 fits no section" in line for line in differences)
    assert "narrow: 2 units drawn, the generator has 3" in differences


def test_width_on_the_grid_passes(tmp_path):
    # the generator's widths are not on the kit's 5 nm grid: 2.5 nm off is within the tolerance
    sections = [("narrow", 3, 2.0025, 0.5), ("wide", 2, 5.9975, 0.5)]
    _, differences = resistors.check(str(gds(tmp_path / "grid.gds", good())), sections)
    assert differences == []


def test_changed_length_fails(tmp_path):
    shapes = column(0.0, [2.0] * 3)
    shapes += unit(10.0, 0.0, 6.0, dummy=True) + unit(10.0, 1.66, 6.0) + unit(10.0, 3.32, 6.0, l=0.6)
    shapes += unit(10.0, 5.08, 6.0, dummy=True)
    _, differences = check(gds(tmp_path / "long.gds", shapes))
    assert any("wide: rppd at" in line and "l=0.600" in line for line in differences)


def test_shorted_unit_counts_as_dummy(tmp_path):
    shapes = column(0.0, [2.0] * 3) + column(10.0, [6.0] * 2)
    shapes.append(("Metal1", 1.7, 1.66 * 2 - 0.43, 1.98, 1.66 * 2 + 0.93))
    lines, differences = check(gds(tmp_path / "shorted.gds", shapes))
    assert "narrow: 2 units (expected 3), 3 dummies, w=2.0000 l=0.5000" in lines
    assert differences == ["narrow: 2 units drawn, the generator has 3"]


def test_body_under_nsd_is_not_rppd(tmp_path):
    shapes = good() + unit(20.0, 0.0, 2.0) + [("nSD", 19.5, -1.0, 22.5, 1.5)]
    _, differences = check(gds(tmp_path / "nsd.gds", shapes))
    assert differences == []


def test_overlapping_units_fail(tmp_path):
    # a second cell on top of a unit: the merged body alone would still count right
    shapes = good() + unit(0.0, 1.66, 2.0)
    _, differences = check(gds(tmp_path / "overlap.gds", shapes))
    assert differences == ["rppd bodies overlap at (1.000, 1.910)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(resistors.StringError, match="no such file"):
        check(tmp_path / "absent.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(resistors.StringError, match="not a GDS file"):
        check(path)


def test_no_rppd_fails(tmp_path):
    path = gds(tmp_path / "empty.gds", [("Metal1", 0, 0, 5, 1)])
    with pytest.raises(resistors.StringError, match="no rppd body"):
        check(path)


def test_command_exit_codes(tmp_path):
    def run(*args):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)

    missing = run(tmp_path / "absent.gds")
    assert missing.returncode == 2 and "cannot check" in missing.stderr
    assert run().returncode == 2


def test_generator_sections():
    sections = {name: (count, w, l) for name, count, w, l in resistors.expected()}
    assert sections == {"top": (69, 4.0, 0.5), "trim": (63, 29.535, 0.5), "bottom": (143, 4.015, 0.5)}
