from __future__ import annotations

import math
from dataclasses import dataclass

from mosaic_gain.spec import Design, GroupChoice, SpecError


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float  # um, all fingers together
    length: float  # um
    fingers: int

    @property
    def finger_width_nm(self) -> int:
        return round(self.width * 1000 / self.fingers)


@dataclass(frozen=True)
class MatchedGroup:
    cell: str
    ports: tuple[str, ...]
    devices: tuple[Transistor, ...]
    dummies: int


def _drawable(choice: GroupChoice, model: str, parts: int) -> None:
    if choice.model != model:
        raise SpecError(f"{choice.cell}: the stage draws this group in {model}, not {choice.model}")
    if choice.dummies != 1:
        raise SpecError(f"{choice.cell}: the drawing has one dummy finger at each row end, not {choice.dummies}")
    _fingers(choice.cell, choice.width, choice.fingers, parts)


def _fingers(cell: str, width: float, fingers: int, parts: int, device: str = "") -> None:
    """Each device is drawn in two places, each with an even count of fingers so both ends are sources."""
    of = f" of {device}" if device else ""
    if fingers % (2 * parts):
        raise SpecError(f"{cell}: {fingers} fingers{of} do not split into {parts} even groups")
    finger = width * 1000 / fingers
    if abs(finger - round(finger)) > 1e-6 or round(finger) % 5:
        raise SpecError(f"{cell}: finger width{of} {finger:.3f} nm is off the 5 nm grid")


def input_pair(design: Design) -> MatchedGroup:
    """M1 of both halves: gate IN, source and n-well at S, drain at D."""
    choice = design.input_pair
    _drawable(choice, "pfet_01v8_lvt", 2)
    devices = tuple(Transistor(f"M1{side}", choice.model, f"D{side}", f"IN{side}", f"S{side}", f"S{side}",
                               choice.width, choice.length, choice.fingers) for side in "PN")
    return MatchedGroup(choice.cell, ("INP", "INN", "SP", "SN", "DP", "DN", "VSS"), devices, choice.dummies)


def mirror(design: Design, output_width: float | None = None, output_fingers: int | None = None) -> MatchedGroup:
    """M2 (drain S) and M3 (drain OUT) of both halves, gates at D, in the order A B C D. M3 takes M2's size unless
    its own width and finger count are given."""
    choice = design.mirror
    _drawable(choice, "nfet_01v8_lvt", 2)
    width = choice.width if output_width is None else output_width
    fingers = choice.fingers if output_fingers is None else output_fingers
    if not isinstance(width, (int, float)) or isinstance(width, bool) or not math.isfinite(width) or width <= 0:
        raise SpecError(f"{choice.cell}: M3 width must be a positive number of um, not {width!r}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise SpecError(f"{choice.cell}: M3 takes a whole number of fingers, not {fingers!r}")
    _fingers(choice.cell, width, fingers, 2, "M3")

    sizes = {"M2": (choice.width, choice.fingers), "M3": (width, fingers)}
    order = (("M2P", "SP", "DP"), ("M3P", "OUTP", "DP"), ("M3N", "OUTN", "DN"), ("M2N", "SN", "DN"))
    devices = []
    for name, drain, gate in order:
        device_width, device_fingers = sizes[name[:2]]
        devices.append(Transistor(name, choice.model, drain, gate, "VSS", "VSS", device_width, choice.length,
                                  device_fingers))
    return MatchedGroup(choice.cell, ("DP", "DN", "SP", "SN", "OUTP", "OUTN", "VSS"), tuple(devices), choice.dummies)


def matched_groups(design: Design) -> tuple[MatchedGroup, ...]:
    return (input_pair(design), mirror(design))
