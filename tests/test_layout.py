# ------------------------------------------------------------------------------
# test_layout.py   generator output and cell descriptions
# ------------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

from dehyst.layout.cell import Cell, cut, diff, gate, pin
from dehyst.layout.generator import Generator, LayoutError, build
from dehyst.layout.measure import MeasureError, least_gap, shapes_on
from dehyst.layout.rules import Rules, read_layers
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
    with pytest.raises(MeasureError):
        least_gap([(0, 0, 1, 1)])
    with pytest.raises(MeasureError):
        least_gap([])
    with pytest.raises(MeasureError):
        least_gap([(0, 0, 0.16, 0.16), (5, 0, 5.16, 0.16)])


def test_measure_of_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(MeasureError):
        shapes_on(tmp_path / "none.gds", "dh_stbuf_1", (6, 0))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(MeasureError):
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
    assert generator.width / SITE_WIDTH == pytest.approx(round(generator.width / SITE_WIDTH))
    pins = [placed for placed in generator.placed if placed.pin]
    assert {placed.pin for placed in pins} == {"A", "X"}
    for placed in pins:
        assert placed.x / PIN_PITCH == pytest.approx(round(placed.x / PIN_PITCH))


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
    cell = small_cell([pin("A"), diff("Y", "Y"), gate("P1", "N1"), diff("VDD", "VSS"), cut(),
                       diff("VSS", "VDD")])
    with pytest.raises(LayoutError):
        Generator(cell).build()


def test_gate_without_contact_stops():
    cell = small_cell([diff("VDD", "VSS"), gate("P1", "N1"), diff("Y", "Y")])
    with pytest.raises(LayoutError, match="no contact"):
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
    with pytest.raises(SyntaxError):
        numeric_literals((CASES / "description_garbled.py.txt").read_text())
