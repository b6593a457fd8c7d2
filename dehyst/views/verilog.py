# ------------------------------------------------------------------------------
# verilog.py   Verilog cell model written from the typical Liberty
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from dehyst.sim.logic import TOKEN, Function, LogicError

GENERATOR = "dehyst/views/verilog.py"

# grid point of the specify delays
SLEW_NS = 0.0966
LOAD_PF = 0.0234

# two-input gate primitives by truth table over (0,0), (0,1), (1,0), (1,1)
GATES = {
    (0, 0, 0, 1): "and",
    (0, 1, 1, 1): "or",
    (1, 1, 1, 0): "nand",
    (1, 0, 0, 0): "nor",
    (0, 1, 1, 0): "xor",
    (1, 0, 0, 1): "xnor",
}

VERILOG_OPERATORS = {"!": "~", "&": "&", "*": "&", "|": "|", "+": "|", "^": "^", "(": "(", ")": ")"}
CONDITION_OPERATORS = {**VERILOG_OPERATORS, "!": "!", "&": "&&", "*": "&&", "|": "||", "+": "||"}


class VerilogError(Exception):
    pass


# ==============================================================================
# Liberty reader
# ==============================================================================

LEXEME = re.compile(r'(\s+|/\*.*?\*/|\\\n)|("(?:[^"\\\n]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+)', re.S)


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    @property
    def name(self):
        return self.names[0] if self.names else ""


