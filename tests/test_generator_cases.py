# ------------------------------------------------------------------------------
# test_generator_cases.py   drawing techniques measured in each case's GDS
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from dehyst.layout.cell import diff, gate, pin
from dehyst.layout.generator import Generator
from dehyst.layout.measure import REACH, read_cell, shapes_on
from dehyst.layout.rules import Rules, read_layers
from dehyst.layout.template import HEIGHT, TAP_HALF
from tests.build_cases import CASES, NAMES, load_case
from tests.build_cases import main as build_cases
from tests.test_layout import check_grid_and_contacts

RULES = Rules()
LAYERS = read_layers()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    paths = {}
    for name in NAMES:
        paths[name] = folder / f"{name}.gds"
        Generator(load_case(name)).build().write(paths[name])
    return paths


# ==============================================================================
# Shapes from the GDS
# ==============================================================================

class Drawn:
    """Merged layers and labels of one case, in database units."""

    def __init__(self, gds, name):
        layout, cell = read_cell(gds, name)
        self.dbu = layout.dbu
        self.name = name
        self.regions = {layer: shapes_on(gds, name, LAYERS[layer])
                        for layer in ("Activ", "GatPoly", "Cont", "Metal1")}
        self.labels = {}
        for shape in cell.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each():
            self.labels[shape.text.string] = shape.text.trans.disp
        self.height = self.units(HEIGHT)
        self.extent = cell.bbox()

    def units(self, value):
        return round(value / self.dbu)

    def region(self, layer):
        return self.regions[layer]

    def band(self, row):
        """Device band of a row, between its tap and the middle of the cell."""
        middle = self.height // 2
        tap = self.units(TAP_HALF)
        left, right = self.extent.left, self.extent.right
        if row == "p":
            return db.Region(db.Box(left, middle, right, self.height - tap))
        return db.Region(db.Box(left, tap, right, middle))

    def channels(self, row):
        channel = self.region("Activ") & self.region("GatPoly") & self.band(row)
        return sorted((polygon.bbox() for polygon in channel.each()), key=lambda box: box.left)

    def diffusion_contacts(self, row):
        """Contacts on Activ off the gates, by column x, bottom to top."""
        on_activ = self.region("Cont").interacting(self.region("Activ") - self.region("GatPoly"))
        columns = {}
        for polygon in (on_activ & self.band(row)).each():
            box = polygon.bbox()
            columns.setdefault(box.center().x, []).append(box)
        return {x: sorted(boxes, key=lambda box: box.bottom) for x, boxes in sorted(columns.items())}

    def gate_contacts(self):
        return [polygon.bbox() for polygon in (self.region("Cont") & self.region("GatPoly")).each()]

    def metal_at(self, point):
        """Merged Metal1 polygon under a point."""
        probe = db.Region(db.Box(point.x, point.y, point.x + 1, point.y + 1))
        found = list(self.region("Metal1").interacting(probe).each())
        assert len(found) == 1, f"{self.name}: {len(found)} Metal1 polygons at {point}"
        return db.Region(found[0])

    def label(self, net):
        assert net in self.labels, f"{self.name} has no label {net}"
        return self.labels[net]


def covers(region, boxes):
    return all((db.Region(box) - region).is_empty() for box in boxes)


def drawn(written, name):
    return Drawn(written[name], name)


# ==============================================================================
# Every case builds and stays on the grid
# ==============================================================================

def test_every_case_is_built_and_signed_off():
    described = sorted(path.stem for path in CASES.glob("gen_*.py"))
    assert len(described) == 10
    assert sorted(NAMES) == described
    assert sorted(path.stem for path in CASES.glob("gen_*.cdl")) == described


@pytest.mark.parametrize("name", NAMES)
def test_case_builds(name):
    generator = Generator(load_case(name)).build()
    assert generator.width % generator.row.site == 0


@pytest.mark.parametrize("name", NAMES)
def test_case_edges_on_the_grid(name, written):
    check_grid_and_contacts(written[name], name, RULES)


