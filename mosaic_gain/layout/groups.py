from __future__ import annotations

from dataclasses import dataclass

import gdstk

from mosaic_gain.groups import MatchedGroup, Transistor
from mosaic_gain.layout import rules as r
from mosaic_gain.layout.mos import Gate, Strip, draw_strip
from mosaic_gain.layout.primitives import (
    BUS_PITCH, BUS_WIDTH, TRUNK_PITCH, TRUNK_WIDTH, Box, Bus, Canvas, Plate, Riser, Trunk, connect, draw_bus,
    RING_WIDTH, guard_ring,
)

TOP_BUS_OFFSET = 600  # diffusion top to the first source and drain bus
GATE_BUS_OFFSET = 800  # diffusion bottom to the first gate bus
BUS_OVERHANG = 200
ROW_GAP = 600
WELL_GAP = r.NWELL_SPACE + 2 * r.NWELL_ENCLOSE_NTAP + 360  # nwell.2a between neighbouring wells, with room to spare
RING_CLEARANCE = 500  # keeps the ring's p+ implant off every device implant and n-well


@dataclass
class Row:
    risers: list[Riser]
    plates: list[Plate]
    buses: list[Bus]
    bottom: int
    top: int


def draw_row(canvas: Canvas, strips: list[Strip], x0: int, y0: int, top_nets: list[str],
             gate_nets: list[str]) -> Row:
    width = strips[0].width
    top_y = [y0 + width + TOP_BUS_OFFSET + index * BUS_PITCH for index in range(len(top_nets))]
    gate_y = [y0 - GATE_BUS_OFFSET - index * BUS_PITCH for index in range(len(gate_nets))]
    riser_top = top_y[-1] + r.VIA1_SIZE // 2 + r.MET1_ENCLOSE_VIA1_END
    plate_bottom = gate_y[-1] - r.VIA1_SIZE // 2 - r.MET1_ENCLOSE_VIA1_END

    risers: list[Riser] = []
    plates: list[Plate] = []
    x = x0
    for strip in strips:
        drawn = draw_strip(canvas, strip, x, y0, riser_top, plate_bottom)
        risers += drawn.risers
        plates += drawn.plates
        x += strip.span + WELL_GAP
    x1 = x - WELL_GAP

    buses = [Bus(net, y, x0 - BUS_OVERHANG, x1 + BUS_OVERHANG) for net, y in zip(top_nets + gate_nets, top_y + gate_y)]
    for bus in buses:
        draw_bus(canvas, bus)
    connect(canvas, risers, plates, buses)
    return Row(risers, plates, buses, gate_y[-1] - BUS_WIDTH // 2, top_y[-1] + BUS_WIDTH // 2)


def _nm(value_um: float) -> int:
    return round(value_um * 1000)


# INPUT PAIR

def _pair_strip(device: Transistor, fingers: int, dummies: int) -> Strip:
    source, drain = device.source, device.drain
    gates = [Gate(source, dummy=True)] * dummies + [Gate(device.gate)] * fingers + [Gate(source, dummy=True)] * dummies
    inner = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    diffusions = [source] * dummies + inner + [source] * dummies
    return Strip(pmos=True, width=device.finger_width_nm, length=_nm(device.length), gates=tuple(gates),
                 diffusions=tuple(diffusions), well=device.bulk)


def draw_input_pair(group: MatchedGroup) -> Canvas:
    """Common-centroid quad: A B over B A, each quarter in its own n-well tied to its source."""
    canvas = Canvas(group.cell)
    half_a, half_b = group.devices
    a = _pair_strip(half_a, half_a.fingers // 2, group.dummies)
    b = _pair_strip(half_b, half_b.fingers // 2, group.dummies)
    top_nets = [half_a.source, half_a.drain, half_b.drain, half_b.source]
    gate_nets = [half_a.gate, half_b.gate]

    upper = draw_row(canvas, [a, b], 0, 0, top_nets, gate_nets)
    lower_height = a.width + TOP_BUS_OFFSET + (len(top_nets) - 1) * BUS_PITCH + BUS_WIDTH // 2
    lower = draw_row(canvas, [b, a], 0, upper.bottom - ROW_GAP - lower_height, top_nets, gate_nets)

    # one met3 trunk per net joins the two rows, centred on the cell
    nets = [half_a.gate, half_a.source, half_a.drain, half_b.drain, half_b.source, half_b.gate]
    middle = (canvas.bbox().x0 + canvas.bbox().x1) // 2
    first = middle - (len(nets) - 1) * TRUNK_PITCH // 2
    first -= first % r.GRID
    trunks = [Trunk(net, first + index * TRUNK_PITCH, lower.bottom, upper.top) for index, net in enumerate(nets)]
    for trunk in trunks:
        half = TRUNK_WIDTH // 2
        canvas.pin(r.MET3, trunk.net, Box(trunk.x - half, trunk.y0, trunk.x + half, trunk.y1))
    connect(canvas, [], [], upper.buses + lower.buses, trunks)

    guard_ring(canvas, canvas.bbox().grown(RING_CLEARANCE), "VSS")
    return canvas


# MIRROR

def draw_mirror(group: MatchedGroup) -> Canvas:
    """M2 and M3 of both halves in one row, A B C D D C B A, one unit of each device per side."""
    canvas = Canvas(group.cell)
    units = list(group.devices) + list(reversed(group.devices))
    ground = group.devices[0].source
    gates = [Gate(ground, dummy=True)] * group.dummies
    diffusions = [ground] * group.dummies + [ground]
    for device in units:
        for finger in range(device.fingers // 2):
            gates.append(Gate(device.gate))
            diffusions.append(device.drain if finger % 2 == 0 else ground)
    gates += [Gate(ground, dummy=True)] * group.dummies
    diffusions += [ground] * group.dummies
    first = group.devices[0]
    strip = Strip(pmos=False, width=first.finger_width_nm, length=_nm(first.length), gates=tuple(gates),
                  diffusions=tuple(diffusions))

    drains = [device.drain for device in group.devices]
    top_nets = drains[:2] + [ground] + drains[2:]
    gate_nets = list(dict.fromkeys(device.gate for device in group.devices))
    row = draw_row(canvas, [strip], 0, 0, top_nets, gate_nets)
    for bus in row.buses:
        if bus.net != ground:
            canvas.pin(r.MET2, bus.net, Box(bus.x0, bus.y - BUS_WIDTH // 2, bus.x0 + 1000, bus.y + BUS_WIDTH // 2))

    # the ground bus reaches over the ring on both sides
    ring = guard_ring(canvas, canvas.bbox().grown(RING_CLEARANCE), ground)
    bus = next(bus for bus in row.buses if bus.net == ground)
    reach = Bus(ground, bus.y, ring.x0, ring.x1)
    draw_bus(canvas, reach)
    side = [Riser(ground, x, ring.y0, ring.y1) for x in (ring.x0 + RING_WIDTH // 2, ring.x1 - RING_WIDTH // 2)]
    connect(canvas, side, [], [reach])
    return canvas


def write_gds(canvas: Canvas, path) -> None:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.to_gdstk())
    library.write_gds(str(path))
