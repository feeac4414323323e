import re
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from mosaic_gain.checks import guard_ring_problems
from mosaic_gain.cli import main, sized_stage
from mosaic_gain.groups import input_pair, matched_groups, mirror
from mosaic_gain.layout import rules as r
from mosaic_gain.layout.groups import draw_input_pair, draw_mirror, write_gds
from mosaic_gain.layout.mos import Gate, Strip, draw_strip
from mosaic_gain.layout.primitives import RING_WIDTH, Box, Canvas, LayoutError, cut_positions, guard_ring
from mosaic_gain.lef import macro
from mosaic_gain.netlist import KIT_PREFIX, sized_groups, subcircuit
from mosaic_gain.spec import SpecError, load_design
from mosaic_gain.tables import diffusion

REAL_DESIGN = Path(__file__).resolve().parents[1] / "designs" / "pga2.toml"
GARBLED_DESIGN = Path(__file__).resolve().parent / "cases" / "design_garbled.toml"
CELLS = ("pga2_input_pair", "pga2_mirror")


@pytest.fixture(scope="module")
def design():
    return load_design(REAL_DESIGN)


@pytest.fixture(scope="module")
def drawn(design):
    return {group.cell: (group, drawer(group).moved_to_origin())
            for group, drawer in zip(matched_groups(design), (draw_input_pair, draw_mirror))}


def inside(inner: Box, outer: Box) -> bool:
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and inner.x1 <= outer.x1 and inner.y1 <= outer.y1


def shifted(canvas: Canvas, dx: int, dy: int) -> Canvas:
    def move(box: Box) -> Box:
        return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)

    moved = Canvas(canvas.name)
    for layer, boxes in canvas.shapes.items():
        moved.shapes[layer] = [move(box) for box in boxes]
    moved.pins = [(layer, net, move(box)) for layer, net, box in canvas.pins]
    return moved


# NETLIST

@pytest.mark.parametrize("make", [input_pair, mirror])
def test_subcircuit_lines(design, make) -> None:
    group = make(design)
    lines = subcircuit(group).splitlines()

    assert lines[1] == f".subckt {group.cell} {' '.join(group.ports)}"
    assert lines[-1] == ".ends"

    devices = [line.split() for line in lines if line.startswith("X")]
    assert len(devices) == len(group.devices)
    for words, device in zip(devices, group.devices):
        assert words[:6] == [f"X{device.name}", device.drain, device.gate, device.source, device.bulk,
                             f"{KIT_PREFIX}{device.model}"]
        values = dict(word.split("=") for word in words[6:])
        assert set(values) == {"L", "W", "nf", "ad", "as", "pd", "ps"}
        geometry = diffusion(device.width, device.fingers)
        for key in ("ad", "as", "pd", "ps"):
            assert float(values[key]) == pytest.approx(geometry[key], abs=1e-4)
        assert float(values["L"]) == device.length
        assert float(values["W"]) == device.width
        assert int(values["nf"]) == device.fingers


def test_subcircuit_has_no_multiplier(design) -> None:
    for group in matched_groups(design):
        assert not re.search(r"\bm\s*=", subcircuit(group), re.IGNORECASE)


def test_kit_prefix() -> None:
    assert KIT_PREFIX == "sky130_fd_pr__"


# BOXES

@pytest.mark.parametrize("corners", [(0, 0, 0, 5), (0, 0, 5, 0), (5, 0, 0, 5), (0, 5, 5, 0)])
def test_empty_box_is_refused(corners: tuple[int, int, int, int]) -> None:
    with pytest.raises(LayoutError, match="empty box"):
        Box(*corners)


@pytest.mark.parametrize("index", range(4))
def test_box_one_nm_off_grid_is_refused(index: int) -> None:
    corners = [0, 0, 10, 10]
    corners[index] += 1

    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        Box(*corners)


def test_smallest_box_on_grid() -> None:
    assert (Box(0, 0, 5, 5).width, Box(0, 0, 5, 5).height) == (5, 5)


def test_union_takes_outer_edges_in_both_orders() -> None:
    low_left = Box(0, 10, 20, 40)
    high_right = Box(10, 0, 30, 30)

    assert low_left.union(high_right) == high_right.union(low_left) == Box(0, 0, 30, 40)


def test_canvas_box_in_both_orders() -> None:
    boxes = [Box(-10, 5, 20, 40), Box(0, -15, 35, 10)]
    forward, backward = Canvas("forward"), Canvas("backward")
    for box in boxes:
        forward.rect(r.MET1, box)
    for box in reversed(boxes):
        backward.rect(r.MET1, box)

    assert forward.bbox() == backward.bbox() == Box(-10, -15, 35, 40)


