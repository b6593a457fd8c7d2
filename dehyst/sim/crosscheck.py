# ------------------------------------------------------------------------------
# crosscheck.py   triangular transient against the DC threshold sweep
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from dehyst.layout.generator import load_cell
from dehyst.sim import hysteresis
from dehyst.sim.corners import read_corners
from dehyst.sim.logic import LogicError
from dehyst.sim.runner import SimError, figures, models_folder, run, subckt_ports

TOLERANCE = 0.005               # V, transient against DC sweep
SETTLED = 0.001                 # V, threshold change when the slope halves
FIRST_RAMP = 1e-6               # s, each way
DOUBLINGS = 8                   # slope halvings before giving up
RESOLUTION = 1e-4               # V, input travel per time step at most


class CrossCheckError(Exception):
    pass


@dataclass(frozen=True)
class Ramp:
    seconds: float
    vlh: float
    vhl: float


# ==============================================================================
# Triangular transient
# ==============================================================================

def deck(cell, sweep, ports, netlist, header, vdd, ramp):
    nodes = hysteresis.instance_nodes(cell, sweep, ports)
    output = f"out_{sweep.output}"
    edge = "rise" if hysteresis.expected(cell, sweep, 1) else "fall"
    back = "fall" if edge == "rise" else "rise"
    step = ramp * RESOLUTION / vdd
    return "\n".join([
        f"* triangular transient of {cell.name}, ramp {ramp:g} s each way",
        f".include {header}",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd:g}",
        f"vin in 0 pwl(0 0 {ramp:g} {vdd:g} {2 * ramp:g} 0)",
        f"xcell {' '.join(nodes)} {cell.name}",
        ".control",
        f"tran {step:g} {2 * ramp:g} 0 {step:g}",
        f"meas tran vlh find v(in) when v({output})={vdd / 2:g} {edge}=1",
        f"meas tran vhl find v(in) when v({output})={vdd / 2:g} {back}=1",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def transient(cell, sweep, netlist, header, corner, ramp, folder):
    ports = subckt_ports(netlist, cell.name)
    log = run(deck(cell, sweep, ports, Path(netlist).resolve(), Path(header).resolve(), corner.vdd, ramp),
              folder, cell=cell.name, corner=corner.name, bench="triangular transient")
    values = figures(log, ["vlh", "vhl"], cell=cell.name, corner=corner.name, bench="triangular transient")
    return Ramp(ramp, values["vlh"], values["vhl"])


# ==============================================================================
# Slope halving and comparison
# ==============================================================================

def settled(slower, faster):
    return abs(slower.vlh - faster.vlh) < SETTLED and abs(slower.vhl - faster.vhl) < SETTLED


def converge(measure, first=FIRST_RAMP, doublings=DOUBLINGS):
    """Ramps of doubling length until halving the slope moves each threshold by less than 1 mV."""
    ramps = [measure(first)]
    for _ in range(doublings):
        ramps.append(measure(2 * ramps[-1].seconds))
        if settled(ramps[-1], ramps[-2]):
            return ramps
    raise CrossCheckError(f"thresholds still move by 1 mV or more after {doublings} halvings of the slope "
                          f"(last ramp {ramps[-1].seconds:g} s)")


def compare(ramp, dc):
    """Differences of V_LH, V_HL and width, transient less DC, in V; beyond the tolerance raises."""
    differences = {
        "vlh": ramp.vlh - dc.vlh,
        "vhl": ramp.vhl - dc.vhl,
        "width": (ramp.vlh - ramp.vhl) - dc.width,
    }
    beyond = [name for name, value in differences.items() if abs(value) > TOLERANCE]
    if beyond:
        raise CrossCheckError(
            "transient and DC sweep differ beyond 5 mV in " + ", ".join(
                f"{name} ({1000 * differences[name]:+.1f} mV)" for name in beyond))
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="triangular transient against the DC hysteresis sweep")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    netlist = args.netlist or f"build/extracted/{args.cell}.spice"
    folder = Path(args.dir or f"build/crosscheck/{args.corner}/{args.cell}")
    try:
        corners = read_corners()
        if args.corner not in corners:
            raise CrossCheckError(f"no corner {args.corner} in the configuration")
        corner = corners[args.corner]
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "corner.spice"
        header.write_text(corner.header(models_folder()))
        cell = load_cell(args.cell)
        sweep = hysteresis.sweeps(cell)[0]
        dc = hysteresis.measure(cell, sweep, netlist, header, corner, folder / "dc")
        ramps = converge(lambda ramp: transient(cell, sweep, netlist, header, corner, ramp,
                                                folder / f"ramp_{ramp * 1e6:g}us"))
        lines = [f"{args.cell} at {corner.name}, {sweep.name}",
                 "ramp (us)  V_LH (mV)  V_HL (mV)  width (mV)"]
        for ramp in ramps:
            lines.append(f"{ramp.seconds * 1e6:9g}  {1000 * ramp.vlh:9.1f}  {1000 * ramp.vhl:9.1f}  "
                         f"{1000 * (ramp.vlh - ramp.vhl):10.1f}")
        lines.append(f"{'DC sweep':>9}  {1000 * dc.vlh:9.1f}  {1000 * dc.vhl:9.1f}  {1000 * dc.width:10.1f}")
        print("\n".join(lines))
        differences = compare(ramps[-1], dc)
    except (CrossCheckError, hysteresis.HysteresisError, LogicError, SimError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    print("difference, transient less DC: " + ", ".join(
        f"{name} {1000 * value:+.1f} mV" for name, value in differences.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
