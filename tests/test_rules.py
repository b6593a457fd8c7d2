# ------------------------------------------------------------------------------
# test_rules.py   rule table and layer map lookups
# ------------------------------------------------------------------------------

import json

import pytest

from dehyst.layout.rules import RULE_FILE, RULES, RuleError, Rules, kit_root, read_layers
from tests.conftest import CASES


def kit_values():
    return json.loads((kit_root() / RULE_FILE).read_text())["drc_rules"]


def test_every_rule_is_the_kits_value():
    rules = Rules()
    values = kit_values()
    for name in RULES:
        assert rules[name] == values[name.replace(".", "_")]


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
