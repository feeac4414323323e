import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import cli, search, sizing
from mosaic_gain.model import Figure, Prediction
from mosaic_gain.sizing import SizingError
from mosaic_gain.spec import SpecError, load_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "pga2.toml"
CASES = Path(__file__).parent / "cases"


# THE POINT AND THE GRID
def test_design_file_holds_one_point_and_a_grid() -> None:
    design = load_design(DESIGN)
    point = search.point(design)
    choices = search.grid(design)

    assert point in choices
    assert len(choices) == math.prod(len(value) for value in design.search.values() if isinstance(value, list))
    assert point.input_current == pytest.approx(design.sizing["input_current"] * 1e-6)


def test_point_refuses_a_list_in_sizing() -> None:
    design = load_design(DESIGN)
    with pytest.raises(SpecError, match=r"\[sizing\] holds a list for rs, input_length; it holds one point"):
        search.point(replace(design, sizing={**design.sizing, "rs": [900, 1000], "input_length": [1.5, 2.0]}))


def test_point_takes_the_fixed_lists() -> None:
    design = load_design(DESIGN)
    point = search.point(replace(design, sizing={**design.sizing, "capacitance_scale": [0.2, 0.35, 0.5, 0.65, 0.8]}))
    assert point.capacitance_scale == (0.2, 0.35, 0.5, 0.65, 0.8)
    with pytest.raises(SpecError, match="capacitance_scale"):
        search.point(replace(design, sizing={**design.sizing, "capacitance_scale": [[0.2] * 5, [0.5] * 5]}))


def test_search_keys_take_the_place_of_sizing() -> None:
    design = load_design(DESIGN)
    design = replace(design, search={"rs": [800, 1200]})
    assert sorted(choice.rs for choice in search.grid(design)) == [800.0, 1200.0]
    assert search.point(design).rs == float(design.sizing["rs"])


def test_search_grid_names_its_table_in_errors() -> None:
    design = load_design(DESIGN)
    with pytest.raises(SpecError, match=r"\[search\] rs takes positive numbers"):
        search.grid(replace(design, search={"rs": [1000, -5]}))
    with pytest.raises(SpecError, match=r"\[search\] has unknown keys \['output_swing'\]"):
        search.grid(replace(design, search={"output_swing": [0.3]}))


def test_microamperes_become_amperes() -> None:
    choice = search.choice_of({"rs": 1000, "input_current": 26, "mirror_current": 16, "input_length": 1.5,
                               "input_area": 150, "mirror_gm_id": 20, "mirror_length": 0.75, "tail": 8})
    assert (choice.rs, choice.input_current, choice.mirror_current, choice.tail) == (1000.0, 26e-6, 16e-6, 8e-6)


# WRITING THE POINT
TEXT = """kit = "sky130"

[sizing]
rs = 1000
input_current = 26  # M1
capacitance_scale = [0.5, 0.5, 0.5, 0.5, 0.5]  # starting CS

[search]
rs = [900, 1000]
input_current = [26, 30]
"""


def test_write_point_keeps_comments_and_other_tables(tmp_path) -> None:
    path = tmp_path / "design.toml"
    path.write_text(TEXT)
    text = search.write_point(path, {"rs": 900, "input_current": 30}, "a note")

    assert text.splitlines()[2:7] == ["[sizing]", "# Point chosen by a note", "rs = 900", "input_current = 30  # M1",
                                      "capacitance_scale = [0.5, 0.5, 0.5, 0.5, 0.5]  # starting CS"]
    assert text.split("[search]")[1] == TEXT.split("[search]")[1]
    assert tomllib.loads(text)["sizing"] == {"rs": 900, "input_current": 30, "capacitance_scale": [0.5] * 5}


def test_write_point_replaces_its_old_note_and_adds_missing_keys(tmp_path) -> None:
    path = tmp_path / "design.toml"
    path.write_text(TEXT)
    path.write_text(search.write_point(path, {"rs": 900}, "first"))
    text = search.write_point(path, {"rs": 1100, "tail": 8.5}, "second")

    assert text.count(search.MARK) == 1
    assert "# Point chosen by second\n" in text
    assert tomllib.loads(text)["sizing"] == {"rs": 1100, "input_current": 26, "capacitance_scale": [0.5] * 5,
                                             "tail": 8.5}


@pytest.mark.parametrize("text, message", [
    ('kit = "sky130"\n[search]\nrs = [900]\n', "no \\[sizing\\] table"),
    ('[sizing]\nrs = [\n  900,\n]\n', "rs spans lines"),
], ids=["no sizing table", "multi-line value"])
def test_write_point_refused(tmp_path, text, message) -> None:
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=message):
        search.write_point(path, {"rs": 900}, "note")


