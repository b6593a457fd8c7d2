# ------------------------------------------------------------------------------
# hysteresis.py   DC threshold sweeps of a cell's inputs
# ------------------------------------------------------------------------------

import argparse
import itertools
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dehyst.layout.generator import load_cell
from dehyst.sim.corners import CornerError, bench_setup
from dehyst.sim.logic import Function, LogicError
from dehyst.sim.runner import SimError, read_table, run, subckt_ports

STEP = 0.001                    # V, DC sweep step
START_BAND = 0.1                # share of VDD a settled output may sit from its rail

# Newton iterations a sweep point may take. At the output's snap the previous
# point lies on a branch that has just vanished, and ngspice's 50 are too few
# to reach the other one at some corners, so it falls back to stepping
# methods that fail there and ends on a transient operating point. 1000 still
# failed on a variant of dh_stdly2_1 (P6 0.80 um) at fs, 1.08 V, -40 C.
ITERATIONS = 3000


class HysteresisError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    output: str
    driven: tuple
    held: dict = field(default_factory=dict)
    function: str = ""

    @property
    def name(self):
        held = " ".join(f"{pin}={value}" for pin, value in sorted(self.held.items()))
        return f"{'+'.join(self.driven)} to {self.output}" + (f" ({held})" if held else "")

    @property
    def internal(self):
        """A later stage's input, forced from a source in the bench's own copy of the netlist."""
        return bool(self.function)


@dataclass(frozen=True)
class Thresholds:
    sweep: Sweep
    vlh: float
    vhl: float
    vdd: float

    @property
    def width(self):
        return self.vlh - self.vhl

    @property
    def margin(self):
        return min(self.vlh - self.vdd / 2, self.vdd / 2 - self.vhl)


# ==============================================================================
# Sweeps from the cell description
# ==============================================================================

def sweeps(cell):
    """Each data input alone at every side state and setting, and all data inputs tied."""
    pins = cell.data_inputs + list(cell.settings)
    found = []
    for output, text in sorted(cell.functions.items()):
        function = Function(text, pins)
        for bits in itertools.product((0, 1), repeat=len(cell.settings)):
            setting = dict(zip(cell.settings, bits))
            for pin in cell.data_inputs:
                for state, _ in function.side_states(pin, fixed=setting):
                    found.append(Sweep(output, (pin,), dict(state)))
            if len(cell.data_inputs) > 1:
                low = function({**setting, **{pin: 0 for pin in cell.data_inputs}})
                high = function({**setting, **{pin: 1 for pin in cell.data_inputs}})
                if low == high:
                    raise HysteresisError(f"{cell.name}: tying {', '.join(cell.data_inputs)} "
                                          f"does not move {output}")
                found.append(Sweep(output, tuple(cell.data_inputs), setting))
    if not found:
        raise HysteresisError(f"{cell.name}: no input moves an output")
    for net, output, function, held in cell.stages:
        if net in cell.ports:
            raise HysteresisError(f"{cell.name}: stage input {net} is a port")
        if output not in cell.functions:
            raise HysteresisError(f"{cell.name}: stage output {output} is not an output")
        unknown = set(held) - set(cell.inputs)
        if unknown or set(held) != set(cell.inputs):
            raise HysteresisError(f"{cell.name}: stage {net} must hold every input, not {sorted(held)}")
        found.append(Sweep(output, (net,), held, function))
    return found


def expected(cell, sweep, level):
    if sweep.internal:
        return Function(sweep.function, list(sweep.driven))({sweep.driven[0]: level})
    pins = cell.data_inputs + list(cell.settings)
    values = dict(sweep.held)
    values.update({pin: level for pin in sweep.driven})
    return Function(cell.functions[sweep.output], pins)(values)


# ==============================================================================
# Threshold of one sweep direction
# ==============================================================================

