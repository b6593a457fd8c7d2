# ------------------------------------------------------------------------------
# cell.py   cell description: devices, stick order, routing intent
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")
KINDS = {"pmos": "p", "nmos": "n"}
LEVELS = ("p_edge", "high", "mid", "low", "n_edge")
GAP = ("high", "mid", "low")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    ng: int = 1

    @property
    def row(self):
        return KINDS[self.kind]

    @property
    def body(self):
        return "VDD" if self.kind == "pmos" else "VSS"


# ==============================================================================
# Column items
# ==============================================================================

@dataclass(frozen=True)
class Item:
    kind: str
    name: object = None
    at: object = None
    reach: object = None


def contact(net):
    return Item("contact", net)


def bare():
    return Item("bare")


def finger(device, at=None, reach=None):
    """A finger, its gate contact at a level, and that contact's Metal1 run on to another level."""
    return Item("finger", device, at, reach)


def _diffusion(net):
    if net is None:
        return None
    return bare() if net == "." else contact(net)


@dataclass(frozen=True)
class Column:
    p: object = None
    n: object = None
    pin: object = None
    cut: object = None
    split: bool = False

    def item(self, row):
        return getattr(self, row)


def pin(net, level):
    """Pin landing on the net's wire at a level, on the next pin-grid point."""
    return Column(pin=(net, level))


def column(p=None, n=None, split=False):
    return Column(p, n, split=split)


def cut(row=None):
    """Diffusion break in both rows, or in one row while the other runs on."""
    if row is None:
        return Column(None, None)
    if row not in KINDS.values():
        raise ValueError(f"cut in row {row!r}, not p or n")
    return Column(cut=row)


def diff(p, n):
    """Diffusion in each row: a net, '.' for no contact, None for none."""
    return Column(_diffusion(p), _diffusion(n))


def gate(p, n, at=None, split=False):
    """Fingers in each row. at is a level for one contact, or {'p': level, 'n': level}.

    A split column keeps the P and N fingers apart in the gap even on one net.
    """
    if isinstance(at, dict):
        unknown = set(at) - {"p", "n"}
        if unknown:
            raise ValueError(f"gate contact rows {sorted(unknown)} are not p or n")
        return Column(p and finger(p, at.get("p")), n and finger(n, at.get("n")), split=split)
    if split:
        raise ValueError("a split column needs a contact level for each row")
    if p:
        return Column(finger(p, at), n and finger(n))
    return Column(None, n and finger(n, at))


# ==============================================================================
# Cell
# ==============================================================================

@dataclass
class Cell:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    sticks: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    bars: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    settings: list = field(default_factory=list)
    selects: list = field(default_factory=list)
    jumpers: list = field(default_factory=list)
    stages: list = field(default_factory=list)

    def pmos(self, name, drain, gate, source, w, l, ng=1):
        self.devices[name] = Device(name, "pmos", drain, gate, source, w, l, ng)

    def nmos(self, name, drain, gate, source, w, l, ng=1):
        self.devices[name] = Device(name, "nmos", drain, gate, source, w, l, ng)

    def wire(self, net, level, devices=None):
        """Metal1 at a level; with devices, only between those devices' columns."""
        self.wires.append((net, level, None if devices is None else tuple(devices)))

    def poly(self, net, level, devices):
        self.bars.append((net, level, tuple(devices)))

    def metal2(self, net, level, devices=None):
        """Metal2 at a gap level over everything, with Via1 where the net meets the level."""
        self.jumpers.append((net, level, None if devices is None else tuple(devices)))

    def stage(self, net, output, function, held):
        """Input of a later Schmitt stage, swept from a source with the pins held."""
        self.stages.append((net, output, function, dict(held)))

    def select(self, net, by, low, high):
        """Pass-gate selector: net passes low while by is 0 and high while by is 1."""
        self.selects.append((net, by, low, high))

    @property
    def outputs(self):
        if self.functions:
            return list(self.functions)
        drains = {net for device in self.devices.values() for net in (device.drain, device.source)}
        return [port for port in self.ports if port not in RAILS and port in drains]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in RAILS and port not in self.outputs]

    @property
    def data_inputs(self):
        return [port for port in self.inputs if port not in self.settings]
