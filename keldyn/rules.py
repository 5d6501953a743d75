# Rule table loader

import json
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TECH_TABLE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
DEFAULT_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"

# Area rules are in square micrometres and need not sit on the grid.
AREA_RULES = {"Act.d", "Gat.e", "pSD.k", "M1.d", "Mn.d"}

SENSES = ("min", "max", "exact")
TOLERANCE = 1e-9


class RuleError(ValueError):
    pass


class Rules:
    def __init__(self, kit, values, senses, kit_values, layers):
        self.kit = kit
        self.values = values
        self.senses = senses
        self.kit_values = kit_values
        self.layers = layers

    def __getitem__(self, name):
        return self.values[name]

    def kit_value(self, name):
        return self.kit_values[name]

    def sense(self, name):
        return self.senses[name]

    def layer(self, name):
        return self.layers[name]

    @property
    def grid(self):
        return self.values["grid"]

    def snap(self, x):
        return round(round(x / self.grid) * self.grid, 9)

    def names(self):
        return list(self.values)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_table(path):
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"kit rule table {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"kit rule table {path} cannot be read: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f'kit rule table {path} has no "drc_rules" object')
    return data["drc_rules"]


def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise RuleError(f"kit layer table {path} is missing") from None
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"kit layer table {path} cannot be read: {error}") from None
    if root.tag != "layer-properties":
        raise RuleError(f"kit layer table {path} is not a KLayout layer table")
    return {entry.findtext("name"): entry.findtext("source") for entry in root.iter("properties")}


def find_layer(name, kit_name, kit_layers, path):
    if not isinstance(kit_name, str):
        raise RuleError(f"layer {name} must name a kit layer as a string")
    if kit_name not in kit_layers:
        raise RuleError(f"layer {name}: {kit_name} is not in kit layer table {path}")
    match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", kit_layers[kit_name] or "")
    if not match:
        raise RuleError(f"layer {name}: {kit_name} has a garbled source {kit_layers[kit_name]!r} in {path}")
    return int(match[1]), int(match[2])


def check_rule(name, entry, kit_rules):
    if not isinstance(entry, dict) or "value" not in entry:
        raise RuleError(f"rule {name} has no value")
    value, sense = entry["value"], entry.get("sense")
    if not is_number(value):
        raise RuleError(f"rule {name} value {value!r} is not a number")
    if sense not in SENSES:
        raise RuleError(f"rule {name} has unknown sense {sense!r}")

    # Look up the kit value
    key = name.replace(".", "_")
    if key not in kit_rules:
        raise RuleError(f"rule {name} is not in the kit rule table (key {key})")
    kit_value = kit_rules[key]
    if not is_number(kit_value):
        raise RuleError(f"rule {name} kit value {kit_value!r} is not a number")

    # Compare against the kit value
    allowed = {
        "min": value >= kit_value - TOLERANCE,
        "max": value <= kit_value + TOLERANCE,
        "exact": abs(value - kit_value) <= TOLERANCE,
    }
    if not allowed[sense]:
        raise RuleError(f"rule {name} value {value} breaks its {sense} sense against kit value {kit_value}")
    return float(value), sense, float(kit_value)


def load(path="layout/rules.toml", pdk_root=None):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"rule table {path} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"rule table {path} cannot be read: {error}") from None

    # Find the kit
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise RuleError(f"rule table {path} names no kit")
    kit_root = Path(pdk_root) / kit
    if not kit_root.is_dir():
        raise RuleError(f"kit {kit} from {path} is not installed under {pdk_root}")

    # Merge the kit tables the way the DRC deck does, so the default table wins
    kit_rules = read_table(kit_root / TECH_TABLE)
    kit_rules.update(read_table(kit_root / DEFAULT_TABLE))

    # Check every rule
    values, senses, kit_values = {}, {}, {}
    for name, entry in table.get("rules", {}).items():
        values[name], senses[name], kit_values[name] = check_rule(name, entry, kit_rules)

    # Check lengths against the grid
    grid = values.get("grid")
    if not grid or grid <= 0:
        raise RuleError(f"rule table {path} has no positive grid rule")
    for name, value in values.items():
        if name not in AREA_RULES and abs(value - round(value / grid) * grid) > TOLERANCE:
            raise RuleError(f"rule {name} value {value} is off the {grid} grid")

    # Resolve layers
    layer_path = kit_root / LAYER_TABLE
    kit_layers = read_layers(layer_path)
    layers = {}
    for name, kit_name in table.get("layers", {}).items():
        layers[name] = find_layer(name, kit_name, kit_layers, layer_path)

    return Rules(kit, values, senses, kit_values, layers)


def main(arguments):
    path = arguments[0] if arguments else "layout/rules.toml"
    try:
        rules = load(path)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # List rules and layers
    print(f"{'rule':10} {'value':>8} {'sense':6} {'kit':>8}")
    for name in rules.names():
        print(f"{name:10} {rules[name]:8g} {rules.sense(name):6} {rules.kit_value(name):8g}")
    print(f"{len(rules.names())} rules and {len(rules.layers)} layers checked against {rules.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
