# ------------------------------------------------------------------------------
# liberty.py   Liberty library written from the characterisation
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dehyst.layout.measure import MeasureError, read_cell
from dehyst.layout.rules import RuleError, read_layers
from dehyst.sim.characterise import read_grid
from dehyst.sim.corners import CornerError, read_corners
from dehyst.sim.logic import Function, LogicError, when as when_of

GENERATOR = "dehyst/views/liberty.py"
CHAR_FOLDER = Path("build/char")
GDS_FOLDER = Path("build/gds")

PROCESS_NAMES = {"tt": "typ", "ss": "slow", "ff": "fast"}

# ==============================================================================
# Table templates, as the kit's
# ==============================================================================

DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
SLEWS, LOADS = (tuple(index) for index in read_grid())

TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CAPACITANCES = ("rise_capacitance", "fall_capacitance")

# library defaults, as the kit's
DEFAULTS = (
    ("default_cell_leakage_power",    "0"),
    ("default_fanout_load",           "1"),
    ("default_inout_pin_cap",         "0.006"),
    ("default_input_pin_cap",         "0.006"),
    ("default_leakage_power_density", "0"),
    ("default_max_fanout",            "8"),
    ("default_output_pin_cap",        "0"),
)

# measurement thresholds, as the kit's
THRESHOLDS = (
    ("input_threshold_pct_fall",       "50"),
    ("input_threshold_pct_rise",       "50"),
    ("output_threshold_pct_fall",      "50"),
    ("output_threshold_pct_rise",      "50"),
    ("slew_derate_from_library",       "1"),
    ("slew_lower_threshold_pct_fall",  "20"),
    ("slew_lower_threshold_pct_rise",  "20"),
    ("slew_upper_threshold_pct_fall",  "80"),
    ("slew_upper_threshold_pct_rise",  "80"),
)


class LibertyError(Exception):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def area_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# ==============================================================================
# Corner and library name
# ==============================================================================

def find_corner(name, corners=None):
    if corners is None:
        try:
            corners = read_corners()
        except CornerError as error:
            raise LibertyError(str(error)) from None
    if name not in corners:
        raise LibertyError(f"corner {name} is not in the corner table ({', '.join(sorted(corners))})")
    return corners[name]


def library_name(corner):
    process = PROCESS_NAMES.get(corner.process)
    if process is None:
        known = ", ".join(PROCESS_NAMES)
        raise LibertyError(f"corner {corner.name}: process {corner.process} has no library name ({known})")
    voltage = f"{corner.vdd:.2f}".replace(".", "p")
    temperature = f"{corner.temp:g}".replace("-", "m").replace(".", "p")
    return f"dehyst_{process}_{voltage}V_{temperature}C"


def footprint(cell):
    return re.sub(r"_\d+$", "", re.sub(r"^dh_", "", cell))


# ==============================================================================
# Area from the layout
# ==============================================================================

def cell_area(cell, gds_folder=GDS_FOLDER):
    import klayout.db as db

    path = Path(gds_folder) / f"{cell}.gds"
    if not path.is_file():
        raise LibertyError(f"{cell}: layout {path} is missing")
    try:
        layer = read_layers()["prBoundary"]
        layout, top = read_cell(path, cell)
    except (RuleError, MeasureError) as error:
        raise LibertyError(f"{cell}: {error}") from None
    index = layout.find_layer(*layer)
    box = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    box = box.bbox()
    if box.empty():
        raise LibertyError(f"{cell}: {path} has no prBoundary on {layer[0]}/{layer[1]}")
    return round(box.width() * box.height() * layout.dbu ** 2, 4)


# ==============================================================================
# Characterisation
# ==============================================================================

@dataclass
class Input:
    name: str
    rise: float
    fall: float
    rise_range: tuple
    fall_range: tuple

    @property
    def capacitance(self):
        return (self.rise + self.fall) / 2


@dataclass
class Arc:
    pin: str
    related_pin: str
    sense: str
    when: str
    tables: dict


