# ------------------------------------------------------------------------------
# rules.py   design-rule table read from the kit's rule values
# ------------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
DECK_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(Exception):
    pass


# ==============================================================================
# Rule names used by the generator
# ==============================================================================

# name in the layout rules         meaning
RULES = {
    "grid":   "manufacturing grid",
    "Act.a":  "Activ width",                        # held: narrower finger refused
    "Act.b":  "Activ space",
    "Gat.a":  "GatPoly width",                      # held: shorter finger refused
    "Gat.b":  "GatPoly space",
    "Gat.c":  "GatPoly extension over Activ",
    "Gat.d":  "GatPoly space to Activ",
    "Cnt.a":  "Cont size",
    "Cnt.b":  "Cont space",
    "Cnt.c":  "Activ enclosure of Cont",
    "Cnt.d":  "GatPoly enclosure of Cont",
    "Cnt.e":  "Cont on GatPoly space to Activ",
    "Cnt.f":  "Cont on Activ space to GatPoly",
    "M1.a":   "Metal1 width",
    "M1.b":   "Metal1 space",
    "M1.c1":  "Metal1 end enclosure of Cont",
    "M1.d":   "Metal1 area",
    "M1.e":   "Metal1 space beside a wide line on a long run",
    "M1.e_w": "Metal1 width above which M1.e holds",
    "M1.e_cr": "Metal1 parallel run above which M1.e holds",
    "V1.a":   "Via1 size",
    "V1.b":   "Via1 space",
    "V1.c":   "Metal1 enclosure of Via1",
    "V1.c1":  "Metal1 end enclosure of Via1",
    "Mn.a":   "Metal2 width",
    "Mn.b":   "Metal2 space",
    "Mn.c":   "Metal2 enclosure of Via1",
    "Mn.d":   "Metal2 area",
    "M2.c1":  "Metal2 end enclosure of Via1",
    "Gat.e":  "GatPoly area",                       # not read, measured per cell
    "Cnt.g1": "pSD space to Cont on n+ Activ",      # not read, measured per cell
    "Cnt.g2": "pSD overlap of Cont on p+ Activ",    # not read, measured per cell
    "pSD.c":  "pSD enclosure of p+ Activ in NWell",
    "pSD.i":  "pSD enclosure of PFET gate",
    "pSD.j":  "pSD space to NFET gate",
}


def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise RuleError(f"kit {kit} is not under PDK_ROOT ({pdk_root})")
    return root


def deck_name(rule):
    return rule.replace(".", "_")