def test_empty_canvas_has_no_box() -> None:
    with pytest.raises(LayoutError, match="nothing drawn"):
        Canvas("empty").bbox()


# CUTS

@pytest.mark.parametrize(("size", "space"), [(r.LICON_SIZE, r.LICON_SPACE), (r.MCON_SIZE, r.MCON_SPACE)])
@pytest.mark.parametrize("count", [1, 2, 3, 7])
def test_cuts_at_and_below_boundary(size: int, space: int, count: int) -> None:
    start = 1000
    boundary = count * size + (count - 1) * space

    fitted = cut_positions(start, start + boundary, size, space)
    assert len(fitted) == count
    assert fitted[0] == start and fitted[-1] + size == start + boundary

    if count == 1:
        with pytest.raises(LayoutError, match="no room"):
            cut_positions(start, start + boundary - r.GRID, size, space)
    else:
        assert len(cut_positions(start, start + boundary - r.GRID, size, space)) == count - 1


@pytest.mark.parametrize("length", [845, 850, 1000, 1185, 2005])
def test_cuts_centred_on_grid(length: int) -> None:
    start = 2000
    cuts = cut_positions(start, start + length, r.LICON_SIZE, r.LICON_SPACE)

    assert all(cut % r.GRID == 0 for cut in cuts)
    assert all(later - earlier == r.LICON_SIZE + r.LICON_SPACE for earlier, later in zip(cuts, cuts[1:]))
    left = cuts[0] - start
    right = start + length - cuts[-1] - r.LICON_SIZE
    assert left >= 0 and right >= 0 and abs(left - right) <= r.GRID


# GUARD RING

def ringed_strip() -> tuple[Canvas, Box]:
    canvas = Canvas("ringed_strip")
    strip = Strip(pmos=False, width=1000, length=500, gates=(Gate("VSS", dummy=True), Gate("G"), Gate("G"),
                  Gate("VSS", dummy=True)), diffusions=("VSS", "VSS", "D", "VSS", "VSS"))
    draw_strip(canvas, strip, 0, 0, 2000, -1500)
    outer = guard_ring(canvas, canvas.bbox().grown(500), "VSS")
    return canvas, outer


def test_guard_ring_closes_around_strip(tmp_path: Path) -> None:
    canvas, _ = ringed_strip()
    path = tmp_path / "ring.gds"
    write_gds(canvas, path)

    assert guard_ring_problems(path, canvas.name) == []


def test_guard_ring_without_a_side_fails(tmp_path: Path) -> None:
    canvas, outer = ringed_strip()
    right = Box(outer.x1 - RING_WIDTH, outer.y0 + RING_WIDTH, outer.x1, outer.y1 - RING_WIDTH)
    canvas.shapes[r.TAP].remove(right)
    path = tmp_path / "ring.gds"
    write_gds(canvas, path)

    problems = guard_ring_problems(path, canvas.name)
    assert len(problems) == 1 and "no closed p+ tap ring" in problems[0]


def test_guard_ring_pin_and_outline() -> None:
    canvas, outer = ringed_strip()

    assert outer == canvas.bbox((r.TAP,))
    assert [(layer, net) for layer, net, _ in canvas.pins] == [(r.MET1, "VSS")]


# STRIPS

def strip(**changes) -> Strip:
    choice = dict(pmos=True, width=1000, length=r.PFET_LVT_LENGTH, gates=(Gate("G"), Gate("G")),
                  diffusions=("S", "D", "S"), well="S")
    return Strip(**(choice | changes))


def test_pfet_at_least_length_passes() -> None:
    assert strip(length=350).length == 350


def test_pfet_just_below_least_length_fails() -> None:
    with pytest.raises(LayoutError, match="length 345 nm is below poly.1b"):
        strip(length=345)


def test_nfet_may_be_shorter_than_pfet() -> None:
    assert strip(pmos=False, well=None, length=150).length == 150


# licon.1 and licon.5c on both ends: 170 + 2 x 60 nm
def test_finger_just_below_contact_width_fails() -> None:
    with pytest.raises(LayoutError, match="finger width 285 nm leaves no room for a contact"):
        strip(width=285)


def test_finger_at_contact_width_passes() -> None:
    assert strip(width=290).width == 290


@pytest.mark.parametrize("diffusions", [("S", "D"), ("S", "D", "S", "D")])
def test_gate_and_region_counts_must_match(diffusions: tuple[str, ...]) -> None:
    with pytest.raises(LayoutError, match="one more source or drain region than gates"):
        strip(diffusions=diffusions)


