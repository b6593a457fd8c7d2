# ------------------------------------------------------------------------------
# devices.py   shapes of one MOS column in one row
# ------------------------------------------------------------------------------

import math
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


def apart(across, gap, space):
    """Two shapes across and gap steps apart keep space, corner to corner."""
    if across >= space or gap >= space:
        return True
    return across > 0 and gap > 0 and across * across + gap * gap >= space * space


def least_across(gap, space):
    """Least x step that keeps space from a shape gap steps away in y."""
    if gap <= 0:
        return space
    return math.isqrt(space * space - gap * gap - 1) + 1


def centred(size):
    """Edges about 0 of a shape size steps wide. An odd size sits half a step right."""
    low = -(size // 2)
    return low, low + size


# ==============================================================================
# Shapes
# ==============================================================================

KINDS = {
    ("Metal1", ""):        {"Metal1"},
    ("Activ", ""):         {"Activ"},
    ("GatPoly", "channel"): {"GatPoly"},
    ("GatPoly", ""):       {"GatPoly", "GatPoly off Activ"},
    ("GatPoly", "pad"):    {"GatPoly", "GatPoly off Activ"},
    ("Cont", "diff"):      {"Cont", "Cont on Activ"},
    ("Cont", "gate"):      {"Cont", "Cont on GatPoly"},
    ("Via1", ""):          {"Via1"},
}


@dataclass(frozen=True)
class Rect:
    """Rectangle in grid steps, relative to its column's x, absolute in y."""
    layer: str
    dx0: int
    y0: int
    dx1: int
    y1: int
    net: object = None
    role: str = ""
    island: object = None

    @property
    def kinds(self):
        return KINDS[(self.layer, self.role)]

    @property
    def width(self):
        return min(self.dx1 - self.dx0, self.y1 - self.y0)


# ==============================================================================
# One column
# ==============================================================================

class DeviceRules:
    """Sizes that one MOS column needs, in grid steps."""

    def __init__(self, row):
        rule = row.rule
        self.contact = rule("Cnt.a")
        self.contact_space = rule("Cnt.b")
        self.activ_enclosure = rule("Cnt.c")
        self.poly_enclosure = rule("Cnt.d")
        self.contact_to_activ = rule("Cnt.e")
        self.metal_width = rule("M1.a")
        self.metal_space = rule("M1.b")
        self.metal_end = rule("M1.c1")
        self.endcap = rule("Gat.c")
        self.poly_to_activ = rule("Gat.d")
        self.via = rule("V1.a")
        self.via_end = rule("V1.c1")
        self.via_side = rule("V1.c")
        self.metal2_width = rule("Mn.a")
        self.metal2_space = rule("Mn.b")
        self.metal2_side = rule("Mn.c")
        self.metal2_end = rule("M2.c1")
        self.metal2_area = row.rules["Mn.d"] / row.grid ** 2

    @property
    def contact_edges(self):
        return centred(self.contact)

    @property
    def activ_past_contact(self):
        left, right = self.contact_edges
        return left - self.activ_enclosure, right + self.activ_enclosure

    @property
    def pad(self):
        return self.contact + 2 * self.poly_enclosure

    @property
    def landing(self):
        return self.via + 2 * self.via_end

    def contact_rows(self, y0, y1, toward):
        """Contacts packed at Cnt.b between y0 and y1, pushed to one end."""
        pitch = self.contact + self.contact_space
        count = (y1 - y0 + self.contact_space) // pitch
        if count < 1:
            return []
        span = count * self.contact + (count - 1) * self.contact_space
        start = y0 if toward == "low" else y1 - span
        return [(start + index * pitch, start + index * pitch + self.contact) for index in range(count)]

    def contact_rects(self, rows, role="diff"):
        left, right = self.contact_edges
        return [Rect("Cont", left, y0, right, y1, role=role) for y0, y1 in rows]

    def strap_span(self, rows):
        return rows[0][0] - self.metal_end, rows[-1][1] + self.metal_end

    def pad_span(self, level):
        """Poly around a contact level."""
        return level[0] - self.poly_enclosure, level[1] + self.poly_enclosure

    def gate_contact(self, level, length, net):
        """Poly pad, contact and Metal1 of a gate contact at a level."""
        y0, y1 = level
        low, high = self.pad_span(level)
        pad = centred(max(self.pad, length))
        left, right = self.contact_edges
        return [
            Rect("GatPoly", pad[0], low, pad[1], high, net, "pad"),
            Rect("Cont", left, y0, right, y1, role="gate"),
            Rect("Metal1", left, y0 - self.metal_end, right, y1 + self.metal_end, net),
        ]
