# ------------------------------------------------------------------------------
# bypass.py   routed netlist and SPEF with dehyst cells as wires
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

GENERATOR = "dehyst/doc/bypass.py"
PREFIX = "dh_"
INPUT = "A"
OUTPUTS = ("X", "Y")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}


class BypassError(Exception):
    pass


# ==============================================================================
# Verilog reader
# ==============================================================================

LEXEME = re.compile(r"(\s+|//[^\n]*|/\*.*?\*/)|(\\\S+)|(\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+)|"
                    r"([A-Za-z_][A-Za-z0-9_$]*)|([().,;\[\]:={}#])", re.S)


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    start: int
    end: int
    line: int


@dataclass(frozen=True)
class Net:
    name: str
    index: int | None = None
    escaped: bool = False

    @property
    def plain(self):
        return self.name if self.index is None else f"{self.name}[{self.index}]"

    def verilog(self):
        if self.index is not None:
            return f"{self.name}[{self.index}]"
        return f"\\{self.name} " if self.escaped else self.name


@dataclass
class Connection:
    pin: str
    net: Net | None
    constant: str | None
    start: int
    end: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    start: int
    end: int
    connections: list = field(default_factory=list)

    def pin(self, name):
        return next((connection for connection in self.connections if connection.pin == name), None)


@dataclass
class Assign:
    line: int
    sides: list


@dataclass
class Netlist:
    text: str
    module: str
    ports: set
    instances: list
    assigns: list


def lex(text, source):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise BypassError(f"{source} line {line}: unexpected {text[position]!r}")
        blank, escaped, number, word, symbol = match.groups()
        if blank is None:
            kind = "escaped" if escaped else "number" if number else "word" if word else symbol
            found.append(Token(kind, match.group(0), match.start(), match.end(), line))
        line += match.group(0).count("\n")
        position = match.end()
    return found


def statements(tokens, source):
    current = []
    for token in tokens:
        current.append(token)
        if token.kind == ";" or (token.kind == "word" and token.text == "endmodule"):
            yield current
            current = []
    if current:
        raise BypassError(f"{source} line {current[0].line}: statement without its semicolon")


def net_at(tokens, position, source):
    """Net or constant starting at tokens[position], and the position after it."""
    token = tokens[position]
    if token.kind == "number":
        return None, token.text, position + 1
    if token.kind == "escaped":
        return Net(token.text[1:], escaped=True), None, position + 1
    if token.kind != "word" or token.text in KEYWORDS:
        raise BypassError(f"{source} line {token.line}: cannot read a net at {token.text!r}")
    if position + 3 < len(tokens) and tokens[position + 1].kind == "[":
        index, close = tokens[position + 2], tokens[position + 3]
        if index.kind != "number" or not index.text.isdigit() or close.kind != "]":
            raise BypassError(f"{source} line {token.line}: cannot read the bit select of {token.text}")
        return Net(token.text, int(index.text)), None, position + 4
    return Net(token.text), None, position + 1


def expect(tokens, position, kind, source, what):
    if position >= len(tokens) or tokens[position].kind != kind:
        line = tokens[min(position, len(tokens) - 1)].line
        raise BypassError(f"{source} line {line}: cannot parse {what}, expected {kind!r}")
    return position + 1


def read_instance(tokens, source):
    cell, name = tokens[0], tokens[1] if len(tokens) > 1 else tokens[0]
    what = f"instance {name.text} of {cell.text}" if name is not cell else f"statement {cell.text!r}"
    if cell.kind != "word" or name.kind not in ("word", "escaped"):
        raise BypassError(f"{source} line {cell.line}: cannot parse {what}")
    instance = Instance(cell.text, name.text.lstrip("\\"), cell.line, tokens[0].start, tokens[-1].end)
    position = expect(tokens, 2, "(", source, what)
    while tokens[position].kind == ".":
        pin = tokens[position + 1]
        if pin.kind not in ("word", "escaped"):
            raise BypassError(f"{source} line {pin.line}: cannot parse {what}, pin name {pin.text!r}")
        position = expect(tokens, position + 2, "(", source, what)
        start = tokens[position].start
        net, constant = None, None
        if tokens[position].kind != ")":
            net, constant, position = net_at(tokens, position, source)
        end = tokens[position].start
        position = expect(tokens, position, ")", source, what)
        instance.connections.append(Connection(pin.text.lstrip("\\"), net, constant, start, end))
        if tokens[position].kind == ",":
            position += 1
    position = expect(tokens, position, ")", source, what)
    position = expect(tokens, position, ";", source, what)
    if position != len(tokens) or not instance.connections:
        raise BypassError(f"{source} line {cell.line}: cannot parse {what}")
    return instance


