# ------------------------------------------------------------------------------
# row.py   row template, device models and layers of one row
# ------------------------------------------------------------------------------

from dehyst.layout import template as geometry
from dehyst.layout.devices import grid_units
from dehyst.layout.rules import RuleError, Rules, SpacingTable, read_layers
from dehyst.layout.template import Template

MODELS = {"p": "sg13_lv_pmos", "n": "sg13_lv_nmos"}


class Row:
    """The 1.2 V core row, in whole grid steps."""

    def __init__(self, rules=None, layers=None, models=MODELS):
        self.rules = rules or Rules()
        self.layers = layers or read_layers()
        self.models = dict(models)
        self.template = Template(self.rules)
        self.spacing = SpacingTable(self.rules)
        self.grid = self.rules["grid"]

        template = self.template
        self.height = self.units(geometry.HEIGHT, "cell height")
        self.site = self.units(geometry.SITE_WIDTH, "site width")
        self.pin_pitch = self.units(geometry.PIN_PITCH, "pin pitch")
        self.rail_half = self.units(geometry.RAIL_HALF, "rail half width")
        self.n_band_bottom = self.units(template.n_band_bottom, "N band bottom")
        self.p_band_top = self.units(template.p_band_top, "P band top")
        self.n_strap_floor = self.units(template.n_strap_floor, "N strap floor")
        self.p_strap_ceiling = self.units(template.p_strap_ceiling, "P strap ceiling")

        # pSD overhangs the cell edge by less than it must enclose P Activ
        self.p_activ_inset = self.units(self.rules["pSD.c"] - geometry.PSD_OVERHANG, "P Activ inset")

    def units(self, value, name):
        return grid_units(value, self.grid, name)

    def um(self, steps):
        return round(steps * self.grid, 6)

    def rule(self, name):
        return self.units(self.rules[name], f"rule {name}")

    def space(self, first, second, same, width=0, run=0):
        """Table spacing in grid steps between two shapes, or None."""
        value = self.spacing.space(first, second, same, self.um(width), self.um(run))
        if value is None:
            return None
        return self.units(value, f"spacing of {sorted(first)} to {sorted(second)}")

    def model(self, row):
        try:
            return self.models[row]
        except KeyError:
            raise RuleError(f"row has no device model for {row}") from None
