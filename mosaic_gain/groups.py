from __future__ import annotations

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
    """Each device is drawn in two places, each with an even count of fingers so both ends are sources."""
    if choice.model != model:
        raise SpecError(f"{choice.cell}: the stage draws this group in {model}, not {choice.model}")
    if choice.dummies != 1:
        raise SpecError(f"{choice.cell}: the drawing has one dummy finger at each row end, not {choice.dummies}")
    if choice.fingers % (2 * parts):
        raise SpecError(f"{choice.cell}: {choice.fingers} fingers do not split into {parts} even groups")
    finger = choice.width * 1000 / choice.fingers
    if abs(finger - round(finger)) > 1e-6 or round(finger) % 5:
        raise SpecError(f"{choice.cell}: finger width {finger:.3f} nm is off the 5 nm grid")


def input_pair(design: Design) -> MatchedGroup:
    """M1 of both halves: gate IN, source and n-well at S, drain at D."""
    choice = design.input_pair
    _drawable(choice, "pfet_01v8_lvt", 2)
    devices = tuple(Transistor(f"M1{side}", choice.model, f"D{side}", f"IN{side}", f"S{side}", f"S{side}",
                               choice.width, choice.length, choice.fingers) for side in "PN")
    return MatchedGroup(choice.cell, ("INP", "INN", "SP", "SN", "DP", "DN", "VSS"), devices, choice.dummies)


def mirror(design: Design) -> MatchedGroup:
    """M2 (drain S) and M3 (drain OUT) of both halves, gates at D, in the order A B C D."""
    choice = design.mirror
    _drawable(choice, "nfet_01v8_lvt", 2)
    order = (("M2P", "SP", "DP"), ("M3P", "OUTP", "DP"), ("M3N", "OUTN", "DN"), ("M2N", "SN", "DN"))
    devices = tuple(Transistor(name, choice.model, drain, gate, "VSS", "VSS", choice.width, choice.length,
                               choice.fingers) for name, drain, gate in order)
    return MatchedGroup(choice.cell, ("DP", "DN", "SP", "SN", "OUTP", "OUTN", "VSS"), devices, choice.dummies)


def matched_groups(design: Design) -> tuple[MatchedGroup, ...]:
    return (input_pair(design), mirror(design))
