# ------------------------------------------------------------------------------
# test_injection.py   critical-charge bench: search, sense, least node
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from dehyst.sim import injection
from dehyst.sim.corners import read_corners
from dehyst.sim.injection import (HIGHEST, LOWEST, RUNS, Circuit, Group, Hit, InjectionError,
                                  chain_lengths, judge, least, nearest, ratios, read_subckt, sense)
from dehyst.sim.runner import models_folder

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
LIMIT = injection.UPSET * VDD


SPREAD = 1.004                  # half a bracket of the search


def hit(circuit, net, charge, state=(("A", 0),), role="cell"):
    low, high = (charge / SPREAD, charge * SPREAD) if math.isfinite(charge) else (HIGHEST, None)
    return Hit(circuit, role, net, state, -1, 1.2, low, high, -1, False, 1)


def search_records(decisions):
    """Records of a search whose bisection steps upset (True) or not (False)."""
    records = [(HIGHEST, True), (LOWEST, False)]
    low, high = LOWEST, HIGHEST
    for upset in decisions:
        charge = math.sqrt(low * high)
        records.append((charge, upset))
        if upset:
            high = charge
        else:
            low = charge
    return records


# ==============================================================================
# Least over nodes
# ==============================================================================

def test_least_node_in_either_order():
    weak, strong = hit("dh_x", "n1", 8.0), hit("dh_x", "pmid", 12.0)
    assert least([weak, strong]).net == "n1"
    assert least([strong, weak]).net == "n1"


def test_least_over_states_in_either_order():
    low = hit("dh_x", "n1", 9.0, state=(("A", 1),))
    high = hit("dh_x", "n1", 9.5, state=(("A", 0),))
    assert least([low, high]).state == (("A", 1),)
    assert least([high, low]).state == (("A", 1),)


def test_node_without_upset_is_never_least():
    assert least([hit("dh_x", "pmid", math.inf), hit("dh_x", "n1", 30.0)]).net == "n1"
    assert least([hit("dh_x", "n1", 30.0), hit("dh_x", "pmid", math.inf)]).net == "n1"


def test_least_of_nothing_fails():
    with pytest.raises(InjectionError):
        least([])


def group(reference="sg13g2_dlygate4sd1_1", chain=4, states=((("A", 0),), (("A", 1),))):
    return Group((), list(states), delay=200e-12, reference=reference, chain=chain)


def test_kit_ratio_takes_least_of_both_circuits():
    cell = [hit("dh_x", "n1", 12.0), hit("dh_x", "pmid", 20.0)]
    kit = [hit("sg13g2_dlygate4sd1_1", "net1", 11.0, role="kit reference"),
           hit("sg13g2_dlygate4sd1_1", "net3", 15.0, role="kit reference")]
    chain = [hit("chain4", "s3", 18.0, role="chain")]
    for cell_order in (cell, cell[::-1]):
        for kit_order in (kit, kit[::-1]):
            kit_ratio, chain_ratio = ratios(cell_order, kit_order, chain, [group()])
            assert kit_ratio == pytest.approx(12.0 / 11.0 / SPREAD ** 2)
            assert chain_ratio == pytest.approx(12.0 / 18.0 / SPREAD ** 2)


def test_kit_ratio_takes_worst_setting_in_either_order():
    zero, one = (("A", 0), ("S", 0)), (("A", 0), ("S", 1))
    cell = [hit("dh_p", "sel", 9.0, state=zero), hit("dh_p", "sel", 8.0, state=one)]
    kit = [hit("sd2", "net3", 11.0, role="kit reference"), hit("sd3", "net3", 8.5, role="kit reference")]
    chain = [hit("chain10", "s9", 18.0, role="chain"), hit("chain16", "s15", 18.0, role="chain")]
    groups = [Group((("S", 0),), [zero], reference="sd2", chain=10),
              Group((("S", 1),), [one], reference="sd3", chain=16)]
    for order in (groups, groups[::-1]):
        kit_ratio, _ = ratios(cell, kit, chain, order)
        assert kit_ratio == pytest.approx(9.0 / 11.0 / SPREAD ** 2)


