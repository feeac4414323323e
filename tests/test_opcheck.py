import math
import re
import time
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import kitfacts, model, netlist, opcheck, search, sizing, tables
from mosaic_gain.model import Operating
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.opcheck import (MARGIN_TOLERANCE, SIGN_GUARD, SUPPLY_TOLERANCE, Comparison, OpCheckError, Simulated,
                                 compare, report, worst)
from mosaic_gain.spec import kit_folder, load_specification
from mosaic_gain.tables import DevicePoint

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_27"
SUPPLY = 100e-6  # A
CHOICE = sizing.Choice(rs=1000, input_current=32e-6, mirror_current=16e-6, input_length=1.5, input_area=300,
                       mirror_gm_id=18, mirror_length=1.0, source_length=2.0, sink_length=2.0, source_gm_id=10,
                       pair_gm_id=14, diode_gm_id=16, load_length=0.5, bias_current=2.5e-6, replica_input=1.5e-6,
                       replica_mirror=1.5e-6, tail=4e-6, follower=4e-6, headroom=0.35, degeneration=0.15,
                       capacitance_scale=(0.5,) * 5)


# HAND-MADE POINTS
def point(vds: float, vdsat: float, model_name: str = "nfet_01v8_lvt") -> DevicePoint:
    return DevicePoint(model=model_name, corner=CORNER, temp=27.0, length=1.0, width=10.0, vgs=0.6, vds=vds,
                       current=10e-6, gm=1e-4, gds=2e-6, gmb=2e-5, cgg=10e-15, cgs=7e-15, cgd=2e-15, cdg=-4e-15, cdd=0.5e-15,
                       cds=-5e-15, csg=6e-15, csd=0.1e-15, css=9e-15, cjd=3e-15, cjs=3e-15, vth=0.4, vdsat=vdsat, noise=1e-12, noise_mhz=4.0)


def operating(margins: dict[str, float], supply: float = SUPPLY) -> Operating:
    points = {name: point(0.2 + margin, 0.2) for name, margin in margins.items()}
    voltages = {"VCM": 0.35, "SP": 0.9, "DP": 0.5}
    return Operating(CORNER, 27.0, 1.5, voltages, points, {}, {}, {}, supply)


def simulated(margins: dict[str, float], supply: float = SUPPLY, **changes) -> Simulated:
    values = dict(corner=CORNER, supply=supply, voltages={"VCM": 0.36, "SP": 0.91, "DP": 0.49},
                  vds={name: 0.3 + margin for name, margin in margins.items()},
                  vdsat={name: 0.3 for name in margins}, currents={name: 10e-6 for name in margins})
    return Simulated(**(values | changes))


def by_item(comparisons: list[Comparison]) -> dict[str, Comparison]:
    return {item.item: item for item in comparisons}


# COMPARISON

def test_agreement_passes() -> None:
    found = compare(operating({"M1P": 0.25, "MB0": 0.4}), simulated({"M1P": 0.27, "MB0": 0.38}, supply=1.05 * SUPPLY))
    assert [(item.item, item.quantity) for item in found] == [("supply", "supply"), ("M1P", "margin"),
                                                               ("MB0", "margin"), ("VCM", "voltage"),
                                                               ("SP", "voltage"), ("DP", "voltage")]
    assert all(item.passed for item in found)
    assert by_item(found)["supply"].difference == pytest.approx(0.05)
    assert by_item(found)["M1P"].difference == pytest.approx(0.02)
    assert by_item(found)["VCM"].difference == pytest.approx(0.01)
    assert by_item(found)["VCM"].limit is None


@pytest.mark.parametrize("share, passed", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False),
                                           (1.0, False), (-0.5, False)])
def test_supply_tolerance(share, passed) -> None:
    found = by_item(compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3}, supply=SUPPLY * (1 + share))))
    assert found["supply"].passed is passed
    assert found["supply"].limit == SUPPLY_TOLERANCE
    if not passed:
        assert found["supply"].misses == (f"off by {share * 100:+.1f}%, over 10%",)


