# ------------------------------------------------------------------------------
# test_spacing.py   diffusion spacing between internal nets
# ------------------------------------------------------------------------------

import itertools
import math
from pathlib import Path

import gdstk
import pytest

from dehyst.layout.measure import region_of
from dehyst.layout.rules import read_layers
from dehyst.layout.spacing import SpacingError, diffusions, main, nearest, pair_distances, spacings

GDS = Path("build/gds")
CDL = Path("cdl")

INTERNAL = {
    "dh_stbuf_1":   {"pmid", "n1", "nmid"},
    "dh_stdly2_1":  {"pmid1", "n1", "nmid1", "pmid2", "nmid2"},
    "dh_pdly2_1":   {"pmid1", "n1", "nmid1", "m", "pmid2", "n2", "nmid2", "SB", "sel"},
    "dh_stnand2_1": {"n1", "nmid", "n2", "pmid"},
}


def measured(cell):
    return spacings(GDS / f"{cell}.gds", cell, CDL / f"{cell}.cdl")


# ==============================================================================
# Built cells
# ==============================================================================

@pytest.mark.parametrize("cell", sorted(INTERNAL))
def test_every_internal_pair_is_measured(cell):
    table = measured(cell)
    assert set(table) == set(itertools.combinations(sorted(INTERNAL[cell]), 2))
    assert all(first < second for first, second in table)
    assert all(distance > 0 for distance in table.values())
    assert set(nearest(table)) == INTERNAL[cell]