def test_ratio_uses_the_safe_end_of_each_bracket():
    cell = [Hit("dh_x", "cell", "n1", (("A", 0),), -1, 1.2, 10.0, 10.1, -1, False, 1)]
    kit = [Hit("sd1", "kit reference", "net1", (("A", 0),), -1, 1.2, 9.95, 10.05, -1, False, 3)]
    chain = [hit("chain4", "s3", 18.0, role="chain")]
    kit_ratio, _ = ratios(cell, kit, chain, [group("sd1")])
    assert kit_ratio == pytest.approx(10.0 / 10.05)
    assert kit_ratio < 1.0


def test_cell_below_the_range_gives_ratio_zero():
    cell = [Hit("dh_x", "cell", "n1", (("A", 0),), -1, 1.2, None, LOWEST, -1, False, 1)]
    kit = [hit("sd1", "net1", 11.0, role="kit reference")]
    assert ratios(cell, kit, [hit("chain4", "s3", 18.0, role="chain")], [group("sd1")])[0] == 0.0


def test_cell_above_the_range_counts_the_top_of_the_range():
    cell = [hit("dh_x", "pmid", math.inf)]
    kit = [hit("sd1", "net1", 11.0, role="kit reference")]
    kit_ratio, _ = ratios(cell, kit, [hit("chain4", "s3", 18.0, role="chain")], [group("sd1")])
    assert kit_ratio == pytest.approx(HIGHEST / (11.0 * SPREAD))


def test_ratio_against_a_reference_without_upset_fails():
    cell = [hit("dh_x", "n1", 12.0)]
    kit = [hit("sg13g2_dlygate4sd1_1", "net1", math.inf, role="kit reference")]
    with pytest.raises(InjectionError):
        ratios(cell, kit, [hit("chain4", "s3", 18.0, role="chain")], [group()])


# ==============================================================================
# Search record
# ==============================================================================

def test_full_search_brackets_the_charge():
    records = search_records([True] * 5 + [False] * 5)
    low, high = judge(records)
    assert low < high
    assert high / low == pytest.approx((HIGHEST / LOWEST) ** (1 / 2 ** 10), rel=1e-6)


def test_quiet_top_of_the_range_reads_no_upset():
    assert judge([(HIGHEST, False)]) == (HIGHEST, None)


def test_upset_bottom_of_the_range_reads_below_range():
    assert judge([(HIGHEST, True), (LOWEST, True)]) == (None, LOWEST)


def test_upset_top_and_quiet_bottom_go_on():
    with pytest.raises(InjectionError, match="transients"):
        judge([(HIGHEST, True)])
    with pytest.raises(InjectionError, match="transients"):
        judge([(HIGHEST, True), (LOWEST, False)])


def test_search_that_strays_from_the_bisection_fails():
    records = search_records([True] * 10)
    records[5] = (records[5][0] * 1.01, records[5][1])
    with pytest.raises(InjectionError, match="asks for"):
        judge(records)


def test_search_that_goes_on_past_a_quiet_top_fails():
    with pytest.raises(InjectionError, match="went on"):
        judge([(HIGHEST, False), (LOWEST, False)])


def test_search_cut_short_fails():
    with pytest.raises(InjectionError, match=f"not {RUNS}"):
        judge(search_records([True] * 4))


def test_empty_search_fails():
    with pytest.raises(InjectionError):
        judge([])


def stub(gates=()):
    return Circuit("stub", "cell", Path("stub"), ("A", "X", "VDD", "VSS"), ("A",), "X", "A", gates=gates)


def run_line(step, charge, top, upset, rest=1.2):
    return [step, charge, rest, top, rest, top, rest, upset]


