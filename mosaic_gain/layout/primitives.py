from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from mosaic_gain.layout import rules as r

Layer = tuple[int, int]


class LayoutError(ValueError):
    pass


def snap(value: int) -> int:
    return value - value % r.GRID


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty box {self}")
        if any(value % r.GRID for value in (self.x0, self.y0, self.x1, self.y1)):
            raise LayoutError(f"box off the {r.GRID} nm grid: {self}")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def grown(self, dx: int, dy: int | None = None) -> Box:
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: Box) -> Box:
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def centred(x: int, y: int, size: int) -> Box:
    return Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def cut_positions(start: int, stop: int, size: int, space: int) -> list[int]:
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    length = stop - start
    count = (length + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no room for a {size} nm cut in {length} nm")
    used = count * size + (count - 1) * space
    first = start + snap((length - used) // 2)
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Canvas:
    """Shapes of one cell, in nanometres, written to gdstk in micrometres."""

    name: str
    shapes: dict[Layer, list[Box]] = field(default_factory=lambda: defaultdict(list))
    labels: list[tuple[Layer, str, int, int]] = field(default_factory=list)
    pins: list[tuple[Layer, str, Box]] = field(default_factory=list)
    units: list[tuple[str, Box]] = field(default_factory=list)  # device name, gate area of one placed unit

    def rect(self, layer: Layer, box: Box) -> Box:
        self.shapes[layer].append(box)
        return box

    def pin(self, layer: Layer, net: str, box: Box) -> None:
        self.rect(layer, box)
        self.rect(r.PIN[layer], box)
        self.pins.append((layer, net, box))
        self.labels.append((r.LABEL[layer], net, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))

    def bbox(self, layers: tuple[Layer, ...] | None = None) -> Box:
        boxes = [box for layer, found in self.shapes.items() if layers is None or layer in layers for box in found]
        if not boxes:
            raise LayoutError(f"{self.name} has nothing drawn")
        total = boxes[0]
        for box in boxes[1:]:
            total = total.union(box)
        return total

    def moved_to_origin(self) -> Canvas:
        """The same shapes with the lower left corner of the bounding box at the origin."""
        corner = self.bbox()
        dx, dy = -corner.x0, -corner.y0

        def move(box: Box) -> Box:
            return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)

        moved = Canvas(self.name)
        for layer, boxes in self.shapes.items():
            moved.shapes[layer] = [move(box) for box in boxes]
        moved.labels = [(layer, text, x + dx, y + dy) for layer, text, x, y in self.labels]
        moved.pins = [(layer, net, move(box)) for layer, net, box in self.pins]
        moved.units = [(device, move(box)) for device, box in self.units]
        return moved

    def to_gdstk(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for (layer, datatype), boxes in self.shapes.items():
            for box in boxes:
                cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                         layer=layer, datatype=datatype))
        for (layer, texttype), text, x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=texttype))
        return cell


# CONTACT STACKS