@pytest.mark.parametrize("value", [True, "900", None])
def test_toml_value_refuses_what_is_not_a_number(value) -> None:
    with pytest.raises(SpecError, match="cannot write"):
        search.toml_value(value)


# SCREENING AND CHOOSING
def scored(score: float, reasons: tuple[str, ...] = ()) -> search.Candidate:
    return search.Candidate(sizing.Choice(900, 26e-6, 16e-6, 1.5, 200, 16, 0.75), None, reasons, None,
                            -math.inf if reasons else score)


def test_screen_prints_a_progress_line_by_count(monkeypatch) -> None:
    results = iter([scored(-0.5), scored(0, ("refused",)), scored(-0.2)] * 40)
    monkeypatch.setattr(search, "_screen", lambda choice: next(results))
    lines: list[str] = []
    screened = search.screen([None] * 120, None, None, None, 12.33, jobs=1, echo=lines.append)

    assert len(screened) == 120
    assert lines[0] == "search: 120 candidates on 1 processes"
    assert len(lines) == 1 + 60
    assert lines[1] == "  screened 2 of 120, 1 admitted, best score -0.500"
    assert lines[-1] == "  screened 120 of 120, 80 admitted, best score -0.200"


def test_screen_says_none_admitted_yet(monkeypatch) -> None:
    monkeypatch.setattr(search, "_screen", lambda choice: scored(0, ("refused",)))
    lines: list[str] = []
    search.screen([None] * 3, None, None, None, 12.33, jobs=1, echo=lines.append)
    assert lines[-1] == "  screened 3 of 3, 0 admitted, best score none yet"


@pytest.mark.parametrize("scores", [(-0.4, -0.1), (-0.1, -0.4)])
def test_choose_takes_the_best_admitted_in_both_orders(scores) -> None:
    candidates = [scored(scores[0]), scored(5.0, ("refused",)), scored(scores[1])]
    assert search.choose(candidates).score == -0.1


def test_choose_refuses_when_all_are_refused() -> None:
    with pytest.raises(SizingError, match="every candidate is refused; first reasons: gm-boost"):
        search.choose([scored(0, ("gm-boost at ff_125",)), scored(0, ("saturation of M1",))])


# COMMANDS
def test_search_command_needs_a_search_table(tmp_path, capsys) -> None:
    design = tmp_path / "pga2.toml"
    text = DESIGN.read_text()
    design.write_text(text[:text.index("# SEARCH")].replace('limits = "../signoff/',
                                                              f'limits = "{ROOT}/signoff/'))
    assert cli.main(["--design", str(design), "--build", str(tmp_path / "build"), "search"]) == 2
    assert "no [search] table, so there is nothing to search" in capsys.readouterr().err


def test_size_point_refused(sizing_inputs) -> None:
    specification, table_set, facts = sizing_inputs
    choice = replace(search.point(specification.design), input_current=2e-6)
    with pytest.raises(SizingError, match="the point of \\[sizing\\] is refused"):
        search.size_point(choice, table_set, facts, specification.limits,
                          specification.design.band.upper_edge_mhz, echo=lambda text: None)


def test_chosen_by_reads_the_note(tmp_path) -> None:
    path = tmp_path / "design.toml"
    path.write_text(TEXT)
    assert cli.chosen_by(path).startswith("no search")
    path.write_text(search.write_point(path, {"rs": 900}, "`make search` from commit abc"))
    assert cli.chosen_by(path) == "`make search` from commit abc"


# THE FRONT
def predicted(noise: float, bandwidth: float, supply: float, reasons: tuple[str, ...] = ()) -> search.Candidate:
    figures = {"noise": Figure("noise", noise, "ss_125", "18/18"),
               "bandwidth": Figure("bandwidth", bandwidth, "ss_125", "18/18"),
               "supply_current": Figure("supply_current", supply, "ff_125", "all")}
    return replace(scored(-1.0, reasons), prediction=Prediction(figures, [], [], {}))


@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_what_nothing_beats_in_both_orders(order) -> None:
    low_noise = predicted(14.0, 30.0, 149.0)
    fast = predicted(19.0, 60.0, 150.0)
    beaten = predicted(16.0, 29.0, 140.0)  # noisier and slower than low_noise
    middle = predicted(16.5, 45.0, 120.0)
    candidates = [low_noise, fast, beaten, middle][::order]

    assert search.front(candidates, 150.0) == [low_noise, middle, fast]


