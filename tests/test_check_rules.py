"""Tie distance and wide-line spacing tests on small layouts of known answer."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("check_rules", ROOT / "layout" / "check_rules.py")
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)


def layout_with(boxes):
    """A one-cell layout from (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, top


def rule(name):
    return next(one for one in check_rules.WIDE_RULES if one.name == name)


@pytest.mark.parametrize("gap, expected", [(19.9, 19.9), (20.1, 20.1), (5.0, 5.0)])
def test_tie_distance_is_farthest_n_plus_point(gap, expected):
    print(f"N+ box of 1 um, tie {gap} um from its far edge: worst distance {expected} um")
    layout, top = layout_with([
        (check_rules.ACTIV, 0, 0, 1, 1),
        (check_rules.ACTIV, gap, 0, gap + 1, 1),
        (check_rules.PSD, gap - 0.2, -0.2, gap + 1.2, 1.2),
    ])
    assert check_rules.tie_distance_um(layout, top) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("near_first", [True, False])
def test_tie_distance_takes_the_worst_area(near_first):
    print("two N+ areas 5 um and 19.9 um from one tie, in both orders: worst 19.9 um")
    areas = [(check_rules.ACTIV, 14, 0, 15, 1), (check_rules.ACTIV, 0.1, 0, 1.1, 1)]
    if not near_first:
        areas.reverse()
    layout, top = layout_with(areas + [(check_rules.ACTIV, 20, 0, 21, 1), (check_rules.PSD, 19.8, -0.2, 21.2, 1.2)])
    assert check_rules.tie_distance_um(layout, top) == pytest.approx(19.9, abs=0.005)


def test_n_plus_in_nwell_needs_no_tie():
    print("an N+ area inside an NWell is no latch-up area: distance 0")
    layout, top = layout_with([(check_rules.ACTIV, 0, 0, 1, 1), (check_rules.NWELL, -1, -1, 2, 2)])
    assert check_rules.tie_distance_um(layout, top) == 0.0


def test_no_tie_is_infinite():
    print("an N+ area with no substrate tie at all: infinite distance")
    layout, top = layout_with([(check_rules.ACTIV, 0, 0, 1, 1)])
    assert check_rules.tie_distance_um(layout, top) == float("inf")


def wide_pair(layer, width, length, space, neighbour_length, wide_left=True):
    """A wide line and a narrow neighbour, side by side."""
    narrow = 0.2
    if wide_left:
        boxes = [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + narrow, neighbour_length)]
    else:
        boxes = [(layer, 0, 0, narrow, neighbour_length), (layer, narrow + space, 0, narrow + space + width, length)]
    return layout_with(boxes)


@pytest.mark.parametrize("name, width, length, space, run, violations", [
    ("M1.e", 0.4, 3.0, 0.21, 2.0, 1),
    ("M1.e", 0.4, 3.0, 0.23, 2.0, 0),
    ("M1.e", 0.4, 3.0, 0.21, 0.9, None),
    ("M1.e", 0.3, 3.0, 0.19, 2.0, None),
    ("M2.e", 0.45, 3.0, 0.23, 2.0, 1),
    ("M2.e", 0.45, 3.0, 0.25, 2.0, 0),
    ("M5.e", 0.45, 3.0, 0.23, 2.0, 1),
    ("M1.f", 10.5, 12.0, 0.55, 11.0, 1),
    ("M1.f", 10.5, 12.0, 0.65, 11.0, 0),
    ("M3.f", 10.5, 12.0, 0.55, 9.0, None),
    ("TM2.bR", 5.5, 60.0, 4.9, 55.0, 1),
    ("TM2.bR", 5.5, 60.0, 5.1, 55.0, 0),
    ("TM2.bR", 5.5, 60.0, 4.9, 40.0, None),
])
@pytest.mark.parametrize("wide_left", [True, False])
def test_wide_line_space(name, width, length, space, run, violations, wide_left):
    one = rule(name)
    print(f"{name}: line {width} um wide, neighbour at {space} um over {run} um, wide line "
          f"{'left' if wide_left else 'right'}: {violations} violations")
    layout, top = wide_pair(check_rules.METALS[one.layer], width, length, space, run, wide_left)
    smallest, found, lines = check_rules.wide_spaces(layout, top, one)
    assert lines == (0 if width <= one.width_um else 1)
    if violations is None:
        assert smallest is None and found == 0
    else:
        assert found == violations
        assert smallest == pytest.approx(space, abs=0.001)


def test_smallest_space_is_the_nearer_neighbour():
    print("neighbours at 0.25 and 0.23 um on either side of a wide Metal2 line: smallest 0.23 um")
    layer = check_rules.METALS["Metal2"]
    layout, top = layout_with([(layer, 0, 0, 0.2, 3), (layer, 0.45, 0, 0.95, 3), (layer, 1.18, 0, 1.38, 3)])
    smallest, found, lines = check_rules.wide_spaces(layout, top, rule("M2.e"))
    assert lines == 1
    assert smallest == pytest.approx(0.23, abs=0.001)
    assert found == 1


def test_check_counts_failures(tmp_path):
    print("a layout with one M1.e violation and a tie at 20.1 um has two failures")
    layout, top = layout_with([
        (check_rules.ACTIV, 0, 0, 1, 1), (check_rules.ACTIV, 20.1, 0, 21.1, 1), (check_rules.PSD, 20, -0.2, 21.2, 1.2),
        (check_rules.METALS["Metal1"], 0, 0, 0.4, 3), (check_rules.METALS["Metal1"], 0.61, 0, 0.81, 3),
        (check_rules.METALS["Metal2"], 0, 0, 0.2, 0.2),
    ])
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert check_rules.check(path) == 2
    assert check_rules.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    print("a GDS that is not there fails with its own exit status")
    with pytest.raises(check_rules.LayoutError):
        check_rules.check(tmp_path / "none.gds")
    assert check_rules.main([str(tmp_path / "none.gds")]) == 2


def test_missing_layer_fails(tmp_path):
    print("a GDS with no Metal2 fails")
    layout, top = layout_with([(check_rules.ACTIV, 0, 0, 1, 1), (check_rules.METALS["Metal1"], 0, 0, 1, 1)])
    path = tmp_path / "no_metal2.gds"
    layout.write(str(path))
    with pytest.raises(check_rules.LayoutError):
        check_rules.check(path)


def test_garbled_file_fails(tmp_path):
    print("a file that is no GDS fails")
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(check_rules.LayoutError):
        check_rules.check(path)
