import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from boxes import write_gds

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

# written out again from the kit's sg13g2.lyp, so a wrong number in the module shows
KIT = {
    "Activ": (1, 0), "nSD": (7, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0),
}


def gds(path, shapes, top="TOP"):
    return write_gds(path, shapes, KIT, top)


def counts(path, topcell=None):
    """Violations by rule, the rules without any left out."""
    _, results = rules.check(str(path), topcell)
    return {rule: markers.count() for rule, markers in results if markers.count()}


def run(*args):
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def both_orders(first, second):
    return [first + second, second + first]


# N+ and ties
def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)]


def nplus(x, y, width=1.0, height=1.0):
    return [("Activ", x, y, x + width, y + height), ("nSD", x - 0.2, y - 0.2, x + width + 0.2, y + height + 0.2)]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("gap, expected", [(19.9, {}), (20.1, {"LU.b": 1})])
def test_latchup_distance_along_x(tmp_path, order, gap, expected):
    # the far edge of the N+ area at the distance given
    shapes = both_orders(tie(0, 0), nplus(gap, 0))[order]
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("angle", [22.5, 45])
@pytest.mark.parametrize("distance, expected", [(19.9, {}), (20.1, {"LU.b": 1})])
def test_latchup_distance_is_euclidean(tmp_path, order, angle, distance, expected):
    # far corner off the axes: square sizing passes both, octagonal sizing both at 22.5 degrees
    dx = round(distance * math.cos(math.radians(angle)), 3)
    dy = round(distance * math.sin(math.radians(angle)), 3)
    shapes = both_orders(tie(0, 0), nplus(dx, dy))[order]
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_far_part_of_large_area(tmp_path, order):
    # near edge 1 um from the tie, far corner 25 um away
    shapes = both_orders(tie(0, 0), nplus(2, 0, width=24, height=1))[order]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {"LU.b": 1}


def test_latchup_large_area_with_tie_at_each_end(tmp_path):
    shapes = tie(0, 0) + nplus(2, 0, width=24, height=1) + tie(27, 0)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


def test_latchup_ignores_n_plus_in_n_well(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [("NWell", 38, -3, 44, 4)]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


def test_latchup_ignores_n_plus_under_pwell_block(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [("PWell.block", 38, -3, 44, 4)]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


def test_latchup_ignores_active_under_nsd_block(tmp_path):
    shapes = tie(0, 0) + [("Activ", 40, 0, 41, 1), ("nSD.block", 39, -1, 42, 2)]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


def test_latchup_p_plus_in_n_well_is_no_tie(tmp_path):
    shapes = tie(0, 0) + [("NWell", -2, -2, 3, 3)] + nplus(6, 0)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {"LU.b": 1}


def test_latchup_n_plus_alone(tmp_path):
    assert counts(gds(tmp_path / "t.gds", nplus(0, 0))) == {"LU.b": 1}


def test_latchup_butted_tie(tmp_path):
    shapes = [("Activ", 0, 0, 4, 1), ("pSD", 2, -0.3, 4.3, 1.3)]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


# wide-metal spacing: a wide line along x from 0 to 20 um, its neighbour above
def lines(layer, wide_width, gap, narrow_width, run=20.0, length=20.0, order=0):
    wide = [(layer, 0, 0, length, wide_width)]
    narrow = [(layer, length - run, wide_width + gap, 2 * length - run, wide_width + gap + narrow_width)]
    return both_orders(wide, narrow)[order]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("gap, expected", [(0.23, {}), (0.21, {"M1.e": 1})])
def test_metal1_space_beside_wide_line(tmp_path, order, gap, expected):
    shapes = lines("Metal1", 0.5, gap, 0.16, order=order)
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("run, expected", [(0.9, {}), (1.1, {"M1.e": 1})])
def test_metal1_parallel_run(tmp_path, order, run, expected):
    shapes = lines("Metal1", 0.5, 0.21, 0.16, run=run, order=order)
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


@pytest.mark.parametrize("width, expected", [(0.29, {}), (0.31, {"M1.e": 1})])
def test_metal1_wide_threshold(tmp_path, width, expected):
    shapes = lines("Metal1", width, 0.21, 0.16)
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


def test_two_wide_lines_facing(tmp_path):
    # the shielded check of the kit's deck misses this one
    shapes = lines("Metal1", 0.5, 0.21, 0.5)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {"M1.e": 1}


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("gap, expected", [(0.25, 0), (0.23, 1)])
def test_upper_metal_space_beside_wide_line(tmp_path, number, order, gap, expected):
    shapes = lines(f"Metal{number}", 0.5, gap, 0.2, order=order)
    assert counts(gds(tmp_path / "t.gds", shapes)) == ({f"M{number}.e": 1} if expected else {})


@pytest.mark.parametrize("width, expected", [(0.38, {}), (0.40, {"M2.e": 1})])
def test_metal2_wide_threshold(tmp_path, width, expected):
    shapes = lines("Metal2", width, 0.23, 0.2)
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


def test_metal1_and_metal2_width_differ(tmp_path):
    shapes = lines("Metal1", 0.35, 0.21, 0.16) + lines("Metal2", 0.35, 0.23, 0.2)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {"M1.e": 1}


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal2", "M2.f"), ("Metal5", "M5.f")])
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("gap, expected", [(0.65, 0), (0.5, 1)])
def test_wide_and_long(tmp_path, layer, rule, order, gap, expected):
    shapes = lines(layer, 11, gap, 0.3, run=11, length=12, order=order)
    assert counts(gds(tmp_path / "t.gds", shapes)) == ({rule: 1} if expected else {})


@pytest.mark.parametrize("width, run", [(9.9, 11), (11, 9.9)])
def test_wide_and_long_needs_both(tmp_path, width, run):
    shapes = lines("Metal1", width, 0.5, 0.3, run=run, length=12)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("gap, expected", [(5.1, {}), (4.9, {"TM2.bR": 1})])
def test_topmetal2_space(tmp_path, order, gap, expected):
    shapes = lines("TopMetal2", 6, gap, 2, run=51, length=60, order=order)
    assert counts(gds(tmp_path / "t.gds", shapes)) == expected


@pytest.mark.parametrize("width, run", [(4.9, 51), (6, 49)])
def test_topmetal2_needs_width_and_run(tmp_path, width, run):
    shapes = lines("TopMetal2", width, 4.9, 2, run=run, length=60)
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


def test_topmetal2_inductor_is_not_wide_line(tmp_path):
    shapes = lines("TopMetal2", 6, 4.9, 2, run=51, length=60) + [("IND", -1, -1, 61, 6.5)]
    assert counts(gds(tmp_path / "t.gds", shapes)) == {}


# hierarchy and top cell
def test_child_cell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("NPLUS")
    for layer, *box in nplus(0, 0):
        child.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*box))
    for layer, *box in tie(0, 0):
        top.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*box))
    for x in (10, 30):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    layout.write(str(tmp_path / "t.gds"))
    rc, out, err = run(tmp_path / "t.gds")
    assert rc == 1, err
    assert "LU.b: 1 violation at (30.500, 0.500)" in out.splitlines()