def test_pfet_without_well_fails() -> None:
    with pytest.raises(LayoutError, match="n-well"):
        strip(well=None)


# The two ends carry different nets, so a dummy tied to the far end is caught either way.
@pytest.mark.parametrize("gates", [(Gate("B", dummy=True), Gate("G"), Gate("G")),
                                   (Gate("G"), Gate("G"), Gate("A", dummy=True))])
def test_dummy_tied_to_other_end_fails(gates: tuple[Gate, ...]) -> None:
    with pytest.raises(LayoutError, match="dummy gate"):
        strip(gates=gates, diffusions=("A", "A", "D", "B"))


@pytest.mark.parametrize("gates", [(Gate("A", dummy=True), Gate("G"), Gate("G")),
                                   (Gate("G"), Gate("G"), Gate("B", dummy=True))])
def test_dummy_tied_to_own_end_passes(gates: tuple[Gate, ...]) -> None:
    assert strip(gates=gates, diffusions=("A", "D", "A", "B")).gates == gates


# Every licon needs li over it; a contact with none leaves its poly or diffusion floating.
def test_every_licon_lies_under_li(design) -> None:
    bare = {}
    for group, drawer in zip(matched_groups(design), (draw_input_pair, draw_mirror)):
        canvas = drawer(group)
        cuts = [cut for cut in canvas.shapes[r.LICON] if not any(inside(cut, li) for li in canvas.shapes[r.LI])]
        if cuts:
            bare[group.cell] = f"{len(cuts)} licon without li, first {cuts[0]}"

    assert bare == {}


# Two dummies a side once drew inner dummy gates with no li, so they floated.
@pytest.mark.parametrize("dummies", [2, 3])
def test_more_dummies_than_drawn_fail(design, dummies: int) -> None:
    changed = replace(design, mirror=replace(design.mirror, dummies=dummies))

    with pytest.raises(SpecError, match="one dummy finger"):
        matched_groups(changed)


# DRAWN CELLS

# A swapped model once gave a pfet netlist beside an nfet drawing.
@pytest.mark.parametrize(("group", "model"), [("input_pair", "nfet_01v8_lvt"), ("mirror", "pfet_01v8_lvt")])
def test_model_other_than_drawn_fails(design, group: str, model: str) -> None:
    changed = replace(design, **{group: replace(getattr(design, group), model=model)})

    with pytest.raises(SpecError, match="draws this group in"):
        matched_groups(changed)


def test_drawn_well_follows_model(design) -> None:
    wells = {group.cell: bool(drawer(group).shapes.get(r.NWELL))
             for group, drawer in zip(matched_groups(design), (draw_input_pair, draw_mirror))}
    models = {group.cell: group.devices[0].model.startswith("pfet") for group in matched_groups(design)}

    assert wells == models


def test_drawn_cells_at_origin(drawn) -> None:
    for _, canvas in drawn.values():
        outline = canvas.bbox()
        assert (outline.x0, outline.y0) == (0, 0)


# LEF

def lef_pins(text: str) -> dict[str, tuple[str, str]]:
    found = re.findall(r"PIN (\w+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+) ;", text)
    return {port: (kind, use) for port, kind, use in found}


@pytest.mark.parametrize(("cell", "expected"), [
    ("pga2_input_pair", {"INP": "INPUT", "INN": "INPUT", "SP": "INOUT", "SN": "INOUT", "DP": "INOUT",
                         "DN": "INOUT", "VSS": "INOUT"}),
    ("pga2_mirror", {"DP": "INPUT", "DN": "INPUT", "SP": "INOUT", "SN": "INOUT", "OUTP": "INOUT",
                     "OUTN": "INOUT", "VSS": "INOUT"}),
])
def test_lef_pin_directions(drawn, cell: str, expected: dict[str, str]) -> None:
    group, canvas = drawn[cell]
    pins = lef_pins(macro(group, canvas))

    assert list(pins) == list(group.ports)
    assert {port: kind for port, (kind, _) in pins.items()} == expected
    assert {port for port, (_, use) in pins.items() if use == "GROUND"} == {"VSS"}
    assert {use for port, (_, use) in pins.items() if port != "VSS"} == {"SIGNAL"}


@pytest.mark.parametrize("cell", CELLS)
def test_lef_size_is_drawn_box(drawn, cell: str) -> None:
    group, canvas = drawn[cell]
    (x0, y0), (x1, y1) = canvas.to_gdstk().bounding_box()
    size = re.search(r"SIZE (\S+) BY (\S+) ;", macro(group, canvas))

    assert (x0, y0) == pytest.approx((0, 0))
    assert (float(size[1]), float(size[2])) == pytest.approx((x1 - x0, y1 - y0), abs=1e-6)


