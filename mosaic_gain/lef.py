from __future__ import annotations

from mosaic_gain.groups import MatchedGroup
from mosaic_gain.layout import rules as r
from mosaic_gain.layout.primitives import Box, Canvas

LAYER_NAMES = {r.LI: "li1", r.MET1: "met1", r.MET2: "met2", r.MET3: "met3"}


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: Box) -> str:
    return f"RECT {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)} ;"


def direction(group: MatchedGroup, port: str) -> tuple[str, str]:
    if port == "VSS":
        return "INOUT", "GROUND"
    gates = {device.gate for device in group.devices}
    channels = {net for device in group.devices for net in (device.drain, device.source, device.bulk)}
    if port in gates and port not in channels:
        return "INPUT", "SIGNAL"
    return "INOUT", "SIGNAL"


def macro(group: MatchedGroup, canvas: Canvas) -> str:
    """LEF abstract of a drawn cell whose bounding box starts at the origin."""
    outline = canvas.bbox()
    if (outline.x0, outline.y0) != (0, 0):
        raise ValueError(f"{canvas.name}: move the cell to the origin before writing its LEF")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {group.cell}", "  CLASS BLOCK ;", f"  FOREIGN {group.cell} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {_um(outline.width)} BY {_um(outline.height)} ;"]
    for port in group.ports:
        shapes = [(layer, box) for layer, net, box in canvas.pins if net == port]
        if not shapes:
            raise ValueError(f"{canvas.name}: port {port} has no pin shape")
        kind, use = direction(group, port)
        lines += [f"  PIN {port}", f"    DIRECTION {kind} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {LAYER_NAMES[layer]} ;", f"        {_rect(box)}"]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, name in LAYER_NAMES.items():
        if canvas.shapes.get(layer):
            lines += [f"    LAYER {name} ;", f"      {_rect(canvas.bbox((layer,)))}"]
    lines += ["  END", f"END {group.cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
