# ------------------------------------------------------------------------------
# test_hysteresis.py   threshold sweeps, their figures and the cross-check
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from dehyst.layout.cell import Cell
from dehyst.layout.generator import load_cell
from dehyst.sim import crosscheck, hysteresis
from dehyst.sim.corners import Corner, read_corners
from dehyst.sim.crosscheck import CrossCheckError, Ramp
from dehyst.sim.hysteresis import HysteresisError, Sweep, Thresholds
from dehyst.sim.runner import SimError, log_errors, models_folder, read_table, run, subckt_ports
from tests.conftest import CASES

EXTRACTED = Path("build/extracted/dh_stbuf_1.spice")
VDD = 1.2


class Described(Cell):
    def __init__(self, function, inputs, settings=()):
        super().__init__("dh_case", ports=list(inputs) + ["Y", "VDD", "VSS"])
        self.functions = {"Y": function}
        self.settings = list(settings)
        self.named_inputs = list(inputs)

    @property
    def inputs(self):
        return self.named_inputs


# ==============================================================================
# Sweeps from the description
# ==============================================================================

def test_buffer_has_one_sweep():
    assert hysteresis.sweeps(load_cell("dh_stbuf_1")) == [Sweep("X", ("A",), {})]


def test_nand2_sweeps_each_input_and_both_tied():
    found = hysteresis.sweeps(Described("!(A&B)", ["A", "B"]))
    assert found == [Sweep("Y", ("A",), {"B": 1}), Sweep("Y", ("B",), {"A": 1}),
                     Sweep("Y", ("A", "B"), {})]


def test_nor2_holds_the_other_input_low():
    found = hysteresis.sweeps(Described("!(A|B)", ["A", "B"]))
    assert Sweep("Y", ("A",), {"B": 0}) in found and Sweep("Y", ("A", "B"), {}) in found


def test_select_is_swept_at_each_setting():
    found = hysteresis.sweeps(Described("A", ["A", "S"], settings=["S"]))
    assert found == [Sweep("Y", ("A",), {"S": 0}), Sweep("Y", ("A",), {"S": 1})]


def test_later_stage_is_swept_from_its_input():
    found = hysteresis.sweeps(load_cell("dh_pdly2_1"))
    assert found[-1] == Sweep("X", ("m",), {"A": 0, "S": 1}, "m")
    assert found[-1].internal and not found[0].internal


def test_stage_sweep_starts_from_its_own_function():
    cell = load_cell("dh_stdly2_1")
    (stage,) = [sweep for sweep in hysteresis.sweeps(cell) if sweep.internal]
    assert hysteresis.expected(cell, stage, 0) == 1
    assert hysteresis.expected(cell, stage, 1) == 0


def test_stage_on_a_port_stops():
    cell = Described("A", ["A"])
    cell.stages = [("A", "Y", "A", {"A": 0})]
    with pytest.raises(HysteresisError, match="stage input A is a port"):
        hysteresis.sweeps(cell)


def test_stage_that_holds_too_few_inputs_stops():
    cell = Described("A", ["A", "S"], settings=["S"])
    cell.stages = [("m", "Y", "m", {"S": 1})]
    with pytest.raises(HysteresisError, match=r"stage m must hold every input, not \['S'\]"):
        hysteresis.sweeps(cell)


def test_stage_of_an_unknown_output_stops():
    cell = Described("A", ["A"])
    cell.stages = [("m", "Z", "m", {"A": 0})]
    with pytest.raises(HysteresisError, match="stage output Z is not an output"):
        hysteresis.sweeps(cell)


def test_opened_netlist_makes_the_internal_net_a_port(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt dh_case A Y VDD VSS\nX0 m A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    path = hysteresis.opened(netlist, "dh_case", "m", tmp_path)
    assert subckt_ports(path, "dh_case") == ["A", "Y", "VDD", "VSS", "m"]
    assert netlist.read_text().startswith(".subckt dh_case A Y VDD VSS\n")


@pytest.mark.parametrize("net", ["q", "A"])
def test_opening_a_net_that_is_not_internal_stops(tmp_path, net):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt dh_case A Y VDD VSS\nX0 m A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n"
                       "X1 q q VDD VDD sg13_lv_pmos w=1u l=0.13u\n")
    with pytest.raises(HysteresisError, match=f"net {net} is not an internal net"):
        hysteresis.opened(netlist, "dh_case", net, tmp_path)


