import pytest

from fuma.deck import PROPERTIES, DeckError, compare_layers, kit_root, layer_properties
from fuma.layers import LAYERS


def kit_properties(tmp_path, text):
    path = tmp_path / "ihp-sg13g2" / PROPERTIES
    path.parent.mkdir(parents=True)
    if text is not None:
        path.write_text(text)
    return path


def properties_text(*pairs):
    entries = "".join(
        f"  <properties>\n    <name>{name}</name>\n    <source>{source}</source>\n  </properties>\n"
        for name, source in pairs)
    return f"<?xml version='1.0' encoding='UTF-8'?>\n<layer-properties>\n{entries}</layer-properties>\n"


# real table

def test_layers_match_kit():
    assert compare_layers(LAYERS, layer_properties(kit_root())) == []


def test_kit_properties_read():
    properties = layer_properties(kit_root())
    assert properties["Activ.drawing"] == (1, 0)
    assert properties["Metal1.text"] == (8, 25)


# wrong entries

@pytest.mark.parametrize("name, layer", [
    ("Metal1", (8, 1)),
    ("Metal1.pin", (9, 2)),
    ("Metal2.pin", (10, 0)),
    ("NWell", (30, 0)),
])
def test_wrong_layer(name, layer):
    table = dict(LAYERS, **{name: layer})
    problems = compare_layers(table, layer_properties(kit_root()))
    assert len(problems) == 1
    assert problems[0].startswith(name + ":")


@pytest.mark.parametrize("name", ["Metal9", "Metal1.nothing", "Activ.drawing.pin"])
def test_undefined_layer(name):
    problems = compare_layers({name: (8, 0)}, layer_properties(kit_root()))
    assert len(problems) == 1
    assert problems[0].startswith(name + ":")


def test_bare_name_is_drawing(tmp_path):
    kit_properties(tmp_path, properties_text(("Activ.drawing", "1/0"), ("Activ.pin", "1/2")))
    properties = layer_properties(tmp_path)
    assert compare_layers({"Activ": (1, 0), "Activ.pin": (1, 2)}, properties) == []
    assert len(compare_layers({"Activ": (1, 2)}, properties)) == 1


# broken kits

def test_unknown_kit():
    with pytest.raises(DeckError, match="nokit"):
        layer_properties(kit_root(), kit="nokit")


def test_missing_properties(tmp_path):
    kit_properties(tmp_path, None)
    with pytest.raises(DeckError, match="missing"):
        layer_properties(tmp_path)


@pytest.mark.parametrize("text", [
    "<layer-properties>\n  <properties>\n    <name>Activ.drawing</name>\n",
    "<layer-properties>\n</layer-properties>\n",
    properties_text(("Activ.drawing", "1-0")),
    properties_text(("Activ.drawing", "1/0"), ("Activ.drawing", "1/1")),
    "",
])
def test_garbled_properties(tmp_path, text):
    kit_properties(tmp_path, text)
    with pytest.raises(DeckError, match="sg13g2.lyp"):
        layer_properties(tmp_path)
