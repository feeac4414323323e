from __future__ import annotations

from mosaic_gain.groups import MatchedGroup

KIT_PREFIX = "sky130_fd_pr__"


def number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def subcircuit(group: MatchedGroup, origin: str = "designs/pga2.toml") -> str:
    lines = [f"* {group.cell}, written by mosaic-gain from {origin}", f".subckt {group.cell} {' '.join(group.ports)}"]
    for device in group.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {KIT_PREFIX}{device.model} "
                     f"L={number(device.length)} W={number(device.width)} nf={device.fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