@dataclass
class Characterisation:
    cell: str
    inputs: dict
    functions: dict
    arcs: list
    leakage: list

    @property
    def static_pins(self):
        related = {arc.related_pin for arc in self.arcs}
        return [name for name in self.inputs if name not in related]


class Checker:
    """Typed look-ups in one cell's characterisation, failing with the key's path."""

    def __init__(self, cell):
        self.cell = cell

    def fail(self, text):
        raise LibertyError(f"{self.cell}: {text}")

    def field(self, mapping, key, where=""):
        name = f"{where}.{key}" if where else key
        if not isinstance(mapping, dict):
            self.fail(f"{where or 'the characterisation'} is not a table")
        if key not in mapping:
            self.fail(f"{name} is missing")
        return mapping[key]

    def real(self, value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"{name} is not a number: {value!r}")
        return float(value)

    def text(self, value, name):
        if not isinstance(value, str):
            self.fail(f"{name} is not a string: {value!r}")
        return value

    def mapping(self, value, name):
        if not isinstance(value, dict) or not value:
            self.fail(f"{name} is not a table of pins")
        return value

    def reals(self, value, name, count):
        if not isinstance(value, list) or len(value) != count:
            self.fail(f"{name} does not hold {count} numbers")
        return [self.real(item, f"{name}[{index}]") for index, item in enumerate(value)]

    def table(self, value, name):
        if not isinstance(value, list) or len(value) != len(SLEWS):
            size = len(value) if isinstance(value, list) else "no"
            self.fail(f"{name} has {size} rows, not {len(SLEWS)}")
        return [self.reals(row, f"{name}[{index}]", len(LOADS)) for index, row in enumerate(value)]

    def function(self, text, pins, name):
        try:
            return Function(text, pins)
        except LogicError as error:
            self.fail(f"{name}: {error}")

    def grid(self, value, name, expected):
        values = self.reals(value, name, len(expected))
        if [number(item) for item in values] != [number(item) for item in expected]:
            self.fail(f"{name} is {', '.join(map(number, values))}, not the template's "
                      f"{', '.join(map(number, expected))}")

    def corner(self, value, corner):
        for key, expected in (("name", corner.name), ("process", corner.process)):
            found = self.field(value, key, "corner")
            if found != expected:
                self.fail(f"corner.{key} is {found!r}, not {expected!r} of corner {corner.name}")
        for key, expected in (("vdd", corner.vdd), ("temp", corner.temp)):
            found = self.real(self.field(value, key, "corner"), f"corner.{key}")
            if not math.isclose(found, expected, rel_tol=1e-9, abs_tol=1e-9):
                self.fail(f"corner.{key} is {found:g}, not {expected:g} of corner {corner.name}")


def read_characterisation(cell, corner, char_folder=CHAR_FOLDER):
    path = Path(char_folder) / corner.name / f"{cell}.json"
    if not path.is_file():
        raise LibertyError(f"{cell}: characterisation {path} is missing")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise LibertyError(f"{cell}: characterisation {path} is garbled: {error}") from None
    return check_characterisation(cell, corner, data)