def read_ports(tokens, source):
    position, bits = 1, None
    if tokens[position].text == "wire":
        position += 1
    if tokens[position].kind == "[":
        shape = [token.kind for token in tokens[position:position + 5]]
        if shape != ["[", "number", ":", "number", "]"]:
            raise BypassError(f"{source} line {tokens[0].line}: cannot parse the range of a port list")
        first, last = sorted((int(tokens[position + 1].text), int(tokens[position + 3].text)))
        bits = range(first, last + 1)
        position += 5
    names = []
    while tokens[position].kind != ";":
        token = tokens[position]
        if token.kind not in ("word", "escaped"):
            raise BypassError(f"{source} line {token.line}: cannot parse the port list at {token.text!r}")
        names.append(token.text.lstrip("\\"))
        position += 1
        if tokens[position].kind == ",":
            position += 1
    if bits is None:
        return set(names)
    return {f"{name}[{bit}]" for name in names for bit in bits}


def read_assign(tokens, source):
    sides, position = [], 1
    for separator in ("=", ";"):
        net, constant, position = net_at(tokens, position, source)
        sides.append(net if net is not None else constant)
        position = expect(tokens, position, separator, source, "assign")
    if position != len(tokens):
        raise BypassError(f"{source} line {tokens[0].line}: cannot parse assign")
    return Assign(tokens[0].line, sides)


def read_netlist(path):
    source = str(path)
    text = Path(path).read_text()
    modules, ports, instances, assigns = [], set(), [], []
    for statement in statements(lex(text, source), source):
        head = statement[0]
        if head.kind == "word" and head.text == "module":
            modules.append(statement[1].text)
        elif head.kind == "word" and head.text in ("input", "output", "inout"):
            ports |= read_ports(statement, source)
        elif head.kind == "word" and head.text == "assign":
            assigns.append(read_assign(statement, source))
        elif head.kind == "word" and head.text in ("wire", "endmodule"):
            pass
        else:
            instances.append(read_instance(statement, source))
    if len(modules) != 1:
        raise BypassError(f"{source}: expected one flat module, found {len(modules)}")
    return Netlist(text, modules[0], ports, instances, assigns)


# ==============================================================================
# Net merging
# ==============================================================================

@dataclass
class Merge:
    removed: list
    survivor: dict      # plain name of each merged net to the net that stays


def plan(netlist, source):
    removed = [instance for instance in netlist.instances if instance.cell.startswith(PREFIX)]
    if not removed:
        raise BypassError(f"{source}: no dehyst cell ({PREFIX}*) in module {netlist.module}")

    # nets are keyed by plain name, so an escaped and a bare spelling are one net
    parent, spelling, driven = {}, {}, set()

    def root(name):
        while parent[name] != name:
            name = parent[name]
        return name

    for instance in removed:
        data = instance.pin(INPUT)
        output = next((instance.pin(pin) for pin in OUTPUTS if instance.pin(pin)), None)
        if data is None or output is None:
            raise BypassError(f"{source} line {instance.line}: {instance.name} ({instance.cell}) "
                              f"has no {INPUT} or no output pin connected")
        if data.net is None or output.net is None:
            raise BypassError(f"{source} line {instance.line}: {instance.name} ({instance.cell}) "
                              f"has a constant or open {data.pin if data.net is None else output.pin}")
        for net in (data.net, output.net):
            parent.setdefault(net.plain, net.plain)
            spelling.setdefault(net.plain, net)
        driven.add(output.net.plain)
        parent[root(output.net.plain)] = root(data.net.plain)

    groups = {}
    for name in parent:
        groups.setdefault(root(name), []).append(name)

    survivor = {}
    for members in groups.values():
        ports = sorted(name for name in members if name in netlist.ports)
        if len(ports) > 1:
            raise BypassError(f"{source}: a dehyst cell joins ports {', '.join(ports)}, "
                              f"which a wire cannot merge")
        keep = ports[0] if ports else next((name for name in members if name not in driven), None)
        if keep is None:
            raise BypassError(f"{source}: dehyst cells on {', '.join(sorted(members))} form a loop")
        for name in members:
            survivor[name] = spelling[keep]
    return Merge(removed, survivor)


