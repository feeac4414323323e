import json
import math
import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from mosaic_gain import kitfacts
from mosaic_gain.kitfacts import (CAPACITOR_SIDES, SHORTEST_RESISTOR, KitFacts, KitFactsError, MismatchFacts,
                                  MismatchSize)
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import Corner, kit_folder, load_specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAKE_KIT = CASES / "kitfacts_kit"
COEFFICIENTS = {"body_tc1": -2.47e-3, "body_tc2": 2.7e-6, "body_nominal": 25.0, "head_tc1": -4.3e-4,
                "head_tc2": -1.3e-5, "head_nominal": 25.0, "body_factor": 0.9950708}


@pytest.fixture
def facts() -> KitFacts:
    return kitfacts.read(CASES / "kitfacts_good.json")


def corner(name: str = "tt_27", process: str = "tt", res: str | None = None, cap: str | None = None) -> Corner:
    return Corner(name, process, 1.5, 27.0, res, cap)


def sizes(*sigmas: tuple[float, float]) -> tuple[MismatchSize, ...]:
    return tuple(MismatchSize(width, width / 2, 1000, index, sigma_vth, sigma_beta)
                 for index, ((sigma_vth, sigma_beta), width) in enumerate(zip(sigmas, (2.0, 8.0, 16.0))))


# RESISTORS

def test_resistance(facts) -> None:
    assert facts.resistance("tt_27", 1.41, 14.1) == pytest.approx(50 + 2000 * 10)
    assert facts.resistance(corner("ss_m40", "ss"), 1.41, 14.1) == pytest.approx(60 + 2300 * 10)
    assert facts.resistance("tt_27", 2.85, 28.5) == pytest.approx(40 + 1900 * 10)


def test_shortest_resistor(facts) -> None:
    assert facts.resistance("tt_27", 1.41, SHORTEST_RESISTOR) == pytest.approx(50 + 2000 * 0.5 / 1.41)
    with pytest.raises(KitFactsError, match="at least 0.5 um long"):
        facts.resistance("tt_27", 1.41, SHORTEST_RESISTOR - 1e-6)


@pytest.mark.parametrize("length", [math.nan, math.inf, -1.0, "10"])
def test_resistor_length_not_a_number(facts, length) -> None:
    with pytest.raises(KitFactsError, match="at least"):
        facts.resistance("tt_27", 1.41, length)


def test_resistor_length_inverts_resistance(facts) -> None:
    assert facts.resistor_length("tt_27", 1.41, 20050.0) == pytest.approx(14.1)
    assert facts.resistor_length("ss_m40", 1.41, 23060.0) == pytest.approx(14.1)


def test_resistor_length_near_shortest(facts) -> None:
    least = 50 + 2000 * SHORTEST_RESISTOR / 1.41
    assert facts.resistor_length("tt_27", 1.41, least + 1e-6) == pytest.approx(SHORTEST_RESISTOR)
    with pytest.raises(KitFactsError, match="below the 759.2.* Ohm of the shortest"):
        facts.resistor_length("tt_27", 1.41, least - 1e-3)
    with pytest.raises(KitFactsError, match="below"):
        facts.resistor_length("tt_27", 1.41, math.nan)


@pytest.mark.parametrize("width", [1.4, 1.42, 0.35, 5.73])
def test_unmeasured_width(facts, width) -> None:
    with pytest.raises(KitFactsError, match=r"not measured at w = .* measured widths are 1.41, 2.85 um"):
        facts.resistance("tt_27", width, 10.0)


def test_width_within_rounding(facts) -> None:
    assert facts.resistor("tt_27", 1.41 + 1e-12).width == 1.41


def test_unmeasured_corner_of_resistor(facts) -> None:
    with pytest.raises(KitFactsError, match="no resistor facts at corner 'ff_125'; measured at tt_27, ss_m40"):
        facts.resistance("ff_125", 1.41, 10.0)
    with pytest.raises(KitFactsError, match="not measured at w = 2.85"):
        facts.resistance("ss_m40", 2.85, 10.0)


def test_resistor_capacitance(facts) -> None:
    assert facts.resistor("tt_27", 1.41).capacitance(10.0) == pytest.approx(3e-16 + 1.4e-15)


# CAPACITORS