def records_of(runs, gates=()):
    levels = {((("A", 1),), "X"): 1.2} | {((("A", 1),), gate): 0.0 for gate in gates}
    ends = {run[0]: {gate: 0.0 for gate in gates} for run in runs}
    return injection.excursions(runs, ends, stub(gates), (("A", 1),), levels, VDD, "case")


def test_excursion_just_past_the_limit_is_an_upset():
    assert records_of([run_line(0, 10.0, 1.2 + LIMIT + 2e-5, True)]) == [(10.0, True)]


def test_excursion_just_inside_the_limit_is_no_upset():
    assert records_of([run_line(0, 10.0, 1.2 + LIMIT - 2e-5, False)]) == [(10.0, False)]


def test_decision_within_printed_rounding_follows_ngspice():
    # ngspice compares its exact excursion, and the print rounds 0.119999x to 0.12
    assert records_of([run_line(0, 10.0, 1.2 + LIMIT, True)]) == [(10.0, True)]
    assert records_of([run_line(0, 10.0, 1.2 + LIMIT, False)]) == [(10.0, False)]


def test_decision_against_a_clear_excursion_fails():
    with pytest.raises(InjectionError, match="reads an upset"):
        records_of([run_line(0, 10.0, 1.2 + LIMIT / 2, True)])
    with pytest.raises(InjectionError, match="reads no upset"):
        records_of([run_line(0, 10.0, 1.2 + 2 * LIMIT, False)])


def test_output_away_from_its_operating_point_fails():
    with pytest.raises(InjectionError, match="rests at"):
        records_of([run_line(0, 10.0, 0.9, False, rest=0.9)])


def test_quiet_run_with_a_gate_still_moving_fails():
    runs = [run_line(0, 10.0, 1.2, False)]
    levels = {((("A", 1),), "X"): 1.2, ((("A", 1),), "n1"): 0.0}
    with pytest.raises(InjectionError, match="unsettled"):
        injection.excursions(runs, {0: {"n1": 0.3}}, stub(("n1",)), (("A", 1),), levels, VDD, "case")
    with pytest.raises(InjectionError, match="no end levels"):
        injection.excursions(runs, {}, stub(("n1",)), (("A", 1),), levels, VDD, "case")


def test_bound_text():
    assert hit("c", "n", math.inf).shown.startswith(">")
    below = Hit("c", "cell", "n", (), -1, 0.0, None, LOWEST, -1, False, 0)
    assert below.shown.startswith("<") and below.charge == LOWEST


def test_garbled_run_line_fails():
    with pytest.raises(InjectionError, match="garbled"):
        injection.read_runs("run 0 1000 0.5 0.6 0.4 1.2 1\n", "case")
    with pytest.raises(InjectionError, match="garbled"):
        injection.read_runs("run 0 1000 0.5 0.6 0.4 1.2 nan(x) 1\n", "case")
    with pytest.raises(InjectionError, match="garbled"):
        injection.read_runs("run 0 1000 0.5 0.6 0.4 1.2 0.3 yes\n", "case")


def test_runs_out_of_order_fail():
    log = "run 1 1000 0 0 0 0 0 1\nrun 0 0.1 0 0 0 0 0 0\n"
    with pytest.raises(InjectionError, match="order"):
        injection.read_runs(log, "case")


def test_silent_run_fails():
    with pytest.raises(InjectionError, match="no record"):
        injection.read_runs("Doing analysis at TEMP = 25\n", "case")


# ==============================================================================
# Sense and pulse
# ==============================================================================

@pytest.mark.parametrize("kinds, rest, expected", [
    ({"p"}, 0.0, 1), ({"p"}, 1.2, 1), ({"n"}, 1.2, -1), ({"n"}, 0.0, -1),
    ({"n", "p"}, 1.2, -1), ({"n", "p"}, 0.0, 1), ({"n", "p"}, 0.61, -1), ({"n", "p"}, 0.59, 1),
])
def test_sense_follows_diffusion(kinds, rest, expected):
    assert sense(frozenset(kinds), rest, VDD) == expected


def test_node_without_diffusion_has_no_sense():
    with pytest.raises(InjectionError):
        sense(frozenset(), 0.0, VDD)


