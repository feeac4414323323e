import json
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import spec
from mosaic_gain.groups import input_pair, matched_groups, mirror
from mosaic_gain.spec import (FIGURES, MODELS, Band, SpecError, check_bandwidth_row, load_design, load_limits,
                              load_specification, single_pole_bandwidth_mhz)

REAL_DESIGN = Path(__file__).resolve().parents[1] / "designs" / "pga2.toml"
REAL_LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "pga2.limits.toml"
CASES = Path(__file__).resolve().parent / "cases"
GARBLED_DESIGN = CASES / "design_garbled.toml"
GARBLED_LIMITS = CASES / "limits_garbled.toml"
SMALL_LIMITS = CASES / "limits_small.toml"
NFET_LENGTHS = [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]


def toml_value(value: object) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    return repr(value)


def table_list(value: object) -> bool:
    return isinstance(value, list) and bool(value) and all(isinstance(entry, dict) for entry in value)


def toml_lines(data: dict, prefix: str = "") -> list[str]:
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items()
             if not isinstance(value, dict) and not table_list(value)]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{prefix}{key}]"] + toml_lines(value, f"{prefix}{key}.")
        elif table_list(value):
            for entry in value:
                lines += ["", f"[[{prefix}{key}]]"] + toml_lines(entry, f"{prefix}{key}.")
    return lines


def write_toml(path: Path, data: dict) -> Path:
    path.write_text("\n".join(toml_lines(data)) + "\n")
    return path


# The real design names its limits relative to itself, so a copy elsewhere names them in full.
def real_data() -> dict:
    return tomllib.loads(REAL_DESIGN.read_text()) | {"limits": str(REAL_LIMITS)}


def load_changed(tmp_path: Path, table: str, key: str, value: object):
    data = real_data()
    place = data
    for name in table.split("."):
        place = place[name]
    place[key] = value
    return load_design(write_toml(tmp_path / "design.toml", data))


def limits_data() -> dict:
    return tomllib.loads(REAL_LIMITS.read_text())


def entry(data: dict, key: str, name: str) -> dict:
    return next(table for table in data[key] if table["name"] == name)


def limits_changed(tmp_path: Path, key: str, name: str, change: dict, drop: tuple[str, ...] = ()):
    data = limits_data()
    table = entry(data, key, name)
    table.update(change)
    for dropped in drop:
        del table[dropped]
    return load_limits(write_toml(tmp_path / "limits.toml", data))


def specification_with(tmp_path: Path, limits: dict):
    write_toml(tmp_path / "limits.toml", limits)
    design = real_data() | {"limits": "limits.toml"}
    return load_specification(write_toml(tmp_path / "design.toml", design))


# LOADING

def test_real_design_loads() -> None:
    design = load_design(REAL_DESIGN)

    assert design.kit == "sky130"
    assert (design.input_pair.cell, design.input_pair.model) == ("pga2_input_pair", "pfet_01v8_lvt")
    assert (design.mirror.cell, design.mirror.model) == ("pga2_mirror", "nfet_01v8_lvt")
    assert (design.input_pair.fingers, design.input_pair.dummies) == (20, 1)
    assert design.groups == (design.input_pair, design.mirror)


def test_rewritten_real_design_loads_the_same(tmp_path: Path) -> None:
    assert load_design(write_toml(tmp_path / "design.toml", real_data())) == load_design(REAL_DESIGN)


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
        load_design(write_toml(tmp_path / "design.toml", data))


@pytest.mark.parametrize("table", ["input_pair", "mirror"])
def test_missing_key_fails(tmp_path: Path, table: str) -> None:
    data = real_data()
    del data[table]["length"]

    with pytest.raises(SpecError, match=rf"\[{table}\] lacks \['length'\]"):
        load_design(write_toml(tmp_path / "design.toml", data))


def test_missing_table_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["mirror"]

    with pytest.raises(SpecError, match=r"\[mirror\] is missing"):
        load_design(write_toml(tmp_path / "design.toml", data))


def test_missing_kit_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["kit"]

    with pytest.raises(SpecError, match="kit is missing"):
        load_design(write_toml(tmp_path / "design.toml", data))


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
        load_design(write_toml(tmp_path / "design.toml", data))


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


# LIMITS PATH