@pytest.mark.parametrize(("dx", "dy"), [(r.GRID, 0), (0, r.GRID), (-r.GRID, 0), (0, -r.GRID)])
def test_lef_off_origin_fails(drawn, dx: int, dy: int) -> None:
    group, canvas = drawn["pga2_mirror"]

    with pytest.raises(ValueError, match="move the cell to the origin"):
        macro(group, shifted(canvas, dx, dy))


@pytest.mark.parametrize("port", ["INP", "VSS"])
def test_lef_port_without_pin_fails(drawn, port: str) -> None:
    group, canvas = drawn["pga2_input_pair"]
    stripped = shifted(canvas, 0, 0)
    stripped.pins = [pin for pin in stripped.pins if pin[1] != port]

    with pytest.raises(ValueError, match=f"port {port} has no pin shape"):
        macro(group, stripped)


# COMMAND LINE

@pytest.fixture
def design_copy(tmp_path: Path) -> Path:
    """The design and limits files in a fresh tree, whose build folder takes the project's tables, kit facts
    and sizing, so the copy builds without a search of its own."""
    folder = tmp_path / "designs"
    folder.mkdir()
    copy = folder / "pga2.toml"
    copy.write_text(REAL_DESIGN.read_text())
    (tmp_path / "signoff").mkdir()
    limits = REAL_DESIGN.parent.parent / "signoff" / "pga2.limits.toml"
    (tmp_path / "signoff" / "pga2.limits.toml").write_text(limits.read_text())
    build = tmp_path / "build"
    build.mkdir()
    real = REAL_DESIGN.parent.parent / "build"
    for name in ("tables", "kitfacts.json", "sizing"):
        (build / name).symlink_to(real / name)
    return copy


def test_build_writes_every_view(design_copy: Path, tmp_path: Path) -> None:
    build = tmp_path / "build"

    assert main(["--design", str(design_copy), "--build", str(build), "build"]) == 0
    stage, specification, _, _ = sized_stage(design_copy, build)
    for group in sized_groups(stage, specification.design):
        library = gdstk.read_gds(str(build / "gds" / f"{group.cell}.gds"))
        assert [cell.name for cell in library.cells] == [group.cell]
        assert (build / "spice" / f"{group.cell}.spice").read_text() == subcircuit(group, design_copy.as_posix())
        assert f"MACRO {group.cell}\n" in (build / "lef" / f"{group.cell}.lef").read_text()
    assert (build / "spice" / "pga2.spice").read_text().startswith("* pga2")


def test_check_rings_on_fresh_build(design_copy: Path, tmp_path: Path) -> None:
    arguments = ["--design", str(design_copy), "--build", str(tmp_path / "build")]

    assert main(arguments + ["build"]) == 0
    assert main(arguments + ["check-rings"]) == 0


def test_check_rings_without_gds(design_copy: Path, tmp_path: Path, capsys: pytest.CaptureFixture) -> None:
    arguments = ["--design", str(design_copy), "--build", str(tmp_path / "build")]
    main(arguments + ["build"])
    (tmp_path / "build" / "gds" / "pga2_mirror.gds").unlink()
    capsys.readouterr()

    assert main(arguments + ["check-rings"]) == 2
    assert "pga2_mirror.gds: GDS file not found" in capsys.readouterr().err


def bytes_design(tmp_path: Path) -> Path:
    path = tmp_path / "bytes.toml"
    path.write_bytes(b'kit = "\xff\xfe"\n')
    return path


@pytest.mark.parametrize("garbled", [lambda _: GARBLED_DESIGN, bytes_design], ids=["toml", "bytes"])
def test_build_of_garbled_design(tmp_path: Path, capsys: pytest.CaptureFixture, garbled) -> None:
    path = garbled(tmp_path)

    assert main(["--design", str(path), "--build", str(tmp_path / "build"), "build"]) == 2
    error = capsys.readouterr().err
    assert error.startswith(f"mosaic-gain: {path}") and "Traceback" not in error
    assert not (tmp_path / "build").exists()


def test_build_of_design_with_nan_width(design_copy: Path, tmp_path: Path) -> None:
    design_copy.write_text(design_copy.read_text().replace("width = 120.0", "width = nan"))

    assert main(["--design", str(design_copy), "--build", str(tmp_path / "build"), "build"]) == 2
