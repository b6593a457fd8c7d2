# ------------------------------------------------------------------------------
# routing.py   Metal1 wires, poly bars, pin landings and connectivity
# ------------------------------------------------------------------------------

import math

from dehyst.layout.cell import RAILS
from dehyst.layout.devices import apart, centred
from dehyst.layout.joins import Joins
from dehyst.layout.placement import REACH, ROWS


class Routing:

    def __init__(self, placement):
        self.placement = placement
        self.cell = placement.cell
        self.row = placement.row
        self.sizes = placement.sizes
        self.fail = placement.fail

    # ==========================================================================
    # Crossings
    # ==========================================================================

    def check_crossings(self):
        placement = self.placement
        metal_space = self.sizes.metal_space
        for (net, level, _), (first, last) in placement.wire_span.items():
            y0, y1 = placement.levels[level]
            for index in range(first, last + 1):
                for rect in placement.placed[index].rects:
                    if rect.layer == "Metal1" and rect.net != net and \
                            max(rect.y0 - y1, y0 - rect.y1) < metal_space:
                        self.fail(f"wire of {net} at {level} crosses {rect.net} in column {index}")

        poly_space = self.row.rule("Gat.b")
        for (net, level, _), (first, last, _) in placement.bar_span.items():
            y0, y1 = self.bar_y(level)
            for index in range(first, last + 1):
                for rect in placement.placed[index].rects:
                    if rect.layer != "GatPoly":
                        continue
                    gap = max(rect.y0 - y1, y0 - rect.y1)
                    if rect.net != net and gap < poly_space:
                        self.fail(f"poly bar of {net} at {level} crosses the gate of {rect.net} in column {index}")
                    if rect.net == net and rect.role == "pad" and 0 < gap < poly_space:
                        self.fail(f"poly bar of {net} at {level} leaves a notch beside a pad in column {index}")

    def bar_y(self, level):
        return self.sizes.pad_span(self.placement.contact_levels[level])

    # ==========================================================================
    # Connectivity
    # ==========================================================================

    def check_connections(self):
        placement = self.placement
        joins = Joins()
        find, join = joins.find, joins.join

        members = {}
        contacted = set()
        for index in range(len(placement.placed)):
            for row in ROWS:
                item = placement.item(index, row)
                if item is None or item.kind == "bare":
                    continue
                if item.kind == "contact":
                    node = ("contact", index, row)
                    members.setdefault(item.name, []).append(node)
                    find(node)
                    if item.name in RAILS:
                        join(node, ("rail", item.name))
                else:
                    node = ("finger", index, row)
                    members.setdefault(placement.gate_net(index, row), []).append(node)
                    find(node)
                    if item.at is not None:
                        contacted.add(node)
            if placement.joined(index):
                join(("finger", index, "p"), ("finger", index, "n"))
            p_item, n_item = placement.item(index, "p"), placement.item(index, "n")
            if p_item and n_item and p_item.kind == n_item.kind == "contact" and p_item.name == n_item.name:
                join(("contact", index, "p"), ("contact", index, "n"))

        # a gate contact run on to another level meets that level's Metal1 in its column
        for index in range(len(placement.placed)):
            for row in ROWS:
                item = placement.item(index, row)
                if item is None or item.kind != "finger" or item.reach is None:
                    continue
                net = placement.gate_net(index, row)
                for other in ROWS:
                    partner = placement.item(index, other)
                    if other != row and partner is not None and partner.kind == "finger" and \
                            partner.at == item.reach and placement.gate_net(index, other) == net:
                        join(("finger", index, row), ("finger", index, other))

        pins = {}
        for index, placed in enumerate(placement.placed):
            if placed.column.pin:
                pins[("pin", index)] = placed.column.pin
                find(("pin", index))

        for (net, level, _), (first, last) in placement.wire_span.items():
            anchor = ("wire", net, level, first)
            for index in range(first, last + 1):
                if placement.placed[index].column.pin == (net, level):
                    join(("pin", index), anchor)
                for row in ROWS:
                    item = placement.item(index, row)
                    if item is None or item.kind == "bare":
                        continue
                    if item.kind == "contact" and item.name == net and level in REACH[row]:
                        join(("contact", index, row), anchor)
                    if item.kind == "finger" and level in (item.at, item.reach) and \
                            placement.gate_net(index, row) == net:
                        join(("finger", index, row), anchor)
        for (net, level, _), (_, _, columns) in placement.bar_span.items():
            for index, row in columns[1:]:
                join(("finger", index, row), ("finger",) + columns[0])

        # a Metal2 line joins whatever the net has in each of its columns
        for (net, level, _), anchors in placement.jumper_span.items():
            anchor = ("metal2", net, level)
            for index in anchors:
                if placement.placed[index].column.pin == (net, level):
                    join(("pin", index), anchor)
                for row in ROWS:
                    item = placement.item(index, row)
                    if item is None or item.kind == "bare":
                        continue
                    if item.kind == "contact" and item.name == net and level in REACH[row]:
                        join(("contact", index, row), anchor)
                    if item.kind == "finger" and placement.gate_net(index, row) == net and \
                            level in (item.at, item.reach):
                        join(("finger", index, row), anchor)

        for net, nodes in sorted(members.items()):
            groups = {find(node) for node in nodes}
            if len(groups) > 1:
                self.fail(f"net {net} is drawn in {len(groups)} unconnected pieces")
            fingers = [node for node in nodes if node[0] == "finger"]
            contacts = [node for node in nodes if node[0] == "contact" or node in contacted]
            if fingers and not contacts:
                self.fail(f"gate net {net} has no contact")
        for port in self.cell.ports:
            if port not in members:
                self.fail(f"port {port} is on no device")
        for node, (net, level) in sorted(pins.items()):
            if net in members and find(node) != find(members[net][0]):
                self.fail(f"pin {net} at {level} meets no wire or Metal2 line of its net")

    # ==========================================================================
    # Shapes
    # ==========================================================================

    def wires(self):
        placement = self.placement
        boxes = []
        for (net, level, _), (first, last) in sorted(placement.wire_span.items(), key=str):
            y0, y1 = placement.levels[level]
            ends = []
            for index in (first, last):
                placed = placement.placed[index]
                for rect in placed.rects:
                    if rect.layer == "Metal1" and rect.net == net and rect.y0 <= y0 and rect.y1 >= y1:
                        ends += [placed.x + rect.dx0, placed.x + rect.dx1]
            boxes.append(("Metal1", min(ends), y0, max(ends), y1, net))
        return boxes

    def jumpers(self):
        """Metal2 lines, each past its outer vias by the end enclosure and long enough for Mn.d."""
        placement, sizes = self.placement, self.sizes
        boxes = []
        height = max(sizes.metal2_width, sizes.via + 2 * sizes.metal2_side)
        least = math.ceil(sizes.metal2_area / height - 1e-9)
        left, right = centred(sizes.via)
        for (net, level, _), anchors in sorted(placement.jumper_span.items(), key=str):
            y0, y1 = placement.levels[level]
            low = (y0 + y1) // 2 - height // 2
            x0 = placement.placed[anchors[0]].x + left - sizes.metal2_end
            x1 = placement.placed[anchors[-1]].x + right + sizes.metal2_end
            short = max(least - (x1 - x0), 0)
            x0, x1 = x0 - short // 2, x1 + short - short // 2
            boxes.append(("Metal2", x0, low, x1, low + height, net))
        return boxes

    def check_jumpers(self):
        """Metal2 lines keep Mn.b from each other, whatever their nets, unless they overlap."""
        boxes = self.jumpers()
        for position, first in enumerate(boxes):
            for second in boxes[position + 1:]:
                across = max(second[1] - first[3], first[1] - second[3])
                gap = max(second[2] - first[4], first[2] - second[4])
                if first[5] == second[5] and across < 0 and gap < 0:
                    continue
                if not apart(across, gap, self.sizes.metal2_space):
                    self.fail(f"Metal2 of {first[5]} runs {self.row.um(max(across, gap))} um from {second[5]}")
        return boxes

    def bars(self):
        placement = self.placement
        boxes = []
        for (net, level, _), (_, _, columns) in sorted(placement.bar_span.items()):
            y0, y1 = self.bar_y(level)
            edges = []
            for index, row in columns:
                placed = placement.placed[index]
                length = placement.fingers[row][index][1]
                left, right = centred(length)
                edges += [placed.x + left, placed.x + right]
            boxes.append(("GatPoly", min(edges), y0, max(edges), y1, net))
        return boxes

    def labels(self):
        placement = self.placement
        labels, found = [], set()
        for placed in placement.placed:
            if placed.column.pin:
                net, level = placed.column.pin
                y0, y1 = placement.levels[level]
                labels.append((net, placed.x, (y0 + y1) // 2))
                found.add(net)
        for port in self.cell.ports:
            if port not in RAILS and port not in found:
                self.fail(f"port {port} has no pin")
        return labels

    def check_wires(self, rails):
        """Wires of different nets, and wires beside rails, keep the table's space."""
        wires = self.wires()
        for position, first in enumerate(wires):
            for second in wires[position + 1:] + rails:
                if first[5] == second[5]:
                    continue
                across = max(second[1] - first[3], first[1] - second[3])
                gap = max(second[2] - first[4], first[2] - second[4])
                run = min(first[3], second[3]) - max(first[1], second[1])
                width = max(min(box[3] - box[1], box[4] - box[2]) for box in (first, second))
                space = self.row.space({"Metal1"}, {"Metal1"}, False, width, max(run, 0))
                if apart(across, gap, space):
                    continue
                self.fail(f"wire of {first[5]} runs {self.row.um(max(across, gap))} um from {second[5]}")
