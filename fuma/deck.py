import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from fuma.rules import JSON, MAXIMAL

KIT = "ihp-sg13g2"
DECKS = "libs.tech/klayout/tech/drc/rule_decks"
PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"

OUTPUT = re.compile(r'output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
SOURCE = re.compile(r"\s*(\d+)/(\d+)\s*(@\d+)?\s*")


class DeckError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    return Path(root)


def kit_folder(root, kit=KIT):
    folder = Path(root) / kit
    if not folder.is_dir():
        raise DeckError(f"kit {kit} not found: no folder {folder}")
    return folder


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DeckError(f"missing kit file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read {path}: {error}") from None


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


# rule decks

def json_values(path):
    try:
        table = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DeckError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("drc_rules"), dict):
        raise DeckError(f"{path} has no drc_rules table")

    values = {}
    for key, value in table["drc_rules"].items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[key] = float(value)
    if not values:
        raise DeckError(f"{path}: drc_rules holds no number")
    return values


def maximal_values(path):
    values = {}
    for name, message in OUTPUT.findall(read_text(path)):
        if "=" not in message:
            continue
        value = number(message.rsplit("=", 1)[1].strip())
        if value is None:
            raise DeckError(f'{path}: output("{name}", "{message}") has no number after the last "="')
        if name in values and values[name] != value:
            raise DeckError(f"{path}: {name} is given as both {values[name]} and {value}")
        values[name] = value
    if not values:
        raise DeckError(f'{path}: no output("NAME", "... = N") line found')
    return values


def deck_values(root, kit=KIT):
    folder = kit_folder(root, kit) / DECKS
    values = {}
    for key, value in json_values(folder / JSON).items():
        values[JSON, key] = value
    for key, value in maximal_values(folder / MAXIMAL).items():
        values[MAXIMAL, key] = value
    return values


def compare(rules, values):
    if isinstance(rules, dict):
        rules = rules.values()
    problems = []
    for rule in rules:
        deck_value = values.get((rule.deck, rule.deck_key))
        if deck_value is None:
            problems.append(f"{rule.name}: {rule.deck} defines no {rule.deck_key}")
        elif round(rule.value, 6) != round(deck_value, 6):
            problems.append(
                f"{rule.name}: table has {rule.value}, {rule.deck} has {rule.deck_key} = {deck_value}")
    return problems


# layer properties

def layer_properties(root, kit=KIT):
    path = kit_folder(root, kit) / PROPERTIES
    try:
        tree = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise DeckError(f"{path} is not valid XML: {error}") from None

    layers = {}
    for entry in tree.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source")
        if not name or source is None:
            continue
        match = SOURCE.fullmatch(source)
        if not match:
            raise DeckError(f"{path}: {name} has source {source!r}, not LAYER/DATATYPE")
        layer = (int(match[1]), int(match[2]))
        if name in layers and layers[name] != layer:
            raise DeckError(f"{path}: {name} is given as both {layers[name]} and {layer}")
        layers[name] = layer
    if not layers:
        raise DeckError(f"{path}: no <name> with a <source> found")
    return layers


def compare_layers(layers, properties):
    problems = []
    for name, layer in layers.items():
        full = name if "." in name else name + ".drawing"
        kit_layer = properties.get(full)
        if kit_layer is None:
            problems.append(f"{name}: the layer properties define no {full}")
        elif tuple(layer) != kit_layer:
            problems.append(f"{name}: table has {layer[0]}/{layer[1]}, the kit has {full} on {kit_layer[0]}/{kit_layer[1]}")
    return problems