def diffusion_boxes(gds, cell_name):
    layers = read_layers()
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    active = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layers["Activ"]]
    poly = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == layers["GatPoly"]]
    boxes = set()
    for piece in gdstk.boolean(active, poly, "not"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        if math.isclose(piece.area(), (x1 - x0) * (y1 - y0), abs_tol=1e-9):
            boxes.add(tuple(round(value, 3) for value in (x0, y0, x1, y1)))
    return boxes


def box_gap(first, second):
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


# Activ less GatPoly of dh_stbuf_1 as gdstk reads it, in um.
#   pmid  (1.175, 2.180) to (1.555, 3.300)   P row, between the A gates of MP1 and MP2
#   n1    (1.685, 2.180) to (2.110, 3.300)   P row, past the A gate of MP2
#   nmid  (1.175, 0.480) to (1.555, 1.220)   N row, between the A gates of MN1 and MN2
# n1 to pmid   same rows, 1.685 - 1.555 = 0.130
# nmid to pmid same columns, 2.180 - 1.220 = 0.960
@pytest.mark.parametrize("first, second, first_box, second_box, hand", [
    ("n1",   "pmid", (1.685, 2.18, 2.11, 3.30),  (1.175, 2.18, 1.555, 3.30), 1.685 - 1.555),
    ("nmid", "pmid", (1.175, 0.48, 1.555, 1.22), (1.175, 2.18, 1.555, 3.30), 2.180 - 1.220),
])
def test_stbuf_pair_against_hand_check(first, second, first_box, second_box, hand):
    boxes = diffusion_boxes(GDS / "dh_stbuf_1.gds", "dh_stbuf_1")
    assert first_box in boxes and second_box in boxes
    assert box_gap(first_box, second_box) == pytest.approx(hand, abs=1e-9)
    assert abs(measured("dh_stbuf_1")[(first, second)] - hand) <= 0.005


def test_command_line_prints_the_sorted_table(capsys):
    assert main(["dh_stbuf_1"]) == 0
    rows = capsys.readouterr().out.split("\n")
    assert rows[0].split() == ["net", "net", "um"]
    assert [row.split() for row in rows[1:4]] == [["n1", "nmid", "0.130"], ["n1", "pmid", "0.130"],
                                                  ["nmid", "pmid", "0.960"]]


# ==============================================================================
# Distances and nearest nets
# ==============================================================================

def test_diagonal_gap_is_euclidean():
    regions = {"a": region_of([(0.0, 0.0, 1.0, 1.0)]), "b": region_of([(1.3, 1.4, 2.0, 2.0)])}
    assert pair_distances(regions, "dh_case", 5.0) == {("a", "b"): 0.5}


def test_one_grid_step_apart_is_measured():
    regions = {"b": region_of([(0.0, 0.0, 1.0, 1.0)]), "a": region_of([(1.001, 0.0, 2.0, 1.0)])}
    assert pair_distances(regions, "dh_case", 5.0) == {("a", "b"): 0.001}


@pytest.mark.parametrize("second", [(1.0, 0.0, 2.0, 1.0), (0.5, 0.5, 2.0, 2.0), (1.0, 1.0, 2.0, 2.0)])
def test_touching_or_overlapping_diffusions_fail(second):
    regions = {"a": region_of([(0.0, 0.0, 1.0, 1.0)]), "b": region_of([second])}
    with pytest.raises(SpacingError, match="dh_case: diffusions of nets a and b touch"):
        pair_distances(regions, "dh_case", 5.0)


def test_net_without_diffusion_fails():
    with pytest.raises(SpacingError, match="dh_case: net b has no diffusion"):
        diffusions({"a": region_of([(0.0, 0.0, 1.0, 1.0)]), "b": region_of([])}, "dh_case")


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_takes_the_smaller_distance_in_either_order(order):
    table = dict(list({("a", "b"): 0.40, ("a", "c"): 0.25, ("b", "c"): 0.60}.items())[::order])
    assert nearest(table) == {"a": ("c", 0.25), "b": ("a", 0.40), "c": ("a", 0.25)}
    swapped = dict(list({("a", "b"): 0.25, ("a", "c"): 0.40, ("b", "c"): 0.60}.items())[::order])
    assert nearest(swapped) == {"a": ("b", 0.25), "b": ("a", 0.25), "c": ("a", 0.40)}


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_breaks_a_tie_by_name(order):
    table = dict(list({("a", "c"): 0.13, ("b", "c"): 0.13, ("a", "b"): 0.50}.items())[::order])
    assert nearest(table)["c"] == ("a", 0.13)


# ==============================================================================
# Inputs that must fail
# ==============================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(SpacingError, match=r"none\.gds can't be read"):
        spacings(tmp_path / "none.gds", "dh_stbuf_1", CDL / "dh_stbuf_1.cdl")


def test_gds_without_the_cell_fails():
    with pytest.raises(SpacingError, match="has no cell dh_stbuf_1"):
        spacings(GDS / "dh_stnand2_1.gds", "dh_stbuf_1", CDL / "dh_stbuf_1.cdl")


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(SpacingError, match=r"none\.cdl is missing"):
        spacings(GDS / "dh_stbuf_1.gds", "dh_stbuf_1", tmp_path / "none.cdl")


@pytest.mark.parametrize("line, message", [
    ("MN4 X n1 VSS", "can't be read"),
    ("MN4 X n1 VSS VSS sg13_lv_nmos w=(740.00n", "can't be read"),
    ("&& MN4 X n1 VSS VSS sg13_lv_nmos", "line 18 is not a SPICE line"),
    (".PININFO A:I X:O VDD:B VSS:B", "unknown statement"),
])
def test_garbled_cdl_fails(tmp_path, line, message):
    text = (CDL / "dh_stbuf_1.cdl").read_text().replace(
        "MN4 X n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1", line)
    assert line in text
    path = tmp_path / "dh_stbuf_1.cdl"
    path.write_text(text)
    with pytest.raises(SpacingError, match=message):
        spacings(GDS / "dh_stbuf_1.gds", "dh_stbuf_1", path)


def test_cdl_with_a_renamed_net_does_not_match(tmp_path):
    text = (CDL / "dh_stbuf_1.cdl").read_text()
    assert "MN2 n1 A nmid VSS" in text
    path = tmp_path / "dh_stbuf_1.cdl"
    path.write_text(text.replace("MN2 n1 A nmid VSS", "MN2 n1 A pmid VSS"))
    with pytest.raises(SpacingError, match="dh_stbuf_1: layout does not match its CDL .*nmid"):
        spacings(GDS / "dh_stbuf_1.gds", "dh_stbuf_1", path)


def test_cdl_of_another_cell_fails():
    with pytest.raises(SpacingError, match="has no subckt dh_stbuf_1"):
        spacings(GDS / "dh_stbuf_1.gds", "dh_stbuf_1", CDL / "dh_stnand2_1.cdl")


def test_command_line_fails_on_a_missing_gds(tmp_path, capsys):
    assert main(["dh_stbuf_1", "--gds", str(tmp_path / "none.gds")]) == 1
    assert "spacing: dh_stbuf_1:" in capsys.readouterr().err