def test_opening_a_missing_cell_stops(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(HysteresisError, match="has no .subckt dh_case"):
        hysteresis.opened(netlist, "dh_case", "m", tmp_path)


def test_tied_inputs_that_do_not_move_the_output_stop():
    with pytest.raises(HysteresisError, match="tying A, B does not move Y"):
        hysteresis.sweeps(Described("A^B", ["A", "B"]))


def test_inverting_sweep_starts_high():
    cell = Described("!(A&B)", ["A", "B"])
    sweep = Sweep("Y", ("A",), {"B": 1})
    assert hysteresis.expected(cell, sweep, 0) == 1
    assert hysteresis.expected(cell, sweep, 1) == 0


# ==============================================================================
# Crossings
# ==============================================================================

def ramp_points(threshold, rising=True, start_level=0, start=None):
    inputs = [index / 1000 for index in range(1201)]
    if not rising:
        inputs = inputs[::-1]
    low, high = (VDD, 0.0) if start_level else (0.0, VDD)
    outputs = []
    for value in inputs:
        passed = value > threshold if rising else value < threshold
        outputs.append(high if passed else low)
    if start is not None:
        outputs[0] = start
    return inputs, outputs


def test_crossing_of_a_rising_sweep():
    inputs, outputs = ramp_points(0.7405)
    assert hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=0, label="case") == \
        pytest.approx(0.7405)


def test_crossing_of_a_falling_inverting_sweep():
    inputs, outputs = ramp_points(0.4795, rising=False, start_level=0)
    assert hysteresis.crossing(inputs, outputs, VDD, rising=False, start_level=0, label="case") == \
        pytest.approx(0.4795)


def test_start_just_inside_the_band_passes():
    inputs, outputs = ramp_points(0.74, start=0.1 * VDD - 0.001)
    hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=0, label="case")


def test_start_just_past_the_band_fails():
    inputs, outputs = ramp_points(0.74, start=0.1 * VDD + 0.001)
    with pytest.raises(HysteresisError, match="not settled at 0 V"):
        hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=0, label="case")


def test_start_in_the_wrong_state_fails():
    inputs, outputs = ramp_points(0.74)
    with pytest.raises(HysteresisError, match="not settled at 1.2 V"):
        hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=1, label="case")


def test_two_crossings_fail():
    inputs, outputs = ramp_points(0.74)
    outputs[500] = VDD
    with pytest.raises(HysteresisError, match="crosses mid-rail 3 times"):
        hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=0, label="case")


def test_no_crossing_fails():
    inputs = [index / 1000 for index in range(1201)]
    outputs = [0.0] * 1200 + [VDD]
    outputs[-1] = 0.0
    with pytest.raises(HysteresisError, match="ends at"):
        hysteresis.crossing(inputs, outputs, VDD, rising=True, start_level=0, label="case")


def test_sweep_in_the_wrong_direction_fails():
    inputs, outputs = ramp_points(0.74)
    with pytest.raises(HysteresisError, match="wrong way"):
        hysteresis.crossing(inputs, outputs, VDD, rising=False, start_level=0, label="case")


def test_short_or_uneven_sweep_fails():
    with pytest.raises(HysteresisError, match="holds 1 points"):
        hysteresis.crossing([0.0], [0.0], VDD, rising=True, start_level=0, label="case")
    with pytest.raises(HysteresisError, match="holds 2 points"):
        hysteresis.crossing([0.0, 1.2], [0.0], VDD, rising=True, start_level=0, label="case")


# ==============================================================================
# Least over sweeps
# ==============================================================================

WIDE = Thresholds(Sweep("Y", ("A",), {}), 0.7405, 0.4795, VDD)
NARROW = Thresholds(Sweep("Y", ("A", "B"), {}), 0.8125, 0.5415, VDD)


@pytest.mark.parametrize("results", [[WIDE, NARROW], [NARROW, WIDE]])
def test_summary_takes_the_least_in_either_order(results):
    figures = hysteresis.summary(results)
    assert figures["hw_mv"] == pytest.approx(261.0)
    assert figures["margin_mv"] == pytest.approx(58.5)
    assert figures["vlh_mv"] == pytest.approx(740.5)
    assert figures["vhl_mv"] == pytest.approx(541.5)


SHORT_PATH = Thresholds(Sweep("X", ("A",), {"S": 0}), 0.7405, 0.4795, VDD)
LONG_PATH = Thresholds(Sweep("X", ("A",), {"S": 1}), 0.7000, 0.4500, VDD)


