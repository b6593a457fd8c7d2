# ------------------------------------------------------------------------------
# template.py   row geometry shared with the kit's cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from dehyst.layout.devices import centred, grid_units

# ==============================================================================
# Row geometry of the kit's cells, um
# ==============================================================================

SITE_NAME = "CoreSite"
SITE_WIDTH = 0.48
HEIGHT = 3.78
PIN_PITCH = 0.48                # Metal2 routing grid, pins centred on it

RAIL_HALF = 0.22                # Metal1 rails, centred on y = 0 and y = HEIGHT
TAP_HALF = 0.15                 # tap Activ strips under the rails
TAP_PSD_HALF = 0.18             # pSD over the substrate tap
PSD_OVERHANG = 0.07             # pSD and tap pSD past the cell's sides
NWELL_OVERHANG = 0.24           # NWell past the cell's sides
NWELL_BOTTOM = 1.75
NWELL_TOP = 4.17
PSD_BOTTOM = 1.76
PSD_TOP = 3.60                  # just below the well tap Activ


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float


class Template:
    """Row geometry for a cell of a given width, from the rule table."""

    def __init__(self, rules):
        self.rules = rules
        self.height = HEIGHT
        self.site = SITE_WIDTH

        # device bands: end caps keep Gat.d from the taps, gates keep pSD.i and pSD.j
        endcap = rules["Gat.c"] + rules["Gat.d"]
        self.n_band_bottom = max(TAP_HALF + endcap, TAP_PSD_HALF + rules["pSD.j"])
        self.p_band_top = min(HEIGHT - TAP_HALF - endcap, PSD_TOP - rules["pSD.i"])

        # Metal1 straps keep M1.b from the rails
        self.n_strap_floor = RAIL_HALF + rules["M1.b"]
        self.p_strap_ceiling = HEIGHT - RAIL_HALF - rules["M1.b"]

    def width(self, span):
        """Whole number of sites that holds span um."""
        sites = -int(-round(span / self.site, 6) // 1)
        return max(sites, 1) * self.site

    def rails(self, width):
        return {
            "VSS": Box(0.0, -RAIL_HALF, width, RAIL_HALF),
            "VDD": Box(0.0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF),
        }

    def taps(self, width):
        """Substrate tap (in pSD) under VSS, well tap (outside pSD) under VDD."""
        return {
            "VSS": Box(0.0, -TAP_HALF, width, TAP_HALF),
            "VDD": Box(0.0, HEIGHT - TAP_HALF, width, HEIGHT + TAP_HALF),
        }

    def tap_contacts(self, width):
        """One Cont a site, centred in the site as the kit's cells have them."""
        grid = self.rules["grid"]
        low, high = centred(grid_units(self.rules["Cnt.a"], grid, "rule Cnt.a"))
        site = grid_units(self.site, grid, "site width")
        height = grid_units(HEIGHT, grid, "cell height")
        boxes = []
        for index in range(grid_units(width, grid, "cell width") // site):
            centre = index * site + site // 2
            for y in (0, height):
                edges = (centre + low, y + low, centre + high, y + high)
                boxes.append(Box(*(round(steps * grid, 6) for steps in edges)))
        return boxes

    def nwell(self, width):
        return Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)

    def psd(self, width):
        return [
            Box(-PSD_OVERHANG, -TAP_PSD_HALF, width + PSD_OVERHANG, TAP_PSD_HALF),
            Box(-PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, PSD_TOP),
        ]

    def boundary(self, width):
        return Box(0.0, 0.0, width, HEIGHT)