def check_characterisation(cell, corner, data):
    check = Checker(cell)
    found = check.field(data, "cell")
    if found != cell:
        check.fail(f"cell is {found!r}, not {cell!r}")
    check.corner(check.field(data, "corner"), corner)
    check.grid(check.field(data, "slew_ns"), "slew_ns", SLEWS)
    check.grid(check.field(data, "load_pf"), "load_pf", LOADS)

    # input capacitance
    inputs = {}
    for name, entry in check.mapping(check.field(data, "inputs"), "inputs").items():
        where = f"inputs.{name}"
        values = {key: check.real(check.field(entry, key, where), f"{where}.{key}") for key in CAPACITANCES}
        ranges = {key: tuple(sorted(check.reals(check.field(entry, f"{key}_range", where),
                                                f"{where}.{key}_range", 2)))
                  for key in CAPACITANCES}
        inputs[name] = Input(name, values["rise_capacitance"], values["fall_capacitance"],
                             ranges["rise_capacitance"], ranges["fall_capacitance"])

    # output functions
    functions = {}
    for name, entry in check.mapping(check.field(data, "outputs"), "outputs").items():
        where = f"outputs.{name}"
        text = check.text(check.field(entry, "function", where), f"{where}.function")
        check.function(text, list(inputs), f"{where}.function")
        functions[name] = text

    # timing and power arcs
    arcs = []
    entries = check.field(data, "arcs")
    if not isinstance(entries, list) or not entries:
        check.fail("arcs is not a list of arcs")
    for index, entry in enumerate(entries):
        where = f"arcs[{index}]"
        pin = check.field(entry, "pin", where)
        if pin not in functions:
            check.fail(f"{where}.pin {pin!r} is not an output")
        related = check.field(entry, "related_pin", where)
        if related not in inputs:
            check.fail(f"{where}.related_pin {related!r} is not an input")
        sense = check.field(entry, "timing_sense", where)
        if sense not in SENSES:
            check.fail(f"{where}.timing_sense {sense!r} is not one of {', '.join(SENSES)}")
        condition = check.text(check.field(entry, "when", where), f"{where}.when")
        if condition:
            check.function(condition, list(inputs), f"{where}.when")
        tables = {key: check.table(check.field(entry, key, where), f"{where}.{key}")
                  for key in TIMING_TABLES + POWER_TABLES}
        arcs.append(Arc(pin, related, sense, condition, tables))

    # leakage states
    leakage = []
    entries = check.field(data, "leakage")
    if not isinstance(entries, list) or not entries:
        check.fail("leakage is not a list of states")
    for index, entry in enumerate(entries):
        where = f"leakage[{index}]"
        condition = check.text(check.field(entry, "when", where), f"{where}.when")
        value = check.real(check.field(entry, "value", where), f"{where}.value")
        leakage.append((condition, value, check.function(condition, list(inputs), f"{where}.when")))
    for state in leakage[0][2].states():
        count = sum(function(state) for _, _, function in leakage)
        if count != 1:
            check.fail(f"leakage holds input state {when_of(state)} {count} times, not once")

    return Characterisation(cell, inputs, functions, arcs,
                            [(condition, value) for condition, value, _ in leakage])


# ==============================================================================
# Liberty text
# ==============================================================================

def index_lines(indent):
    return [f'{indent}index_1 ("{", ".join(map(number, SLEWS))}");',
            f'{indent}index_2 ("{", ".join(map(number, LOADS))}");']


def table_lines(kind, template, values, indent):
    inner = indent + "  "
    lines = [f"{indent}{kind} ({template}) {{"] + index_lines(inner) + [f"{inner}values ( \\"]
    for index, row in enumerate(values):
        tail = ", \\" if index < len(values) - 1 else " \\"
        lines.append(f'{inner}  "{", ".join(map(number, row))}"{tail}')
    return lines + [f"{inner});", f"{indent}}}"]


def header_lines(name, corner):
    lines = [
        f"/* {name}, generated by {GENERATOR} from the characterisation of the extracted netlists */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  voltage_map (VDD, {number(corner.vdd)});",
        "  voltage_map (VSS, 0);",
    ]
    lines += [f"  {key} : {value};" for key, value in DEFAULTS]
    lines += [f"  default_max_capacitance : {number(LOADS[-1])};",
              f"  default_max_transition : {number(SLEWS[-1])};",
              "  in_place_swap_mode : match_footprint;"]
    lines += [f"  {key} : {value};" for key, value in THRESHOLDS]
    lines += [
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        *index_lines("    "),
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        *index_lines("    "),
        "  }",
    ]
    return lines


def power_pins(indent):
    return [f'{indent}related_power_pin : "VDD";', f'{indent}related_ground_pin : "VSS";']