def test_real_design_names_real_limits() -> None:
    assert load_design(REAL_DESIGN).limits == REAL_LIMITS


def test_limits_path_is_taken_from_the_design_folder(tmp_path: Path) -> None:
    (tmp_path / "designs").mkdir()
    data = real_data() | {"limits": "../signoff/stage.limits.toml"}

    design = load_design(write_toml(tmp_path / "designs" / "stage.toml", data))

    assert design.limits == (tmp_path / "signoff" / "stage.limits.toml").resolve()


@pytest.mark.parametrize("value", ["", 5])
def test_limits_path_that_is_not_a_path_fails(tmp_path: Path, value: object) -> None:
    with pytest.raises(SpecError, match="limits is missing"):
        load_design(write_toml(tmp_path / "design.toml", real_data() | {"limits": value}))


def test_missing_limits_path_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["limits"]

    with pytest.raises(SpecError, match="limits is missing"):
        load_design(write_toml(tmp_path / "design.toml", data))


# BAND

def test_real_band() -> None:
    band = load_design(REAL_DESIGN).band

    assert (band.if_mhz, band.width_mhz, band.stages, band.chain_loss_db) == (10.23, 4.2, 4, 1.0)
    assert band.upper_edge_mhz == pytest.approx(12.33, abs=1e-12)


@pytest.mark.parametrize("key", ["if_mhz", "width_mhz", "chain_loss_db"])
@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, "4.2"])
def test_band_figure_not_positive_fails(tmp_path: Path, key: str, value: object) -> None:
    with pytest.raises(SpecError, match=rf"\[band\] {key} must be a positive number"):
        load_changed(tmp_path, "band", key, value)


@pytest.mark.parametrize("value", [0, 4.0, True])
def test_band_stages_not_whole_fails(tmp_path: Path, value: object) -> None:
    with pytest.raises(SpecError, match=r"\[band\] stages must be a whole number of at least 1"):
        load_changed(tmp_path, "band", "stages", value)


def test_one_stage_loads(tmp_path: Path) -> None:
    assert load_changed(tmp_path, "band", "stages", 1).band.stages == 1


def test_unknown_band_key_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[band\] has unknown keys \['loss_db'\]"):
        load_changed(tmp_path, "band", "loss_db", 0.25)


@pytest.mark.parametrize("key", ["if_mhz", "width_mhz", "stages", "chain_loss_db"])
def test_missing_band_key_fails(tmp_path: Path, key: str) -> None:
    data = real_data()
    del data["band"][key]

    with pytest.raises(SpecError, match=rf"\[band\] lacks \['{key}'\]"):
        load_design(write_toml(tmp_path / "design.toml", data))


def test_missing_band_fails(tmp_path: Path) -> None:
    data = real_data()
    del data["band"]

    with pytest.raises(SpecError, match=r"\[band\] is missing"):
        load_design(write_toml(tmp_path / "design.toml", data))


# TABLE PLAN

def test_real_table_plan() -> None:
    tables = load_design(REAL_DESIGN).tables

    assert (tables.vgs_step, tables.vds_step, tables.noise_mhz) == (0.01, 0.05, 4.0)
    assert [device.model for device in tables.devices] == list(MODELS)
    assert tables.device("nfet_01v8_lvt").finger == 2.5
    assert tables.device("nfet_01v8_lvt").lengths == tuple(NFET_LENGTHS)
    assert tables.device("pfet_01v8_lvt").finger == 6.0
    assert tables.device("pfet_01v8_lvt").lengths == (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)


def test_table_of_unknown_model_fails() -> None:
    with pytest.raises(SpecError, match="no table is planned for model 'pfet_01v8'"):
        load_design(REAL_DESIGN).tables.device("pfet_01v8")


@pytest.mark.parametrize("model", MODELS)
def test_missing_model_table_fails(tmp_path: Path, model: str) -> None:
    data = real_data()
    del data["tables"][model]

    with pytest.raises(SpecError, match=rf"\[tables\] lacks \['{model}'\]"):
        load_design(write_toml(tmp_path / "design.toml", data))


def test_table_of_model_not_in_stage_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[tables\] has unknown keys \['nfet_01v8'\]"):
        load_changed(tmp_path, "tables", "nfet_01v8", {"finger": 2.5, "lengths": NFET_LENGTHS})