def test_pulse_raises_for_positive_sense():
    assert injection.pulse("xdut.n1", 1).startswith("ihit 0 xdut.n1 ")
    assert injection.pulse("xdut.n1", -1).startswith("ihit xdut.n1 0 ")


def test_pulse_charge_is_peak_times_time_constants():
    # ngspice EXP with equal delays is I (exp(-t/fall) - exp(-t/rise)), whose integral is I (fall - rise)
    assert injection.FALL - injection.RISE == pytest.approx(45e-12)


# ==============================================================================
# Netlists
# ==============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InjectionError, match="missing"):
        read_subckt(tmp_path / "none.spice", "dh_stbuf_1")


def test_netlist_of_another_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y VDD VSS\nx1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends other\n")
    with pytest.raises(InjectionError, match="no .subckt"):
        read_subckt(path, "dh_stbuf_1")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt dh_stbuf_1 A X VDD VSS\nx1 X A\nq1 a b c\n.ends dh_stbuf_1\n")
    with pytest.raises(InjectionError, match="line 2"):
        read_subckt(path, "dh_stbuf_1")


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt dh_stbuf_1 A X VDD VSS\nx1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(InjectionError, match="no .ends"):
        read_subckt(path, "dh_stbuf_1")


def test_netlist_of_unknown_element_fails(tmp_path):
    path = tmp_path / "odd.spice"
    path.write_text(".subckt dh_stbuf_1 A X VDD VSS\nx1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    "l1 X VSS 1n\n.ends dh_stbuf_1\n")
    with pytest.raises(InjectionError, match="garbled"):
        read_subckt(path, "dh_stbuf_1")


def test_stbuf_nets_diffusions_and_stages():
    subckt = read_subckt(EXTRACTED / "dh_stbuf_1.spice", "dh_stbuf_1")
    kinds = injection.diffusions(subckt)
    assert injection.internal_nets(subckt) == ["n1", "nmid", "pmid"]
    assert kinds["n1"] == {"n", "p"} and kinds["nmid"] == {"n"} and kinds["pmid"] == {"p"}
    assert injection.stages_from(subckt, "X") == {"X": 0, "n1": 1, "nmid": 1, "pmid": 1, "A": 2}


def test_cell_with_missing_port_fails(tmp_path):
    path = tmp_path / "noport.spice"
    path.write_text(".subckt dh_stbuf_1 A VDD VSS\nx1 n A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends dh_stbuf_1\n")
    with pytest.raises(InjectionError, match="no port X"):
        injection.cell_circuit("dh_stbuf_1", path)


def test_unknown_kit_cell_fails():
    with pytest.raises(InjectionError):
        injection.kit_circuit("nokit_inv_1")


def test_reference_by_function():
    buffer = Circuit("b", "cell", Path("b"), ("A", "X", "VDD", "VSS"), ("A",), "X", "A")
    nand = Circuit("n", "cell", Path("n"), ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), "Y", "!(A&B)")
    odd = Circuit("o", "cell", Path("o"), ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), "Y", "A^B")
    assert injection.reference_kind(buffer, ["A"]) is None
    assert injection.reference_kind(nand, ["A", "B"]) == "sg13g2_nand2_1"
    with pytest.raises(InjectionError):
        injection.reference_kind(odd, ["A", "B"])


# ==============================================================================
# Choice of kit gate and chain
# ==============================================================================

def test_nearest_delay_in_either_order():
    assert nearest(300e-12, {"sd1": 217e-12, "sd2": 282e-12, "sd3": 464e-12}) == "sd2"
    assert nearest(300e-12, {"sd3": 464e-12, "sd2": 282e-12, "sd1": 217e-12}) == "sd2"


def test_nearest_tie_goes_to_the_first_name():
    assert nearest(250e-12, {"b": 200e-12, "a": 300e-12}) == "a"
    assert nearest(250e-12, {"a": 300e-12, "b": 200e-12}) == "a"


