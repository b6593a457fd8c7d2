# ------------------------------------------------------------------------------
# test_lef.py   LEF abstract written from the GDS
# ------------------------------------------------------------------------------

import re

import gdstk
import pytest

from dehyst.layout.generator import build
from dehyst.views.lef import LefError, abstract, write

DIRECTIONS = {"A": "INPUT", "X": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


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