def netlist_text(netlist, merge, path, source):
    gone = {instance.name for instance in merge.removed}
    edits = []
    for instance in netlist.instances:
        if instance.name in gone:
            start = netlist.text.rfind("\n", 0, instance.start) + 1
            if netlist.text[start:instance.start].strip():
                start = instance.start
            end = instance.end + 1 if netlist.text[instance.end:instance.end + 1] == "\n" else instance.end
            edits.append((start, end, ""))
            continue
        for connection in instance.connections:
            keep = merge.survivor.get(connection.net.plain) if connection.net else None
            if keep is not None and keep != connection.net:
                edits.append((connection.start, connection.end, keep.verilog()))
    for assign in netlist.assigns:
        for side in assign.sides:
            if isinstance(side, Net) and side.plain in merge.survivor and merge.survivor[side.plain] != side:
                raise BypassError(f"{source} line {assign.line}: assign on merged net {side.plain}")

    text = netlist.text
    for start, end, replacement in sorted(edits, reverse=True):
        text = text[:start] + replacement + text[end:]
    first = f"// {Path(path).name}, generated by {GENERATOR} from {Path(source).name}, dehyst cells as wires\n"
    return first + text


# ==============================================================================
# SPEF
# ==============================================================================

@dataclass
class DNet:
    name: str
    total: str
    conn: list = field(default_factory=list)
    cap: list = field(default_factory=list)
    res: list = field(default_factory=list)

    def nodes(self):
        return [node for item in self.cap + self.res for node in item[1:-1]]


MAPPED = re.compile(r"^\*(\d+)((?::.*)?)$")
SECTIONS = ("*CONN", "*CAP", "*RES")


def plain(name):
    return name.replace("\\", "")


def split_node(node):
    """Owner (net, instance or port) and the part after the delimiter."""
    match = re.match(r"^(.*?[^\\]):([^:]+)$", node)
    return (match.group(1), match.group(2)) if match else (node, None)


def resolve(item, names):
    match = MAPPED.match(item)
    if not match or f"*{match.group(1)}" not in names:
        return item
    return names[f"*{match.group(1)}"] + match.group(2)


def read_spef(path):
    """Header lines and *D_NET sections, every mapped name resolved."""
    source = str(path)
    names, head, nets = {}, [], []
    section, current, mapping = None, None, False
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        fields = raw.split("//")[0].split()
        if not fields:
            if current is None:
                head.append("")
            continue
        keyword = fields[0]
        if keyword == "*NAME_MAP":
            mapping = True
            continue
        if mapping and MAPPED.match(keyword):
            if len(fields) != 2:
                raise BypassError(f"{source} line {number}: garbled name map entry")
            names[keyword] = fields[1]
            continue
        mapping = False
        resolved = [resolve(item, names) for item in fields]
        if keyword == "*R_NET":
            raise BypassError(f"{source} line {number}: reduced nets (*R_NET) are not read")
        if keyword == "*D_NET":
            if current is not None or len(fields) != 3:
                raise BypassError(f"{source} line {number}: garbled *D_NET")
            current, section = DNet(resolved[1], fields[2]), None
        elif current is None:
            head.append(" ".join(resolved))
        elif keyword in SECTIONS:
            section = keyword
        elif keyword == "*END":
            nets.append(current)
            current = None
        elif section == "*CONN" and keyword in ("*I", "*P"):
            current.conn.append(resolved)
        elif section == "*CAP" and len(fields) in (3, 4):
            current.cap.append(resolved)
        elif section == "*RES" and len(fields) == 4:
            current.res.append(resolved)
        else:
            raise BypassError(f"{source} line {number}: cannot parse {raw.strip()!r} in *D_NET {current.name}")
    if current is not None:
        raise BypassError(f"{source}: *D_NET {current.name} has no *END")
    if not nets:
        raise BypassError(f"{source}: no *D_NET")
    return head, nets


