# ------------------------------------------------------------------------------
# characterise.py   timing, power and leakage tables from extracted netlists
# ------------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from dehyst.layout.cell import RAILS
from dehyst.layout.rules import kit_root
from dehyst.sim.corners import CornerError, read_corners
from dehyst.sim.logic import Function, LogicError, when
from dehyst.sim.runner import SimError, models_folder, run, subckt_ports
from dehyst.views.verilog import LOAD_PF, SLEW_NS

GENERATOR = "dehyst.sim.characterise"
LIBERTY   = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TEMPLATE  = "TIMING_DELAY_7x7ds1"

# pin capacitance taken at the Verilog grid point
REFERENCE_SLEW = SLEW_NS
REFERENCE_LOAD = LOAD_PF

# input ramp and settling window, s and s per pF. The base window holds a
# delay cell's own delay at ss (about 0.7 ns for dh_stdly2_1), because an
# output that crosses after the stop fails its measure, which ngspice reports
# as an error and not as a point to rerun longer.
RAMP_START    = 50e-12
SLEW_SPAN     = 0.6
WINDOW_BASE   = 2e-9
WINDOW_PER_PF = 40e-9
SETTLE        = 0.02

# step control
TMAX_FIRST    = 10e-12
TMAX_CEILING  = 10e-12
STEP_FRACTION = 0.1
STEP_HEADROOM = 0.9
ROUNDS        = 4
TAIL          = 0.37

EDGE_MEASURES = ("tin", "tout", "t20", "t80", "vstart", "vend", "qdd", "istat", "qin")
POINT_PREFIX  = re.compile(r"^\s*p\d+_\w")
POINT_LINE    = re.compile(r"^\s*p(\d+)_([a-z]\w*)\s*=\s*(\S*)\s*$")


class CharError(Exception):
    pass


# ==============================================================================
# Index grid
# ==============================================================================

def read_grid(path=None):
    """Input slews (ns) and loads (pF) of the kit's delay template."""
    path = Path(path) if path else kit_root() / LIBERTY
    if not path.is_file():
        raise CharError(f"kit Liberty {path} is missing")
    match = re.search(r"lu_table_template\s*\(\s*" + TEMPLATE + r"\s*\)\s*\{([^}]*)\}", path.read_text())
    if not match:
        raise CharError(f"kit Liberty {path} has no lu_table_template {TEMPLATE}")
    indices = []
    for key in ("index_1", "index_2"):
        found = re.search(key + r'\s*\(\s*"([^"]*)"\s*\)', match.group(1))
        if not found:
            raise CharError(f"template {TEMPLATE} of {path} has no {key}")
        try:
            values = [float(value) for value in found.group(1).split(",")]
        except ValueError:
            values = []
        if len(values) != 7 or values[0] <= 0 or values != sorted(set(values)):
            raise CharError(f"template {TEMPLATE} of {path} has a garbled {key} "
                            f"{found.group(1)!r}, not 7 rising positive numbers")
        indices.append(values)
    slews, loads = indices
    if REFERENCE_SLEW not in slews or REFERENCE_LOAD not in loads:
        raise CharError(f"template {TEMPLATE} of {path} has no point at slew {REFERENCE_SLEW} ns, "
                        f"load {REFERENCE_LOAD} pF")
    return slews, loads


# ==============================================================================
# Arcs from the cell description
# ==============================================================================

@dataclass(frozen=True)
class Arc:
    output: str
    pin: str
    sense: str
    when: str
    state: tuple

    @property
    def name(self):
        suffix = "".join(f"_{pin}{value}" for pin, value in self.state) if self.when else ""
        return f"{self.output}_{self.pin}{suffix}"

    def output_rises(self, input_rise):
        return input_rise == (self.sense == "positive_unate")


def output_function(cell, output):
    """The output's function over the inputs it depends on and the settings."""
    if output not in cell.functions:
        raise CharError(f"{cell.name}: output {output} has no function")
    text = cell.functions[output]
    full = Function(text, cell.inputs)
    return Function(text, [pin for pin in cell.inputs if pin in cell.settings or full.side_states(pin)])