@pytest.mark.parametrize("difference, passed", [(0.059, True), (0.061, False), (-0.059, True), (-0.061, False)])
def test_margin_tolerance(difference, passed) -> None:
    found = by_item(compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3 + difference})))
    assert found["M1P"].passed is passed
    assert found["M1P"].difference == pytest.approx(difference)
    assert found["M1P"].limit == MARGIN_TOLERANCE


@pytest.mark.parametrize("predicted, found, swapped", [
    (SIGN_GUARD, -0.001, True),  # the model calls it saturated, the simulation does not
    (SIGN_GUARD - 0.001, -0.001, False),  # too close to zero for the sign to count, the difference still misses
    (-0.001, SIGN_GUARD, True),  # and the other way round
    (-0.001, SIGN_GUARD - 0.001, False),
    (0.3, -0.3, True),
])
def test_swapped_sign(predicted, found, swapped) -> None:
    result = by_item(compare(operating({"M1P": predicted}), simulated({"M1P": found})))["M1P"]
    assert ("sign swapped" in result.misses) is swapped
    assert not result.passed


def test_near_zero_margins_within_tolerance_pass() -> None:
    result = by_item(compare(operating({"M1P": 0.05}), simulated({"M1P": -0.005})))["M1P"]
    assert result.passed


def test_missing_device_fails() -> None:
    with pytest.raises(OpCheckError, match="tt_27: the simulation has no VDS for MB0"):
        compare(operating({"M1P": 0.3, "MB0": 0.3}), simulated({"M1P": 0.3}))


def test_missing_vdsat_fails() -> None:
    found = simulated({"M1P": 0.3, "MB0": 0.3})
    found = replace(found, vdsat={"M1P": 0.3})
    with pytest.raises(OpCheckError, match="no VDSAT for MB0"):
        compare(operating({"M1P": 0.3, "MB0": 0.3}), found)


def test_device_the_model_does_not_bias_fails() -> None:
    with pytest.raises(OpCheckError, match="a VDS for MSL2P, which the model does not bias"):
        compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3, "MSL2P": 0.0}))


def test_missing_voltage_fails() -> None:
    with pytest.raises(OpCheckError, match="no voltage of DP"):
        compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3}, voltages={"VCM": 0.3, "SP": 0.9}))


@pytest.mark.parametrize("changes", [dict(supply=math.nan), dict(vds={"M1P": math.inf}),
                                     dict(voltages={"VCM": math.nan, "SP": 0.9, "DP": 0.5})])
def test_value_not_finite_fails(changes) -> None:
    with pytest.raises(OpCheckError, match="not a finite number"):
        compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3}, **changes))


def test_other_corner_fails() -> None:
    with pytest.raises(OpCheckError, match="corner 'ss_m40' cannot be held against the model at 'tt_27'"):
        compare(operating({"M1P": 0.3}), simulated({"M1P": 0.3}, corner="ss_m40"))


def test_no_predicted_supply_fails() -> None:
    with pytest.raises(OpCheckError, match="predicted supply current must be positive"):
        compare(operating({"M1P": 0.3}, supply=0.0), simulated({"M1P": 0.3}))


# WORST

def margin_row(item: str, difference: float) -> Comparison:
    return Comparison(CORNER, item, "margin", 0.3, 0.3 + difference, MARGIN_TOLERANCE, ())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order) -> None:
    rows = [margin_row("MB0", 0.02), margin_row("M1P", -0.05)][::order]
    assert worst(rows).item == "M1P"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_weighs_each_tolerance(order) -> None:
    # 9% of the supply is 0.9 of its tolerance, 50 mV of margin is 0.83 of its own.
    supply = Comparison(CORNER, "supply", "supply", SUPPLY, 1.09 * SUPPLY, SUPPLY_TOLERANCE, ())
    rows = [supply, margin_row("M1P", 0.05)][::order]
    assert worst(rows).item == "supply"