def test_capacitance(facts) -> None:
    assert facts.capacitance("tt_27", 10.0, 20.0) == pytest.approx(2e-15 * 200 + 1.5e-16 * 60 + 4.5e-17)
    assert facts.capacitance("ss_m40", 10.0, 20.0) == pytest.approx(2.23e-15 * 200 + 2.7e-16 * 60 + 1.3e-16)


@pytest.mark.parametrize("side", ["w", "l"])
def test_capacitor_sides(facts, side) -> None:
    least, greatest = CAPACITOR_SIDES
    for value in (least, greatest):
        sizes = (value, 10.0) if side == "w" else (10.0, value)
        assert facts.capacitance("tt_27", *sizes) > 0
    for value in (least - 1e-6, greatest + 1e-6, math.nan):
        sizes = (value, 10.0) if side == "w" else (10.0, value)
        with pytest.raises(KitFactsError, match=f"{side} must lie from 2 to 30 um"):
            facts.capacitance("tt_27", *sizes)


def test_unmeasured_corner_of_capacitor(facts) -> None:
    with pytest.raises(KitFactsError, match="no capacitor facts at corner 'tt_m40'; measured at tt_27, ss_m40"):
        facts.capacitance("tt_m40", 10.0, 10.0)


# MISMATCH

def test_mismatch_look_up(facts) -> None:
    nfet = facts.mismatch("nfet_01v8_lvt")
    assert nfet.avt == pytest.approx(0.004 * math.sqrt(2))
    assert nfet.abeta == pytest.approx(0.0003 * math.sqrt(32))
    assert nfet.samples == 800
    assert nfet.sigma_vth(4.0, 2.0) == pytest.approx(nfet.avt / math.sqrt(8))
    assert nfet.sigma_beta(4.0, 2.0) == pytest.approx(nfet.abeta / math.sqrt(8))
    assert facts.mismatch("pfet_01v8_lvt").avt == pytest.approx(0.0075 * math.sqrt(2))


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_takes_worst_size(order) -> None:
    first, second = sizes((0.004, 0.001), (0.0009, 0.0003))[::order]
    facts = MismatchFacts("nfet_01v8_lvt", "tt_27", (first, second))
    assert facts.avt == pytest.approx(max(0.004 * math.sqrt(2), 0.0009 * math.sqrt(32)))
    assert facts.abeta == pytest.approx(0.0003 * math.sqrt(32))


@pytest.mark.parametrize("size", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0)])
def test_mismatch_size_refused(facts, size) -> None:
    with pytest.raises(KitFactsError, match="positive numbers of um"):
        facts.mismatch("nfet_01v8_lvt").sigma_vth(*size)


def test_unmeasured_model(facts) -> None:
    with pytest.raises(KitFactsError, match="no mismatch facts of 'nfet_01v8'; measured nfet_01v8_lvt, pfet_01v8_lvt"):
        facts.mismatch("nfet_01v8")


@pytest.mark.parametrize("order", [1, -1])
def test_scaling_limit(order) -> None:
    avt = 0.005
    kept = sizes((avt / math.sqrt(2), 0), (avt * 1.25 * 0.9999 / math.sqrt(32), 0))
    kitfacts.check_scaling(MismatchFacts("nfet_01v8_lvt", "tt_27", kept[::order]))
    broken = sizes((avt / math.sqrt(2), 0), (avt * 1.25 * 1.0001 / math.sqrt(32), 0))
    with pytest.raises(KitFactsError, match="does not scale as 1/sqrt"):
        kitfacts.check_scaling(MismatchFacts("nfet_01v8_lvt", "tt_27", broken[::order]))


def test_mismatch_size_separates_beta() -> None:
    generator = np.random.default_rng(1)
    shift = generator.normal(0, 0.004, 20000)
    beta = generator.normal(0, 0.01, 20000)
    current = 1e-5 * (1 + beta) * (1 - 4 * shift + 3 * shift ** 2)
    size = kitfacts.mismatch_size("nfet_01v8_lvt", 2.0, 1.0, 7, 0.4 + shift, current)
    assert size.sigma_vth == pytest.approx(0.004, rel=0.03)
    assert size.sigma_beta == pytest.approx(0.01, rel=0.03)
    assert (size.samples, size.seed) == (20000, 7)

    size = kitfacts.mismatch_size("pfet_01v8_lvt", 2.0, 1.0, 7, -0.4 - shift, -1e-5 * (1 - 3 * shift))
    assert size.sigma_beta < 1e-9