def arcs(cell):
    found = []
    for output in cell.outputs:
        function = output_function(cell, output)
        for pin in cell.data_inputs:
            if pin not in function.pins:
                continue
            for bits in itertools.product((0, 1), repeat=len(cell.settings)):
                sides = function.side_states(pin, fixed=dict(zip(cell.settings, bits)))
                for state, sense in sides:
                    condition = "" if len(sides) == 1 and not cell.settings else when(state)
                    found.append(Arc(output, pin, sense, condition, tuple(sorted(state.items()))))
    if not found:
        raise CharError(f"{cell.name}: no timing arc, check its functions and inputs")
    return found


def states(pins):
    return [tuple(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


# ==============================================================================
# Arithmetic of one edge
# ==============================================================================

def full_ramp(slew):
    return slew / SLEW_SPAN


def next_tmax(slew, tmax):
    """None where tmax already meets the slew, else the step to rerun with."""
    target = STEP_FRACTION * slew
    if tmax <= min(target, TMAX_CEILING):
        return None

    # A finer step reads the slew slightly faster, so a rerun at exactly a
    # tenth of the old reading would fall just short again. Reruns take 90 %.
    return min(TMAX_CEILING, float(f"{STEP_HEADROOM * target:.3g}"))


def settled(value, rail, vdd):
    return abs(value - rail) <= SETTLE * vdd


def edge_energy(charge, static_current, window, vdd, load, output_rise):
    """Internal energy in J."""
    energy = charge * vdd - static_current * vdd * window
    if output_rise:
        energy -= load * vdd ** 2
    return energy


def capacitance_summary(reference_values, all_values):
    """Mean over the reference points, least and greatest over all points."""
    if not reference_values or not all_values:
        raise CharError("no capacitance value to summarise")
    return sum(reference_values) / len(reference_values), [min(all_values), max(all_values)]


def rounded(value):
    return float(f"{value:.6g}")


# ==============================================================================
# Jobs
# ==============================================================================

@dataclass(frozen=True)
class Bench:
    cell: str
    corner: object
    netlist: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    folder: str


@dataclass(frozen=True)
class Point:
    id: int
    slew: float
    load: float
    tmax: float = TMAX_FIRST
    stop: float = 0.0
    levels: tuple = ()


def edge_name(input_rise):
    return "rise" if input_rise else "fall"


@dataclass(frozen=True)
class EdgeJob:
    bench: Bench
    arc: Arc
    input_rise: bool
    slews: tuple
    loads: tuple

    @property
    def name(self):
        return f"{self.arc.name}_{edge_name(self.input_rise)}"

    @property
    def label(self):
        return (f"arc {self.arc.output} from {self.arc.pin} when {self.arc.when!r}, "
                f"input {edge_name(self.input_rise)}")


@dataclass(frozen=True)
class SelectJob:
    bench: Bench
    pin: str
    input_rise: bool
    states: tuple
    finals: tuple

    @property
    def name(self):
        return f"{self.pin}_{edge_name(self.input_rise)}"

    @property
    def label(self):
        return f"setting {self.pin}, input {edge_name(self.input_rise)}"


@dataclass(frozen=True)
class LeakageJob:
    bench: Bench
    states: tuple
    name = "leakage"
    label = "leakage"


def where(job):
    return f"{job.bench.cell} at {job.bench.corner.name}, {job.label}"


def plan(cell, corner, netlist, out, slews, loads):
    ports = tuple(subckt_ports(netlist, cell.name))
    for port in cell.inputs + cell.outputs + list(RAILS):
        if port not in ports:
            raise CharError(f"{cell.name}: netlist {netlist} has no port {port}")
    bench = Bench(cell.name, corner, str(Path(netlist).resolve()), ports, tuple(cell.inputs),
                  tuple(cell.outputs), str(Path(out) / corner.name / cell.name))
    jobs = [EdgeJob(bench, arc, input_rise, tuple(slews), tuple(loads))
            for arc in arcs(cell) for input_rise in (True, False)]

    # settings, one edge each way under every state of the other inputs
    functions = {output: output_function(cell, output) for output in cell.outputs}
    for pin in cell.settings:
        others = states(sorted(name for name in cell.inputs if name != pin))
        for input_rise in (True, False):
            finals = []
            for state in others:
                values = dict(state, **{pin: int(input_rise)})
                finals.append(tuple((output, function({name: values[name] for name in function.pins}))
                                    for output, function in functions.items()))
            jobs.append(SelectJob(bench, pin, input_rise, tuple(others), tuple(finals)))

    jobs.append(LeakageJob(bench, tuple(states(sorted(cell.inputs)))))
    return jobs


# ==============================================================================
# Decks
# ==============================================================================

def node(pin):
    return pin.lower()


def number(value):
    return f"{value:.6e}"


def deck_head(job, title, driven=None, loaded=(), levels=()):
    bench = job.bench
    held = dict(levels)
    lines = [f"* {bench.cell} {title} at {bench.corner.name}, written by {GENERATOR}",
             bench.corner.header(models_folder()).rstrip(),
             f".include {bench.netlist}",
             "vvdd vdd 0 {vdd}"]
    for pin in bench.inputs:
        if pin == driven:
            lines.append(f"vdrive {node(pin)} 0 pwl(0 0 1 0)")
        else:
            lines.append(f"vside_{node(pin)} {node(pin)} 0 dc {number(held.get(pin, 0) * bench.corner.vdd)}")
    nodes = []
    for port in bench.ports:
        if port in RAILS:
            nodes.append("vdd" if port == "VDD" else "0")
        elif port in bench.inputs or port in bench.outputs:
            nodes.append(node(port))
        else:
            raise CharError(f"{bench.cell}: port {port} of the netlist is neither a pin nor a rail")
    lines.append(f"x1 {' '.join(nodes)} {bench.cell}")
    lines += [f"cload_{node(output)} {node(output)} 0 1e-15" for output in loaded]
    return lines


def control_head(saves):
    return [".control", "set noinit", "set numdgt=12", "save " + " ".join(saves)]


def ramp_lines(point, vdd, input_rise):
    start, end = (0.0, vdd) if input_rise else (vdd, 0.0)
    corner = RAMP_START + full_ramp(point.slew * 1e-9)
    # End a fraction of a step past the stop. A run of steps of exactly tmax
    # can stop a rounding error short of a round end time, and ngspice then
    # fails on a step of 1e-22 s with 'timestep too small'.
    end_time = point.stop + TAIL * point.tmax
    return [f"* point {point.id}, slew {point.slew} ns, load {point.load} pF",
            f"alter @vdrive[pwl] = [ 0 {number(start)} {number(RAMP_START)} {number(start)} "
            f"{number(corner)} {number(end)} ]",
            f"tran {number(point.tmax)} {number(end_time)} 0 {number(point.tmax)}"]


def print_lines(point, measures):
    return ([f"let p{point.id}_{name} = m_{name}" for name in measures]
            + ["print " + " ".join(f"p{point.id}_{name}" for name in measures), "destroy all"])


def edge_deck(job, points, round_number):
    arc = job.arc
    vdd = job.bench.corner.vdd
    pin, output = node(arc.pin), node(arc.output)
    edge_in = edge_name(job.input_rise)
    edge_out = edge_name(arc.output_rises(job.input_rise))
    lines = deck_head(job, f"{job.name} round {round_number}", driven=arc.pin, loaded=[arc.output],
                      levels=arc.state)
    lines += control_head([pin, output, "vvdd#branch", "vdrive#branch"])
    for point in points:
        ramp = ramp_lines(point, vdd, job.input_rise)
        lines += ramp[:2] + [f"alter cload_{output} {number(point.load * 1e-12)}"] + ramp[2:]
        lines += [
            f"meas tran m_tin when v({pin})={number(vdd / 2)} {edge_in}=1",
            f"meas tran m_tout when v({output})={number(vdd / 2)} {edge_out}=1",
            f"meas tran m_t20 when v({output})={number(0.2 * vdd)} {edge_out}=1",
            f"meas tran m_t80 when v({output})={number(0.8 * vdd)} {edge_out}=1",
            f"meas tran m_vstart find v({output}) at={number(RAMP_START / 2)}",
            f"meas tran m_vend find v({output}) at={number(point.stop)}",
            f"meas tran m_qdd integ i(vvdd) from={number(RAMP_START)} to={number(point.stop)}",
            f"meas tran m_istat find i(vvdd) at={number(RAMP_START / 2)}",
            f"meas tran m_qin integ i(vdrive) from={number(RAMP_START)} to={number(point.stop)}",
        ]
        lines += print_lines(point, EDGE_MEASURES)
    return "\n".join(lines + [".endc", ".end", ""])


def select_measures(bench):
    return ("qin",) + tuple(f"vend_{node(output)}" for output in bench.outputs)


def select_deck(job, points, round_number):
    bench = job.bench
    vdd = bench.corner.vdd
    lines = deck_head(job, f"{job.name} round {round_number}", driven=job.pin, loaded=bench.outputs)
    lines += control_head([node(job.pin)] + [node(output) for output in bench.outputs] + ["vdrive#branch"])
    for point in points:
        ramp = ramp_lines(point, vdd, job.input_rise)
        lines += ramp[:2]
        lines += [f"alter vside_{node(pin)} dc {number(value * vdd)}" for pin, value in point.levels]
        lines += [f"alter cload_{node(output)} {number(point.load * 1e-12)}" for output in bench.outputs]
        lines += ramp[2:]
        lines.append(f"meas tran m_qin integ i(vdrive) from={number(RAMP_START)} to={number(point.stop)}")
        lines += [f"meas tran m_vend_{node(output)} find v({node(output)}) at={number(point.stop)}"
                  for output in bench.outputs]
        lines += print_lines(point, select_measures(bench))
    return "\n".join(lines + [".endc", ".end", ""])


def leakage_deck(job):
    vdd = job.bench.corner.vdd
    lines = deck_head(job, "leakage") + [".control", "set numdgt=12"]
    for index, state in enumerate(job.states):
        lines.append(f"* state {when(dict(state))}")
        lines += [f"alter vside_{node(pin)} dc {number(value * vdd)}" for pin, value in state]
        # every source counts, so an input held high adds its gate leakage
        supplies = " + ".join(["v(vdd) * i(vvdd)"] + [f"v({node(pin)}) * i(vside_{node(pin)})"
                                                        for pin, _ in state])
        lines += ["op", f"let p{index}_power = -({supplies})", f"print p{index}_power", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


# ==============================================================================
# Per-point results
# ==============================================================================

def describe(point):
    return f"point {point.id} (slew {point.slew} ns, load {point.load} pF)"


def parse_points(log, points, measures, place):
    """Measures of each point from its 'pID_NAME = value' lines."""
    wanted = {point.id: point for point in points}
    found = {point.id: {} for point in points}
    for line in log.splitlines():
        if not POINT_PREFIX.match(line):
            continue
        match = POINT_LINE.match(line)
        if not match:
            raise SimError(f"{place}: garbled result line {line.strip()!r}")
        index, name, text = int(match.group(1)), match.group(2), match.group(3)
        if index not in wanted or name not in measures:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimError(f"{place}: {describe(wanted[index])} has a garbled {name} {text!r}")
        found[index][name] = value
    for point in points:
        if not found[point.id]:
            raise SimError(f"{place}: no result for {describe(point)}")
        missing = [name for name in measures if name not in found[point.id]]
        if missing:
            raise SimError(f"{place}: {describe(point)} has no {', '.join(missing)}")
    return found


def edge_result(job, point, values):
    vdd = job.bench.corner.vdd
    window = point.stop - RAMP_START
    energy = edge_energy(-values["qdd"], -values["istat"], window, vdd, point.load * 1e-12,
                         job.arc.output_rises(job.input_rise))
    return {
        "delay":       (values["tout"] - values["tin"]) * 1e9,
        "slew":        abs(values["t80"] - values["t20"]) * 1e9,
        "energy":      energy * 1e12,
        "capacitance": -values["qin"] / (vdd if job.input_rise else -vdd) * 1e12,
    }


def first_points(slews, loads, levels=((),)):
    points = []
    for slew, load, held in itertools.product(slews, loads, levels):
        stop = RAMP_START + full_ramp(slew * 1e-9) + WINDOW_BASE + WINDOW_PER_PF * load
        points.append(Point(len(points), slew, load, stop=float(f"{stop:.4g}"), levels=held))
    return points


def longer(point):
    end = RAMP_START + full_ramp(point.slew * 1e-9)
    return replace(point, stop=float(f"{end + 2 * (point.stop - end):.4g}"))


def settle_edge(job, simulate):
    vdd = job.bench.corner.vdd
    output_rise = job.arc.output_rises(job.input_rise)
    pending = first_points(job.slews, job.loads)
    results = {}
    reruns = 0
    for round_number in range(1, ROUNDS + 1):
        values = simulate(job, pending, round_number)
        again = []
        for point in pending:
            measured = values[point.id]
            if not settled(measured["vstart"], 0.0 if output_rise else vdd, vdd):
                raise SimError(f"{where(job)}: {describe(point)} starts with the output at "
                               f"{measured['vstart']:.4g} V, not on its rail")
            result = edge_result(job, point, measured)
            step = next_tmax(result["slew"] * 1e-9, point.tmax)
            if not settled(measured["vend"], vdd if output_rise else 0.0, vdd):
                again.append(longer(replace(point, tmax=step or point.tmax)))
            elif step is not None:
                again.append(replace(point, tmax=step))
            else:
                results[point.id] = dict(result, step=point.tmax)
        if not again:
            return results, round_number, reruns
        reruns += len(again)
        pending = again
    point = pending[0]
    raise SimError(f"{where(job)}: {describe(point)} did not settle in {ROUNDS} rounds "
                   f"(last step {point.tmax:.3g} s, stop {point.stop:.4g} s)")


def settle_select(job, simulate):
    vdd = job.bench.corner.vdd
    swing = vdd if job.input_rise else -vdd
    pending = first_points([REFERENCE_SLEW], [REFERENCE_LOAD], job.states)
    results = {}
    for round_number in range(1, ROUNDS + 1):
        values = simulate(job, pending, round_number)
        again = []
        for point in pending:
            measured = values[point.id]
            if all(settled(measured[f"vend_{node(output)}"], level * vdd, vdd)
                   for output, level in job.finals[point.id]):
                results[point.id] = -measured["qin"] / swing * 1e12
            else:
                again.append(longer(point))
        if not again:
            return results, round_number
        pending = again
    raise SimError(f"{where(job)}: {describe(pending[0])} did not settle in {ROUNDS} rounds")


def simulate_edge(job, points, round_number):
    log = run(edge_deck(job, points, round_number), Path(job.bench.folder) / job.name,
              cell=job.bench.cell, corner=job.bench.corner.name, bench=job.label,
              name=f"round{round_number}")
    return parse_points(log, points, EDGE_MEASURES, where(job))


def simulate_select(job, points, round_number):
    log = run(select_deck(job, points, round_number), Path(job.bench.folder) / job.name,
              cell=job.bench.cell, corner=job.bench.corner.name, bench=job.label,
              name=f"round{round_number}")
    return parse_points(log, points, select_measures(job.bench), where(job))


def perform(job):
    folder = Path(job.bench.folder) / job.name
    if folder.is_dir():
        shutil.rmtree(folder)
    if isinstance(job, EdgeJob):
        results, rounds, reruns = settle_edge(job, simulate_edge)
        return {"results": results, "runs": rounds, "reruns": reruns}
    if isinstance(job, SelectJob):
        results, rounds = settle_select(job, simulate_select)
        return {"results": results, "runs": rounds, "reruns": 0}
    log = run(leakage_deck(job), folder, cell=job.bench.cell, corner=job.bench.corner.name,
              bench=job.label, name="leakage")
    points = [Point(index, 0.0, 0.0) for index in range(len(job.states))]
    values = parse_points(log, points, ("power",), where(job))
    return {"results": {index: values[index]["power"] * 1e12 for index in values},
            "runs": 1, "reruns": 0}


# ==============================================================================
# Result file
# ==============================================================================

def table(results, slews, loads, name):
    return [[rounded(results[i * len(loads) + j][name]) for j in range(len(loads))]
            for i in range(len(slews))]


def assemble(cell, corner, netlist, slews, loads, jobs, outcomes):
    reference = slews.index(REFERENCE_SLEW) * len(loads) + loads.index(REFERENCE_LOAD)
    entries = {}
    pins = {pin: {"rise": ([], []), "fall": ([], [])} for pin in cell.inputs}
    leakage = []
    for job, outcome in zip(jobs, outcomes):
        results = outcome["results"]
        if isinstance(job, EdgeJob):
            edge = edge_name(job.arc.output_rises(job.input_rise))
            entry = entries.setdefault(job.arc, {
                "pin": job.arc.output, "related_pin": job.arc.pin,
                "timing_sense": job.arc.sense, "when": job.arc.when})
            entry[f"cell_{edge}"] = table(results, slews, loads, "delay")
            entry[f"{edge}_transition"] = table(results, slews, loads, "slew")
            entry[f"{edge}_power"] = table(results, slews, loads, "energy")
            at_reference, everywhere = pins[job.arc.pin][edge_name(job.input_rise)]
            at_reference.append(results[reference]["capacitance"])
            everywhere.extend(results[index]["capacitance"] for index in sorted(results))
        elif isinstance(job, SelectJob):
            at_reference, everywhere = pins[job.pin][edge_name(job.input_rise)]
            at_reference.extend(results[index] for index in sorted(results))
            everywhere.extend(results[index] for index in sorted(results))
        else:
            leakage = [{"when": when(dict(state)), "value": rounded(results[index])}
                       for index, state in enumerate(job.states)]

    inputs = {}
    for pin in cell.inputs:
        if not pins[pin]["rise"][0]:
            raise CharError(f"{cell.name}: input {pin} has no arc and is not a setting")
        summary = {edge: capacitance_summary(*pins[pin][edge]) for edge in ("rise", "fall")}
        inputs[pin] = {
            "rise_capacitance":       rounded(summary["rise"][0]),
            "fall_capacitance":       rounded(summary["fall"][0]),
            "rise_capacitance_range": [rounded(value) for value in summary["rise"][1]],
            "fall_capacitance_range": [rounded(value) for value in summary["fall"][1]],
        }

    keys = ("pin", "related_pin", "timing_sense", "when", "cell_rise", "rise_transition",
            "cell_fall", "fall_transition", "rise_power", "fall_power")
    return {
        "generator": GENERATOR,
        "cell":      cell.name,
        "corner":    {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                      "temp": corner.temp},
        "netlist":   str(netlist),
        "slew_ns":   list(slews),
        "load_pf":   list(loads),
        "inputs":    inputs,
        "outputs":   {output: {"function": cell.functions[output]} for output in cell.outputs},
        "arcs":      [{key: entry[key] for key in keys} for entry in entries.values()],
        "leakage":   leakage,
    }


def dumps(data):
    """JSON with one table row to a line and the generator on the first line."""
    text = json.dumps(data, indent=2)
    text = re.sub(r"\[\s+([-\d.eE+,\s]+?)\s+\]",
                  lambda match: "[" + ", ".join(part.strip() for part in match.group(1).split(",")) + "]",
                  text)
    return text.replace("{\n  ", "{", 1) + "\n"


# ==============================================================================
# Command line
# ==============================================================================

def characterise(cells, corner_names, jobs, netlists, out, report=print):
    from dehyst.layout.generator import load_cell

    corners = read_corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CharError(f"corner {', '.join(unknown)} is not in the corner table ({', '.join(corners)})")
    slews, loads = read_grid()

    plans = []
    for name in cells:
        try:
            cell = load_cell(name)
        except ModuleNotFoundError:
            raise CharError(f"cell {name} has no description") from None
        netlist = Path(netlists) / f"{name}.spice"
        for corner_name in corner_names:
            corner = corners[corner_name]
            plans.append((cell, corner, netlist, plan(cell, corner, netlist, out, slews, loads)))

    # edges first, as they take longest
    everything = [job for *_, planned in plans for job in planned]
    order = sorted(range(len(everything)), key=lambda index: not isinstance(everything[index], EdgeJob))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {index: pool.submit(perform, everything[index]) for index in order}
        wait(futures.values(), return_when=FIRST_EXCEPTION)
        for index in order:
            future = futures[index]
            if future.done() and future.exception() is not None:
                pool.shutdown(cancel_futures=True)
                raise future.exception()
        outcomes = [futures[index].result() for index in range(len(everything))]

    start = 0
    for cell, corner, netlist, planned in plans:
        results = outcomes[start:start + len(planned)]
        start += len(planned)
        data = assemble(cell, corner, netlist, slews, loads, planned, results)
        path = Path(out) / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(dumps(data))
        runs = sum(outcome["runs"] for outcome in results)
        reruns = sum(outcome["reruns"] for outcome in results)
        report(f"{cell.name} at {corner.name}: {len(data['arcs'])} arc(s), {runs} ngspice runs, "
               f"{reruns} points rerun, {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dehyst.sim.characterise")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.perf_counter()
    try:
        characterise(arguments.cells, arguments.corners, arguments.jobs, arguments.netlists, arguments.out)
    except (SimError, CharError, CornerError, LogicError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"stage characterisation: {time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
