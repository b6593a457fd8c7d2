# ------------------------------------------------------------------------------
# test_rules.py   rule table, spacing table and layer map lookups
# ------------------------------------------------------------------------------

import json

import pytest

from dehyst.layout.rules import (DECK_FILE, RULE_FILE, RULES, RuleError, Rules, SpacingTable, kit_root,
                                  read_deck, read_layers)
from tests.conftest import CASES


def kit_values():
    return json.loads((kit_root() / RULE_FILE).read_text())["drc_rules"]


def test_every_rule_is_the_kits_value():
    rules = Rules()
    values = kit_values()
    stated = read_deck(kit_root() / DECK_FILE)
    for name in RULES:
        key = name.replace(".", "_")
        expected = values[key] if key in values else float(stated[name])
        assert rules[name] == expected


def test_rule_that_only_the_maximal_deck_checks_is_read_from_its_message():
    assert "M2_c1" not in kit_values()
    assert Rules()["M2.c1"] == 0.05


def test_deck_rule_missing_from_both_stops(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text('end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")\n')
    with pytest.raises(RuleError, match=r"M2\.c1 \(M2_c1\) is missing from .* and .*deck.drc"):
        Rules(path=kit_root() / RULE_FILE, names={"Gat.a": "", "M2.c1": ""}, deck=deck)


def test_deck_message_is_read_by_exact_name(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text('end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")\n'
                    'end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.06")\n')
    rules = Rules(path=kit_root() / RULE_FILE, names={"M2.c1": ""}, deck=deck)
    assert rules["M2.c1"] == 0.06


def test_garbled_deck_value_stops(tmp_path):
    deck = tmp_path / "deck.drc"
    deck.write_text('end.().output("M2.c1", "Min. Metal2 endcap enclosure = 0.0.5")\n')
    with pytest.raises(RuleError, match=r"M2\.c1 in .* is not a number: '0\.0\.5'"):
        Rules(path=kit_root() / RULE_FILE, names={"M2.c1": ""}, deck=deck)


def test_missing_deck_stops(tmp_path):
    with pytest.raises(RuleError, match="rule deck .* is missing"):
        Rules(path=kit_root() / RULE_FILE, names={"M2.c1": ""}, deck=tmp_path / "none.drc")


def test_dotted_name_reads_the_underscored_entry():
    assert Rules()["Gat.b"] == kit_values()["Gat_b"]


def test_unknown_rule_is_named():
    with pytest.raises(RuleError, match="Gat.z"):
        Rules()["Gat.z"]


def test_missing_rule_stops_with_its_name():
    names = {"Gat.a": "", "Cnt.b": ""}
    with pytest.raises(RuleError, match=r"Cnt\.b \(Cnt_b\) is missing"):
        Rules(path=CASES / "rules_without_cnt_b.json", names=names)


def test_garbled_rule_file_stops():
    with pytest.raises(RuleError, match="garbled"):
        Rules(path=CASES / "rules_garbled.json", names={"Gat.a": ""})


def test_rule_file_without_table_stops():
    with pytest.raises(RuleError, match="garbled"):
        Rules(path=CASES / "rules_no_table.json", names={"Gat.a": ""})


def test_text_value_stops_with_rule_name():
    with pytest.raises(RuleError, match=r"Gat\.b .*not a number"):
        Rules(path=CASES / "rules_text_value.json", names={"Gat.a": "", "Gat.b": ""})


def test_missing_rule_file_stops(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        Rules(path=tmp_path / "none.json")


def test_kit_not_on_machine_is_named():
    with pytest.raises(RuleError, match="nokit"):
        Rules(kit="nokit")


def test_unset_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuleError, match="PDK_ROOT"):
        Rules()


def test_layers_match_the_kits_numbers():
    layers = read_layers()
    assert layers["Activ"] == (1, 0)
    assert layers["GatPoly"] == (5, 0)
    assert layers["Cont"] == (6, 0)
    assert layers["Metal1"] == (8, 0)
    assert layers["Metal1.pin"] == (8, 2)
    assert layers["Metal1.text"] == (8, 25)
    assert layers["pSD"] == (14, 0)
    assert layers["NWell"] == (31, 0)
    assert layers["prBoundary"] == (189, 4)


def test_layer_file_without_a_layer_stops():
    with pytest.raises(RuleError, match="Cont.drawing"):
        read_layers(path=CASES / "layers_without_cont.lyp")


def test_garbled_layer_file_stops():
    with pytest.raises(RuleError, match="garbled"):
        read_layers(path=CASES / "layers_garbled.lyp")


def test_layers_of_missing_kit_stop():
    with pytest.raises(RuleError, match="nokit"):
        read_layers(kit="nokit")


# ==============================================================================
# Spacing table
# ==============================================================================

METAL = {"Metal1"}


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def table(rules):
    return SpacingTable(rules)


def test_metal_of_different_nets_keeps_m1_b(table, rules):
    assert table.lookup(METAL, METAL, False) == (rules["M1.b"], "M1.b")


def test_metal_of_one_net_has_no_space(table):
    assert table.lookup(METAL, METAL, True) is None
    assert table.lookup(METAL, METAL, True, width=1.0, run=2.0) is None


def test_m1_e_holds_only_past_both_limits(table, rules):
    wide, long, step = rules["M1.e_w"], rules["M1.e_cr"], rules["grid"]
    assert table.lookup(METAL, METAL, False, wide, long) == (rules["M1.b"], "M1.b")
    assert table.lookup(METAL, METAL, False, wide + step, long + step) == (rules["M1.e"], "M1.e")


@pytest.mark.parametrize("width_steps, run_steps", [(0, 1), (1, 0), (-1, 1), (1, -1)])
def test_m1_e_needs_both_keys_past_their_limits(table, rules, width_steps, run_steps):
    width = rules["M1.e_w"] + width_steps * rules["grid"]
    run = rules["M1.e_cr"] + run_steps * rules["grid"]
    assert table.lookup(METAL, METAL, False, width, run) == (rules["M1.b"], "M1.b")


def test_kinds_in_either_order_give_one_answer(table, rules):
    contact = {"Cont", "Cont on Activ"}
    poly = {"GatPoly", "GatPoly off Activ"}
    assert table.lookup(contact, poly, False) == table.lookup(poly, contact, False)
    assert table.lookup(contact, poly, False) == (rules["Cnt.f"], "Cnt.f")
    assert table.lookup({"Activ"}, poly, True) == table.lookup(poly, {"Activ"}, True) == (rules["Gat.d"], "Gat.d")


def test_kinds_that_no_row_pairs_have_no_space(table):
    assert table.lookup({"Cont"}, METAL, False) is None


MADE_UP = [
    ("Metal1", "Metal1", "different", None, None, "M1.b"),
    ("Metal1", "Metal1", "any",       None, None, "M1.e"),
]


@pytest.mark.parametrize("rows", [MADE_UP, MADE_UP[::-1]])
def test_larger_of_two_matching_rows_wins(rules, rows):
    assert rules["M1.e"] > rules["M1.b"]
    assert SpacingTable(rules, rows).lookup(METAL, METAL, False) == (rules["M1.e"], "M1.e")


@pytest.mark.parametrize("rows", [MADE_UP, MADE_UP[::-1]])
def test_only_the_row_that_matches_holds(rules, rows):
    assert SpacingTable(rules, rows).lookup(METAL, METAL, True) == (rules["M1.e"], "M1.e")


def test_garbled_nets_key_stops(rules):
    rows = [("Metal1", "Metal1", "differnt", None, None, "M1.b")]
    with pytest.raises(RuleError, match=r"spacing row for M1\.b has nets 'differnt'"):
        SpacingTable(rules, rows)


def test_row_of_a_missing_rule_stops(rules):
    rows = [("Metal1", "Metal1", "different", None, None, "M1.z")]
    with pytest.raises(RuleError, match=r"rule M1\.z is not in the rule table"):
        SpacingTable(rules, rows)
    rows = [("Metal1", "Metal1", "different", "M1.z_w", None, "M1.e")]
    with pytest.raises(RuleError, match=r"rule M1\.z_w is not in the rule table"):
        SpacingTable(rules, rows)
