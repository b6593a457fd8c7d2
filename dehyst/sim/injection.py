# ------------------------------------------------------------------------------
# injection.py   critical charge of a cell's internal nodes
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dehyst.layout.generator import load_cell
from dehyst.layout.spacing import SpacingError, nearest as nearest_net, spacings
from dehyst.sim.characterise import full_ramp
from dehyst.sim.corners import CornerError, bench_setup
from dehyst.sim.logic import Function, LogicError
from dehyst.sim.runner import SimError, run
from dehyst.views.verilog import LOAD_PF, SLEW_NS

RISE         = 5e-12            # s, pulse rise time constant
FALL         = 50e-12           # s, pulse fall time constant
LOWEST       = 0.1              # fC, bottom of the search range
HIGHEST      = 1000.0           # fC, top of the search range
HALVINGS     = 10               # log-scale bisection steps after both ends
RUNS         = 2 + HALVINGS
TMAX         = 2e-12            # s, largest transient step
PULSE_AT     = 100e-12          # s
WINDOW_LEAST = 1e-9             # s, observed after the pulse starts
WINDOW_DELAYS = 2               # longest delay of the run, in windows
UPSET        = 0.1              # share of VDD the output may move
SETTLED      = 0.05             # share of VDD every net must be back within
MODEL_RANGE  = 0.5              # V beyond the rails the models stand for
PRINTED      = 1e-5             # V, rounding of a level as ngspice prints it

LOAD_CELL    = "sg13g2_dfrbp_1"
LOAD_PINS    = {"D": "out", "CLK": "0", "RESET_B": "vdd", "Q": "load_q", "Q_N": "load_qn"}
INVERTER     = "sg13g2_inv_1"
DELAY_GATES  = ("sg13g2_dlygate4sd1_1", "sg13g2_dlygate4sd2_1", "sg13g2_dlygate4sd3_1")
SAME_FUNCTION = {
    "!A":     "sg13g2_inv_1",
    "!(A&B)": "sg13g2_nand2_1",
    "!(A|B)": "sg13g2_nor2_1",
}
KIT_PINS = {
    "sg13g2_inv_1":         (("A",), "Y", "!A"),
    "sg13g2_nand2_1":       (("A", "B"), "Y", "!(A&B)"),
    "sg13g2_nor2_1":        (("A", "B"), "Y", "!(A|B)"),
    "sg13g2_dlygate4sd1_1": (("A",), "X", "A"),
    "sg13g2_dlygate4sd2_1": (("A",), "X", "A"),
    "sg13g2_dlygate4sd3_1": (("A",), "X", "A"),
}
CHAIN_STAGES = 64               # longest equal-delay chain tried
RAILS = ("VDD", "VSS")
KIT_NETLISTS = Path("build/extracted")


class InjectionError(Exception):
    pass


# ==============================================================================
# Netlists
# ==============================================================================

@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple              # (drain, gate, source, body, model)


