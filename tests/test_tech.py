import ast
import re
from pathlib import Path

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

KIT_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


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


def test_layers_match_kit():
    assert {name: tech.LAYERS[name] for name in KIT_LAYERS} == KIT_LAYERS
