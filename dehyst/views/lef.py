# ------------------------------------------------------------------------------
# lef.py   LEF abstract written from a cell's GDS
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from dehyst.layout.cell import RAILS
from dehyst.layout.generator import load_cell
from dehyst.layout.measure import MeasureError, drawn_layer, read_cell
from dehyst.layout.rules import read_layers
from dehyst.layout.template import SITE_NAME


SIGNALS = ("INPUT", "OUTPUT")


class LefError(Exception):
    pass


def number(value, places=3):
    return f"{value:.{places}f}".rstrip("0").rstrip(".")


def rectangles(region, dbu):
    """Rectangles that tile a merged metal region, in um, sorted."""
    boxes = []
    for polygon in region.each_merged():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.area() != box.area():
                raise LefError(f"metal piece {piece} is not rectilinear")
            boxes.append(tuple(round(value * dbu, 4) for value in (box.left, box.bottom, box.right, box.top)))
    return sorted(boxes)


# ==============================================================================
# Antenna areas
# ==============================================================================

def antenna_areas(layout, cell, layers, labels):
    """Gate and diffusion area in um2 on the net of each label.

    Nets are traced through the drawn layers rather than taken from the cell
    description, so the same code reads a kit cell for comparison.
    """
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key, required=True):
        try:
            return drawn_layer(extraction, layout, cell, layers, key, required)
        except MeasureError as error:
            raise LefError(str(error)) from None

    active = layer("Activ")
    poly = layer("GatPoly")
    contact = layer("Cont")
    metal1 = layer("Metal1")
    via1 = layer("Via1", required=False)
    metal2 = layer("Metal2", required=False)

    # gate and source/drain split of Activ
    gate = active & poly
    diffusion = active - poly
    extraction.register(gate, "gate")
    extraction.register(diffusion, "diffusion")

    for region in (gate, poly, diffusion, metal1, metal2):
        extraction.connect(region)
    for lower, upper in ((gate, poly), (poly, contact), (diffusion, contact),
                         (contact, metal1), (metal1, via1), (via1, metal2)):
        extraction.connect(lower, upper)
    extraction.extract_netlist()

    scale = layout.dbu * layout.dbu
    areas = {}
    for net_name, points in labels.items():
        nets = {}
        for point in points:
            net = extraction.probe_net(metal1, point)
            if net is None:
                raise LefError(f"{cell.name}: label {net_name} is on no Metal1 net")
            nets[(net.circuit().name, net.cluster_id)] = net
        gate_area = sum(extraction.shapes_of_net(net, gate, True).merged().area() for net in nets.values())
        diffusion_area = sum(extraction.shapes_of_net(net, diffusion, True).merged().area()
                             for net in nets.values())
        areas[net_name] = (gate_area * scale, diffusion_area * scale)
    return areas


def antenna_lines(name, net, direction, areas):
    gate_area, diffusion_area = areas
    if direction == "INPUT":
        if round(gate_area, 4) <= 0:
            raise LefError(f"{name}: input {net} reaches no gate")
        return ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {number(gate_area, 4)} LAYER Metal1 ;"]
    if round(diffusion_area, 4) <= 0:
        raise LefError(f"{name}: output {net} reaches no diffusion")
    return [f"    ANTENNADIFFAREA {number(diffusion_area, 4)} LAYER Metal1 ;"]


# ==============================================================================
# Abstract
# ==============================================================================

def abstract(gds, name, directions):
    layers = read_layers()
    try:
        layout, cell = read_cell(gds, name)
    except MeasureError as error:
        raise LefError(str(error)) from None
    dbu = layout.dbu

    def region(key):
        index = layout.find_layer(*layers[key])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{name} has no prBoundary")
    metal = region("Metal1").merged()
    pins = region("Metal1.pin")

    text_index = layout.find_layer(*layers["Metal1.text"])
    labels = {}
    if text_index is not None:
        for shape in cell.shapes(text_index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append(db.Point() + shape.text.trans.disp)

    ports = {}
    for net in directions:
        points = labels.get(net)
        if not points:
            raise LefError(f"{name} has no label for pin {net}")
        shapes = db.Region()
        for point in points:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if (pins & probe).is_empty():
                raise LefError(f"{name}: label {net} is not on a Metal1 pin shape")
            shapes += metal.interacting(probe)
        ports[net] = shapes.merged()

    taken = db.Region()
    for shapes in ports.values():
        if not (taken & shapes).is_empty():
            raise LefError(f"{name}: two pins share one piece of Metal1")
        taken += shapes
    obstruction = metal - taken
    upper = region("Metal2").merged()
    cuts = region("Via1").merged()
    signals = {net: labels[net] for net, direction in directions.items() if direction in SIGNALS}
    antenna = antenna_areas(layout, cell, layers, signals)

    width = boundary.width() * dbu
    height = boundary.height() * dbu
    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]
    for net, direction in directions.items():
        lines.append(f"  PIN {net}")
        lines.append(f"    DIRECTION {direction} ;")
        if net == "VDD":
            lines += ["    USE POWER ;", "    SHAPE ABUTMENT ;"]
        elif net == "VSS":
            lines += ["    USE GROUND ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        if direction in SIGNALS:
            lines += antenna_lines(name, net, direction, antenna[net])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in rectangles(ports[net], dbu):
            lines.append("        RECT " + " ".join(number(value) for value in box) + " ;")
        lines += ["    END", f"  END {net}"]
    if not obstruction.is_empty() or not upper.is_empty():
        lines.append("  OBS")
        for layer, shapes in (("Metal1", obstruction), ("Via1", cuts), ("Metal2", upper)):
            if shapes.is_empty():
                continue
            lines.append(f"    LAYER {layer} ;")
            for box in rectangles(shapes, dbu):
                lines.append("      RECT " + " ".join(number(value) for value in box) + " ;")
        lines.append("  END")
    lines.append(f"END {name}")
    return lines


def directions(cell):
    found = {}
    for port in cell.ports:
        if port in RAILS:
            found[port] = "INOUT"
        elif port in cell.inputs:
            found[port] = "INPUT"
        else:
            found[port] = "OUTPUT"
    return found


def write_cell(cell, gds, out, writer="dehyst/views/lef.py from the cell's GDS"):
    body = abstract(gds, cell.name, directions(cell))
    header = [
        f"# {cell.name}.lef written by {writer}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    Path(out).write_text("\n".join(header + body + ["", "END LIBRARY", ""]))


def write(name, gds, out):
    write_cell(load_cell(name), gds, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's LEF abstract from its GDS")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        write(args.cell, args.gds, args.out)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
