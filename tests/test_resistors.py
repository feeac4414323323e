from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from mosaic_gain import kitfacts, ngspice, resistors
from mosaic_gain.resistors import ResistorError
from mosaic_gain.spec import Corner, kit_folder

BOLTZMANN = 1.380649e-23  # J/K
CASES = Path(__file__).resolve().parent / "cases"

# KIT FORMULA
# The kit's res_xhigh_po at tt with nominal sheet resistance, as its model file writes it.
SHEET = 2000.0  # Ohm
OFFSET = 0.0592  # um, l less the body's length
NARROWING = 0.056  # um
BODY_TC1 = -1.47e-3 - 5e-7 * SHEET  # 1/K from 25 C
BODY_TC2 = 2.7e-6  # 1/K^2
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
HEAD = 188.2  # Ohm um
CAPACITANCE = 1.06e-4  # F/m^2 of poly over field oxide
EXTENSION = 2.08  # um, the capacitor's length over l


def kit_resistance(width: float, length: float, temperature: float, body_follows: bool = True) -> float:
    rise = temperature - 25
    body = SHEET * (length - OFFSET) / (width - NARROWING)
    if body_follows:
        body *= 1 + BODY_TC1 * rise + BODY_TC2 * rise**2
    head = HEAD / (width - NARROWING + 1.41) * (1 + HEAD_TC1 * rise + HEAD_TC2 * rise**2)
    return body + 2 * head


def kit_capacitance(width: float, length: float) -> float:
    return (length + EXTENSION) * (width - NARROWING) * 1e-12 * CAPACITANCE


# BENCHES
def header(folder: Path, temperature: float) -> Path:
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, temperature, None, None))
    path = folder / f"header_{temperature:g}.spice"
    path.write_text("\n".join([*lines, f".temp {temperature:g}", ""]))
    return path


def unit(model: str, length: float, width: float | None = None) -> str:
    drawn = f" w={width:g}" if width is not None else ""
    return f".subckt unit A B SUB\nXR1 A B SUB {model} L={length:g}{drawn}\n.ends\n"


def measure(folder: Path, temperature: float, netlist: str, edited: bool = True, noise: bool = True) -> dict:
    """Resistance, output noise at 1 MHz with the unit fed by a current, and capacitance to substrate."""
    path = header(folder, temperature)
    if edited:
        netlist = resistors.edit(netlist, resistors.read_kit(path), temperature, noise).text
    deck = "\n".join([
        "* one res_xhigh_po unit", f'.include "{path}"', netlist,
        "x1 P 0 0 unit", "x2 Q Q 0 unit", "ip 0 P dc 1u ac 1", "vq Q 0 dc 0 ac 1",
        ".control", "op", "let resistance = v(p) / 1u", "print resistance",
        "ac lin 1 1e6 1e6", "let capacitance = abs(i(vq)) / (2 * pi * 1e6)", "print capacitance",
        "noise v(p) ip lin 1 1e6 1e6", "let density = onoise_spectrum", "print density",
        ".endc", ".end", ""])
    log = ngspice.run(deck, folder / f"unit_{temperature:g}", "unit")
    return ngspice.read_values(log, ("resistance", "capacitance", "density"), "unit.log")


def thermal(resistance: float, temperature: float) -> float:
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * resistance)


@pytest.fixture(scope="module")
def kit(tmp_path_factory) -> resistors.KitResistor:
    return resistors.read_kit(header(tmp_path_factory.mktemp("kit"), 27.0))


# KIT READING
def test_kit_facts(kit) -> None:
    assert kit.length_offset == pytest.approx(OFFSET)
    assert kit.nominal == 25.0
    assert kit.tc1 == pytest.approx(BODY_TC1)
    assert kit.tc2 == pytest.approx(BODY_TC2)
    assert (kit.head_tc1, kit.head_tc2, kit.head_nominal) == (pytest.approx(HEAD_TC1), pytest.approx(HEAD_TC2), 25.0)
    assert kit.head_factor(125.0) == pytest.approx(1 + HEAD_TC1 * 100 + HEAD_TC2 * 100**2)
    assert kit.body_nodes == ("t1", "t2")
    assert set(kit.fixed) == set(resistors.NAMES) - {resistors.GENERIC}
    assert {inner for inner, _, _ in kit.fixed.values()} == {"x0"}
    assert len(kit.capacitors) == 2