def read_subckt(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise InjectionError(f"{name}: netlist {netlist} is missing")
    ports, devices, inside = None, [], False
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword[0] in "xm":
            model = next((word for word in words[1:] if word.endswith(("nmos", "pmos"))), None)
            if model is None or len(words) < 6:
                raise InjectionError(f"{name}: line {number} of {netlist} is no device it can read: {line!r}")
            devices.append((words[1], words[2], words[3], words[4], model))
        elif keyword[0] not in "cr":
            raise InjectionError(f"{name}: line {number} of {netlist} is garbled: {line!r}")
    else:
        if ports is not None:
            raise InjectionError(f"{name}: .subckt {name} of {netlist} has no .ends")
    if ports is None:
        raise InjectionError(f"{name}: netlist {netlist} has no .subckt {name}")
    if not devices:
        raise InjectionError(f"{name}: .subckt {name} of {netlist} holds no transistor")
    return Subckt(name, ports, tuple(devices))


def diffusions(subckt):
    """Diffusion kinds on every net: n for an NMOS drain or source, p for a PMOS one."""
    kinds = {}
    for drain, _, source, _, model in subckt.devices:
        kind = "n" if model.endswith("nmos") else "p"
        for net in (drain, source):
            kinds.setdefault(net, set()).add(kind)
    return {net: frozenset(found) for net, found in kinds.items()}


def internal_nets(subckt):
    nets = set()
    for device in subckt.devices:
        nets.update(device[:4])
    return sorted(nets - set(subckt.ports))


def stages_from(subckt, output):
    """Gate stages between each net and the output, 0 inside the output's own stage."""
    groups = {}

    def group(net):
        while groups.setdefault(net, net) != net:
            net = groups[net]
        return net

    for drain, _, source, _, _ in subckt.devices:
        if drain not in RAILS and source not in RAILS:
            groups[group(drain)] = group(source)
    nets = {net for device in subckt.devices for net in device[:4]} - set(RAILS)
    distance = {net: 0 for net in nets if group(net) == group(output)}
    frontier = set(distance)
    depth = 0
    while frontier:
        depth += 1
        driven = {group(net) for net in frontier}
        found = set()
        for drain, gate, source, _, _ in subckt.devices:
            if gate in nets and gate not in distance and {group(drain), group(source)} & driven:
                found.add(gate)
        found = {net for net in nets if net not in distance and group(net) in {group(gate) for gate in found}}
        for net in found:
            distance[net] = depth
        frontier = found
    return distance


# ==============================================================================
# Circuits under test
# ==============================================================================

@dataclass(frozen=True)
class Circuit:
    name: str
    role: str
    netlist: Path
    ports: tuple
    inputs: tuple
    output: str
    function: str
    nets: dict = field(default_factory=dict)         # internal net -> diffusion kinds
    output_kinds: frozenset = frozenset()
    stages: dict = field(default_factory=dict)       # net -> stages from the output
    gates: tuple = ()                                # internal nets that drive a gate
    wrapper: str = ""                                # subckt text written beside the deck

    def node(self, net):
        return "out" if net == self.output else f"xdut.{net}"

    def targets(self, with_output=False):
        return list(self.nets) + ([self.output] if with_output else [])

    def kinds(self, net):
        return self.output_kinds if net == self.output else self.nets[net]

    def states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield tuple(zip(self.inputs, bits))

    def expected(self, state):
        if not self.function:
            return None
        return Function(self.function, list(self.inputs))(dict(state))


def circuit_of(subckt, netlist, role, inputs, output, function):
    missing = [pin for pin in (*inputs, output, *RAILS) if pin not in subckt.ports]
    if missing:
        raise InjectionError(f"{subckt.name}: netlist {netlist} has no port {', '.join(missing)}")
    kinds = diffusions(subckt)
    if output not in kinds:
        raise InjectionError(f"{subckt.name}: output {output} reaches no diffusion")
    nets = {net: kinds.get(net, frozenset()) for net in internal_nets(subckt)}
    stages = stages_from(subckt, output)
    return Circuit(subckt.name, role, Path(netlist), subckt.ports, tuple(inputs), output, function,
                   nets=nets, output_kinds=kinds[output],
                   stages={net: stages.get(net) for net in nets} | {output: 0},
                   gates=tuple(sorted({device[1] for device in subckt.devices} & set(nets))))


def cell_circuit(name, netlist):
    cell = load_cell(name)
    if len(cell.functions) != 1:
        raise InjectionError(f"{name}: the bench handles one output, not {len(cell.functions)}")
    output, function = next(iter(cell.functions.items()))
    subckt = read_subckt(netlist, name)
    return circuit_of(subckt, netlist, "cell", tuple(cell.data_inputs + list(cell.settings)), output, function), cell


def kit_circuit(name, folder=KIT_NETLISTS):
    if name not in KIT_PINS:
        raise InjectionError(f"{name} is no kit cell the bench knows")
    inputs, output, function = KIT_PINS[name]
    netlist = Path(folder) / f"{name}.spice"
    return circuit_of(read_subckt(netlist, name), netlist, "kit reference", inputs, output, function)


def chain_circuit(stages, folder=KIT_NETLISTS):
    """sg13g2_inv_1 stages in series, hit at the last internal node."""
    if stages < 2:
        raise InjectionError(f"an inverter chain of {stages} stage has no internal node")
    inverter = read_subckt(Path(folder) / f"{INVERTER}.spice", INVERTER)
    kinds = diffusions(inverter)
    nodes = ["A"] + [f"s{index}" for index in range(1, stages)] + ["Y"]
    order = {"A": "{a}", "Y": "{y}", "VDD": "VDD", "VSS": "VSS"}
    lines = [f".subckt chain{stages} A Y VDD VSS"]
    for index in range(stages):
        mapping = {"a": nodes[index], "y": nodes[index + 1]}
        ports = [order[port].format(**mapping) if port in order else None for port in inverter.ports]
        if None in ports:
            raise InjectionError(f"{INVERTER} has a port the chain does not know: {inverter.ports}")
        lines.append(f"xstage{index} {' '.join(ports)} {INVERTER}")
    lines.append(f".ends chain{stages}")
    last = nodes[-2]
    function = "A" if stages % 2 == 0 else "!A"
    return Circuit(f"chain{stages}", "chain", Path(folder) / f"{INVERTER}.spice", ("A", "Y", "VDD", "VSS"),
                   ("A",), "Y", function, nets={last: kinds["Y"]}, output_kinds=kinds["Y"],
                   stages={last: 1, "Y": 0}, gates=(last,), wrapper="\n".join(lines) + "\n")


# ==============================================================================
# Pulse, sense and search
# ==============================================================================

def sense(kinds, rest, vdd):
    """+1 to raise the node, -1 to lower it, from its diffusion and resting level."""
    if kinds == {"p"}:
        return 1
    if kinds == {"n"}:
        return -1
    if kinds == {"n", "p"}:
        return -1 if rest > vdd / 2 else 1
    raise InjectionError(f"a node with diffusion {sorted(kinds)} has no sense")


def pulse(node, direction):
    """Double-exponential current source, positive charge into the node for direction +1."""
    ends = ("0", node) if direction > 0 else (node, "0")
    return (f"ihit {ends[0]} {ends[1]} exp(0 0 {PULSE_AT:.6e} {RISE:.6e} {PULSE_AT:.6e} {FALL:.6e})")


def next_charge(low, high):
    return math.sqrt(low * high)


def judge(records):
    """Bracket of a finished search from its (charge, upset) runs, checking that each charge follows the search."""
    if not records:
        raise InjectionError("the search ran no transient")
    low, high = LOWEST, HIGHEST
    for index, (charge, upset) in enumerate(records):
        if index == 0:
            wanted = HIGHEST
        elif index == 1:
            wanted = LOWEST
        else:
            wanted = next_charge(low, high)
        if not math.isclose(charge, wanted, rel_tol=1e-4):
            raise InjectionError(f"run {index} injected {charge:g} fC where the search asks for {wanted:g} fC")
        if index == 0 and not upset:
            if len(records) != 1:
                raise InjectionError("the search went on after the top of the range gave no upset")
            return HIGHEST, None
        if index == 1 and upset:
            if len(records) != 2:
                raise InjectionError("the search went on after the bottom of the range upset")
            return None, LOWEST
        if index >= 2:
            if upset:
                high = charge
            else:
                low = charge
    if len(records) != RUNS:
        raise InjectionError(f"the search ran {len(records)} transients, not {RUNS}")
    return low, high


# ==============================================================================
# Decks
# ==============================================================================

def instance(circuit, state, output="out"):
    levels = dict(state)
    nodes = []
    for port in circuit.ports:
        if port in levels:
            nodes.append("vdd" if levels[port] else "0")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port == circuit.output:
            nodes.append(output)
        else:
            raise InjectionError(f"{circuit.name}: port {port} is neither a pin nor a rail")
    return f"xdut {' '.join(nodes)} {circuit.name}"


def load_instance(load):
    nodes = []
    for port in load.ports:
        if port in LOAD_PINS:
            nodes.append(LOAD_PINS[port])
        elif port in RAILS:
            nodes.append("vdd" if port == "VDD" else "0")
        else:
            raise InjectionError(f"{LOAD_CELL}: port {port} is not one the load ties")
    return f"xload {' '.join(nodes)} {LOAD_CELL}"


def head(circuit, header, load, title, vdd):
    lines = [f"* {title}", f".include {Path(header).resolve()}", f".include {circuit.netlist.resolve()}"]
    if circuit.wrapper:
        lines.append(circuit.wrapper.rstrip())
    if load is not None:
        lines.append(f".include {load.netlist.resolve()}")
    lines.append(f"vsupply vdd 0 {vdd:g}")
    return lines


def level_deck(circuit, header, load, vdd):
    """Resting level of every hit net in every input state."""
    states = list(circuit.states())
    nets = circuit.targets(with_output=True)
    lines = head(circuit, header, load, f"resting levels of {circuit.name}", vdd)
    lines += [f"vin_{pin.lower()} in_{pin.lower()} 0 0" for pin in circuit.inputs]
    lines.append(instance_driven(circuit))
    if load is not None:
        lines.append(load_instance(load))
    lines += [".control", "set noaskquit"]
    for index, state in enumerate(states):
        for pin, value in state:
            lines.append(f"alter vin_{pin.lower()} dc = {value * vdd:g}")
        lines.append("op")
        for net in nets:
            lines += [f"let inj_level = v({circuit.node(net)})", f"echo \"level {index} {net} $&inj_level\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), states


def instance_driven(circuit):
    nodes = []
    for port in circuit.ports:
        if port in circuit.inputs:
            nodes.append(f"in_{port.lower()}")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port == circuit.output:
            nodes.append("out")
        else:
            raise InjectionError(f"{circuit.name}: port {port} is neither a pin nor a rail")
    return f"xdut {' '.join(nodes)} {circuit.name}"


def run_lines(circuit, net, window, threshold, step="$&inj_step"):
    """One transient at the charge in inj_charge, its decision and its record lines."""
    stop = PULSE_AT + window
    node = circuit.node(net)
    lines = [
        f"let inj_peak = inj_charge * 1e-15 / {FALL - RISE:.6e}",
        f"alter @ihit[exp] = [ 0 $&inj_peak {PULSE_AT:.6e} {RISE:.6e} {PULSE_AT:.6e} {FALL:.6e} ]",
        f"tran {TMAX / 2:.6e} {stop:.6e} 0 {TMAX:.6e}",
        f"meas tran inj_rest find v(out) at={PULSE_AT - TMAX:.6e}",
        f"meas tran inj_top max v(out) from={PULSE_AT:.6e} to={stop - TMAX:.6e}",
        f"meas tran inj_bottom min v(out) from={PULSE_AT:.6e} to={stop - TMAX:.6e}",
        f"meas tran inj_node_top max v({node}) from={PULSE_AT:.6e} to={stop - TMAX:.6e}",
        f"meas tran inj_node_bottom min v({node}) from={PULSE_AT:.6e} to={stop - TMAX:.6e}",
        "let inj_excursion = max(inj_top - inj_rest, inj_rest - inj_bottom)",
        "let inj_upset = 0",
        f"if inj_excursion > {threshold:.6e}",
        "  let inj_upset = 1",
        "end",
        f"echo \"run {step} $&inj_charge $&inj_rest $&inj_top $&inj_bottom $&inj_node_top $&inj_node_bottom "
        f"$&inj_upset\"",
    ]
    for index, other in enumerate(circuit.gates):
        lines += [f"meas tran inj_end{index} find v({circuit.node(other)}) at={stop - TMAX:.6e}",
                  f"echo \"end {step} {other} $&inj_end{index}\""]
    return lines


def deck_top(circuit, state, net, direction, header, load, vdd):
    lines = head(circuit, header, load, f"injection into {circuit.name} {net}, {state_text(state)}", vdd)
    lines.append(instance(circuit, state))
    if load is not None:
        lines.append(load_instance(load))
    lines += [pulse(circuit.node(net), direction), ".control", "set noaskquit"]
    return lines


def search_deck(circuit, state, net, direction, header, load, vdd, window=WINDOW_LEAST):
    """Both ends of the range, then a log-scale bisection, in one ngspice process."""
    threshold = UPSET * vdd
    lines = deck_top(circuit, state, net, direction, header, load, vdd)
    lines += [
        f"let inj_low = {LOWEST:g}",
        f"let inj_high = {HIGHEST:g}",
        "let inj_step = 0",
        f"while inj_step < {RUNS}",
        f"  let inj_charge = {HIGHEST:g}",
        "  if inj_step = 1",
        f"    let inj_charge = {LOWEST:g}",
        "  end",
        "  if inj_step > 1",
        "    let inj_charge = sqrt(inj_low * inj_high)",
        "  end",
    ]
    lines += ["  " + line for line in run_lines(circuit, net, window, threshold)]
    lines += [
        "  if inj_step = 0",
        "    if inj_upset = 0",
        "      break",
        "    end",
        "  end",
        "  if inj_step = 1",
        "    if inj_upset = 1",
        "      break",
        "    end",
        "  end",
        "  if inj_step > 1",
        "    if inj_upset = 1",
        "      let inj_high = inj_charge",
        "    else",
        "      let inj_low = inj_charge",
        "    end",
        "  end",
        "  let inj_step = inj_step + 1",
        "end",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def direct_deck(circuit, state, net, direction, header, load, vdd, charges, window=WINDOW_LEAST):
    """One transient at each given charge, with the search's pulse and records."""
    lines = deck_top(circuit, state, net, direction, header, load, vdd)
    for step, charge in enumerate(charges):
        lines.append(f"let inj_charge = {charge:.6e}")
        lines += run_lines(circuit, net, window, UPSET * vdd, step=str(step))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
# Records of a run
# ==============================================================================

@dataclass(frozen=True)
class Hit:
    circuit: str
    role: str
    net: str
    state: tuple
    direction: int
    rest: float
    low: float | None           # greatest charge that left the output within the limit
    high: float | None          # least charge that upset it
    moved: int                  # +1 if the hit node rose, -1 if it fell
    out_of_range: bool
    stages: int | None

    @property
    def charge(self):
        """Critical charge in fC, math.inf where the top of the range gave no upset."""
        if self.high is None:
            return math.inf
        if self.low is None:
            return self.high
        return math.sqrt(self.low * self.high)

    @property
    def lower(self):
        """Charge known to leave the output within the limit, 0 below the range."""
        return 0.0 if self.low is None else self.low

    @property
    def upper(self):
        """Charge known to upset the output, math.inf above the range."""
        return math.inf if self.high is None else self.high

    @property
    def shown(self):
        if self.high is None:
            return f"> {HIGHEST:g} fC, no upset"
        if self.low is None:
            return f"< {LOWEST:g} fC"
        return f"{self.charge:.3g} fC"


def parse_levels(log, circuit, states):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["level"]:
            if len(words) != 4:
                raise InjectionError(f"{circuit.name}: garbled level line {line!r}")
            try:
                found[(int(words[1]), words[2])] = float(words[3])
            except ValueError:
                raise InjectionError(f"{circuit.name}: garbled level line {line!r}") from None
    nets = circuit.targets(with_output=True)
    missing = [(index, net) for index in range(len(states)) for net in nets if (index, net) not in found]
    if missing:
        raise InjectionError(f"{circuit.name}: no resting level of {missing[0][1]} in state {missing[0][0]}")
    return {(states[index], net): value for (index, net), value in found.items()}


def read_runs(log, label):
    runs, ends = [], {}
    for line in log.splitlines():
        words = line.split()
        try:
            if words[:1] == ["run"]:
                if len(words) != 9 or words[8] not in ("0", "1"):
                    raise ValueError
                runs.append([int(words[1])] + [float(word) for word in words[2:8]] + [words[8] == "1"])
            elif words[:1] == ["end"]:
                if len(words) != 4:
                    raise ValueError
                ends.setdefault(int(words[1]), {})[words[2]] = float(words[3])
        except ValueError:
            raise InjectionError(f"{label}: garbled line {line!r}") from None
    if not runs:
        raise InjectionError(f"{label}: the run printed no record")
    if [run[0] for run in runs] != list(range(len(runs))):
        raise InjectionError(f"{label}: runs are missing or out of order")
    return runs, ends


def excursions(runs, ends, circuit, state, rest_levels, vdd, label):
    """(charge, upset) of every run, each from a settled start and, below the limit, to a settled end.

    ngspice decides each step from its exact excursion. The printed levels
    only confirm the decision where they lie clear of the limit by more than
    their rounding.
    """
    threshold = UPSET * vdd
    expected = rest_levels[(state, circuit.output)]
    records = []
    for step, charge, rest, top, bottom, _, _, upset in runs:
        if abs(rest - expected) > SETTLED * vdd:
            raise InjectionError(f"{label}: output rests at {rest:.3f} V before the pulse, "
                                 f"not at its operating point {expected:.3f} V")
        excursion = max(top - rest, rest - bottom)
        if upset != (excursion > threshold) and abs(excursion - threshold) > PRINTED:
            raise InjectionError(f"{label}: run {step} reads {'an upset' if upset else 'no upset'} "
                                 f"where its output moves {excursion * 1e3:.3f} mV against {threshold * 1e3:.0f} mV")
        records.append((charge, upset))
        if upset:
            continue

        # nothing may still be on its way to the output when the window closes
        if len(ends.get(step, {})) != len(circuit.gates):
            raise InjectionError(f"{label}: run {step} printed no end levels")
        unsettled = [other for other, value in ends.get(step, {}).items()
                     if abs(value - rest_levels[(state, other)]) > SETTLED * vdd]
        if unsettled:
            raise InjectionError(f"{label}: run {step} at {charge:g} fC leaves {unsettled[0]} unsettled "
                                 f"at the end of the window")
    return records


def parse_search(log, circuit, net, state, direction, rest_levels, vdd):
    label = f"{circuit.name} {net} at {state_text(state)}"
    runs, ends = read_runs(log, label)
    records = excursions(runs, ends, circuit, state, rest_levels, vdd, label)
    low, high = judge(records)
    deciding = runs[-1]
    if high is not None:
        deciding = next(run for run in runs if math.isclose(run[1], high, rel_tol=1e-4))
    node_rest = rest_levels[(state, net)]
    node_top, node_bottom = deciding[5], deciding[6]
    moved = 1 if node_top - node_rest > node_rest - node_bottom else -1
    out_of_range = node_top > vdd + MODEL_RANGE or node_bottom < -MODEL_RANGE
    return Hit(circuit.name, circuit.role, net, state, direction, node_rest, low, high, moved,
               out_of_range, circuit.stages.get(net))


# ==============================================================================
# Runs
# ==============================================================================

@dataclass(frozen=True)
class Load:
    netlist: Path
    ports: tuple


def kit_load(folder=KIT_NETLISTS):
    netlist = Path(folder) / f"{LOAD_CELL}.spice"
    subckt = read_subckt(netlist, LOAD_CELL)
    return Load(netlist, subckt.ports)


@dataclass(frozen=True)
class Search:
    circuit: Circuit
    state: tuple
    net: str
    direction: int
    header: Path
    load: Load | None
    vdd: float
    folder: Path
    rest_levels: dict
    window: float = WINDOW_LEAST


def run_search(search):
    deck = search_deck(search.circuit, search.state, search.net, search.direction, search.header,
                       search.load, search.vdd, search.window)
    log = run(deck, search.folder, cell=search.circuit.name, corner=f"{search.vdd:g} V",
              bench=f"injection at {search.net}")
    return parse_search(log, search.circuit, search.net, search.state, search.direction,
                        search.rest_levels, search.vdd)


def resting(circuit, header, load, vdd, folder):
    deck, states = level_deck(circuit, header, load, vdd)
    log = run(deck, folder, cell=circuit.name, corner=f"{vdd:g} V", bench="resting levels")
    levels = parse_levels(log, circuit, states)
    for state in states:
        expected = circuit.expected(state)
        if expected is None:
            continue
        value = levels[(state, circuit.output)]
        if abs(value - expected * vdd) > UPSET * vdd:
            raise InjectionError(f"{circuit.name}: output rests at {value:.3f} V with "
                                 f"{' '.join(f'{pin}={bit}' for pin, bit in state)}, not at {expected * vdd:g} V")
    return levels


def searches(circuit, header, load, vdd, folder, with_output=False, window=WINDOW_LEAST):
    """One search a node and input state, each with the sense of its diffusion."""
    levels = resting(circuit, header, load, vdd, Path(folder) / f"{circuit.name}_levels")
    found, bare = [], []
    for state in circuit.states():
        for net in circuit.targets(with_output):
            kinds = circuit.kinds(net)
            if not kinds:
                bare.append(net)
                continue
            direction = sense(kinds, levels[(state, net)], vdd)
            name = "_".join([circuit.name, net] + [f"{pin}{value}" for pin, value in state])
            found.append(Search(circuit, state, net, direction, Path(header), load, vdd,
                                Path(folder) / name, levels, window))
    return found, sorted(set(bare))


def execute(jobs, workers):
    if workers <= 1:
        return [run_search(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(run_search, jobs))


# ==============================================================================
# Delay at the Verilog grid point
# ==============================================================================

def arcs(circuit):
    """(driven pin, held pins) for every input that moves the output."""
    function = Function(circuit.function, list(circuit.inputs))
    found = []
    for pin in circuit.inputs:
        for state, _ in function.side_states(pin):
            found.append((pin, tuple(sorted(state.items()))))
    if not found:
        raise InjectionError(f"{circuit.name}: no input moves {circuit.output}")
    return found


def delay_deck(entries, header, vdd):
    """entries: (key, circuit, driven pin, held pins); 50 % delays of a rising and a falling input."""
    ramp = full_ramp(SLEW_NS * 1e-9)
    start, edge = 100e-12, 4e-9
    stop = start + 2 * edge
    lines = [f"* delays at the Verilog grid point", f".include {Path(header).resolve()}"]
    included = []
    for _, circuit, _, _ in entries:
        if circuit.netlist not in included:
            included.append(circuit.netlist)
            lines.append(f".include {circuit.netlist.resolve()}")
    for _, circuit, _, _ in entries:
        if circuit.wrapper and circuit.wrapper not in lines:
            lines.append(circuit.wrapper.rstrip())
    lines += [f"vsupply vdd 0 {vdd:g}",
              f"vdrive in 0 pwl(0 0 {start:.6e} 0 {start + ramp:.6e} {vdd:g} "
              f"{start + edge:.6e} {vdd:g} {start + edge + ramp:.6e} 0)"]
    measures = []
    for index, (key, circuit, driven, held) in enumerate(entries):
        levels = dict(held)
        nodes = []
        for port in circuit.ports:
            if port == driven:
                nodes.append("in")
            elif port in levels:
                nodes.append("vdd" if levels[port] else "0")
            elif port in RAILS:
                nodes.append("vdd" if port == "VDD" else "0")
            elif port == circuit.output:
                nodes.append(f"out{index}")
            else:
                raise InjectionError(f"{circuit.name}: port {port} is neither a pin nor a rail")
        lines += [f"x{index} {' '.join(nodes)} {circuit.name}", f"cload{index} out{index} 0 {LOAD_PF * 1e-12:.6e}"]
        half = vdd / 2
        measures += [f"meas tran rise{index} trig v(in) val={half:g} rise=1 targ v(out{index}) val={half:g} cross=1",
                     f"meas tran fall{index} trig v(in) val={half:g} fall=1 targ v(out{index}) val={half:g} cross=2",
                     f"echo \"delay {index} $&rise{index} $&fall{index}\""]
    lines += [".control", "set noaskquit", f"tran 1e-12 {stop:.6e} 0 10e-12"] + measures
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_delays(entries, header, vdd, folder):
    log = run(delay_deck(entries, header, vdd), folder, cell="delays", corner=f"{vdd:g} V",
              bench="delay at the grid point")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["delay"]:
            try:
                index, rise, fall = int(words[1]), float(words[2]), float(words[3])
            except (ValueError, IndexError):
                raise InjectionError(f"delay run: garbled line {line!r}") from None
            if rise <= 0 or fall <= 0:
                raise InjectionError(f"delay run: {entries[index][1].name} has no delay ({rise:g}, {fall:g})")
            found[index] = (rise + fall) / 2
    if set(found) != set(range(len(entries))):
        raise InjectionError("delay run: a circuit printed no delay")
    delays = {}
    for index, (key, _, _, _) in enumerate(entries):
        delays.setdefault(key, []).append(found[index])
    return {key: sum(values) / len(values) for key, values in delays.items()}


def nearest(target, candidates):
    """Key of the candidate delay nearest the target, the first named on a tie."""
    if not candidates:
        raise InjectionError("no candidate to compare delays with")
    return min(sorted(candidates), key=lambda key: abs(candidates[key] - target))


def chain_lengths(inverting, low=None, high=CHAIN_STAGES):
    first = 3 if inverting else 2
    low = first if low is None else max(first, low + (low - first) % 2)
    return list(range(low, high + 1, 2))


# ==============================================================================
# Cell bench
# ==============================================================================

@dataclass
class Group:
    setting: tuple
    states: list
    delay: float = 0.0
    reference: str = ""
    gate: str = ""                  # nearest kit delay gate, printed beside a logic cell
    chain: int = 0


def groups_of(circuit, settings):
    found = []
    for bits in itertools.product((0, 1), repeat=len(settings)):
        setting = tuple(zip(settings, bits))
        states = [state for state in circuit.states() if set(setting) <= set(state)]
        found.append(Group(setting, states))
    return found


def inverting(circuit):
    function = Function(circuit.function, list(circuit.inputs))
    senses = {sense for pin in circuit.inputs if pin in dict(arcs(circuit))
              for _, sense in function.side_states(pin)}
    if senses == {"negative_unate"}:
        return True
    if senses == {"positive_unate"}:
        return False
    raise InjectionError(f"{circuit.name}: output {circuit.output} is neither buffering nor inverting")


def reference_kind(circuit, data_inputs):
    """Delay gates for a buffer or delay cell, else the kit cell of the same function."""
    if len(data_inputs) == 1 and circuit.function.replace(" ", "") == data_inputs[0]:
        return None
    key = circuit.function.replace(" ", "")
    if key not in SAME_FUNCTION:
        raise InjectionError(f"{circuit.name}: no kit cell of function {circuit.function}")
    return SAME_FUNCTION[key]


def choose(circuit, cell, groups, header, vdd, folder, kits):
    """Kit reference and chain length of every setting, by delay at the Verilog grid point."""
    same = reference_kind(circuit, cell.data_inputs)
    invert = inverting(circuit)
    entries = []
    for index, group in enumerate(groups):
        for driven, held in arcs(circuit):
            if driven in dict(group.setting):
                continue
            if not set(group.setting) <= set(held):
                continue
            entries.append((("cell", index), circuit, driven, held))
    gates = {name: kit_circuit(name, kits) for name in DELAY_GATES}
    for name, gate in gates.items():
        entries.append((("gate", name), gate, "A", ()))
    ends = chain_lengths(invert)
    probes = [ends[0], ends[len(ends) // 2]]
    chains = {stages: chain_circuit(stages, kits) for stages in probes}
    for stages, chain in chains.items():
        entries.append((("chain", stages), chain, "A", ()))
    delays = measure_delays(entries, header, vdd, Path(folder) / "delays_first")

    # chain delay grows by one stage delay per stage, so two lengths place the rest
    slope = (delays[("chain", probes[1])] - delays[("chain", probes[0])]) / (probes[1] - probes[0])
    if slope <= 0:
        raise InjectionError("chain delay does not grow with its length")
    second = []
    for index, group in enumerate(groups):
        group.delay = delays[("cell", index)]
        estimate = probes[0] + (group.delay - delays[("chain", probes[0])]) / slope
        around = [stages for stages in ends if abs(stages - estimate) <= 4 and stages not in chains]
        if estimate > ends[-1] + 2:
            raise InjectionError(f"{circuit.name}: delay {group.delay * 1e12:.0f} ps needs more than "
                                 f"{CHAIN_STAGES} inverters")
        second += [stages for stages in around if stages not in second]
    if second:
        more = [(("chain", stages), chain_circuit(stages, kits), "A", ()) for stages in second]
        delays.update(measure_delays(more, header, vdd, Path(folder) / "delays_second"))
        for key, chain, _, _ in more:
            chains[key[1]] = chain
    chain_delays = {stages: delays[("chain", stages)] for stages in chains}
    gate_delays = {name: delays[("gate", name)] for name in gates}
    for group in groups:
        group.chain = nearest(group.delay, chain_delays)
        group.gate = nearest(group.delay, gate_delays)
        group.reference = same or group.gate
    return delays, chains


@dataclass
class Result:
    name: str
    groups: list
    hits: list
    bare: list
    figures: dict
    window: float
    seconds: float


def least(hits):
    """Hit with the least charge, the first in table order on a tie."""
    if not hits:
        raise InjectionError("no node was hit")
    return min(hits, key=lambda hit: hit.charge)


def ratios(cell_hits, reference_hits, chain_hits, groups):
    """Least over settings of the cell's lower bound over the comparison's upper bound.

    Each bound is the bracket end on the safe side, so a ratio of 1.0 or more holds
    whatever the bisection left inside its brackets.
    """
    kit, chain = [], []
    for group in groups:
        mine = [hit for hit in cell_hits if hit.state in group.states]
        theirs = [hit for hit in reference_hits if hit.circuit == group.reference]
        links = [hit for hit in chain_hits if hit.circuit == f"chain{group.chain}"]
        if not mine:
            raise InjectionError(f"no node of the cell was hit with {state_text(group.setting)}")
        cell_bound = min(hit.lower for hit in mine)
        for name, hits, into in ((group.reference, theirs, kit), (f"chain{group.chain}", links, chain)):
            if not hits:
                raise InjectionError(f"{name} was not hit")
            their = min(hit.upper for hit in hits)
            if math.isinf(their):
                raise InjectionError(f"{name} did not upset within {HIGHEST:g} fC, so no ratio can be formed")
            into.append(cell_bound / their)
    return min(kit), min(chain)


def observed(groups, delays):
    """Window after the pulse, twice the longest delay of the circuits hit and at least WINDOW_LEAST."""
    longest = 0.0
    for group in groups:
        longest = max(longest, group.delay, delays[("chain", group.chain)],
                      delays.get(("gate", group.reference), 0.0), delays[("gate", group.gate)])
    return max(WINDOW_LEAST, WINDOW_DELAYS * longest)


def measure_cell(name, netlist, header, corner, folder, workers=1, kits=KIT_NETLISTS):
    started = time.monotonic()
    circuit, cell = cell_circuit(name, netlist)
    load = kit_load(kits)
    groups = groups_of(circuit, list(cell.settings))
    delays, chains = choose(circuit, cell, groups, header, corner.vdd, folder, kits)
    references = {group.reference: kit_circuit(group.reference, kits) for group in groups}
    references |= {group.gate: kit_circuit(group.gate, kits) for group in groups}
    bare_reference = any(not reference.nets for reference in references.values())
    window = observed(groups, delays)
    jobs, bare = [], []
    found, missing = searches(circuit, header, load, corner.vdd, folder, bare_reference, window)
    jobs += found
    bare += [(name, net) for net in missing]
    for reference in references.values():
        found, missing = searches(reference, header, load, corner.vdd, folder, not reference.nets, window)
        jobs += found
        bare += [(reference.name, net) for net in missing]
    for stages in sorted({group.chain for group in groups}):
        found, missing = searches(chains[stages], header, load, corner.vdd, folder, False, window)
        jobs += found
        bare += [(chains[stages].name, net) for net in missing]
    hits = execute(jobs, workers)
    cell_hits = [hit for hit in hits if hit.role == "cell"]
    kit_ratio, chain_ratio = ratios(cell_hits, [hit for hit in hits if hit.role == "kit reference"],
                                    [hit for hit in hits if hit.role == "chain"], groups)
    figures = {"qcrit_fc": round(min(least(cell_hits).charge, HIGHEST), 3),
               "kit_ratio": round(kit_ratio, 4), "chain_ratio": round(chain_ratio, 4)}
    return Result(name, groups, hits, bare, figures, window, time.monotonic() - started)


def state_text(state):
    return " ".join(f"{pin}={value}" for pin, value in state) or "-"


def report(result, spacing=None):
    spacing = spacing or {}
    lines = []
    for group in result.groups:
        gate = "" if group.gate == group.reference else f", nearest delay gate {group.gate}"
        lines.append(f"setting {state_text(group.setting)}: delay {group.delay * 1e12:.1f} ps, "
                     f"kit reference {group.reference}{gate}, chain of {group.chain} {INVERTER}")
    lines.append("")
    lines.append(f"{'circuit':<22} {'node':<8} {'state':<10} {'sense':<6} {'stages':>6}  "
                 f"{'nearest net':<16} {'charge':<22} note")
    for hit in result.hits:
        stages = "-" if hit.stages is None else str(hit.stages)
        near = spacing.get(hit.net, "") if hit.role == "cell" else ""
        if near:
            near = f"{near[0]} {near[1]:.3f} um"
        notes = []
        if hit.out_of_range:
            notes.append("node beyond the models' range")
        if hit.moved != hit.direction:
            notes.append("node moved against the pulse")
        lines.append(f"{hit.circuit:<22} {hit.net:<8} {state_text(hit.state):<10} "
                     f"{'raise' if hit.direction > 0 else 'lower':<6} {stages:>6}  {near:<16} "
                     f"{hit.shown:<22} {'; '.join(notes)}")
    for circuit, net in result.bare:
        lines.append(f"{circuit:<22} {net:<8} not hit, it has no diffusion")
    lines.append("")
    for circuit in dict.fromkeys(hit.circuit for hit in result.hits):
        weakest = least([hit for hit in result.hits if hit.circuit == circuit])
        lines.append(f"least of {circuit}: {weakest.net} at {state_text(weakest.state)}, {weakest.shown}")
    lines += [f"window after the pulse: {result.window * 1e12:.0f} ps",
              f"injection time: {result.seconds:.1f} s"]
    return lines


# ==============================================================================
# Self-test
# ==============================================================================

SELFTEST_CAP = 10e-15           # F
SELFTEST_RESTORE = "1G"         # ohm

KNOWN_ANSWERS = {
    # name: (device lines, resting pull, expected move of the hit node)
    "n_only_high": (["x1 Y VSS VSS VSS sg13_lv_nmos w=0.42u l=0.13u"], "VDD", -1),
    "p_only_low":  (["x1 Y VDD VDD VDD sg13_lv_pmos w=0.42u l=0.13u"], "VSS", 1),
}
BOTH_HIGH = "both_high"         # a stage output of the handed cell, resting high


def selftest_netlist(folder):
    lines = ["* self-test circuits of the injection bench",
             ".subckt lonecap Y VDD VSS",
             f"c1 Y VSS {SELFTEST_CAP:.6e}",
             f"r1 Y VSS {SELFTEST_RESTORE}",
             ".ends lonecap"]
    for name, (devices, pull, _) in KNOWN_ANSWERS.items():
        lines += [f".subckt {name} Y VDD VSS", *devices, f"c1 Y VSS {SELFTEST_CAP:.6e}",
                  f"r1 Y {pull} {SELFTEST_RESTORE}", f".ends {name}"]
    path = Path(folder) / "selftest.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def stage_output(circuit, levels, vdd):
    """First internal net with both diffusions that rests high, and its state."""
    for state in circuit.states():
        for net in sorted(circuit.nets):
            if circuit.nets[net] == {"n", "p"} and levels[(state, net)] > (1 - UPSET) * vdd:
                return net, state
    raise InjectionError(f"{circuit.name} has no internal net with both diffusions resting high")


def selftest(cell, netlist, header, corner, folder, workers=1):
    vdd = corner.vdd
    circuits = selftest_netlist(folder)
    lone = Circuit("lonecap", "self-test", circuits, ("Y", "VDD", "VSS"), (), "Y", "",
                   output_kinds=frozenset({"p"}), stages={"Y": 0})
    jobs, _ = searches(lone, header, None, vdd, folder, with_output=True)
    expected = {}
    for name, (_, _, move) in KNOWN_ANSWERS.items():
        subckt = read_subckt(circuits, name)
        case = Circuit(name, "self-test", circuits, subckt.ports, (), "Y", "",
                       output_kinds=diffusions(subckt)["Y"], stages={"Y": 0})
        found, _ = searches(case, header, None, vdd, folder, with_output=True)
        jobs += found
        expected[name] = move

    # the third case is a real stage output, hit through the cell bench's own path
    circuit, _ = cell_circuit(cell, netlist)
    load = kit_load()
    levels = resting(circuit, header, load, vdd, Path(folder) / f"{cell}_levels")
    net, state = stage_output(circuit, levels, vdd)
    jobs.append(Search(circuit, state, net, sense(circuit.nets[net], levels[(state, net)], vdd), Path(header),
                       load, vdd, Path(folder) / f"{BOTH_HIGH}_{net}", levels))
    expected[circuit.name] = -1

    hits = execute(jobs, workers)
    lone_hit, cases = hits[0], hits[1:]
    exact = SELFTEST_CAP * UPSET * vdd * 1e15
    passed = sum(1 for hit in cases if hit.moved == expected[hit.circuit])
    lines = [f"lone capacitor {SELFTEST_CAP * 1e15:g} fF with {SELFTEST_RESTORE} ohm: {lone_hit.shown}, "
             f"C x {UPSET:g} x VDD = {exact:.4g} fC, node {'rose' if lone_hit.moved > 0 else 'fell'}"]
    for hit in cases:
        wanted = expected[hit.circuit]
        where = f"{hit.circuit} {hit.net} at {state_text(hit.state)}" if hit.role == "cell" else hit.circuit
        lines.append(f"{where:<24} rests at {hit.rest:.3f} V, pulse {'raises' if hit.direction > 0 else 'lowers'}, "
                     f"node {'rose' if hit.moved > 0 else 'fell'}, expected to {'rise' if wanted > 0 else 'fall'}: "
                     f"{'pass' if hit.moved == wanted else 'miss'}")
    figures = {"charge_ratio": round(lone_hit.charge / exact, 4), "sense_cases": passed}
    return figures, lines


# ==============================================================================
# Direct runs beside a bisected charge
# ==============================================================================

CHECK_SCALES = (0.9, 1.1)


def direct(search, charges):
    """Output excursion at each fixed charge, with the search's deck and checks."""
    deck = direct_deck(search.circuit, search.state, search.net, search.direction, search.header,
                       search.load, search.vdd, charges, search.window)
    log = run(deck, Path(search.folder).with_name(Path(search.folder).name + "_direct"),
              cell=search.circuit.name, corner=f"{search.vdd:g} V", bench=f"direct runs at {search.net}")
    label = f"{search.circuit.name} {search.net} at {state_text(search.state)}"
    runs, ends = read_runs(log, label)
    if len(runs) != len(charges):
        raise InjectionError(f"{label}: {len(runs)} direct runs for {len(charges)} charges")
    excursions(runs, ends, search.circuit, search.state, search.rest_levels, search.vdd, label)
    return [(run[1], max(run[3] - run[2], run[2] - run[4]), run[7]) for run in runs]


def crosscheck(cell, netlist, net, state_words, header, corner, folder):
    """Bisected charge of one node against direct runs at 0.9 and 1.1 times it."""
    circuit, _ = cell_circuit(cell, netlist)
    state = parse_state(state_words, circuit)
    if net not in circuit.nets:
        raise InjectionError(f"{cell} has no internal net {net}")
    load = kit_load()
    levels = resting(circuit, header, load, corner.vdd, Path(folder) / f"{cell}_levels")
    search = Search(circuit, state, net, sense(circuit.nets[net], levels[(state, net)], corner.vdd),
                    Path(header), load, corner.vdd, Path(folder) / f"{cell}_{net}", levels)
    hit = run_search(search)
    if hit.low is None or hit.high is None:
        raise InjectionError(f"{cell} {net}: {hit.shown} is no bisected charge to check")
    charges = [scale * hit.charge for scale in CHECK_SCALES]
    records = direct(search, charges)
    threshold = UPSET * corner.vdd
    lines = [f"{cell} {net} at {state_text(state)}, {'raised' if search.direction > 0 else 'lowered'}: "
             f"bisected {hit.charge:.4g} fC"]
    upsets = []
    for scale, (charge, excursion, upset) in zip(CHECK_SCALES, records):
        upsets.append(upset)
        lines.append(f"  {scale:g} x = {charge:.4g} fC: output moves {excursion * 1e3:.1f} mV "
                     f"({'upset' if upsets[-1] else 'within'} {threshold * 1e3:.0f} mV)")
    agrees = upsets == [False, True]
    lines.append("agrees" if agrees else "disagrees: the lower charge must leave the output within the limit "
                 "and the higher one must upset it")
    return agrees, lines


def parse_state(words, circuit):
    values = {}
    for word in words:
        pin, _, value = word.partition("=")
        if pin not in circuit.inputs or value not in ("0", "1"):
            raise InjectionError(f"{circuit.name}: state {word!r} is not PIN=0 or PIN=1 of {circuit.inputs}")
        values[pin] = int(value)
    if set(values) != set(circuit.inputs):
        raise InjectionError(f"{circuit.name}: a state sets every input of {circuit.inputs}")
    return tuple((pin, values[pin]) for pin in circuit.inputs)


# ==============================================================================
# Command line
# ==============================================================================

def node_spacing(name):
    """Nearest other internal net of every internal net, from the GDS."""
    pairs = spacings(Path("build/gds") / f"{name}.gds", name, Path("cdl") / f"{name}.cdl")
    return nearest_net(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="critical charge of a cell's internal nodes")
    parser.add_argument("cell")
    parser.add_argument("--selftest", action="store_true", help="self-test circuits and one stage output of the cell")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="corner of the configuration; default: signoff's")
    parser.add_argument("--dir", help="run folder; default: $SIGNOFF_DIR")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs side by side")
    parser.add_argument("--check", metavar="NET", help="direct runs beside one node's bisected charge")
    parser.add_argument("--state", nargs="*", default=[], help="PIN=VALUE of every input, with --check")
    args = parser.parse_args(argv)
    try:
        suffix = "_selftest" if args.selftest else ""
        corner, header, folder = bench_setup(args.corner, f"build/inj/{{corner}}/{args.cell}{suffix}", args.dir)
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise InjectionError("no netlist: give --netlist or run inside signoff")
        if args.check:
            agrees, lines = crosscheck(args.cell, netlist, args.check, args.state, header, corner, folder)
            for line in lines:
                print(line)
            return 0 if agrees else 1
        if args.selftest:
            figures, lines = selftest(args.cell, netlist, header, corner, folder, args.jobs)
        else:
            result = measure_cell(args.cell, netlist, header, corner, folder, args.jobs)
            lines = report(result, node_spacing(args.cell))
            figures = result.figures
        (folder / "injection.txt").write_text("\n".join(lines) + "\n")
    except (CornerError, InjectionError, LogicError, SimError, SpacingError) as error:
        print(f"injection: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