def test_chain_lengths_keep_polarity():
    assert chain_lengths(False)[:3] == [2, 4, 6]
    assert chain_lengths(True)[:3] == [3, 5, 7]
    assert all(length % 2 for length in chain_lengths(True))


def test_one_stage_chain_fails():
    with pytest.raises(InjectionError):
        injection.chain_circuit(1, EXTRACTED)


def test_chain_hits_its_last_internal_node():
    chain = injection.chain_circuit(4, EXTRACTED)
    assert list(chain.nets) == ["s3"] and chain.function == "A"
    assert chain.wrapper.count("sg13g2_inv_1") == 4


def test_reference_without_internal_node_adds_the_outputs():
    inverter = injection.kit_circuit("sg13g2_inv_1", EXTRACTED)
    assert inverter.nets == {}
    assert inverter.targets(with_output=True) == ["Y"]


# ==============================================================================
# Self-test circuits in ngspice
# ==============================================================================

def corner_header(tmp_path, name):
    corner = read_corners(root=ROOT)[name]
    header = tmp_path / "corner.spice"
    header.write_text(corner.header(models_folder()))
    return corner, header


def lone(tmp_path, farads, name="lonecap"):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} Y VDD VSS\nc1 Y VSS {farads:.6e}\nr1 Y VSS 1G\n.ends {name}\n")
    return Circuit(name, "self-test", netlist, ("Y", "VDD", "VSS"), (), "Y", "",
                   output_kinds=frozenset({"p"}), stages={"Y": 0})


def lone_hit(tmp_path, farads):
    corner, header = corner_header(tmp_path, "tt")
    jobs, _ = injection.searches(lone(tmp_path, farads), header, None, corner.vdd, tmp_path, with_output=True)
    return injection.execute(jobs, 1)[0]


def test_capacitor_just_past_the_top_of_the_range(tmp_path):
    farads = 1.01 * HIGHEST * 1e-15 / (injection.UPSET * VDD)
    result = lone_hit(tmp_path, farads)
    assert result.high is None and result.shown.startswith(">")


def test_capacitor_just_inside_the_top_of_the_range(tmp_path):
    farads = 0.99 * HIGHEST * 1e-15 / (injection.UPSET * VDD)
    result = lone_hit(tmp_path, farads)
    assert result.high is not None and result.charge == pytest.approx(0.99 * HIGHEST, rel=0.01)


def test_capacitor_just_past_the_bottom_of_the_range(tmp_path):
    farads = 0.99 * LOWEST * 1e-15 / (injection.UPSET * VDD)
    result = lone_hit(tmp_path, farads)
    assert result.low is None and result.shown.startswith("<")


def test_capacitor_just_inside_the_bottom_of_the_range(tmp_path):
    farads = 1.01 * LOWEST * 1e-15 / (injection.UPSET * VDD)
    result = lone_hit(tmp_path, farads)
    assert result.low is not None and result.charge == pytest.approx(1.01 * LOWEST, rel=0.01)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_selftest_meets_the_exact_answer(tmp_path, name):
    corner, header = corner_header(tmp_path, name)
    figures, lines = injection.selftest("dh_stbuf_1", EXTRACTED / "dh_stbuf_1.spice", header, corner, tmp_path)
    assert figures["charge_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["sense_cases"] == 3, lines


def test_selftest_with_garbled_cell_netlist_fails(tmp_path):
    corner, header = corner_header(tmp_path, "tt")
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt dh_stbuf_1 A X VDD VSS\nx1 X A\n.ends dh_stbuf_1\n")
    with pytest.raises(InjectionError):
        injection.selftest("dh_stbuf_1", netlist, header, corner, tmp_path)


def test_command_line_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert injection.main(["dh_stbuf_1"]) == 1
    assert "not inside a signoff bench" in capsys.readouterr().err


def test_command_line_with_unknown_corner_fails(capsys):
    assert injection.main(["dh_stbuf_1", "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err