@pytest.mark.parametrize("res, sheet", [("high", 2300.0), ("low", 1700.0)])
def test_coefficient_follows_the_corner_sheet_resistance(tmp_path, res, sheet) -> None:
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, 27.0, res, res))
    (tmp_path / "header.spice").write_text("\n".join(lines) + "\n")

    kit = resistors.read_kit(tmp_path / "header.spice")
    assert kit.tc1 == pytest.approx(-1.47e-3 - 5e-7 * sheet)
    assert kit.resistance(1.41, 10) == pytest.approx(sheet * (10 - OFFSET) / (1.41 - NARROWING))


def test_sheet_resistance_that_rests_on_a_draw_fails(tmp_path) -> None:
    path = header(tmp_path, 27.0)
    path.write_text(path.read_text() + ".param MC_PR_SWITCH=1\n")
    with pytest.raises(ResistorError, match="rests on a random draw"):
        resistors.read_kit(path)


def test_names_are_the_six_of_the_layer() -> None:
    assert len(resistors.NAMES) == 6
    assert resistors.NAMES[0] == "sky130_fd_pr__res_xhigh_po"
    assert "sky130_fd_pr__res_xhigh_po_0p35" in resistors.NAMES
    assert "sky130_fd_pr__res_xhigh_po_5p73" in resistors.NAMES


def copied_kit(tmp_path: Path, change) -> Path:
    """A header whose resistor models are a changed copy of the kit's."""
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, 27.0, None, None))
    out = []
    for line in lines:
        path = Path(line.split()[-1].strip('"')) if line.startswith(".include") else None
        if path is not None and path.name in ("models_resistors.spice", "sky130_fd_pr__model__res.model.spice"):
            copy = tmp_path / path.name
            copy.write_text(change(path.read_text()))
            line = f'.include "{copy}"'
        elif path is not None and path.name.startswith("res_") and not path.name.endswith("__lin.spice"):
            text = path.read_text().replace('.include "sky130_fd_pr__model__res.model.spice"',
                                            f'.include "{tmp_path / "sky130_fd_pr__model__res.model.spice"}"')
            (tmp_path / "sky130_fd_pr__model__res.model.spice").write_text(
                change((path.parent / "sky130_fd_pr__model__res.model.spice").read_text()))
            copy = tmp_path / path.name
            copy.write_text(text)
            line = f'.include "{copy}"'
        out.append(line)
    path = tmp_path / "header.spice"
    path.write_text("\n".join(out) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__res_xhigh_po_1p40"),
     "define no sky130_fd_pr__res_xhigh_po_1p41"),
    (lambda text: text.replace(".model resbody r tc1", ".model resbody r tcx"), "no model resbody with tc1"),
    (lambda text: text.replace(".model reshead r tc1 = -4.3e-4", ".model reshead r"),
     "no model reshead with tc1, tc2 and tnom for the heads"),
    (lambda text: text.replace(".model reshead r tc1 = -4.3e-4", ".model reshead r tc1 = -4.3e-4x"),
     "tc1 of the heads is '-4.3e-4x', not a number"),
    (lambda text: text.replace("tc2 = -1.3e-5 tnom = 25", "tc2 = -1.3e-5 tnom = 25C"),
     "tnom of the heads is '25C', not a number"),
    (lambda text: text.replace("rend2 t2 r1 reshead", "rend2 t2 r1 resbody"),
     "heads use the models resbody, reshead, not one"),
    (lambda text: text.replace(".param  leff = {l-0.0592}", ".param  leff = {l*0.99}"), "not l less a constant"),
    (lambda text: text.replace("l = {l+2.08} m = 0.5", "l = {l*1.1} m = 0.5"), "length l plus a constant"),
    (lambda text: text.replace("l=l w=0.69 mult=mult", "l=l w=0.7 mult=mult"), "draws 0.7 um, not 0.69 um"),
])
def test_kit_that_differs_fails(tmp_path, change, message) -> None:
    path = copied_kit(tmp_path, change)
    with pytest.raises(ResistorError, match=message):
        resistors.read_kit(path)


def test_unchanged_copy_of_the_kit_reads(tmp_path) -> None:
    assert resistors.read_kit(copied_kit(tmp_path, lambda text: text)).length_offset == pytest.approx(OFFSET)


