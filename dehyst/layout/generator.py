# ------------------------------------------------------------------------------
# generator.py   builds a cell description into GDS
# ------------------------------------------------------------------------------

import importlib

from dehyst.layout import writer
from dehyst.layout.cell import RAILS
from dehyst.layout.placement import ROWS, LayoutError, Placement
from dehyst.layout.routing import Routing
from dehyst.layout.row import Row
from dehyst.layout.rules import RuleError
from dehyst.layout.switches import SwitchError, check

__all__ = ["Generator", "LayoutError", "SwitchError", "build", "load_cell"]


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

        self.width = self.units(self.row.template.width(self.row.um(placement.span)), "cell width")

        shapes = []
        for placed in placement.placed:
            for rect in placed.rects:
                shapes.append((rect.layer, placed.x + rect.dx0, rect.y0, placed.x + rect.dx1, rect.y1, rect.net))
        shapes += routing.wires()
        shapes += routing.bars()
        shapes += routing.check_jumpers()
        for row in ROWS:
            shapes += placement.activ_joins(row)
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

    def write(self, path):
        writer.write(self.cell.name, self.row, self.boxes, self.labels, path)


# a library cell must do what its functions and selectors say before it is drawn
def build(name, rules=None):
    cell = load_cell(name)
    check(cell)
    return Generator(cell, rules=rules).build()


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="write a cell's GDS from its description")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        build(args.cell).write(args.out)
    except (LayoutError, RuleError, SwitchError) as error:
        print(f"generator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