def test_shared_draw_is_refused() -> None:
    current = np.full(10, 1e-5)
    kept = np.array([0.40, 0.41, 0.42, 0.43, 0.44, 0.40, 0.41, 0.42, 0.43, 0.44])
    kitfacts.mismatch_size("nfet_01v8_lvt", 2.0, 1.0, 1, kept, current * (1 + kept))
    shared = np.array([0.40, 0.41, 0.42, 0.43, 0.43, 0.40, 0.41, 0.42, 0.43, 0.43])
    with pytest.raises(KitFactsError, match="share their threshold"):
        kitfacts.mismatch_size("nfet_01v8_lvt", 2.0, 1.0, 1, shared, current)


def test_dead_sample_is_refused() -> None:
    vth = np.linspace(0.4, 0.5, 10)
    current = np.full(10, 1e-5)
    current[3] = 0.0
    with pytest.raises(KitFactsError, match="carries no current"):
        kitfacts.mismatch_size("nfet_01v8_lvt", 2.0, 1.0, 1, vth, current)


def samples_file(path: Path, rows: np.ndarray) -> Path:
    np.savetxt(path, rows)
    return path


def test_read_mismatch(tmp_path, monkeypatch) -> None:
    monkeypatch.setattr(kitfacts, "SAMPLES", 4)
    vth, current = [0.40, 0.41, 0.42, 0.43], [1.0e-5, 0.98e-5, 0.96e-5, 0.94e-5]
    row = np.array([[1.5, value] for pair in zip(vth, current) for value in pair]).reshape(1, -1)
    size = kitfacts.read_mismatch(samples_file(tmp_path / "good.txt", row), "nfet_01v8_lvt", 2.0, 1.0, 5)
    assert size.sigma_vth == pytest.approx(np.std(vth, ddof=1))
    assert size.sigma_beta < 1e-12

    with pytest.raises(SimulationError, match="1 rows of 14 columns, expected 1 of 16"):
        kitfacts.read_mismatch(samples_file(tmp_path / "short.txt", row[:, :-2]), "nfet_01v8_lvt", 2.0, 1.0, 5)
    broken = row.copy()
    broken[0, 3] = np.nan
    with pytest.raises(SimulationError, match="not finite"):
        kitfacts.read_mismatch(samples_file(tmp_path / "nan.txt", broken), "nfet_01v8_lvt", 2.0, 1.0, 5)
    (tmp_path / "garbled.txt").write_text("1.5 0.40 1.5 oops\n")
    with pytest.raises(SimulationError, match="garbled.txt"):
        kitfacts.read_mismatch(tmp_path / "garbled.txt", "nfet_01v8_lvt", 2.0, 1.0, 5)
    with pytest.raises(SimulationError, match="no mismatch samples"):
        kitfacts.read_mismatch(tmp_path / "missing.txt", "nfet_01v8_lvt", 2.0, 1.0, 5)


# SWITCHES

def test_switch_look_up(facts) -> None:
    switch = facts.switch("ss_m40", "pfet_01v8_lvt")
    assert (switch.corner, switch.finger, switch.length) == ("ss_m40", 6.0, 0.35)
    with pytest.raises(KitFactsError, match="no switch facts of 'pfet_01v8_lvt' at corner 'ff_125'"):
        facts.switch("ff_125", "pfet_01v8_lvt")
    with pytest.raises(KitFactsError, match="no switch facts of 'nfet_01v8' at corner 'tt_27'"):
        facts.switch("tt_27", "nfet_01v8")


