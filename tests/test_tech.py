import ast
import json
import os
import re
from pathlib import Path
from xml.etree import ElementTree

import pytest

from sabl import tech

SOURCE = Path(tech.__file__)
TABLES = {"RULES", "TEMPLATE", "LAYERS", "LCLAYOUT_CHOICES"}
# 0 is the row's lower edge, 1 and 2 count and halve, 3 is snap's decimal places (1 nm),
# 1000 and 1e6 turn um and um2 into nm and nm2; the lclayout section uses only 0 and 2.
STRUCTURAL = {0, 1, 2, 3, 1000, 1e6}
# The kit gives these in um2, so they sit on the area grid instead.
AREAS = {"Act.d", "Gat.e", "pSD.g", "pSD.k", "M1.d", "M2.d"}
GRID = 0.005

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
DECK_VALUES = KIT / "drc" / "rule_decks" / "sg13g2_tech_default.json"
DECK_TEXT = KIT / "drc" / "rule_decks" / "sg13g2_maximal.drc"
LAYER_MAP = KIT / "sg13g2.lyp"
# our layer name without a purpose is the kit's drawing purpose, but for the cell boundary
PURPOSE = {"prBoundary": "boundary"}


def bare_numbers(path):
    found = []
    for statement in ast.parse(Path(path).read_text()).body:
        if isinstance(statement, ast.Assign) and any(
                isinstance(target, ast.Name) and target.id in TABLES for target in statement.targets):
            continue
        for node in ast.walk(statement):
            if (isinstance(node, ast.Constant) and type(node.value) in (int, float)
                    and node.value not in STRUCTURAL):
                found.append((node.lineno, node.value))
    return found


def on_grid(value, grid):
    return abs(round(value / grid) * grid - value) < 1e-9


@pytest.mark.parametrize("name", tech.RULES)
def test_rule_name_and_value(name):
    value = tech.RULES[name]
    assert name == "Grid" or re.fullmatch(r"[A-Za-z]+[0-9]?\.[a-z][0-9]?", name)
    assert value > 0 or (name == "M1.c" and value == 0.0)
    assert on_grid(value, GRID * GRID if name in AREAS else GRID), value


def test_area_rules_exist():
    assert AREAS <= set(tech.RULES)


def test_no_bare_numbers_outside_tables():
    assert bare_numbers(SOURCE) == []


@pytest.mark.parametrize("planted", ["160", "nm(0.16)", "-nm(0.16)"])
def test_planted_rule_value_is_found(tmp_path, planted):
    text = SOURCE.read_text()
    line = 'minimum_pin_width = nm(RULES["M1.a"])'
    assert line in text
    copy = tmp_path / "tech.py"
    copy.write_text(text.replace(line, f"minimum_pin_width = {planted}"))
    found = bare_numbers(copy)
    assert [value for _, value in found] == [160 if planted == "160" else 0.16]


# KIT'S OWN VALUES

def deck_key(rule):
    # The values file writes Cnt.a as Cnt_a, and Metal2's rules as Mn_*.
    return "grid" if rule == "Grid" else rule.replace("M2.", "Mn.").replace(".", "_")


def deck_values(path):
    values = json.loads(Path(path).read_text()).get("drc_rules")
    if not isinstance(values, dict) or not values:
        raise ValueError(f"{path}: no drc_rules table")
    return values


def deck_descriptions(path):
    # The values file lacks M2.c1; the deck's own report text gives it, as in output("M2.c1", "... = 0.05").
    found = {}
    pattern = r'output\("([^"]+)",\s*"[^"]*= ([0-9.]+)"\)'
    for name, value in re.findall(pattern, Path(path).read_text(encoding="utf-8")):
        found.setdefault(name, set()).add(float(value))
    if not found:
        raise ValueError(f"{path}: no rule descriptions")
    return found


def rule_differences(rules, values, descriptions):
    found = []
    for name, ours in rules.items():
        if deck_key(name) in values:
            kit = {float(values[deck_key(name)])}
        else:
            kit = descriptions.get(name, set())
        if len(kit) != 1 or abs(ours - next(iter(kit))) > 1e-9:
            found.append((name, ours, sorted(kit)))
    return found


def layer_map(path):
    found = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            number, datatype = source.split("@")[0].split("/")
            found[name] = (int(number), int(datatype))
    if not found:
        raise ValueError(f"{path}: no named layers")
    return found


def kit_layer_name(name):
    return name if "." in name else f"{name}.{PURPOSE.get(name, 'drawing')}"


def layer_differences(layers, kit):
    return [(name, value, kit.get(kit_layer_name(name))) for name, value in layers.items()
            if kit.get(kit_layer_name(name)) != value]


def test_rules_match_the_kit_deck():
    assert rule_differences(tech.RULES, deck_values(DECK_VALUES), deck_descriptions(DECK_TEXT)) == []


def test_rule_from_the_deck_description():
    assert deck_descriptions(DECK_TEXT)["M2.c1"] == {0.05}
    assert deck_key("M2.c1") not in deck_values(DECK_VALUES)


@pytest.mark.parametrize("name, value", [("Cnt.f", 0.115), ("Cnt.f", 0.105), ("M2.a", 0.205),
                                         ("M2.c1", 0.055), ("Grid", 0.001)])
def test_changed_rule_value_is_found(name, value):
    rules = dict(tech.RULES, **{name: value})
    found = rule_differences(rules, deck_values(DECK_VALUES), deck_descriptions(DECK_TEXT))
    assert [(rule, ours) for rule, ours, _ in found] == [(name, value)]


def test_rule_unknown_to_the_kit_is_found():
    found = rule_differences({"Cnt.z": 0.1}, deck_values(DECK_VALUES), deck_descriptions(DECK_TEXT))
    assert found == [("Cnt.z", 0.1, [])]


def test_rule_with_two_kit_values_is_found():
    assert rule_differences({"M2.c1": 0.05}, {}, {"M2.c1": {0.05, 0.06}}) == [("M2.c1", 0.05, [0.05, 0.06])]


@pytest.mark.parametrize("text", ['{"rules": {"Cnt_a": 0.16}}', '{"drc_rules": {}}', "{"],
                         ids=["no-table", "empty-table", "garbled"])
def test_garbled_deck_values(tmp_path, text):
    path = tmp_path / "values.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        deck_values(path)


def test_missing_kit_files(tmp_path):
    for reader in (deck_values, deck_descriptions, layer_map):
        with pytest.raises(OSError):
            reader(tmp_path / "absent")


def test_layers_match_the_kit_map():
    assert layer_differences(tech.LAYERS, layer_map(LAYER_MAP)) == []


@pytest.mark.parametrize("name, value", [("Via1", (19, 2)), ("Metal2", (10, 4)), ("prBoundary", (189, 0))])
def test_changed_layer_is_found(name, value):
    layers = dict(tech.LAYERS, **{name: value})
    assert [entry[:2] for entry in layer_differences(layers, layer_map(LAYER_MAP))] == [(name, value)]


def test_garbled_layer_map(tmp_path):
    path = tmp_path / "layers.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name></properties></layer-properties>")
    with pytest.raises(ValueError):
        layer_map(path)
    path.write_text("<layer-properties>")
    with pytest.raises(ElementTree.ParseError):
        layer_map(path)