LATER_STAGE = Thresholds(Sweep("X", ("m",), {"A": 0, "S": 1}, "m"), 0.7300, 0.4900, VDD)


@pytest.mark.parametrize("results", [[SHORT_PATH, LATER_STAGE], [LATER_STAGE, SHORT_PATH]])
def test_summary_takes_the_least_over_a_later_stage_in_either_order(results):
    figures = hysteresis.summary(results)
    assert figures["hw_mv"] == pytest.approx(240.0)
    assert figures["margin_mv"] == pytest.approx(110.0)


@pytest.mark.parametrize("results", [[SHORT_PATH, LONG_PATH], [LONG_PATH, SHORT_PATH]])
def test_summary_takes_the_least_over_settings_in_either_order(results):
    figures = hysteresis.summary(results)
    assert figures["hw_mv"] == pytest.approx(250.0)
    assert figures["margin_mv"] == pytest.approx(100.0)
    assert figures["vlh_mv"] == pytest.approx(700.0)
    assert figures["vhl_mv"] == pytest.approx(479.5)


def test_margin_is_the_nearer_threshold():
    assert Thresholds(WIDE.sweep, 0.62, 0.30, VDD).margin == pytest.approx(0.02)
    assert Thresholds(WIDE.sweep, 0.90, 0.59, VDD).margin == pytest.approx(0.01)


def test_summary_of_nothing_fails():
    with pytest.raises(HysteresisError, match="no sweep"):
        hysteresis.summary([])


# ==============================================================================
# Inputs and simulator faults
# ==============================================================================