def test_missing_case_is_named():
    with pytest.raises(FileNotFoundError, match="case gen_none has no description"):
        load_case("gen_none")


def test_build_script_writes_gds_and_lef(tmp_path):
    assert build_cases([str(tmp_path), "gen_long_p"]) == 0
    assert (tmp_path / "gen_long_p.gds").is_file()
    lef = (tmp_path / "gen_long_p.lef").read_text().splitlines()
    assert lef[0].startswith("# gen_long_p.lef written by tests/build_cases.py")
    assert "MACRO gen_long_p" in lef


def test_build_script_stops_on_a_missing_case(tmp_path, capsys):
    assert build_cases([str(tmp_path), "gen_long_p", "gen_none"]) == 1
    assert "build_cases: case gen_none has no description" in capsys.readouterr().err


# ==============================================================================
# Split gate column
# ==============================================================================

def test_split_gate_is_cut_in_the_gap(written):
    cell = drawn(written, "gen_split_gate")
    (channel_p,) = cell.channels("p")
    (channel_n,) = cell.channels("n")
    assert channel_p.center().x == channel_n.center().x

    column = db.Region(db.Box(channel_p.left, 0, channel_p.right, cell.height))
    pieces = sorted((polygon.bbox() for polygon in cell.region("GatPoly").interacting(column).each()),
                    key=lambda box: box.bottom)
    assert len(pieces) == 2
    lower, upper = pieces
    assert lower.contains(channel_n.center()) and upper.contains(channel_p.center())
    assert upper.bottom - lower.top >= cell.units(RULES["Gat.b"])
    assert len(cell.gate_contacts()) == 2


# ==============================================================================
# Two fingers a device
# ==============================================================================

def test_two_fingers_split_the_width(written):
    cell = drawn(written, "gen_two_fingers")
    for row, width in (("p", 1.12), ("n", 0.74)):
        channels = cell.channels(row)
        assert len(channels) == 2, row
        assert [box.height() for box in channels] == [cell.units(width)] * 2, row


def test_two_fingers_join_the_output_in_metal(written):
    cell = drawn(written, "gen_two_fingers")
    output = cell.metal_at(cell.label("Y"))
    for row in ("p", "n"):
        columns = list(cell.diffusion_contacts(row).values())
        assert len(columns) == 3, row
        first, middle, last = columns
        assert covers(output, first) and covers(output, last), row
        assert (output & db.Region(middle[0])).is_empty(), row


# ==============================================================================
# Long P finger over a short N finger
# ==============================================================================

def test_long_p_over_short_n_in_one_column(written):
    cell = drawn(written, "gen_long_p")
    (channel_p,) = cell.channels("p")
    (channel_n,) = cell.channels("n")
    assert channel_p.width() == cell.units(0.28)
    assert channel_n.width() == cell.units(0.13)
    assert channel_p.center().x == channel_n.center().x


def test_long_p_finger_sets_the_contact_distance(written):
    # the VDD column's P contacts sit at Cnt.f from the long finger, its N contacts farther
    cell = drawn(written, "gen_long_p")
    (channel_p,) = cell.channels("p")
    (channel_n,) = cell.channels("n")
    rail_p = cell.diffusion_contacts("p")[min(cell.diffusion_contacts("p"))]
    rail_n = cell.diffusion_contacts("n")[min(cell.diffusion_contacts("n"))]
    assert {channel_p.left - box.right for box in rail_p} == {cell.units(RULES["Cnt.f"])}
    assert all(channel_n.left - box.right > cell.units(RULES["Cnt.f"]) for box in rail_n)


# ==============================================================================
# Stepped Activ
# ==============================================================================

def test_stepped_island_is_one_polygon_with_a_step(written):
    cell = drawn(written, "gen_stepped")
    island = list((cell.region("Activ") & cell.band("p")).each())
    assert len(island) == 1
    assert not island[0].is_box()


