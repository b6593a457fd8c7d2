# ------------------------------------------------------------------------------
# cell.py   cell description: devices, stick order, routing intent
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

RAILS = ("VDD", "VSS")
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    @property
    def model(self):
        return MODELS[self.kind]

    @property
    def body(self):
        return "VDD" if self.kind == "pmos" else "VSS"


@dataclass(frozen=True)
class Column:
    kind: str
    p: object = None
    n: object = None
    contact: object = None


def pin(net):
    """Input pin: poly contact and a Metal1 bar across the gap."""
    return Column("pin", contact=net)


def diff(p, n):
    """Diffusion column: net contacted in each row, '.' for no contact, None for none."""
    return Column("diff", p=p, n=n)


def gate(p, n):
    """Gate column: P device and N device on one poly finger."""
    return Column("gate", p=p, n=n)


def cut(contact=None):
    """Diffusion break, with a poly contact for the named gate net."""
    return Column("cut", contact=contact)


@dataclass
class Cell:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    sticks: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    functions: dict = field(default_factory=dict)
    settings: list = field(default_factory=list)

    def pmos(self, name, drain, gate, source, w, l):
        self.devices[name] = Device(name, "pmos", drain, gate, source, w, l)

    def nmos(self, name, drain, gate, source, w, l):
        self.devices[name] = Device(name, "nmos", drain, gate, source, w, l)

    @property
    def inputs(self):
        return [column.contact for column in self.sticks if column.kind == "pin"]

    @property
    def outputs(self):
        return [port for port in self.ports if port not in RAILS and port not in self.inputs]

    @property
    def data_inputs(self):
        return [port for port in self.inputs if port not in self.settings]