def test_switch_interpolates(facts) -> None:
    nfet, pfet = facts.switch("tt_27", "nfet_01v8_lvt"), facts.switch("tt_27", "pfet_01v8_lvt")
    assert nfet.at(0.45) == pytest.approx(3e-4)
    assert nfet.at(0.95, fingers=4) == pytest.approx(4 * 1.25e-4)
    assert pfet.at(0.7) == pytest.approx(1.5e-4)
    assert nfet.drive(0.45) == pytest.approx(0.65)
    assert pfet.drive(1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("level, kept", [(0.2, True), (0.2 - 1e-6, False), (1.2, True), (1.2 + 1e-6, False),
                                         (math.nan, False), ("0.7", False)])
def test_switch_outside_its_levels_refused(facts, level, kept) -> None:
    switch = facts.switch("ss_m40", "nfet_01v8_lvt")
    if kept:
        assert switch.at(level) > 0
        return
    with pytest.raises(KitFactsError, match="switch at 'ss_m40' is measured from 0.2 to 1.2 V"):
        switch.at(level)


SWITCH_COUNT = round((kitfacts.SWITCH_LEVELS[1] - kitfacts.SWITCH_LEVELS[0]) / kitfacts.SWITCH_LEVELS[2]) + 1


def switch_files(folder: Path, rows: int = SWITCH_COUNT, columns: int = 6) -> tuple[np.ndarray, np.ndarray]:
    """A sweep with 4 and 6 uS per finger and thresholds of 0.4 and -0.45 V, as the passive deck writes it."""
    levels = kitfacts.SWITCH_LEVELS[0] + kitfacts.SWITCH_LEVELS[2] * np.arange(rows)
    fingers = kitfacts.SWITCH_FINGERS
    conductance = np.column_stack([levels, np.full(rows, 4e-6 * fingers), levels, np.full(rows, 6e-6 * fingers),
                                   levels, levels])[:, :columns]
    thresholds = np.column_stack([levels, np.full(rows, 0.4), levels, np.full(rows, -0.45)])
    np.savetxt(folder / "switches.txt", conductance)
    np.savetxt(folder / "thresholds.txt", thresholds)
    return conductance, thresholds


def test_read_switches(tmp_path) -> None:
    switch_files(tmp_path)
    nfet, pfet = kitfacts.read_switches(tmp_path, corner())
    assert (nfet.model, nfet.finger, nfet.length) == ("nfet_01v8_lvt", 2.5, 0.15)
    assert (pfet.model, pfet.finger, pfet.length) == ("pfet_01v8_lvt", 6.0, 0.35)
    assert len(nfet.levels) == SWITCH_COUNT and nfet.levels[0] == pytest.approx(0.2)
    assert nfet.at(0.7) == pytest.approx(4e-6) and pfet.at(0.7) == pytest.approx(6e-6)
    assert nfet.drive(0.7) == pytest.approx(1.5 - 0.7 - 0.4)
    assert pfet.drive(0.7) == pytest.approx(0.7 - 0.45)


def test_read_switches_missing(tmp_path) -> None:
    with pytest.raises(SimulationError, match="ngspice wrote no switch conductances"):
        kitfacts.read_switches(tmp_path, corner())
    switch_files(tmp_path)
    (tmp_path / "thresholds.txt").unlink()
    with pytest.raises(SimulationError, match="ngspice wrote no switch thresholds"):
        kitfacts.read_switches(tmp_path, corner())


@pytest.mark.parametrize("rows, columns", [(SWITCH_COUNT - 1, 6), (SWITCH_COUNT + 1, 6), (SWITCH_COUNT, 5)])
def test_read_switches_wrong_shape(tmp_path, rows, columns) -> None:
    switch_files(tmp_path, rows, columns)
    with pytest.raises(KitFactsError, match=f"expected {SWITCH_COUNT} of 6 and 4"):
        kitfacts.read_switches(tmp_path, corner())


def test_read_switches_garbled(tmp_path) -> None:
    conductance, thresholds = switch_files(tmp_path)
    broken = conductance.copy()
    broken[5, 1] = np.nan
    np.savetxt(tmp_path / "switches.txt", broken)
    with pytest.raises(KitFactsError, match="not finite"):
        kitfacts.read_switches(tmp_path, corner())

    shifted = conductance.copy()
    shifted[:, 5] += 0.005
    np.savetxt(tmp_path / "switches.txt", shifted)
    with pytest.raises(KitFactsError, match="does not follow its levels"):
        kitfacts.read_switches(tmp_path, corner())

    dead = conductance.copy()
    dead[0, 1] = 0.0
    np.savetxt(tmp_path / "switches.txt", dead)
    with pytest.raises(KitFactsError, match="nfet_01v8_lvt switch has a conductance that is not positive"):
        kitfacts.read_switches(tmp_path, corner())

    (tmp_path / "switches.txt").write_text("0.2 1e-5 0.2 oops 0.2 0.2\n")
    with pytest.raises(SimulationError, match="switches.txt"):
        kitfacts.read_switches(tmp_path, corner())


# FITS

def test_fit_resistor() -> None:
    ohms = tuple(55.0 + 2000 * length / 1.41 for length in kitfacts.RESISTOR_LENGTHS)
    farads = tuple(3e-16 + 1.4e-16 * length for length in kitfacts.RESISTOR_LENGTHS)
    facts = kitfacts.fit_resistor("tt_27", 1.41, ohms, farads, COEFFICIENTS)
    assert (facts.sheet, facts.end) == (pytest.approx(2000), pytest.approx(55))
    assert (facts.head_tc1, facts.body_factor) == (-4.3e-4, 0.9950708)
    assert (facts.capacitance_fixed, facts.capacitance_per_length) == (pytest.approx(3e-16), pytest.approx(1.4e-16))
    with pytest.raises(KitFactsError, match="does not grow with length"):
        kitfacts.fit_resistor("tt_27", 1.41, (ohms[1], ohms[0]), farads, COEFFICIENTS)
    with pytest.raises(KitFactsError, match="does not grow with length"):
        kitfacts.fit_resistor("tt_27", 1.41, (ohms[0], ohms[0]), farads, COEFFICIENTS)


def test_fit_capacitor() -> None:
    farads = tuple(2e-15 * w * l + 1.5e-16 * 2 * (w + l) + 4.5e-17 for w, l in kitfacts.CAPACITOR_SIZES)
    facts = kitfacts.fit_capacitor("tt_27", farads, 0.0)
    assert (facts.area, facts.perimeter, facts.fixed) == (pytest.approx(2e-15), pytest.approx(1.5e-16),
                                                          pytest.approx(4.5e-17))
    with pytest.raises(KitFactsError, match="no positive area"):
        kitfacts.fit_capacitor("tt_27", tuple(-value for value in farads), 0.0)


def passive_log(skip: str = "") -> str:
    lines = []
    for width in kitfacts.RESISTOR_WIDTHS:
        for index, length in enumerate(kitfacts.RESISTOR_LENGTHS):
            tag = f"{kitfacts.RESISTOR_WIDTHS[width]}_{index}"
            lines += [f"ohms_{tag} = {50 + 2000 * length / width:e}", f"farads_{tag} = {1e-16 * (2 + length):e}"]
    for index, (width, length) in enumerate(kitfacts.CAPACITOR_SIZES):
        lines.append(f"farads_mim_{index} = {2e-15 * width * length:e}")
    return "\n".join(line for line in lines if not skip or not line.startswith(skip))


def test_read_passives() -> None:
    resistors, capacitor = kitfacts.read_passives(passive_log(), corner(), "passives.log", ["c0", "c1"], COEFFICIENTS)
    assert [facts.width for facts in resistors] == [1.41, 2.85, 5.73]
    assert all(facts.sheet == pytest.approx(2000, rel=1e-6) for facts in resistors)
    assert capacitor.area == pytest.approx(2e-15, rel=1e-6) and capacitor.bottom_plate == 0.0


def test_read_passives_missing_value() -> None:
    with pytest.raises(SimulationError, match="no value printed for ohms_2p85_1"):
        kitfacts.read_passives(passive_log("ohms_2p85_1"), corner(), "passives.log", ["c0", "c1"], COEFFICIENTS)


def test_capacitor_with_bottom_plate_terminal() -> None:
    with pytest.raises(KitFactsError, match="bottom-plate terminal"):
        kitfacts.read_passives(passive_log(), corner(), "passives.log", ["c0", "c1", "sub"], COEFFICIENTS)


# CORNER MODELS

def included(lines: list[str]) -> list[str]:
    return [Path(line.split()[1].strip('"')).name for line in lines if line.startswith(".include")]


def test_typical_corner_keeps_the_section() -> None:
    lines = kitfacts.corner_models(FAKE_KIT, corner())
    assert lines[0] == ".param MC_MM_SWITCH=0"
    assert included(lines) == ["parameters_res_nom.spice", "parameters_cap_nom.spice", "models.spice",
                               "res_typical__cap_typical.spice"]
    assert all(Path(line.split()[1].strip('"')).is_absolute() for line in lines if line.startswith(".include"))


def test_high_corner_swaps_passives() -> None:
    lines = kitfacts.corner_models(FAKE_KIT, corner("tt_hot", res="high", cap="high"))
    assert included(lines) == ["parameters_res_high.spice", "parameters_cap_high.spice", "models.spice",
                               "res_high__cap_high.spice"]


def test_mismatch_section() -> None:
    lines = kitfacts.corner_models(FAKE_KIT, corner(), mismatch=True)
    assert lines[0] == ".param MC_MM_SWITCH=1"


@pytest.mark.parametrize("bad, message", [
    (corner("ss_m40", "ss", res="high", cap="high"), "includes no parameters_res_nom"),
    (corner("ff_m40", "ff", res="low", cap="low"), "needs .*parameters_res_low.spice, which the kit does not have"),
    (corner("tt_mixed", res="high"), "needs .*res_high__cap_typical.spice"),
    (corner("fs_27", "fs"), "not understood: '.option scale=1e-6'"),
    (corner("sf_27", "sf"), "section 'sf' has no .endl"),
    (corner("xx_27", "xx"), r"no section '.lib xx'"),
])
def test_corner_models_refused(bad, message) -> None:
    with pytest.raises(KitFactsError, match=message):
        kitfacts.corner_models(FAKE_KIT, bad)


def test_missing_library() -> None:
    with pytest.raises(SimulationError, match="combined model library is missing"):
        kitfacts.corner_models(CASES / "nokit", corner())


def test_subcircuit_ports() -> None:
    lines = kitfacts.corner_models(FAKE_KIT, corner())
    assert kitfacts.subcircuit_ports(lines, "sky130_fd_pr__cap_mim_m3_1") == ["c0", "c1"]
    assert kitfacts.subcircuit_ports(lines, "sky130_fd_pr__res_xhigh_po") == ["r0", "r1", "sub"]
    with pytest.raises(KitFactsError, match="no subcircuit sky130_fd_pr__cap_mim_m3_2"):
        kitfacts.subcircuit_ports(lines, "sky130_fd_pr__cap_mim_m3_2")


def test_typical_corner_choice() -> None:
    class Limits:
        corners = (corner("ss_m40", "ss", "high", "high"), corner("tt_hot", res="high", cap="high"), corner("tt_27"))
    assert kitfacts.typical_corner(Limits).name == "tt_27"
    Limits.corners = Limits.corners[:2]
    with pytest.raises(KitFactsError, match="no tt corner with typical passives"):
        kitfacts.typical_corner(Limits)


def test_real_kit_corners() -> None:
    limits = load_specification(ROOT / "designs" / "pga2.toml").limits
    kit = kit_folder("sky130")
    slow = included(kitfacts.corner_models(kit, limits.corner("ss_m40")))
    assert {"parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice",
            "res_high__cap_high__lin.spice", "parameters_fet_ss.spice"} <= set(slow)
    fast = included(kitfacts.corner_models(kit, limits.corner("ff_125")))
    assert {"parameters_res_low.spice", "parameters_cap_low.spice", "res_low__cap_low.spice"} <= set(fast)
    typical = kitfacts.corner_models(kit, limits.corner("tt_27"), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in typical
    assert {"parameters_res_nom.spice", "res_typical__cap_typical.spice"} <= set(included(typical))


# STORAGE

def test_round_trip(facts, tmp_path) -> None:
    path = tmp_path / "kitfacts.json"
    path.write_text(json.dumps(kitfacts.to_json(facts)))
    assert kitfacts.read(path) == facts


@pytest.mark.parametrize("name, message", [
    ("kitfacts_garbled.json", "is garbled"),
    ("kitfacts_text_sheet.json", "ResistorFacts sheet must be a finite number, not '1900 Ohm'"),
    ("kitfacts_nan_area.json", "CapacitorFacts area must be a finite number, not nan"),
    ("kitfacts_no_perimeter.json", "CapacitorFacts entry has the keys"),
    ("kitfacts_repeated.json", r"capacitor entries \['tt_27'\] are given more than once"),
    ("kitfacts_fraction_samples.json", "samples must be a whole number"),
    ("kitfacts_text_head_tc1.json", "ResistorFacts head_tc1 must be a finite number, not '-4.3e-4/K'"),
    ("kitfacts_no_body_factor.json", "ResistorFacts entry has the keys"),
    ("kitfacts_old_format.json", "is of format 1, not 3"),
    ("kitfacts_format_2.json", "is of format 2, not 3"),
    ("kitfacts_number_kit.json", "key, kit and ngspice must be text"),
    ("kitfacts_no_mismatch.json", "mismatch must be a list of entries"),
    ("kitfacts_no_switches.json", "expected exactly the keys"),
    ("kitfacts_text_switch_conductance.json", "switch conductance must be a list of finite numbers"),
    ("kitfacts_short_overdrive.json", "the switch series differ in length"),
    ("kitfacts_no_overdrive.json", "switch overdrive must be a list of finite numbers"),
    ("kitfacts_no_switch_finger.json", r"entry has the keys \['corner', 'length', 'model'\]"),
    ("kitfacts_repeated_switch.json", r"switch entries \[.*'tt_27', 'nfet_01v8_lvt'.*\] are given more than once"),
    ("kitfacts_missing.json", "is missing"),
])
def test_read_refused(name, message) -> None:
    with pytest.raises(KitFactsError, match=message):
        kitfacts.read(CASES / name)


# REAL BUILD
# Hand figures from the kit's models: the body is 2000 Ohm/sq over w - 0.056 um with tc1 -1.47e-3 - 5e-7 times the
# sheet resistance and tc2 2.7e-6 from 25 C, each head 188.2 Ohm um over w - 0.056 + 1.41 um with tc1 -4.3e-4 and
# tc2 -1.3e-5 from 25 C, the body loses 0.0592 um of length, the body sees 1.06e-4 pF/um2 to substrate over
# w - 0.056 by l + 2.08 um, and the MIM has 2 fF/um2 over sides grown by 0.15 um. The quoted Avt are those of the
# architecture notes.
QUOTED_AVT = {"nfet_01v8_lvt": 5.46e-3, "pfet_01v8_lvt": 10.89e-3}
SHEET = 2000.0  # Ohm, sw_sky130_fd_pr__res_xhigh_po_rs of parameters_res_nom.spice


def body_factor(temp: float, sign: float = 1.0) -> float:
    rise = temp - 25
    return 1 + sign * (-1.47e-3 - 5e-7 * SHEET) * rise + 2.7e-6 * rise ** 2


def hand_resistance(width: float, length: float, temp: float, factor: float | None = None) -> float:
    body_width = width - 0.056
    heads = 2 * 188.2 / (body_width + 1.41) * (1 - 4.3e-4 * (temp - 25) - 1.3e-5 * (temp - 25) ** 2)
    return heads + SHEET * (length - 0.0592) / body_width * (body_factor(temp) if factor is None else factor)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    specification = load_specification(ROOT / "designs" / "pga2.toml")
    folder = tmp_path_factory.mktemp("kitfacts")
    messages: list[str] = []
    started = time.monotonic()
    facts = kitfacts.build(specification.design, specification.limits, folder, jobs=4, echo=messages.append)
    return specification, folder, facts, messages, time.monotonic() - started


def test_build_covers_every_corner(built) -> None:
    specification, _, facts, _, seconds = built
    assert seconds < 60
    for item in specification.limits.corners:
        for width in kitfacts.RESISTOR_WIDTHS:
            assert facts.resistance(item.name, width, 10.0) > 0
        assert facts.capacitance(item.name, 10.0, 10.0) > 0
    for model in kitfacts.MISMATCH_MODELS:
        assert [(size.width, size.length, size.samples) for size in facts.mismatch(model).sizes] == [
            (2.0, 1.0, 1000), (8.0, 4.0, 1000)]


def test_build_measures_switches(built) -> None:
    """The nfet conducts less as its channel rises toward VDD, and the pfet with its well on the channel more."""
    specification, _, facts, _, _ = built
    first, last, _ = kitfacts.SWITCH_LEVELS
    for item in specification.limits.corners:
        nfet, pfet = (facts.switch(item.name, model) for model in kitfacts.SWITCH_MODELS)
        for switch in (nfet, pfet):
            assert switch.levels[0] == pytest.approx(first) and switch.levels[-1] == pytest.approx(last)
            assert (switch.finger, switch.length) == kitfacts.SWITCH_MODELS[switch.model]
        assert nfet.at(0.5) > nfet.at(1.0) and nfet.drive(0.5) > nfet.drive(1.0)
        assert pfet.at(1.0) > pfet.at(0.5) and pfet.drive(1.0) > pfet.drive(0.5)


def test_build_resistor_by_hand(built) -> None:
    facts = built[2]
    for width in kitfacts.RESISTOR_WIDTHS:
        resistor = facts.resistor("tt_27", width)
        assert resistor.sheet == pytest.approx(2000, rel=0.10)
        for length in (2.0, 25.0):
            assert facts.resistance("tt_27", width, length) == pytest.approx(hand_resistance(width, length, 27),
                                                                            rel=1e-4)
        assert resistor.capacitance(10.0) == pytest.approx(1.06e-16 * (width - 0.056) * 12.08, rel=1e-4)
    assert facts.resistor_length("tt_27", 1.41, hand_resistance(1.41, 20.0, 27)) == pytest.approx(20.0, rel=1e-4)


@pytest.mark.parametrize("name, temp", [("tt_125", 125.0), ("tt_m40", -40.0)])
def test_build_resistor_follows_temperature(built, name, temp) -> None:
    facts = built[2]
    measured = facts.resistance(name, 1.41, 10.0)
    assert measured == pytest.approx(hand_resistance(1.41, 10.0, temp), rel=5e-3)
    for wrong in (1.0, body_factor(temp) ** 2, body_factor(temp, sign=-1.0)):
        assert measured != pytest.approx(hand_resistance(1.41, 10.0, temp, wrong), rel=5e-3)

    resistor = facts.resistor(name, 1.41)
    assert (resistor.body_tc1, resistor.body_tc2, resistor.body_nominal) == (
        pytest.approx(-1.47e-3 - 5e-7 * SHEET), pytest.approx(2.7e-6), 25.0)
    assert (resistor.head_tc1, resistor.head_tc2, resistor.head_nominal) == (
        pytest.approx(-4.3e-4), pytest.approx(-1.3e-5), 25.0)
    assert resistor.body_factor == pytest.approx(body_factor(temp))


def test_build_capacitor_by_hand(built) -> None:
    capacitor = built[2].capacitor("tt_27")
    assert capacitor.area == pytest.approx(2e-15, rel=0.15)
    assert capacitor.area == pytest.approx(2e-15, rel=1e-4)
    assert capacitor.perimeter == pytest.approx(2e-15 * 0.15 / 2, rel=1e-3)
    assert capacitor.bottom_plate == 0.0


@pytest.mark.parametrize("temp", ["m40", "125"])
def test_build_passive_corners_are_ordered(built, temp) -> None:
    facts = built[2]
    high, typical, low = (f"{process}_{temp}" for process in ("ss", "tt", "ff"))
    for width in kitfacts.RESISTOR_WIDTHS:
        assert facts.resistance(high, width, 10.0) > facts.resistance(typical, width, 10.0) > \
            facts.resistance(low, width, 10.0)
    assert facts.capacitor(high).area > facts.capacitor(typical).area > facts.capacitor(low).area
    assert facts.capacitance(high, 10.0, 10.0) > facts.capacitance(typical, 10.0, 10.0) > \
        facts.capacitance(low, 10.0, 10.0)


@pytest.mark.parametrize("model", kitfacts.MISMATCH_MODELS)
def test_build_mismatch_near_quoted(built, model) -> None:
    mismatch = built[2].mismatch(model)
    for size in mismatch.sizes:
        assert QUOTED_AVT[model] / 1.5 < size.avt < QUOTED_AVT[model] * 1.5
        assert size.abeta < 1e-3
    assert mismatch.corner == "tt_27"


def test_build_is_kept_and_loaded(built) -> None:
    specification, folder, facts, messages, _ = built
    assert messages[-1].startswith("kit facts: written to")
    log = folder / "kitfacts" / "tt_27" / "kitfacts.log"
    written = log.stat().st_mtime_ns

    again: list[str] = []
    assert kitfacts.build(specification.design, specification.limits, folder, echo=again.append) == facts
    assert again == [f"kit facts: {folder / 'kitfacts.json'} is up to date"]
    assert log.stat().st_mtime_ns == written
    assert kitfacts.load(specification.design, specification.limits, folder) == facts


def test_load_refuses_stale_garbled_and_missing(built, tmp_path) -> None:
    specification, folder, _, _, _ = built
    stored = json.loads((folder / "kitfacts.json").read_text())
    stored["key"] = "0" * 64
    (tmp_path / "kitfacts.json").write_text(json.dumps(stored))
    with pytest.raises(KitFactsError, match="is stale"):
        kitfacts.load(specification.design, specification.limits, tmp_path)

    shutil.copy(CASES / "kitfacts_garbled.json", tmp_path / "kitfacts.json")
    with pytest.raises(KitFactsError, match="is garbled"):
        kitfacts.load(specification.design, specification.limits, tmp_path)

    (tmp_path / "kitfacts.json").unlink()
    with pytest.raises(KitFactsError, match="is missing"):
        kitfacts.load(specification.design, specification.limits, tmp_path)
