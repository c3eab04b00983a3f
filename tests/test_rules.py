import dataclasses
import shutil

import pytest

from fuma.deck import DECKS, DeckError, compare, deck_values, kit_root
from fuma.rules import JSON, MAXIMAL, RULES, Rule


def kit_deck(tmp_path, json_text=None, maximal_text=None):
    real = kit_root() / "ihp-sg13g2" / DECKS
    folder = tmp_path / "ihp-sg13g2" / DECKS
    folder.mkdir(parents=True)
    for name, text in [(JSON, json_text), (MAXIMAL, maximal_text)]:
        if text is None:
            shutil.copy(real / name, folder / name)
        else:
            (folder / name).write_text(text)
    return folder


def lowered(name, factor=0.9):
    table = dict(RULES)
    table[name] = dataclasses.replace(table[name], value=round(table[name].value * factor, 6))
    return table


# real table

def test_table_matches_deck():
    assert compare(RULES, deck_values(kit_root())) == []


def test_every_rule_has_a_known_deck():
    assert {rule.deck for rule in RULES.values()} <= {JSON, MAXIMAL}


# wrong values

@pytest.mark.parametrize("name", ["M1.b", "M2.a", "Cnt.f", "LU.d"])
def test_value_ten_percent_low(name):
    values = deck_values(kit_root())
    problems = set(compare(lowered(name), values)) - set(compare(RULES, values))
    assert len(problems) == 1
    assert problems.pop().startswith(name + ":")


def test_value_just_off():
    values = deck_values(kit_root())
    rule = RULES["M1.b"]
    assert compare([rule], values) == []
    assert len(compare([dataclasses.replace(rule, value=0.180001)], values)) == 1
    assert len(compare([dataclasses.replace(rule, value=0.179999)], values)) == 1
    assert compare([dataclasses.replace(rule, value=0.18 + 1e-9)], values) == []


@pytest.mark.parametrize("entry", [
    Rule("M1.zz", 0.18, JSON),
    Rule("M1.b", 0.18, MAXIMAL, "M1.zz"),
    Rule("LBE.h", 0.18, JSON),
    Rule("M1.b", 0.18, "nodeck.drc"),
])
def test_undefined_key(entry):
    problems = compare([entry], deck_values(kit_root()))
    assert len(problems) == 1
    assert entry.deck_key in problems[0]


# broken kits

def test_unknown_kit():
    with pytest.raises(DeckError, match="nokit"):
        deck_values(kit_root(), kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT"):
        kit_root()


@pytest.mark.parametrize("name", [JSON, MAXIMAL])
def test_missing_file(tmp_path, name):
    folder = kit_deck(tmp_path)
    (folder / name).unlink()
    with pytest.raises(DeckError, match="missing"):
        deck_values(tmp_path)


@pytest.mark.parametrize("text", [
    '{ "drc_rules": { "M1_b": 0.18, ',
    '{ "rules": { "M1_b": 0.18 } }',
    '{ "drc_rules": { "LBE_h": "No value" } }',
    "",
])
def test_garbled_json(tmp_path, text):
    kit_deck(tmp_path, json_text=text)
    with pytest.raises(DeckError, match=JSON):
        deck_values(tmp_path)


@pytest.mark.parametrize("text", [
    'end.().output("M1.b" "Min. Metal1 space = 0.18")\n',
    "end.().output(M1.b, Min. Metal1 space = 0.18)\n",
    'end.().output("LU.d", "Max. extension of NWell tie Activ tie beyond Cont = ")\n',
    'end.().output("LU.d", "Max. extension of NWell tie Activ tie beyond Cont = six")\n',
    "",
])
def test_garbled_maximal(tmp_path, text):
    kit_deck(tmp_path, maximal_text=text)
    with pytest.raises(DeckError, match=MAXIMAL):
        deck_values(tmp_path)


def test_empty_output_among_good_lines(tmp_path):
    real = (kit_root() / "ihp-sg13g2" / DECKS / MAXIMAL).read_text(encoding="utf-8")
    kit_deck(tmp_path, maximal_text=real + 'end.().output("LU.x", "Max. extension = ")\n')
    with pytest.raises(DeckError, match="LU.x"):
        deck_values(tmp_path)