def merge_spef(spef_in, merge, spef_out):
    """Text of the merged SPEF."""
    head, nets = read_spef(spef_in)
    by_name = {plain(net.name): net for net in nets}
    gone = {instance.name for instance in merge.removed}

    groups = {}
    for name, keep in merge.survivor.items():
        groups.setdefault(keep.plain, []).append(name)
    for name in merge.survivor:
        if name not in by_name:
            raise BypassError(f"{spef_in}: net {name} has no *D_NET")
    owner = {name: by_name[keep] for keep, members in groups.items() for name in members}

    # new node numbers follow the highest of the net that stays
    highest = {}

    def fresh(net):
        if net.name not in highest:
            numbers = [int(suffix) for node in net.nodes() for part, suffix in [split_node(node)]
                       if suffix is not None and suffix.isdigit() and part == net.name]
            highest[net.name] = max(numbers, default=0)
        highest[net.name] += 1
        return f"{net.name}:{highest[net.name]}"

    rename = {}
    for keep, members in groups.items():
        target = by_name[keep]
        for name in sorted(members):
            if name == keep:
                continue
            absorbed = by_name[name]
            for node in absorbed.nodes():
                if node not in rename and split_node(node)[0] == absorbed.name and split_node(node)[1]:
                    rename[node] = fresh(target)

    # A and output pin of a removed cell become one node, so the wire has no resistance
    joints = {}
    for net in nets:
        target = owner.get(plain(net.name))
        for entry in net.conn:
            instance = plain(split_node(entry[1])[0])
            if entry[0] != "*I" or instance not in gone:
                continue
            if target is None:
                rename[entry[1]] = fresh(net)
                continue
            if (instance, target.name) not in joints:
                joints[instance, target.name] = fresh(target)
            rename[entry[1]] = joints[instance, target.name]

    def renamed(item):
        return [item[0]] + [rename.get(node, node) for node in item[1:-1]] + [item[-1]]

    lines = [f"// {Path(spef_out).name}, generated by {GENERATOR} from {Path(spef_in).name}, dehyst cells as wires"]
    lines += head
    for net in nets:
        name = plain(net.name)
        if name in owner and owner[name] is not net:
            continue
        members = [by_name[member] for member in sorted(groups.get(name, [name]))]
        total = net.total if len(members) == 1 else f"{sum(float(member.total) for member in members):.6g}"
        conn = [entry for member in members for entry in member.conn
                if entry[0] != "*I" or plain(split_node(entry[1])[0]) not in gone]
        cap = [renamed(item) for member in members for item in member.cap]
        res = [renamed(item) for member in members for item in member.res]
        lines += [f"*D_NET {net.name} {total}", "", "*CONN"]
        lines += [" ".join(entry) for entry in conn]
        lines += ["", "*CAP"]
        lines += [" ".join([str(index)] + item[1:]) for index, item in enumerate(cap, 1)]
        lines += ["", "*RES"]
        lines += [" ".join([str(index)] + item[1:]) for index, item in enumerate(res, 1)]
        lines += ["*END", ""]
    return "\n".join(lines)


# ==============================================================================
# Command line
# ==============================================================================

def bypass(netlist_in, netlist_out, spef_in=None, spef_out=None):
    source = str(netlist_in)
    netlist = read_netlist(netlist_in)
    merge = plan(netlist, source)
    text = netlist_text(netlist, merge, netlist_out, source)
    spef = merge_spef(spef_in, merge, spef_out) if spef_in is not None else None
    Path(netlist_out).write_text(text)
    if spef is not None:
        Path(spef_out).write_text(spef)
    return merge


def main(argv=None):
    parser = argparse.ArgumentParser(description="replace every dehyst cell of a routed netlist by a wire")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--spef")
    parser.add_argument("--spef-out")
    args = parser.parse_args(argv)
    if (args.spef is None) != (args.spef_out is None):
        parser.error("--spef and --spef-out go together")
    try:
        merge = bypass(args.netlist, args.out, args.spef, args.spef_out)
    except (BypassError, OSError) as error:
        print(f"bypass: {error}", file=sys.stderr)
        return 1
    for instance in merge.removed:
        print(f"bypass: {instance.name} ({instance.cell}) replaced by a wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
