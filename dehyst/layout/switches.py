# ------------------------------------------------------------------------------
# switches.py   switch-level steady states of a cell description
# ------------------------------------------------------------------------------

import itertools

from dehyst.layout.cell import RAILS
from dehyst.layout.joins import Joins
from dehyst.sim.logic import Function, LogicError, when

# A description is solved for every input state by trying each level of the
# internal gate nets and keeping the assignments that reproduce themselves.
# A fight between the rails or a floating gate net rules an assignment out,
# so a Schmitt stage's feedback devices settle the way the stage rests.
LIMIT = 12                      # internal gate nets solved by trial


class SwitchError(Exception):
    pass


def conducts(device, levels):
    level = levels[device.gate]
    return level == 1 if device.kind == "nmos" else level == 0


def groups(devices, levels):
    """Nets joined by the devices that conduct at these gate levels."""
    joins = Joins()
    for device in devices:
        joins.find(device.drain)
        joins.find(device.source)
        if conducts(device, levels):
            joins.join(device.drain, device.source)
    return joins.find


def settle(cell, inputs, devices=None, outputs=True, also=()):
    """The one self-consistent level of every gate net and output."""
    devices = list(cell.devices.values()) if devices is None else devices
    internal = sorted({device.gate for device in devices} - set(inputs) - set(RAILS))
    if len(internal) > LIMIT:
        raise SwitchError(f"{cell.name}: {len(internal)} internal gate nets, more than {LIMIT} to solve")
    needed = sorted((set(internal) | (set(cell.outputs) if outputs else set()) | set(also)) - set(inputs))
    found = []
    for bits in itertools.product((0, 1), repeat=len(internal)):
        levels = {"VDD": 1, "VSS": 0, **inputs, **dict(zip(internal, bits))}
        find = groups(devices, levels)
        if find("VDD") == find("VSS"):
            continue
        driven = {find("VDD"): 1, find("VSS"): 0}
        settled = {net: driven.get(find(net)) for net in needed}
        if all(settled[net] is not None for net in needed) and \
                all(settled[net] == levels[net] for net in internal):
            found.append({**levels, **settled})
    state = when(inputs) or "no inputs"
    if not found:
        raise SwitchError(f"{cell.name}: with {state} the devices settle in no state")
    if len(found) > 1:
        raise SwitchError(f"{cell.name}: with {state} the devices hold {len(found)} states")
    return found[0]


# ==============================================================================
# Function
# ==============================================================================

def check_function(cell):
    pins = list(cell.inputs)
    try:
        functions = {output: Function(text, pins) for output, text in cell.functions.items()}
    except LogicError as error:
        raise SwitchError(f"{cell.name}: {error}") from None
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        levels = settle(cell, inputs)
        for output, function in sorted(functions.items()):
            if levels[output] != function(inputs):
                raise SwitchError(f"{cell.name}: with {when(inputs)} {output} settles at "
                                  f"{levels[output]}, its function gives {function(inputs)}")


# ==============================================================================
# Pass-gate selectors
# ==============================================================================

def pass_gate(cell, net, source):
    """The P and N device that join two nets, as a transmission gate."""
    found = [device for device in cell.devices.values() if {device.drain, device.source} == {net, source}]
    kinds = sorted(device.kind for device in found)
    if kinds != ["nmos", "pmos"]:
        raise SwitchError(f"{cell.name}: {net} meets {source} through {len(found)} devices, "
                          f"not one transmission gate")
    return found


def check_select(cell, net, by, low, high):
    if by not in cell.settings:
        raise SwitchError(f"{cell.name}: selector {net} is set by {by}, which is not a setting")
    gates = {0: pass_gate(cell, net, low), 1: pass_gate(cell, net, high)}

    # the gate levels are solved without the selector and what it drives
    driving = [device for device in cell.devices.values() if net not in (device.drain, device.source, device.gate)]
    pins = list(cell.inputs)
    for bits in itertools.product((0, 1), repeat=len(pins)):
        inputs = dict(zip(pins, bits))
        levels = settle(cell, inputs, driving, outputs=False,
                        also=[device.gate for devices in gates.values() for device in devices])
        chosen = inputs[by]
        for setting, devices in gates.items():
            source = low if setting == 0 else high
            conducting = sorted(device.name for device in devices if conducts(device, levels))
            if setting == chosen and not conducting:
                raise SwitchError(f"{cell.name}: with {when(inputs)} {net} must pass {source}, "
                                  f"but neither device conducts")
            if setting == chosen and len(conducting) == 1:
                raise SwitchError(f"{cell.name}: with {when(inputs)} {net} must pass {source}, "
                                  f"but only {conducting[0]} conducts")
            if setting != chosen and conducting:
                verb = "conducts" if len(conducting) == 1 else "conduct"
                raise SwitchError(f"{cell.name}: with {when(inputs)} {net} must cut {source} off, "
                                  f"but {' and '.join(conducting)} {verb}")


def check(cell):
    if not cell.functions:
        raise SwitchError(f"{cell.name}: the description gives no output function")
    for net, by, low, high in cell.selects:
        check_select(cell, net, by, low, high)
    check_function(cell)
