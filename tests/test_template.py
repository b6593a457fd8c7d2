# ------------------------------------------------------------------------------
# test_template.py   row template against the kit's own cells
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from dehyst.layout import template as row
from dehyst.layout.rules import RuleError, Rules, kit_root, read_layers
from dehyst.layout.template import Template

KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_dlygate4sd3_1"]


@pytest.fixture(scope="module")
def kit_layout():
    layout = db.Layout()
    layout.read(str(kit_root() / KIT_GDS))
    return layout


@pytest.fixture(scope="module")
def template():
    return Template(Rules())


def boxes(layout, name, key):
    layer = layout.find_layer(*read_layers()[key])
    region = db.Region(layout.cell(name).begin_shapes_rec(layer)).merged()
    dbu = layout.dbu
    return [tuple(round(value * dbu, 3) for value in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
            for p in region.each()]


def as_tuple(box):
    return (round(box.x0, 3), round(box.y0, 3), round(box.x1, 3), round(box.y1, 3))


@pytest.mark.parametrize("name", KIT_CELLS)
def test_boundary_height_and_site(kit_layout, template, name):
    (boundary,) = boxes(kit_layout, name, "prBoundary")
    width = boundary[2]
    assert boundary == as_tuple(template.boundary(width))
    assert template.width(width) == pytest.approx(width)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_rails_inside_kit_metal(kit_layout, template, name):
    width = boxes(kit_layout, name, "prBoundary")[0][2]
    metal = db.Region()
    for box in boxes(kit_layout, name, "Metal1"):
        metal.insert(db.DBox(*box).to_itype(0.001))
    for rail in template.rails(width).values():
        shape = db.Region(db.DBox(*as_tuple(rail)).to_itype(0.001))
        assert (shape - metal).is_empty()
        # the rail is exactly as tall as the kit's at the cell's middle
        probe = db.Region(db.DBox(width / 2 - 0.001, rail.y0 - 0.5, width / 2 + 0.001, rail.y1 + 0.5).to_itype(0.001))
        column = (metal & probe).merged()
        spans = [(round(p.bbox().bottom * 0.001, 3), round(p.bbox().top * 0.001, 3)) for p in column.each()]
        assert any(bottom <= rail.y0 and top >= rail.y1 for bottom, top in spans)


@pytest.mark.parametrize("name", KIT_CELLS)
def test_taps_nwell_and_psd(kit_layout, template, name):
    width = boxes(kit_layout, name, "prBoundary")[0][2]
    activ = boxes(kit_layout, name, "Activ")
    for tap in template.taps(width).values():
        assert as_tuple(tap) in activ
    assert boxes(kit_layout, name, "NWell") == [as_tuple(template.nwell(width))]

    # the kit's pSD reaches 0.065 or 0.07 past the cell's sides
    kit_psd = sorted(boxes(kit_layout, name, "pSD"), key=lambda box: box[1])
    ours = sorted((as_tuple(box) for box in template.psd(width)), key=lambda box: box[1])
    assert len(kit_psd) == len(ours)
    for kit_box, our_box in zip(kit_psd, ours):
        assert kit_box[1::2] == our_box[1::2]
        assert our_box[0] <= kit_box[0] <= our_box[0] + 0.005
        assert our_box[2] - 0.005 <= kit_box[2] <= our_box[2]


@pytest.mark.parametrize("name", KIT_CELLS)
def test_tap_contacts_on_site_centres(kit_layout, template, name):
    width = boxes(kit_layout, name, "prBoundary")[0][2]
    kit_contacts = {box for box in boxes(kit_layout, name, "Cont") if box[1] < 0 or box[3] > row.HEIGHT}
    assert kit_contacts == {as_tuple(box) for box in template.tap_contacts(width)}


@pytest.mark.parametrize("name", KIT_CELLS)
def test_bands_hold_the_kits_devices(kit_layout, template, name):
    """Kit transistors lie inside the template's device bands."""
    for box in boxes(kit_layout, name, "Activ"):
        if box[1] < 0 or box[3] > row.HEIGHT:
            continue
        middle = (box[1] + box[3]) / 2
        if middle < row.NWELL_BOTTOM:
            assert box[1] >= template.n_band_bottom
        else:
            assert box[3] <= template.p_band_top


def test_width_rounds_up_to_whole_sites(template):
    assert template.width(0.48) == pytest.approx(0.48)
    assert template.width(0.481) == pytest.approx(0.96)
    assert template.width(4.79) == pytest.approx(4.8)


def test_tap_contacts_of_odd_size_keep_their_size_on_the_grid():
    rules = Rules()
    grid = rules["grid"]
    rules.values["Cnt.a"] += grid
    contacts = Template(rules).tap_contacts(2 * row.SITE_WIDTH)
    assert len(contacts) == 4
    for box in contacts:
        steps = [value / grid for value in (box.x0, box.y0, box.x1, box.y1)]
        assert all(step == pytest.approx(round(step), abs=1e-6) for step in steps)
        assert box.x1 - box.x0 == pytest.approx(rules["Cnt.a"], abs=1e-9)
        assert box.y1 - box.y0 == pytest.approx(rules["Cnt.a"], abs=1e-9)


def test_tap_contacts_off_the_grid_stop():
    rules = Rules()
    rules.values["Cnt.a"] += rules["grid"] / 2
    with pytest.raises(RuleError, match=r"rule Cnt\.a of .* um is off the 0\.005 um grid"):
        Template(rules).tap_contacts(row.SITE_WIDTH)
