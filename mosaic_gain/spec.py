from __future__ import annotations

import math
import os
import re
import tomllib
from collections.abc import Mapping
from dataclasses import dataclass, field, fields
from pathlib import Path

KITS = {"sky130": "sky130A"}  # kit name in our files: its folder under PDK_ROOT
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MINIMUM_LENGTH = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}  # um
LONGEST_LENGTH = 4.0  # um, the least that every table must reach
MINIMUM_FINGER = 0.42  # um
SUPPLY = 1.5  # V at every corner
COARSEST_STEP = {"vgs_step": 0.05, "vds_step": 0.1}  # V
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")
BANDWIDTH_FIGURE = "ac.bw_mhz"

# FIGURES THE BENCHES PRINT
FIGURES = {
    "ac.gain_error_db": "dB",
    "ac.bw_mhz": "MHz",
    "ac.band_flatness_db": "dB",
    "ac.peaking_db": "dB",
    "stb.pm_local_deg": "deg",
    "stb.pm_cm_deg": "deg",
    "noise.vn_in_nv": "nV/rtHz",
    "hd3_max_gain.hd3_dbc": "dBc",
    "hd3.hd3_dbc": "dBc",
    "op.idd_ua": "uA",
    "offset.vos_mv": "mV",
    "pga2.area_um2": "um2",
    "psrr.psrr_db": "dB",
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class GroupChoice:
    cell: str
    model: str
    width: float  # um
    length: float  # um
    fingers: int
    dummies: int


@dataclass(frozen=True)
class Band:
    if_mhz: float
    width_mhz: float
    stages: int
    chain_loss_db: float  # whole chain, at the upper edge

    @property
    def upper_edge_mhz(self) -> float:
        return self.if_mhz + self.width_mhz / 2


@dataclass(frozen=True)
class TableDevice:
    model: str
    finger: float  # um
    lengths: tuple[float, ...]  # um


@dataclass(frozen=True)
class TablePlan:
    vgs_step: float  # V
    vds_step: float  # V
    noise_mhz: float
    devices: tuple[TableDevice, ...]

    def device(self, model: str) -> TableDevice:
        for device in self.devices:
            if device.model == model:
                return device
        raise SpecError(f"no table is planned for model '{model}'")


@dataclass(frozen=True)
class Design:
    kit: str
    input_pair: GroupChoice
    mirror: GroupChoice
    limits: Path
    band: Band
    tables: TablePlan
    sizing: Mapping[str, object] = field(default_factory=dict)  # the point that CI sizes
    search: Mapping[str, object] = field(default_factory=dict)  # the grid of make search, over [sizing]

    @property
    def groups(self) -> tuple[GroupChoice, ...]:
        return (self.input_pair, self.mirror)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C
    res: str | None
    cap: str | None


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    measure: str
    unit: str
    about: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    samples: int | None
    statistic: str | None

    @property
    def figure(self) -> str:
        return f"{self.bench}.{self.measure}"


@dataclass(frozen=True)
class Limits:
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner is named '{name}'")

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"no row is named '{name}'")


@dataclass(frozen=True)
class Specification:
    design: Design
    limits: Limits
    bandwidth_mhz: float  # single-pole figure
    bandwidth_rounded_mhz: int