@pytest.mark.parametrize("key", ["vgs_step", "vds_step", "noise_mhz"])
def test_missing_table_setting_fails(tmp_path: Path, key: str) -> None:
    data = real_data()
    del data["tables"][key]

    with pytest.raises(SpecError, match=rf"\[tables\] lacks \['{key}'\]"):
        load_design(write_toml(tmp_path / "design.toml", data))


def test_unknown_key_in_model_table_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[tables.pfet_01v8_lvt\] has unknown keys \['fingers'\]"):
        load_changed(tmp_path, "tables.pfet_01v8_lvt", "fingers", 2)


def test_model_table_that_is_a_number_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[tables.nfet_01v8_lvt\] is missing"):
        load_changed(tmp_path, "tables", "nfet_01v8_lvt", 2.5)


# LENGTHS

@pytest.mark.parametrize(("model", "first"), [("nfet_01v8_lvt", 0.14), ("nfet_01v8_lvt", 0.16),
                                              ("pfet_01v8_lvt", 0.34), ("pfet_01v8_lvt", 0.36)])
def test_lengths_not_starting_at_least_length_fail(tmp_path: Path, model: str, first: float) -> None:
    lengths = real_data()["tables"][model]["lengths"]

    with pytest.raises(SpecError, match=rf"\[tables.{model}\] lengths must start at the least length"):
        load_changed(tmp_path, f"tables.{model}", "lengths", [first] + lengths[1:])


# A pfet table given the nfet lengths fails at its first length.
def test_pfet_lengths_starting_at_nfet_least_length_fail(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[tables.pfet_01v8_lvt\] lengths must start at the least length"):
        load_changed(tmp_path, "tables.pfet_01v8_lvt", "lengths", NFET_LENGTHS)


@pytest.mark.parametrize(("last", "fails"), [(3.9, True), (4.0, False), (5.0, False)])
def test_lengths_must_reach_four_um(tmp_path: Path, last: float, fails: bool) -> None:
    lengths = NFET_LENGTHS[:-1] + [last]

    if fails:
        with pytest.raises(SpecError, match=r"lengths must reach 4.0 um, not stop at 3.9 um"):
            load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", lengths)
    else:
        assert load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", lengths).tables.device(
            "nfet_01v8_lvt").lengths[-1] == last


@pytest.mark.parametrize(("pair", "fails"), [((0.25, 0.35), False), ((0.35, 0.25), True), ((0.25, 0.25), True)])
def test_lengths_rise_strictly(tmp_path: Path, pair: tuple[float, float], fails: bool) -> None:
    lengths = [0.15, *pair, 0.5, 1.0, 4.0]

    if fails:
        with pytest.raises(SpecError, match=r"\[tables.nfet_01v8_lvt\] lengths must rise strictly"):
            load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", lengths)
    else:
        assert load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", lengths).tables.device(
            "nfet_01v8_lvt").lengths == tuple(lengths)


def test_lengths_in_falling_order_fail(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="lengths must rise strictly"):
        load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", NFET_LENGTHS[::-1])


@pytest.mark.parametrize("lengths", [[], 4.0, [0.15, math.nan, 4.0], [0.15, math.inf], [0.15, "1.0", 4.0],
                                     [0.15, True, 4.0]])
def test_lengths_that_are_not_finite_numbers_fail(tmp_path: Path, lengths: object) -> None:
    with pytest.raises(SpecError, match="lengths must be a list of finite numbers"):
        load_changed(tmp_path, "tables.nfet_01v8_lvt", "lengths", lengths)


# FINGER

@pytest.mark.parametrize(("finger", "fails"), [(0.41, True), (0.42, False), (math.nan, True), (math.inf, True),
                                               ("2.5", True)])
def test_finger_at_least_least_width(tmp_path: Path, finger: object, fails: bool) -> None:
    if fails:
        with pytest.raises(SpecError, match=r"\[tables.pfet_01v8_lvt\] finger must be a number of at least 0.42 um"):
            load_changed(tmp_path, "tables.pfet_01v8_lvt", "finger", finger)
    else:
        assert load_changed(tmp_path, "tables.pfet_01v8_lvt", "finger", finger).tables.device(
            "pfet_01v8_lvt").finger == finger


