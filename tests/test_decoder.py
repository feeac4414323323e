import re
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import decoder, ngspice
from mosaic_gain.decoder import CodeResult, DecoderError
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import Corner, kit_folder, load_specification

ROOT = Path(__file__).resolve().parents[1]
PORTS = "G2 G1 G0 SEL2 SEL6 SEL10 SEL14 SEL18 SELB2 SELB6 SELB10 SELB14 SELB18 VDD VSS"
CORNERS = ("tt_27", "ss_m40", "ff_125")
DEVICES = 42  # 3 input inverters, 4 NAND3, the SELB18 inverter, 5 select drivers


def instances(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# NETLIST

def test_subcircuit_header_and_ports() -> None:
    lines = decoder.subcircuit(decoder.default_decoder()).splitlines()

    assert lines[0] == "* pga2_decoder, written by mosaic-gain"
    assert lines[1] == f".subckt pga2_decoder {PORTS}"
    assert lines[-1] == ".ends"


def test_subcircuit_is_flat_with_kit_models_only() -> None:
    text = decoder.subcircuit(decoder.default_decoder())
    rows = instances(text)

    assert len(rows) == DEVICES
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert text.count(".subckt") == 1 and text.count(".ends") == 1
    assert len({row[0] for row in rows}) == DEVICES
    for row in rows:
        assert len(row) == 9
        assert row[5] in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
        assert row[4] == ("VSS" if "nfet" in row[5] else "VDD")
        assert re.fullmatch(r"L=[\d.]+", row[6]) and re.fullmatch(r"W=[\d.]+", row[7]) and row[8] == "nf=1"


def test_every_output_has_its_own_driver() -> None:
    devices = decoder.default_decoder().transistors
    for port in decoder.OUTPUTS:
        drivers = {device.model for device in devices if port in (device.drain, device.source)}
        assert drivers == {"nfet_01v8_lvt", "pfet_01v8_lvt"}, port
    inputs = set(decoder.INPUTS)
    assert not any(device.drain in inputs or device.source in inputs for device in devices)


def test_default_sizes_are_drawable() -> None:
    for device in decoder.default_decoder().transistors:
        assert device.length >= (0.15 if device.model == "nfet_01v8_lvt" else 0.35)
        assert device.finger_width_nm >= 420 and device.finger_width_nm % 5 == 0


def test_code_table() -> None:
    sizing = decoder.default_decoder()

    assert dict(sizing.codes) == {0: 2, 1: 6, 2: 10, 3: 14, 4: 18, 5: 18, 6: 18, 7: 18}
    assert sizing.gains == (2, 6, 10, 14, 18)


@pytest.mark.parametrize("change, message", [
    ({"nfet_length": 0.14}, "nfet_01v8_lvt length 0.14 um is below"),
    ({"pfet_length": 0.3}, "pfet_01v8_lvt length 0.3 um is below"),
    ({"nfet_width": 0.84, "fingers": 3}, "finger width 280 nm is below"),
    ({"pfet_width": 1.682}, "off the 5 nm grid"),
    ({"fingers": 0}, "fingers must be a whole number"),
    ({"pfet_width": float("nan")}, "must be numbers of um"),
])
def test_undrawable_sizes_refused(change, message) -> None:
    with pytest.raises(DecoderError, match=message):
        replace(decoder.default_decoder(), **change)


# JUDGING

def ideal(corners=CORNERS, vdd: float = 1.5) -> list[CodeResult]:
    results = []
    for corner in corners:
        for code, gain in decoder.CODES.items():
            outputs = {f"SEL{step}": vdd if step == gain else 0.0 for step in decoder.GAINS}
            outputs |= {f"SELB{step}": 0.0 if step == gain else vdd for step in decoder.GAINS}
            results.append(CodeResult(corner, code, vdd, outputs, 1e-9))
    return results


def changed(results: list[CodeResult], corner: str, code: int, **outputs: float) -> list[CodeResult]:
    return [replace(result, outputs={**result.outputs, **outputs})
            if (result.corner, result.code) == (corner, code) else result for result in results]


def test_good_table_passes() -> None:
    assert decoder.faults(ideal(), CORNERS) == []


def test_two_selects_high() -> None:
    found = decoder.faults(changed(ideal(), "tt_27", 1, SEL2=1.5), CORNERS)

    assert found == ["tt_27 code 1: SEL2 at 1.5 V, not below 0.15 V"]


def test_no_complement_low() -> None:
    found = decoder.faults(changed(ideal(), "ff_125", 5, SELB18=1.5), CORNERS)

    assert found == ["ff_125 code 5: SELB18 at 1.5 V, not below 0.15 V"]


def test_complement_wrong() -> None:
    found = decoder.faults(changed(ideal(), "ss_m40", 2, SELB10=1.5), CORNERS)

    assert found == ["ss_m40 code 2: SELB10 at 1.5 V, not below 0.15 V"]


@pytest.mark.parametrize("code, value, message", [
    (0, 1.5, "tt_27 code 0: SEL18 at 1.5 V, not below 0.15 V"),
    (6, 0.0, "tt_27 code 6: SEL18 at 0 V, not above 1.35 V"),
])
def test_select_of_highest_gain_is_judged(code: int, value: float, message: str) -> None:
    assert decoder.faults(changed(ideal(), "tt_27", code, SEL18=value), CORNERS) == [message]


def test_every_fault_is_named() -> None:
    results = changed(changed(ideal(), "tt_27", 0, SELB6=0.0), "ff_125", 7, SEL14=1.5)

    assert decoder.faults(results, CORNERS) == ["tt_27 code 0: SELB6 at 0 V, not above 1.35 V",
                                                "ff_125 code 7: SEL14 at 1.5 V, not below 0.15 V"]


@pytest.mark.parametrize("port, code, value, passes", [
    ("SEL14", 3, 0.9 * 1.5 - 1e-6, False),
    ("SEL14", 3, 0.9 * 1.5 + 1e-6, True),
    ("SEL14", 2, 0.1 * 1.5 + 1e-6, False),
    ("SEL14", 2, 0.1 * 1.5 - 1e-6, True),
    ("SELB14", 2, 0.9 * 1.5 - 1e-6, False),
    ("SELB14", 2, 0.9 * 1.5 + 1e-6, True),
    ("SELB14", 3, 0.1 * 1.5 + 1e-6, False),
    ("SELB14", 3, 0.1 * 1.5 - 1e-6, True),
])
def test_thresholds(port: str, code: int, value: float, passes: bool) -> None:
    found = decoder.faults(changed(ideal(), "tt_27", code, **{port: value}), CORNERS)

    if passes:
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith(f"tt_27 code {code}: {port} at")


def test_thresholds_follow_the_supply() -> None:
    results = changed(ideal(vdd=1.2), "tt_27", 3, SEL14=1.3)

    assert decoder.faults(results, CORNERS) == []


def test_missing_code_refused() -> None:
    results = [result for result in ideal() if (result.corner, result.code) != ("ss_m40", 4)]
    with pytest.raises(DecoderError, match="no result for corner 'ss_m40' code 4"):
        decoder.faults(results, CORNERS)


def test_missing_corner_refused() -> None:
    with pytest.raises(DecoderError, match="no result for corner 'ff_125' code 0"):
        decoder.faults(ideal(CORNERS[:2]), CORNERS)


@pytest.mark.parametrize("results, message", [
    (ideal() + ideal(("tt_27",))[:1], "corner 'tt_27' code 0 is given more than once"),
    (ideal() + ideal(("ff_m40",)), "corner 'ff_m40' code 0 was not asked for"),
    ([replace(result, code=8) if result.code == 7 else result for result in ideal()], "code 8 was not asked for"),
    (changed(ideal(), "tt_27", 3, SEL6=float("nan")), "corner 'tt_27' code 3 holds a value that is not"),
    ([replace(result, outputs={}) for result in ideal()], "corner 'tt_27' code 0 lacks SEL2"),
    ([replace(result, current=float("inf")) for result in ideal()], "holds a value that is not"),
])
def test_garbled_results_refused(results, message) -> None:
    with pytest.raises(DecoderError, match=message):
        decoder.faults(results, CORNERS)


def test_no_corners_refused() -> None:
    with pytest.raises(DecoderError, match="no corners"):
        decoder.faults(ideal(), [])


def test_worst_current_in_either_order() -> None:
    low, high = ideal()[0], replace(ideal()[9], current=3e-7)

    assert decoder.worst_current([low, high]) is high
    assert decoder.worst_current([high, low]) is high


def test_worst_current_of_nothing_refused() -> None:
    with pytest.raises(DecoderError, match="no results"):
        decoder.worst_current([])


# RUNS

def test_deck_takes_the_corner() -> None:
    corner = Corner("ss_m40", "ss", 1.5, -40.0, "high", "high")
    text = decoder.deck(decoder.default_decoder(), corner, ngspice.kit_library(kit_folder("sky130")))

    assert "parameters_fet_ss.spice" in text and ".lib" not in text
    assert ".option temp=-40" in text
    assert "alter vg2 dc = 1.5" in text and "alter vg0 dc = 0" in text
    assert text.count("\nop\n") == 8


@pytest.mark.parametrize("jobs", [0, 5])
def test_parallel_runs_limited(tmp_path, jobs: int) -> None:
    corner = Corner("tt_27", "tt", 1.5, 27.0, None, None)
    with pytest.raises(DecoderError, match="jobs must be 1 to 4"):
        decoder.check_truth_table(decoder.default_decoder(), [corner], tmp_path, jobs=jobs)


def test_failed_simulation_is_an_error(tmp_path) -> None:
    corner = Corner("tt_27", "tt", 1.5, 27.0, None, None)
    with pytest.raises(SimulationError, match="nokit.lib.spice: no such model library"):
        decoder.check_truth_table(decoder.default_decoder(), [corner], tmp_path, library=tmp_path / "nokit.lib.spice")


def test_truth_table_at_every_corner(tmp_path) -> None:
    corners = load_specification(ROOT / "designs" / "pga2.toml").limits.corners
    results = decoder.check_truth_table(decoder.default_decoder(), corners, tmp_path, jobs=4)

    assert len(results) == 8 * len(corners) == 56
    assert decoder.faults(results, [corner.name for corner in corners]) == []
    worst = decoder.worst_current(results)
    assert 0 < worst.current < 1e-6, f"{worst.current * 1e9:.1f} nA at {worst.corner} code {worst.code}"
    print(f"worst static current {worst.current * 1e9:.1f} nA at {worst.corner} code {worst.code}")