def output_lines(data, pin):
    lines = [
        f"    pin ({pin}) {{",
        '      direction : "output";',
        f'      function : "{data.functions[pin]}";',
        *power_pins("      "),
        f"      min_capacitance : {number(LOADS[0])};",
        f"      max_capacitance : {number(LOADS[-1])};",
    ]
    arcs = sorted((arc for arc in data.arcs if arc.pin == pin), key=lambda arc: (arc.related_pin, arc.when))
    for arc in arcs:
        lines += ["      timing () {",
                  f'        related_pin : "{arc.related_pin}";',
                  f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        if arc.when:
            lines.append(f'        when : "{arc.when}";')
        for kind in TIMING_TABLES:
            lines += table_lines(kind, DELAY_TEMPLATE, arc.tables[kind], "        ")
        lines.append("      }")
    for arc in arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc.related_pin}";']
        if arc.when:
            lines.append(f'        when : "{arc.when}";')
        for kind in POWER_TABLES:
            lines += table_lines(kind, POWER_TEMPLATE, arc.tables[kind], "        ")
        lines.append("      }")
    return lines + ["    }"]


def input_lines(data, pin):
    entry = data.inputs[pin]
    lines = [f"    pin ({pin}) {{", '      direction : "input";', *power_pins("      ")]
    if pin not in data.static_pins:
        lines.append(f"      max_transition : {number(SLEWS[-1])};")
    lines += [
        f"      capacitance : {number(entry.capacitance)};",
        f"      rise_capacitance : {number(entry.rise)};",
        f"      rise_capacitance_range ({number(entry.rise_range[0])}, {number(entry.rise_range[1])});",
        f"      fall_capacitance : {number(entry.fall)};",
        f"      fall_capacitance_range ({number(entry.fall_range[0])}, {number(entry.fall_range[1])});",
        "    }",
    ]
    return lines


def cell_lines(data, area):
    mean = sum(value for _, value in data.leakage) / len(data.leakage)
    lines = [
        f"  cell ({data.cell}) {{",
        f"    area : {area_text(area)};",
        f'    cell_footprint : "{footprint(data.cell)}";',
        f"    cell_leakage_power : {number(mean)};",
    ]
    for condition, value in data.leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};"]
        if condition:
            lines.append(f'      when : "{condition}";')
        lines.append("    }")
    lines += [
        "    pg_pin (VDD) {",
        "      pg_type : primary_power;",
        '      voltage_name : "VDD";',
        "    }",
        "    pg_pin (VSS) {",
        "      pg_type : primary_ground;",
        '      voltage_name : "VSS";',
        "    }",
    ]
    for pin in sorted(data.functions):
        lines += output_lines(data, pin)
    for pin in sorted(data.inputs):
        lines += static_note(data, pin, "    ")
        lines += input_lines(data, pin)
    return lines + ["  }"]


def static_note(data, pin, indent):
    if pin not in data.static_pins:
        return []
    moving = ", ".join(sorted(set(data.inputs) - set(data.static_pins)))
    outputs = ", ".join(sorted(data.functions))
    return [f"{indent}/* {pin} is a static select with no timing arc. Hold it steady while {moving} moves,",
            f"{indent}   because a change of {pin} during an edge can put an extra pulse on {outputs}. */"]


def library_text(corner_name, cells, char_folder=CHAR_FOLDER, gds_folder=GDS_FOLDER, corners=None):
    corner = find_corner(corner_name, corners)
    name = library_name(corner)
    cells = sorted(set(cells))
    if not cells:
        raise LibertyError("no cell to write")
    lines = header_lines(name, corner)
    for cell in cells:
        data = read_characterisation(cell, corner, char_folder)
        lines += cell_lines(data, cell_area(cell, gds_folder))
    return "\n".join(lines + ["}", ""])


def write_library(corner_name, cells, out, char_folder=CHAR_FOLDER, gds_folder=GDS_FOLDER, corners=None):
    text = library_text(corner_name, cells, char_folder, gds_folder, corners)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a Liberty library from the characterisation")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--char", default=str(CHAR_FOLDER))
    parser.add_argument("--gds", default=str(GDS_FOLDER))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        write_library(args.corner, args.cells, args.out, args.char, args.gds)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