# SWEEP STEPS

@pytest.mark.parametrize(("key", "step", "message"), [
    ("vgs_step", 0.051, "does not divide 1.5 V"),
    ("vgs_step", 0.04, "does not divide 1.5 V"),
    ("vds_step", 0.07, "does not divide 1.5 V"),
    ("vds_step", 5e-324, "does not divide 1.5 V"),
    ("vgs_step", 0.06, "coarser than 0.05 V"),
    ("vds_step", 0.125, "coarser than 0.1 V"),
    ("vgs_step", 0, "must be a positive number"),
    ("vds_step", -0.05, "must be a positive number"),
    ("vgs_step", math.nan, "must be a positive number"),
    ("vds_step", math.inf, "must be a positive number"),
    ("vgs_step", "0.01", "must be a positive number"),
])
def test_bad_step_fails(tmp_path: Path, key: str, step: object, message: str) -> None:
    with pytest.raises(SpecError, match=rf"\[tables\] {key}.*{message}"):
        load_changed(tmp_path, "tables", key, step)


@pytest.mark.parametrize(("key", "step"), [("vgs_step", 0.05), ("vds_step", 0.1), ("vgs_step", 0.001),
                                           ("vds_step", 0.025)])
def test_step_that_divides_the_supply_loads(tmp_path: Path, key: str, step: float) -> None:
    assert getattr(load_changed(tmp_path, "tables", key, step).tables, key) == step


# 150 steps of 10 mV, with the count of steps off by 2e-9 and by 5e-10.
@pytest.mark.parametrize(("count", "fails"), [(150 + 2e-9, True), (150 + 5e-10, False),
                                              (150 - 2e-9, True), (150 - 5e-10, False)])
def test_step_division_tolerance(tmp_path: Path, count: float, fails: bool) -> None:
    step = 1.5 / count

    if fails:
        with pytest.raises(SpecError, match="does not divide 1.5 V into whole steps"):
            load_changed(tmp_path, "tables", "vgs_step", step)
    else:
        assert load_changed(tmp_path, "tables", "vgs_step", step).tables.vgs_step == step


@pytest.mark.parametrize(("value", "fails"), [(0, True), (-4.0, True), (math.nan, True), (0.001, False)])
def test_noise_frequency_positive(tmp_path: Path, value: float, fails: bool) -> None:
    if fails:
        with pytest.raises(SpecError, match=r"\[tables\] noise_mhz must be a positive number"):
            load_changed(tmp_path, "tables", "noise_mhz", value)
    else:
        assert load_changed(tmp_path, "tables", "noise_mhz", value).tables.noise_mhz == value


# LIMITS FILE

def test_real_limits_load() -> None:
    limits = load_limits(REAL_LIMITS)

    assert (limits.kind, limits.kit) == ("analog", "sky130")
    assert len(limits.corners) == 7
    assert len(limits.rows) == 13
    assert limits.corner("ss_125") == spec.Corner("ss_125", "ss", 1.5, 125.0, "high", "high")
    assert (limits.corner("tt_m40").res, limits.corner("tt_m40").cap) == (None, None)
    assert limits.row("gain_error") == spec.Row(
        "gain_error", "ac", "gain_error_db", "dB",
        "Gain at 4 MHz less the code's nominal gain, every code from 2 to 18 dB in 4 dB steps",
        -0.7, 0.7, False, None, None)
    assert (limits.row("offset").samples, limits.row("offset").statistic) == (40, "3sigma")
    assert (limits.row("psrr").samples, limits.row("psrr").statistic) == (40, None)
    assert [row.name for row in limits.rows if row.stretch] == ["area", "psrr"]
    assert (limits.row("noise").minimum, limits.row("noise").maximum) == (None, 15.0)


def test_every_real_row_is_a_registered_figure() -> None:
    limits = load_limits(REAL_LIMITS)

    assert {row.figure: row.unit for row in limits.rows} == FIGURES


def test_hd3_figure_splits_at_the_dot() -> None:
    row = load_limits(REAL_LIMITS).row("hd3_18db")

    assert (row.bench, row.measure, row.figure) == ("hd3_max_gain", "hd3_dbc", "hd3_max_gain.hd3_dbc")


