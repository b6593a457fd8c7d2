# ------------------------------------------------------------------------------
# generator.py   builds a cell description into GDS
# ------------------------------------------------------------------------------

import importlib

from dehyst.layout import writer
from dehyst.layout.cell import RAILS
from dehyst.layout.devices import centred
from dehyst.layout.placement import ROWS, LayoutError, Placement
from dehyst.layout.routing import Routing
from dehyst.layout.row import Row
from dehyst.layout.rules import RuleError

__all__ = ["Generator", "LayoutError", "build", "load_cell"]


def load_cell(name):
    return importlib.import_module(f"dehyst.cells.{name}").cell


class Generator:

    def __init__(self, cell, rules=None, layers=None, row=None):
        self.cell = cell
        self.row = row or Row(rules=rules, layers=layers)

    def units(self, value, name):
        return self.row.units(value, name)

    def build(self):
        placement = Placement(self.cell, self.row).run()
        routing = Routing(placement)
        routing.check_crossings()
        routing.check_connections()
        self.placement = placement
        self.placed = placement.placed
        self.levels = placement.levels

        self.width = self.units(self.row.template.width(self.row.um(placement.span)), "cell width")

        shapes = []
        for placed in placement.placed:
            for rect in placed.rects:
                shapes.append((rect.layer, placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1, rect.net))
        shapes += routing.wires()
        shapes += routing.bars()
        for row in ROWS:
            shapes += self.activ_joins(placement, row)
        template = writer.template_boxes(self.row, self.width)
        rails = [shape for shape in template if shape[0] == "Metal1"]
        shapes += template
        routing.check_wires(rails)
        labels = routing.labels()

        # every signal port's Metal1 is its pin, as are the rails
        signals = [port for port in self.cell.ports if port not in RAILS]
        pins = rails + [shape for shape in shapes if shape[0] == "Metal1" and shape[5] in signals]
        shapes += [("Metal1.pin",) + shape[1:] for shape in pins]
        labels += [(shape[5], self.width // 2, (shape[2] + shape[4]) // 2) for shape in rails]
        self.shapes = shapes
        self.boxes = [(layer, x0, y0, x1, y1) for layer, x0, y0, x1, y1, _ in shapes]
        self.labels = labels
        return self

    @staticmethod
    def activ_joins(placement, row):
        """Activ between neighbouring columns of an island.

        A join is as tall as the narrower column. Where a contact column is
        taller than the finger beside it, its height runs on to Gat.d from
        that finger, so the step sits at the rule.
        """
        boxes = []
        done = set()
        keep = placement.sizes.poly_to_activ
        for index in sorted(placement.island_of[row]):
            island = placement.island_of[row][index]
            if island.key in done:
                continue
            done.add(island.key)
            for left, right in zip(island.columns, island.columns[1:]):
                spans = placement.activ_y[row]
                low = max(spans[left][0], spans[right][0])
                high = min(spans[left][1], spans[right][1])
                x0, x1 = placement.placed[left].x, placement.placed[right].x
                boxes.append(("Activ", x0, low, x1, high, island.key))
                for wide, narrow, sense in ((left, right, 1), (right, left, -1)):
                    if narrow not in placement.fingers[row] or wide in placement.fingers[row]:
                        continue
                    if spans[wide][1] - spans[wide][0] <= spans[narrow][1] - spans[narrow][0]:
                        continue
                    edge = centred(placement.fingers[row][narrow][1])[0 if sense == 1 else 1]
                    reach = placement.placed[narrow].x + edge - sense * keep
                    start = placement.placed[wide].x
                    boxes.append(("Activ", min(start, reach), spans[wide][0], max(start, reach), spans[wide][1],
                                  island.key))
        return boxes

    def write(self, path):
        writer.write(self.cell.name, self.row, self.boxes, self.labels, path)


def build(name, rules=None):
    return Generator(load_cell(name), rules=rules).build()


def main(argv=None):
    import argparse
    import sys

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
