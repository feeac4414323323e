import json
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain.groups import input_pair, matched_groups, mirror
from mosaic_gain.spec import SpecError, load_design

REAL_DESIGN = Path(__file__).resolve().parents[1] / "designs" / "pga2.toml"
GARBLED_DESIGN = Path(__file__).resolve().parent / "cases" / "design_garbled.toml"


def toml_value(value: object) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def write_design(path: Path, data: dict) -> Path:
    scalars = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    tables = []
    for name, table in data.items():
        if isinstance(table, dict):
            tables += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in table.items()]
    path.write_text("\n".join(scalars + tables) + "\n")
    return path


def real_data() -> dict:
    return tomllib.loads(REAL_DESIGN.read_text())


def load_changed(tmp_path: Path, table: str, key: str, value: object):
    data = real_data()
    data[table][key] = value
    return load_design(write_design(tmp_path / "design.toml", data))


# LOADING

def test_real_design_loads() -> None:
    design = load_design(REAL_DESIGN)

    assert design.kit == "sky130"
    assert (design.input_pair.cell, design.input_pair.model) == ("pga2_input_pair", "pfet_01v8_lvt")
    assert (design.mirror.cell, design.mirror.model) == ("pga2_mirror", "nfet_01v8_lvt")
    assert (design.input_pair.fingers, design.input_pair.dummies) == (20, 1)
    assert design.groups == (design.input_pair, design.mirror)


def test_rewritten_real_design_loads_the_same(tmp_path: Path) -> None:
    assert load_design(write_design(tmp_path / "design.toml", real_data())) == load_design(REAL_DESIGN)


def test_missing_file_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="no such file"):
        load_design(tmp_path / "absent.toml")


def test_garbled_toml_fails() -> None:
    with pytest.raises(SpecError, match="design_garbled.toml"):
        load_design(GARBLED_DESIGN)


def test_bytes_that_are_not_text_fail(tmp_path: Path) -> None:
    path = tmp_path / "design.toml"
    path.write_bytes(b'kit = "\xff\xfe"\n')

    with pytest.raises(SpecError, match="design.toml"):
        load_design(path)


# KEYS AND TABLES

def test_unknown_key_in_input_pair_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[input_pair\] has unknown keys \['widht'\]"):
        load_changed(tmp_path, "input_pair", "widht", 120.0)


def test_unknown_top_level_key_fails(tmp_path: Path) -> None:
    data = real_data() | {"corner": "tt"}

    with pytest.raises(SpecError, match=r"unknown tables or keys \['corner'\]"):
        load_design(write_design(tmp_path / "design.toml", data))


@pytest.mark.parametrize("table", ["input_pair", "mirror"])
def test_missing_key_fails(tmp_path: Path, table: str) -> None:
    data = real_data()
    del data[table]["length"]

    with pytest.raises(SpecError, match=rf"\[{table}\] lacks \['length'\]"):
        load_design(write_design(tmp_path / "design.toml", data))


def test_missing_table_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["mirror"]

    with pytest.raises(SpecError, match=r"\[mirror\] is missing"):
        load_design(write_design(tmp_path / "design.toml", data))


def test_missing_kit_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["kit"]

    with pytest.raises(SpecError, match="kit is missing"):
        load_design(write_design(tmp_path / "design.toml", data))


# NUMBERS

@pytest.mark.parametrize("key", ["width", "length"])
@pytest.mark.parametrize("value", [0, 0.0, -1.0])
def test_size_not_positive_fails(tmp_path: Path, key: str, value: float) -> None:
    with pytest.raises(SpecError, match=rf"\[mirror\] {key} must be a positive number"):
        load_changed(tmp_path, "mirror", key, value)


@pytest.mark.parametrize("key", ["width", "length"])
def test_smallest_positive_size_loads(tmp_path: Path, key: str) -> None:
    assert getattr(load_changed(tmp_path, "mirror", key, 0.005).mirror, key) == 0.005


