# ------------------------------------------------------------------------------
# devices.py   MOS column pieces: contacts, straps, gate fingers
# ------------------------------------------------------------------------------

from dataclasses import dataclass

EPSILON = 1e-6


@dataclass(frozen=True)
class Rect:
    """Rectangle relative to its column's x, absolute in y."""
    layer: str
    dx0: float
    y0: float
    dx1: float
    y1: float
    net: object = None


class DeviceRules:
    """Distances that one MOS column needs, from the rule table."""

    def __init__(self, rules):
        self.contact = rules["Cnt.a"]
        self.contact_space = rules["Cnt.b"]
        self.activ_enclosure = rules["Cnt.c"]
        self.poly_enclosure = rules["Cnt.d"]
        self.contact_to_gate = rules["Cnt.f"]
        self.metal_width = rules["M1.a"]
        self.metal_space = rules["M1.b"]
        self.metal_end = rules["M1.c1"]
        self.endcap = rules["Gat.c"]
        self.poly_space = rules["Gat.b"]
        self.activ_space = rules["Act.b"]

    @property
    def activ_past_contact(self):
        """Activ beyond a contact column's centre."""
        return self.contact / 2 + self.activ_enclosure

    @property
    def pad(self):
        """Side of the poly landing under a gate contact."""
        return self.contact + 2 * self.poly_enclosure

    def contact_to_gate_centre(self, length):
        return self.contact / 2 + self.contact_to_gate + length / 2

    def contact_rows(self, y0, y1, toward):
        """Contacts packed at Cnt.b between Activ edges y0 and y1, pushed to one end."""
        inner0 = y0 + self.activ_enclosure
        inner1 = y1 - self.activ_enclosure
        pitch = self.contact + self.contact_space
        count = int((inner1 - inner0 + self.contact_space) / pitch + EPSILON)
        if count < 1:
            raise ValueError(f"Activ from {y0:.3f} to {y1:.3f} holds no contact")
        span = count * self.contact + (count - 1) * self.contact_space
        start = inner0 if toward == "low" else inner1 - span
        return [(start + index * pitch, start + index * pitch + self.contact) for index in range(count)]

    def contact_rects(self, rows):
        half = self.contact / 2
        return [Rect("Cont", -half, y0, half, y1) for y0, y1 in rows]

    def strap_span(self, rows):
        """Metal1 over a contact column, with end enclosure."""
        return rows[0][0] - self.metal_end, rows[-1][1] + self.metal_end

    def finger(self, length, y0, y1, net):
        return Rect("GatPoly", -length / 2, y0, length / 2, y1, net)
