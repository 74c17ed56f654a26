"""Kit layer reader tests"""

import pytest

import kit_layers


def write_kit(root, text):
    """Writes a layer file where the kit keeps it under root and returns its path."""
    path = root / kit_layers.LAYER_FILE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return str(path)


def layer_properties(layers):
    entries = "".join(
        f"  <properties>\n    <name>{name}</name>\n    <source>{source}</source>\n  </properties>\n"
        for name, source in layers
    )
    return f"<?xml version='1.0' encoding='UTF-8'?>\n<layer-properties>\n{entries}</layer-properties>\n"


def test_kit_file_gives_the_layers():
    found = kit_layers.layers(["Activ.drawing", "Metal1.pin", "TopMetal1.text", "TEXT.drawing"])
    print(f"{kit_layers.layer_file()}: {found}")
    assert found == {"Activ.drawing": (1, 0), "Metal1.pin": (8, 2), "TopMetal1.text": (126, 25), "TEXT.drawing": (63, 0)}


def test_layers_follow_the_file_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    write_kit(tmp_path, layer_properties([("Activ.drawing", "7/3"), ("Metal1.pin", "9/2@1")]))
    found = kit_layers.layers(["Activ.drawing", "Metal1.pin"])
    print(found)
    assert found == {"Activ.drawing": (7, 3), "Metal1.pin": (9, 2)}


def test_group_members_count_as_layers(tmp_path):
    group = (
        "  <properties>\n    <name>implants</name>\n    <source>*/*</source>\n"
        "    <group-members>\n      <name>pSD.drawing</name>\n      <source>14/0</source>\n    </group-members>\n"
        "  </properties>\n</layer-properties>"
    )
    text = layer_properties([("Activ.drawing", "1/0")]).replace("</layer-properties>", group)
    path = write_kit(tmp_path, text)
    assert kit_layers.layers(["Activ.drawing", "pSD.drawing"], path) == {"Activ.drawing": (1, 0), "pSD.drawing": (14, 0)}


def test_unset_pdk_root_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit_layers.KitError, match=r"PDK_ROOT is not set, so the kit's layer file .*sg13g2\.lyp"):
        kit_layers.layers(["Activ.drawing"])


def test_missing_kit_file_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / kit_layers.LAYER_FILE
    with pytest.raises(kit_layers.KitError, match=f"{path}: no such file"):
        kit_layers.layers(["Activ.drawing"])


@pytest.mark.parametrize("text, reason", [
    ("<layer-properties><properties><name>Activ", "not a KLayout layer-properties file"),
    ("\x00\x01 not xml", "not a KLayout layer-properties file"),
    ("<html></html>", r"its root element is <html>"),
    ("<layer-properties></layer-properties>", "no named layer in it"),
])
def test_garbled_kit_file_is_an_error(tmp_path, text, reason):
    path = write_kit(tmp_path, text)
    with pytest.raises(kit_layers.KitError, match=f"{path}: .*{reason}"):
        kit_layers.layers(["Activ.drawing"], path)


def test_layer_missing_from_the_file_is_an_error(tmp_path):
    path = write_kit(tmp_path, layer_properties([("Activ.drawing", "1/0")]))
    with pytest.raises(kit_layers.KitError, match=f"{path}: layer GatPoly.drawing is not in the kit's layer file"):
        kit_layers.layers(["Activ.drawing", "GatPoly.drawing"], path)


@pytest.mark.parametrize("layers, message", [
    ([("Activ.drawing", "1/0"), ("Activ.drawing", "2/0")], "layer Activ.drawing is given 2 times, as 1/0 and 2/0"),
    ([("Activ.drawing", "Activ")], "layer Activ.drawing has the source 'Activ', not layer/datatype"),
    ([("Activ.drawing", "")], "layer Activ.drawing has the source '', not layer/datatype"),
])
def test_unclear_layer_is_an_error(tmp_path, layers, message):
    path = write_kit(tmp_path, layer_properties(layers))
    with pytest.raises(kit_layers.KitError, match=message):
        kit_layers.layers(["Activ.drawing"], path)
