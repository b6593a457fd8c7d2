# ------------------------------------------------------------------------------
# test_layout.py   generator output and cell descriptions
# ------------------------------------------------------------------------------

import ast
import dataclasses
from pathlib import Path

import pytest

from dehyst.layout.cell import RAILS, Cell, column, cut, diff, finger, gate, pin
from dehyst.layout.devices import TOLERANCE, centred, grid_units
from dehyst.layout.generator import Generator, LayoutError, build, load_cell
from dehyst.layout.measure import (MeasureError, least_area, least_enclosure, least_gap, least_separation,
                                   read_cell, shapes_on)
from dehyst.layout.rules import RuleError, Rules, read_layers
from dehyst.layout.template import HEIGHT, PIN_PITCH, SITE_WIDTH
from tests.conftest import CASES

CELLS = Path(__file__).parents[1] / "dehyst" / "cells"
SIZE_KEYWORDS = {"w", "l", "ng"}


# ==============================================================================
# Shapes read back from a GDS
# ==============================================================================

def drawn(gds, name):
    """Boxes by layer and labels of a cell, in database units."""
    layout, cell = read_cell(gds, name)
    boxes, labels = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, shape.text.trans.disp.x, shape.text.trans.disp.y))
                continue
            polygon = shape.polygon
            assert polygon.area() == polygon.bbox().area(), f"{info} shape {polygon} is not a box"
            boxes.append(((info.layer, info.datatype), polygon.bbox()))
    return layout.dbu, boxes, labels


def check_grid_and_contacts(gds, name, rules):
    dbu, boxes, labels = drawn(gds, name)
    step = round(rules["grid"] / dbu)
    side = round(rules["Cnt.a"] / dbu)
    cont = read_layers()["Cont"]
    assert [box for layer, box in boxes if layer == cont]
    for layer, box in boxes:
        for edge in (box.left, box.bottom, box.right, box.top):
            assert edge % step == 0, f"{layer} {box} is off the grid"
        if layer == cont:
            assert (box.width(), box.height()) == (side, side), f"Cont {box}"
    for text, x, y in labels:
        assert x % step == 0 and y % step == 0, f"label {text} at {x}, {y} is off the grid"
    return dbu, boxes


def diffusion_contact_columns(gds, name):
    """Contacts on device Activ, grouped by column x and row, bottom to top."""
    dbu, boxes, _ = drawn(gds, name)
    layers = read_layers()
    activ = [box for layer, box in boxes if layer == layers["Activ"]]
    height = round(HEIGHT / dbu)
    columns = {}
    for layer, box in boxes:
        if layer != layers["Cont"] or box.center().y in (0, height):
            continue
        if any(area.contains(box.p1) and area.contains(box.p2) for area in activ):
            row = "p" if box.center().y > height // 2 else "n"
            columns.setdefault((box.center().x, row), []).append(box)
    return dbu, {key: sorted(found, key=lambda box: box.bottom) for key, found in sorted(columns.items())}


def contact_gaps(column):
    return [upper.bottom - lower.top for lower, upper in zip(column, column[1:])]


# ==============================================================================
# Spaces drawn at their rule (fault F3)
# ==============================================================================

def test_contacts_drawn_exactly_at_cnt_b(stbuf_gds):
    contacts = shapes_on(stbuf_gds, "dh_stbuf_1", read_layers()["Cont"])
    assert least_gap(contacts) == pytest.approx(Rules()["Cnt.b"], abs=1e-9)


def test_each_diffusion_column_packs_its_contacts_at_cnt_b(stbuf_gds):
    # these are the gaps that F3 narrows
    dbu, columns = diffusion_contact_columns(stbuf_gds, "dh_stbuf_1")
    space = round(Rules()["Cnt.b"] / dbu)
    packed = {key: column for key, column in columns.items() if len(column) > 1}
    assert len(packed) >= 4
    for key, column in packed.items():
        assert set(contact_gaps(column)) == {space}, key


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


def test_least_area_picks_the_smaller_in_either_order():
    small = [(0.0, 0.0, 0.3, 0.3)]
    large = [(1.0, 1.0, 1.5, 1.5)]
    assert least_area(small + large) == pytest.approx(0.09)
    assert least_area(large + small) == pytest.approx(0.09)


def test_least_area_merges_touching_boxes():
    assert least_area([(0.0, 0.0, 0.3, 0.3), (0.3, 0.0, 0.6, 0.1)]) == pytest.approx(0.12)


def test_least_area_of_nothing_fails():
    with pytest.raises(MeasureError, match="no shapes to measure an area of"):
        least_area([])


def test_least_enclosure_picks_the_smaller_in_either_order():
    outer = [(0.0, 0.0, 1.0, 1.0)]
    near = (0.09, 0.2, 0.25, 0.36)
    far = (0.5, 0.5, 0.66, 0.66)
    assert least_enclosure(outer, [near, far]) == pytest.approx(0.09)
    assert least_enclosure(outer, [far, near]) == pytest.approx(0.09)


def test_least_enclosure_one_step_either_side_of_a_value():
    outer = [(0.0, 0.0, 1.0, 1.0)]
    assert least_enclosure(outer, [(0.085, 0.2, 0.245, 0.36)]) == pytest.approx(0.085)
    assert least_enclosure(outer, [(0.095, 0.2, 0.255, 0.36)]) == pytest.approx(0.095)


def test_shape_past_the_outer_edge_is_enclosed_by_nothing():
    assert least_enclosure([(0.0, 0.0, 1.0, 1.0)], [(-0.05, 0.2, 0.11, 0.36)]) == 0.0
    assert least_enclosure([(0.0, 0.0, 1.0, 1.0)], [(2.0, 2.0, 2.16, 2.16)]) == 0.0


def test_least_enclosure_needs_an_inner_shape_in_reach():
    with pytest.raises(MeasureError, match="no inner shapes"):
        least_enclosure([(0.0, 0.0, 1.0, 1.0)], [])
    with pytest.raises(MeasureError, match="no inner shape lies within 0.1 um"):
        least_enclosure([(0.0, 0.0, 1.0, 1.0)], [(0.4, 0.4, 0.56, 0.56)], reach=0.1)