def test_kit_read_from_lines() -> None:
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, 27.0, "high", "high"))
    kit = resistors.read_kit(lines)
    assert kit.tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300.0)
    assert kit.head_tc1 == pytest.approx(HEAD_TC1)
    with pytest.raises(ResistorError, match="names a relative path"):
        resistors.read_kit(['.include "models_resistors.spice"'])


def test_missing_header_fails(tmp_path) -> None:
    with pytest.raises(ResistorError, match="no such model file"):
        resistors.read_kit(tmp_path / "absent.spice")


# ONE UNIT
# ngspice drops the body's coefficient, so the edit puts it in. Were the coefficient ever applied by ngspice or the
# kit as well, the body would take it twice and miss the formula by a fifth at 125 C.
@pytest.mark.parametrize("temperature", [-40.0, 27.0, 125.0])
def test_unit_resistance_against_the_kit_formula(tmp_path, temperature) -> None:
    figures = measure(tmp_path, temperature, unit("sky130_fd_pr__res_xhigh_po_1p41", 10))
    assert figures["resistance"] == pytest.approx(kit_resistance(1.41, 10, temperature), rel=5e-3)


def test_unit_at_125_c() -> None:
    assert kit_resistance(1.41, 10, 125) == pytest.approx(11566, abs=1)


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_ngspice_alone_leaves_the_body_at_its_room_value(tmp_path, temperature) -> None:
    figures = measure(tmp_path, temperature, unit("sky130_fd_pr__res_xhigh_po_1p41", 10), edited=False)
    assert figures["resistance"] == pytest.approx(kit_resistance(1.41, 10, temperature, body_follows=False), rel=5e-3)


@pytest.mark.parametrize("temperature", [-40.0, 125.0])
@pytest.mark.parametrize("model, width", [("sky130_fd_pr__res_xhigh_po_1p41", None),
                                          ("sky130_fd_pr__res_xhigh_po", 1.41)])
def test_unit_noise_is_4ktr(tmp_path, temperature, model, width) -> None:
    figures = measure(tmp_path, temperature, unit(model, 10, width))
    assert figures["density"] == pytest.approx(thermal(figures["resistance"], temperature), rel=0.01)


def test_unit_without_body_noise_has_only_its_heads(tmp_path) -> None:
    figures = measure(tmp_path, 125.0, unit("sky130_fd_pr__res_xhigh_po_1p41", 10), noise=False)
    assert figures["density"] < 0.2 * thermal(figures["resistance"], 125.0)


# The l edit moves the capacitance drawn over l + 2.08 um by about 4% on a short unit, which the edit puts back.
@pytest.mark.parametrize("temperature", [-40.0, 125.0])
def test_short_unit_keeps_its_capacitance(tmp_path, temperature) -> None:
    figures = measure(tmp_path, temperature, unit("sky130_fd_pr__res_xhigh_po_5p73", 0.55))
    assert figures["capacitance"] == pytest.approx(kit_capacitance(5.73, 0.55), rel=5e-3)
    assert figures["resistance"] == pytest.approx(kit_resistance(5.73, 0.55, temperature), rel=5e-3)


def test_short_unit_capacitance_by_hand() -> None:
    assert kit_capacitance(5.73, 0.55) == pytest.approx(1.5818e-15, rel=1e-4)


# NETLIST EDIT
# A kit parameter that holds a random function draws again wherever an expression names it, so an edit that wrote
# such a name would move every mismatch sample that follows.
def test_edit_keeps_every_mismatch_draw(tmp_path) -> None:
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt", "tt", 1.5, 25.0, None, None), mismatch=True)
    path = tmp_path / "header.spice"
    path.write_text("\n".join([*lines, ".param MC_MM_SWITCH=1", ".option seed=7", ".temp 25", ""]))
    netlist = ".subckt pair A B C SUB\n" + "\n".join(
        f"XR{number} {ends} SUB sky130_fd_pr__res_xhigh_po_1p41 L=10" for number, ends in ((1, "A B"), (2, "B C"))) \
        + "\n.ends\n"
    edited = resistors.edit(netlist, resistors.read_kit(path), 25.0, noise=True).text
    values = []
    for number, text in enumerate((netlist, edited)):
        deck = "\n".join(["* two units with mismatch", f'.include "{path}"', text, "x1 P M 0 0 pair", "ip 0 P dc 1u",
                          ".control", "op", "let upper = (v(p) - v(m)) / 1u", "let lower = v(m) / 1u",
                          "print upper lower", ".endc", ".end", ""])
        values.append(ngspice.read_values(ngspice.run(deck, tmp_path / f"run{number}", "pair"), ("upper", "lower"),
                                          "pair.log"))
    assert values[0]["upper"] != pytest.approx(values[0]["lower"], rel=1e-4)
    assert values[1] == pytest.approx(values[0], rel=1e-9)


