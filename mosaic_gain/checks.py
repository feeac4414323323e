from __future__ import annotations

from pathlib import Path

import klayout.db as db

from mosaic_gain.layout.rules import DIFF, LI, LICON, MCON, MET1, NWELL, POLY, PSDM, TAP

Layer = tuple[int, int]

RING_CONTACT_GAP_UM = 0.5

# Only used to point at a break in a failing ring. A break wider than twice this is
# reported by the box of the gates it leaves open instead.
BREAK_SEARCH_UM = 0.5

GDS_HEADER = b"\x00\x06\x00\x02"

class LayoutCheckError(Exception):
    """The layout could not be checked at all."""


# READING

def _open_cell(gds_path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not gds_path.is_file():
        raise LayoutCheckError(f"{gds_path}: GDS file not found")

    # klayout reads other formats too, so insist on the GDS header record first.
    try:
        with gds_path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutCheckError(f"{gds_path}: cannot open GDS file: {error}") from error
    if header != GDS_HEADER:
        raise LayoutCheckError(f"{gds_path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{gds_path}: unreadable GDS: {error}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutCheckError(f"{gds_path}: no cell named {cell_name!r}")
    return layout, cell


def _flat(layout: db.Layout, cell: db.Cell, layer: Layer) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# GEOMETRY

def _loop_around(region: db.Region, gates: db.Region) -> db.Region | None:
    """The innermost polygon of the region with one hole that holds every gate."""
    best: tuple[int, db.Polygon] | None = None

    # Boolean results join pieces that touch at a corner, so a one-unit shrink is taken
    # to part them again and leave such a ring open.
    for polygon in region.sized(-1).merged(True, 0).each():
        for hole in db.Region(polygon).holes().each():
            holds_all = gates.not_inside(db.Region(hole)).is_empty()
            if holds_all and (best is None or hole.area() < best[0]):
                best = (hole.area(), polygon)

    return None if best is None else region.merged().interacting(db.Region(best[1]))


def _um(region: db.Region, dbu: float) -> str:
    boxes = sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))
    return ", ".join(f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f})" for box in boxes) + " um"


def _breaks(loop: db.Region, gates: db.Region, dbu: float) -> str:
    """Where a loop that should close around the gates is broken, as a message tail."""
    bridge = round(BREAK_SEARCH_UM / dbu)
    breaks = (loop.sized(bridge).sized(-bridge) - loop).not_interacting(gates)
    return "" if breaks.is_empty() else f", broken at {_um(breaks, dbu)}"


# CHECK

def guard_ring_problems(gds_path: Path | str, cell_name: str) -> list[str]:
    """Guard ring problems of one cell, flattened with its sub-cells; empty when the ring is good.

    The gates of the cell are one matched group, so all of them must sit in a single hole of
    one p+ tap ring. Where rings are nested, the innermost ring around the gates is checked.
    li1 and met1 count only where they lie over that ring, and the part over it must close.
    The spacing of contacts is edge to edge, with x and y spacing added around a corner.
    Raises LayoutCheckError when the file or the cell cannot be read.
    """
    layout, cell = _open_cell(Path(gds_path), cell_name)
    dbu = layout.dbu

    def layer(spec: Layer) -> db.Region:
        return _flat(layout, cell, spec)

    # DEVICES
    gates = layer(DIFF) & layer(POLY)
    if gates.is_empty():
        return [f"{cell_name}: no devices (no poly over diff)"]

    # TAP RING
    tap = (layer(TAP) & layer(PSDM)) - layer(NWELL)
    ring = _loop_around(tap, gates)
    if ring is None:
        gate_box = _um(db.Region(gates.bbox()), dbu)
        return [f"{cell_name}: no closed p+ tap ring around the gates at {gate_box}{_breaks(tap, gates, dbu)}"]

    problems: list[str] = []
    ring_box = _um(db.Region(ring.bbox()), dbu)

    # CONTACTS
    reach = round(RING_CONTACT_GAP_UM / 2 / dbu)
    for name, spec in (("licon1", LICON), ("mcon", MCON)):
        contacts = layer(spec) & ring

        # Diamond sizing (mode 0) makes two contacts meet exactly when their x and y
        # spacing add up to the allowed gap.
        chain = contacts.sized(reach, 0) & ring
        if _loop_around(chain, gates) is None:
            breaks = _breaks(contacts.sized(reach) & ring, gates, dbu)
            problems.append(f"{cell_name}: {name} along the p+ tap ring at {ring_box} leaves more than {RING_CONTACT_GAP_UM} um without a contact{breaks}")

    # METAL
    for name, spec in (("li1", LI), ("met1", MET1)):
        over_ring = layer(spec) & ring
        if _loop_around(over_ring, gates) is None:
            problems.append(f"{cell_name}: {name} over the p+ tap ring at {ring_box} does not close{_breaks(over_ring, gates, dbu)}")

    return problems


def check_guard_rings(gds_by_cell: dict[str, Path]) -> dict[str, list[str]]:
    """Guard ring problems for each cell, read from the GDS file given with it."""
    return {cell_name: guard_ring_problems(gds_path, cell_name) for cell_name, gds_path in gds_by_cell.items()}