def test_least_separation_picks_the_smaller_in_either_order():
    first = [(0.0, 0.0, 1.0, 1.0)]
    near = (1.09, 0.2, 1.25, 0.36)
    far = (1.5, 0.2, 1.66, 0.36)
    assert least_separation(first, [near, far]) == pytest.approx(0.09)
    assert least_separation(first, [far, near]) == pytest.approx(0.09)
    assert least_separation([near, far], first) == pytest.approx(0.09)


def test_least_separation_is_measured_corner_to_corner():
    assert least_separation([(0.0, 0.0, 1.0, 1.0)], [(1.06, 1.08, 1.2, 1.2)]) == pytest.approx(0.1)


def test_touching_or_overlapping_shapes_are_separated_by_nothing():
    assert least_separation([(0.0, 0.0, 1.0, 1.0)], [(1.0, 0.2, 1.16, 0.36)]) == 0.0
    assert least_separation([(0.0, 0.0, 1.0, 1.0)], [(0.9, 0.2, 1.06, 0.36)]) == 0.0


def test_least_separation_needs_shapes_on_both_sides_in_reach():
    with pytest.raises(MeasureError, match="no shapes on one side"):
        least_separation([(0.0, 0.0, 1.0, 1.0)], [])
    with pytest.raises(MeasureError, match="no two shapes lie within 1.0 um"):
        least_separation([(0.0, 0.0, 1.0, 1.0)], [(3.0, 3.0, 3.2, 3.2)])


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
# Width, pins and rebuild
# ==============================================================================

def test_width_is_whole_sites_and_at_most_eight():
    generator = build("dh_stbuf_1")
    site = generator.units(SITE_WIDTH, "site")
    assert generator.width % site == 0
    assert generator.width <= 8 * site
    assert generator.row.um(generator.width) <= round(8 * SITE_WIDTH, 6)


def test_signal_pin_labels_sit_on_the_pin_grid(stbuf_gds):
    dbu, _, labels = drawn(stbuf_gds, "dh_stbuf_1")
    signals = {text: x for text, x, _ in labels if text not in RAILS}
    assert set(signals) == {"A", "X"}
    pitch = round(PIN_PITCH / dbu)
    for text, x in signals.items():
        assert x % pitch == 0, f"pin {text} at x = {x * dbu} um"


def test_columns_sit_on_whole_grid_steps():
    generator = build("dh_stbuf_1")
    assert all(isinstance(placed.x, int) for placed in generator.placed)


def test_rebuild_is_byte_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    build("dh_stbuf_1").write(first)
    build("dh_stbuf_1").write(second)
    assert first.read_bytes() == second.read_bytes()


# ==============================================================================
# Descriptions the generator refuses
# ==============================================================================

def inverter(sticks, wires=(("A", "mid"),)):
    cell = Cell("dh_case", ports=["A", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
    cell.sticks = sticks
    for net, level in wires:
        cell.wire(net, level)
    return cell


def plain_inverter():
    return inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"),
                     pin("Y", "low")], wires=[("A", "mid"), ("Y", "low")])


def test_plain_inverter_builds():
    Generator(plain_inverter()).build()


def test_device_between_wrong_nets_stops():
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("VDD", "Y")])
    with pytest.raises(LayoutError, match="dh_case: P1 sits between VDD and VDD, not Y and VDD"):
        Generator(cell).build()


def test_island_ending_on_a_gate_stops():
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), cut()])
    with pytest.raises(LayoutError, match="p island must start and end on a contacted diffusion"):
        Generator(cell).build()


def test_diffusion_columns_touching_without_a_gate_stop():
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"),
                     diff("Y", "Y")])
    with pytest.raises(LayoutError, match=r"p diffusion columns touch with no gate between; put a cut\(\)"):
        Generator(cell).build()


def test_rail_strap_into_a_contact_of_its_column_stops():
    # P2's VSS strap runs down to its rail through N2's Y contact below it
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"), cut(),
                     diff("Y", "VSS"), gate("P2", "N2"), diff("VSS", "Y")])
    cell.pmos("P2", "Y", "A", "VSS", w=1.12, l=0.13)
    cell.nmos("N2", "Y", "A", "VSS", w=0.74, l=0.13)
    with pytest.raises(LayoutError, match="dh_case: Metal1 of VSS and Y meet in column 7"):
        Generator(cell).build()


def test_gate_net_without_contact_stops():
    cell = inverter([diff("VDD", "VSS"), gate("P1", "N1"), diff("Y", "Y")], wires=())
    with pytest.raises(LayoutError, match="dh_case: gate net A has no contact"):
        Generator(cell).build()


def test_wire_crossing_a_strap_stops():
    # Y's strap joins its P and N contacts through the gap, across A's wire
    cell = inverter([pin("A", "mid"), diff("Y", "Y"), gate("P1", "N1", at="mid"), diff("VDD", "VSS")])
    with pytest.raises(LayoutError, match="dh_case: wire of A at mid crosses Y in column 1"):
        Generator(cell).build()


