from __future__ import annotations

import math
import os
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

KITS = {"sky130": "sky130A"}  # kit name in our files: its folder under PDK_ROOT
MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")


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
class Design:
    kit: str
    input_pair: GroupChoice
    mirror: GroupChoice

    @property
    def groups(self) -> tuple[GroupChoice, ...]:
        return (self.input_pair, self.mirror)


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


def load_design(path: Path | str) -> Design:
    path = Path(path)
    data = _read_toml(path)
    if unknown := sorted(set(data) - {"kit", "input_pair", "mirror"}):
        raise SpecError(f"{path}: unknown tables or keys {unknown}")
    kit = data.get("kit")
    if not isinstance(kit, str):
        raise SpecError(f"{path}: kit is missing")
    kit_folder(kit)
    return Design(kit, _group(path, "input_pair", data.get("input_pair")), _group(path, "mirror", data.get("mirror")))