def step_gap(cell):
    """Distance from the narrow P finger to the step of its island."""
    channels = cell.channels("p")
    narrow = min(channels, key=lambda box: box.height())
    wide = max(channels, key=lambda box: box.height())
    assert narrow.height() == cell.units(0.55) and wide.height() == cell.units(1.12)

    # the step is the island's vertical edge that rises from the narrow finger's top
    island = cell.region("Activ") & cell.band("p")
    steps = [edge for edge in island.edges().each() if edge.dx() == 0
             and min(edge.p1.y, edge.p2.y) == narrow.top and max(edge.p1.y, edge.p2.y) > narrow.top]
    assert len(steps) == 1
    step = steps[0].p1.x
    caps = cell.region("GatPoly") & db.Region(db.Box(narrow.left, narrow.top, narrow.right, cell.height))
    assert caps.count() == 1 and caps.bbox().width() == narrow.width()
    return narrow.left - step if step < narrow.left else step - narrow.right


def test_stepped_end_cap_sits_gat_d_from_the_step(written):
    cell = drawn(written, "gen_stepped")
    assert step_gap(cell) == cell.units(RULES["Gat.d"])


def spread_stepped():
    """gen_stepped with both pins at mid, whose landings hold P2 off the VDD column."""
    cell = load_case("gen_stepped")
    cell.sticks = [
        diff("Y", "Y"),
        pin("Y", "high"),
        gate("P1", "N1", at="mid"),
        pin("A", "mid"),
        diff("VDD", "VSS"),
        pin("B", "mid"),
        gate("P2", "N2", at="mid"),
        diff("Z", "Z"),
        pin("Z", "high"),
    ]
    cell.wires = []
    for net, level in (("Y", "high"), ("A", "mid"), ("B", "mid"), ("Z", "high")):
        cell.wire(net, level)
    return cell


def test_stepped_end_cap_sits_gat_d_from_the_step_when_spread(tmp_path):
    gds = tmp_path / "gen_stepped.gds"
    Generator(spread_stepped()).build().write(gds)
    cell = Drawn(gds, "gen_stepped")
    assert step_gap(cell) == cell.units(RULES["Gat.d"])


def test_stepped_contacts_keep_cnt_c_inside_activ(written):
    cell = drawn(written, "gen_stepped")
    enclosure = cell.units(RULES["Cnt.c"])
    for row in ("p", "n"):
        for boxes in cell.diffusion_contacts(row).values():
            grown = [box.enlarged(enclosure, enclosure) for box in boxes]
            assert covers(cell.region("Activ"), grown), (row, boxes)


# ==============================================================================
# Output split over two columns
# ==============================================================================

def test_output_split_joins_p_and_n_in_one_polygon(written):
    cell = drawn(written, "gen_output_split")
    p_columns = cell.diffusion_contacts("p")
    n_columns = cell.diffusion_contacts("n")
    assert len(p_columns) == 3 and len(n_columns) == 2
    p_output = list(p_columns)[1]
    n_output = list(n_columns)[1]
    assert p_output != n_output

    output = cell.metal_at(cell.label("Y"))
    assert covers(output, p_columns[p_output] + n_columns[n_output])
    probes = db.Region()
    probes.insert(p_columns[p_output][0])
    probes.insert(n_columns[n_output][0])
    assert cell.region("Metal1").interacting(probes).count() == 1


# ==============================================================================
# Bridges beside the rails
# ==============================================================================

def beside(cell, bridge, rail):
    """Least distance and longest parallel run of a bridge facing a rail."""
    reach = cell.units(REACH)
    pairs = list(bridge.separation_check(rail, reach, False, db.Metrics.Projection).each())
    assert pairs, "bridge does not face the rail"
    distance = min(pair.distance() for pair in pairs)
    run = max(pair.first.length() for pair in pairs if pair.distance() == distance)
    return distance, run


