# ------------------------------------------------------------------------------
# test_characterise.py   arcs, step control, energy and parsing of characterise
# ------------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

from dehyst.layout.generator import load_cell
from dehyst.sim import characterise
from dehyst.sim.characterise import (
    Arc, Bench, CharError, EdgeJob, LeakageJob, Point, SelectJob, arcs, assemble,
    capacitance_summary, dumps, edge_deck, edge_energy, edge_result, full_ramp, next_tmax,
    parse_points, perform, plan, read_grid, settle_edge, settle_select)
from dehyst.sim.corners import Corner, read_corners
from dehyst.sim.runner import SimError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25.0)
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def description(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cell


def bench(ports=("A", "X", "VDD", "VSS"), inputs=("A",), outputs=("X",), cell="dh_stbuf_1", folder=".",
          corner=TT):
    return Bench(cell, corner, "/nowhere/cell.spice", tuple(ports), tuple(inputs), tuple(outputs), str(folder))


def buffer_job(input_rise=True, slews=(0.0966,), loads=(0.001,)):
    return EdgeJob(bench(), Arc("X", "A", "positive_unate", "", ()), input_rise, tuple(slews), tuple(loads))


# ==============================================================================
# Arcs
# ==============================================================================

def test_stbuf_has_one_positive_arc():
    assert arcs(load_cell("dh_stbuf_1")) == [Arc("X", "A", "positive_unate", "", ())]


def test_select_pin_appears_in_when():
    found = arcs(description("char_select"))
    assert [(arc.output, arc.pin, arc.sense, arc.when) for arc in found] == [
        ("X", "A", "positive_unate", "!S"), ("X", "A", "positive_unate", "S")]
    assert [arc.name for arc in found] == ["X_A_S0", "X_A_S1"]


def test_nand2_arcs_are_negative_without_when():
    found = arcs(description("char_nand2"))
    assert [(arc.output, arc.pin, arc.sense, arc.when) for arc in found] == [
        ("Y", "A", "negative_unate", ""), ("Y", "B", "negative_unate", "")]
    assert found[0].output_rises(input_rise=False)
    assert not found[0].output_rises(input_rise=True)


def test_nand2_deck_holds_side_input_and_port_order():
    cell = description("char_nand2")
    job = EdgeJob(bench(("VDD", "A", "B", "Y", "VSS"), ("A", "B"), ("Y",), "char_nand2"),
                  arcs(cell)[0], True, (0.0966,), (0.0234,))
    deck = edge_deck(job, [Point(0, 0.0966, 0.0234, stop=2e-9)], 1)
    assert deck.splitlines()[0].endswith("written by dehyst.sim.characterise")
    assert "vside_b b 0 dc 1.200000e+00" in deck
    assert "x1 vdd a b y 0 char_nand2" in deck
    assert "meas tran m_tout when v(y)=6.000000e-01 fall=1" in deck
    assert "alter @vdrive[pwl] = [ 0 0.000000e+00 5.000000e-11 0.000000e+00 2.110000e-10 1.200000e+00 ]" in deck


def test_fast_deck_takes_the_fast_models_and_rail():
    fast = read_corners(root=ROOT)["ff"]
    job = EdgeJob(bench(corner=fast), Arc("X", "A", "positive_unate", "", ()), True, (0.0966,), (0.001,))
    deck = edge_deck(job, [Point(0, 0.0966, 0.001, stop=2e-9)], 1)
    assert deck.splitlines()[0] == "* dh_stbuf_1 X_A_rise round 1 at ff, written by dehyst.sim.characterise"
    for text in ("cornerMOSlv.lib mos_ff", "cornerRES.lib res_bcs", "cornerCAP.lib cap_bcs",
                 ".temp -40", ".param vdd=1.32",
                 "meas tran m_tout when v(x)=6.600000e-01 rise=1",
                 "meas tran m_t80 when v(x)=1.056000e+00 rise=1"):
        assert text in deck, text


def test_select_job_holds_data_inputs_in_every_state(tmp_path):
    cell = description("char_select")
    netlist = tmp_path / "char_select.spice"
    netlist.write_text(".subckt char_select A S X VDD VSS\n.ends\n")
    jobs = plan(cell, TT, netlist, tmp_path, SLEWS, LOADS)
    selects = [job for job in jobs if isinstance(job, SelectJob)]
    assert [(job.pin, job.input_rise) for job in selects] == [("S", True), ("S", False)]
    assert selects[0].states == ((("A", 0),), (("A", 1),))
    assert selects[0].finals == ((("X", 0),), (("X", 1),))


def test_select_point_that_never_settles_fails():
    cell = description("char_select")
    select_bench = bench(("S", "A", "X", "VDD", "VSS"), ("S", "A"), ("X",), "char_select")
    job = SelectJob(select_bench, "S", True, ((("A", 1),),), ((("X", 1),),))
    assert cell.settings == ["S"]

    def simulate(job, points, round_number):
        return {point.id: {"qin": -1.2e-15, "vend_x": 0.5} for point in points}

    with pytest.raises(SimError, match=r"setting S, input rise: point 0 .* did not settle in 4 rounds"):
        settle_select(job, simulate)


# ==============================================================================
# Ramp and step control
# ==============================================================================

def test_full_ramp_of_reference_slew():
    # 0.0966 ns from 20 to 80 % is 0.161 ns from rail to rail
    assert full_ramp(0.0966) == pytest.approx(0.161, rel=1e-12)
    assert 0.6 * full_ramp(0.0966) == pytest.approx(0.0966, rel=1e-12)


def test_step_just_past_the_limit_reruns():
    assert next_tmax(19.99e-12, 2e-12) == pytest.approx(1.8e-12, rel=1e-3)
    assert next_tmax(20.01e-12, 2e-12) is None


def test_rerun_step_never_exceeds_ceiling():
    assert next_tmax(1e-9, 20e-12) == 10e-12


def measured(slew, vend=1.2, vstart=0.0):
    return {"tin": 1e-10, "tout": 2e-10, "t20": 1.5e-10, "t80": 1.5e-10 + slew, "vstart": vstart,
            "vend": vend, "qdd": -4e-14, "istat": -1e-10, "qin": -8e-15}


def recorder(slew_of, vend_of=lambda point: 1.2, vstart=0.0):
    rounds = []

    def simulate(job, points, round_number):
        rounds.append([(point.id, point.tmax, point.stop) for point in points])
        return {point.id: measured(slew_of(point), vend_of(point), vstart) for point in points}

    return simulate, rounds


@pytest.mark.parametrize("slew, rounds", [(99.9e-12, 2), (100.1e-12, 1)])
def test_fixed_point_reruns_a_slew_just_below_ten_steps(slew, rounds):
    simulate, seen = recorder(lambda point: slew)
    results, count, reruns = settle_edge(buffer_job(), simulate)
    assert count == rounds == len(seen)
    assert results[0]["step"] <= slew / 10


def test_fixed_point_that_never_converges_fails():
    simulate, seen = recorder(lambda point: 5 * point.tmax)
    message = r"arc X from A when '', input rise: point 0 .* did not settle in 4 rounds"
    with pytest.raises(SimError, match=message):
        settle_edge(buffer_job(), simulate)
    assert len(seen) == 4


def test_unsettled_output_is_rerun_longer():
    first = {}

    def vend(point):
        first.setdefault(point.id, point.stop)
        return 1.2 if point.stop > first[point.id] else 1.1

    simulate, seen = recorder(lambda point: 0.5e-9, vend)
    results, count, _ = settle_edge(buffer_job(), simulate)
    assert count == 2
    ramp_end = 50e-12 + full_ramp(0.0966e-9)
    assert seen[1][0][2] - ramp_end == pytest.approx(2 * (seen[0][0][2] - ramp_end), rel=1e-3)


def test_output_never_settling_fails():
    simulate, _ = recorder(lambda point: 0.5e-9, lambda point: 1.1)
    with pytest.raises(SimError, match="did not settle in 4 rounds"):
        settle_edge(buffer_job(), simulate)


def test_output_off_its_starting_rail_fails():
    simulate, _ = recorder(lambda point: 0.5e-9, vstart=0.6)
    with pytest.raises(SimError, match="starts with the output at 0.6 V, not on its rail"):
        settle_edge(buffer_job(), simulate)


# ==============================================================================
# Energy and capacitance
# ==============================================================================

def test_energy_of_output_rise_and_fall():
    # 40 fC at 1.2 V is 48 fJ, leakage 0.1 nA over 2 ns is 0.24 aJ,
    # 23.4 fF at 1.2 V squared is 33.696 fJ
    rise = edge_energy(40e-15, 1e-10, 2e-9, 1.2, 23.4e-15, output_rise=True)
    fall = edge_energy(40e-15, 1e-10, 2e-9, 1.2, 23.4e-15, output_rise=False)
    assert rise == pytest.approx(14.30376e-15 - 0.24e-18, rel=1e-9)
    assert fall == pytest.approx(48e-15 - 0.24e-18, rel=1e-9)


def test_load_energy_follows_output_edge_of_negative_arc():
    arc = Arc("Y", "A", "negative_unate", "", (("B", 1),))
    point = Point(0, 0.0966, 0.0234, stop=2.05e-9)
    values = {"tin": 1e-10, "tout": 1.8e-10, "t20": 1.5e-10, "t80": 2.5e-10, "qdd": -40e-15,
              "istat": -1e-10, "qin": 9.6e-15}
    falling_input = edge_result(EdgeJob(bench(), arc, False, (), ()), point, values)
    rising_input = edge_result(EdgeJob(bench(), arc, True, (), ()), point, values)
    assert falling_input["energy"] == pytest.approx((48e-15 - 0.24e-18 - 33.696e-15) * 1e12, rel=1e-9)
    assert rising_input["energy"] == pytest.approx((48e-15 - 0.24e-18) * 1e12, rel=1e-9)
    assert falling_input["capacitance"] == pytest.approx(0.008, rel=1e-9)
    assert falling_input["delay"] == pytest.approx(0.08, rel=1e-9)
    assert falling_input["slew"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("everywhere", [[3e-3, 1e-3, 5e-3], [5e-3, 1e-3, 3e-3]])
@pytest.mark.parametrize("reference", [[2e-3, 4e-3], [4e-3, 2e-3]])
def test_capacitance_range_in_both_orders(reference, everywhere):
    mean, (least, greatest) = capacitance_summary(reference, everywhere)
    assert mean == pytest.approx(3e-3)
    assert (least, greatest) == (1e-3, 5e-3)


def test_capacitance_without_values_fails():
    with pytest.raises(CharError, match="no capacitance value"):
        capacitance_summary([], [1e-3])


# ==============================================================================
# Per-point lines
# ==============================================================================

POINTS = [Point(0, 0.0966, 0.001), Point(1, 0.0966, 0.0234)]
LOG = """No. of Data Rows : 242
m_tin               =  1.305000e-10
p0_tin = 1.305000000000e-10
p0_tout = 2.474775000000e-10
p1_tin = 1.305000000000e-10
p1_tout = 3.134576000000e-10
"""


def test_points_parse():
    values = parse_points(LOG, POINTS, ("tin", "tout"), "here")
    assert values[1]["tout"] == 3.134576e-10


def test_missing_point_fails():
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith("p1_"))
    with pytest.raises(SimError, match=r"here: no result for point 1 \(slew 0.0966 ns, load 0.0234 pF\)"):
        parse_points(log, POINTS, ("tin", "tout"), "here")


def test_garbled_value_fails():
    log = LOG.replace("p1_tout = 3.134576000000e-10", "p1_tout = 3.13x")
    with pytest.raises(SimError, match="point 1 .* has a garbled tout '3.13x'"):
        parse_points(log, POINTS, ("tin", "tout"), "here")


def test_garbled_line_fails():
    log = LOG.replace("p1_tout = 3.134576000000e-10", "p1_tout 3.134576000000e-10")
    with pytest.raises(SimError, match="garbled result line 'p1_tout 3.134576000000e-10'"):
        parse_points(log, POINTS, ("tin", "tout"), "here")


def test_missing_measure_fails():
    log = LOG.replace("p0_tout = 2.474775000000e-10\n", "")
    with pytest.raises(SimError, match=r"point 0 \(slew 0.0966 ns, load 0.001 pF\) has no tout"):
        parse_points(log, POINTS, ("tin", "tout"), "here")


# ==============================================================================
# Grid and result file
# ==============================================================================

def test_kit_grid():
    assert read_grid() == (SLEWS, LOADS)


def test_garbled_template_fails():
    with pytest.raises(CharError, match="garbled index_1 .*fast"):
        read_grid(CASES / "char_template_garbled.lib")


def test_missing_template_fails():
    with pytest.raises(CharError, match="has no lu_table_template TIMING_DELAY_7x7ds1"):
        read_grid(CASES / "char_template_none.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="kit Liberty .* is missing"):
        read_grid(tmp_path / "nokit.lib")


def test_tables_run_slew_by_load_and_round():
    cell = load_cell("dh_stbuf_1")
    arc = arcs(cell)[0]
    jobs = [EdgeJob(bench(), arc, True, tuple(SLEWS), tuple(LOADS)),
            EdgeJob(bench(), arc, False, tuple(SLEWS), tuple(LOADS)),
            LeakageJob(bench(), ((("A", 0),), (("A", 1),)))]

    def results(offset, capacitance):
        return {i * 7 + j: {"delay": i + j / 10 + offset, "slew": 0.1234567891, "energy": 0.005,
                            "capacitance": capacitance(i, j)} for i in range(7) for j in range(7)}

    outcomes = [{"results": results(0, lambda i, j: 0.002 + i * 1e-4)},
                {"results": results(0.5, lambda i, j: 0.003 - j * 1e-4)},
                {"results": {0: 113.94567, 1: 106.6}}]
    data = json.loads(dumps(assemble(cell, TT, "build/extracted/dh_stbuf_1.spice", SLEWS, LOADS,
                                     jobs, outcomes)))
    entry = data["arcs"][0]
    assert entry["cell_rise"][2][3] == 2.3
    assert entry["cell_fall"][2][3] == 2.8
    assert entry["rise_transition"][0][0] == 0.123457
    assert data["inputs"]["A"] == {
        "rise_capacitance": 0.0021, "fall_capacitance": 0.0029,
        "rise_capacitance_range": [0.002, 0.0026], "fall_capacitance_range": [0.0024, 0.003]}
    assert data["leakage"] == [{"when": "!A", "value": 113.946}, {"when": "A", "value": 106.6}]


# ==============================================================================
# Inputs and one real edge
# ==============================================================================

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimError, match="dh_stbuf_1: netlist .*nothing.spice is missing"):
        plan(load_cell("dh_stbuf_1"), TT, tmp_path / "nothing.spice", tmp_path, SLEWS, LOADS)


def test_command_line_names_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = characterise.main(["--cells", "dh_stbuf_1", "--corners", "tt", "--netlists", str(tmp_path),
                              "--out", str(tmp_path / "char")])
    assert code == 1
    assert "dh_stbuf_1.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("corners", [["nokit"], ["tt", "ss", "ff", "nokit"], ["nokit", "ff"]])
def test_command_line_names_unknown_corner(tmp_path, monkeypatch, capsys, corners):
    monkeypatch.chdir(ROOT)
    code = characterise.main(["--cells", "dh_stbuf_1", "--corners", *corners, "--out", str(tmp_path)])
    assert code == 1
    assert "corner nokit is not in the corner table" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_one_edge_of_stbuf_in_ngspice(tmp_path):
    netlist = ROOT / "build" / "extracted" / "dh_stbuf_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run `make all` first")
    corner = read_corners(root=ROOT)["tt"]
    job = plan(load_cell("dh_stbuf_1"), corner, netlist, tmp_path, [0.0966], [0.001, 0.0234])[0]
    assert job.name == "X_A_rise"
    outcome = perform(job)
    small, reference = outcome["results"][0], outcome["results"][1]
    assert outcome["runs"] == 2 and outcome["reruns"] == 1
    for result in (small, reference):
        assert result["step"] <= result["slew"] * 1e-9 / 10
        assert 0.02 < result["delay"] < 0.5
        assert 0.001 < result["energy"] < 0.05
        assert 0.001 < result["capacitance"] < 0.02
    assert small["slew"] < reference["slew"]
    assert (tmp_path / "tt" / "dh_stbuf_1" / "X_A_rise" / "round2.sp").is_file()


def test_fast_edge_at_the_least_load_in_ngspice(tmp_path):
    netlist = ROOT / "build" / "extracted" / "dh_stbuf_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing, run `make all` first")
    fast = read_corners(root=ROOT)["ff"]
    job = plan(load_cell("dh_stbuf_1"), fast, netlist, tmp_path, [0.0966], [0.001])[0]
    outcome = perform(job)
    result = outcome["results"][0]

    # at 1 fF the fast output slews in under 20 ps, so the first 10 ps step is too coarse
    assert result["slew"] < 0.02
    assert outcome["reruns"] >= 1
    assert result["step"] <= result["slew"] * 1e-9 / 10
    assert 0.02 < result["delay"] < 0.5
    assert (tmp_path / "ff" / "dh_stbuf_1" / "X_A_rise" / "round2.sp").is_file()
