# Rule table tests

import json
import os
import shutil
from pathlib import Path

import pytest

from keldyn import rules
from keldyn.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
RULE_TABLE = ROOT / "layout" / "rules.toml"
KIT = "ihp-sg13g2"
GRID = 'grid = { value = 0.005, sense = "exact" }'


def write_rules(folder, entries="", layers='Activ = "Activ.drawing"', kit=KIT):
    path = folder / "rules.toml"
    path.write_text(f'kit = "{kit}"\n\n[layers]\n{layers}\n\n[rules]\n{GRID}\n{entries}\n')
    return path


def kit_file(pdk_root, relative):
    return Path(pdk_root) / KIT / relative


def edit_table(pdk_root, relative, changes):
    path = kit_file(pdk_root, relative)
    data = json.loads(path.read_text())
    data["drc_rules"].update(changes)
    path.write_text(json.dumps(data))


@pytest.fixture
def real_root():
    return Path(os.environ["PDK_ROOT"])


@pytest.fixture
def fake_root(tmp_path, real_root):
    root = tmp_path / "pdk"
    for relative in (rules.TECH_TABLE, rules.DEFAULT_TABLE, rules.LAYER_TABLE):
        target = kit_file(root, relative)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_file(real_root, relative), target)
    return root


def test_real_table_loads():
    table = rules.load(RULE_TABLE)
    assert table.grid == 0.005
    assert table.layer("Activ") == (1, 0)
    assert table.layer("Metal1_text") == (8, 25)
    assert table.layer("prBoundary") == (189, 4)
    for name in table.names():
        value, kit_value = table[name], table.kit_value(name)
        sense = table.sense(name)
        if sense == "min":
            assert value >= kit_value - 1e-9, name
        elif sense == "max":
            assert value <= kit_value + 1e-9, name
        else:
            assert abs(value - kit_value) <= 1e-9, name


def test_unlisted_rule_is_key_error():
    table = rules.load(RULE_TABLE)
    with pytest.raises(KeyError):
        table["LBE.h"]
    with pytest.raises(KeyError):
        table.kit_value("M1.e_w")


def test_snap():
    table = rules.load(RULE_TABLE)
    assert table.snap(0.1612) == 0.16
    assert table.snap(0.1638) == 0.165
    assert table.snap(-0.0126) == -0.015


@pytest.mark.parametrize(
    "name, sense, value, accepted",
    [
        ("Cnt.b", "min", 0.175, False),
        ("Cnt.b", "min", 0.18, True),
        ("Cnt.a", "max", 0.165, False),
        ("Cnt.a", "max", 0.16, True),
        ("Cnt.a", "exact", 0.165, False),
        ("Cnt.a", "exact", 0.155, False),
        ("Cnt.a", "exact", 0.16, True),
    ],
)
def test_sense(tmp_path, name, sense, value, accepted):
    path = write_rules(tmp_path, f'"{name}" = {{ value = {value}, sense = "{sense}" }}')
    if accepted:
        assert rules.load(path)[name] == value
    else:
        with pytest.raises(RuleError, match=name):
            rules.load(path)


@pytest.mark.parametrize("tech, default", [(0.20, 0.22), (0.22, 0.20)])
def test_default_table_wins(tmp_path, fake_root, tech, default):
    edit_table(fake_root, rules.TECH_TABLE, {"Cnt_b": tech})
    edit_table(fake_root, rules.DEFAULT_TABLE, {"Cnt_b": default})
    path = write_rules(tmp_path, '"Cnt.b" = { value = 0.25, sense = "min" }')
    assert rules.load(path, pdk_root=fake_root).kit_value("Cnt.b") == default


def test_unknown_rule(tmp_path):
    path = write_rules(tmp_path, '"Cnt.zz" = { value = 0.2, sense = "min" }')
    with pytest.raises(RuleError, match="Cnt.zz"):
        rules.load(path)


