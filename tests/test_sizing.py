import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from mosaic_gain import model, report, search, sizing
from mosaic_gain.model import Figure, Prediction
from mosaic_gain.sizing import SizingError
from mosaic_gain.spec import SpecError

from conftest import typical_choice

CASES = Path(__file__).resolve().parent / "cases"
KEY = "0f3c9a7e21b4d856"  # key of the sizing cases

# M1 40/0.35 um at 25 uA, M2 at 17 uA and gm/ID 9, a fixed VCM of 0.55 V (review findings DR1 and DR2)
FIRST_BUDGET = sizing.Choice(rs=1000, input_current=25e-6, mirror_current=17e-6, input_length=0.35,
                             input_area=40 * 0.35, mirror_gm_id=9, mirror_length=0.5, common_mode=0.55)


# FIRST BUDGET OF THE DESIGN REVIEW
def test_first_budget_is_refused(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    stage = sizing.build(FIRST_BUDGET, table_set, facts)
    points, failures = model.operating_points(stage, table_set, facts, specification.limits.corners)
    reasons = failures + model.refusals(stage, points)
    print("first budget refused for:", *reasons, sep="\n  ")

    typical = next(op for op in points if op.corner == "tt_27")
    boost = model.boost(stage, typical)
    assert boost.term > 3 * boost.rs / 10
    assert any(reason.startswith("gm-boost term 1/(gm1 gm2 ro1) at tt_27, 18 dB, ") for reason in reasons)
    assert any(re.match(r"saturation margin of M1[PN] at (tt|ss|ff)_125 ", reason) for reason in reasons)


def test_load_switches_are_measured(sizing_inputs) -> None:
    """The reference partition switches RL, so its load switches are held to the overdrive refusal as well."""
    specification, table_set, facts = sizing_inputs
    stage = sizing.build(FIRST_BUDGET, table_set, facts)
    switches = [device.name for device in stage.devices if device.name.startswith("MSL")]
    assert len(switches) == 2 * (len(sizing.GAINS) - 1)
    points, _ = model.operating_points(stage, table_set, facts, specification.limits.corners)
    assert points
    for op in points:
        assert set(switches) <= set(op.drives)
        assert not [reason for reason in model.refusals(stage, [op]) if reason.startswith("switch ")]


def test_first_budget_evaluation_is_refused(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    candidate = search.evaluate(FIRST_BUDGET, table_set, facts, specification.limits,
                                specification.design.band.upper_edge_mhz)
    print("evaluation refused for:", *candidate.reasons, sep="\n  ")
    assert candidate.reasons
    assert candidate.score == -math.inf
    assert candidate.prediction is None


def test_corner_without_operating_point_is_refused(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    corners = specification.limits.corners
    # A fixed 0.75 V common mode leaves MI1 no VDS at the cold corners while tt_27 still biases.
    choice = replace(typical_choice(specification.design), common_mode=0.75)
    points, failures = model.operating_points(sizing.build(choice, table_set, facts), table_set, facts, corners)
    print("corners without an operating point:", *failures, sep="\n  ")
    assert any(failure.startswith("no operating point at ss_m40: MI1P ") for failure in failures)
    assert "tt_27" in {op.corner for op in points}

    candidate = search.evaluate(choice, table_set, facts, specification.limits, specification.design.band.upper_edge_mhz)
    assert candidate.score == -math.inf
    for failure in failures:
        assert any(reason.startswith(failure.split(":")[0] + ":") for reason in candidate.reasons)


def test_source_past_the_measured_switch_is_a_failed_corner(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    # At 0.8 V S sits near 1.34 V at tt_27, past the top of the levels the switches were measured at.
    choice = replace(typical_choice(specification.design), common_mode=0.8)
    stage = sizing.build(choice, table_set, facts)
    points, failures = model.operating_points(stage, table_set, facts, specification.limits.corners)
    assert "tt_27" not in {op.corner for op in points}
    assert [failure for failure in failures if failure.startswith("no operating point at tt_27: ")] == [
        next(failure for failure in failures if "tt_27" in failure)]
    assert re.search(r"switch at 'tt_27' is measured from 0.2 to 1.3 V, not at 1\.3\d+ V", " ".join(failures))


# SEARCH GRID
def design_with(specification, **changes):
    """The design with the whole search grid in [sizing], changed."""
    table = {**search.search_table(specification.design), **changes}
    return replace(specification.design, sizing={key: value for key, value in table.items() if value is not None},
                   search={})


def test_grid_of_design_file(sizing_inputs) -> None:
    specification, _, _ = sizing_inputs
    table = search.search_table(specification.design)
    choices = search.grid(specification.design)
    fixed = ("capacitance_scale", "load_taps", "source_branches")  # one list per candidate
    assert len(choices) == math.prod(len(value) for key, value in table.items()
                                     if isinstance(value, list) and key not in fixed)
    assert {(choice.load_taps, choice.source_branches) for choice in choices} == {
        (tuple(table["load_taps"]), tuple(table["source_branches"]))}
    assert {choice.mirror_current for choice in choices} == {value * 1e-6 for value in table["mirror_current"]}


@pytest.mark.parametrize("changes, message", [
    ({"output_swing": 0.3}, "unknown keys"),
    ({"rs": None}, "lacks"),
    ({"rs": [-900, 1000]}, "positive"),
    ({"rs": 0}, "positive"),
    ({"mirror_gm_id": "16"}, "positive"),
    ({"input_area": []}, "empty list"),
], ids=["unknown key", "missing rs", "negative rs", "zero rs", "text", "empty list"])
def test_grid_refuses_bad_sizing_table(sizing_inputs, changes: dict, message: str) -> None:
    specification, _, _ = sizing_inputs
    with pytest.raises(SpecError, match=message):
        search.grid(design_with(specification, **changes))


@pytest.mark.parametrize("scale", [
    pytest.param(0.5, id="number"),
    pytest.param([0.5, 0.5, 0.5], id="three codes"),
])
def test_grid_refuses_bad_capacitance_scale(sizing_inputs, scale) -> None:
    specification, _, _ = sizing_inputs
    with pytest.raises(SpecError):
        search.grid(design_with(specification, capacitance_scale=scale))


# BEST CANDIDATE
def candidate(score: float) -> search.Candidate:
    return search.Candidate(sizing.Choice(900, 26e-6, 16e-6, 1.5, 200, 16, 0.75), None, (), None, score)


@pytest.mark.parametrize("reverse", [False, True], ids=["low first", "high first"])
def test_best_takes_higher_score(reverse: bool) -> None:
    low, high = candidate(-0.5), candidate(0.2)
    assert search.best([high, low] if reverse else [low, high]) is high


def test_best_of_equal_scores_is_earlier() -> None:
    first, second = candidate(0.1), candidate(0.1)
    assert search.best([first, second]) is first
    assert search.best([second, first]) is second


@pytest.mark.parametrize("reverse", [False, True])
def test_best_of_equal_scores_takes_higher_tiebreak(reverse: bool) -> None:
    low, high = replace(candidate(-0.2), tiebreak=0.5), replace(candidate(-0.2), tiebreak=0.6)
    pair = [high, low] if reverse else [low, high]
    assert search.best(pair) is high


def test_best_of_nothing_is_refused() -> None:
    with pytest.raises(SizingError, match="no candidate"):
        search.best([])


# RECORDED SIZING
def test_read_missing_sizing(tmp_path: Path) -> None:
    with pytest.raises(SizingError, match="no sizing"):
        report.read(tmp_path / "pga2.json", KEY)


@pytest.mark.parametrize("name, message", [
    ("sizing_garbled.json", "garbled"),
    ("sizing_unknown_field.json", "garbled"),
    ("sizing_stale.json", "stale"),
])
def test_read_bad_sizing(name: str, message: str) -> None:
    with pytest.raises(SizingError, match=message):
        report.read(CASES / name, KEY)


@pytest.mark.parametrize("name", [
    "sizing_null_choice.json",
    "sizing_text_value.json",
])
def test_read_garbled_chosen_point(name: str) -> None:
    with pytest.raises(SizingError, match="garbled"):
        report.read(CASES / name, KEY)


def test_sizing_round_trip(tmp_path: Path) -> None:
    choice = replace(candidate(0.0).choice, capacitance_scale=(1.0, 1.0, 0.2, 0.2, 0.2), common_mode=0.55)
    path = tmp_path / "sizing" / "pga2.json"
    report.save(path, search.Candidate(choice, None, (), None, -0.25), KEY)
    assert report.read(path, KEY) == choice
    assert [item.name for item in path.parent.iterdir()] == ["pga2.json"]
    with pytest.raises(SizingError, match="stale"):
        report.read(path, "9d2e4b7a0c6f1835")


# PREDICTED ROWS
def prediction(limits, missing: str | None = None) -> Prediction:
    figures = {}
    for row in limits.rows:
        if row.name in report.ROWS_NOT_PREDICTED or row.name == missing:
            continue
        if row.minimum is not None and row.maximum is not None:
            value = (row.minimum + row.maximum) / 2
        else:
            value = row.minimum + 1 if row.minimum is not None else row.maximum - 1
        figures[row.name] = Figure(row.name, value, "tt_27", "18/18")
    return Prediction(figures, [], [], {})


def test_predicted_rows_cover_every_row(sizing_inputs) -> None:
    limits = sizing_inputs[0].limits
    rows = report.predicted_rows(prediction(limits), limits)
    assert [row[0] for row in rows] == [row.name for row in limits.rows]
    assert all(row[6].startswith("meets") or row[2] == "not predicted" for row in rows)


def test_predicted_rows_refuse_missing_figure(sizing_inputs) -> None:
    limits = sizing_inputs[0].limits
    with pytest.raises(SizingError, match="no figure for row noise"):
        report.predicted_rows(prediction(limits, missing="noise"), limits)


def test_resistors_follow_the_corner_temperature(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    limits = specification.limits
    stage = search.settle(typical_choice(specification.design), table_set, facts, limits.corners)
    operating = [model.operating(stage, table_set, facts, limits.corner(name)) for name in ("ss_m40", "tt_27", "ff_125")]
    for source in stage.resistors.resistors:
        values = [op.resistance[source.name] for op in operating]
        for op, value in zip(operating, values):
            assert value == pytest.approx(source.units * facts.resistance(op.corner, source.width, source.length)
                                          / source.strips)
        assert values[0] > 1.1 * values[1] > 1.1 * 1.1 * values[2]

    lines = report.resistance_table(stage, SimpleNamespace(operating=operating)).splitlines()
    sources = " | ".join(f"RS + Ron/2 at {gain} dB (Ohm)" for gain in sizing.GAINS)
    assert lines[0].startswith(f"| Corner | T (C) | S (V) | {sources} | RL at 18 dB (Ohm) |")
    for line, op in zip(lines[2:], operating):
        sources = [f"{op.resistance[f'RS{stage.resistors.branch(gain)}P']:.0f} + "
                   f"{model.source_switch_ohms(stage, op, gain) / 2:.0f}" for gain in sizing.GAINS]
        assert line.startswith(f"| {op.corner} | {op.temp:g} | {op.voltages['SP']:.3f} | " + " | ".join(sources) +
                               f" | {model.load_ohms(stage, op, 18):.0f} |")
