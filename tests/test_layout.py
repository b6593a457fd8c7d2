# ------------------------------------------------------------------------------
# test_layout.py   generator output and cell descriptions
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from dehyst.layout.cell import Cell, cut, diff, gate, pin
from dehyst.layout.devices import TOLERANCE, DeviceRules, centred, grid_units
from dehyst.layout.generator import Generator, LayoutError, build, load_cell
from dehyst.layout.measure import MeasureError, least_gap, read_cell, shapes_on
from dehyst.layout.rules import RuleError, Rules, read_layers
from dehyst.layout.template import PIN_PITCH, SITE_WIDTH
from tests.conftest import CASES

CELLS = Path(__file__).parents[1] / "dehyst" / "cells"
SIZE_KEYWORDS = {"w", "l"}


# ==============================================================================
# Contact spacing drawn at its minimum (fault F3)
# ==============================================================================

def test_contacts_drawn_exactly_at_cnt_b(stbuf_gds):
    contacts = shapes_on(stbuf_gds, "dh_stbuf_1", read_layers()["Cont"])
    assert least_gap(contacts) == pytest.approx(Rules()["Cnt.b"], abs=1e-9)


def test_metal_drawn_exactly_at_m1_b(stbuf_gds):
    metal = shapes_on(stbuf_gds, "dh_stbuf_1", read_layers()["Metal1"])
    assert least_gap(metal) == pytest.approx(Rules()["M1.b"], abs=1e-9)


def test_least_gap_picks_the_smaller_in_either_order():
    near = [(0.0, 0.0, 0.16, 0.16), (0.34, 0.0, 0.50, 0.16)]
    far = [(2.0, 0.0, 2.16, 0.16), (2.40, 0.0, 2.56, 0.16)]
    assert least_gap(near + far) == pytest.approx(0.18)
    assert least_gap(far + near) == pytest.approx(0.18)
    assert least_gap(list(reversed(near + far))) == pytest.approx(0.18)


def test_least_gap_counts_a_notch():
    shape = [(0, 0, 1, 0.2), (0, 0, 0.2, 1), (0.37, 0, 1, 1)]
    assert least_gap(shape) == pytest.approx(0.17)


def test_least_gap_of_touching_boxes_is_not_zero():
    assert least_gap([(0, 0, 1, 1), (1, 0, 2, 1), (2.5, 0, 3, 1)]) == pytest.approx(0.5)


def test_least_gap_needs_two_edges_in_reach():
    with pytest.raises(MeasureError, match="no two edges lie within 1.0 um"):
        least_gap([(0, 0, 1, 1)])
    with pytest.raises(MeasureError, match="no two edges lie within 1.0 um"):
        least_gap([])
    with pytest.raises(MeasureError, match="no two edges lie within 1.0 um"):
        least_gap([(0, 0, 0.16, 0.16), (5, 0, 5.16, 0.16)])