def read_rule_file(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule file {path} is missing")
    try:
        data = json.loads(path.read_text())
        values = data["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"rule file {path} is garbled: {error}") from None
    if not isinstance(values, dict):
        raise RuleError(f"rule file {path} is garbled: drc_rules is not a table")
    return values


def read_deck(path):
    """Values that the maximal deck states in its rule messages, by rule name."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule deck {path} is missing")
    found = {}
    for name, value in re.findall(r'output\("([\w.]+)",\s*"[^"]*=\s*([-\d.]+)\s*"\)', path.read_text()):
        found.setdefault(name, value)
    return found


class Rules:
    """Rule values in um, looked up by the layout rules' names."""

    # A rule that only the maximal deck checks is missing from the rule file,
    # so its value is read from the deck's own message for that rule.
    def __init__(self, kit=KIT, path=None, names=RULES, deck=None):
        self.kit = kit
        self.path = Path(path) if path else kit_root(kit) / RULE_FILE
        if deck is None and path is None:
            deck = kit_root(kit) / DECK_FILE
        values = read_rule_file(self.path)
        stated = None
        self.values = {}
        for rule in names:
            key = deck_name(rule)
            if key not in values:
                if deck is None:
                    raise RuleError(f"rule {rule} ({key}) is missing from {self.path}")
                stated = read_deck(deck) if stated is None else stated
                if rule not in stated:
                    raise RuleError(f"rule {rule} ({key}) is missing from {self.path} and {deck}")
                try:
                    self.values[rule] = float(stated[rule])
                except ValueError:
                    raise RuleError(f"rule {rule} in {deck} is not a number: {stated[rule]!r}") from None
                continue
            value = values[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"rule {rule} ({key}) in {self.path} is not a number: {value!r}")
            self.values[rule] = float(value)

    def __getitem__(self, rule):
        try:
            return self.values[rule]
        except KeyError:
            raise RuleError(f"rule {rule} is not in the rule table") from None


# ==============================================================================
# Spacing table
# ==============================================================================

# A row holds when the nets match and the wider shape is wider than its width
# rule and the two run side by side for longer than its run rule, both strict
# as the kit's deck measures them. The largest holding row wins.
SPACING = (
    # first               second      nets         width     run        rule
    ("Metal1",            "Metal1",   "different", None,     None,      "M1.b"),
    ("Metal1",            "Metal1",   "different", "M1.e_w", "M1.e_cr", "M1.e"),
    ("GatPoly",           "GatPoly",  "any",       None,     None,      "Gat.b"),
    ("Activ",             "Activ",    "different", None,     None,      "Act.b"),
    ("Cont",              "Cont",     "any",       None,     None,      "Cnt.b"),
    ("Cont on Activ",     "GatPoly",  "any",       None,     None,      "Cnt.f"),
    ("Cont on GatPoly",   "Activ",    "any",       None,     None,      "Cnt.e"),
    ("GatPoly off Activ", "Activ",    "any",       None,     None,      "Gat.d"),
    ("Via1",              "Via1",     "any",       None,     None,      "V1.b"),
)


class SpacingTable:

    def __init__(self, rules, rows=SPACING):
        self.rows = []
        for first, second, nets, width, run, rule in rows:
            if nets not in ("any", "different"):
                raise RuleError(f"spacing row for {rule} has nets {nets!r}")
            limits = tuple(None if key is None else rules[key] for key in (width, run))
            self.rows.append((first, second, nets, *limits, rules[rule], rule))

    def lookup(self, first, second, same, width=0.0, run=0.0):
        """Space and rule name between shapes of the given kinds, or None."""
        first, second = set(first), set(second)
        best = None
        for one, other, nets, least_width, least_run, value, rule in self.rows:
            if not ((one in first and other in second) or (one in second and other in first)):
                continue
            if nets == "different" and same:
                continue
            if least_width is not None and not width > least_width:
                continue
            if least_run is not None and not run > least_run:
                continue
            if best is None or value > best[0]:
                best = (value, rule)
        return best

    def space(self, first, second, same, width=0.0, run=0.0):
        found = self.lookup(first, second, same, width, run)
        return None if found is None else found[0]


# ==============================================================================
# Layers
# ==============================================================================

LAYERS = {
    "Activ":      "Activ.drawing",
    "GatPoly":    "GatPoly.drawing",
    "Cont":       "Cont.drawing",
    "Metal1":     "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "Via1":       "Via1.drawing",
    "Metal2":     "Metal2.drawing",
    "pSD":        "pSD.drawing",
    "NWell":      "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


def read_layers(kit=KIT, path=None):
    """GDS layer and datatype of each layer, from the kit's layer properties."""
    import xml.etree.ElementTree as ElementTree

    path = Path(path) if path else kit_root(kit) / LAYER_FILE
    if not path.is_file():
        raise RuleError(f"layer file {path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RuleError(f"layer file {path} is garbled: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name] = source
    layers = {}
    for short, name in LAYERS.items():
        if name not in sources:
            raise RuleError(f"layer {name} is missing from {path}")
        try:
            layer, datatype = (int(part) for part in sources[name].split("@")[0].split("/"))
        except ValueError:
            raise RuleError(f"layer {name} in {path} is garbled: {sources[name]!r}") from None
        layers[short] = (layer, datatype)
    return layers
