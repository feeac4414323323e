from __future__ import annotations

from dataclasses import replace
from typing import TYPE_CHECKING

from mosaic_gain import groups, tables
from mosaic_gain.groups import MatchedGroup
from mosaic_gain.spec import Design, GroupChoice

if TYPE_CHECKING:
    from mosaic_gain.sizing import Device, Resistor, Stage

KIT_PREFIX = "sky130_fd_pr__"


def number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def diffusion(width: float, fingers: int) -> str:
    """Source and drain geometry as the gm/ID tables take it, so the schematic carries the junction capacitance
    that the sizing counted. LVS drops these properties."""
    return " ".join(f"{key}={number(value)}" for key, value in tables.diffusion(width, fingers).items())


def subcircuit(group: MatchedGroup, origin: str = "designs/pga2.toml") -> str:
    lines = [f"* {group.cell}, written by mosaic-gain from {origin}", f".subckt {group.cell} {' '.join(group.ports)}"]
    for device in group.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {KIT_PREFIX}{device.model} "
                     f"L={number(device.length)} W={number(device.width)} nf={device.fingers} "
                     f"{diffusion(device.width, device.fingers)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# WHOLE STAGE
STAGE_CELL = "pga2"
STAGE_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS", "G2", "G1", "G0")
RESISTOR = "res_xhigh_po"
RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)  # um, the kit's fixed-width models
CAPACITOR = "cap_mim_m3_1"
GROUP_INSTANCES = ("XPAIR", "XMIRROR")  # input pair, mirror
DECODER_INSTANCE = "XDECODER"


class NetlistError(ValueError):
    pass


def _group_sizes(stage: Stage, names: tuple[str, ...]) -> Device:
    first = stage.device(names[0])
    for name in names[1:]:
        other = stage.device(name)
        if (other.model, other.width, other.length, other.fingers) != (first.model, first.width, first.length,
                                                                        first.fingers):
            raise NetlistError(f"{name} is not drawn like {first.name}, so the two cannot share one matched group")
    return first


def group_choices(stage: Stage, design: Design) -> tuple[GroupChoice, GroupChoice]:
    """The design's matched groups at the stage's sizes, the mirror's at the size of M2."""
    pair = _group_sizes(stage, ("M1P", "M1N"))
    mirror = _group_sizes(stage, ("M2P", "M2N"))
    return (replace(design.input_pair, width=pair.width, length=pair.length, fingers=pair.fingers),
            replace(design.mirror, width=mirror.width, length=mirror.length, fingers=mirror.fingers))


def sized_groups(stage: Stage, design: Design) -> tuple[MatchedGroup, MatchedGroup]:
    pair, mirror = group_choices(stage, design)
    output = _group_sizes(stage, ("M3P", "M3N"))
    if (output.model, output.length) != (mirror.model, mirror.length):
        raise NetlistError(f"M3P ({output.model}, L = {output.length:g} um) is no copy of M2P ({mirror.model}, "
                           f"L = {mirror.length:g} um), so the two cannot share one matched group")
    sized = replace(design, input_pair=pair, mirror=mirror)
    return groups.input_pair(sized), groups.mirror(sized, output.width, output.fingers)


def group_instances(stage: Stage, design: Design) -> dict[str, MatchedGroup]:
    """The matched groups of the stage by their instance names in pga2."""
    return dict(zip(GROUP_INSTANCES, sized_groups(stage, design)))


def resistor_model(width: float) -> str:
    for kit_width in RESISTOR_WIDTHS:
        if abs(width - kit_width) < 1e-9:
            return f"{KIT_PREFIX}{RESISTOR}_{kit_width:.2f}".replace(".", "p")
    raise NetlistError(f"the kit has no {RESISTOR} of width {width:g} um; its widths are "
                       f"{', '.join(f'{kit_width:g}' for kit_width in RESISTOR_WIDTHS)} um")


def _resistor_units(resistor: Resistor) -> list[str]:
    if not isinstance(resistor.units, int) or resistor.units < 1:
        raise NetlistError(f"{resistor.name} must have one or more units, not {resistor.units!r}")
    if not isinstance(resistor.strips, int) or resistor.strips < 1:
        raise NetlistError(f"{resistor.name} must have one or more strips in a unit, not {resistor.strips!r}")
    model = resistor_model(resistor.width)
    nodes = [resistor.plus, *(f"{resistor.name}_{index}" for index in range(1, resistor.units)), resistor.minus]
    lines = []
    for index in range(1, resistor.units + 1):
        for strip in range(resistor.strips):
            name = f"X{resistor.name}_{index}" + (f"_{chr(ord('A') + strip)}" if resistor.strips > 1 else "")
            lines.append(f"{name} {nodes[index - 1]} {nodes[index]} VSS {model} L={number(resistor.length)}")
    return lines


def stage_netlist(stage: Stage, origin: str, *, design: Design) -> str:
    """pga2 with its matched groups and decoder as instances; the decoder cell follows the stage's .ends."""
    # The decoder module reads KIT_PREFIX and number from this one, so it is imported late.
    from mosaic_gain import decoder as decoders

    grouped: set[str] = set()
    lines = [f"* {STAGE_CELL}, written by mosaic-gain from {origin}", f".subckt {STAGE_CELL} {' '.join(STAGE_PORTS)}"]

    # MATCHED GROUPS
    for instance, group in group_instances(stage, design).items():
        for device in group.devices:
            own = stage.device(device.name)
            if (own.drain, own.gate, own.source, own.bulk) != (device.drain, device.gate, device.source, device.bulk):
                raise NetlistError(f"{device.name} of the stage is not connected as in {group.cell}")
            grouped.add(device.name)
        lines.append(f"{instance} {' '.join(group.ports)} {group.cell}")

    # DECODER
    lines.append(f"{DECODER_INSTANCE} {' '.join(decoders.PORTS)} {decoders.CELL}")

    # TRANSISTORS
    for device in stage.devices:
        if device.name not in grouped:
            lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{KIT_PREFIX}{device.model} L={number(device.length)} W={number(device.width)} "
                         f"nf={device.fingers} {diffusion(device.width, device.fingers)}")

    # RESISTORS
    # Every unit sits on the substrate, so its body terminal is VSS.
    for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom):
        lines += _resistor_units(resistor)

    # CAPACITORS
    for capacitor in stage.capacitors.capacitors:
        lines.append(f"X{capacitor.name} {capacitor.top} {capacitor.bottom} {KIT_PREFIX}{CAPACITOR} "
                     f"W={number(capacitor.width)} L={number(capacitor.length)}")

    names = [line.split()[0].upper() for line in lines[2:]]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise NetlistError(f"{STAGE_CELL}: instance names {repeated} are used more than once")
    lines.append(".ends")
    return "\n".join(lines) + "\n" + decoders.subcircuit(stage.decoder)
