# ------------------------------------------------------------------------------
# devices.py   MOS column pieces: contacts, straps, gate fingers
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from dehyst.layout.rules import RuleError

# largest distance from the grid, in grid steps, that a length may carry
TOLERANCE = 0.01


def grid_units(value, grid, name):
    if not grid > 0:
        raise RuleError(f"grid {grid!r} um is not a positive length")
    steps = value / grid
    whole = round(steps)
    if abs(steps - whole) > TOLERANCE:
        raise RuleError(f"{name} of {value} um is off the {grid} um grid")
    return whole


def centred(size):
    """Edges about 0 of a shape size steps wide. An odd size sits half a step right."""
    low = -(size // 2)
    return low, low + size


@dataclass(frozen=True)
class Rect:
    """Rectangle in grid steps, relative to its column's x, absolute in y."""
    layer: str
    dx0: int
    y0: int
    dx1: int
    y1: int
    net: object = None


class DeviceRules:
    """Distances that one MOS column needs, in grid steps of the rule table."""

    def __init__(self, rules):
        self.grid = rules["grid"]
        self.contact = self.units(rules, "Cnt.a")
        self.contact_space = self.units(rules, "Cnt.b")
        self.activ_enclosure = self.units(rules, "Cnt.c")
        self.poly_enclosure = self.units(rules, "Cnt.d")
        self.contact_to_gate = self.units(rules, "Cnt.f")
        self.metal_width = self.units(rules, "M1.a")
        self.metal_space = self.units(rules, "M1.b")
        self.metal_end = self.units(rules, "M1.c1")
        self.endcap = self.units(rules, "Gat.c")
        self.poly_space = self.units(rules, "Gat.b")
        self.activ_space = self.units(rules, "Act.b")

    def units(self, rules, name):
        return grid_units(rules[name], self.grid, f"rule {name}")

    @property
    def contact_edges(self):
        return centred(self.contact)

    @property
    def activ_past_contact(self):
        """Activ edges of an end column, either side of its centre."""
        left, right = self.contact_edges
        return left - self.activ_enclosure, right + self.activ_enclosure

    @property
    def pad(self):
        """Side of the poly landing under a gate contact."""
        return self.contact + 2 * self.poly_enclosure

    def contact_to_gate_centre(self, length, gate_right):
        """Least step between a contact column and a gate column of this length."""
        finger = centred(length)
        if gate_right:
            return self.contact_edges[1] + self.contact_to_gate - finger[0]
        return finger[1] + self.contact_to_gate - self.contact_edges[0]

    def contact_rows(self, y0, y1, toward):
        """Contacts packed at Cnt.b between Activ edges y0 and y1, pushed to one end."""
        inner0 = y0 + self.activ_enclosure
        inner1 = y1 - self.activ_enclosure
        pitch = self.contact + self.contact_space
        count = (inner1 - inner0 + self.contact_space) // pitch
        if count < 1:
            raise ValueError(f"Activ from {y0 * self.grid:.3f} to {y1 * self.grid:.3f} holds no contact")
        span = count * self.contact + (count - 1) * self.contact_space
        start = inner0 if toward == "low" else inner1 - span
        return [(start + index * pitch, start + index * pitch + self.contact) for index in range(count)]

    def contact_rects(self, rows):
        left, right = self.contact_edges
        return [Rect("Cont", left, y0, right, y1) for y0, y1 in rows]

    def strap_span(self, rows):
        """Metal1 over a contact column, with end enclosure."""
        return rows[0][0] - self.metal_end, rows[-1][1] + self.metal_end

    def finger(self, length, y0, y1, net):
        left, right = centred(length)
        return Rect("GatPoly", left, y0, right, y1, net)
