from dataclasses import dataclass, field
from pathlib import Path

import gdstk

GRID_UM = 0.005
TAP_WIDTH_UM = 0.5
CONTACT_UM = 0.17
GROUP_CELL = "group_under_test"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
}

# inset from the tap ring edges
RING_INSETS = {"tap": 0.0, "implant": -0.125, "li1": 0.085, "met1": 0.065}


@dataclass
class Ring:
    """A square guard ring drawn from four arms, contacts on its centre line at a fixed pitch.

    Breaks and shifted contacts go in the middle of the bottom arm. Dropped contacts are counted
    counter-clockwise from the bottom left corner.
    """

    origin: tuple[float, float] = (0.0, 0.0)
    pitch: float = 0.34
    steps: tuple[int, int] = (12, 8)
    implant: str = "psdm"
    in_nwell: bool = False
    gaps: dict[str, float] = field(default_factory=dict)
    shifts: dict[str, float] = field(default_factory=dict)
    dropped: tuple[int, ...] = ()
    omit: tuple[str, ...] = ()

    @property
    def outer(self) -> tuple[float, float, float, float]:
        left, bottom = self.origin
        return (left, bottom, _snap(left + TAP_WIDTH_UM + self.steps[0] * self.pitch), _snap(bottom + TAP_WIDTH_UM + self.steps[1] * self.pitch))

    @property
    def break_x(self) -> float:
        return _snap(self.origin[0] + TAP_WIDTH_UM / 2 + (self.steps[0] // 2 + 0.5) * self.pitch)


def _snap(value: float) -> float:
    return round(value / GRID_UM) * GRID_UM


def _box(layer: str, left: float, bottom: float, right: float, top: float) -> gdstk.Polygon:
    number, datatype = LAYERS[layer]
    return gdstk.rectangle((_snap(left), _snap(bottom)), (_snap(right), _snap(top)), layer=number, datatype=datatype)


def _arms(ring: Ring, layer: str) -> list[gdstk.Polygon]:
    inset = RING_INSETS[layer]
    width = TAP_WIDTH_UM - 2 * inset
    left, bottom, right, top = (edge + sign * inset for edge, sign in zip(ring.outer, (1, 1, -1, -1)))
    drawn = ring.implant if layer == "implant" else layer
    arms = [
        _box(drawn, left, top - width, right, top),
        _box(drawn, left, bottom + width, left + width, top - width),
        _box(drawn, right - width, bottom + width, right, top - width),
    ]

    gap = ring.gaps.get(layer, 0.0)
    if gap:
        arms += [_box(drawn, left, bottom, ring.break_x, bottom + width), _box(drawn, ring.break_x + gap, bottom, right, bottom + width)]
    else:
        arms.append(_box(drawn, left, bottom, right, bottom + width))
    return arms


def _contacts(ring: Ring, layer: str) -> list[gdstk.Polygon]:
    left, bottom, right, top = ring.outer
    steps_x, steps_y = ring.steps
    centre_left, centre_bottom = left + TAP_WIDTH_UM / 2, bottom + TAP_WIDTH_UM / 2
    centre_right, centre_top = right - TAP_WIDTH_UM / 2, top - TAP_WIDTH_UM / 2

    centres = [(centre_left + step * ring.pitch, centre_bottom) for step in range(steps_x + 1)]
    centres += [(centre_right, centre_bottom + step * ring.pitch) for step in range(1, steps_y + 1)]
    centres += [(centre_right - step * ring.pitch, centre_top) for step in range(1, steps_x + 1)]
    centres += [(centre_left, centre_top - step * ring.pitch) for step in range(1, steps_y)]

    shifted = steps_x // 2
    x, y = centres[shifted]
    centres[shifted] = (x + ring.shifts.get(layer, 0.0), y)

    half = CONTACT_UM / 2
    return [_box(layer, x - half, y - half, x + half, y + half) for index, (x, y) in enumerate(centres) if index not in ring.dropped]


def _ring_shapes(ring: Ring) -> list[gdstk.Polygon]:
    shapes = []
    for layer in ("tap", "implant", "li1", "met1"):
        if layer not in ring.omit:
            shapes += _arms(ring, layer)
    for layer in ("licon1", "mcon"):
        if layer not in ring.omit:
            shapes += _contacts(ring, layer)
    if ring.in_nwell:
        left, bottom, right, top = ring.outer
        shapes.append(_box("nwell", left - 0.18, bottom - 0.18, right + 0.18, top + 0.18))
    return shapes


def _devices(origin: tuple[float, float]) -> list[gdstk.Polygon]:
    left, bottom = origin
    shapes = [
        _box("diff", left + 1.2, bottom + 1.1, left + 3.3, bottom + 2.1),
        _box("nsdm", left + 1.075, bottom + 0.975, left + 3.425, bottom + 2.225),
    ]
    shapes += [_box("poly", left + x, bottom + 0.9, left + x + 0.15, bottom + 2.3) for x in (1.6, 2.2, 2.8)]
    return shapes


def write_group(
    path: Path,
    rings: list[Ring],
    cell_name: str = GROUP_CELL,
    devices_at: tuple[tuple[float, float], ...] = ((0.0, 0.0),),
    devices_in_child: bool = False,
) -> Path:
    """Write one cell with three nmos gates at each origin given and the rings, in the order given."""
    library = gdstk.Library()
    top = library.new_cell(cell_name)
    for ring in rings:
        top.add(*_ring_shapes(ring))

    if devices_in_child:
        child = library.new_cell(f"{cell_name}_devices")
        child.add(*_devices((0.0, 0.0)))
        top.add(*(gdstk.Reference(child, origin) for origin in devices_at))
    else:
        for origin in devices_at:
            top.add(*_devices(origin))

    library.write_gds(str(path))
    return path


def write_garbled(path: Path, keep_header: bool) -> Path:
    """Write bytes that no GDS reader should accept, with or without a GDS header record in front."""
    junk = bytes(range(7, 256, 3)) * 8
    path.write_bytes((b"\x00\x06\x00\x02\x02\x58" if keep_header else b"") + junk)
    return path


def write_truncated(path: Path) -> Path:
    """A good group cut off halfway through the stream."""
    write_group(path, [Ring()])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