def test_edit_counts_every_body(kit) -> None:
    text = (CASES / "stb_small.spice").read_text()
    edit = resistors.edit(text, kit, 125.0, noise=True)
    assert edit.bodies == 2 and edit.noisy == 2
    lines = edit.text.splitlines()
    assert "XRLP OUTP CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.442024" in lines
    assert "fnoise_XRLP XRLP.x0.t1 XRLP.x0.t2 vnoise_XRLP 1" in lines
    assert "vnoise_XRLP XRLP_noise 0 dc 0" in lines
    assert "cXRLN_xc0 OUTN VSS 3.2470758672e-17" in lines
    assert "cXRLN_xc1 CMS VSS 3.2470758672e-17" in lines
    assert "rnoise_XRLN XRLN_noise 0 134.939725062" in lines


def test_edit_without_noise_adds_no_source(kit) -> None:
    edit = resistors.edit((CASES / "stb_small.spice").read_text(), kit, 27.0)
    assert edit.noisy == 0
    assert not re.search(r"(?im)^[rvf]noise_", edit.text)


def test_generic_body_is_one_level_up(kit) -> None:
    edit = resistors.edit(unit("sky130_fd_pr__res_xhigh_po", 10, 2.0), kit, 27.0, noise=True)
    assert "fnoise_XR1 XR1.t1 XR1.t2 vnoise_XR1 1" in edit.text.splitlines()


@pytest.mark.parametrize("temperature, factor", [(125.0, 0.78), (25.0, 1.0), (-40.0, 1.17196)])
def test_length_factor_by_hand(kit, temperature, factor) -> None:
    assert kit.factor(temperature) == pytest.approx(factor, abs=1e-5)
    assert kit.length(10, temperature) == pytest.approx(OFFSET + factor * (10 - OFFSET), abs=1e-4)


@pytest.mark.parametrize("line, message", [
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_3p00 L=10",
     r"1 instances; the edit does not know XR1 \(sky130_fd_pr__res_xhigh_po_3p00\)"),
    ("RR1 A B sky130_fd_pr__res_xhigh_po_1p41 L=10", "does not know RR1"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=ten", "l is 'ten', not a number"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L={2*5}", "l is '2\\*5', not a number"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41", "gives no l"),
    ("XR1 A B sky130_fd_pr__res_xhigh_po_1p41 L=10", "has 2 nodes, not two ends and a substrate"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=0.05", "leaves no body"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=-3", "not a positive number"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=2", "mult = 2 in parallel"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10 m=3", "m = 3 in parallel"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10 w=2.85", "differs from the 1.41 um"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10 nf=2", "parameter nf is not one the edit knows"),
    ("XR1 A B SUB sky130_fd_pr__res_xhigh_po L=10", "gives no w"),
])
def test_unknown_or_garbled_resistor_fails(kit, line, message) -> None:
    with pytest.raises(ResistorError, match=message):
        resistors.edit(f".subckt cell A B SUB\n{line}\n.ends\n", kit, 27.0, noise=True)


def test_taken_name_fails(kit) -> None:
    text = ".subckt cell A B SUB\nXR1 A B SUB sky130_fd_pr__res_xhigh_po_1p41 L=10\nCX XR1_noise 0 1f\n.ends\n"
    with pytest.raises(ResistorError, match="the net XR1_noise is taken"):
        resistors.edit(text, kit, 27.0, noise=True)


def test_unknown_among_known_fails(kit) -> None:
    text = (CASES / "stb_small.spice").read_text().replace(
        "XRLN OUTN CMS VSS sky130_fd_pr__res_xhigh_po_5p73", "XRLN OUTN CMS VSS sky130_fd_pr__res_xhigh_po_5p75")
    with pytest.raises(ResistorError, match="1 res_xhigh_po bodies edited of 2 instances"):
        resistors.edit(text, kit, 27.0)


def test_netlist_without_resistors_is_unchanged(kit) -> None:
    text = ".subckt cell A B\nR1 A B 1k\n.ends\n"
    edit = resistors.edit(text, kit, 125.0, noise=True)
    assert edit.bodies == 0 and edit.text == text
