# ------------------------------------------------------------------------------
# placement.py   levels, column shapes and left-to-right compaction
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

from dehyst.layout.cell import GAP, LEVELS, RAILS
from dehyst.layout.devices import DeviceRules, Rect, apart, centred, least_across
from dehyst.layout.rules import RuleError

ROWS = ("p", "n")
REACH = {"p": ("p_edge",) + GAP, "n": ("n_edge",) + GAP}


class LayoutError(Exception):
    pass


def touches(first, second):
    """Two spans that overlap or meet."""
    return first[0] <= second[1] and second[0] <= first[1]


def abut(first, second):
    """Two boxes that overlap or share a length of edge, not just a corner."""
    across = min(first.dx1, second.dx1) - max(first.dx0, second.dx0)
    along = min(first.y1, second.y1) - max(first.y0, second.y0)
    return across >= 0 and along >= 0 and (across > 0 or along > 0)


def union_area(rects):
    """Area covered by boxes, each counted once."""
    xs = sorted({edge for rect in rects for edge in (rect.dx0, rect.dx1)})
    total = 0
    for x0, x1 in zip(xs, xs[1:]):
        spans = sorted((rect.y0, rect.y1) for rect in rects if rect.dx0 <= x0 and rect.dx1 >= x1)
        covered, top = 0, None
        for y0, y1 in spans:
            if top is None or y0 > top:
                covered += y1 - y0
                top = y1
            elif y1 > top:
                covered += y1 - top
                top = y1
        total += covered * (x1 - x0)
    return total


@dataclass
class Island:
    row: str
    columns: list
    key: str = ""


@dataclass
class Placed:
    column: object
    rects: list = field(default_factory=list)
    x: int = 0