def test_poly_bar_crossing_a_gate_stops():
    cell = Cell("dh_case", ports=["A", "B", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=1.12, l=0.13)
    cell.pmos("P2", "VDD", "B", "Y", w=1.12, l=0.13)
    cell.pmos("P3", "Y", "A", "VDD", w=1.12, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
    cell.nmos("N2", "VSS", "B", "Y", w=0.74, l=0.13)
    cell.nmos("N3", "Y", "A", "VSS", w=0.74, l=0.13)
    cell.sticks = [diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"), gate("P2", "N2", at="high"),
                   diff("VDD", "VSS"), gate("P3", "N3"), diff("Y", "Y")]
    cell.poly("A", "low", ["P1", "P3"])
    with pytest.raises(LayoutError, match="dh_case: poly bar of A at low crosses the gate of B in column 3"):
        Generator(cell).build()


def test_net_in_two_unconnected_pieces_stops():
    cell = inverter([diff("Y", "Y"), gate("P1", "N1", at="mid"), diff("VDD", "VSS"), gate("P2", "N2", at="mid"),
                     diff("Y", "Y")])
    cell.pmos("P2", "Y", "A", "VDD", w=1.12, l=0.13)
    cell.nmos("N2", "Y", "A", "VSS", w=0.74, l=0.13)
    with pytest.raises(LayoutError, match="dh_case: net Y is drawn in 2 unconnected pieces"):
        Generator(cell).build()


def test_port_without_pin_stops():
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y")])
    with pytest.raises(LayoutError, match="dh_case: port Y has no pin"):
        Generator(cell).build()


def two_finger_inverter(p_width, n_width, pin_level="high"):
    cell = inverter([diff("Y", "Y"), gate("P1", "N1", at="high"), pin("A", pin_level), diff("VDD", "VSS"),
                     gate("P1", "N1", at="high"), diff("Y", "Y"), pin("Y", "low")],
                    wires=[("A", "high"), ("Y", "low")])
    cell.pmos("P1", "Y", "A", "VDD", w=p_width, l=0.13, ng=2)
    cell.nmos("N1", "Y", "A", "VSS", w=n_width, l=0.13, ng=2)
    return cell


def test_two_finger_inverter_builds():
    Generator(two_finger_inverter(2.24, 1.48)).build()


def test_width_not_splitting_into_fingers_on_the_grid_stops():
    cell = two_finger_inverter(2.245, 1.48)
    with pytest.raises(LayoutError, match=r"dh_case: P1 W of 2\.245 um does not split into 2 fingers on the grid"):
        Generator(cell).build()


def test_finger_count_other_than_ng_stops():
    cell = plain_inverter()
    cell.pmos("P1", "Y", "A", "VDD", w=2.24, l=0.13, ng=2)
    with pytest.raises(LayoutError, match="dh_case: P1 has 1 fingers drawn and ng=2"):
        Generator(cell).build()


def test_bare_column_between_unequal_fingers_stops():
    cell = Cell("dh_case", ports=["A", "B", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "pmid", w=1.12, l=0.13)
    cell.pmos("P2", "pmid", "B", "VDD", w=0.55, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.74, l=0.13)
    cell.nmos("N2", "Y", "B", "VSS", w=0.74, l=0.13)
    cell.sticks = [pin("A", "mid"), diff("Y", "Y"), gate("P1", "N1", at="mid"), diff(".", "VSS"),
                   gate("P2", "N2", at="mid"), diff("VDD", "Y"), pin("B", "mid")]
    cell.wire("A", "mid")
    cell.wire("B", "mid")
    with pytest.raises(LayoutError, match="dh_case: fingers of unequal width meet at the bare column 3"):
        Generator(cell).build()


def split_column(widening):
    """P on S over N on SB, pads at high and low; wider devices narrow the gap between them."""
    cell = Cell("dh_case", ports=["S", "SB", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "S", "VDD", w=round(1.12 + widening, 3), l=0.13)
    cell.nmos("N1", "Y", "SB", "VSS", w=0.74, l=0.13)
    cell.sticks = [pin("S", "high"), pin("SB", "low"), diff("VDD", "VSS"),
                   gate("P1", "N1", at={"p": "high", "n": "low"}), diff("Y", "Y"), pin("Y", "mid")]
    cell.wire("S", "high")
    cell.wire("SB", "low")
    cell.wire("Y", "mid")
    return cell


def test_split_pads_at_gat_b_build(tmp_path):
    rules = Rules()
    gds = tmp_path / "dh_case.gds"
    Generator(split_column(0.04)).build().write(gds)
    poly = shapes_on(gds, "dh_case", read_layers()["GatPoly"])
    assert least_gap(poly) == pytest.approx(rules["Gat.b"], abs=1e-9)


def test_split_pads_one_step_inside_gat_b_stop():
    with pytest.raises(LayoutError, match="dh_case: GatPoly of S and SB meet in column 3"):
        Generator(split_column(0.045)).build()


def test_split_pads_with_their_metal_too_close_stop():
    with pytest.raises(LayoutError, match="dh_case: Metal1 of S and SB meet in column 3"):
        Generator(split_column(0.1)).build()


def test_wire_at_unknown_level_stops():
    cell = plain_inverter()
    cell.wires[0] = ("A", "middle", None)
    with pytest.raises(LayoutError, match="dh_case: wire of A at unknown level 'middle'"):
        Generator(cell).build()


def test_gate_contact_at_unknown_level_stops():
    cell = plain_inverter()
    cell.sticks[2] = gate("P1", "N1", at="middle")
    with pytest.raises(LayoutError, match=r"dh_case: gate contact of P1 at 'middle', not one of \['high', 'mid', 'low'\]"):
        Generator(cell).build()


def test_gate_contact_in_unknown_row_stops():
    with pytest.raises(ValueError, match=r"gate contact rows \['x'\] are not p or n"):
        gate("P1", "N1", at={"p": "high", "x": "low"})


def test_poly_bar_at_unknown_level_stops():
    cell = plain_inverter()
    cell.poly("A", "p_edge", ["P1", "N1"])
    with pytest.raises(LayoutError, match=r"dh_case: poly bar of A at 'p_edge', not one of"):
        Generator(cell).build()


def test_pin_at_unknown_level_stops():
    cell = two_finger_inverter(2.24, 1.48, pin_level="middle")
    with pytest.raises(LayoutError, match="dh_case: pin A at unknown level 'middle'"):
        Generator(cell).build()


# ==============================================================================
# Grid steps and drawn sizes
# ==============================================================================

# generator rules moved one grid step in the tests below
STEP_RULES = ["Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c1", "M1.e",
              "Gat.b", "Gat.c", "Gat.d", "Act.b", "V1.a", "V1.c1"]


def shifted(rule, steps):
    """Rule table with one rule moved by whole grid steps, float error left in."""
    rules = Rules()
    rules.values[rule] = rules[rule] + steps * rules["grid"]
    return rules


def test_every_edge_on_the_grid_and_every_contact_square(stbuf_gds):
    check_grid_and_contacts(stbuf_gds, "dh_stbuf_1", Rules())


@pytest.mark.parametrize("steps", [-1, 1])
@pytest.mark.parametrize("rule", STEP_RULES)
def test_rule_one_grid_step_off_still_builds_on_the_grid(rule, steps, tmp_path):
    rules = shifted(rule, steps)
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


def test_contact_columns_follow_cnt_b_one_step_lower(tmp_path):
    rules = shifted("Cnt.b", -1)
    gds = tmp_path / "dh_stbuf_1.gds"
    Generator(load_cell("dh_stbuf_1"), rules=rules).build().write(gds)
    dbu, columns = diffusion_contact_columns(gds, "dh_stbuf_1")
    space = round(rules["Cnt.b"] / dbu)
    packed = [column for column in columns.values() if len(column) > 1]
    assert packed
    assert all(set(contact_gaps(column)) == {space} for column in packed)


# ==============================================================================
# Band edges one grid step lower
# ==============================================================================

# rules that set an edge of a device band: the end caps' room from the taps,
# the gates' room from pSD, and the P Activ's inset from the cell's sides
BAND_RULES = ["Gat.c", "Gat.d", "pSD.c", "pSD.i", "pSD.j"]
LIBRARY = sorted(path.stem for path in CELLS.glob("dh_*.py"))


def test_library_is_the_four_cells():
    assert LIBRARY == ["dh_pdly2_1", "dh_stbuf_1", "dh_stdly2_1", "dh_stnand2_1"]


@pytest.mark.parametrize("name", LIBRARY)
@pytest.mark.parametrize("rule", BAND_RULES)
def test_band_rule_one_step_lower_builds_every_library_cell(rule, name):
    rules = shifted(rule, -1)
    assert rules[rule] < Rules()[rule]
    Generator(load_cell(name), rules=rules).build()


def pdly2_rows(steps):
    """Rows and levels only, because a tighter pSD.j narrows the gap past what the cell needs."""
    from dehyst.layout.placement import Placement
    from dehyst.layout.row import Row

    placement = Placement(load_cell("dh_pdly2_1"), Row(rules=shifted("pSD.j", steps)))
    placement.vertical()
    return placement


def test_relaxed_psd_j_leaves_the_n_row_where_its_bridge_holds_it():
    # the n1 column under the nmid1 bridge holds exactly one contact at the kit's pSD.j
    kit, lower, higher = pdly2_rows(0), pdly2_rows(-1), pdly2_rows(1)
    assert lower.n_top == kit.n_top
    assert higher.n_top == kit.n_top + 1
    (contact,) = lower.contact_window(5, "n")
    keep = lower.sizes.metal_space + lower.sizes.metal_end
    assert contact[0] == lower.levels["n_edge"][1] + keep
    assert contact[1] == lower.n_top - lower.sizes.activ_enclosure


def test_relaxed_psd_j_moves_an_n_row_that_nothing_holds():
    kit = Generator(load_cell("dh_stbuf_1")).build().placement
    lower = Generator(load_cell("dh_stbuf_1"), rules=shifted("pSD.j", -1)).build().placement
    assert lower.n_top == kit.n_top - 1


def narrow_bridge(p_width, n_width):
    """gen_bridge with narrower devices, whose output columns sit under both bridges."""
    from tests.build_cases import load_case

    cell = load_case("gen_bridge")
    for name, device in list(cell.devices.items()):
        width = p_width if device.kind == "pmos" else n_width
        cell.devices[name] = dataclasses.replace(device, w=width)
    return cell


def test_bridge_moves_a_narrow_row_toward_the_gap_by_its_shortfall():
    # one contact just fits the output columns of 0.58 um P and N; narrower rows move
    fits = Generator(narrow_bridge(0.58, 0.58)).build().placement
    short = Generator(narrow_bridge(0.575, 0.575)).build().placement
    wide = Generator(narrow_bridge(0.585, 0.585)).build().placement
    assert (short.n_top, short.p_bottom) == (fits.n_top, fits.p_bottom)
    assert (wide.n_top, wide.p_bottom) == (fits.n_top + 1, fits.p_bottom - 1)
    narrow = Generator(narrow_bridge(0.42, 0.42)).build().placement
    assert (narrow.n_top, narrow.p_bottom) == (fits.n_top, fits.p_bottom)
    keep = narrow.sizes.metal_space + narrow.sizes.metal_end
    (p_contact,) = narrow.contact_window(5, "p")
    (n_contact,) = narrow.contact_window(5, "n")
    assert p_contact[1] == narrow.levels["p_edge"][0] - keep
    assert p_contact[0] == narrow.p_bottom + narrow.sizes.activ_enclosure
    assert n_contact[0] == narrow.levels["n_edge"][1] + keep
    assert n_contact[1] == narrow.n_top - narrow.sizes.activ_enclosure


def test_narrow_column_with_no_room_of_its_own_still_stops():
    cell = plain_inverter()
    cell.nmos("N1", "Y", "A", "VSS", w=0.29, l=0.13)
    with pytest.raises(LayoutError, match="dh_case: n diffusion of VSS in column 1 has no room for a contact"):
        Generator(cell).build()


# ==============================================================================
# Finger width and length
# ==============================================================================

def three_outputs(width, length=0.13):
    """P2 and N2 between two columns held wide by their other neighbours."""
    cell = Cell("dh_case", ports=["A", "B", "C", "Y", "Z", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=0.84, l=0.13)
    cell.pmos("P2", "Z", "B", "VDD", w=width, l=length)
    cell.pmos("P3", "Z", "C", "VDD", w=0.84, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.52, l=0.13)
    cell.nmos("N2", "Z", "B", "VSS", w=width, l=length)
    cell.nmos("N3", "Z", "C", "VSS", w=0.52, l=0.13)
    cell.sticks = [diff("Y", "Y"), pin("Y", "high"), gate("P1", "N1", at="low"), pin("A", "low"),
                   diff("VDD", "VSS"), gate("P2", "N2", at="high"), pin("B", "high"), diff("Z", "Z"),
                   pin("Z", "mid"), gate("P3", "N3", at="low"), pin("C", "low"), diff("VDD", "VSS")]
    for net, level in (("Y", "high"), ("A", "low"), ("B", "high"), ("Z", "mid"), ("C", "low")):
        cell.wire(net, level)
    return cell


def test_finger_exactly_act_a_wide_builds_and_one_step_narrower_stops():
    generator = Generator(three_outputs(Rules()["Act.a"])).build()
    assert generator.placement.fingers["p"][5][0] == generator.row.rule("Act.a")
    with pytest.raises(LayoutError, match=r"dh_case: P2 finger of 0\.145 um is narrower than Act\.a \(0\.15 um\)"):
        Generator(three_outputs(0.145)).build()


def test_two_fingers_each_narrower_than_act_a_stop():
    cell = two_finger_inverter(0.29, 1.48)
    with pytest.raises(LayoutError, match=r"dh_case: P1 finger of 0\.145 um is narrower than Act\.a"):
        Generator(cell).build()


def test_finger_exactly_gat_a_long_builds_and_one_step_shorter_stops():
    generator = Generator(three_outputs(0.3, Rules()["Gat.a"])).build()
    assert generator.placement.fingers["p"][5][1] == generator.row.rule("Gat.a")
    with pytest.raises(LayoutError, match=r"dh_case: P2 L of 0\.125 um is shorter than Gat\.a \(0\.13 um\)"):
        Generator(three_outputs(0.3, 0.125)).build()


def odd_length_inverter():
    """Two fingers of 0.135 um on either side of the rail column, which nothing else holds off."""
    cell = inverter([diff("Y", "Y"), gate("P1", "N1", at="high"), diff("VDD", "VSS"), gate("P1", "N1", at="high"),
                     pin("A", "high"), diff("Y", "Y"), pin("Y", "low")], wires=[("A", "high"), ("Y", "low")])
    cell.pmos("P1", "Y", "A", "VDD", w=2.24, l=0.135, ng=2)
    cell.nmos("N1", "Y", "A", "VSS", w=1.48, l=0.135, ng=2)
    return cell


def test_odd_gate_length_keeps_its_length_and_contact_space(tmp_path):
    rules = Rules()
    gds = tmp_path / "dh_case.gds"
    Generator(odd_length_inverter(), rules=rules).build().write(gds)
    dbu, boxes = check_grid_and_contacts(gds, "dh_case", rules)
    layers = read_layers()

    length = round(0.135 / dbu)
    activ = [box for layer, box in boxes if layer == layers["Activ"]]
    poly = [box for layer, box in boxes if layer == layers["GatPoly"]]
    channels = sorted((box for box in poly if box.width() == length and any(
        area.contains(box.p1) and area.contains(box.p2) for area in activ)), key=lambda box: box.left)
    assert len(channels) == 4
    _, columns = diffusion_contact_columns(gds, "dh_case")
    for row in ("p", "n"):
        left, right = [box for box in channels if (box.center().y > round(HEIGHT / dbu) // 2) == (row == "p")]
        (rail,) = [column for (x, side), column in columns.items() if side == row and left.right < x < right.left]
        assert {box.left - left.right for box in rail} == {round(rules["Cnt.f"] / dbu)}, row
        assert {right.left - box.right for box in rail} == {round(rules["Cnt.f"] / dbu)}, row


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
    cell = plain_inverter()
    cell.pmos("P1", "Y", "A", "VDD", w=1.1225, l=0.13)
    with pytest.raises(LayoutError, match=r"dh_case: P1 W of 1\.1225 um is off the 0\.005 um grid"):
        Generator(cell).build()


# ==============================================================================
# No coordinates in cell descriptions
# ==============================================================================

def numeric_literals(source):
    """Numbers in a description other than device W, L and ng and held logic levels, with line numbers."""
    tree = ast.parse(source)
    allowed = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.keyword) and node.arg in SIZE_KEYWORDS:
            allowed.add(id(node.value))
        if isinstance(node, ast.keyword) and node.arg == "held" and isinstance(node.value, ast.Dict):
            allowed |= {id(value) for value in node.value.values
                        if isinstance(value, ast.Constant) and value.value in (0, 1)}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool) and id(node) not in allowed:
            found.append((node.lineno, node.value))
    return found


def test_descriptions_hold_no_coordinates():
    descriptions = sorted(CELLS.glob("dh_*.py")) + sorted(CASES.glob("gen_*.py"))
    assert len(descriptions) >= 7
    for path in descriptions:
        assert numeric_literals(path.read_text()) == [], path.name


def test_scan_allows_held_logic_levels_only():
    assert numeric_literals('cell.stage("m", output="X", function="m", held={"A": 0, "S": 1})') == []
    assert numeric_literals('cell.stage("m", output="X", function="m", held={"A": 0.48})') == [(1, 0.48)]


def test_scan_allows_finger_counts():
    assert numeric_literals('cell.pmos("P1", "Y", "A", "VDD", w=2.24, l=0.13, ng=2)') == []


def test_scan_finds_a_planted_coordinate():
    source = (CASES / "description_with_coordinate.py.txt").read_text()
    assert [value for _, value in numeric_literals(source)] == [0.48]


def test_scan_of_garbled_description_fails():
    with pytest.raises(SyntaxError, match="was never closed"):
        numeric_literals((CASES / "description_garbled.py.txt").read_text())


# ==============================================================================
# Wires between named devices
# ==============================================================================

def stdly2_placement(cell=None):
    from dehyst.layout.placement import Placement
    from dehyst.layout.row import Row

    placement = Placement(cell or load_cell("dh_stdly2_1"), Row())
    placement.vertical()
    placement.shapes()
    return placement


def test_wire_between_named_devices_spans_only_their_columns():
    spans = stdly2_placement().wire_span
    assert spans[("pmid2", "p_edge", ("P5",))] == (3, 8)
    assert spans[("pmid2", "high", ("P4",))] == (8, 12)
    assert spans[("nmid2", "n_edge", ("N5",))] == (2, 7)
    assert spans[("nmid2", "low", ("N4",))] == (7, 11)


def test_bridge_over_a_rail_column_stops():
    cell = load_cell("dh_stdly2_1")
    cell = Cell(cell.name, cell.ports, cell.devices, cell.sticks,
                [(net, level, None) if (net, level) == ("pmid2", "p_edge") else (net, level, devices)
                 for net, level, devices in cell.wires if (net, level) != ("pmid2", "high")],
                cell.bars, cell.functions, cell.settings)
    with pytest.raises(LayoutError, match="dh_stdly2_1: wire of pmid2 at p_edge crosses VDD in column 10"):
        Generator(cell).build()


def test_wire_naming_an_unknown_device_stops():
    cell = plain_inverter()
    cell.wires[0] = ("A", "mid", ("P9",))
    with pytest.raises(LayoutError, match="dh_case: wire of A names device P9, which is not described"):
        Generator(cell).build()


# ==============================================================================
# One net's shapes beside a wire or bar
# ==============================================================================

def test_shapes_on_opposite_sides_of_a_wire_leave_no_notch():
    from dehyst.layout.devices import Rect
    from dehyst.layout.placement import Placement

    wire = (100, 152)
    above = Rect("Metal1", -16, 100, 16, 300, "n1")
    below = Rect("Metal1", -16, 0, 16, 152, "n1")
    flush = Rect("Metal1", -35, 100, 35, 152, "n1")
    assert Placement.beside(above, below, wire) == []
    assert Placement.beside(below, above, wire) == []
    assert Placement.beside(flush, above, wire) == []
    assert Placement.beside(above, flush, wire) == []


def test_shapes_on_one_side_of_a_wire_keep_their_parts_there():
    from dehyst.layout.devices import Rect
    from dehyst.layout.placement import Placement

    wire = (100, 152)
    tall = Rect("Metal1", -16, 100, 16, 300, "n1")
    short = Rect("Metal1", -16, 60, 16, 200, "n1")
    ((one, other),) = Placement.beside(tall, short, wire)
    assert (one.y0, one.y1, other.y0, other.y1) == (152, 300, 152, 200)
    ((one, other),) = Placement.beside(short, tall, wire)
    assert (one.y0, one.y1, other.y0, other.y1) == (152, 200, 152, 300)


# ==============================================================================
# Contacts under a gap wire of another net
# ==============================================================================

def gap_crossing(level, crossed):
    """Inverter whose gate wire at a gap level passes its rail column, or stops short of it."""
    other = "low" if level == "high" else "high"
    if crossed:
        sticks = [pin("A", level), diff("VDD", "VSS"), gate("P1", "N1", at=level), diff("Y", "Y"), pin("Y", other)]
    else:
        sticks = [diff("VDD", "VSS"), gate("P1", "N1", at=level), pin("A", level), diff("Y", "Y"), pin("Y", other)]
    cell = inverter(sticks, wires=[("A", level), ("Y", other)])
    if level == "high":
        cell.pmos("P1", "Y", "A", "VDD", w=1.32, l=0.13)
    else:
        cell.nmos("N1", "Y", "A", "VSS", w=0.66, l=0.13)
    return cell


@pytest.mark.parametrize("level, row", [("high", "p"), ("low", "n")])
def test_gap_wire_cuts_the_contacts_of_a_column_it_passes(level, row):
    crossed = stdly2_placement(gap_crossing(level, True))
    clear = stdly2_placement(gap_crossing(level, False))
    rows = crossed.contact_window(1, row)
    assert len(rows) == len(clear.contact_window(0, row)) - 1
    wire = crossed.levels[level]
    keep = crossed.sizes.metal_space + crossed.sizes.metal_end
    if row == "p":
        assert rows[0][0] - wire[1] >= keep
    else:
        assert wire[0] - rows[-1][1] >= keep
    Generator(gap_crossing(level, True)).build()


def test_gap_wires_at_two_levels_keep_contacts_from_the_nearer():
    cell = load_cell("dh_stnand2_1")
    forward = stdly2_placement(cell)
    cell.wires.reverse()
    backward = stdly2_placement(cell)
    for placement in (forward, backward):
        assert placement.crossing(9, "n", "low") == "B"
        assert placement.crossing(9, "n", "high") == "Y"
        rows = placement.contact_window(9, "n")
        low = placement.levels["low"]
        assert low[0] - rows[-1][1] >= placement.sizes.metal_space + placement.sizes.metal_end
    assert forward.contact_window(9, "n") == backward.contact_window(9, "n")


# ==============================================================================
# Break in one row
# ==============================================================================

def test_cut_in_unknown_row_stops():
    with pytest.raises(ValueError, match="cut in row 'x', not p or n"):
        cut("x")


def test_row_cut_leaves_the_other_row_needing_a_gate():
    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"), cut("n"),
                     diff("Y", "Y")])
    with pytest.raises(LayoutError, match=r"p diffusion columns touch with no gate between; put a cut\(\)"):
        Generator(cell).build()


@pytest.mark.parametrize("row, other", [("n", "p"), ("p", "n")])
def test_row_cut_splits_only_its_row(row, other):
    from dehyst.layout.placement import Placement
    from dehyst.layout.row import Row

    cell = inverter([pin("A", "mid"), diff("VDD", "VSS"), gate("P1", "N1", at="mid"), diff("Y", "Y"), cut(row),
                     diff("Y", "Y")])
    placement = Placement(cell, Row())
    assert [island.columns for island in placement.islands(row)] == [[1, 2, 3], [5]]
    with pytest.raises(LayoutError, match=f"{other} diffusion columns touch with no gate between"):
        placement.islands(other)


# ==============================================================================
# Metal2 lines, contact runs and one-net split columns
# ==============================================================================

def two_lines(p_width=0.84, n_width=0.52):
    """Inputs A and B, each on a Metal2 line over the output wall, at low and mid."""
    cell = Cell("dh_case", ports=["A", "B", "Y", "VDD", "VSS"])
    for name, gate_net in (("1", "A"), ("2", "B"), ("3", "A"), ("4", "B")):
        cell.pmos(f"P{name}", "Y", gate_net, "VDD", w=p_width, l=0.13)
        cell.nmos(f"N{name}", "Y", gate_net, "VSS", w=n_width, l=0.13)
    cell.sticks = [
        pin("A", "low"), diff("VDD", "VSS"), gate("P1", "N1", at="low"), diff("Y", "Y"),
        gate("P2", "N2", at="mid"), diff("VDD", "VSS"), pin("B", "mid"),
        cut(), diff("VDD", "VSS"), gate("P3", "N3", at="low"), diff("Y", "Y"),
        gate("P4", "N4", at="mid"), diff("VDD", "VSS"), pin("Y", "high"),
    ]
    cell.wire("A", "low", ["P1", "N1"])
    cell.wire("B", "mid", ["P2", "N2"])
    cell.wire("Y", "high")
    cell.metal2("A", "low")
    cell.metal2("B", "mid")
    return cell


class Tightened(Rules):
    """The kit's rules with one value replaced."""

    def __init__(self, name, value):
        super().__init__()
        self.values[name] = value


def metal2_gap(generator):
    boxes = [shape for shape in generator.shapes if shape[0] == "Metal2"]
    (low, mid) = sorted(boxes, key=lambda box: box[2])
    return mid[2] - low[4]


def test_metal2_lines_at_neighbouring_levels_keep_mn_b():
    generator = Generator(two_lines()).build()
    assert metal2_gap(generator) >= generator.row.rule("Mn.b")


def test_metal2_lines_exactly_mn_b_apart_build_and_one_step_closer_stop():
    gap = metal2_gap(Generator(two_lines()).build())
    grid = Rules()["grid"]
    Generator(two_lines(), rules=Tightened("Mn.b", round(gap * grid, 6))).build()
    with pytest.raises(LayoutError, match="dh_case: Metal2 of A runs .* um from B"):
        Generator(two_lines(), rules=Tightened("Mn.b", round((gap + 1) * grid, 6))).build()


def test_metal2_line_reaching_one_column_stops():
    cell = plain_inverter()
    cell.metal2("A", "mid")
    cell.sticks = [column for column in cell.sticks if column.pin != ("A", "mid")]
    cell.wires = []
    with pytest.raises(LayoutError, match="Metal2 of A at mid reaches fewer than two columns"):
        Generator(cell).build()


def test_metal2_line_at_a_band_edge_stops():
    cell = plain_inverter()
    cell.metal2("A", "p_edge")
    with pytest.raises(LayoutError, match=r"Metal2 of A at 'p_edge', not one of"):
        Generator(cell).build()


def test_two_metal2_lines_of_one_net_at_one_level_stop():
    cell = two_lines()
    cell.metal2("A", "low")
    with pytest.raises(LayoutError, match="two Metal2 lines of A at low"):
        Generator(cell).build()


def test_contact_run_without_a_contact_stops():
    cell = plain_inverter()
    cell.sticks = [pin("A", "mid"), diff("VDD", "VSS"),
                   column(p=finger("P1", reach="low"), n=finger("N1", at="mid")), diff("Y", "Y"),
                   pin("Y", "low")]
    with pytest.raises(LayoutError, match="P1 runs its gate contact on to 'low' from None"):
        Generator(cell).build()


def test_contact_run_to_a_band_edge_stops():
    cell = plain_inverter()
    cell.sticks = [pin("A", "mid"), diff("VDD", "VSS"),
                   column(p=finger("P1", at="mid", reach="p_edge"), n=finger("N1")), diff("Y", "Y"),
                   pin("Y", "low")]
    with pytest.raises(LayoutError, match="P1 runs its gate contact on to 'p_edge' from 'mid'"):
        Generator(cell).build()


def test_split_column_needs_a_level_for_each_row():
    with pytest.raises(ValueError, match="split column needs a contact level for each row"):
        gate("P1", "N1", at="mid", split=True)


def test_wire_between_named_devices_takes_the_pin_of_its_level():
    cell = two_lines()
    generator = Generator(cell).build()
    spans = generator.placement.wire_span
    first, _ = spans[("A", "low", ("P1", "N1"))]
    assert generator.placed[first].column.pin == ("A", "low")


def metal2_lines(generator):
    return sorted((shape for shape in generator.shapes if shape[0] == "Metal2"), key=lambda box: box[2])


def test_metal2_line_keeps_its_length_at_exactly_mn_d_and_grows_just_past_it():
    grid = Rules()["grid"]
    line = metal2_lines(Generator(two_lines()).build())[0]
    length, height = line[3] - line[1], line[4] - line[2]
    area = round(length * height * grid * grid, 8)
    same = metal2_lines(Generator(two_lines(), rules=Tightened("Mn.d", area)).build())[0]
    assert same[3] - same[1] == length
    longer = metal2_lines(Generator(two_lines(), rules=Tightened("Mn.d", area + grid * grid)).build())[0]
    assert longer[3] - longer[1] == length + 1
    assert longer[1] <= line[1] and longer[3] >= line[3]


def test_two_metal2_lines_of_one_net_at_one_level_stop_whatever_their_devices():
    cell = two_lines()
    cell.metal2("A", "low", ["P1", "N1", "P3", "N3"])
    with pytest.raises(LayoutError, match="two Metal2 lines of A at low"):
        Generator(cell).build()


def test_wire_reaches_a_contact_run_at_its_level():
    cell = Cell("dh_case", ports=["A", "Y", "VDD", "VSS"])
    cell.pmos("P1", "Y", "A", "VDD", w=0.84, l=0.13)
    cell.nmos("N1", "Y", "A", "VSS", w=0.52, l=0.13)
    cell.sticks = [pin("A", "mid"), diff("VDD", "VSS"),
                   column(p=finger("P1", at="high", reach="mid"), n=finger("N1", at="low", reach="mid"), split=True),
                   diff("Y", "Y"), pin("Y", "low")]
    cell.wire("A", "mid")
    cell.wire("Y", "low")
    generator = Generator(cell).build()
    assert generator.placement.wire_span[("A", "mid", None)] == (0, 2)


def one_net_two_lines():
    cell = two_lines()
    cell.ports = ["A", "Y", "VDD", "VSS"]
    for name in ("2", "4"):
        cell.devices[f"P{name}"] = dataclasses.replace(cell.devices[f"P{name}"], gate="A")
        cell.devices[f"N{name}"] = dataclasses.replace(cell.devices[f"N{name}"], gate="A")
    cell.sticks = [column for column in cell.sticks if column.pin != ("B", "mid")]
    cell.wires = [("A", "low", ("P1", "N1")), ("Y", "high", None)]
    cell.jumpers = [("A", "low", None), ("A", "mid", None)]
    cell.bars = [("A", "mid", ("P1", "N1", "P2", "N2"))]
    return cell


def test_metal2_lines_of_one_net_keep_mn_b_too():
    generator = Generator(one_net_two_lines()).build()
    gap = metal2_gap(generator)
    grid = Rules()["grid"]
    Generator(one_net_two_lines(), rules=Tightened("Mn.b", round(gap * grid, 6))).build()
    with pytest.raises(LayoutError, match="dh_case: Metal2 of A runs .* um from A"):
        Generator(one_net_two_lines(), rules=Tightened("Mn.b", round((gap + 1) * grid, 6))).build()


# ==============================================================================
# Pin landings reached by Metal2
# ==============================================================================

def far_pin():
    from tests.build_cases import load_case

    return load_case("gen_far_pin")


def landing(generator, net):
    (index,) = [index for index, placed in enumerate(generator.placed) if placed.column.pin and placed.column.pin[0] == net]
    return index, {rect.layer: rect for rect in generator.placed[index].rects}


def test_lone_pin_takes_the_via_of_its_metal2_line():
    generator = Generator(far_pin()).build()
    index, rects = landing(generator, "Y")
    assert index in generator.placement.jumper_span[("Y", "mid", None)]
    metal, via = rects["Metal1"], rects["Via1"]
    assert (metal.y0, metal.y1) == generator.placement.levels["mid"]
    assert min(via.dx0 - metal.dx0, metal.dx1 - via.dx1) >= generator.row.rule("V1.c1")
    assert min(via.y0 - metal.y0, metal.y1 - via.y1) >= generator.row.rule("V1.c")


def test_pin_on_a_wire_takes_no_via():
    from tests.build_cases import load_case

    generator = Generator(load_case("gen_jumper")).build()
    index, rects = landing(generator, "A")
    assert index not in generator.placement.jumper_span[("A", "low", None)]
    assert set(rects) == {"Metal1"}


def test_lone_landing_keeps_its_width_at_exactly_m1_d_and_grows_just_past_it():
    grid = Rules()["grid"]
    _, rects = landing(Generator(far_pin()).build(), "Y")
    metal = rects["Metal1"]
    width, height = metal.dx1 - metal.dx0, metal.y1 - metal.y0
    assert (width - 1) * height * grid * grid < Rules()["M1.d"] <= width * height * grid * grid
    area = round(width * height * grid * grid, 8)
    _, same = landing(Generator(far_pin(), rules=Tightened("M1.d", area)).build(), "Y")
    assert same["Metal1"].dx1 - same["Metal1"].dx0 == width
    _, wider = landing(Generator(far_pin(), rules=Tightened("M1.d", area + grid * grid)).build(), "Y")
    assert wider["Metal1"].dx1 - wider["Metal1"].dx0 == width + 1


def test_lone_landing_narrows_with_m1_d_one_step_lower():
    grid = Rules()["grid"]
    _, kit = landing(Generator(far_pin()).build(), "Y")
    _, lower = landing(Generator(far_pin(), rules=shifted("M1.d", -1)).build(), "Y")
    metal = lower["Metal1"]
    assert (metal.dx1 - metal.dx0) * (metal.y1 - metal.y0) * grid * grid < Rules()["M1.d"]
    assert metal.dx1 - metal.dx0 < kit["Metal1"].dx1 - kit["Metal1"].dx0


def test_pin_that_meets_neither_wire_nor_metal2_stops():
    cell = far_pin()
    cell.jumpers = []
    with pytest.raises(LayoutError, match="gen_far_pin: pin Y at mid meets no wire or Metal2 line of its net"):
        Generator(cell).build()


def gate_via_landing(generator, net):
    """The Via1 landing of a net's Metal2 line in its one column that is not a pin."""
    sizes = generator.placement.sizes
    (metal,) = [rect for placed in generator.placed if not placed.column.pin for rect in placed.rects
                if rect.layer == "Metal1" and rect.net == net and rect.y1 - rect.y0 == sizes.via + 2 * sizes.via_end]
    return metal


def test_lone_via_landing_keeps_its_width_at_exactly_m1_d_and_grows_just_past_it():
    grid = Rules()["grid"]
    metal = gate_via_landing(Generator(far_pin()).build(), "A")
    width, height = metal.dx1 - metal.dx0, metal.y1 - metal.y0
    assert (width - 1) * height * grid * grid < Rules()["M1.d"] <= width * height * grid * grid
    area = round(width * height * grid * grid, 8)
    same = gate_via_landing(Generator(far_pin(), rules=Tightened("M1.d", area)).build(), "A")
    assert same.dx1 - same.dx0 == width
    wider = gate_via_landing(Generator(far_pin(), rules=Tightened("M1.d", area + grid * grid)).build(), "A")
    assert wider.dx1 - wider.dx0 == width + 1


def test_via_landing_on_a_wire_keeps_its_via_width():
    from tests.build_cases import load_case

    generator = Generator(load_case("gen_jumper")).build()
    sizes = generator.placement.sizes
    landings = [rect for placed in generator.placed for rect in placed.rects
                if rect.layer == "Metal1" and rect.net == "A" and rect.y1 - rect.y0 == sizes.via + 2 * sizes.via_end]
    assert len(landings) == 2
    assert {rect.dx1 - rect.dx0 for rect in landings} == {sizes.via + 2 * sizes.via_side}


def test_union_area_counts_overlap_once_in_either_order():
    from dehyst.layout.devices import Rect
    from dehyst.layout.placement import union_area

    wide = Rect("Metal1", 0, 0, 10, 4)
    tall = Rect("Metal1", 3, -2, 7, 8)
    apart = Rect("Metal1", 20, 0, 22, 2)
    assert union_area([wide, tall]) == 40 + 24
    assert union_area([tall, wide]) == 40 + 24
    assert union_area([wide, tall, apart]) == 40 + 24 + 4
    assert union_area([]) == 0


def test_boxes_touching_at_a_corner_only_are_not_joined():
    from dehyst.layout.devices import Rect
    from dehyst.layout.placement import Placement, abut

    first = Rect("Metal1", 0, 0, 10, 10)
    corner = Rect("Metal1", 10, 10, 20, 20)
    edge = Rect("Metal1", 10, 5, 20, 20)
    assert not abut(first, corner) and not abut(corner, first)
    assert abut(first, edge) and abut(edge, first)
    assert Placement.touching(first, [corner, edge]) == [first, edge, corner]
    assert Placement.touching(first, [corner]) == [first]

