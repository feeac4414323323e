import math
import re
from pathlib import Path

import numpy as np
import pytest

from mosaic_gain import kitfacts, ngspice, stb
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import Corner, kit_folder
from mosaic_gain.stb import BreakError, Break, Loop, MarginError, break_loops, loop_gain, phase_margin, read_complex

CASES = Path(__file__).resolve().parent / "cases"
SMALL = (CASES / "stb_small.spice").read_text()


def body(text: str) -> list[str]:
    lines = text.splitlines()
    return lines[1:lines.index(f".ends {stb.COPY}")]


# LOOP BREAKS

def test_break_splits_gates_of_both_halves_and_the_sense() -> None:
    copy = break_loops(SMALL, source="stb_small.spice")
    lines = copy.splitlines()

    assert lines[0] == (f".subckt {stb.COPY} VDD VSS INP INN OUTP OUTN VCM "
                        "DP DP_BREAK DN DN_BREAK CMS CMS_BREAK")
    assert "XMIRROR DN_BREAK DP_BREAK SP SN VSS pga2_mirror" in lines
    assert "XMC1 CA CMS_BREAK CT CT sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1" in lines
    assert "XM1P DP INP SP SP sky130_fd_pr__pfet_01v8_lvt L=1.5 W=96 nf=16" in lines
    assert "XRLP OUTP CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.55" in lines
    assert len(body(copy)) == 7


def test_break_follows_the_port_names_of_the_mirror() -> None:
    swapped = SMALL.replace(".subckt pga2_mirror DN DP SP SN VSS", ".subckt pga2_mirror DP DN SP SN VSS")
    with pytest.raises(BreakError, match="port DP of XMIRROR is on net DN, not DP"):
        break_loops(swapped)


@pytest.mark.parametrize("change, message", [
    (("XMC1 CA CMS", "XMC9 CA CMS"), "no instance XMC1"),
    (("XMIRROR DN DP SP SN VSS pga2_mirror", "XMIRROR DN DP SP SN VSS other_mirror"),
     r"ports of XMIRROR \(other_mirror\) are unknown"),
    (("XMC1 CA CMS CT CT", "XMC1 CA CMT CT CT"), "port G of XMC1 is on net CMT, not CMS"),
    (("XMIRROR DN DP SP SN VSS", "XMIRROR DN DP SP VSS"), "XMIRROR has 4 nodes, but pga2_mirror has 5 ports"),
    ((".subckt pga2 VDD", ".subckt stage VDD"), "no subcircuit pga2"),
    (("XRLN OUTN CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.55\n.ends", "XRLN OUTN CMS VSS x L=1"),
     "has no .ends"),
])
def test_break_refuses_a_netlist_without_its_points(change, message) -> None:
    old, new = change
    assert old in SMALL
    with pytest.raises(BreakError, match=message):
        break_loops(SMALL.replace(old, new), source="stb_small.spice")


@pytest.mark.parametrize("line, positions, model", [
    ("XC1 A B pga2_cap L=1", [1, 2], "pga2_cap"),
    ("XC1 A B pga2_cap", [1, 2], "pga2_cap"),
    ("XC1 A pga2_cap L = 1", [1], "pga2_cap"),
    ("XM1 D G S B sky130_fd_pr__nfet_01v8_lvt L=1 W=2", [1, 2, 3, 4], "sky130_fd_pr__nfet_01v8_lvt"),
])
def test_node_positions_of_small_instances(line, positions, model) -> None:
    assert stb.node_positions(line) == (positions, model)


@pytest.mark.parametrize("line", ["XC1 pga2_cap L=1", "XC1 pga2_cap", "XC1 L=1"])
def test_node_positions_refuse_an_instance_without_nodes(line) -> None:
    with pytest.raises(BreakError, match=re.escape(f"instance line '{line}' has no nodes")):
        stb.node_positions(line)


