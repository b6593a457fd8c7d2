# ------------------------------------------------------------------------------
# spacing.py   diffusion spacing between a cell's internal nets
# ------------------------------------------------------------------------------

import argparse
import itertools
import sys
from pathlib import Path

import klayout.db as db

from dehyst.layout.measure import DBU, MeasureError, drawn_layer, least_separation, read_cell
from dehyst.layout.rules import RuleError, read_layers

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


class SpacingError(Exception):
    pass


# ==============================================================================
# Schematic
# ==============================================================================

# The reader only warns about a control statement it does not know, so the
# delegate collects them and any one of them fails the read.
class Statements(db.NetlistSpiceReaderDelegate):

    def __init__(self):
        self.unknown = []

    def control_statement(self, line):
        self.unknown.append(line)
        return True


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


# The reader turns every name to upper case, so the table and its errors take
# each net's spelling back from the CDL's own lines.
def spellings(path, cell_name):
    found = {}
    for number, line in logical_lines(path.read_text(errors="replace")):
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if not (words[0][0].isalpha() or words[0][0] == "."):
            raise SpacingError(f"{cell_name}: CDL {path} line {number} is not a SPICE line")
        if words[0].upper() == ".SUBCKT":
            names = words[2:]
        elif words[0][0] in "Mm":
            names = words[1:5]
        else:
            continue
        for name in names:
            found.setdefault(name.upper(), name)
    return found


def read_schematic(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise SpacingError(f"{cell_name}: CDL {path} is missing")
    written = spellings(path, cell_name)
    statements = Statements()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(statements))
    except RuntimeError as error:
        raise SpacingError(f"{cell_name}: CDL {path} can't be read: {error}") from None
    if statements.unknown:
        raise SpacingError(f"{cell_name}: CDL {path} has an unknown statement {statements.unknown[0]!r}")
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise SpacingError(f"{cell_name}: CDL {path} has no subckt {cell_name}")
    return netlist, circuit, written


def internal_nets(circuit):
    pins = {circuit.net_for_pin(pin).name for pin in circuit.each_pin() if circuit.net_for_pin(pin)}
    return sorted(net.name for net in circuit.each_net() if net.name not in pins)


# ==============================================================================
# Layout extraction
# ==============================================================================

def extract(layout, cell, layers):
    """Layout netlist with MOS4 devices, and the source/drain layer of each side."""
    extraction = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key, required=True):
        try:
            return drawn_layer(extraction, layout, cell, layers, key, required)
        except MeasureError as error:
            raise SpacingError(str(error)) from None

    active = layer("Activ")
    poly = layer("GatPoly")
    contact = layer("Cont")
    metal1 = layer("Metal1")
    via1 = layer("Via1", required=False)
    metal2 = layer("Metal2", required=False)
    implant = layer("pSD", required=False)
    nwell = layer("NWell", required=False)
    boundary = layer("prBoundary")
    text_index = layout.find_layer(*layers["Metal1.text"])
    if text_index is None:
        raise SpacingError(f"{cell.name} has no port labels on Metal1.text")
    labels = extraction.make_text_layer(text_index, "labels")

    # diffusion split by implant and well
    p_active = active & implant
    n_active = active - implant
    n_gate = (n_active & poly) - nwell
    p_gate = (p_active & poly) & nwell
    n_diffusion = (n_active - nwell) - poly
    p_diffusion = (p_active & nwell) - poly
    n_tap = (n_active & nwell) - poly
    p_tap = (p_active - nwell) - poly
    substrate = boundary - nwell
    for region, name in ((n_diffusion, "n_diffusion"), (p_diffusion, "p_diffusion"),
                         (n_tap, "n_tap"), (p_tap, "p_tap"), (substrate, "substrate")):
        extraction.register(region, name)

    extraction.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                               {"SD": n_diffusion, "G": n_gate, "tG": poly, "W": substrate})
    extraction.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                               {"SD": p_diffusion, "G": p_gate, "tG": poly, "W": nwell})

    # bodies reach the rails through the drawn taps
    for region in (n_diffusion, p_diffusion, n_tap, p_tap, poly, contact, metal1, via1, metal2,
                   nwell, substrate):
        extraction.connect(region)
    for lower, upper in ((n_diffusion, contact), (p_diffusion, contact), (n_tap, contact),
                         (p_tap, contact), (poly, contact), (contact, metal1), (metal1, labels),
                         (metal1, via1), (via1, metal2), (n_tap, nwell), (p_tap, substrate)):
        extraction.connect(lower, upper)
    extraction.extract_netlist()
    return extraction, (n_diffusion, p_diffusion, n_tap, p_tap)