def contact_column(canvas: Canvas, x: int, y0: int, y1: int, cut: Layer, size: int, space: int) -> list[int]:
    """A column of square cuts centred on x between y0 and y1; returns their lower edges."""
    positions = cut_positions(y0, y1, size, space)
    for y in positions:
        canvas.rect(cut, Box(x - size // 2, y, x + size // 2, y + size))
    return positions


def contact_row(canvas: Canvas, y: int, x0: int, x1: int, cut: Layer, size: int, space: int) -> list[int]:
    positions = cut_positions(x0, x1, size, space)
    for x in positions:
        canvas.rect(cut, Box(x, y - size // 2, x + size, y + size // 2))
    return positions


def via1(canvas: Canvas, x: int, y: int) -> None:
    canvas.rect(r.VIA1, centred(x, y, r.VIA1_SIZE))


def via2(canvas: Canvas, x: int, y: int) -> None:
    canvas.rect(r.VIA2, centred(x, y, r.VIA2_SIZE))


# ROUTING

@dataclass(frozen=True)
class Riser:
    """Vertical met1 from a contact column up through the buses."""

    net: str
    x: int
    y0: int
    y1: int


@dataclass(frozen=True)
class Plate:
    """met1 under a run of gate heads, wide enough to reach its gate bus."""

    net: str
    box: Box


@dataclass(frozen=True)
class Bus:
    net: str
    y: int
    x0: int
    x1: int


@dataclass(frozen=True)
class Trunk:
    net: str
    x: int
    y0: int
    y1: int


RISER_WIDTH = r.VIA1_SIZE + 2 * r.MET1_ENCLOSE_VIA1  # wide enough to land a via1 without a pad
BUS_WIDTH = 400  # holds via2 with room to spare (via2.4, via2.5)
BUS_SPACE = 300
BUS_PITCH = BUS_WIDTH + BUS_SPACE
TRUNK_WIDTH = 500
TRUNK_PITCH = TRUNK_WIDTH + 300


def draw_riser(canvas: Canvas, riser: Riser) -> None:
    half = RISER_WIDTH // 2
    canvas.rect(r.MET1, Box(riser.x - half, riser.y0, riser.x + half, riser.y1))


def draw_bus(canvas: Canvas, bus: Bus) -> Box:
    return canvas.rect(r.MET2, Box(bus.x0, bus.y - BUS_WIDTH // 2, bus.x1, bus.y + BUS_WIDTH // 2))


def connect(canvas: Canvas, risers: list[Riser], plates: list[Plate], buses: list[Bus],
            trunks: list[Trunk] = ()) -> None:
    """Drop a via wherever a riser, plate or trunk crosses a bus of its own net."""
    for bus in buses:
        landed = False
        for riser in risers:
            if riser.net == bus.net and riser.y0 < bus.y < riser.y1 and bus.x0 < riser.x < bus.x1:
                via1(canvas, riser.x, bus.y)
                landed = True
        for plate in plates:
            if plate.net == bus.net and plate.box.y0 < bus.y < plate.box.y1:
                left = max(plate.box.x0, bus.x0) + r.MET1_ENCLOSE_VIA1_END
                right = min(plate.box.x1, bus.x1) - r.MET1_ENCLOSE_VIA1_END
                contact_row(canvas, bus.y, left, right, r.VIA1, r.VIA1_SIZE, 2 * r.VIA1_SPACE)
                landed = True
        for trunk in trunks:
            if trunk.net == bus.net and trunk.y0 < bus.y < trunk.y1 and bus.x0 < trunk.x < bus.x1:
                via2(canvas, trunk.x, bus.y)
                landed = True
        if not landed:
            raise LayoutError(f"bus {bus.net} at y = {bus.y} nm reaches nothing")


# GUARD RING

RING_WIDTH = r.LICON_SIZE + 2 * r.TAP_ENCLOSE_LICON


def guard_ring(canvas: Canvas, inner: Box, net: str) -> Box:
    """Closed p+ substrate ring around inner, contacted along its whole length up to met1."""
    outer = inner.grown(RING_WIDTH)
    sides = [Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
             Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)]
    for side in sides:
        for layer in (r.TAP, r.LI, r.MET1):
            canvas.rect(layer, side)
    implant_outer, implant_inner = outer.grown(r.IMPLANT_ENCLOSE_DIFF), inner.grown(-r.IMPLANT_ENCLOSE_DIFF)
    for side in (Box(implant_outer.x0, implant_outer.y0, implant_outer.x1, implant_inner.y0),
                 Box(implant_outer.x0, implant_inner.y1, implant_outer.x1, implant_outer.y1),
                 Box(implant_outer.x0, implant_inner.y0, implant_inner.x0, implant_inner.y1),
                 Box(implant_inner.x1, implant_inner.y0, implant_outer.x1, implant_inner.y1)):
        canvas.rect(r.PSDM, side)

    # cuts along each side
    for cut, size, space in ((r.LICON, r.LICON_SIZE, r.LICON_SPACE), (r.MCON, r.MCON_SIZE, r.MCON_SPACE)):
        middle = RING_WIDTH // 2
        for y in (outer.y0 + middle, outer.y1 - middle):
            contact_row(canvas, y, outer.x0 + r.TAP_ENCLOSE_LICON, outer.x1 - r.TAP_ENCLOSE_LICON, cut, size, space)
        clear = r.TAP_ENCLOSE_LICON + size + space  # keeps the side columns off the corner cuts
        for x in (outer.x0 + middle, outer.x1 - middle):
            contact_column(canvas, x, outer.y0 + clear, outer.y1 - clear, cut, size, space)
    canvas.pin(r.MET1, net, Box(outer.x0, outer.y0, outer.x1, inner.y0))
    return outer