def test_kit_entry_not_a_number(tmp_path, real_root):
    table = json.loads(kit_file(real_root, rules.DEFAULT_TABLE).read_text())
    assert table["drc_rules"]["LBE_h"] == "No value"
    path = write_rules(tmp_path, '"LBE.h" = { value = 0.2, sense = "min" }')
    with pytest.raises(RuleError, match="LBE.h"):
        rules.load(path)


def test_kit_entry_bool(tmp_path, fake_root):
    edit_table(fake_root, rules.DEFAULT_TABLE, {"Cnt_b": True})
    path = write_rules(tmp_path, '"Cnt.b" = { value = 0.18, sense = "min" }')
    with pytest.raises(RuleError, match="Cnt.b"):
        rules.load(path, pdk_root=fake_root)


@pytest.mark.parametrize(
    "entry, message",
    [
        ('"Cnt.b" = { sense = "min" }', "no value"),
        ('"Cnt.b" = { value = 0.18, sense = "least" }', "unknown sense"),
        ('"Cnt.b" = { value = "wide", sense = "min" }', "not a number"),
        ('"Cnt.b" = { value = true, sense = "min" }', "not a number"),
    ],
)
def test_bad_entry(tmp_path, entry, message):
    with pytest.raises(RuleError, match=message):
        rules.load(write_rules(tmp_path, entry))


@pytest.mark.parametrize("relative", [rules.TECH_TABLE, rules.DEFAULT_TABLE])
def test_missing_table(tmp_path, fake_root, relative):
    kit_file(fake_root, relative).unlink()
    with pytest.raises(RuleError, match=Path(relative).name):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


@pytest.mark.parametrize("relative", [rules.TECH_TABLE, rules.DEFAULT_TABLE])
def test_garbled_table(tmp_path, fake_root, relative):
    kit_file(fake_root, relative).write_text('{"drc_rules": {"Cnt_a": 0.16,')
    with pytest.raises(RuleError, match=Path(relative).name):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


@pytest.mark.parametrize("relative", [rules.TECH_TABLE, rules.DEFAULT_TABLE])
def test_table_without_rules(tmp_path, fake_root, relative):
    kit_file(fake_root, relative).write_text('{"rules": {"Cnt_a": 0.16}}')
    with pytest.raises(RuleError, match="drc_rules"):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


def test_wrong_kit(tmp_path):
    with pytest.raises(RuleError, match="nokit"):
        rules.load(write_rules(tmp_path, kit="nokit"))


def test_pdk_root_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuleError, match="PDK_ROOT"):
        rules.load(write_rules(tmp_path))


def test_unknown_layer(tmp_path):
    path = write_rules(tmp_path, layers='Activ = "Activ.drawn"')
    with pytest.raises(RuleError, match="Activ.drawn"):
        rules.load(path)


def test_missing_layer_table(tmp_path, fake_root):
    kit_file(fake_root, rules.LAYER_TABLE).unlink()
    with pytest.raises(RuleError, match="sg13g2.lyp"):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


def test_garbled_layer_table(tmp_path, fake_root):
    kit_file(fake_root, rules.LAYER_TABLE).write_text("<layer-properties><properties><name>Activ")
    with pytest.raises(RuleError, match="sg13g2.lyp"):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


def test_garbled_layer_source(tmp_path, fake_root):
    path = kit_file(fake_root, rules.LAYER_TABLE)
    path.write_text(path.read_text().replace("<source>1/0</source>", "<source>1-0</source>", 1))
    with pytest.raises(RuleError, match="Activ.drawing"):
        rules.load(write_rules(tmp_path), pdk_root=fake_root)


def test_off_grid(tmp_path):
    path = write_rules(tmp_path, '"Cnt.b" = { value = 0.1825, sense = "min" }')
    with pytest.raises(RuleError, match="grid"):
        rules.load(path)


def test_area_rule_off_grid(tmp_path):
    path = write_rules(tmp_path, '"Act.d" = { value = 0.122, sense = "min" }')
    assert rules.load(path)["Act.d"] == 0.122
