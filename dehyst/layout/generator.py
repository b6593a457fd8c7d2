# ------------------------------------------------------------------------------
# generator.py   places a cell description and writes its GDS
# ------------------------------------------------------------------------------

import datetime
import importlib
from dataclasses import dataclass, field

import gdstk

from dehyst.layout.cell import RAILS
from dehyst.layout.devices import EPSILON, DeviceRules, Rect
from dehyst.layout.rules import Rules, read_layers
from dehyst.layout.template import HEIGHT, Template

ROWS = ("p", "n")


class LayoutError(Exception):
    pass


def snap(value, grid):
    return round(round(value / grid) * grid, 4)


def load_cell(name):
    return importlib.import_module(f"dehyst.cells.{name}").cell


@dataclass
class Island:
    row: str
    columns: list
    y0: float = 0.0
    y1: float = 0.0


@dataclass
class Placed:
    column: object
    rects: list = field(default_factory=list)
    x: float = 0.0
    pin: object = None


class Generator:

    def __init__(self, cell, rules=None, layers=None):
        self.cell = cell
        self.rules = rules or Rules()
        self.layers = layers or read_layers()
        self.template = Template(self.rules)
        self.d = DeviceRules(self.rules)
        self.placed = [Placed(column) for column in cell.sticks]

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
        widths = {self.device(getattr(self.placed[index].column, row), row).w
                  for index in island.columns if self.placed[index].column.kind == "gate"}
        if len(widths) != 1:
            raise LayoutError(f"{self.cell.name}: {row} island needs one device width, has {sorted(widths)}")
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
        n_top = self.template.n_band_bottom + max(
            widths[id(island)] for island in self.row_islands["n"])
        p_bottom = self.template.p_band_top - max(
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
        if n_strap_bottom < self.template.n_strap_floor - EPSILON:
            raise LayoutError(f"{self.cell.name}: N strap too near the VSS rail")
        if p_strap_top > self.template.p_strap_ceiling + EPSILON:
            raise LayoutError(f"{self.cell.name}: P strap too near the VDD rail")

        width, space = self.d.metal_width, self.d.metal_space
        lower0 = n_strap_top + space
        upper1 = p_strap_bottom - space
        middle0 = (lower0 + upper1 - width) / 2
        if middle0 - (lower0 + width) < space - EPSILON:
            raise LayoutError(f"{self.cell.name}: the gap between the rows holds no three tracks")
        self.track_y = {
            "lower": (lower0, lower0 + width),
            "middle": (middle0, middle0 + width),
            "upper": (upper1 - width, upper1),
        }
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
        half = self.d.contact / 2
        spans = {row: self.straps[row].get(index) for row in ROWS}
        nets = {row: getattr(column, row) for row in ROWS}
        joined = (spans["p"] and spans["n"] and nets["p"] == nets["n"] and nets["p"] not in RAILS)
        if joined:
            rects.append(Rect("Metal1", -half, spans["n"][0], half, spans["p"][1], nets["p"]))
        for row in ROWS:
            if not spans[row] or joined:
                continue
            net = nets[row]
            y0, y1 = spans[row]
            if net == "VDD":
                y1 = HEIGHT
            elif net == "VSS":
                y0 = 0.0
            elif net in self.cell.tracks:
                track = self.track_y[self.cell.tracks[net]]
                if row == "n":
                    y1 = max(y1, track[1])
                else:
                    y0 = min(y0, track[0])
            rects.append(Rect("Metal1", -half, y0, half, y1, net))
        return rects

    def shapes(self):
        d = self.d
        middle = self.track_y["middle"]
        centre = (middle[0] + middle[1]) / 2
        pad = d.pad / 2
        half = d.contact / 2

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
                lengths = {device.l for device in devices.values() if device}
                if len(lengths) != 1:
                    raise LayoutError(f"{self.cell.name}: one gate column with two lengths")
                length = lengths.pop()
                low = (self.island_of["n"][index].y0 - d.endcap if devices["n"] else centre - pad)
                high = (self.island_of["p"][index].y1 + d.endcap if devices["p"] else centre + pad)
                rects.append(d.finger(length, low, high, net))
                rects.append(Rect("GatPoly", -pad, centre - pad, pad, centre + pad, net))
            elif column.kind in ("pin", "cut") and column.contact:
                net = column.contact
                rects.append(Rect("GatPoly", -pad, centre - pad, pad, centre + pad, net))
                rects.append(Rect("Cont", -half, centre - half, half, centre + half))
                if column.kind == "pin":
                    lower, upper = self.track_y["lower"], self.track_y["upper"]
                    rects.append(Rect("Metal1", -half, lower[0], half, upper[1], net))
                    placed.pin = net
                else:
                    if self.cell.tracks.get(net) != "middle":
                        raise LayoutError(f"{self.cell.name}: gate contact for {net} needs the middle track")
                    end = half + d.metal_end
                    rects.append(Rect("Metal1", -end, middle[0], end, middle[1], net))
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
            length = self.device(getattr(column, row), row).l
            return (-length / 2, length / 2, island.y0, island.y1)
        reach = self.d.activ_past_contact
        left = -reach if index == island.columns[0] else 0.0
        right = reach if index == island.columns[-1] else 0.0
        return (left, right, island.y0, island.y1)

    def pitch(self, left, right):
        """Least distance between two adjacent columns of one island."""
        d = self.d
        need = 0.0
        for row in ROWS:
            if self.island_of[row].get(left) is not self.island_of[row].get(right) or \
                    self.island_of[row].get(left) is None:
                continue
            kinds = (self.placed[left].column.kind, self.placed[right].column.kind)
            if "gate" in kinds:
                gate_index = left if kinds[0] == "gate" else right
                length = self.device(getattr(self.placed[gate_index].column, row), row).l
                need = max(need, d.contact_to_gate_centre(length))
        return need

    @staticmethod
    def apart(first, second, space):
        """Least x step that keeps rectangle second right of first by space, or None."""
        if second.y0 >= first.y1 + space - EPSILON or first.y0 >= second.y1 + space - EPSILON:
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
        left = right = 0.0
        for rect in self.placed[index].rects:
            space = {"Metal1": d.metal_space, "GatPoly": d.poly_space}.get(rect.layer, 0.0)
            left = max(left, -rect.dx0 + space / 2)
            right = max(right, rect.dx1 + space / 2)
        for row in ROWS:
            extent = self.activ_extent(index, row)
            if extent:
                left = max(left, -extent[0] + d.activ_space / 2)
                right = max(right, extent[1] + d.activ_space / 2)
        return left, right

    def horizontal(self):
        for index, placed in enumerate(self.placed):
            x = self.edge_reach(index)[0]
            for earlier in range(index):
                x = max(x, self.placed[earlier].x + self.step(earlier, index))
            if placed.pin:
                x = self.template.on_pin_grid(x - EPSILON)
            placed.x = snap(x, self.rules["grid"])
        span = max(placed.x + self.edge_reach(index)[1] for index, placed in enumerate(self.placed))
        self.width = self.template.width(span)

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
                    if rect.layer == "Metal1" and rect.net == net and rect.y0 <= y0 + EPSILON and rect.y1 >= y1 - EPSILON:
                        ends += [placed.x + rect.dx0, placed.x + rect.dx1]
            if len(ends) < 4:
                raise LayoutError(f"{self.cell.name}: net {net} reaches its {track} track only once")
            x0, x1 = min(ends), max(ends)
            for placed in self.placed:
                for rect in placed.rects:
                    inside = placed.x + rect.dx1 > x0 - d.metal_space and placed.x + rect.dx0 < x1 + d.metal_space
                    near = rect.y1 > y0 - d.metal_space + EPSILON and rect.y0 < y1 + d.metal_space - EPSILON
                    if rect.layer == "Metal1" and rect.net != net and inside and near:
                        raise LayoutError(f"{self.cell.name}: {net} track crosses {rect.net}")
            shapes.append(("Metal1", x0, y0, x1, y1))

        middle = self.track_y["middle"]
        centre = (middle[0] + middle[1]) / 2
        pad = d.pad / 2
        for net in sorted({column.contact for column in self.cell.sticks if column.contact}):
            xs = []
            for placed in self.placed:
                if placed.column.contact == net or (placed.column.kind == "gate" and self.gate_net(placed.column) == net):
                    xs.append(placed.x)
            x0, x1 = min(xs), max(xs)
            for placed in self.placed:
                if placed.column.kind == "gate" and x0 < placed.x < x1 and self.gate_net(placed.column) != net:
                    raise LayoutError(f"{self.cell.name}: {net} poly crosses the gate of {self.gate_net(placed.column)}")
            shapes.append(("GatPoly", x0 - pad, centre - pad, x1 + pad, centre + pad))
        gate_nets = {self.gate_net(column) for column in self.cell.sticks if column.kind == "gate"}
        for net in gate_nets - {column.contact for column in self.cell.sticks if column.contact}:
            raise LayoutError(f"{self.cell.name}: gate net {net} has no contact")
        return shapes

    # ==========================================================================
    # Assembly
    # ==========================================================================

    def build(self):
        self.vertical()
        self.shapes()
        self.horizontal()
        boxes = []
        for placed in self.placed:
            for rect in placed.rects:
                boxes.append((rect.layer, placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1))
        boxes += self.routes()
        for row in ROWS:
            for island in self.row_islands[row]:
                first, last = island.columns[0], island.columns[-1]
                reach = self.d.activ_past_contact
                boxes.append(("Activ", self.placed[first].x - reach, island.y0,
                              self.placed[last].x + reach, island.y1))

        template = self.template
        width = self.width
        for box in template.rails(width).values():
            boxes.append(("Metal1", box.x0, box.y0, box.x1, box.y1))
            boxes.append(("Metal1.pin", box.x0, box.y0, box.x1, box.y1))
        for box in template.taps(width).values():
            boxes.append(("Activ", box.x0, box.y0, box.x1, box.y1))
        for box in template.tap_contacts(width):
            boxes.append(("Cont", box.x0, box.y0, box.x1, box.y1))
        for box in template.psd(width):
            boxes.append(("pSD", box.x0, box.y0, box.x1, box.y1))
        for layer, box in (("NWell", template.nwell(width)), ("prBoundary", template.boundary(width))):
            boxes.append((layer, box.x0, box.y0, box.x1, box.y1))

        labels = [("VDD", width / 2, HEIGHT), ("VSS", width / 2, 0.0)]
        for placed in self.placed:
            if not placed.pin:
                continue
            for rect in placed.rects:
                if rect.layer == "Metal1" and rect.net == placed.pin:
                    box = (placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1)
                    boxes.append(("Metal1.pin",) + box)
                    labels.append((placed.pin, placed.x, (rect.y0 + rect.y1) / 2))
        grid = self.rules["grid"]
        self.boxes = [(layer,) + tuple(snap(value, grid) for value in box) for layer, *box in boxes]
        self.labels = [(text, snap(x, grid), snap(y, grid)) for text, x, y in labels]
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