def test_worst_skips_reported_rows_and_keeps_the_first_of_equals() -> None:
    voltage = Comparison(CORNER, "VCM", "voltage", 0.3, 0.9, None, ())
    assert worst([voltage, margin_row("MB0", 0.02), margin_row("M1P", -0.02)]).item == "MB0"
    with pytest.raises(OpCheckError, match="no checked comparison"):
        worst([voltage])


def test_report_table() -> None:
    text = report(compare(operating({"M1P": 0.25}), simulated({"M1P": 0.35}, supply=0.8 * SUPPLY)))
    lines = text.splitlines()
    assert re.fullmatch(r"\| Item +\| Corner \| Predicted \| Simulated \| Difference \| Verdict +\|", lines[0])
    assert re.match(r"\| supply +\| tt_27 +\| 100\.0 uA +\| 80\.0 uA +\| -20\.0% +\| off by -20\.0%, over 10%", lines[2])
    assert re.match(r"\| M1P +\| tt_27 +\| 250 mV +\| 350 mV +\| \+100 mV +\| off by \+100 mV, over 60 mV", lines[3])
    assert re.match(r"\| V\(VCM\) +\| tt_27 +\| 0\.350 V +\| 0\.360 V +\| \+10 mV +\| reported", lines[4])


def test_report_table_pads_each_column_to_its_widest_cell() -> None:
    text = report(compare(operating({"M1P": 0.25}), simulated({"M1P": 0.35}, supply=0.8 * SUPPLY)))
    lines = text.splitlines()

    assert text == ("| Item   | Corner | Predicted | Simulated | Difference | Verdict                    |\n"
                    "|--------|--------|-----------|-----------|------------|----------------------------|\n"
                    "| supply | tt_27  | 100.0 uA  | 80.0 uA   | -20.0%     | off by -20.0%, over 10%    |\n"
                    "| M1P    | tt_27  | 250 mV    | 350 mV    | +100 mV    | off by +100 mV, over 60 mV |\n"
                    "| V(VCM) | tt_27  | 0.350 V   | 0.360 V   | +10 mV     | reported                   |\n"
                    "| V(SP)  | tt_27  | 0.900 V   | 0.910 V   | +10 mV     | reported                   |\n"
                    "| V(DP)  | tt_27  | 0.500 V   | 0.490 V   | -10 mV     | reported                   |\n")

    # Column widths from the cells themselves
    rows = [[cell.strip() for cell in line[2:-2].split(" | ")] for line in lines[:1] + lines[2:]]
    widths = [max(len(row[column]) for row in rows) for column in range(6)]
    assert lines[1] == "|" + "|".join("-" * (width + 2) for width in widths) + "|"
    assert {len(line) for line in lines} == {sum(widths) + 3 * len(widths) + 1}


# READING THE LOG

def test_read_log() -> None:
    found = opcheck.read((CASES / "opcheck_good.txt").read_text(), operating({"M1P": 0.2, "MB0": 0.4}), "good")
    assert found.supply == pytest.approx(120.3691e-6)
    assert found.voltages == pytest.approx({"VCM": 0.3872712, "SP": 0.9235308, "DP": 0.4875873})
    assert found.margin("M1P") == pytest.approx(0.4358675 - 0.1093399)
    assert found.vdsat["MB0"] == pytest.approx(0.09302174)


@pytest.mark.parametrize("name, message", [("opcheck_missing.txt", "no value printed for vdsat_mb0"),
                                           ("opcheck_garbled.txt", "'vds_m1p = 4.35e-01V' is not a number"),
                                           ("opcheck_nan.txt", "supply is not finite")])
def test_read_log_refused(name, message) -> None:
    with pytest.raises(SimulationError, match=re.escape(message)):
        opcheck.read((CASES / name).read_text(), operating({"M1P": 0.2, "MB0": 0.4}), name)


