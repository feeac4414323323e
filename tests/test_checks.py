from pathlib import Path

import gdstk
import pytest

from cases.guard_ring import GROUP_CELL, LAYERS, TAP_WIDTH_UM, Ring, write_garbled, write_group, write_truncated
from mosaic_gain.checks import RING_CONTACT_GAP_UM, LayoutCheckError, check_guard_rings, guard_ring_problems

GRID_STEP = 0.005

# A pitch of 0.67 um leaves exactly the allowed gap between 0.17 um contacts, corners included.
EDGE_PITCH = 0.17 + RING_CONTACT_GAP_UM
EDGE_STEPS = (6, 4)


def problems_for(tmp_path: Path, rings: list[Ring], **options) -> list[str]:
    return guard_ring_problems(write_group(tmp_path / "group.gds", rings, **options), GROUP_CELL)


# GOOD RINGS

def test_complete_ring_passes(tmp_path: Path) -> None:
    assert problems_for(tmp_path, [Ring()]) == []


def test_gates_in_a_sub_cell_pass(tmp_path: Path) -> None:
    assert problems_for(tmp_path, [Ring()], devices_in_child=True) == []


def test_contacts_exactly_at_the_gap_pass(tmp_path: Path) -> None:
    assert problems_for(tmp_path, [Ring(pitch=EDGE_PITCH, steps=EDGE_STEPS)]) == []


# BROKEN RINGS

def test_tap_gap_of_one_grid_step_fails(tmp_path: Path) -> None:
    ring = Ring(gaps={"tap": GRID_STEP})
    problems = problems_for(tmp_path, [ring])

    assert len(problems) == 1
    assert GROUP_CELL in problems[0] and "p+ tap" in problems[0]
    assert f"({ring.break_x:.3f}, 0.000)-({ring.break_x + GRID_STEP:.3f}, 0.500)" in problems[0]


@pytest.mark.parametrize("layer", ["licon1", "mcon"])
def test_contact_gap_just_past_limit_fails(tmp_path: Path, layer: str) -> None:
    problems = problems_for(tmp_path, [Ring(pitch=EDGE_PITCH, steps=EDGE_STEPS, shifts={layer: GRID_STEP})])

    assert len(problems) == 1
    assert problems[0].startswith(f"{GROUP_CELL}: {layer} ")

    # The 0.505 um gap runs from x = 1.675 to 2.180 um and is marked in its middle.
    assert "(1.925, 0.000)-(1.930, 0.500)" in problems[0]


# Without the corner contact its neighbours are 0.25 um from the corner column and row at a
# 0.42 um pitch, 0.5 um in all, and 0.255 um each at 0.425 um.
@pytest.mark.parametrize(("pitch", "expected"), [(0.42, []), (0.425, ["licon1", "mcon"])])
def test_gap_around_a_corner_counts_both_legs(tmp_path: Path, pitch: float, expected: list[str]) -> None:
    steps = (10, 7)
    problems = problems_for(tmp_path, [Ring(pitch=pitch, steps=steps, dropped=(steps[0],))])

    assert [problem.split(" along ")[0] for problem in problems] == [f"{GROUP_CELL}: {layer}" for layer in expected]


# The top and right arms touch at one point only, so the tap ring stays open there.
def test_ring_joined_only_at_a_corner_fails(tmp_path: Path) -> None:
    path = write_group(tmp_path / "group.gds", [Ring(omit=("tap",))])
    library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == GROUP_CELL)
    left, bottom, right, top = Ring().outer
    inner_right, inner_top = right - TAP_WIDTH_UM, top - TAP_WIDTH_UM
    layer, datatype = LAYERS["tap"]
    for arm in ((left, bottom, right, bottom + TAP_WIDTH_UM), (left, bottom, left + TAP_WIDTH_UM, top),
                (left, inner_top, inner_right, top), (inner_right, bottom, right, inner_top)):
        cell.add(gdstk.rectangle(arm[:2], arm[2:], layer=layer, datatype=datatype))
    library.write_gds(str(path))

    problems = guard_ring_problems(path, GROUP_CELL)

    assert len(problems) == 1 and "p+ tap" in problems[0]


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_metal_ring_with_gap_fails(tmp_path: Path, layer: str) -> None:
    ring = Ring(gaps={layer: GRID_STEP})
    problems = problems_for(tmp_path, [ring])

    assert len(problems) == 1
    assert problems[0].startswith(f"{GROUP_CELL}: {layer} ")
    assert f"({ring.break_x:.3f}, " in problems[0]