def test_break_refuses_an_instance_without_nodes() -> None:
    bare = SMALL.replace("XMC1 CA CMS CT CT sky130_fd_pr__pfet_01v8_lvt", "XMC1 sky130_fd_pr__pfet_01v8_lvt")
    assert bare != SMALL
    with pytest.raises(BreakError, match="instance line 'XMC1 sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1' has no nodes"):
        break_loops(bare, breaks=(stb.SENSE,))


def test_break_on_a_two_port_subcircuit() -> None:
    sensed = SMALL.replace(".subckt pga2 VDD", ".subckt pga2_sense A B\nR1 A B 1k\n.ends\n\n.subckt pga2 VDD")
    sensed = sensed.replace("XMC2 CB VCM", "XSENSE OUTP CMS pga2_sense\nXMC2 CB VCM")
    copy = break_loops(sensed, breaks=(Break("XSENSE", "B", "CMS"),))
    lines = copy.splitlines()

    assert lines[0] == f".subckt {stb.COPY} VDD VSS INP INN OUTP OUTN VCM CMS CMS_BREAK"
    assert "XSENSE OUTP CMS_BREAK pga2_sense" in lines
    assert "XMC1 CA CMS CT CT sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1" in lines


def test_break_refuses_a_net_with_nothing_else_on_it() -> None:
    alone = SMALL.replace("XRLP OUTP CMS", "XRLP OUTP CMR").replace("XRLN OUTN CMS", "XRLN OUTN CMR")
    with pytest.raises(BreakError, match="nothing but XMC1 is on net CMS"):
        break_loops(alone)


def test_break_refuses_a_port_of_the_cell() -> None:
    ported = SMALL.replace(".subckt pga2 VDD VSS INP INN OUTP OUTN VCM", ".subckt pga2 VDD VSS INP INN OUTP OUTN CMS")
    with pytest.raises(BreakError, match="CMS is a port of pga2"):
        break_loops(ported)


def kit_header(folder: Path) -> Path:
    lines = kitfacts.corner_models(kit_folder("sky130"), Corner("tt_27", "tt", 1.5, 27.0, None, None))
    header = folder / "header.spice"
    header.write_text("\n".join([*lines, ".temp 27", ""]))
    return header


def settings(folder: Path, netlist: str) -> dict[str, str]:
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_VDD": "1.5", "SIGNOFF_HEADER": str(kit_header(folder)),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_CORNER": "tt_27", "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(folder)}


def test_bench_fails_on_a_netlist_without_the_sense_device(tmp_path, capsys) -> None:
    environment = settings(tmp_path, SMALL.replace("XMC1 CA CMS", "XMC9 CA CMS"))

    assert stb.main(environment, SHORT) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no instance XMC1" in captured.err
    copy = (tmp_path / "resistors.spice").read_text()
    assert "XRLP OUTP CMS VSS sky130_fd_pr__res_xhigh_po_5p73 L=0.54758074864" in copy


def test_bench_fails_on_a_resistor_the_edit_does_not_know(tmp_path, capsys) -> None:
    environment = settings(tmp_path, SMALL.replace("res_xhigh_po_5p73", "res_xhigh_po_5p00"))

    assert stb.main(environment, SHORT) == 1
    assert "the edit does not know XRLP" in capsys.readouterr().err
    assert not (tmp_path / "stb").exists()


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_NETLIST", "", r"\$SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_VDD", "high", r"\$SIGNOFF_VDD is 'high', not a voltage"),
    ("SIGNOFF_HEADER", "missing.spice", "missing.spice: no simulation header"),
    ("SIGNOFF_TEMP", "", r"\$SIGNOFF_TEMP is not set"),
])
def test_bench_fails_without_its_settings(tmp_path, capsys, name, value, message) -> None:
    environment = settings(tmp_path, SMALL) | {name: value}

    assert stb.main(environment, SHORT) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


SHORT = ["--form", "short"]


