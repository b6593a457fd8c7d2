# ------------------------------------------------------------------------------
# test_lef.py   LEF abstract written from the GDS
# ------------------------------------------------------------------------------

import re

import gdstk
import pytest

from dehyst.layout.generator import build
from dehyst.layout.rules import kit_root, read_layers
from dehyst.views.lef import LefError, abstract, antenna_lines, main, write

DIRECTIONS = {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def test_abstract_of_stbuf(stbuf_gds, tmp_path):
    out = tmp_path / "dh_stbuf_1.lef"
    write("dh_stbuf_1", stbuf_gds, out)
    text = out.read_text()
    assert text.splitlines()[0].startswith("# dh_stbuf_1.lef written by dehyst/views/lef.py")
    assert re.search(r"SIZE 3\.84 BY 3\.78 ;", text)
    assert "SITE CoreSite ;" in text
    for pin, direction in DIRECTIONS.items():
        block = re.search(rf"PIN {pin}\n(.*?)END {pin}\n", text, re.S).group(1)
        assert f"DIRECTION {direction} ;" in block
    assert "USE POWER ;" in re.search(r"PIN VDD\n(.*?)END VDD", text, re.S).group(1)
    assert "USE GROUND ;" in re.search(r"PIN VSS\n(.*?)END VSS", text, re.S).group(1)


def without(stbuf_gds, tmp_path, drop):
    library = gdstk.read_gds(str(stbuf_gds))
    cell = library.cells[0]
    for label in list(cell.labels):
        if drop(label):
            cell.remove(label)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def test_missing_pin_label_fails(stbuf_gds, tmp_path):
    path = without(stbuf_gds, tmp_path, lambda label: label.text == "X")
    with pytest.raises(LefError, match="no label for pin X"):
        abstract(path, "dh_stbuf_1", DIRECTIONS)


def test_label_off_the_pin_shape_fails(stbuf_gds, tmp_path):
    library = gdstk.read_gds(str(stbuf_gds))
    cell = library.cells[0]
    for label in cell.labels:
        if label.text == "A":
            label.origin = (0.0, 3.0)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    with pytest.raises(LefError, match="not on a Metal1 pin shape"):
        abstract(path, "dh_stbuf_1", DIRECTIONS)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(LefError, match=r"none\.gds can't be read"):
        abstract(tmp_path / "none.gds", "dh_stbuf_1", DIRECTIONS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02")
    with pytest.raises(LefError, match=r"garbled\.gds can't be read"):
        abstract(garbled, "dh_stbuf_1", DIRECTIONS)


def test_wrong_cell_name_fails(stbuf_gds):
    with pytest.raises(LefError, match="no cell"):
        abstract(stbuf_gds, "dh_none", DIRECTIONS)


def test_metal2_and_via1_of_a_cell_are_obstructions(tmp_path):
    gds = tmp_path / "dh_pdly2_1.gds"
    build("dh_pdly2_1").write(gds)
    out = tmp_path / "dh_pdly2_1.lef"
    write("dh_pdly2_1", gds, out)
    obstruction = re.search(r"  OBS\n(.*?)  END\n", out.read_text(), re.S).group(1)
    layers = re.findall(r"LAYER (\w+) ;", obstruction)
    assert layers == ["Metal1", "Via1", "Metal2"]
    assert len(re.findall(r"RECT", obstruction.split("LAYER Via1 ;")[1].split("LAYER Metal2 ;")[0])) == 7
    assert len(re.findall(r"RECT", obstruction.split("LAYER Metal2 ;")[1])) == 3


def test_cell_without_metal2_has_only_metal1_obstructions(stbuf_gds, tmp_path):
    out = tmp_path / "dh_stbuf_1.lef"
    write("dh_stbuf_1", stbuf_gds, out)
    assert re.findall(r"LAYER (\w+) ;", out.read_text().split("  OBS\n")[1]) == ["Metal1"]


# ==============================================================================
# Antenna areas
# ==============================================================================

def pin_block(lines, pin):
    text = "\n".join(lines) + "\n"
    return re.search(rf"  PIN {pin}\n(.*?)  END {pin}\n", text, re.S).group(1)


def antenna_figure(lines, pin, kind):
    return float(re.search(rf"ANTENNA{kind}AREA ([\d.]+) LAYER Metal1 ;", pin_block(lines, pin)).group(1))


def boxes_on(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (left, bottom), (right, top) = polygon.bounding_box()
            assert polygon.area() == pytest.approx((right - left) * (top - bottom))
            boxes.append((left, bottom, right, top))
    return boxes


def overlap(first, second):
    left, bottom = max(first[0], second[0]), max(first[1], second[1])
    right, top = min(first[2], second[2]), min(first[3], second[3])
    if right <= left or top <= bottom:
        return None
    return tuple(round(value, 4) for value in (left, bottom, right, top))


def inside(inner, outer):
    return (outer[0] <= inner[0] + 1e-6 and inner[2] <= outer[2] + 1e-6
            and outer[1] <= inner[1] + 1e-6 and inner[3] <= outer[3] + 1e-6)


def label_metal(cell, text):
    """Merged Metal1 polygon under a label."""
    drawn = read_layers()["Metal1"]
    metal = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == drawn]
    label = next(label for label in cell.labels if label.text == text)
    return next(polygon for polygon in gdstk.boolean(metal, [], "or") if polygon.contain(label.origin))


def contacts_on(cell, text):
    metal = label_metal(cell, text)
    contact = read_layers()["Cont"]
    return [polygon for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == contact and metal.contain_all(*polygon.points)]


def test_gate_area_of_stbuf_input_by_hand(stbuf_gds):
    layers = read_layers()
    cell = gdstk.read_gds(str(stbuf_gds)).cells[0]

    # poly pads contacted by the A metal
    contacts = [polygon.bounding_box() for polygon in contacts_on(cell, "A")]
    contacts = [(left, bottom, right, top) for (left, bottom), (right, top) in contacts]
    pads = [box for box in boxes_on(cell, layers["GatPoly"]) if any(inside(contact, box) for contact in contacts)]
    assert len(pads) == 2

    # gates are the poly boxes drawn inside an Activ box, and every poly and Activ overlap lies in one
    poly, active = boxes_on(cell, layers["GatPoly"]), boxes_on(cell, layers["Activ"])
    gates = {tuple(round(value, 4) for value in box) for box in poly if any(inside(box, area) for area in active)}
    for piece in {overlap(first, second) for first in poly for second in active} - {None}:
        assert any(inside(piece, gate) for gate in gates)
    on_pin = [gate for gate in gates if any(pad[0] <= gate[0] and gate[2] <= pad[2] for pad in pads)]
    for first in on_pin:
        for second in on_pin:
            assert first == second or overlap(first, second) is None
    assert len(on_pin) == 4
    by_hand = sum((right - left) * (top - bottom) for left, bottom, right, top in on_pin)

    lines = abstract(stbuf_gds, "dh_stbuf_1", DIRECTIONS)
    assert abs(antenna_figure(lines, "A", "GATE") - by_hand) <= 0.0001 + 1e-9


def test_kit_buffer_gives_the_kit_lef_figures():
    lines = abstract(kit_root() / KIT_GDS, "sg13g2_buf_1", DIRECTIONS)
    assert antenna_figure(lines, "A", "GATE") == 0.1807
    assert antenna_figure(lines, "X", "DIFF") == 0.7086


def test_antenna_statements_in_kit_order(stbuf_gds):
    lines = abstract(stbuf_gds, "dh_stbuf_1", DIRECTIONS)
    assert pin_block(lines, "A").splitlines()[:4] == [
        "    DIRECTION INPUT ;",
        "    USE SIGNAL ;",
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;",
    ]
    assert pin_block(lines, "X").splitlines()[2:4] == ["    ANTENNADIFFAREA 0.7905 LAYER Metal1 ;", "    PORT"]
    assert "ANTENNA" not in pin_block(lines, "VDD") + pin_block(lines, "VSS")


def test_every_input_of_two_input_cells_has_a_gate_area(tmp_path):
    for name, inputs in (("dh_pdly2_1", ("A", "S")), ("dh_stnand2_1", ("A", "B"))):
        gds = tmp_path / f"{name}.gds"
        build(name).write(gds)
        out = tmp_path / f"{name}.lef"
        write(name, gds, out)
        lines = out.read_text().splitlines()
        for pin in inputs:
            assert antenna_figure(lines, pin, "GATE") > 0
        assert len(re.findall("ANTENNADIFFAREA", out.read_text())) == 1


def test_area_just_above_and_below_the_last_place():
    assert antenna_lines("dh_x", "A", "INPUT", (0.0001, 0.0))[1] == "      ANTENNAGATEAREA 0.0001 LAYER Metal1 ;"
    with pytest.raises(LefError, match="input A reaches no gate"):
        antenna_lines("dh_x", "A", "INPUT", (0.00004, 1.0))
    assert antenna_lines("dh_x", "X", "OUTPUT", (0.0, 0.0001)) == ["    ANTENNADIFFAREA 0.0001 LAYER Metal1 ;"]
    with pytest.raises(LefError, match="output X reaches no diffusion"):
        antenna_lines("dh_x", "X", "OUTPUT", (1.0, 0.00004))


def without_contacts(stbuf_gds, tmp_path, pin):
    library = gdstk.read_gds(str(stbuf_gds))
    cell = library.cells[0]
    contacts = contacts_on(cell, pin)
    assert contacts
    cell.remove(*contacts)
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def test_input_cut_from_its_gates_fails(stbuf_gds, tmp_path):
    path = without_contacts(stbuf_gds, tmp_path, "A")
    with pytest.raises(LefError, match="input A reaches no gate"):
        abstract(path, "dh_stbuf_1", DIRECTIONS)


def test_output_cut_from_its_diffusion_fails(stbuf_gds, tmp_path):
    path = without_contacts(stbuf_gds, tmp_path, "X")
    with pytest.raises(LefError, match="output X reaches no diffusion"):
        abstract(path, "dh_stbuf_1", DIRECTIONS)


@pytest.mark.parametrize("layer", ["Activ", "GatPoly", "Cont"])
def test_missing_device_layer_fails(stbuf_gds, tmp_path, layer):
    library = gdstk.read_gds(str(stbuf_gds))
    cell = library.cells[0]
    drawn = read_layers()[layer]
    cell.remove(*[polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == drawn])
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    with pytest.raises(LefError, match=f"has no {layer} layer"):
        abstract(path, "dh_stbuf_1", DIRECTIONS)


def test_missing_gds_writes_no_lef(tmp_path, capsys):
    out = tmp_path / "dh_stbuf_1.lef"
    assert main(["dh_stbuf_1", str(tmp_path / "none.gds"), str(out)]) == 1
    assert "can't be read" in capsys.readouterr().err
    assert not out.exists()