def test_garbled_sweep_file_fails():
    with pytest.raises(SimError, match="line 2 of sweep_garbled.txt is garbled"):
        read_table(CASES / "sweep_garbled.txt", 2, cell="dh_case", corner="tt", bench="hysteresis")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(SimError, match="up.txt was not written"):
        read_table(tmp_path / "up.txt", 2, cell="dh_case", corner="tt", bench="hysteresis")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimError, match="is missing"):
        subckt_ports(tmp_path / "none.spice", "dh_stbuf_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(SimError, match="has no .subckt dh_stbuf_1"):
        subckt_ports(CASES / "sweep_garbled.txt", "dh_stbuf_1")


def test_bench_outside_signoff_without_netlist_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert hysteresis.main(["dh_stbuf_1"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_ngspice_error_lines_are_faults():
    assert log_errors("Error: no such vector as v(nonexist).\nvlh = 0.4795\n")
    assert log_errors("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                      "Warning: source stepping failed\nDoing analysis at TEMP = 25\n")


def test_recovered_gmin_stepping_is_no_fault():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert log_errors(log) == []


def test_unknown_subcircuit_stops_the_bench(tmp_path):
    corner = read_corners()["tt"]
    header = tmp_path / "corner.spice"
    header.write_text(corner.header(models_folder()))
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(".subckt dh_stbuf_1 A X VDD VSS\nxinner A X VDD VSS dh_none\n.ends\n")
    cell = load_cell("dh_stbuf_1")
    with pytest.raises(SimError, match="dh_stbuf_1 at tt, hysteresis"):
        hysteresis.measure(cell, hysteresis.sweeps(cell)[0], netlist, header, corner, tmp_path / "run")


def test_extracted_buffer_at_tt(tmp_path):
    assert EXTRACTED.is_file(), "run make all first: no extracted netlist of dh_stbuf_1"
    corner = read_corners()["tt"]
    header = tmp_path / "corner.spice"
    header.write_text(corner.header(models_folder()))
    results = hysteresis.measure_cell("dh_stbuf_1", EXTRACTED, header, corner, tmp_path)
    figures = hysteresis.summary(results)
    assert figures["vlh_mv"] > 600 + figures["margin_mv"] - 1e-6
    assert figures["hw_mv"] > 40


# ==============================================================================
# Snap at fs, 1.08 V, -40 C
# ==============================================================================

SNAP_CASE = CASES / "snap_fs_dh_stbuf_1.sp"
SNAP_CORNER = Corner(name="fs", process="fs", vdd=1.08, temp=-40)
SLOW_RAMP = 128e-6              # s each way, about 8 mV/us


@pytest.fixture
def snap_folder(tmp_path):
    assert EXTRACTED.is_file(), "run make all first: no extracted netlist of dh_stbuf_1"
    (tmp_path / "corner.spice").write_text(SNAP_CORNER.header(models_folder()))
    shutil.copy(EXTRACTED, tmp_path / "dh_stbuf_1.spice")
    return tmp_path


def test_snap_case_is_the_bench_deck_without_its_iteration_limit():
    cell = load_cell("dh_stbuf_1")
    sweep = hysteresis.sweeps(cell)[0]
    written = hysteresis.deck(cell, sweep, ["A", "X", "VDD", "VSS"], "dh_stbuf_1.spice",
                              "corner.spice", SNAP_CORNER.vdd).splitlines()
    option = f".option itl2={hysteresis.ITERATIONS}"
    assert option in written
    assert [line for line in written[1:] if line != option] == SNAP_CASE.read_text().splitlines()[1:]


def test_snap_case_with_ngspice_defaults_is_still_refused(snap_folder):
    with pytest.raises(SimError, match="stepping failed"):
        run(SNAP_CASE.read_text(), snap_folder, cell="dh_stbuf_1", corner="fs", bench="hysteresis")


def test_snap_converges_within_2_mv_of_a_slow_ramp(snap_folder):
    cell = load_cell("dh_stbuf_1")
    sweep = hysteresis.sweeps(cell)[0]
    netlist, header = snap_folder / "dh_stbuf_1.spice", snap_folder / "corner.spice"
    dc = hysteresis.measure(cell, sweep, netlist, header, SNAP_CORNER, snap_folder / "dc")
    ramp = crosscheck.transient(cell, sweep, netlist, header, SNAP_CORNER, SLOW_RAMP,
                                snap_folder / "ramp")
    assert abs(ramp.vlh - dc.vlh) <= 0.002 and abs(ramp.vhl - dc.vhl) <= 0.002

    # a ramp overshoots the fold, so it reads outside the DC thresholds
    assert ramp.vlh > dc.vlh - hysteresis.STEP / 2 and ramp.vhl < dc.vhl + hysteresis.STEP / 2


# ==============================================================================
# Cross-check against a triangular transient
# ==============================================================================

DC = Thresholds(Sweep("X", ("A",), {}), 0.7405, 0.4795, VDD)


def test_converge_stops_once_halving_moves_less_than_1_mv():
    values = {1e-6: (0.7458, 0.4740), 2e-6: (0.7440, 0.4760), 4e-6: (0.7428, 0.4772),
              8e-6: (0.7421, 0.4781)}
    ramps = crosscheck.converge(lambda seconds: Ramp(seconds, *values[seconds]))
    assert [ramp.seconds for ramp in ramps] == [1e-6, 2e-6, 4e-6, 8e-6]


def test_change_of_exactly_1_mv_is_not_settled():
    assert not crosscheck.settled(Ramp(2e-6, 0.7410, 0.4800), Ramp(1e-6, 0.7420, 0.4800))
    assert crosscheck.settled(Ramp(2e-6, 0.74105, 0.4800), Ramp(1e-6, 0.7420, 0.4800))


def test_converge_that_never_settles_fails():
    with pytest.raises(CrossCheckError, match="after 3 halvings"):
        crosscheck.converge(lambda seconds: Ramp(seconds, 0.7 + seconds * 1e3, 0.4), doublings=3)


@pytest.mark.parametrize("offset", [0.0049, -0.0049])
def test_compare_within_5_mv_passes(offset):
    crosscheck.compare(Ramp(8e-6, DC.vlh + offset, DC.vhl), DC)


@pytest.mark.parametrize("offset", [0.0051, -0.0051])
def test_compare_just_past_5_mv_fails(offset):
    with pytest.raises(CrossCheckError, match="differ beyond 5 mV in vhl"):
        crosscheck.compare(Ramp(8e-6, DC.vlh, DC.vhl + offset), DC)


def test_width_can_fail_where_each_threshold_passes():
    with pytest.raises(CrossCheckError, match=r"in width \(\+6\.0 mV\)"):
        crosscheck.compare(Ramp(8e-6, DC.vlh + 0.003, DC.vhl - 0.003), DC)


def test_unknown_corner_fails(capsys):
    assert hysteresis.main(["dh_stbuf_1", "--netlist", str(EXTRACTED), "--corner", "nokit"]) == 1
    assert "no corner nokit" in capsys.readouterr().err