def test_met1_ring_off_the_tap_ring_fails(tmp_path: Path) -> None:
    met1_only = ("tap", "implant", "li1", "licon1", "mcon")
    rings = [Ring(omit=("met1",)), Ring(origin=(-1.0, -1.0), steps=(20, 16), omit=met1_only)]
    problems = problems_for(tmp_path, rings)

    assert len(problems) == 1 and problems[0].startswith(f"{GROUP_CELL}: met1 ")


def test_n_plus_tap_ring_fails(tmp_path: Path) -> None:
    assert len(problems_for(tmp_path, [Ring(implant="nsdm")])) == 1


def test_ring_inside_nwell_fails(tmp_path: Path) -> None:
    assert len(problems_for(tmp_path, [Ring(in_nwell=True)])) == 1


def test_ring_beside_the_gates_fails(tmp_path: Path) -> None:
    assert len(problems_for(tmp_path, [Ring(origin=(6.0, 0.0))])) == 1


def test_gates_partly_outside_the_ring_fail(tmp_path: Path) -> None:
    assert len(problems_for(tmp_path, [Ring()], devices_at=((0.0, 0.0), (6.0, 0.0)))) == 1


def test_one_ring_per_half_of_the_group_fails(tmp_path: Path) -> None:
    rings = [Ring(), Ring(origin=(6.0, 0.0))]

    assert len(problems_for(tmp_path, rings, devices_at=((0.0, 0.0), (6.0, 0.0)))) == 1


def test_cell_without_gates_fails(tmp_path: Path) -> None:
    assert problems_for(tmp_path, [Ring()], devices_at=()) == [f"{GROUP_CELL}: no devices (no poly over diff)"]


# TWO RINGS

@pytest.mark.parametrize("enclosing_first", [True, False])
@pytest.mark.parametrize(
    ("enclosing", "expected"),
    [(Ring(), 0), (Ring(omit=("licon1",)), 1)],
    ids=["enclosing-complete", "enclosing-without-licon"],
)
def test_only_the_ring_around_the_gates_counts(tmp_path: Path, enclosing: Ring, expected: int, enclosing_first: bool) -> None:
    stray = Ring(origin=(6.0, 0.0))
    rings = [enclosing, stray] if enclosing_first else [stray, enclosing]

    assert len(problems_for(tmp_path, rings)) == expected


@pytest.mark.parametrize(
    ("inner_omit", "outer_omit", "expected"),
    [((), ("licon1",), 0), (("licon1",), (), 1)],
    ids=["inner-complete", "inner-without-licon"],
)
def test_nested_rings_check_the_inner_one(tmp_path: Path, inner_omit: tuple[str, ...], outer_omit: tuple[str, ...], expected: int) -> None:
    inner = Ring(omit=inner_omit)
    outer = Ring(origin=(-1.0, -1.0), steps=(20, 16), omit=outer_omit)

    assert len(problems_for(tmp_path, [outer, inner])) == expected


# SEVERAL CELLS

def test_check_over_several_cells(tmp_path: Path) -> None:
    good = write_group(tmp_path / "good.gds", [Ring()])
    open_tap = write_group(tmp_path / "open.gds", [Ring(gaps={"tap": GRID_STEP})], cell_name="group_open")

    results = check_guard_rings({GROUP_CELL: good, "group_open": open_tap})

    assert results[GROUP_CELL] == []
    assert len(results["group_open"]) == 1 and results["group_open"][0].startswith("group_open: ")


# CANNOT RUN

def test_missing_gds_raises(tmp_path: Path) -> None:
    with pytest.raises(LayoutCheckError, match="not found"):
        guard_ring_problems(tmp_path / "absent.gds", GROUP_CELL)


@pytest.mark.parametrize("keep_header", [False, True], ids=["junk", "junk-after-header"])
def test_garbled_gds_raises(tmp_path: Path, keep_header: bool) -> None:
    with pytest.raises(LayoutCheckError):
        guard_ring_problems(write_garbled(tmp_path / "garbled.gds", keep_header), GROUP_CELL)


def test_truncated_gds_raises(tmp_path: Path) -> None:
    with pytest.raises(LayoutCheckError, match="unreadable"):
        guard_ring_problems(write_truncated(tmp_path / "truncated.gds"), GROUP_CELL)


def test_unknown_cell_raises(tmp_path: Path) -> None:
    gds = write_group(tmp_path / "group.gds", [Ring()])
    with pytest.raises(LayoutCheckError, match="group_not_drawn"):
        guard_ring_problems(gds, "group_not_drawn")