def kit_folder(kit: str) -> Path:
    if kit not in KITS:
        raise SpecError(f"kit '{kit}' is unknown here; known kits: {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpecError("PDK_ROOT is not set")
    folder = Path(root) / KITS[kit]
    if not folder.is_dir():
        raise SpecError(f"kit '{kit}' is not installed: {folder} is missing")
    return folder


def _read_toml(path: Path) -> dict:
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None


def _group(path: Path, name: str, table: object) -> GroupChoice:
    if not isinstance(table, dict):
        raise SpecError(f"{path}: [{name}] is missing")
    expected = {field.name: field.type for field in fields(GroupChoice)}
    if unknown := sorted(set(table) - set(expected)):
        raise SpecError(f"{path}: [{name}] has unknown keys {unknown}")
    if missing := sorted(set(expected) - set(table)):
        raise SpecError(f"{path}: [{name}] lacks {missing}")
    choice = GroupChoice(**table)
    if not isinstance(choice.cell, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", choice.cell):
        raise SpecError(f"{path}: [{name}] cell must be a SPICE and GDS name, not {choice.cell!r}")
    if choice.model not in MODELS:
        raise SpecError(f"{path}: [{name}] model '{choice.model}' is not one of {MODELS}")
    for key in ("width", "length"):
        value = getattr(choice, key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
            raise SpecError(f"{path}: [{name}] {key} must be a positive number of um, not {value!r}")
    for key in ("fingers", "dummies"):
        value = getattr(choice, key)
        if not isinstance(value, int) or isinstance(value, bool) or value < (1 if key == "dummies" else 2):
            raise SpecError(f"{path}: [{name}] {key} must be a whole number of at least "
                            f"{1 if key == 'dummies' else 2}, not {value!r}")
    return choice


def _number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _keys(path: Path, where: str, table: object, required: set[str],
          optional: frozenset[str] | set[str] = frozenset()) -> dict:
    if not isinstance(table, dict):
        raise SpecError(f"{path}: {where} is missing")
    if unknown := sorted(set(table) - required - optional):
        raise SpecError(f"{path}: {where} has unknown keys {unknown}")
    if missing := sorted(required - set(table)):
        raise SpecError(f"{path}: {where} lacks {missing}")
    return table


# DESIGN FILE

def _band(path: Path, table: object) -> Band:
    table = _keys(path, "[band]", table, {"if_mhz", "width_mhz", "stages", "chain_loss_db"})
    for key in ("if_mhz", "width_mhz", "chain_loss_db"):
        if not _number(table[key]) or table[key] <= 0:
            raise SpecError(f"{path}: [band] {key} must be a positive number, not {table[key]!r}")
    stages = table["stages"]
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise SpecError(f"{path}: [band] stages must be a whole number of at least 1, not {stages!r}")
    return Band(float(table["if_mhz"]), float(table["width_mhz"]), stages, float(table["chain_loss_db"]))


def _table_device(path: Path, model: str, table: object) -> TableDevice:
    where = f"[tables.{model}]"
    table = _keys(path, where, table, {"finger", "lengths"})

    finger = table["finger"]
    if not _number(finger) or finger < MINIMUM_FINGER:
        raise SpecError(f"{path}: {where} finger must be a number of at least {MINIMUM_FINGER} um, not {finger!r}")

    lengths = table["lengths"]
    if not isinstance(lengths, list) or not lengths or not all(_number(length) for length in lengths):
        raise SpecError(f"{path}: {where} lengths must be a list of finite numbers of um, not {lengths!r}")
    if any(later <= earlier for earlier, later in zip(lengths, lengths[1:])):
        raise SpecError(f"{path}: {where} lengths must rise strictly, not {lengths}")
    if lengths[0] != MINIMUM_LENGTH[model]:
        raise SpecError(f"{path}: {where} lengths must start at the least length of {model}, "
                        f"{MINIMUM_LENGTH[model]} um, not {lengths[0]} um")
    if lengths[-1] < LONGEST_LENGTH:
        raise SpecError(f"{path}: {where} lengths must reach {LONGEST_LENGTH} um, not stop at {lengths[-1]} um")
    return TableDevice(model, float(finger), tuple(float(length) for length in lengths))


def _tables(path: Path, table: object) -> TablePlan:
    table = _keys(path, "[tables]", table, {"vgs_step", "vds_step", "noise_mhz", *MODELS})

    # Every sweep must end exactly on the supply, so a step must divide it into whole steps.
    for key, coarsest in COARSEST_STEP.items():
        step = table[key]
        if not _number(step) or step <= 0:
            raise SpecError(f"{path}: [tables] {key} must be a positive number of V, not {step!r}")
        count = SUPPLY / step
        if not math.isfinite(count) or abs(count - round(count)) > 1e-9:
            raise SpecError(f"{path}: [tables] {key} of {step} V does not divide {SUPPLY} V into whole steps")
        if step > coarsest:
            raise SpecError(f"{path}: [tables] {key} of {step} V is coarser than {coarsest} V")

    noise = table["noise_mhz"]
    if not _number(noise) or noise <= 0:
        raise SpecError(f"{path}: [tables] noise_mhz must be a positive number, not {noise!r}")

    devices = tuple(_table_device(path, model, table[model]) for model in MODELS)
    return TablePlan(float(table["vgs_step"]), float(table["vds_step"]), float(noise), devices)


def _sizing(path: Path, table: object, name: str = "sizing") -> dict:
    if not isinstance(table, dict):
        raise SpecError(f"{path}: [{name}] must be a table")
    return dict(table)


def load_design(path: Path | str) -> Design:
    path = Path(path)
    data = _read_toml(path)
    if unknown := sorted(set(data) - {"kit", "limits", "input_pair", "mirror", "band", "tables", "sizing", "search"}):
        raise SpecError(f"{path}: unknown tables or keys {unknown}")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SpecError(f"{path}: kit is missing")
    kit_folder(kit)
    limits = data.get("limits")
    if not isinstance(limits, str) or not limits:
        raise SpecError(f"{path}: limits is missing (the path of the limits file, relative to this file)")
    return Design(kit, _group(path, "input_pair", data.get("input_pair")), _group(path, "mirror", data.get("mirror")),
                  (path.parent / limits).resolve(), _band(path, data.get("band")), _tables(path, data.get("tables")),
                  _sizing(path, data.get("sizing", {})), _sizing(path, data.get("search", {}), "search"))


# LIMITS FILE

def _corner(path: Path, where: str, table: dict) -> Corner:
    table = _keys(path, where, table, {"name", "process", "vdd", "temp"}, {"res", "cap"})
    name = table["name"]
    if not isinstance(name, str) or not name:
        raise SpecError(f"{path}: {where} name must be text, not {name!r}")
    where = f"corner '{name}'"
    if table["process"] not in PROCESSES:
        raise SpecError(f"{path}: {where} process {table['process']!r} is not one of {PROCESSES}")
    if not _number(table["vdd"]) or table["vdd"] <= 0:
        raise SpecError(f"{path}: {where} vdd must be a positive number of V, not {table['vdd']!r}")
    if not _number(table["temp"]):
        raise SpecError(f"{path}: {where} temp must be a number of C, not {table['temp']!r}")
    for key in ("res", "cap"):
        if key in table and table[key] not in PASSIVES:
            raise SpecError(f"{path}: {where} {key} {table[key]!r} is not one of {PASSIVES}")
    return Corner(name, table["process"], float(table["vdd"]), float(table["temp"]), table.get("res"), table.get("cap"))


def _row(path: Path, where: str, table: dict) -> Row:
    table = _keys(path, where, table, {"name", "figure", "unit"},
                  {"min", "max", "stretch", "samples", "statistic", "about"})
    name = table["name"]
    if not isinstance(name, str) or not name:
        raise SpecError(f"{path}: {where} name must be text, not {name!r}")
    where = f"row '{name}'"

    figure, unit = table["figure"], table["unit"]
    if not isinstance(figure, str) or figure not in FIGURES:
        raise SpecError(f"{path}: {where} figure {figure!r} is not one that the benches print")
    if unit != FIGURES[figure]:
        raise SpecError(f"{path}: {where} figure '{figure}' is given in {unit!r}, "
                        f"but the benches print it in '{FIGURES[figure]}'")

    minimum, maximum = table.get("min"), table.get("max")
    if minimum is None and maximum is None:
        raise SpecError(f"{path}: {where} has neither min nor max")
    for key, value in (("min", minimum), ("max", maximum)):
        if value is not None and not _number(value):
            raise SpecError(f"{path}: {where} {key} must be a finite number, not {value!r}")
    if minimum is not None and maximum is not None and minimum >= maximum:
        raise SpecError(f"{path}: {where} min {minimum} must be below max {maximum}")

    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{path}: {where} stretch must be true or false, not {stretch!r}")
    samples, statistic = table.get("samples"), table.get("statistic")
    if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
        raise SpecError(f"{path}: {where} samples must be a whole number of at least 1, not {samples!r}")
    if statistic is not None and (not isinstance(statistic, str) or not statistic or samples is None):
        raise SpecError(f"{path}: {where} statistic must be text and needs samples, not {statistic!r}")
    about = table.get("about", "")
    if not isinstance(about, str):
        raise SpecError(f"{path}: {where} about must be text, not {about!r}")

    bench, measure = figure.split(".")
    return Row(name, bench, measure, unit, about,
               None if minimum is None else float(minimum), None if maximum is None else float(maximum),
               stretch, samples, statistic)


def _entries(path: Path, data: dict, key: str) -> list[dict]:
    entries = data.get(key)
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise SpecError(f"{path}: the file needs one or more [[{key}]] tables")
    return entries


def load_limits(path: Path | str) -> Limits:
    path = Path(path)
    data = _read_toml(path)
    if unknown := sorted(set(data) - {"kind", "kit", "corner", "spec"}):
        raise SpecError(f"{path}: unknown tables or keys {unknown}")
    kind = data.get("kind")
    if not isinstance(kind, str) or not kind:
        raise SpecError(f"{path}: kind is missing")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SpecError(f"{path}: kit is missing")
    kit_folder(kit)

    corners = tuple(_corner(path, f"[[corner]] {index + 1}", table)
                    for index, table in enumerate(_entries(path, data, "corner")))
    rows = tuple(_row(path, f"[[spec]] {index + 1}", table) for index, table in enumerate(_entries(path, data, "spec")))

    for kind_of_entry, names in (("corner", [corner.name for corner in corners]), ("row", [row.name for row in rows])):
        if repeated := sorted({name for name in names if names.count(name) > 1}):
            raise SpecError(f"{path}: {kind_of_entry} names {repeated} are given more than once")
    return Limits(kind, kit, corners, rows)


def project_corners(path: Path | str, limits: Limits) -> tuple[Corner, ...]:
    """The locked corners and the [[corner]] tables that the project's own signoff configuration adds."""
    path = Path(path)
    data = _read_toml(path)
    added = tuple(_corner(path, f"[[corner]] {index + 1}", table)
                  for index, table in enumerate(data.get("corner", [])))
    names = [corner.name for corner in (*limits.corners, *added)]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise SpecError(f"{path}: corner names {repeated} are given more than once with the locked ones")
    return (*limits.corners, *added)


# BANDWIDTH

def single_pole_bandwidth_mhz(band: Band) -> tuple[float, int]:
    loss = band.chain_loss_db / band.stages
    pole = band.upper_edge_mhz / math.sqrt(10 ** (loss / 10) - 1)

    # Round off float noise before rounding up, to avoid pushing a whole figure up by 1 MHz.
    return pole, math.ceil(round(pole, 9))


def check_bandwidth_row(limits: Limits, band: Band) -> None:
    exact, rounded = single_pole_bandwidth_mhz(band)
    rows = [row for row in limits.rows if row.figure == BANDWIDTH_FIGURE and row.minimum is not None]
    if not rows:
        raise SpecError(f"no {BANDWIDTH_FIGURE} row with a minimum, the single-pole rule needs at least {rounded} MHz")
    for row in rows:
        if row.minimum < rounded:
            raise SpecError(f"row '{row.name}' asks for at least {row.minimum:g} MHz, below the {rounded} MHz "
                            f"of the single-pole rule ({exact:.2f} MHz rounded up)")


def load_specification(design_path: Path | str) -> Specification:
    design = load_design(design_path)
    limits = load_limits(design.limits)
    if limits.kit != design.kit:
        raise SpecError(f"{design_path}: kit '{design.kit}' is not the kit '{limits.kit}' of {design.limits}")

    for corner in limits.corners:
        if abs(corner.vdd - SUPPLY) > 1e-9:
            raise SpecError(f"{design.limits}: corner '{corner.name}' has vdd {corner.vdd} V, "
                            f"but the tables span {SUPPLY} V")

    try:
        check_bandwidth_row(limits, design.band)
    except SpecError as error:
        raise SpecError(f"{design.limits}: {error}") from None
    exact, rounded = single_pole_bandwidth_mhz(design.band)
    return Specification(design, limits, exact, rounded)