@pytest.mark.parametrize("arguments, message", [
    ([], "takes --form and one of short, full, not ''"),
    (["--form"], "takes --form and one of short, full, not '--form'"),
    (["--form", "long"], "no stb form 'long'; the forms are short, full"),
    (["--loads", "0"], "takes --form and one of short, full, not '--loads 0'"),
])
def test_bench_refuses_a_form_it_does_not_know(tmp_path, capsys, arguments, message) -> None:
    environment = settings(tmp_path, SMALL)

    assert stb.main(environment, arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "stb").exists()


def test_short_form_holds_the_load_stage_at_code_0() -> None:
    deck = stb.deck(Path("header.spice"), Path("cells.spice"), SMALL, 1.5, "tt_27", stb.form(SHORT))

    assert deck.count("\nac dec") == 5 * 6
    assert [int(line.split()[-1]) for line in deck.splitlines() if line.startswith("* CODE ")] == [0] * 5
    assert "alter vg2 dc = 1.5\nalter vg1 dc = 0\nalter vg0 dc = 0\nalter vn2 dc = 0\nalter vn1 dc = 0\n" \
           "alter vn0 dc = 0\n" in deck
    assert stb.form(["--form", "full"]) == (0, 1, 2, 3, 4)


def test_deck_runs_every_pair_with_its_own_load_codes() -> None:
    deck = stb.deck(Path("header.spice"), Path("cells.spice"), SMALL, 1.5, "tt_27")

    assert deck.count("\nac dec") == 25 * 6
    assert "alter vg2 dc = 1.5\nalter vg1 dc = 0\nalter vg0 dc = 0\nalter vn2 dc = 0\nalter vn1 dc = 1.5\n" \
           "alter vn0 dc = 1.5\n" in deck
    assert "xnext NEXT VSS OUTP OUTN NOUTP NOUTN NVCM NIBIAS N2 N1 N0 pga2\n" in deck
    assert "\n.option noopiter gminsteps=0\n" in deck
    assert "ibias VDD IBIAS dc 5e-06\ninext NEXT NIBIAS dc 5e-06\n" in deck
    assert "wrdata cmfb_current_4_3.txt i(vprobe_cms)" in deck


@pytest.mark.parametrize("differential, common", [(61.5, 72.25), (72.25, 61.5)])
def test_report_takes_the_smaller_local_margin_in_both_orders(differential, common) -> None:
    margins = {"differential": stb.Crossing(80e6, differential), "common": stb.Crossing(90e6, common),
               "cmfb": stb.Crossing(30e6, 58.125)}
    text = stb.report([stb.Pair(3, 1, margins)])

    assert text == ("code 3, load stage code 1\n"
                    f"pm_differential_deg = {differential:.3f}\n"
                    f"pm_common_deg = {common:.3f}\n"
                    "pm_local_deg = 61.500\n"
                    "pm_cm_deg = 58.125\n")


# LOOP GAIN READING

def two_poles(frequency: np.ndarray, margin: float, crossing: float = 20e6, first: float = 100e3) -> np.ndarray:
    """A two-pole loop gain crossing unity at crossing with the given phase margin."""
    second = crossing / math.tan(math.radians(180 - margin) - math.atan(crossing / first))
    gain = math.hypot(1, crossing / first) * math.hypot(1, crossing / second)
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


SWEEP = np.logspace(3, 10, 7 * 40 + 1)


@pytest.mark.parametrize("margin", [45.1, 44.9])
def test_margin_just_past_and_just_under_45(margin) -> None:
    found = phase_margin(SWEEP, two_poles(SWEEP, margin), "two poles")

    assert found.margin == pytest.approx(margin, abs=0.02)
    assert (found.margin > 45) == (margin > 45)
    assert found.frequency == pytest.approx(20e6, rel=1e-3)