def tokens(text, source):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise VerilogError(f"{source} line {line}: unexpected {text[position]!r}")
        blank, string, symbol, word = match.groups()
        if string is not None:
            found.append(("word", string[1:-1], line))
        elif symbol is not None:
            found.append((symbol, symbol, line))
        elif word is not None:
            found.append(("word", word, line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


class Parser:

    def __init__(self, text, source):
        self.source = source
        self.items = tokens(text, source)
        self.position = 0

    def fail(self, text):
        line = self.items[min(self.position, len(self.items) - 1)][2] if self.items else 1
        raise VerilogError(f"{self.source} line {line}: {text}")

    def peek(self):
        return self.items[self.position][0] if self.position < len(self.items) else None

    def take(self, kind):
        if self.peek() != kind:
            found = "the end of the file" if self.peek() is None else repr(self.items[self.position][1])
            self.fail(f"expected {kind!r}, found {found}")
        item = self.items[self.position]
        self.position += 1
        return item

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            values.append(self.take("word")[1])
            if self.peek() == ",":
                self.take(",")
            elif self.peek() != ")":
                self.fail("expected ',' or ')' in a list")
        self.take(")")
        return values

    def statements(self, group):
        while self.peek() not in ("}", None):
            _, name, line = self.take("word")
            if self.peek() == ":":
                self.take(":")
                group.attributes[name] = self.take("word")[1]
                self.take(";")
                continue
            values = self.arguments()
            if self.peek() == "{":
                self.take("{")
                child = Group(name, values, line)
                self.statements(child)
                self.take("}")
                group.groups.append(child)
            else:
                self.take(";")
                group.attributes[name] = values

    def library(self):
        top = Group("", [], 1)
        self.statements(top)
        if self.peek() is not None:
            self.fail("unmatched '}'")
        libraries = top.all("library")
        if len(libraries) != 1:
            raise VerilogError(f"{self.source} holds {len(libraries)} library groups, not one")
        return libraries[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"Liberty {path} is missing")
    return Parser(path.read_text(), str(path)).library()


# ==============================================================================
# Cell model from the Liberty
# ==============================================================================

@dataclass
class Arc:
    pin: str
    related_pin: str
    when: str
    rise: float
    fall: float


@dataclass
class CellModel:
    name: str
    outputs: list
    inputs: list
    functions: dict
    arcs: list


def numbers(text, where):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise VerilogError(f"{where} is garbled: {text!r}") from None


def position(index, value, where, key):
    for place, item in enumerate(index):
        if math.isclose(item, value, rel_tol=1e-9, abs_tol=1e-12):
            return place
    raise VerilogError(f"{where} {key} has no {value:g} ({', '.join(f'{item:g}' for item in index)})")


def grid_value(table, where):
    indexes = []
    for key in ("index_1", "index_2"):
        value = table.attributes.get(key)
        if not isinstance(value, list) or len(value) != 1:
            raise VerilogError(f"{where} has no {key}")
        indexes.append(numbers(value[0], f"{where} {key}"))
    rows = table.attributes.get("values")
    if not isinstance(rows, list):
        raise VerilogError(f"{where} has no values")
    rows = [numbers(row, f"{where} values") for row in rows]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise VerilogError(f"{where} values are not {len(indexes[0])} rows of {len(indexes[1])}")
    row = position(indexes[0], SLEW_NS, where, "index_1")
    column = position(indexes[1], LOAD_PF, where, "index_2")
    return rows[row][column]


def cell_model(library, cell):
    groups = [group for group in library.all("cell") if group.name == cell]
    if not groups:
        raise VerilogError(f"cell {cell} is not in library {library.name}")
    group = groups[0]
    outputs, inputs, functions, arcs = [], [], {}, []
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            if "function" not in pin.attributes:
                raise VerilogError(f"{cell} pin {pin.name} has no function")
            functions[pin.name] = pin.attributes["function"]
        else:
            raise VerilogError(f"{cell} pin {pin.name} has direction {direction!r}, not input or output")
        for timing in pin.all("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise VerilogError(f"{cell} pin {pin.name}: a timing group has no related_pin")
            condition = timing.attributes.get("when", "")
            where = f"{cell} arc {related} to {pin.name}" + (f" when {condition}" if condition else "")
            values = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.all(kind)
                if len(tables) != 1:
                    raise VerilogError(f"{where} has {len(tables)} {kind} tables, not one")
                values[kind] = grid_value(tables[0], f"{where} {kind}")
            arcs.append(Arc(pin.name, related, condition, values["cell_rise"], values["cell_fall"]))
    if not outputs:
        raise VerilogError(f"cell {cell} has no output pin")
    for arc in arcs:
        if arc.related_pin not in inputs:
            raise VerilogError(f"{cell} arc to {arc.pin}: related pin {arc.related_pin} is not an input")
    return CellModel(cell, outputs, inputs, functions, arcs)


# ==============================================================================
# Verilog text
# ==============================================================================

def expression(text, pins, where, operators=VERILOG_OPERATORS):
    try:
        Function(text, pins)
    except LogicError as error:
        raise VerilogError(f"{where}: {error}") from None
    parts = []
    for match in TOKEN.finditer(text.strip()):
        name, symbol = match.groups()
        parts.append(name if name else operators[symbol])
    return "".join(parts)


def gate_line(output, text, pins, where):
    try:
        function = Function(text, pins)
    except LogicError as error:
        raise VerilogError(f"{where}: {error}") from None
    named = {match.group(1) for match in TOKEN.finditer(text)}
    used = [pin for pin in pins if pin in named]
    table = tuple(function(state) for state in function.states(used))
    if len(used) == 1 and table == (0, 1):
        return f"buf ({output}, {used[0]});"
    if len(used) == 1 and table == (1, 0):
        return f"not ({output}, {used[0]});"
    if len(used) == 2 and table in GATES:
        return f"{GATES[table]} ({output}, {used[0]}, {used[1]});"
    return f"assign {output} = {expression(text, pins, where)};"


def delay(value):
    return f"{value:.3f}"


def module_text(model, source):
    lines = [
        f"// {model.name}, generated by {GENERATOR} from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model.name} ({', '.join(model.outputs + model.inputs)});",
        "",
        f"    output {', '.join(model.outputs)};",
    ]
    if model.inputs:
        lines.append(f"    input {', '.join(model.inputs)};")
    related = {arc.related_pin for arc in model.arcs}
    for pin in model.inputs:
        if pin not in related:
            moving = ", ".join(sorted(related))
            lines += ["",
                      f"    // {pin} is a static select with no timing path. Hold it steady while {moving} moves,",
                      f"    // because a change of {pin} during an edge can put an extra pulse on "
                      f"{', '.join(model.outputs)}."]
    lines.append("")
    for output in model.outputs:
        lines.append("    " + gate_line(output, model.functions[output], model.inputs,
                                        f"{model.name} pin {output} function"))
    lines += ["", f"    // cell_rise and cell_fall at {SLEW_NS:g} ns input slew and {LOAD_PF:g} pF load",
              "    specify"]
    for arc in model.arcs:
        condition = ""
        if arc.when:
            condition = f"if ({expression(arc.when, model.inputs, f'{model.name} arc when', CONDITION_OPERATORS)}) "
        for edge in ("posedge", "negedge"):
            lines.append(f"        {condition}({edge} {arc.related_pin} => ({arc.pin} : {arc.related_pin})) = "
                         f"({delay(arc.rise)}, {delay(arc.fall)});")
    lines += ["    endspecify", "", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def write_verilog(lib, cell, out):
    model = cell_model(read_liberty(lib), cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(module_text(model, lib))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a cell's Verilog model from the typical Liberty")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_verilog(args.lib, args.cell, args.out)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