def matched_nets(extraction, schematic, circuit, cell_name, written):
    """Layout net of each schematic net, after a clean match of the two netlists."""
    layout_netlist = extraction.netlist()
    layout_netlist.make_top_level_pins()
    layout_netlist.combine_devices()
    schematic.combine_devices()
    extraction.reference = schematic
    matched = extraction.compare(db.NetlistComparer())
    cross = extraction.xref()

    pairs = [pair for pair in cross.each_circuit_pair()
             if pair.second() is not None and pair.second().name == circuit.name]
    if not pairs or pairs[0].first() is None:
        raise SpacingError(f"{cell_name}: LVS found no layout circuit for subckt {circuit.name}")
    found = {}
    unmatched = []
    for pair in cross.each_net_pair(pairs[0]):
        layout_net, schematic_net = pair.first(), pair.second()
        if pair.status() != db.NetlistCrossReference.Match or layout_net is None or schematic_net is None:
            if schematic_net is None:
                unmatched.append(f"layout {layout_net.expanded_name()}")
            else:
                unmatched.append(written.get(schematic_net.name, schematic_net.name))
            continue
        found[schematic_net.name] = layout_net
    if not matched or unmatched:
        listed = ", ".join(sorted(unmatched)) or "devices only"
        raise SpacingError(f"{cell_name}: layout does not match its CDL (nets {listed})")
    return found


# ==============================================================================
# Spacings
# ==============================================================================

def diffusions(shapes, cell_name):
    merged = {}
    for net, region in shapes.items():
        if region.is_empty():
            raise SpacingError(f"{cell_name}: net {net} has no diffusion")
        merged[net] = region.merged()
    return merged


def pair_distances(regions, cell_name, reach):
    """Least distance in um between the diffusions of every two nets."""
    table = {}
    for first, second in itertools.combinations(sorted(regions), 2):
        try:
            distance = least_separation(regions[first], regions[second], reach)
        except MeasureError as error:
            raise SpacingError(f"{cell_name}: nets {first} and {second}: {error}") from None
        if distance <= 0:
            raise SpacingError(f"{cell_name}: diffusions of nets {first} and {second} touch")
        table[(first, second)] = distance
    return table


def spacings(gds_path, cell_name, schematic_path):
    try:
        layers = read_layers()
        layout, cell = read_cell(gds_path, cell_name)
    except (RuleError, MeasureError) as error:
        raise SpacingError(f"{cell_name}: {error}") from None
    if abs(layout.dbu - DBU) > 1e-12:
        raise SpacingError(f"{cell_name}: {gds_path} has a database unit of {layout.dbu} um, not {DBU}")
    schematic, circuit, written = read_schematic(schematic_path, cell_name)
    internal = internal_nets(circuit)
    if len(internal) < 2:
        raise SpacingError(f"{cell_name}: CDL has {len(internal)} internal nets, no pair to measure")

    extraction, sides = extract(layout, cell, layers)
    nets = matched_nets(extraction, schematic, circuit, cell_name, written)

    shapes = {}
    for name in internal:
        spelled = written.get(name, name)
        if name not in nets:
            raise SpacingError(f"{cell_name}: net {spelled} has no layout net in the LVS match")
        shapes[spelled] = db.Region()
        for side in sides:
            shapes[spelled] += extraction.shapes_of_net(nets[name], side, True)

    box = cell.bbox()
    reach = (box.width() + box.height()) * layout.dbu + 1.0
    return pair_distances(diffusions(shapes, cell_name), cell_name, reach)


def nearest(table):
    """Nearest other net of each net, the smaller name first on equal distance."""
    best = {}
    for (first, second), distance in table.items():
        for net, other in ((first, second), (second, first)):
            if net not in best or (distance, other) < (best[net][1], best[net][0]):
                best[net] = (other, distance)
    return dict(sorted(best.items()))


# ==============================================================================
# Command line
# ==============================================================================

def lines(table):
    width = max([len(net) for pair in table for net in pair] + [5])
    rows = [f"{'net':<{width}}  {'net':<{width}}  {'um':>6}"]
    for (first, second), distance in sorted(table.items()):
        rows.append(f"{first:<{width}}  {second:<{width}}  {distance:6.3f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="least Activ spacing between a cell's internal nets")
    parser.add_argument("cell")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    cdl = args.cdl or f"cdl/{args.cell}.cdl"
    try:
        table = spacings(gds, args.cell, cdl)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(table)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