def shaped(levels: list[float], phases: list[float]) -> np.ndarray:
    """A loop gain through the given magnitudes and phases at the decades from 1 kHz."""
    decades = np.log10(SWEEP)
    points = np.arange(3, 3 + len(levels))
    magnitude = 10 ** np.interp(decades, points, np.log10(levels))
    return magnitude * np.exp(1j * np.radians(np.interp(decades, points, phases)))


@pytest.mark.parametrize("phases, worst, decade", [
    ([0, -120, -120, -100, -100, -140, -140, -140], 40, 8.5),
    ([0, -140, -140, -100, -100, -120, -120, -120], 40, 4.5),
])
def test_worst_of_three_crossings_in_both_orders(phases, worst, decade) -> None:
    # Crossings down at 10^4.5, up at 10^6.5 and down at 10^8.5 Hz
    gain = shaped([100, 10, 0.1, 0.1, 10, 10, 0.1, 0.1], phases)
    found = phase_margin(SWEEP, gain, "three crossings")

    assert found.margin == pytest.approx(worst, abs=1e-6)
    assert math.log10(found.frequency) == pytest.approx(decade, abs=1e-6)


@pytest.mark.parametrize("levels, message", [
    ([0.5] * 8, "does not cross unity"),
    ([20] * 8, "does not cross unity"),
    ([10, 0.1, 0.1, 0.1, 0.1, 0.1, 0.1, 10], "must start above unity and end below it"),
    ([0.1, 10, 10, 10, 10, 10, 10, 0.1], "must start above unity and end below it"),
])
def test_loop_without_a_whole_crossing_fails(levels, message) -> None:
    with pytest.raises(MarginError, match=message):
        phase_margin(SWEEP, shaped(levels, [0, -30, -60, -90, -90, -90, -90, -90]), "sweep")


def test_nan_and_positive_feedback_fail() -> None:
    gain = two_poles(SWEEP, 60)
    gain[100] = complex(math.nan, 0)
    with pytest.raises(MarginError, match="not finite"):
        phase_margin(SWEEP, gain, "nan")
    with pytest.raises(MarginError, match="not negative feedback"):
        phase_margin(SWEEP, -two_poles(SWEEP, 60), "swapped")
    with pytest.raises(MarginError, match="positive and rising"):
        phase_margin(SWEEP[::-1], two_poles(SWEEP, 60), "falling")


def test_tian_formula_by_hand() -> None:
    # Driving side sinks g v(B) beside its own admittance, the gate side is an admittance: T = g / (yA + yB).
    g, driving, gate = 0.1, 5e-5, 2e-5
    voltage_run = driving / (g + driving + gate)
    current_run = (g + driving) / (g + driving + gate)
    assert loop_gain(np.array([[voltage_run]]), np.array([[current_run]]), [1])[0] == \
        pytest.approx(g / (driving + gate))
    assert loop_gain(np.array([[0.75]]), np.array([[0.75]]), [1])[0] == 0
    both = loop_gain(np.array([[voltage_run, -voltage_run + 0.1]]), np.array([[current_run, -current_run + 0.1]]),
                     [1, -1])
    assert both[0] == pytest.approx(g / (driving + gate))


def test_wrdata_reading() -> None:
    frequency, values = read_complex(CASES / "stb_good.txt", 2)
    assert frequency.tolist() == [1e3, 2e3]
    assert values[1].tolist() == [complex(-0.74, 2e-3), complex(0.74, -2e-3)]


@pytest.mark.parametrize("name, count, message", [
    ("stb_missing.txt", 1, "wrote no loop data"),
    ("stb_garbled.txt", 1, "stb_garbled.txt"),
    ("stb_nan.txt", 2, "not finite"),
    ("stb_good.txt", 1, "rows of 6 columns, expected at least 2 rows of 3"),
])
def test_wrdata_missing_or_garbled_fails(name, count, message) -> None:
    with pytest.raises(SimulationError, match=message):
        read_complex(CASES / name, count)