# TOML spells these nan and inf, and both are floats.
@pytest.mark.parametrize("key", ["width", "length"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_size_not_finite_fails(tmp_path: Path, key: str, value: float) -> None:
    with pytest.raises(SpecError, match=rf"\[input_pair\] {key}"):
        load_changed(tmp_path, "input_pair", key, value)


@pytest.mark.parametrize(("key", "value", "least"), [("fingers", 1, 2), ("dummies", 0, 1)])
def test_count_just_below_least_fails(tmp_path: Path, key: str, value: int, least: int) -> None:
    with pytest.raises(SpecError, match=rf"{key} must be a whole number of at least {least}, not {value}"):
        load_changed(tmp_path, "input_pair", key, value)


@pytest.mark.parametrize(("key", "least"), [("fingers", 2), ("dummies", 1)])
def test_count_at_least_loads(tmp_path: Path, key: str, least: int) -> None:
    assert getattr(load_changed(tmp_path, "input_pair", key, least).input_pair, key) == least


@pytest.mark.parametrize(("key", "value"), [("width", True), ("length", False), ("fingers", True),
                                            ("dummies", True), ("width", "120"), ("fingers", 20.0)])
def test_wrong_type_of_number_fails(tmp_path: Path, key: str, value: object) -> None:
    with pytest.raises(SpecError, match=rf"\[mirror\] {key} must be"):
        load_changed(tmp_path, "mirror", key, value)


def test_cell_name_that_is_not_text_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[mirror\].*cell"):
        load_changed(tmp_path, "mirror", "cell", 5)


# MODEL AND KIT

def test_unknown_model_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="model 'pfet_01v8' is not one of"):
        load_changed(tmp_path, "input_pair", "model", "pfet_01v8")


def test_wrong_kit_name_fails(tmp_path: Path) -> None:
    data = real_data() | {"kit": "nokit"}

    with pytest.raises(SpecError, match="kit 'nokit' is unknown here"):
        load_design(write_design(tmp_path / "design.toml", data))


def test_kit_root_unset_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(SpecError, match="PDK_ROOT is not set"):
        load_design(REAL_DESIGN)


def test_kit_root_empty_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(SpecError, match="kit 'sky130' is not installed"):
        load_design(REAL_DESIGN)


# MATCHED GROUPS

@pytest.fixture(scope="module")
def design():
    return load_design(REAL_DESIGN)


@pytest.mark.parametrize(("fingers", "fails"), [(18, True), (20, False), (22, True)])
def test_input_pair_fingers_in_even_groups(design, fingers: int, fails: bool) -> None:
    changed = replace(design, input_pair=replace(design.input_pair, fingers=fingers))

    if fails:
        with pytest.raises(SpecError, match=f"pga2_input_pair: {fingers} fingers do not split into 2 even groups"):
            input_pair(changed)
    else:
        assert all(device.fingers == fingers for device in input_pair(changed).devices)


@pytest.mark.parametrize(("fingers", "fails"), [(4, False), (6, True), (8, False)])
def test_mirror_fingers_in_even_groups(design, fingers: int, fails: bool) -> None:
    changed = replace(design, mirror=replace(design.mirror, fingers=fingers))

    if fails:
        with pytest.raises(SpecError, match="pga2_mirror: 6 fingers do not split"):
            mirror(changed)
    else:
        assert all(device.fingers == fingers for device in mirror(changed).devices)


# Twenty fingers of 120.04 um are 6002 nm each, of 120.1 um 6005 nm.
@pytest.mark.parametrize(("width", "fails"), [(120.04, True), (120.1, False)])
def test_finger_width_on_grid(design, width: float, fails: bool) -> None:
    changed = replace(design, input_pair=replace(design.input_pair, width=width))

    if fails:
        with pytest.raises(SpecError, match="finger width 6002.000 nm is off the 5 nm grid"):
            input_pair(changed)
    else:
        assert [device.finger_width_nm for device in input_pair(changed).devices] == [6005, 6005]


def test_input_pair_devices(design) -> None:
    group = input_pair(design)

    assert group.ports == ("INP", "INN", "SP", "SN", "DP", "DN", "VSS")
    assert [(device.name, device.drain, device.gate, device.source) for device in group.devices] == [
        ("M1P", "DP", "INP", "SP"), ("M1N", "DN", "INN", "SN")]
    assert all(device.bulk == device.source for device in group.devices)
    assert all((device.width, device.length, device.fingers) == (120.0, 1.0, 20) for device in group.devices)


def test_mirror_devices(design) -> None:
    group = mirror(design)

    assert group.ports == ("DP", "DN", "SP", "SN", "OUTP", "OUTN", "VSS")
    assert [(device.name, device.drain, device.gate, device.source, device.bulk) for device in group.devices] == [
        ("M2P", "SP", "DP", "VSS", "VSS"), ("M3P", "OUTP", "DP", "VSS", "VSS"),
        ("M3N", "OUTN", "DN", "VSS", "VSS"), ("M2N", "SN", "DN", "VSS", "VSS")]
    assert {device.model for device in group.devices} == {"nfet_01v8_lvt"}


def test_every_device_net_is_a_port(design) -> None:
    for group in matched_groups(design):
        nets = {net for device in group.devices for net in (device.drain, device.gate, device.source, device.bulk)}
        assert nets <= set(group.ports), group.cell