# REAL RUN
@pytest.fixture(scope="module")
def specification():
    return load_specification(ROOT / "designs" / "pga2.toml")


@pytest.fixture(scope="module")
def sized(specification, tmp_path_factory):
    table_set = tables.load(specification.design, specification.limits, ROOT / "build" / "tables")
    facts = kitfacts.build(specification.design, specification.limits, tmp_path_factory.mktemp("facts"), jobs=4,
                           echo=lambda message: None)
    stage = search.settle(CHOICE, table_set, facts, specification.limits.corners)
    return stage, table_set, facts


@pytest.fixture(scope="module")
def checked(specification, sized, tmp_path_factory):
    stage, table_set, facts = sized
    printed = []
    started = time.monotonic()
    comparisons = opcheck.check(stage, table_set, facts, specification.limits, tmp_path_factory.mktemp("opcheck"), 4,
                                design=specification.design, echo=printed.append)
    print(f"\noperating-point check of 7 corners in {time.monotonic() - started:.1f} s")
    print(printed[0])
    return comparisons, printed


def test_device_paths(sized, specification) -> None:
    paths = opcheck.device_paths(sized[0], specification.design)
    assert paths["M1P"] == "m.xdut.xpair.xm1p.msky130_fd_pr__pfet_01v8_lvt"
    assert paths["M3N"] == "m.xdut.xmirror.xm3n.msky130_fd_pr__nfet_01v8_lvt"
    assert paths["MI1P"] == "m.xdut.xmi1p.msky130_fd_pr__pfet_01v8_lvt"


def test_deck_bench(sized, specification) -> None:
    stage, table_set, facts = sized
    corner = specification.limits.corner("ss_m40")
    bias = model.operating(stage, table_set, facts, corner)
    text = opcheck.deck(stage, specification.design, bias, corner, kitfacts.corner_models(kit_folder("sky130"), corner))
    lines = text.splitlines()
    assert lines[0] == "* PGA2 operating point at ss_m40, 18 dB code"
    for line in ("xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 pga2", "vdd VDD 0 dc 1.5",
                 "ibias VDD IBIAS dc 5e-06", "einp INP 0 VCM 0 1", "einn INN 0 VCM 0 1", "vg2 G2 0 dc 1.5",
                 "vg1 G1 0 dc 0", "vg0 G0 0 dc 0", ".option temp=-40", "let supply = -i(vdd)",
                 "let v_sp = v(xdut.sp)", "let v_vcm = v(vcm)"):
        assert line in lines
    for name in bias.points:
        assert f"print vds_{name.lower()}" in lines and f"print vdsat_{name.lower()}" in lines
    assert [line.split()[1] for line in lines if line.startswith(".subckt")] == [
        "pga2_input_pair", "pga2_mirror", "pga2", "pga2_decoder"]
    assert not re.search(r"(^|\s)m\s*=", text, re.IGNORECASE | re.MULTILINE)


def test_fixed_common_mode_refused(sized, specification) -> None:
    stage, table_set, facts = sized
    fixed = replace(stage, choice=replace(stage.choice, common_mode=0.4))
    bias = model.operating(stage, table_set, facts, specification.limits.corner(CORNER))
    with pytest.raises(OpCheckError, match="fixed common mode"):
        opcheck.deck(fixed, specification.design, bias, specification.limits.corner(CORNER), [])


@pytest.mark.parametrize("jobs", [0, 5, 2.0, True])
def test_jobs_refused(sized, specification, tmp_path, jobs) -> None:
    stage, table_set, facts = sized
    with pytest.raises(OpCheckError, match="jobs must be 1 to 4"):
        opcheck.check(stage, table_set, facts, specification.limits, tmp_path, jobs, design=specification.design)


def test_deck_without_kit_models_fails(sized, specification, tmp_path) -> None:
    stage, table_set, facts = sized
    corner = specification.limits.corner(CORNER)
    bias = model.operating(stage, table_set, facts, corner)
    with pytest.raises(OpCheckError, match="define no sky130_fd_pr__res_xhigh_po"):
        opcheck.simulate(stage, specification.design, bias, corner, [], tmp_path)