def test_small_limits_load() -> None:
    limits = load_limits(SMALL_LIMITS)

    assert limits.corners == (spec.Corner("tt_27", "tt", 1.5, 27.0, None, None),)
    assert limits.rows == (spec.Row("bandwidth", "ac", "bw_mhz", "MHz", "", 51.0, None, False, None, None),)


@pytest.mark.parametrize(("method", "name"), [("corner", "tt_0"), ("row", "gain")])
def test_unknown_name_fails(method: str, name: str) -> None:
    with pytest.raises(SpecError, match=f"no {method} is named '{name}'"):
        getattr(load_limits(REAL_LIMITS), method)(name)


def test_missing_limits_file_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"absent.limits.toml: no such file"):
        load_limits(tmp_path / "absent.limits.toml")


def test_garbled_limits_fail() -> None:
    with pytest.raises(SpecError, match="limits_garbled.toml"):
        load_limits(GARBLED_LIMITS)


def test_limits_that_are_not_text_fail(tmp_path: Path) -> None:
    path = tmp_path / "limits.toml"
    path.write_bytes(b'kind = "\xff\xfe"\n')

    with pytest.raises(SpecError, match="limits.toml"):
        load_limits(path)


def test_unknown_figure_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"limits.toml: row 'bandwidth' figure 'ac.bw_khz' is not one that the benches"):
        limits_changed(tmp_path, "spec", "bandwidth", {"figure": "ac.bw_khz"})


def test_figure_without_bench_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"row 'bandwidth' figure 'bw_mhz' is not one"):
        limits_changed(tmp_path, "spec", "bandwidth", {"figure": "bw_mhz"})


def test_wrong_unit_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"limits.toml: row 'bandwidth' figure 'ac.bw_mhz' is given in 'kHz', "
                                        r"but the benches print it in 'MHz'"):
        limits_changed(tmp_path, "spec", "bandwidth", {"unit": "kHz"})


@pytest.mark.parametrize(("key", "name", "change", "message"), [
    ("corner", "tt_27", {"voltage": 1.5}, r"\[\[corner\]\] 1 has unknown keys \['voltage'\]"),
    ("spec", "noise", {"typ": 10}, r"\[\[spec\]\] 7 has unknown keys \['typ'\]"),
])
def test_unknown_entry_key_fails(tmp_path: Path, key: str, name: str, change: dict, message: str) -> None:
    with pytest.raises(SpecError, match=message):
        limits_changed(tmp_path, key, name, change)