# KNOWN LOOP IN NGSPICE
# Each half: B -> g1 -> node 1 (R1, C1) -> g2 -> A (RA, CA), and B carries RB and CB. The nodes 1 of the two
# halves share a capacitor, which only the differential loop sees.
G1, G2 = 1e-3, 1e-3  # S
R1, C1, COUPLING = 100e3, 1.6e-12, 0.8e-12
RA, CA, RB, CB = 20e3, 0.02e-12, 20e3, 0.02e-12
POSITIVE, NEGATIVE = Break("G2P", "out", "AP"), Break("G2N", "out", "AN")
KNOWN_LOOPS = (Loop("differential", ((POSITIVE, 1), (NEGATIVE, -1))),
               Loop("common", ((POSITIVE, 1), (NEGATIVE, 1))))


def hand_loop_gain(frequency: np.ndarray, differential: bool) -> np.ndarray:
    s = 2j * math.pi * frequency
    node = 1 / R1 + s * (C1 + (2 * COUPLING if differential else 0))
    return G1 * G2 / (node * (1 / RA + 1 / RB + s * (CA + CB)))


def hand_margin(differential: bool) -> float:
    low, high = 3.0, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(hand_loop_gain(np.array([10 ** middle]), differential)[0]) > 1 \
            else (low, middle)
    return 180 + math.degrees(np.angle(hand_loop_gain(np.array([10 ** low]), differential)[0]))


def known_deck() -> str:
    lines = ["* two known loops", f"cc N1P N1N {COUPLING:g}"]
    for half, point in (("P", POSITIVE), ("N", NEGATIVE)):
        lines += [f"g1{half} N1{half} 0 {point.gate} 0 {G1:g}", f"r1{half} N1{half} 0 {R1:g}",
                  f"c1{half} N1{half} 0 {C1:g}", f"g2{half} 0 {point.net} N1{half} 0 {G2:g}",
                  f"ra{half} {point.net} 0 {RA:g}", f"ca{half} {point.net} 0 {CA:g}",
                  f"rb{half} {point.gate} 0 {RB:g}", f"cb{half} {point.gate} 0 {CB:g}", *stb.probe_lines(point)]
    lines += [".control", f"save {' '.join(stb.saved_vectors((POSITIVE, NEGATIVE)))}"]
    state: dict[str, tuple[int, int]] = {}
    for loop in KNOWN_LOOPS:
        for kind in ("voltage", "current"):
            lines += stb.run_lines(loop, kind, (POSITIVE, NEGATIVE), stb.result_file(loop, kind, 0, 0), state)
            state = stb.injection(loop, kind, (POSITIVE, NEGATIVE))
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.mark.parametrize("loop", KNOWN_LOOPS, ids=lambda loop: loop.name)
def test_known_loop_through_probe_and_formula(tmp_path, loop) -> None:
    ngspice.run(known_deck(), tmp_path, "known")
    frequency, measured = stb.measured_loop_gain(tmp_path, loop, 0, 0)
    differential = loop.name == "differential"
    expected = hand_loop_gain(frequency, differential)

    assert np.abs(np.abs(measured) / np.abs(expected) - 1).max() < 0.02
    assert np.abs(np.degrees(np.angle(measured / expected))).max() < 1.0
    assert stb.loop_margin(tmp_path, loop, 0, 0).margin == pytest.approx(hand_margin(differential), abs=1.0)

    # A break read with voltage injection alone would give twice the loop gain of these equal halves.
    _, gate = read_complex(tmp_path / stb.result_file(loop, "voltage", 0, 0), 2)
    driving = gate[0, 0] - 1
    assert abs(-driving / gate[0, 0]) / abs(expected[0]) == pytest.approx(2, rel=0.01)


def test_known_loops_differ() -> None:
    assert hand_margin(True) - hand_margin(False) > 5