def test_deck_runs_the_bodies_at_the_corner_temperature(sized, specification) -> None:
    stage, table_set, facts = sized
    corner = specification.limits.corner("ff_125")
    bias = model.operating(stage, table_set, facts, corner)
    text = opcheck.deck(stage, specification.design, bias, corner, kitfacts.corner_models(kit_folder("sky130"), corner))
    drawn = netlist.stage_netlist(stage, "mosaic_gain.opcheck", design=specification.design)
    source = stage.resistors.resistors[0]
    assert source.name.startswith("RS")
    first = f"X{source.name}_1{'_A' if source.strips > 1 else ''} "
    unit = next(line for line in drawn.splitlines() if line.startswith(first))
    edited = next(line for line in text.splitlines() if line.startswith(first))
    length, shorter = (float(re.search(r"L=(\S+)", line)[1]) for line in (unit, edited))

    assert shorter < 0.85 * length


def test_vds_follows_the_node_voltages(sized, specification, tmp_path) -> None:
    stage, table_set, facts = sized
    corner = specification.limits.corner(CORNER)
    bias = model.operating(stage, table_set, facts, corner)
    models = kitfacts.corner_models(kit_folder("sky130"), corner)
    found = opcheck.simulate(stage, specification.design, bias, corner, models, tmp_path)
    source, drain = found.voltages["SP"], found.voltages["DP"]
    assert found.vds["M1P"] == pytest.approx(source - drain, abs=1e-3)
    assert found.vds["MI1P"] == pytest.approx(corner.vdd - source, abs=1e-3)
    assert found.vds["M2P"] == pytest.approx(source, abs=1e-3)
    assert found.vds["MR4"] == pytest.approx(found.voltages["VCM"], abs=1e-3)
    assert found.currents["MB0"] == pytest.approx(stage.choice.reference, rel=1e-3)


def test_real_run_covers_every_corner_and_device(checked, specification, sized) -> None:
    comparisons, printed = checked
    stage, table_set, facts = sized
    assert len(printed) == 1
    for corner in specification.limits.corners:
        rows = [item for item in comparisons if item.corner == corner.name]
        biased = model.operating(stage, table_set, facts, corner).points
        assert [item.item for item in rows if item.quantity == "supply"] == ["supply"]
        assert sorted(item.item for item in rows if item.quantity == "margin") == sorted(biased)
        assert [item.item for item in rows if item.quantity == "voltage"] == ["VCM", "SP", "DP"]
        supply = next(item for item in rows if item.quantity == "supply")
        assert 50e-6 < supply.simulated < 200e-6


def test_real_run_passes_the_gate(checked) -> None:
    comparisons, _ = checked
    assert [f"{item.item} at {item.corner}: {'; '.join(item.misses)}" for item in opcheck.gating(comparisons)] == []


def test_real_run_agrees_with_the_model(checked) -> None:
    comparisons, _ = checked
    assert [f"{item.item} at {item.corner}: {'; '.join(item.misses)}" for item in comparisons if not item.passed] == []


# GATE
def gate_item(item: str, misses: tuple[str, ...]) -> Comparison:
    return Comparison("tt_27", item, "supply" if item == "supply" else "margin", 0.3, 0.2, MARGIN_TOLERANCE, misses)


@pytest.mark.parametrize("item, misses, gated", [
    ("supply", ("off by +10.1%, over 10%",), True),
    ("M1P", ("off by +61 mV, over 60 mV",), True),
    ("M3P", ("off by +61 mV, over 60 mV",), False),
    ("M3P", ("sign swapped",), True),
    ("M1N", (), False),
])
def test_gate_holds_supply_input_pair_and_signs(item: str, misses: tuple[str, ...], gated: bool) -> None:
    assert (opcheck.gating([gate_item(item, misses)]) != []) == gated