def crossing(inputs, outputs, vdd, *, rising, start_level, label):
    """Input voltage where the output passes mid-rail, from a settled start."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise HysteresisError(f"{label}: sweep holds {len(inputs)} points")
    middle = vdd / 2
    band = START_BAND * vdd
    start_rail = vdd if start_level else 0.0
    if abs(outputs[0] - start_rail) > band:
        raise HysteresisError(f"{label}: starts at {outputs[0]:.3f} V, not settled at "
                              f"{start_rail:g} V")
    end_rail = 0.0 if start_level else vdd
    if abs(outputs[-1] - end_rail) > band:
        raise HysteresisError(f"{label}: ends at {outputs[-1]:.3f} V, not at {end_rail:g} V")
    found = []
    for index in range(1, len(outputs)):
        before, after = outputs[index - 1] - middle, outputs[index] - middle
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append(inputs[index - 1] + share * (inputs[index] - inputs[index - 1]))
    if len(found) != 1:
        raise HysteresisError(f"{label}: output crosses mid-rail {len(found)} times")
    ordered = inputs[-1] > inputs[0]
    if ordered != rising:
        raise HysteresisError(f"{label}: sweep runs the wrong way")
    return found[0]


# ==============================================================================
# Deck
# ==============================================================================

def opened(netlist, cell, net, folder):
    """Copy of the netlist in which an internal net of the cell is one more port."""
    lines = Path(netlist).read_text().splitlines()
    inside, header, used = False, None, False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, header = True, index
            continue
        if inside and words and words[0].lower() == ".ends":
            break
        if inside and net in words[1:]:
            used = True
    if header is None:
        raise HysteresisError(f"{cell}: netlist {netlist} has no .subckt {cell}")
    if not used or net in lines[header].split()[2:]:
        raise HysteresisError(f"{cell}: net {net} is not an internal net of {netlist}")
    lines[header] += f" {net}"
    path = Path(folder) / f"{cell}_{net}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def instance_nodes(cell, sweep, ports):
    nodes = []
    for port in ports:
        if port in sweep.driven:
            nodes.append("in")
        elif port in sweep.held:
            nodes.append("vdd" if sweep.held[port] else "0")
        elif port == "VDD":
            nodes.append("vdd")
        elif port == "VSS":
            nodes.append("0")
        elif port in cell.functions:
            nodes.append(f"out_{port}")
        else:
            raise HysteresisError(f"{cell.name}: port {port} of the netlist is not in the description")
    return nodes


def deck(cell, sweep, ports, netlist, header, vdd):
    nodes = instance_nodes(cell, sweep, ports)
    output = f"out_{sweep.output}"
    return "\n".join([
        f"* hysteresis of {cell.name}, {sweep.name}",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd:g}",
        "vin in 0 0",
        f"xcell {' '.join(nodes)} {cell.name}",
        f".option itl2={ITERATIONS}",
        ".control",
        f"dc vin 0 {vdd:g} {STEP:g}",
        f"wrdata up.txt v({output})",
        f"dc vin {vdd:g} 0 {-STEP:g}",
        f"wrdata down.txt v({output})",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def measure(cell, sweep, netlist, header, corner, folder):
    label = f"{cell.name} at {corner.name}, {sweep.name}"
    if sweep.internal:
        Path(folder).mkdir(parents=True, exist_ok=True)
        netlist = opened(netlist, cell.name, sweep.driven[0], folder)
    ports = subckt_ports(netlist, cell.name)
    run(deck(cell, sweep, ports, Path(netlist).resolve(), Path(header).resolve(), corner.vdd),
        folder, cell=cell.name, corner=corner.name, bench="hysteresis")
    thresholds = {}
    for direction, rising in (("up", True), ("down", False)):
        inputs, outputs = read_table(Path(folder) / f"{direction}.txt", 2, cell=cell.name,
                                     corner=corner.name, bench="hysteresis")
        start = expected(cell, sweep, 0 if rising else 1)
        thresholds[direction] = crossing(inputs, outputs, corner.vdd, rising=rising,
                                         start_level=start, label=f"{label}, {direction} sweep")
    return Thresholds(sweep, thresholds["up"], thresholds["down"], corner.vdd)


# ==============================================================================
# Figures over all sweeps
# ==============================================================================

def summary(results):
    """Least width and margin, least V_LH and greatest V_HL, in mV."""
    if not results:
        raise HysteresisError("no sweep was measured")
    return {
        "vlh_mv": round(1000 * min(result.vlh for result in results), 1),
        "vhl_mv": round(1000 * max(result.vhl for result in results), 1),
        "hw_mv": round(1000 * min(result.width for result in results), 1),
        "margin_mv": round(1000 * min(result.margin for result in results), 1),
    }


def report(results):
    lines = ["sweep                              V_LH (mV)  V_HL (mV)  width (mV)  margin (mV)"]
    for result in results:
        lines.append(f"{result.sweep.name:<34} {1000 * result.vlh:9.1f}  {1000 * result.vhl:9.1f}  "
                     f"{1000 * result.width:10.1f}  {1000 * result.margin:11.1f}")
    return lines


def measure_cell(name, netlist, header, corner, folder):
    cell = load_cell(name)
    results = []
    for index, sweep in enumerate(sweeps(cell)):
        results.append(measure(cell, sweep, netlist, header, corner, Path(folder) / f"sweep{index}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC hysteresis of a cell's extracted netlist")
    parser.add_argument("cell")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="corner of the configuration; default: signoff's")
    parser.add_argument("--dir", help="run folder; default: $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        corner, header, folder = bench_setup(args.corner, f"build/hyst/{{corner}}/{args.cell}", args.dir)
        netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise HysteresisError("no netlist: give --netlist or run inside signoff")
        results = measure_cell(args.cell, netlist, header, corner, folder)
    except (CornerError, HysteresisError, LogicError, SimError, KeyError) as error:
        print(f"hysteresis: {error}", file=sys.stderr)
        return 1
    for line in report(results):
        print(line)
    for name, value in summary(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