@pytest.mark.parametrize("net, rail, row", [("pmid", "VDD", "p"), ("nmid", "VSS", "n")])
def test_bridge_sits_m1_e_from_its_rail(written, net, rail, row):
    cell = drawn(written, "gen_bridge")
    columns = list(cell.diffusion_contacts(row).values())
    assert len(columns) == 5
    bridge = cell.region("Metal1").interacting(db.Region(db.Box(columns[1][0])))
    assert covers(bridge, columns[1] + columns[3]), net
    assert bridge.count() == 1, net

    distance, run = beside(cell, bridge, cell.metal_at(cell.label(rail)))
    assert run > cell.units(RULES["M1.e_cr"])
    assert distance == cell.units(RULES["M1.e"])


# ==============================================================================
# Break in one row only
# ==============================================================================

def test_row_cut_breaks_n_under_one_p_island(written):
    cell = drawn(written, "gen_row_cut")
    p_islands = list((cell.region("Activ") & cell.band("p")).each())
    n_islands = sorted((polygon.bbox() for polygon in (cell.region("Activ") & cell.band("n")).each()),
                       key=lambda box: box.left)
    assert len(p_islands) == 1
    assert len(n_islands) == 2
    assert n_islands[1].left - n_islands[0].right >= cell.units(RULES["Act.b"])


def test_row_cut_starts_the_n_island_under_a_p_finger(written):
    cell = drawn(written, "gen_row_cut")
    p_channels = cell.channels("p")
    n_columns = list(cell.diffusion_contacts("n"))
    assert len(p_channels) == 2 and len(n_columns) == 4
    assert p_channels[1].center().x == n_columns[2]


# ==============================================================================
# Metal2 line over a wall
# ==============================================================================

def jumper_shapes(written):
    gds = written["gen_jumper"]
    return (shapes_on(gds, "gen_jumper", LAYERS["Metal2"]), shapes_on(gds, "gen_jumper", LAYERS["Via1"]),
            shapes_on(gds, "gen_jumper", LAYERS["Metal1"]), drawn(written, "gen_jumper"))


def test_metal2_line_lands_on_a_via_at_each_end(written):
    metal2, vias, _, cell = jumper_shapes(written)
    (line,) = [polygon.bbox() for polygon in metal2.each()]
    boxes = sorted((polygon.bbox() for polygon in vias.each()), key=lambda box: box.left)
    assert len(boxes) == 2
    for box in boxes:
        assert box.width() == box.height() == cell.units(RULES["V1.a"])
    assert line.height() == cell.units(RULES["Mn.a"])
    assert boxes[0].left - line.left == cell.units(RULES["M2.c1"])
    assert line.right - boxes[-1].right == cell.units(RULES["M2.c1"])
    assert line.top - boxes[0].top >= cell.units(RULES["Mn.c"])
    assert boxes[0].bottom - line.bottom >= cell.units(RULES["Mn.c"])


def test_via_landing_keeps_v1_c_along_x_and_v1_c1_along_y(written):
    _, vias, metal1, cell = jumper_shapes(written)
    for polygon in vias.each():
        box = polygon.bbox()
        landing = [piece.bbox() for piece in metal1.each() if piece.bbox().contains(box.center())]
        probe = db.Region(db.Box(box.left - cell.units(RULES["V1.c"]), box.bottom - cell.units(RULES["V1.c1"]),
                                 box.right + cell.units(RULES["V1.c"]), box.top + cell.units(RULES["V1.c1"])))
        assert landing and (probe - metal1).is_empty()


def test_metal2_line_crosses_the_output_wall(written):
    metal2, _, _, cell = jumper_shapes(written)
    wall = cell.metal_at(cell.label("Y"))
    assert not (wall & metal2).is_empty()


def test_one_net_split_column_keeps_p_and_n_poly_apart(written):
    cell = drawn(written, "gen_jumper")
    channel_p = cell.channels("p")[1]
    column = db.Region(db.Box(channel_p.left, 0, channel_p.right, cell.height))
    pieces = sorted((polygon.bbox() for polygon in cell.region("GatPoly").interacting(column).each()),
                    key=lambda box: box.bottom)
    assert len(pieces) == 2
    assert pieces[1].bottom - pieces[0].top >= cell.units(RULES["Gat.b"])


