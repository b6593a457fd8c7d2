# ------------------------------------------------------------------------------
# test_held_rules.py   rules the generator never reads, measured per cell
# ------------------------------------------------------------------------------

import pytest

from dehyst.layout.generator import Generator, build, load_cell
from dehyst.layout.measure import least_area, least_enclosure, least_separation, shapes_on
from dehyst.layout.rules import Rules, read_layers
from tests.test_layout import LIBRARY, shifted

RULES = Rules()
LAYERS = read_layers()

# the generator holds Act.a and Gat.a itself; these are measured instead
MEASURED = ["Gat.e", "Cnt.g1", "Cnt.g2"]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    paths = {}
    for name in LIBRARY:
        paths[name] = folder / f"{name}.gds"
        build(name).write(paths[name])
    return paths


def layers(gds, name):
    return {layer: shapes_on(gds, name, LAYERS[layer]) for layer in ("Activ", "GatPoly", "Cont", "pSD")}


def measured(gds, name):
    """Least GatPoly area, pSD space to n+ contacts and pSD overlap of p+ contacts."""
    shapes = layers(gds, name)
    n_contacts = shapes["Cont"].interacting(shapes["Activ"] - shapes["pSD"])
    p_contacts = shapes["Cont"].interacting(shapes["Activ"] & shapes["pSD"])
    return {
        "Gat.e": least_area(shapes["GatPoly"]),
        "Cnt.g1": least_separation(shapes["pSD"], n_contacts),
        "Cnt.g2": least_enclosure(shapes["pSD"], p_contacts),
    }


@pytest.mark.parametrize("name", LIBRARY)
def test_every_library_cell_holds_the_measured_rules_with_room(name, library):
    values = measured(library[name], name)
    for rule in MEASURED:
        assert values[rule] > RULES[rule], (name, rule, values[rule])


@pytest.mark.parametrize("name", LIBRARY)
def test_both_kinds_of_contact_are_found(name, library):
    shapes = layers(library[name], name)
    assert shapes["Cont"].interacting(shapes["Activ"] - shapes["pSD"]).count() > 0
    assert shapes["Cont"].interacting(shapes["Activ"] & shapes["pSD"]).count() > 0


@pytest.mark.parametrize("rule", MEASURED)
def test_measured_rules_leave_the_drawing_as_it_is(rule, tmp_path):
    kit, lower = tmp_path / "kit.gds", tmp_path / "lower.gds"
    Generator(load_cell("dh_stbuf_1")).build().write(kit)
    Generator(load_cell("dh_stbuf_1"), rules=shifted(rule, -1)).build().write(lower)
    assert kit.read_bytes() == lower.read_bytes()