def test_measure_of_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"none\.gds can't be read"):
        shapes_on(tmp_path / "none.gds", "dh_stbuf_1", (6, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(MeasureError, match=r"garbled\.gds can't be read"):
        shapes_on(garbled, "dh_stbuf_1", (6, 0))


def test_measure_of_absent_cell_or_layer_fails(stbuf_gds):
    with pytest.raises(MeasureError, match="no cell"):
        shapes_on(stbuf_gds, "dh_none", (6, 0))
    with pytest.raises(MeasureError, match="no shapes"):
        shapes_on(stbuf_gds, "dh_stbuf_1", (250, 0))


# ==============================================================================
# Placement
# ==============================================================================

def test_width_is_whole_sites_and_pins_on_grid():
    generator = build("dh_stbuf_1")
    assert generator.width % generator.units(SITE_WIDTH, "site") == 0
    pins = [placed for placed in generator.placed if placed.pin]
    assert {placed.pin for placed in pins} == {"A", "X"}
    for placed in pins:
        assert placed.x % generator.units(PIN_PITCH, "pin pitch") == 0


def test_columns_sit_on_whole_grid_steps():
    generator = build("dh_stbuf_1")
    assert all(isinstance(placed.x, int) for placed in generator.placed)


def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    build("dh_stbuf_1").write(first)
    build("dh_stbuf_1").write(second)
    assert first.read_bytes() == second.read_bytes()


def small_cell(sticks):
    cell = Cell("dh_case", ports=["A", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
    cell.sticks = sticks
    return cell


def test_plain_inverter_places():
    cell = small_cell([pin("A"), diff("VDD", "VSS"), gate("P1", "N1"), diff("Y", "Y")])
    Generator(cell).build()


def test_device_between_wrong_nets_stops():
    cell = small_cell([pin("A"), diff("VDD", "VSS"), gate("P1", "N1"), diff("VDD", "Y")])
    with pytest.raises(LayoutError, match="P1 sits between VDD and VDD"):
        Generator(cell).build()


def test_island_ending_on_a_gate_stops():
    cell = small_cell([pin("A"), diff("VDD", "VSS"), gate("P1", "N1"), cut()])
    with pytest.raises(LayoutError, match="start and end on diffusion"):
        Generator(cell).build()


def test_rail_strap_into_a_contact_stops():
    """N2's VDD strap has to cross P2's contacted VSS column."""
    cell = small_cell([pin("A"), diff("Y", "Y"), gate("P1", "N1"), diff("VDD", "VSS"), cut(),
                       diff("VSS", "VDD"), gate("P2", "N2"), diff("Y", "Y")])
    cell.pmos("P2", "Y", "A", "VSS", w=1.12, l=0.13)
    cell.nmos("N2", "VDD", "A", "Y", w=0.74, l=0.13)
    with pytest.raises(LayoutError, match="dh_case: VDD strap of column 5 runs into a contact"):
        Generator(cell).build()


def test_gate_without_contact_stops():
    cell = small_cell([diff("VDD", "VSS"), gate("P1", "N1"), diff("Y", "Y")])
    with pytest.raises(LayoutError, match="no contact"):
        Generator(cell).build()


# ==============================================================================
# Grid steps and drawn sizes
# ==============================================================================

# generator rules moved one grid step in the tests below
STEP_RULES = ["Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.f", "M1.a", "M1.b", "M1.c1", "Gat.b", "Gat.c", "Act.b"]


def shifted(rule, steps):
    """Rule table with one rule moved by whole grid steps, float error left in."""
    rules = Rules()
    rules.values[rule] = rules[rule] + steps * rules["grid"]
    return rules


def drawn(gds, name):
    """Boxes by layer and label points of a cell, in database units."""
    layout, cell = read_cell(gds, name)
    boxes, points = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points.append((shape.text.trans.disp.x, shape.text.trans.disp.y))
                continue
            polygon = shape.polygon
            assert polygon.area() == polygon.bbox().area(), f"{info} shape {polygon} is not a box"
            boxes.append(((info.layer, info.datatype), polygon.bbox()))
    return layout.dbu, boxes, points


def check_grid_and_contacts(gds, name, rules):
    dbu, boxes, points = drawn(gds, name)
    step = round(rules["grid"] / dbu)
    side = round(rules["Cnt.a"] / dbu)
    cont = read_layers()["Cont"]
    assert [box for layer, box in boxes if layer == cont]
    for layer, box in boxes:
        for edge in (box.left, box.bottom, box.right, box.top):
            assert edge % step == 0, f"{layer} {box} is off the grid"
        if layer == cont:
            assert (box.width(), box.height()) == (side, side), f"Cont {box}"
    for x, y in points:
        assert x % step == 0 and y % step == 0, f"label at {x}, {y} is off the grid"
    return dbu, boxes


def test_every_edge_on_the_grid_and_every_contact_square(stbuf_gds):
    check_grid_and_contacts(stbuf_gds, "dh_stbuf_1", Rules())


@pytest.mark.parametrize("rule", STEP_RULES)
def test_rule_one_grid_step_lower_still_builds(rule, tmp_path):
    rules = shifted(rule, -1)
    gds = tmp_path / "dh_stbuf_1.gds"
    Generator(load_cell("dh_stbuf_1"), rules=rules).build().write(gds)
    check_grid_and_contacts(gds, "dh_stbuf_1", rules)


@pytest.mark.parametrize("rule", STEP_RULES)
def test_rule_one_grid_step_higher_still_builds(rule, tmp_path):
    rules = shifted(rule, 1)
    gds = tmp_path / "dh_stbuf_1.gds"
    Generator(load_cell("dh_stbuf_1"), rules=rules).build().write(gds)
    check_grid_and_contacts(gds, "dh_stbuf_1", rules)


@pytest.mark.parametrize("rule, layer", [("Cnt.b", "Cont"), ("M1.b", "Metal1")])
def test_space_one_grid_step_lower_is_drawn_at_its_value(rule, layer, tmp_path):
    rules = shifted(rule, -1)
    gds = tmp_path / "dh_stbuf_1.gds"
    Generator(load_cell("dh_stbuf_1"), rules=rules).build().write(gds)
    shapes = shapes_on(gds, "dh_stbuf_1", read_layers()[layer])
    assert least_gap(shapes) == pytest.approx(rules[rule], abs=1e-9)


def test_gate_contact_centred_on_a_half_step_stays_square(tmp_path):
    """With Cnt.b one step lower the middle track's centre falls on a half step."""
    rules = shifted("Cnt.b", -1)
    generator = Generator(load_cell("dh_stbuf_1"), rules=rules).build()
    lower, upper = generator.track_y["lower"], generator.track_y["upper"]
    assert (lower[0] + upper[1]) % 2 == 1

    gds = tmp_path / "dh_stbuf_1.gds"
    generator.write(gds)
    dbu, boxes = check_grid_and_contacts(gds, "dh_stbuf_1", rules)
    scale = round(rules["grid"] / dbu)
    between = [box for layer, box in boxes if layer == read_layers()["Cont"]
               and box.bottom > lower[1] * scale and box.top < upper[0] * scale]
    assert len(between) == 2
    side = round(rules["Cnt.a"] / dbu)
    assert all((box.width(), box.height()) == (side, side) for box in between)


def odd_length_inverter():
    cell = Cell("dh_case", ports=["A", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.135)
    cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.135)
    cell.sticks = [pin("A"), diff("Y", "Y"), gate("P1", "N1"), diff("VDD", "VSS")]
    return cell


def test_odd_gate_length_keeps_its_length_and_contact_space(tmp_path):
    rules = Rules()
    gds = tmp_path / "dh_case.gds"
    Generator(odd_length_inverter(), rules=rules).build().write(gds)
    dbu, boxes = check_grid_and_contacts(gds, "dh_case", rules)

    length = round(0.135 / dbu)
    poly = [box for layer, box in boxes if layer == read_layers()["GatPoly"]]
    (finger,) = [box for box in poly if box.height() > box.width() and box.width() == length]
    contacts = [box for layer, box in boxes if layer == read_layers()["Cont"]
                and box.bottom < finger.top and box.top > finger.bottom]
    left = min(finger.left - box.right for box in contacts if box.right <= finger.left)
    right = min(box.left - finger.right for box in contacts if box.left >= finger.right)
    assert left == right == round(rules["Cnt.f"] / dbu)


def test_contact_to_gate_step_differs_by_side_for_odd_lengths():
    rules = DeviceRules(Rules())
    contact_to_gate = rules.contact_to_gate
    assert rules.contact_edges == (-16, 16)
    assert rules.contact_to_gate_centre(27, gate_right=True) == 16 + contact_to_gate + 13
    assert rules.contact_to_gate_centre(27, gate_right=False) == 14 + contact_to_gate + 16
    assert rules.contact_to_gate_centre(26, gate_right=True) == rules.contact_to_gate_centre(26, gate_right=False)


def test_centred_odd_size_leans_right():
    assert centred(32) == (-16, 16)
    assert centred(33) == (-16, 17)
    assert centred(1) == (0, 1)


def test_grid_units_take_float_error_up_to_the_tolerance():
    grid = Rules()["grid"]
    assert grid_units(Rules()["Cnt.b"] - grid, grid, "rule Cnt.b") == round(Rules()["Cnt.b"] / grid) - 1
    assert grid_units(grid * (35 + 0.9 * TOLERANCE), grid, "rule Cnt.b") == 35
    assert grid_units(grid * (35 - 0.9 * TOLERANCE), grid, "rule Cnt.b") == 35
    with pytest.raises(RuleError, match=r"rule Cnt\.b of .* um is off the 0\.005 um grid"):
        grid_units(grid * (35 + 1.1 * TOLERANCE), grid, "rule Cnt.b")
    with pytest.raises(RuleError, match=r"rule Cnt\.b of .* um is off the 0\.005 um grid"):
        grid_units(grid * (35 - 1.1 * TOLERANCE), grid, "rule Cnt.b")


def test_grid_that_is_not_a_length_stops():
    for grid in (0.0, -0.005, float("nan")):
        with pytest.raises(RuleError, match="is not a positive length"):
            grid_units(0.16, grid, "rule Cnt.a")


def test_rule_off_the_grid_stops():
    rules = shifted("Cnt.b", -0.5)
    with pytest.raises(RuleError, match=r"rule Cnt\.b of 0\.1775 um is off the 0\.005 um grid"):
        Generator(load_cell("dh_stbuf_1"), rules=rules).build()


def test_device_size_off_the_grid_stops():
    cell = small_cell([pin("A"), diff("VDD", "VSS"), gate("P1", "N1"), diff("Y", "Y")])
    cell.pmos("P1", "Y", "A", "VDD", w=1.1225, l=0.13)
    with pytest.raises(LayoutError, match=r"dh_case: P1 W of 1\.1225 um is off the 0\.005 um grid"):
        Generator(cell).build()


# ==============================================================================
# No coordinates in cell descriptions
# ==============================================================================

def numeric_literals(source):
    """Numbers in a description other than device W and L, with line numbers."""
    tree = ast.parse(source)
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.keyword) and node.arg in SIZE_KEYWORDS:
            allowed.add(id(node.value))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool) and id(node) not in allowed:
            found.append((node.lineno, node.value))
    return found


def test_descriptions_hold_no_coordinates():
    descriptions = sorted(CELLS.glob("dh_*.py"))
    assert descriptions
    for path in descriptions:
        assert numeric_literals(path.read_text()) == [], path.name


def test_scan_finds_a_planted_coordinate():
    source = (CASES / "description_with_coordinate.py.txt").read_text()
    assert [value for _, value in numeric_literals(source)] == [0.48]


def test_scan_of_garbled_description_fails():
    with pytest.raises(SyntaxError, match="was never closed"):
        numeric_literals((CASES / "description_garbled.py.txt").read_text())