def test_unknown_top_level_limits_key_fails(tmp_path: Path) -> None:
    data = limits_data() | {"supply": 1.5}

    with pytest.raises(SpecError, match=r"unknown tables or keys \['supply'\]"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


@pytest.mark.parametrize(("key", "name", "dropped"), [("corner", "tt_27", "process"), ("corner", "ff_125", "vdd"),
                                                      ("corner", "tt_27", "temp"), ("spec", "noise", "figure"),
                                                      ("spec", "noise", "unit"), ("spec", "noise", "name")])
def test_missing_entry_key_fails(tmp_path: Path, key: str, name: str, dropped: str) -> None:
    with pytest.raises(SpecError, match=rf"lacks \['{dropped}'\]"):
        limits_changed(tmp_path, key, name, {}, drop=(dropped,))


@pytest.mark.parametrize("key", ["kind", "kit"])
def test_missing_kind_or_kit_fails(tmp_path: Path, key: str) -> None:
    data = limits_data()
    del data[key]

    with pytest.raises(SpecError, match=f"{key} is missing"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


@pytest.mark.parametrize("key", ["corner", "spec"])
def test_limits_without_entries_fail(tmp_path: Path, key: str) -> None:
    data = limits_data()
    del data[key]

    with pytest.raises(SpecError, match=rf"needs one or more \[\[{key}\]\] tables"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


def test_corner_written_as_plain_table_fails(tmp_path: Path) -> None:
    data = limits_data() | {"corner": {"name": "tt_27", "process": "tt", "vdd": 1.5, "temp": 27}}

    with pytest.raises(SpecError, match=r"needs one or more \[\[corner\]\] tables"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


def test_wrong_limits_kit_fails(tmp_path: Path) -> None:
    data = limits_data() | {"kit": "nokit"}

    with pytest.raises(SpecError, match="kit 'nokit' is unknown here"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


@pytest.mark.parametrize("key", ["corner", "spec"])
def test_duplicate_name_fails(tmp_path: Path, key: str) -> None:
    data = limits_data()
    data[key].append(dict(data[key][0]))
    name = data[key][0]["name"]

    with pytest.raises(SpecError, match=rf"names \['{name}'\] are given more than once"):
        load_limits(write_toml(tmp_path / "limits.toml", data))


# CORNERS

@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_every_process_loads(tmp_path: Path, process: str) -> None:
    assert limits_changed(tmp_path, "corner", "tt_27", {"process": process}).corner("tt_27").process == process


@pytest.mark.parametrize("process", ["TT", "typical", "", 1])
def test_unknown_process_fails(tmp_path: Path, process: object) -> None:
    with pytest.raises(SpecError, match=r"corner 'tt_27' process .* is not one of"):
        limits_changed(tmp_path, "corner", "tt_27", {"process": process})


@pytest.mark.parametrize("key", ["res", "cap"])
@pytest.mark.parametrize(("value", "fails"), [("low", False), ("high", False), ("typical", True), (True, True)])
def test_passive_corner(tmp_path: Path, key: str, value: object, fails: bool) -> None:
    if fails:
        with pytest.raises(SpecError, match=rf"corner 'tt_125' {key} .* is not one of"):
            limits_changed(tmp_path, "corner", "tt_125", {key: value})
    else:
        assert getattr(limits_changed(tmp_path, "corner", "tt_125", {key: value}).corner("tt_125"), key) == value


@pytest.mark.parametrize("vdd", [0, -1.5, math.nan, "1.5", True])
def test_vdd_not_positive_fails(tmp_path: Path, vdd: object) -> None:
    with pytest.raises(SpecError, match="corner 'ss_m40' vdd must be a positive number"):
        limits_changed(tmp_path, "corner", "ss_m40", {"vdd": vdd})


@pytest.mark.parametrize("temp", [math.nan, math.inf, "27"])
def test_temp_not_finite_fails(tmp_path: Path, temp: object) -> None:
    with pytest.raises(SpecError, match="corner 'tt_27' temp must be a number"):
        limits_changed(tmp_path, "corner", "tt_27", {"temp": temp})


def test_corner_name_that_is_not_text_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match=r"\[\[corner\]\] 2 name must be text"):
        limits_changed(tmp_path, "corner", "tt_m40", {"name": 40})


# ROWS

@pytest.mark.parametrize(("minimum", "maximum", "fails"), [(-0.7, 0.7, False), (0.7, -0.7, True), (0.7, 0.7, True)])
def test_row_min_below_max(tmp_path: Path, minimum: float, maximum: float, fails: bool) -> None:
    change = {"min": minimum, "max": maximum}

    if fails:
        with pytest.raises(SpecError, match=f"row 'gain_error' min {minimum} must be below max {maximum}"):
            limits_changed(tmp_path, "spec", "gain_error", change)
    else:
        row = limits_changed(tmp_path, "spec", "gain_error", change).row("gain_error")
        assert (row.minimum, row.maximum) == (minimum, maximum)


def test_row_without_min_or_max_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="row 'gain_error' has neither min nor max"):
        limits_changed(tmp_path, "spec", "gain_error", {}, drop=("min", "max"))


@pytest.mark.parametrize(("dropped", "kept"), [("min", "maximum"), ("max", "minimum")])
def test_row_with_one_bound_loads(tmp_path: Path, dropped: str, kept: str) -> None:
    row = limits_changed(tmp_path, "spec", "gain_error", {}, drop=(dropped,)).row("gain_error")

    assert getattr(row, kept) is not None
    assert getattr(row, {"min": "minimum", "max": "maximum"}[dropped]) is None


@pytest.mark.parametrize(("key", "value"), [("min", "51"), ("min", True), ("max", math.nan), ("max", math.inf)])
def test_bound_not_a_finite_number_fails(tmp_path: Path, key: str, value: object) -> None:
    with pytest.raises(SpecError, match=f"row 'bandwidth' {key} must be a finite number"):
        limits_changed(tmp_path, "spec", "bandwidth", {key: value})


@pytest.mark.parametrize(("change", "message"), [
    ({"stretch": "yes"}, "stretch must be true or false"),
    ({"samples": 0}, "samples must be a whole number of at least 1"),
    ({"samples": 40.0}, "samples must be a whole number of at least 1"),
    ({"statistic": ""}, "statistic must be text and needs samples"),
    ({"about": 5}, "about must be text"),
])
def test_bad_row_setting_fails(tmp_path: Path, change: dict, message: str) -> None:
    with pytest.raises(SpecError, match=f"row 'offset' {message}"):
        limits_changed(tmp_path, "spec", "offset", change)


def test_statistic_without_samples_fails(tmp_path: Path) -> None:
    with pytest.raises(SpecError, match="row 'offset' statistic must be text and needs samples"):
        limits_changed(tmp_path, "spec", "offset", {}, drop=("samples",))


def test_one_sample_loads(tmp_path: Path) -> None:
    assert limits_changed(tmp_path, "spec", "offset", {"samples": 1}).row("offset").samples == 1


# SINGLE-POLE RULE

@pytest.fixture(scope="module")
def band() -> Band:
    return load_design(REAL_DESIGN).band


# 12.33 / sqrt(10^0.025 - 1) = 12.33 / 0.24342 = 50.653 MHz.
def test_single_pole_hand_value(band: Band) -> None:
    exact, rounded = single_pole_bandwidth_mhz(band)

    assert exact == pytest.approx(50.653, abs=0.001)
    assert rounded == 51


@pytest.mark.xfail(strict=True, reason="the hand value 50.6 MHz is truncated; the rule gives 50.653 MHz, "
                                       "0.053 MHz from it")
def test_single_pole_hand_value_as_planned(band: Band) -> None:
    exact, rounded = single_pole_bandwidth_mhz(band)

    assert exact == pytest.approx(50.6, abs=0.05)
    assert rounded == 51


def test_larger_chain_loss_gives_lower_figure(band: Band) -> None:
    exact, _ = single_pole_bandwidth_mhz(band)

    assert single_pole_bandwidth_mhz(replace(band, chain_loss_db=1.2))[0] < exact
    assert single_pole_bandwidth_mhz(replace(band, chain_loss_db=0.8))[0] > exact


def test_more_stages_give_higher_figure(band: Band) -> None:
    exact, _ = single_pole_bandwidth_mhz(band)

    assert single_pole_bandwidth_mhz(replace(band, stages=5))[0] > exact
    assert single_pole_bandwidth_mhz(replace(band, stages=3))[0] < exact


# One stage losing 3.0103 dB puts the pole on the band edge.
def test_three_db_loss_puts_pole_on_edge(band: Band) -> None:
    exact, _ = single_pole_bandwidth_mhz(replace(band, stages=1, chain_loss_db=10 * math.log10(2)))

    assert exact == pytest.approx(12.33, abs=1e-9)


# Float noise of a few parts in 1e13 must not push a whole figure up a step.
@pytest.mark.parametrize(("offset", "rounded"), [(0.0, 51), (1e-12, 51), (-1e-12, 51), (1e-6, 52), (-1e-6, 51)])
def test_whole_figure_rounding(band: Band, offset: float, rounded: int) -> None:
    factor = math.sqrt(10 ** 0.025 - 1)
    near_whole = replace(band, if_mhz=51 * factor - band.width_mhz / 2 + offset)

    assert single_pole_bandwidth_mhz(near_whole)[1] == rounded


# BANDWIDTH ROW

@pytest.mark.parametrize(("minimum", "fails"), [(50, True), (50.9, True), (51, False), (52, False)])
def test_bandwidth_row_against_rule(tmp_path: Path, band: Band, minimum: float, fails: bool) -> None:
    limits = limits_changed(tmp_path, "spec", "bandwidth", {"min": minimum})

    if fails:
        with pytest.raises(SpecError, match=rf"at least {minimum:g} MHz, below the 51 MHz of the single-pole rule "
                                            r"\(50.65 MHz rounded up\)"):
            check_bandwidth_row(limits, band)
    else:
        check_bandwidth_row(limits, band)


def test_missing_bandwidth_row_fails(tmp_path: Path, band: Band) -> None:
    data = limits_data()
    data["spec"] = [row for row in data["spec"] if row["figure"] != "ac.bw_mhz"]
    limits = load_limits(write_toml(tmp_path / "limits.toml", data))

    with pytest.raises(SpecError, match="no ac.bw_mhz row with a minimum, the single-pole rule needs at least 51 MHz"):
        check_bandwidth_row(limits, band)


def test_bandwidth_row_with_only_max_fails(tmp_path: Path, band: Band) -> None:
    limits = limits_changed(tmp_path, "spec", "bandwidth", {"max": 500}, drop=("min",))

    with pytest.raises(SpecError, match="no ac.bw_mhz row with a minimum"):
        check_bandwidth_row(limits, band)


@pytest.mark.parametrize("order", [(50, 51), (51, 50)])
def test_second_bandwidth_row_below_rule_fails(tmp_path: Path, band: Band, order: tuple[int, int]) -> None:
    data = limits_data()
    first = entry(data, "spec", "bandwidth")
    first["min"] = order[0]
    data["spec"].append(first | {"name": "bandwidth_again", "min": order[1]})
    limits = load_limits(write_toml(tmp_path / "limits.toml", data))
    low = "bandwidth" if order[0] == 50 else "bandwidth_again"

    with pytest.raises(SpecError, match=f"row '{low}' asks for at least 50 MHz"):
        check_bandwidth_row(limits, band)


def test_rule_figure_moves_with_the_band(tmp_path: Path, band: Band) -> None:
    limits = load_limits(REAL_LIMITS)

    with pytest.raises(SpecError, match="below the 57 MHz"):
        check_bandwidth_row(limits, replace(band, stages=5))


# SPECIFICATION

def test_real_specification_loads() -> None:
    specification = load_specification(REAL_DESIGN)

    assert specification.design == load_design(REAL_DESIGN)
    assert specification.limits == load_limits(REAL_LIMITS)
    assert (len(specification.limits.corners), len(specification.limits.rows)) == (7, 13)
    assert specification.bandwidth_mhz == pytest.approx(50.653, abs=0.001)
    assert specification.bandwidth_rounded_mhz == 51


def test_specification_with_missing_limits_fails(tmp_path: Path) -> None:
    design = write_toml(tmp_path / "design.toml", real_data() | {"limits": "absent.limits.toml"})

    with pytest.raises(SpecError, match="absent.limits.toml: no such file"):
        load_specification(design)


@pytest.mark.parametrize(("vdd", "fails"), [(1.6, True), (1.4, True), (1.5 + 2e-9, True), (1.5 - 2e-9, True),
                                            (1.5 + 5e-10, False), (1.5 - 5e-10, False)])
def test_corner_supply_against_tables(tmp_path: Path, vdd: float, fails: bool) -> None:
    data = limits_data()
    entry(data, "corner", "ff_m40")["vdd"] = vdd

    if fails:
        with pytest.raises(SpecError, match=r"limits.toml: corner 'ff_m40' has vdd .* V, but the tables span 1.5 V"):
            specification_with(tmp_path, data)
    else:
        assert specification_with(tmp_path, data).limits.corner("ff_m40").vdd == vdd


def test_specification_with_low_bandwidth_row_fails(tmp_path: Path) -> None:
    data = limits_data()
    entry(data, "spec", "bandwidth")["min"] = 50

    with pytest.raises(SpecError, match=r"limits.toml: row 'bandwidth' asks for at least 50 MHz, below the 51 MHz"):
        specification_with(tmp_path, data)


# Only sky130 is installed, so a second kit is named nokit and placed on the same folder.
@pytest.mark.parametrize(("design_kit", "limits_kit"), [("sky130", "nokit"), ("nokit", "sky130")])
def test_kits_that_differ_fail(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, design_kit: str,
                               limits_kit: str) -> None:
    monkeypatch.setitem(spec.KITS, "nokit", spec.KITS["sky130"])
    write_toml(tmp_path / "limits.toml", limits_data() | {"kit": limits_kit})
    design = write_toml(tmp_path / "design.toml", real_data() | {"kit": design_kit, "limits": "limits.toml"})

    with pytest.raises(SpecError, match=f"kit '{design_kit}' is not the kit '{limits_kit}'"):
        load_specification(design)