def test_front_leaves_out_refused_and_over_current() -> None:
    over = predicted(10.0, 90.0, 150.1)
    refused = predicted(9.0, 95.0, 100.0, ("gm-boost at ff_125",))
    kept = predicted(18.0, 40.0, 149.9)
    assert search.front([over, refused, kept], 150.0) == [kept]


def test_front_refuses_a_prediction_without_noise() -> None:
    candidate = predicted(14.0, 30.0, 140.0)
    del candidate.prediction.figures["noise"]
    with pytest.raises(SizingError, match="has no noise, which the front needs"):
        search.front([candidate], 150.0)


# THE SHORTLIST
def test_shortlist_takes_the_best_and_the_front_once_in_grid_order() -> None:
    low_noise = predicted(14.0, 30.0, 149.0)
    best = replace(predicted(19.0, 60.0, 160.0), score=-0.1)
    second = replace(predicted(19.5, 50.0, 170.0), score=-0.2)
    third = replace(predicted(20.0, 40.0, 170.0), score=-0.3)
    refused = predicted(10.0, 90.0, 100.0, ("gm-boost at ff_125",))
    screened = [third, low_noise, refused, second, best]

    assert search.shortlist(screened, 150.0, count=2) == [low_noise, second, best]
    assert search.shortlist(screened, 150.0, count=5) == [third, low_noise, second, best]


def test_tune_all_keeps_the_order(monkeypatch) -> None:
    monkeypatch.setattr(search, "_tune", lambda candidate: replace(candidate, score=candidate.score + 1))
    lines: list[str] = []
    tuned = search.tune_all([scored(-0.5), scored(-0.2)], None, None, None, 12.33, jobs=1, echo=lines.append)
    assert [candidate.score for candidate in tuned] == [0.5, 0.8]
    assert lines[-1] == "  tuned 2 of 2, score 0.800"


# CS SIZING
class Rows:
    """Stand-in limits: the rows are only handed to margin, which the tests replace."""
    def row(self, name):
        return name


def tuned_scale(monkeypatch, figures_by_scale: dict[float, dict[str, float]]) -> tuple[float, list[str]]:
    """The scale that tune_capacitors chooses where the model gives these figures (missing rows at 0.5)."""
    judged = []

    def evaluate(choice, tables, facts, limits, band_edge, gains=search.SCREEN_GAINS, next_gains=search.NEXT_GAINS,
                 per_decade=15):
        scale = choice.capacitance_scale[0]
        judged.append((gains, next_gains))
        values = {name: 0.5 for name in search.RESPONSE_ROWS} | figures_by_scale.get(scale, {})
        figures = {name: Figure(name, value, "tt_27", "18/18") for name, value in values.items()}
        return search.Candidate(choice, None, (), Prediction(figures, [], [], {}), 0.0)

    monkeypatch.setattr(search, "evaluate", evaluate)
    monkeypatch.setattr(search, "margin", lambda figure, row: min(figure.value, 1.0 - figure.value))
    lines: list[str] = []
    chosen = search.tune_capacitors(scored(0.0), None, None, Rows(), 12.33, echo=lines.append)
    assert all(pair == (sizing.GAINS, sizing.GAINS) for pair in judged[:-1])
    return chosen.choice.capacitance_scale, lines


@pytest.mark.parametrize("low, high, chosen", [(0.05, 1.0, 0.05), (1.0, 0.05, 1.0)])
def test_cs_scale_meets_most_rows_before_margin(monkeypatch, low, high, chosen) -> None:
    """Both scales miss the bandwidth; one meets peaking, the other misses it but has the better least margin, which
    the count of rows met overrules."""
    figures = {low: {"bandwidth": -0.3}, high: {"bandwidth": -0.1, "peaking": -0.05}}
    figures |= {scale: {"bandwidth": -0.5, "peaking": -0.5} for scale in search.CAPACITANCE_SCALES
                if scale not in (low, high)}
    scales, lines = tuned_scale(monkeypatch, figures)
    assert scales == (chosen,) * len(sizing.GAINS)
    assert lines[-1] == f"  CS at every code: {chosen:g} of the cancelling value"


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_cs_scale_takes_the_best_least_margin_among_equal_counts(monkeypatch, first, second) -> None:
    figures = {scale: {"peaking": -0.3} for scale in search.CAPACITANCE_SCALES}
    figures[first] = {"peaking": -0.1}
    figures[second] = {"peaking": -0.2}
    scales, _ = tuned_scale(monkeypatch, figures)
    assert scales == (first,) * len(sizing.GAINS)