def test_named_top_cell(tmp_path):
    path = gds(tmp_path / "t.gds", lines("Metal1", 0.5, 0.21, 0.16), top="CORE")
    assert counts(path, "CORE") == {"M1.e": 1}


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "t.gds"))
    rc, out, err = run(tmp_path / "t.gds")
    assert rc == 2 and "several top cells" in err and "PASS" not in out
    rc, out, err = run(tmp_path / "t.gds", "B")
    assert rc == 0 and out.splitlines()[-1] == "rules: PASS"


# command line
def test_command_pass(tmp_path):
    rc, out, err = run(gds(tmp_path / "t.gds", tie(0, 0) + nplus(10, 0) + lines("Metal1", 0.5, 0.23, 0.16)))
    assert rc == 0, err
    lines_out = out.splitlines()
    assert lines_out[-1] == "rules: PASS"
    assert "LU.b: 0 violations" in lines_out and "TM2.bR: 0 violations" in lines_out
    assert len(lines_out) == 13


def test_command_fail(tmp_path):
    rc, out, err = run(gds(tmp_path / "t.gds", lines("Metal1", 0.5, 0.21, 0.16)))
    assert rc == 1, err
    assert out.splitlines()[-1] == "rules: FAIL"
    assert "M1.e: 1 violation at (10.000, 0.605)" in out.splitlines()


def test_missing_file(tmp_path):
    rc, out, err = run(tmp_path / "none.gds")
    assert rc == 2 and "no such file" in err and "PASS" not in out


def test_garbage_file(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(bytes(range(256)) * 8)
    rc, out, err = run(path)
    assert rc == 2 and "not a GDS file" in err and "PASS" not in out


def test_truncated_file(tmp_path):
    path = gds(tmp_path / "t.gds", lines("Metal1", 0.5, 0.21, 0.16))
    path.write_bytes(path.read_bytes()[:60])
    rc, out, err = run(path)
    assert rc == 2 and "cannot read" in err and "PASS" not in out


def test_no_top_cell(tmp_path):
    db.Layout().write(str(tmp_path / "t.gds"))
    rc, out, err = run(tmp_path / "t.gds")
    assert rc == 2 and "no top cell" in err and "PASS" not in out


def test_missing_named_cell(tmp_path):
    rc, out, err = run(gds(tmp_path / "t.gds", tie(0, 0)), "CORE")
    assert rc == 2 and "no cell named CORE" in err


def test_no_shapes_on_checked_layers(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP").shapes(layout.layer(99, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "t.gds"))
    rc, out, err = run(tmp_path / "t.gds")
    assert rc == 2 and "no shapes" in err and "PASS" not in out


def test_missing_layer_definition(tmp_path):
    path = gds(tmp_path / "t.gds", tie(0, 0) + nplus(10, 0))
    layers = {name: number for name, number in rules.LAYERS.items() if name != "pSD.drawing"}
    with pytest.raises(rules.RuleError, match="pSD.drawing"):
        rules.check(str(path), layers=layers)


def test_layer_table_matches_kit():
    names = {"Activ": "Activ.drawing", "nSD.block": "nSD.block", "pSD": "pSD.drawing",
             "NWell": "NWell.drawing", "PWell.block": "PWell.block", "IND": "IND.drawing"}
    for layer, number in KIT.items():
        if layer != "nSD":
            assert rules.LAYERS[names.get(layer, layer + ".drawing")] == number
