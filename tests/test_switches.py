# ------------------------------------------------------------------------------
# test_switches.py   switch-level check of cell descriptions
# ------------------------------------------------------------------------------

import copy
import dataclasses

import pytest

from dehyst.layout import generator, switches
from dehyst.layout.cell import Cell
from dehyst.layout.generator import load_cell
from dehyst.layout.joins import Joins
from dehyst.layout.switches import LIMIT, SwitchError

LIBRARY = ["dh_stbuf_1", "dh_stdly2_1", "dh_pdly2_1", "dh_stnand2_1"]


def inverters(count):
    cell = Cell("chain", ports=["A", "Y", "VDD", "VSS"])
    nets = ["A"] + [f"n{index}" for index in range(1, count)] + ["Y"]
    for index, (before, after) in enumerate(zip(nets, nets[1:])):
        cell.pmos(f"P{index}", after, before, "VDD", w=0.84, l=0.13)
        cell.nmos(f"N{index}", after, before, "VSS", w=0.52, l=0.13)
    cell.functions = {"Y": "A" if count % 2 == 0 else "!A"}
    return cell


def rewired(name, **gates):
    cell = copy.deepcopy(load_cell(name))
    for device, gate in gates.items():
        cell.devices[device] = dataclasses.replace(cell.devices[device], gate=gate)
    return cell


def without(name, device):
    cell = copy.deepcopy(load_cell(name))
    del cell.devices[device]
    return cell


# ==============================================================================
# Library cells
# ==============================================================================

@pytest.mark.parametrize("name", LIBRARY)
def test_library_cells_do_what_their_functions_say(name):
    switches.check(load_cell(name))


def test_schmitt_feedback_settles_with_the_stage():
    levels = switches.settle(load_cell("dh_stbuf_1"), {"A": 1})
    assert (levels["n1"], levels["X"]) == (0, 1)


def test_select_delay_passes_n1_while_s_is_low():
    levels = switches.settle(load_cell("dh_pdly2_1"), {"A": 1, "S": 0})
    assert levels["SB"] == 1 and levels["X"] == 1


# ==============================================================================
# Selector polarity
# ==============================================================================

def test_selector_of_reversed_polarity_stops():
    cell = rewired("dh_pdly2_1", P9="SB", N9="S", P10="S", N10="SB")
    with pytest.raises(SwitchError, match="with !A&!S sel must pass n1, but neither device conducts"):
        switches.check(cell)


def test_one_pass_gate_of_reversed_polarity_stops():
    cell = rewired("dh_pdly2_1", P10="S", N10="SB")
    with pytest.raises(SwitchError, match="with !A&!S sel must cut n2 off, but N10 and P10 conduct"):
        switches.check(cell)


def test_pass_gate_with_both_devices_on_s_stops():
    cell = rewired("dh_pdly2_1", N9="S")
    with pytest.raises(SwitchError, match="must pass n1, but only P9 conducts"):
        switches.check(cell)


def test_build_stops_on_a_reversed_selector(monkeypatch, capsys, tmp_path):
    cell = rewired("dh_pdly2_1", P9="SB", N9="S", P10="S", N10="SB")
    monkeypatch.setattr(generator, "load_cell", lambda name: cell)
    assert generator.main(["dh_pdly2_1", str(tmp_path / "cell.gds")]) == 1
    assert "dh_pdly2_1: with" in capsys.readouterr().err
    assert not (tmp_path / "cell.gds").exists()


def test_selector_set_by_a_data_input_stops():
    cell = copy.deepcopy(load_cell("dh_pdly2_1"))
    cell.selects = [("sel", "A", "n1", "n2")]
    with pytest.raises(SwitchError, match="set by A, which is not a setting"):
        switches.check(cell)


def test_selector_without_a_full_pass_gate_stops():
    cell = without("dh_pdly2_1", "N10")
    with pytest.raises(SwitchError, match="sel meets n2 through 1 devices"):
        switches.check_select(cell, "sel", "S", "n1", "n2")


# ==============================================================================
# NAND2 stack
# ==============================================================================

@pytest.mark.parametrize("device", ["NA1", "NB1", "NA2", "NB2", "PA1", "PB1", "PA2", "PB2"])
def test_nand2_missing_a_stack_device_stops(device):
    with pytest.raises(SwitchError, match=r"dh_stnand2_1: with .*(settle|settles at)"):
        switches.check(without("dh_stnand2_1", device))


def test_build_stops_on_a_nand2_missing_a_device(monkeypatch, capsys, tmp_path):
    cell = without("dh_stnand2_1", "NB2")
    monkeypatch.setattr(generator, "load_cell", lambda name: cell)
    assert generator.main(["dh_stnand2_1", str(tmp_path / "cell.gds")]) == 1
    assert "with A&B the devices settle in no state" in capsys.readouterr().err


def test_missing_feedback_device_is_left_to_the_hysteresis_bench():
    switches.check(without("dh_stnand2_1", "N3"))


# ==============================================================================
# States
# ==============================================================================

def test_rails_joined_by_the_devices_settle_in_no_state():
    cell = inverters(1)
    cell.nmos("N9", "Y", "VDD", "VSS", w=0.52, l=0.13)
    with pytest.raises(SwitchError, match="with !A the devices settle in no state"):
        switches.check(cell)


def test_latch_holds_two_states():
    cell = inverters(1)
    cell.pmos("P8", "q", "qb", "VDD", w=0.84, l=0.13)
    cell.nmos("N8", "q", "qb", "VSS", w=0.52, l=0.13)
    cell.pmos("P9", "qb", "q", "VDD", w=0.84, l=0.13)
    cell.nmos("N9", "qb", "q", "VSS", w=0.52, l=0.13)
    with pytest.raises(SwitchError, match="hold 2 states"):
        switches.check(cell)


def test_wrong_function_stops():
    cell = inverters(2)
    cell.functions = {"Y": "!A"}
    with pytest.raises(SwitchError, match="with !A Y settles at 0, its function gives 1"):
        switches.check(cell)


def test_gate_nets_up_to_the_limit_are_solved():
    switches.check(inverters(LIMIT + 1))


def test_gate_nets_past_the_limit_stop():
    with pytest.raises(SwitchError, match=f"{LIMIT + 1} internal gate nets"):
        switches.check(inverters(LIMIT + 2))


def test_description_without_functions_stops():
    cell = inverters(2)
    cell.functions = {}
    with pytest.raises(SwitchError, match="gives no output function"):
        switches.check(cell)


def test_garbled_function_stops():
    cell = inverters(2)
    cell.functions = {"Y": "A &"}
    with pytest.raises(SwitchError, match="garbled"):
        switches.check(cell)


@pytest.mark.parametrize("pairs", [[("a", "b"), ("b", "c")], [("c", "b"), ("b", "a")]])
def test_joins_group_nodes_in_either_order(pairs):
    joins = Joins()
    for first, second in pairs:
        joins.join(first, second)
    assert joins.find("a") == joins.find("c")
    assert joins.find("d") != joins.find("a")