class Placement:

    def __init__(self, cell, row):
        self.cell = cell
        self.row = row
        self.sizes = DeviceRules(row)
        self.placed = [Placed(column) for column in cell.sticks]

    def fail(self, message):
        raise LayoutError(f"{self.cell.name}: {message}")

    def item(self, index, row):
        return self.placed[index].column.item(row)

    # ==========================================================================
    # Devices and islands
    # ==========================================================================

    def device(self, name, row):
        device = self.cell.devices.get(name)
        if device is None:
            self.fail(f"device {name} is not described")
        if device.row != row:
            self.fail(f"device {name} is in the wrong row")
        return device

    def size(self, device, name, value):
        try:
            return self.row.units(value, f"{self.cell.name}: {device.name} {name}")
        except RuleError as error:
            raise LayoutError(str(error)) from None

    def finger_size(self, index, row):
        device = self.device(self.item(index, row).name, row)
        if device.ng < 1:
            self.fail(f"{device.name} has {device.ng} fingers")
        width = self.size(device, "W", device.w)
        if width % device.ng:
            self.fail(f"{device.name} W of {device.w} um does not split into {device.ng} fingers on the grid")
        length = self.size(device, "L", device.l)

        # a finger's Activ is W / ng tall and its poly L wide
        if width // device.ng < self.row.rule("Act.a"):
            self.fail(f"{device.name} finger of {self.row.um(width // device.ng)} um is narrower than "
                      f"Act.a ({self.row.rules['Act.a']} um)")
        if length < self.row.rule("Gat.a"):
            self.fail(f"{device.name} L of {device.l} um is shorter than Gat.a ({self.row.rules['Gat.a']} um)")
        return width // device.ng, length

    def islands(self, row):
        islands, current = [], []
        for index in range(len(self.placed)):
            column = self.placed[index].column
            if column.pin or column.cut not in (None, row):
                continue
            if self.item(index, row) is None:
                if current:
                    islands.append(current)
                current = []
            else:
                current.append(index)
        if current:
            islands.append(current)

        result = []
        for number, columns in enumerate(islands):
            kinds = [self.item(index, row).kind for index in columns]
            if kinds[0] != "contact" or kinds[-1] != "contact":
                self.fail(f"{row} island must start and end on a contacted diffusion")
            for left, right in zip(kinds, kinds[1:]):
                if left == right == "finger":
                    self.fail("gates with no diffusion between")
                if "finger" not in (left, right):
                    self.fail(f"{row} diffusion columns touch with no gate between; put a cut() between islands")
            result.append(Island(row, columns, f"{row} island {number}"))
        return result

    def diffusion_nets(self, island):
        """Net of each diffusion column; '.' takes the terminal its two fingers share."""
        nets = {}
        row = island.row
        for position, index in enumerate(island.columns):
            item = self.item(index, row)
            if item.kind == "contact":
                nets[index] = item.name
            elif item.kind == "bare":
                left, right = (self.device(self.item(island.columns[position + step], row).name, row)
                               for step in (-1, 1))
                shared = {left.drain, left.source} & {right.drain, right.source}
                if len(shared) != 1:
                    self.fail(f"{left.name} and {right.name} share {sorted(shared)} at the bare column {index}")
                nets[index] = shared.pop()
        return nets

    def check_terminals(self, island, nets):
        row = island.row
        for position, index in enumerate(island.columns):
            item = self.item(index, row)
            if item.kind != "finger":
                continue
            device = self.device(item.name, row)
            left = nets[island.columns[position - 1]]
            right = nets[island.columns[position + 1]]
            if {left, right} != {device.drain, device.source}:
                self.fail(f"{device.name} sits between {left} and {right}, not {device.drain} and {device.source}")

    def check_fingers(self):
        counts = {}
        for index in range(len(self.placed)):
            for row in ROWS:
                item = self.item(index, row)
                if item is not None and item.kind == "finger":
                    counts[item.name] = counts.get(item.name, 0) + 1
        for name, device in self.cell.devices.items():
            if counts.get(name, 0) != device.ng:
                self.fail(f"{name} has {counts.get(name, 0)} fingers drawn and ng={device.ng}")

    def gate_net(self, index, row):
        item = self.item(index, row)
        if item is None or item.kind != "finger":
            return None
        return self.device(item.name, row).gate

    def joined(self, index):
        """P and N fingers of one column on one net share one poly line."""
        nets = [self.gate_net(index, row) for row in ROWS]
        return nets[0] is not None and nets[0] == nets[1] and not self.placed[index].column.split

    # ==========================================================================
    # Vertical geometry
    # ==========================================================================

    def vertical(self):
        sizes, row = self.sizes, self.row
        self.check_fingers()
        self.island_of = {name: {} for name in ROWS}
        self.nets = {name: {} for name in ROWS}
        self.heights = {name: {} for name in ROWS}
        self.fingers = {name: {} for name in ROWS}
        for name in ROWS:
            for island in self.islands(name):
                nets = self.diffusion_nets(island)
                self.check_terminals(island, nets)
                self.nets[name].update(nets)
                for index in island.columns:
                    self.island_of[name][index] = island
                    if self.item(index, name).kind == "finger":
                        self.fingers[name][index] = self.finger_size(index, name)
                for position, index in enumerate(island.columns):
                    if index in self.fingers[name]:
                        self.heights[name][index] = self.fingers[name][index][0]
                        continue
                    around = [self.fingers[name][other][0] for other in
                              island.columns[max(position - 1, 0):position + 2] if other in self.fingers[name]]
                    if not around:
                        self.fail(f"{name} diffusion in column {index} has no gate beside it")
                    if self.item(index, name).kind == "bare" and len(set(around)) > 1:
                        self.fail(f"fingers of unequal width meet at the bare column {index}")
                    self.heights[name][index] = max(around)

        for name in ROWS:
            if not self.heights[name]:
                self.fail(f"no {name} devices")
        self.spans()
        self.n_top = row.n_band_bottom + max(self.heights["n"].values())
        self.p_bottom = row.p_band_top - max(self.heights["p"].values())
        self.settle_rows()

    def place_rows(self):
        """Activ of both rows and every level, from the rows' gap edges."""
        sizes, row = self.sizes, self.row
        self.activ_y = {
            "n": {index: (self.n_top - height, self.n_top) for index, height in self.heights["n"].items()},
            "p": {index: (self.p_bottom, self.p_bottom + height) for index, height in self.heights["p"].items()},
        }

        # gate contacts keep Cnt.e, and their pads Gat.d, from the widest Activ
        keep = max(sizes.contact_to_activ, sizes.poly_to_activ + sizes.poly_enclosure)
        low = self.n_top + keep
        high = self.p_bottom - keep - sizes.contact
        middle = (low + high) // 2
        self.contact_levels = {
            "low": (low, low + sizes.contact),
            "mid": (middle, middle + sizes.contact),
            "high": (high, high + sizes.contact),
        }

        # bridges run beside a rail for longer than the M1.e run
        wide = 2 * row.rail_half
        beside = row.space({"Metal1"}, {"Metal1"}, False, wide, row.height)
        metal = max(sizes.metal_width, sizes.contact)
        self.levels = {level: (span[0] - sizes.metal_end, span[1] + sizes.metal_end)
                       for level, span in self.contact_levels.items()}
        self.levels["p_edge"] = (row.height - row.rail_half - beside - metal, row.height - row.rail_half - beside)
        self.levels["n_edge"] = (row.rail_half + beside, row.rail_half + beside + metal)

    def settle_rows(self):
        """Move each row toward the gap until every contact column holds a contact.

        Bridges and the strap floor and ceiling sit at fixed heights beside the
        rails, so a band edge moved toward its rail (by a lower pSD.j, say) can
        shrink a window they bound below one contact.
        """
        for _ in range(self.row.height):
            self.place_rows()
            if self.contact_levels["high"][0] < self.contact_levels["low"][0]:
                self.fail("the gap between the rows holds no gate contact")
            short = {name: 0 for name in ROWS}
            for name in ROWS:
                for index in self.nets[name]:
                    if self.item(index, name).kind != "contact":
                        continue
                    y0, y1, held = self.contact_bounds(index, name)
                    if held:
                        short[name] = max(short[name], self.sizes.contact - (y1 - y0))
            if not any(short.values()):
                return
            self.n_top += short["n"]
            self.p_bottom -= short["p"]
        self.fail("the rows' contact windows do not settle")

    # ==========================================================================
    # Routing intent by column
    # ==========================================================================

    def contacts_of(self, net):
        return [(index, row) for row in ROWS for index, item_net in sorted(self.nets[row].items())
                if item_net == net and self.item(index, row).kind == "contact"]

    def gate_contacts(self):
        """(index, row, net, level) of every gate contact."""
        found = []
        for index in range(len(self.placed)):
            for row in ROWS:
                item = self.item(index, row)
                if item is not None and item.kind == "finger" and item.at is not None:
                    if item.at not in GAP:
                        self.fail(f"gate contact of {item.name} at {item.at!r}, not one of {list(GAP)}")
                    found.append((index, row, self.gate_net(index, row), item.at))
        return found

    def spans(self):
        self.wire_span = {}
        gate_contacts = self.gate_contacts()
        for net, level, devices in self.cell.wires:
            if level not in LEVELS:
                self.fail(f"wire of {net} at unknown level {level!r}")
            if (net, level, devices) in self.wire_span:
                self.fail(f"two wires of {net} at {level}")
            if devices is None:
                columns = {index for index, row in self.contacts_of(net) if level in REACH[row]}
                columns |= {index for index, _, gate, at in gate_contacts if gate == net and at == level}
                columns |= {index for index, placed in enumerate(self.placed) if placed.column.pin == (net, level)}
            else:
                columns = self.device_columns(net, level, devices, gate_contacts)
                columns |= {index for index, placed in enumerate(self.placed) if placed.column.pin == (net, level)}
            columns |= self.runs_to(net, level, devices)
            if len(columns) < 2:
                self.fail(f"wire of {net} at {level} reaches fewer than two columns")
            self.wire_span[(net, level, devices)] = (min(columns), max(columns))

        self.bar_span = {}
        for net, level, devices in self.cell.bars:
            if level not in GAP:
                self.fail(f"poly bar of {net} at {level!r}, not one of {list(GAP)}")
            columns = []
            for index in range(len(self.placed)):
                for row in ROWS:
                    item = self.item(index, row)
                    if item is not None and item.kind == "finger" and item.name in devices:
                        if self.gate_net(index, row) != net:
                            self.fail(f"poly bar of {net} joins {item.name}, whose gate is not {net}")
                        columns.append((index, row))
            if len({index for index, _ in columns}) < 2:
                self.fail(f"poly bar of {net} joins fewer than two columns")
            self.bar_span[(net, level, devices)] = (min(columns)[0], max(columns)[0], columns)

        self.jumper_span = {}
        for net, level, devices in self.cell.jumpers:
            if level not in GAP:
                self.fail(f"Metal2 of {net} at {level!r}, not one of {list(GAP)}")
            if any(key[:2] == (net, level) for key in self.jumper_span):
                self.fail(f"two Metal2 lines of {net} at {level}")
            anchors = self.jumper_anchors(net, level, devices, gate_contacts)
            if len(anchors) < 2:
                self.fail(f"Metal2 of {net} at {level} reaches fewer than two columns")
            self.jumper_span[(net, level, devices)] = anchors

    def jumper_anchors(self, net, level, devices, gate_contacts):
        """Columns where a Metal2 line takes a Via1: contacts, gate contacts, runs and lone pins at its level."""
        if devices is None:
            columns = {index for index, row in self.contacts_of(net) if level in REACH[row]}
            columns |= {index for index, _, gate, at in gate_contacts if gate == net and at == level}
        else:
            columns = self.device_columns(net, level, devices, gate_contacts)
        if not any((wire_net, wire_level) == (net, level) for wire_net, wire_level, _ in self.cell.wires):
            columns |= {index for index, placed in enumerate(self.placed) if placed.column.pin == (net, level)}
        return sorted(columns | self.runs_to(net, level, devices))

    def runs_to(self, net, level, devices):
        """Columns whose gate contact of the net runs on to the level."""
        columns = set()
        for index in range(len(self.placed)):
            for row in ROWS:
                item = self.item(index, row)
                if item is None or item.kind != "finger" or item.reach != level:
                    continue
                if self.gate_net(index, row) == net and (devices is None or item.name in devices):
                    columns.add(index)
        return columns
    def device_columns(self, net, level, devices, gate_contacts):
        """Columns where the named devices meet the net at a level."""
        columns = set()
        for name in devices:
            if name not in self.cell.devices:
                self.fail(f"wire of {net} names device {name}, which is not described")
        for row in ROWS:
            for index, island in self.island_of[row].items():
                item = self.item(index, row)
                if item.kind != "finger" or item.name not in devices:
                    continue
                position = island.columns.index(index)
                for other in (island.columns[position - 1], island.columns[position + 1]):
                    if self.item(other, row).kind == "contact" and self.nets[row][other] == net \
                            and level in REACH[row]:
                        columns.add(other)
        columns |= {index for index, row, gate, at in gate_contacts
                    if gate == net and at == level and self.item(index, row).name in devices}
        return columns

    def crossing(self, index, row, level):
        """Another net's wire at this level passes over this contact."""
        net = self.nets[row][index]
        for (wire_net, wire_level, _), (first, last) in self.wire_span.items():
            if wire_level == level and wire_net != net and first <= index <= last:
                return wire_net
        return None

    # ==========================================================================
    # Column shapes
    # ==========================================================================

    def contact_bounds(self, index, row):
        """Contact window of a diffusion column, and whether a bound fixed beside the rail cuts it."""
        sizes = self.sizes
        y0, y1 = self.activ_y[row][index]
        y0, y1 = y0 + sizes.activ_enclosure, y1 - sizes.activ_enclosure
        keep = sizes.metal_space + sizes.metal_end
        for level in GAP:
            if self.crossing(index, row, level):
                if row == "p":
                    y0 = max(y0, self.levels[level][1] + keep)
                else:
                    y1 = min(y1, self.levels[level][0] - keep)
        net = self.nets[row][index]
        if row == "p":
            rail_side = [self.row.p_strap_ceiling - sizes.metal_end] if net != "VDD" else []
            if self.crossing(index, row, "p_edge"):
                rail_side.append(self.levels["p_edge"][0] - keep)
            bound = min(rail_side, default=y1)
            return y0, min(y1, bound), bound < y1
        rail_side = [self.row.n_strap_floor + sizes.metal_end] if net != "VSS" else []
        if self.crossing(index, row, "n_edge"):
            rail_side.append(self.levels["n_edge"][1] + keep)
        bound = max(rail_side, default=y0)
        return max(y0, bound), y1, bound > y0

    def contact_window(self, index, row):
        y0, y1, _ = self.contact_bounds(index, row)
        rows = self.sizes.contact_rows(y0, y1, "high" if row == "p" else "low")
        if not rows:
            self.fail(f"{row} diffusion of {self.nets[row][index]} in column {index} has no room for a contact")
        return rows

    def strap(self, index, row, rows):
        y0, y1 = self.sizes.strap_span(rows)
        net = self.nets[row][index]
        if net == "VDD":
            return y0, self.row.height
        if net == "VSS":
            return 0, y1
        for (wire_net, level, _), (first, last) in self.wire_span.items():
            if wire_net == net and first <= index <= last and level in REACH[row]:
                y0, y1 = min(y0, self.levels[level][0]), max(y1, self.levels[level][1])
        for (jumper_net, level, _), anchors in self.jumper_span.items():
            if jumper_net == net and index in anchors and level in REACH[row]:
                y0, y1 = min(y0, self.levels[level][0]), max(y1, self.levels[level][1])
        return y0, y1

    def diffusion_rects(self, index):
        rects, straps = [], {}
        left, right = self.sizes.activ_past_contact
        for row in ROWS:
            item = self.item(index, row)
            if item is None or item.kind == "finger":
                continue
            island = self.island_of[row][index].key
            y0, y1 = self.activ_y[row][index]
            rects.append(Rect("Activ", left, y0, right, y1, island))
            if item.kind == "contact":
                contacts = self.contact_window(index, row)
                rects += self.sizes.contact_rects(contacts)
                straps[row] = (item.name, self.strap(index, row, contacts))

        # one net in both rows and no wire between: one strap through the gap
        if len(straps) == 2 and straps["p"][0] == straps["n"][0] and straps["p"][0] not in RAILS:
            net = straps["p"][0]
            if not any(wire_net == net and first <= index <= last and level in GAP
                       for (wire_net, level, _), (first, last) in self.wire_span.items()) and \
                    not any(jumper_net == net and index in anchors
                            for (jumper_net, _, _), anchors in self.jumper_span.items()):
                straps = {"p": (net, (straps["n"][1][0], straps["p"][1][1]))}
        edges = self.sizes.contact_edges
        for net, (y0, y1) in straps.values():
            rects.append(Rect("Metal1", edges[0], y0, edges[1], y1, net))
        return rects

    def finger_rects(self, index):
        sizes = self.sizes
        rects = []
        joined = self.joined(index)
        for row in ROWS:
            if index not in self.fingers[row]:
                continue
            item = self.item(index, row)
            width, length = self.fingers[row][index]
            net = self.gate_net(index, row)
            island = self.island_of[row][index].key
            a0, a1 = self.activ_y[row][index]
            left, right = centred(length)
            rects.append(Rect("Activ", left, a0, right, a1, island))
            rects.append(Rect("GatPoly", left, a0, right, a1, net, "channel", island))

            # outer end cap, then inward to the partner, pad or bar
            if row == "p":
                rects.append(Rect("GatPoly", left, a1, right, a1 + sizes.endcap, net, island=island))
            else:
                rects.append(Rect("GatPoly", left, a0 - sizes.endcap, right, a0, net, island=island))
            reach = [a0 - sizes.endcap] if row == "p" else [a1 + sizes.endcap]
            if joined:
                reach.append((self.n_top + self.p_bottom) // 2)
            if item.at is not None:
                reach += sizes.pad_span(self.contact_levels[item.at])
                rects += sizes.gate_contact(self.contact_levels[item.at], length, net)
            if item.reach is not None:
                if item.at is None or item.reach not in GAP:
                    self.fail(f"{item.name} runs its gate contact on to {item.reach!r} "
                              f"from {item.at!r}; both must be gap levels")
                spans = [self.levels[item.at], self.levels[item.reach]]
                left_edge, right_edge = sizes.contact_edges
                rects.append(Rect("Metal1", left_edge, min(low for low, _ in spans),
                                  right_edge, max(high for _, high in spans), net))
            for (_, level, _), (_, _, members) in self.bar_span.items():
                if (index, row) in members:
                    reach += sizes.pad_span(self.contact_levels[level])
            if row == "p":
                rects.append(Rect("GatPoly", left, min(reach), right, a0, net, island=island))
            else:
                rects.append(Rect("GatPoly", left, a1, right, max(reach), net, island=island))
        return rects

    def pin_rects(self, index):
        net, level = self.placed[index].column.pin
        if net not in self.cell.ports or net in RAILS:
            self.fail(f"pin {net} is not a signal port")
        if level not in self.levels:
            self.fail(f"pin {net} at unknown level {level!r}")
        y0, y1 = self.levels[level]
        rects = []

        # a pin that no wire reaches takes its Metal2 line's Via1 in the landing
        if any(index in anchors for (jumper_net, _, _), anchors in self.jumper_span.items() if jumper_net == net):
            sizes = self.sizes
            low = (y0 + y1) // 2 - sizes.via // 2
            y0, y1 = min(y0, low - sizes.via_side), max(y1, low + sizes.via + sizes.via_side)
            left, right = centred(sizes.via)
            rects.append(Rect("Via1", left, low, right, low + sizes.via, net))
        left, right = centred(self.landing_width(y1 - y0))
        return [Rect("Metal1", left, y0, right, y1, net)] + rects

    def landing_width(self, height):
        """Wide enough for Via1 with its end enclosure, and for the Metal1 area rule."""
        area = self.row.rules["M1.d"] / self.row.grid ** 2
        return max(self.sizes.landing, math.ceil(area / height - 1e-9))

    def check_column(self, index, rects):
        """Shapes of one column share x, so they must clear each other in y."""
        spaces = {"Metal1": self.sizes.metal_space, "GatPoly": self.row.rule("Gat.b")}
        for layer, space in spaces.items():
            shapes = [rect for rect in rects if rect.layer == layer]
            for position, first in enumerate(shapes):
                for second in shapes[position + 1:]:
                    if max(first.dx0, second.dx0) >= min(first.dx1, second.dx1) + space:
                        continue
                    gap = max(second.y0 - first.y1, first.y0 - second.y1)
                    if first.net != second.net and gap < space:
                        self.fail(f"{layer} of {first.net} and {second.net} meet in column {index}")
                    wide = layer == "Metal1" or first.role == second.role == "pad"
                    if first.net == second.net and wide and 0 < gap < space:
                        self.fail(f"{layer} of {first.net} leaves a notch in column {index}")

    def via_rects(self, index, others=()):
        """Metal1 landing and Via1 of every Metal2 line that stops at this column."""
        sizes = self.sizes
        rects = []
        for (net, level, _), anchors in sorted(self.jumper_span.items(), key=str):
            if index not in anchors:
                continue
            y0, y1 = self.levels[level]
            middle = (y0 + y1) // 2
            left, right = centred(sizes.via + 2 * sizes.via_side)
            low = middle - (sizes.via + 2 * sizes.via_end) // 2
            landing = Rect("Metal1", left, min(y0, low), right, max(y1, low + sizes.via + 2 * sizes.via_end), net)
            rects.append(self.hold_area(index, landing, others))
            low = middle - sizes.via // 2
            left, right = centred(sizes.via)
            rects.append(Rect("Via1", left, low, right, low + sizes.via, net))
        return rects

    def hold_area(self, index, landing, others):
        """Widen a landing that no wire joins until its Metal1 in the column holds M1.d."""
        area = self.row.rules["M1.d"] / self.row.grid ** 2
        own = [rect for rect in others if rect.layer == "Metal1" and rect.net == landing.net]
        wires = [self.levels[level] for (net, level, _), (first, last) in self.wire_span.items()
                 if net == landing.net and first <= index <= last]
        for _ in range(math.ceil(area / (landing.y1 - landing.y0))):
            joined = self.touching(landing, own)
            if any(touches((low, high), (rect.y0, rect.y1)) for low, high in wires for rect in joined):
                return landing
            if union_area(joined) >= area - 1e-9:
                return landing
            left, right = centred(landing.dx1 - landing.dx0 + 1)
            landing = replace(landing, dx0=left, dx1=right)
        return landing

    @staticmethod
    def touching(first, others):
        """first and every shape joined to it through shapes that share an edge."""
        joined, rest = [first], list(others)
        grown = True
        while grown:
            grown = False
            for rect in list(rest):
                if any(abut(rect, member) for member in joined):
                    joined.append(rect)
                    rest.remove(rect)
                    grown = True
        return joined

    def shapes(self):
        for index, placed in enumerate(self.placed):
            if placed.column.pin:
                placed.rects = self.pin_rects(index)
            else:
                rects = self.diffusion_rects(index) + self.finger_rects(index)
                placed.rects = rects + self.via_rects(index, rects)
            self.check_column(index, placed.rects)

    # ==========================================================================
    # Compaction
    # ==========================================================================

    def clearance(self, first, second):
        """Least x step from first's right edge to second's left edge, or None."""
        same = first.net is not None and first.net == second.net
        layers = {first.layer, second.layer}
        if same and layers in ({"Metal1"}, {"Activ"}):
            return None
        run = min(first.y1, second.y1) - max(first.y0, second.y0)
        width = max(first.width, second.width)
        space = self.row.space(first.kinds, second.kinds, same, width, max(run, 0))
        if space is None:
            return None
        gap = max(second.y0 - first.y1, first.y0 - second.y1)

        # a finger's end cap meets its own island's Activ only at a step
        if layers == {"GatPoly", "Activ"} and gap >= 0:
            activ, poly = (first, second) if first.layer == "Activ" else (second, first)
            if poly.role != "channel" and self.same_island(poly, activ):
                return None
        if gap >= space:
            return None
        return least_across(gap, space)

    @staticmethod
    def same_island(poly, activ):
        return poly.island is not None and poly.island == activ.net

    def step(self, earlier, later):
        need = None
        for first in self.placed[earlier].rects:
            for second in self.placed[later].rects:
                pairs = [(first, second)]
                if first.layer == second.layer == "GatPoly" and first.net == second.net:
                    span = self.shared_span(self.bar_spans(first.net), earlier, later)
                    if span:
                        pairs = self.beside(first, second, span)
                for one, other in pairs:
                    space = self.clearance(one, other)
                    if space is None:
                        continue
                    value = one.dx1 + space - other.dx0
                    need = value if need is None else max(need, value)
        return need

    def notch(self, earlier, later, x):
        """Least x at or right of x that leaves no notch between one net's Metal1."""
        space = self.sizes.metal_space
        base = self.placed[earlier].x
        moved = True
        while moved:
            moved = False
            for whole in self.placed[earlier].rects:
                for other in self.placed[later].rects:
                    if whole.layer != "Metal1" or other.layer != "Metal1" or whole.net != other.net:
                        continue
                    span = self.shared_span(self.wire_spans(whole.net), earlier, later)
                    pairs = self.beside(whole, other, span) if span else [(whole, other)]
                    for first, second in pairs:
                        across = max(x + second.dx0 - (base + first.dx1), base + first.dx0 - (x + second.dx1))
                        gap = max(second.y0 - first.y1, first.y0 - second.y1)
                        if min(across, gap) < 0 and max(across, gap) <= 0:
                            continue
                        if apart(across, gap, space):
                            continue
                        x = max(x, base + first.dx1 + least_across(gap, space) - second.dx0)
                        moved = True
        return x

    def bar_spans(self, net):
        spans = []
        for (bar_net, level, _), (start, end, _) in self.bar_span.items():
            if bar_net == net:
                spans.append((start, end, self.sizes.pad_span(self.contact_levels[level])))
        return spans

    def wire_spans(self, net):
        return [(start, end, self.levels[level])
                for (wire_net, level, _), (start, end) in self.wire_span.items() if wire_net == net]

    @staticmethod
    def shared_span(spans, earlier, later):
        for start, end, span in spans:
            if start <= earlier and later <= end:
                return span
        return None

    @staticmethod
    def beside(first, second, span):
        """Parts of two shapes of one net above and below a line that joins them.

        The line fills the space between them at its own height, so only parts
        on the same side of it can leave a notch.
        """
        pairs = []
        for low, high in ((-10 ** 9, span[0]), (span[1], 10 ** 9)):
            one = replace(first, y0=max(first.y0, low), y1=min(first.y1, high))
            other = replace(second, y0=max(second.y0, low), y1=min(second.y1, high))
            if one.y1 > one.y0 and other.y1 > other.y0:
                pairs.append((one, other))
        return pairs

    def reach(self, index):
        """How far the column's shapes, with half their spacing, reach left and right."""
        sizes = self.sizes
        halves = {"Metal1": sizes.metal_space, "GatPoly": self.row.rule("Gat.b"), "Activ": self.row.rule("Act.b")}
        left = right = 0
        for rect in self.placed[index].rects:
            half = -(-halves.get(rect.layer, 0) // 2)
            if rect.layer == "Activ" and rect.net.startswith("p island"):
                half = max(half, self.row.p_activ_inset)
            left = max(left, -rect.dx0 + half)
            right = max(right, rect.dx1 + half)
        return left, right

    def horizontal(self):
        pins = set()
        for index, placed in enumerate(self.placed):
            # stick order is left to right
            x = max(self.reach(index)[0], self.placed[index - 1].x if index else 0)
            for earlier in range(index):
                need = self.step(earlier, index)
                if need is not None:
                    x = max(x, self.placed[earlier].x + need)
            while True:
                settled = x
                for earlier in range(index):
                    x = self.notch(earlier, index, x)
                if placed.column.pin:
                    pitch = self.row.pin_pitch
                    x = max(-(-x // pitch), 1) * pitch
                    while x in pins:
                        x += pitch
                if x == settled:
                    break
            if placed.column.pin:
                pins.add(x)
            placed.x = x
        self.span = max(placed.x + self.reach(index)[1] for index, placed in enumerate(self.placed))

    def activ_joins(self, row):
        """Activ between neighbouring columns of an island.

        A join is as tall as the narrower column. Where a contact column is
        taller than the finger beside it, its height runs on to Gat.d from
        that finger, so the step sits at the rule.
        """
        boxes = []
        keep = self.sizes.poly_to_activ
        spans = self.activ_y[row]
        islands = {island.key: island for island in self.island_of[row].values()}
        for island in islands.values():
            for left, right in zip(island.columns, island.columns[1:]):
                low = max(spans[left][0], spans[right][0])
                high = min(spans[left][1], spans[right][1])
                x0, x1 = self.placed[left].x, self.placed[right].x
                boxes.append(("Activ", x0, low, x1, high, island.key))
                for wide, narrow, sense in ((left, right, 1), (right, left, -1)):
                    if narrow not in self.fingers[row] or wide in self.fingers[row]:
                        continue
                    if spans[wide][1] - spans[wide][0] <= spans[narrow][1] - spans[narrow][0]:
                        continue
                    edge = centred(self.fingers[row][narrow][1])[0 if sense == 1 else 1]
                    reach = self.placed[narrow].x + edge - sense * keep
                    start = self.placed[wide].x
                    boxes.append(("Activ", min(start, reach), spans[wide][0], max(start, reach), spans[wide][1],
                                  island.key))
        return boxes

    def run(self):
        self.vertical()
        self.shapes()
        self.horizontal()
        return self