def test_contact_run_joins_the_two_contacts_of_a_split_column(written):
    cell = drawn(written, "gen_jumper")
    channel_p = cell.channels("p")[1]
    run = cell.region("Metal1") & db.Region(db.Box(channel_p.left, 0, channel_p.right, cell.height))
    contacts = [box for box in cell.gate_contacts() if channel_p.left <= box.center().x <= channel_p.right]
    assert len(contacts) == 2
    joined = [polygon for polygon in run.each()
              if all(polygon.bbox().contains(box.center()) for box in contacts)]
    assert joined


# ==============================================================================
# Pin reached by Metal2
# ==============================================================================

def alone_at_m1_d(cell, polygon):
    """A box whose area is M1.d or more by less than one grid step of its width."""
    assert polygon.is_box()
    box = polygon.bbox()
    area = box.width() * box.height() * cell.dbu * cell.dbu
    step = box.height() * cell.units(RULES["grid"]) * cell.dbu * cell.dbu
    return RULES["M1.d"] <= area + 1e-9 and area < RULES["M1.d"] + step


@pytest.mark.parametrize("net", ["A", "Y"])
def test_far_pin_landing_stands_alone_at_m1_d(written, net):
    cell = drawn(written, "gen_far_pin")
    (polygon,) = list(cell.metal_at(cell.label(net)).each())
    assert alone_at_m1_d(cell, polygon)


def test_via_landing_on_a_lone_gate_contact_holds_m1_d(written):
    cell = drawn(written, "gen_far_pin")
    (contact,) = cell.gate_contacts()
    (polygon,) = list(cell.region("Metal1").interacting(db.Region(contact)).each())
    assert alone_at_m1_d(cell, polygon)


@pytest.mark.parametrize("net", ["A", "Y"])
def test_far_pin_joins_its_net_through_metal2(written, net):
    gds = written["gen_far_pin"]
    cell = drawn(written, "gen_far_pin")
    metal2 = shapes_on(gds, "gen_far_pin", LAYERS["Metal2"])
    vias = shapes_on(gds, "gen_far_pin", LAYERS["Via1"])
    assert metal2.count() == 2 and vias.count() == 4
    landing = cell.metal_at(cell.label(net))
    if net == "Y":
        output = list(cell.diffusion_contacts("p").values())[-1]
        other = cell.region("Metal1").interacting(db.Region(output[0]))
    else:
        other = cell.region("Metal1").interacting(db.Region(cell.gate_contacts()[0]))
    (line,) = list(metal2.interacting(vias.interacting(landing)).each())
    assert vias.interacting(landing).count() == 1
    assert vias.interacting(other).count() == 1
    assert vias.interacting(other).interacting(db.Region(line)).count() == 1


# ==============================================================================
# Rows moved toward the gap
# ==============================================================================

@pytest.mark.parametrize("row", ["p", "n"])
def test_narrow_output_column_holds_one_contact_between_bridge_and_gap(written, row):
    cell = drawn(written, "gen_narrow_bridge")
    columns = list(cell.diffusion_contacts(row).values())
    assert len(columns) == 5
    (contact,) = columns[2]
    strip = db.Region(db.Box(contact.left, 0, contact.right, cell.height))
    activ = (cell.region("Activ") & strip & cell.band(row)).bbox()
    bridge = (cell.region("Metal1").interacting(db.Region(columns[1][0])) & strip).bbox()
    keep = cell.units(RULES["M1.b"] + RULES["M1.c1"])
    enclosure = cell.units(RULES["Cnt.c"])
    if row == "p":
        assert bridge.bottom - contact.top == keep
        assert contact.bottom - activ.bottom == enclosure
    else:
        assert contact.bottom - bridge.top == keep
        assert activ.top - contact.top == enclosure
