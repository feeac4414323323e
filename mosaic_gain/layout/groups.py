from __future__ import annotations

from dataclasses import dataclass

import gdstk

from mosaic_gain.groups import MatchedGroup, Transistor
from mosaic_gain.layout import rules as r
from mosaic_gain.layout.mos import END_LENGTH, Gate, Strip, draw_strip
from mosaic_gain.layout.primitives import (
    BUS_PITCH, BUS_WIDTH, TRUNK_PITCH, TRUNK_WIDTH, Box, Bus, Canvas, LayoutError, Plate, Riser, Trunk, connect,
    draw_bus, RING_WIDTH, guard_ring, snap,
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


def _height_above(strip: Strip, top_nets: list[str]) -> int:
    """From the bottom of a row's diffusion to the top of its last source and drain bus."""
    return strip.width + TOP_BUS_OFFSET + (len(top_nets) - 1) * BUS_PITCH + BUS_WIDTH // 2


def _trunks(canvas: Canvas, nets: list[str], y0: int, y1: int) -> list[Trunk]:
    """One met3 trunk per net, side by side about the middle of the cell."""
    middle = (canvas.bbox().x0 + canvas.bbox().x1) // 2
    first = middle - (len(nets) - 1) * TRUNK_PITCH // 2
    first -= first % r.GRID
    return [Trunk(net, first + index * TRUNK_PITCH, y0, y1) for index, net in enumerate(nets)]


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
    lower = draw_row(canvas, [b, a], 0, upper.bottom - ROW_GAP - _height_above(a, top_nets), top_nets, gate_nets)

    # one met3 trunk per net joins the two rows, centred on the cell
    nets = [half_a.gate, half_a.source, half_a.drain, half_b.drain, half_b.source, half_b.gate]
    trunks = _trunks(canvas, nets, lower.bottom, upper.top)
    for trunk in trunks:
        half = TRUNK_WIDTH // 2
        canvas.pin(r.MET3, trunk.net, Box(trunk.x - half, trunk.y0, trunk.x + half, trunk.y1))
    connect(canvas, [], [], upper.buses + lower.buses, trunks)

    guard_ring(canvas, canvas.bbox().grown(RING_CLEARANCE), "VSS")
    return canvas


# MIRROR

def _mirror_strip(units: list[Transistor], ground: str, dummies: int) -> Strip:
    """Units side by side on one diffusion, each with half the fingers of its device, and a dummy at each end."""
    widths = {device.finger_width_nm for device in units}
    if len(widths) > 1:
        raise LayoutError(f"{', '.join(device.name for device in units)} cannot share a diffusion with fingers of "
                          f"{' and '.join(str(width) for width in sorted(widths))} nm")
    gates = [Gate(ground, dummy=True)] * dummies
    diffusions = [ground] * dummies + [ground]
    for device in units:
        for finger in range(device.fingers // 2):
            gates.append(Gate(device.gate))
            diffusions.append(device.drain if finger % 2 == 0 else ground)
    gates += [Gate(ground, dummy=True)] * dummies
    diffusions += [ground] * dummies
    return Strip(pmos=False, width=widths.pop(), length=_nm(units[0].length), gates=tuple(gates),
                 diffusions=tuple(diffusions))


def draw_mirror(group: MatchedGroup) -> Canvas:
    """M2 and M3 of both halves, one unit of each device per side. Devices of one finger width are interdigitated
    in one row, A B C D D C B A (M2P, M3P, M3N, M2N). Where M3's finger differs from M2's, M2 takes a middle row,
    A D D A, and M3 the rows above and below it, B C over C B, so that every device keeps the centroid."""
    canvas = Canvas(group.cell)
    a, b, c, d = group.devices
    ground = a.source
    if a.finger_width_nm == b.finger_width_nm:
        plan = [[a, b, c, d, d, c, b, a]]
    else:
        plan = [[b, c], [a, d, d, a], [c, b]]
    gate_nets = list(dict.fromkeys(device.gate for device in group.devices))

    # ROWS
    rows: list[Row] = []
    for units in plan:
        strip = _mirror_strip(units, ground, group.dummies)
        drains = list(dict.fromkeys(device.drain for device in units))
        top_nets = drains[:len(drains) // 2] + [ground] + drains[len(drains) // 2:]
        x0 = snap(-(strip.span // 2))
        y0 = rows[-1].bottom - ROW_GAP - _height_above(strip, top_nets) if rows else 0
        rows.append(draw_row(canvas, [strip], x0, y0, top_nets, gate_nets))
        index = group.dummies
        for device in units:
            count = device.fingers // 2
            left = x0 + END_LENGTH + index * strip.pitch
            canvas.units.append((device.name, Box(left, y0, left + (count - 1) * strip.pitch + strip.length,
                                                  y0 + strip.width)))
            index += count

    # TRUNKS
    # a net of more than one row gets a met3 trunk over the middle of the cell
    buses = [bus for row in rows for bus in row.buses]
    shared = [net for net in (a.gate, b.drain, c.drain, d.gate)
              if sum(any(bus.net == net for bus in row.buses) for row in rows) > 1]
    if shared:
        trunks = _trunks(canvas, shared, rows[-1].bottom, rows[0].top)
        for trunk in trunks:
            half = TRUNK_WIDTH // 2
            canvas.rect(r.MET3, Box(trunk.x - half, trunk.y0, trunk.x + half, trunk.y1))
        connect(canvas, [], [], [bus for bus in buses if bus.net in shared], trunks)

    # PINS
    pinned = {ground}
    for bus in buses:
        if bus.net not in pinned:
            canvas.pin(r.MET2, bus.net, Box(bus.x0, bus.y - BUS_WIDTH // 2, bus.x0 + 1000, bus.y + BUS_WIDTH // 2))
            pinned.add(bus.net)

    # the ground bus of every row reaches over the ring on both sides
    ring = guard_ring(canvas, canvas.bbox().grown(RING_CLEARANCE), ground)
    side = [Riser(ground, x, ring.y0, ring.y1) for x in (ring.x0 + RING_WIDTH // 2, ring.x1 - RING_WIDTH // 2)]
    for bus in buses:
        if bus.net == ground:
            reach = Bus(ground, bus.y, ring.x0, ring.x1)
            draw_bus(canvas, reach)
            connect(canvas, side, [], [reach])
    return canvas


def write_gds(canvas: Canvas, path) -> None:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.to_gdstk())
    library.write_gds(str(path))
