# ------------------------------------------------------------------------------
# generator.py   places a cell description and writes its GDS
# ------------------------------------------------------------------------------

import datetime
import importlib
from dataclasses import dataclass, field

import gdstk

from dehyst.layout.cell import RAILS
from dehyst.layout.devices import DeviceRules, Rect, centred, grid_units
from dehyst.layout.rules import RuleError, Rules, read_layers
from dehyst.layout.template import HEIGHT, Template

ROWS = ("p", "n")


class LayoutError(Exception):
    pass


def load_cell(name):
    return importlib.import_module(f"dehyst.cells.{name}").cell


@dataclass
class Island:
    row: str
    columns: list
    y0: int = 0
    y1: int = 0


@dataclass
class Placed:
    column: object
    rects: list = field(default_factory=list)
    x: int = 0
    pin: object = None


class Generator:

    def __init__(self, cell, rules=None, layers=None):
        self.cell = cell
        self.rules = rules or Rules()
        self.layers = layers or read_layers()
        self.template = Template(self.rules)
        self.d = DeviceRules(self.rules)
        self.grid = self.d.grid
        self.height = self.units(HEIGHT, "cell height")
        self.placed = [Placed(column) for column in cell.sticks]

    # ==========================================================================
    # Grid units
    # ==========================================================================

    # Geometry is held in whole grid steps and turned into um only for the
    # GDS, so a shape keeps its drawn size wherever it lands and every
    # comparison is exact.

    def units(self, value, name):
        return grid_units(value, self.grid, name)

    def um(self, steps):
        return round(steps * self.grid, 6)

    def size(self, device, name):
        try:
            return self.units(getattr(device, name), f"{self.cell.name}: {device.name} {name.upper()}")
        except RuleError as error:
            raise LayoutError(str(error)) from None

    # ==========================================================================
    # Rows: islands, nets and device bands
    # ==========================================================================

    def device(self, name, row):
        if name is None:
            return None
        device = self.cell.devices.get(name)
        if device is None:
            raise LayoutError(f"{self.cell.name}: device {name} is not described")
        if device.kind != ("pmos" if row == "p" else "nmos"):
            raise LayoutError(f"{self.cell.name}: device {name} is in the wrong row")
        return device

    def islands(self, row):
        islands, current = [], []
        for index, placed in enumerate(self.placed):
            column = placed.column
            value = getattr(column, row) if column.kind in ("diff", "gate") else None
            if value is None:
                if current:
                    islands.append(Island(row, current))
                current = []
                continue
            current.append(index)
        if current:
            islands.append(Island(row, current))
        for island in islands:
            kinds = [self.placed[index].column.kind for index in island.columns]
            if kinds[0] != "diff" or kinds[-1] != "diff":
                raise LayoutError(f"{self.cell.name}: {row} island must start and end on diffusion")
            for left, right in zip(kinds, kinds[1:]):
                if left == right == "gate":
                    raise LayoutError(f"{self.cell.name}: gates with no diffusion between")
            for end in (island.columns[0], island.columns[-1]):
                if getattr(self.placed[end].column, row) == ".":
                    raise LayoutError(f"{self.cell.name}: {row} island ends without a contact")
        return islands

    def resolve_nets(self, island):
        """Net of each diffusion column, '.' taking its nearest contacted neighbour's net."""
        nets = {}
        row = island.row
        for position, index in enumerate(island.columns):
            column = self.placed[index].column
            if column.kind != "diff":
                continue
            net = getattr(column, row)
            if net == ".":
                for step in island.columns[position + 1:]:
                    neighbour = self.placed[step].column
                    if neighbour.kind == "gate":
                        raise LayoutError(f"{self.cell.name}: '.' in the {row} row must reach a contact before a gate")
                    if getattr(neighbour, row) != ".":
                        net = getattr(neighbour, row)
                        break
            nets[index] = net
        return nets

    def check_terminals(self, island, nets):
        row = island.row
        for position, index in enumerate(island.columns):
            column = self.placed[index].column
            if column.kind != "gate":
                continue
            device = self.device(getattr(column, row), row)
            left = nets[island.columns[position - 1]]
            right = nets[island.columns[position + 1]]
            if {left, right} != {device.drain, device.source}:
                raise LayoutError(
                    f"{self.cell.name}: {device.name} sits between {left} and {right}, "
                    f"not {device.drain} and {device.source}")

    def island_widths(self, island):
        row = island.row
        widths = {self.size(self.device(getattr(self.placed[index].column, row), row), "w")
                  for index in island.columns if self.placed[index].column.kind == "gate"}
        if len(widths) != 1:
            shown = sorted(self.um(width) for width in widths)
            raise LayoutError(f"{self.cell.name}: {row} island needs one device width, has {shown}")
        return widths.pop()

    # ==========================================================================
    # Vertical geometry
    # ==========================================================================

    def vertical(self):
        self.row_islands = {row: self.islands(row) for row in ROWS}
        self.nets = {row: {} for row in ROWS}
        widths = {}
        for row in ROWS:
            for island in self.row_islands[row]:
                self.nets[row].update(self.resolve_nets(island))
                self.check_terminals(island, self.nets[row])
                widths[id(island)] = self.island_widths(island)

        # N devices sit against the gap, as do P devices
        n_top = self.units(self.template.n_band_bottom, "N band bottom") + max(
            widths[id(island)] for island in self.row_islands["n"])
        p_bottom = self.units(self.template.p_band_top, "P band top") - max(
            widths[id(island)] for island in self.row_islands["p"])
        for island in self.row_islands["n"]:
            island.y0, island.y1 = n_top - widths[id(island)], n_top
        for island in self.row_islands["p"]:
            island.y0, island.y1 = p_bottom, p_bottom + widths[id(island)]

        # contacts pushed toward the rails
        self.contacts = {row: {} for row in ROWS}
        straps = {row: {} for row in ROWS}
        for row in ROWS:
            toward = "low" if row == "n" else "high"
            for island in self.row_islands[row]:
                for index in island.columns:
                    column = self.placed[index].column
                    if column.kind == "diff" and getattr(column, row) != ".":
                        rows = self.d.contact_rows(island.y0, island.y1, toward)
                        self.contacts[row][index] = rows
                        straps[row][index] = self.d.strap_span(rows)
        self.island_of = {row: {index: island for island in self.row_islands[row] for index in island.columns}
                          for row in ROWS}

        n_strap_top = max(span[1] for span in straps["n"].values())
        p_strap_bottom = min(span[0] for span in straps["p"].values())
        n_strap_bottom = min(span[0] for span in straps["n"].values())
        p_strap_top = max(span[1] for span in straps["p"].values())
        if n_strap_bottom < self.units(self.template.n_strap_floor, "N strap floor"):
            raise LayoutError(f"{self.cell.name}: N strap too near the VSS rail")
        if p_strap_top > self.units(self.template.p_strap_ceiling, "P strap ceiling"):
            raise LayoutError(f"{self.cell.name}: P strap too near the VDD rail")

        # an odd spare step goes above the middle track, whose lower gap is checked
        width, space = self.d.metal_width, self.d.metal_space
        lower0 = n_strap_top + space
        upper1 = p_strap_bottom - space
        middle0 = (lower0 + upper1 - width) // 2
        if middle0 - (lower0 + width) < space:
            raise LayoutError(f"{self.cell.name}: the gap between the rows holds no three tracks")
        self.track_y = {
            "lower": (lower0, lower0 + width),
            "middle": (middle0, middle0 + width),
            "upper": (upper1 - width, upper1),
        }

        # gate contacts and their poly pads on the middle track
        centre = middle0 + width // 2
        self.pad_y = [centre + edge for edge in centred(self.d.pad)]
        self.gate_contact_y = [centre + edge for edge in centred(self.d.contact)]
        self.straps = straps
        for net, track in self.cell.tracks.items():
            if track not in self.track_y:
                raise LayoutError(f"{self.cell.name}: net {net} on unknown track {track}")

    # ==========================================================================
    # Column shapes
    # ==========================================================================

    def gate_net(self, column):
        nets = {self.cell.devices[name].gate for name in (column.p, column.n) if name}
        if len(nets) != 1:
            raise LayoutError(f"{self.cell.name}: one gate column drives {sorted(nets)}")
        return nets.pop()

    def strap_rects(self, index, column):
        """Metal1 of one diffusion column, carried to its rail, track or partner."""
        rects = []
        left, right = self.d.contact_edges
        spans = {row: self.straps[row].get(index) for row in ROWS}
        nets = {row: getattr(column, row) for row in ROWS}
        joined = (spans["p"] and spans["n"] and nets["p"] == nets["n"] and nets["p"] not in RAILS)
        if joined:
            rects.append(Rect("Metal1", left, spans["n"][0], right, spans["p"][1], nets["p"]))
        for row in ROWS:
            if not spans[row] or joined:
                continue
            net = nets[row]
            y0, y1 = spans[row]
            if net == "VDD":
                y1 = self.height
            elif net == "VSS":
                y0 = 0
            elif net in self.cell.tracks:
                track = self.track_y[self.cell.tracks[net]]
                if row == "n":
                    y1 = max(y1, track[1])
                else:
                    y0 = min(y0, track[0])
            rects.append(Rect("Metal1", left, y0, right, y1, net))
        return rects

    def shapes(self):
        d = self.d
        middle = self.track_y["middle"]
        pad_x, pad_y = centred(d.pad), self.pad_y
        contact_y = self.gate_contact_y
        left, right = d.contact_edges

        for index, placed in enumerate(self.placed):
            column = placed.column
            rects = placed.rects
            if column.kind == "diff":
                for row in ROWS:
                    if index in self.contacts[row]:
                        rects += d.contact_rects(self.contacts[row][index])
                rects += self.strap_rects(index, column)
            elif column.kind == "gate":
                net = self.gate_net(column)
                devices = {row: self.device(getattr(column, row), row) for row in ROWS}
                lengths = {self.size(device, "l") for device in devices.values() if device}
                if len(lengths) != 1:
                    raise LayoutError(f"{self.cell.name}: one gate column with two lengths")
                length = lengths.pop()
                low = (self.island_of["n"][index].y0 - d.endcap if devices["n"] else pad_y[0])
                high = (self.island_of["p"][index].y1 + d.endcap if devices["p"] else pad_y[1])
                rects.append(d.finger(length, low, high, net))
                rects.append(Rect("GatPoly", pad_x[0], pad_y[0], pad_x[1], pad_y[1], net))
            elif column.kind in ("pin", "cut") and column.contact:
                net = column.contact
                rects.append(Rect("GatPoly", pad_x[0], pad_y[0], pad_x[1], pad_y[1], net))
                rects.append(Rect("Cont", left, contact_y[0], right, contact_y[1]))
                if column.kind == "pin":
                    lower, upper = self.track_y["lower"], self.track_y["upper"]
                    rects.append(Rect("Metal1", left, lower[0], right, upper[1], net))
                    placed.pin = net
                else:
                    if self.cell.tracks.get(net) != "middle":
                        raise LayoutError(f"{self.cell.name}: gate contact for {net} needs the middle track")
                    end = d.metal_end
                    rects.append(Rect("Metal1", left - end, middle[0], right + end, middle[1], net))
            if column.kind == "diff" and column.p == column.n and column.p in self.cell.outputs:
                placed.pin = column.p

        # a rail strap may cross the other row only where that row has no contact
        for index, placed in enumerate(self.placed):
            if placed.column.kind != "diff":
                continue
            for row, other in (("n", "p"), ("p", "n")):
                net = getattr(placed.column, row)
                crossing = (row == "n" and net == "VDD") or (row == "p" and net == "VSS")
                if crossing and index in self.contacts[other]:
                    raise LayoutError(f"{self.cell.name}: {net} strap of column {index} runs into a contact")

    # ==========================================================================
    # Horizontal placement
    # ==========================================================================

    def activ_extent(self, index, row):
        """Activ of a row in this column, relative to the column's x, or None."""
        island = self.island_of[row].get(index)
        if island is None:
            return None
        column = self.placed[index].column
        if column.kind == "gate":
            left, right = centred(self.size(self.device(getattr(column, row), row), "l"))
            return (left, right, island.y0, island.y1)
        reach = self.d.activ_past_contact
        left = reach[0] if index == island.columns[0] else 0
        right = reach[1] if index == island.columns[-1] else 0
        return (left, right, island.y0, island.y1)

    def pitch(self, left, right):
        """Least distance between two adjacent columns of one island."""
        d = self.d
        need = 0
        for row in ROWS:
            if self.island_of[row].get(left) is not self.island_of[row].get(right) or \
                    self.island_of[row].get(left) is None:
                continue
            kinds = (self.placed[left].column.kind, self.placed[right].column.kind)
            if "gate" in kinds:
                gate_index = left if kinds[0] == "gate" else right
                length = self.size(self.device(getattr(self.placed[gate_index].column, row), row), "l")
                need = max(need, d.contact_to_gate_centre(length, gate_right=gate_index == right))
        return need

    @staticmethod
    def apart(first, second, space):
        """Least x step that keeps rectangle second right of first by space, or None."""
        if second.y0 >= first.y1 + space or first.y0 >= second.y1 + space:
            return None
        return first.dx1 + space - second.dx0

    def step(self, earlier, later):
        d = self.d
        need = self.pitch(earlier, later)
        for first in self.placed[earlier].rects:
            for second in self.placed[later].rects:
                if first.layer != second.layer:
                    continue
                if first.layer == "Metal1":
                    space = d.metal_space
                elif first.layer == "GatPoly" and first.net != second.net:
                    space = d.poly_space
                else:
                    continue
                gap = self.apart(first, second, space)
                if gap is not None:
                    need = max(need, gap)
        for row in ROWS:
            first = self.activ_extent(earlier, row)
            second = self.activ_extent(later, row)
            if first is None or second is None:
                continue
            if self.island_of[row][earlier] is not self.island_of[row][later]:
                need = max(need, first[1] + d.activ_space - second[0])
        return need

    def edge_reach(self, index):
        """How far the column's shapes, with half their spacing, reach left and right."""
        d = self.d

        # an odd spacing keeps its spare step inside the cell, so abutted cells keep the whole
        def half(space):
            return -(-space // 2)

        left = right = 0
        for rect in self.placed[index].rects:
            space = {"Metal1": d.metal_space, "GatPoly": d.poly_space}.get(rect.layer, 0)
            left = max(left, -rect.dx0 + half(space))
            right = max(right, rect.dx1 + half(space))
        for row in ROWS:
            extent = self.activ_extent(index, row)
            if extent:
                left = max(left, -extent[0] + half(d.activ_space))
                right = max(right, extent[1] + half(d.activ_space))
        return left, right

    def horizontal(self):
        for index, placed in enumerate(self.placed):
            x = self.edge_reach(index)[0]
            for earlier in range(index):
                x = max(x, self.placed[earlier].x + self.step(earlier, index))
            if placed.pin:
                x = self.units(self.template.on_pin_grid(self.um(x)), "pin column")
            placed.x = x
        span = max(placed.x + self.edge_reach(index)[1] for index, placed in enumerate(self.placed))
        self.width = self.units(self.template.width(self.um(span)), "cell width")

    # ==========================================================================
    # Routing: tracks and poly bars
    # ==========================================================================

    def routes(self):
        d = self.d
        shapes = []
        for net, track in sorted(self.cell.tracks.items()):
            y0, y1 = self.track_y[track]
            ends = []
            for placed in self.placed:
                for rect in placed.rects:
                    if rect.layer == "Metal1" and rect.net == net and rect.y0 <= y0 and rect.y1 >= y1:
                        ends += [placed.x + rect.dx0, placed.x + rect.dx1]
            if len(ends) < 4:
                raise LayoutError(f"{self.cell.name}: net {net} reaches its {track} track only once")
            x0, x1 = min(ends), max(ends)
            for placed in self.placed:
                for rect in placed.rects:
                    inside = placed.x + rect.dx1 > x0 - d.metal_space and placed.x + rect.dx0 < x1 + d.metal_space
                    near = rect.y1 > y0 - d.metal_space and rect.y0 < y1 + d.metal_space
                    if rect.layer == "Metal1" and rect.net != net and inside and near:
                        raise LayoutError(f"{self.cell.name}: {net} track crosses {rect.net}")
            shapes.append(("Metal1", x0, y0, x1, y1))

        pad_x, pad_y = centred(d.pad), self.pad_y
        for net in sorted({column.contact for column in self.cell.sticks if column.contact}):
            xs = []
            for placed in self.placed:
                if placed.column.contact == net or (placed.column.kind == "gate" and self.gate_net(placed.column) == net):
                    xs.append(placed.x)
            x0, x1 = min(xs), max(xs)
            for placed in self.placed:
                if placed.column.kind == "gate" and x0 < placed.x < x1 and self.gate_net(placed.column) != net:
                    raise LayoutError(f"{self.cell.name}: {net} poly crosses the gate of {self.gate_net(placed.column)}")
            shapes.append(("GatPoly", x0 + pad_x[0], pad_y[0], x1 + pad_x[1], pad_y[1]))
        gate_nets = {self.gate_net(column) for column in self.cell.sticks if column.kind == "gate"}
        for net in gate_nets - {column.contact for column in self.cell.sticks if column.contact}:
            raise LayoutError(f"{self.cell.name}: gate net {net} has no contact")
        return shapes

    # ==========================================================================
    # Assembly
    # ==========================================================================

    def template_boxes(self, layer, boxes):
        return [(layer,) + tuple(self.units(value, f"{layer} of the row template")
                                 for value in (box.x0, box.y0, box.x1, box.y1))
                for box in boxes]

    def build(self):
        self.vertical()
        self.shapes()
        self.horizontal()
        boxes = []
        for placed in self.placed:
            for rect in placed.rects:
                boxes.append((rect.layer, placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1))
        boxes += self.routes()
        left, right = self.d.activ_past_contact
        for row in ROWS:
            for island in self.row_islands[row]:
                first, last = island.columns[0], island.columns[-1]
                boxes.append(("Activ", self.placed[first].x + left, island.y0,
                              self.placed[last].x + right, island.y1))

        template = self.template
        width = self.um(self.width)
        for box in template.rails(width).values():
            boxes += self.template_boxes("Metal1", [box])
            boxes += self.template_boxes("Metal1.pin", [box])
        boxes += self.template_boxes("Activ", template.taps(width).values())
        boxes += self.template_boxes("Cont", template.tap_contacts(width))
        boxes += self.template_boxes("pSD", template.psd(width))
        boxes += self.template_boxes("NWell", [template.nwell(width)])
        boxes += self.template_boxes("prBoundary", [template.boundary(width)])

        labels = [("VDD", self.width // 2, self.height), ("VSS", self.width // 2, 0)]
        for placed in self.placed:
            if not placed.pin:
                continue
            for rect in placed.rects:
                if rect.layer == "Metal1" and rect.net == placed.pin:
                    box = (placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1)
                    boxes.append(("Metal1.pin",) + box)
                    labels.append((placed.pin, placed.x, (rect.y0 + rect.y1) // 2))
        self.boxes = [(layer,) + tuple(self.um(value) for value in box) for layer, *box in boxes]
        self.labels = [(text, self.um(x), self.um(y)) for text, x, y in labels]
        return self

    def library(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = library.new_cell(self.cell.name)
        for layer, x0, y0, x1, y1 in self.boxes:
            number, datatype = self.layers[layer]
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        number, datatype = self.layers["Metal1.text"]
        for text, x, y in self.labels:
            top.add(gdstk.Label(text, (x, y), layer=number, texttype=datatype))
        return library

    def write(self, path):
        library = self.library()
        library.write_gds(str(path), timestamp=_EPOCH)


# fixed timestamp, so a rebuilt GDS is byte for byte the same
_EPOCH = datetime.datetime(2000, 1, 1)


def build(name, rules=None):
    return Generator(load_cell(name), rules=rules).build()


def main(argv=None):
    import argparse
    import sys

    from dehyst.layout.rules import RuleError

    parser = argparse.ArgumentParser(description="write a cell's GDS from its description")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        build(args.cell).write(args.out)
    except (LayoutError, RuleError) as error:
        print(f"generator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
