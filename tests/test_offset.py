import math
import statistics
from pathlib import Path

import pytest

from mosaic_gain import cli, offset, prediction
from mosaic_gain.offset import Comparison, OffsetError, Samples
from mosaic_gain.sizing import GAINS
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
COUNT = 40
TITLE = {corner: f"Circuit: * pga2 offset bench: input-referred offset at the 18 db code and at the code with the "
                 f"largest rs, one mismatch sample a run at {corner}"
         for corner in ("tt_27", "tt_125", "ss_m40")}
TEMPERATURE = {"tt_27": 27, "tt_125": 125, "ss_m40": -40}


@pytest.fixture(scope="module")
def corners():
    return {item.name: item for item in load_specification(ROOT / "designs" / "pga2.toml").limits.corners}


def spread(count: int = COUNT, sigma: float = 2.0, mean: float = 0.0) -> list[float]:
    """count values of exactly the given mean and sample sigma."""
    raw = [math.sin(1.7 * number) + 0.3 * math.cos(5.1 * number) for number in range(count)]
    centre, scale = statistics.fmean(raw), statistics.stdev(raw)
    return [mean + sigma * (value - centre) / scale for value in raw]


def sample_log(value: str, corner: str = "tt_27") -> str:
    """A log of the bench as it prints now: the 18 dB code's offset as vos_18db_mv, then the 2 dB code's as vos_mv
    (here the same value plus 1 mV)."""
    try:
        other = f"{float(value) + 1:.9e}"
    except ValueError:
        other = "1.0e+00"
    return (f"\n{TITLE[corner]}\n\nDoing analysis at TEMP = {TEMPERATURE[corner]:.6f} and TNOM = 27.000000\n\n"
            f"code 4, load stage code 4\nvos_18db_mv = {value}\ndc_gain_db = 1.8e+01\noutput_offset_mv = 1.0e+01\n"
            f"code 0, load stage code 4\nvos_mv = {other}\ndc_gain_db = 2.0e+00\noutput_offset_mv = 1.0e+00\n")


def write_samples(folder: Path, values, corner: str = "tt_27") -> Path:
    for number, value in enumerate(values, 1):
        path = folder / "offset" / f"{corner}_sample_{number}" / prediction.LOG
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sample_log(value if isinstance(value, str) else f"{value:.9e}", corner))
    return folder


# READING
def test_samples_read_in_order_with_their_statistics(tmp_path, corners) -> None:
    values = spread(mean=0.5)
    samples = offset.read_samples(write_samples(tmp_path, values), corners["tt_27"], COUNT)

    assert samples.values == pytest.approx(values, rel=1e-8)
    assert samples.mean == pytest.approx(0.5)
    assert samples.sigma == pytest.approx(2.0)
    assert samples.three_sigma == pytest.approx(6.0)
    assert samples.row_figure == pytest.approx(6.5)


def test_each_code_is_read_by_its_own_figure(tmp_path, corners) -> None:
    values = spread(mean=0.5)
    write_samples(tmp_path, values)

    at_2db = offset.read_samples(tmp_path, corners["tt_27"], COUNT, offset.FIGURES[2])
    at_18db = offset.read_samples(tmp_path, corners["tt_27"], COUNT)

    assert offset.FIGURES == {2: "vos_mv", 18: "vos_18db_mv"}
    assert at_18db.values == pytest.approx(values, rel=1e-8)
    assert at_2db.values == pytest.approx([value + 1 for value in values], abs=1e-8)


def test_sigma_has_n_less_one_in_the_denominator() -> None:
    samples = Samples("tt_27", (1.0, -1.0), Path("."))

    assert samples.sigma == pytest.approx(math.sqrt(2))


@pytest.mark.parametrize("mean, figure", [(0.5, 6.5), (-0.5, -6.5)])
def test_row_figure_is_the_side_further_from_zero(mean, figure) -> None:
    samples = Samples("tt_27", tuple(spread(mean=mean)), Path("."))

    assert samples.row_figure == pytest.approx(figure)


def test_missing_sample_fails(tmp_path, corners) -> None:
    write_samples(tmp_path, spread())
    (tmp_path / "offset" / "tt_27_sample_17" / prediction.LOG).unlink()

    with pytest.raises(OffsetError, match="sample_17.*no log"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


def test_missing_sample_folder_fails(tmp_path, corners) -> None:
    write_samples(tmp_path, spread(COUNT - 1))

    with pytest.raises(OffsetError, match="not 1 to 40; missing 40"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


def test_extra_sample_fails(tmp_path, corners) -> None:
    write_samples(tmp_path, spread(COUNT + 1))

    with pytest.raises(OffsetError, match="not asked for 41"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


@pytest.mark.parametrize("value, message", [("nan", "not a finite number"), ("-1.2.3", "is not a number")])
def test_garbled_value_fails(tmp_path, corners, value, message) -> None:
    values: list = spread()
    values[3] = value
    write_samples(tmp_path, values)

    with pytest.raises(OffsetError, match=message):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


def test_log_without_figure_fails(tmp_path, corners) -> None:
    write_samples(tmp_path, spread())
    path = tmp_path / "offset" / "tt_27_sample_2" / prediction.LOG
    path.write_text(path.read_text().replace("vos_18db_mv", "vos"))

    with pytest.raises(OffsetError, match="0 lines of vos_18db_mv"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


def test_log_of_another_corner_fails(tmp_path, corners) -> None:
    write_samples(tmp_path, spread(), corner="tt_125")
    (tmp_path / "offset" / "tt_125_sample_1").rename(tmp_path / "offset" / "tt_27_sample_1")
    for number in range(2, COUNT + 1):
        (tmp_path / "offset" / f"tt_125_sample_{number}").rename(tmp_path / "offset" / f"tt_27_sample_{number}")

    with pytest.raises(OffsetError, match="not of corner tt_27"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)


def test_no_offset_folder_fails(tmp_path, corners) -> None:
    with pytest.raises(OffsetError, match="no folder of offset logs"):
        offset.read_samples(tmp_path, corners["tt_27"], COUNT)
    with pytest.raises(OffsetError, match="no folder of offset logs"):
        offset.sampled_corners(tmp_path, corners.values())


def test_one_folder_of_samples_is_found(tmp_path) -> None:
    (tmp_path / "first").mkdir()
    write_samples(tmp_path / "second", spread(3))

    assert offset.find_folder([tmp_path / "first", tmp_path / "second"]) == tmp_path / "second"


def test_samples_in_two_folders_or_none_fail(tmp_path) -> None:
    write_samples(tmp_path / "first", spread(3))
    write_samples(tmp_path / "second", spread(3))

    with pytest.raises(OffsetError, match="more than one folder"):
        offset.find_folder([tmp_path / "first", tmp_path / "second"])
    with pytest.raises(OffsetError, match="no folder of offset logs"):
        offset.find_folder([tmp_path / "absent"])


def test_sampled_corners_in_the_specification_order(tmp_path, corners) -> None:
    write_samples(tmp_path, spread(3), corner="tt_125")
    write_samples(tmp_path, spread(3), corner="tt_27")

    assert [corner.name for corner in offset.sampled_corners(tmp_path, corners.values())] == ["tt_27", "tt_125"]


def test_samples_at_an_unknown_corner_fail(tmp_path, corners) -> None:
    (tmp_path / "offset" / "nokit_27_sample_1").mkdir(parents=True)

    with pytest.raises(OffsetError, match="nokit_27, which is no corner"):
        offset.sampled_corners(tmp_path, corners.values())


# COMPARISON
def samples_of(sigma: float, corner: str = "tt_27") -> Samples:
    return Samples(corner, tuple(spread(sigma=sigma)), Path("."))


@pytest.mark.parametrize("predicted, miss", [(7.79, False), (7.81, True), (4.21, False), (4.19, True)])
def test_tolerance_just_inside_and_past_on_both_sides(predicted, miss) -> None:
    comparison = offset.compare({"tt_27": predicted}, [samples_of(2.0)])[0]  # bench 3 sigma 6 mV

    assert comparison.miss is miss


@pytest.mark.parametrize("predicted", [21.0, 39.0])
def test_error_of_exactly_the_tolerance_is_no_miss(predicted) -> None:
    """Samples -10, 0 and 10 mV have a sigma of exactly 10 mV (200 / 2 = 100 under the root), so the bench's
    3 sigma is exactly 30.0 mV. Against 21.0 and 39.0 mV the differences -9.0 and 9.0 are exact, and -9.0 / 30.0
    and 9.0 / 30.0 round to the doubles nearest -0.3 and 0.3, the very double of TOLERANCE = 0.30, so the
    error lies exactly on the tolerance, which is still within it."""
    samples = Samples("tt_27", (-10.0, 0.0, 10.0), Path("."))
    comparison = offset.compare({"tt_27": predicted}, [samples])[0]

    assert samples.three_sigma == 30.0
    assert abs(comparison.error) == offset.TOLERANCE == 0.30
    assert not comparison.miss


def test_error_is_over_the_bench(tmp_path) -> None:
    comparison = offset.compare({"tt_27": 9.0}, [samples_of(2.0)])[0]

    assert comparison.error == pytest.approx(0.5)


@pytest.mark.parametrize("errors", [(0.1, -0.4), (-0.4, 0.1)])
def test_largest_error_in_both_orders(errors) -> None:
    comparisons = [Comparison(name, 6.0 * (1 + error), samples_of(2.0, name)) for name, error in
                   zip(("tt_27", "tt_125"), errors)]

    assert offset.largest(comparisons).error == pytest.approx(-0.4)


def test_model_without_the_corner_fails() -> None:
    with pytest.raises(OffsetError, match="no offset at tt_125"):
        offset.compare({"tt_27": 6.0}, [samples_of(2.0, "tt_125")])


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1.0])
def test_model_figure_not_positive_fails(value) -> None:
    with pytest.raises(OffsetError, match="not a positive number"):
        offset.compare({"tt_27": value}, [samples_of(2.0)])


def test_samples_without_spread_fail() -> None:
    with pytest.raises(OffsetError, match="do not spread"):
        offset.compare({"tt_27": 6.0}, [Samples("tt_27", (1.0, 1.0, 1.0), Path("."))])


def test_nothing_to_compare_fails() -> None:
    with pytest.raises(OffsetError, match="no offset samples"):
        offset.compare({"tt_27": 6.0}, [])


def test_report_lists_a_miss() -> None:
    text = offset.report(offset.compare({"tt_27": 9.0}, [samples_of(2.0)]))

    assert "| tt_27" in text and "+50.0%" in text and "miss" in text


# MODEL
def test_model_offset_against_hand_sum_of_the_input_pair(sizing_inputs) -> None:
    """The pair alone gives sqrt(2) sigma(Vth) of M1 at the input, so the model's figure must lie above it and,
    since M1 dominates, within twice it."""
    specification, table_set, facts = sizing_inputs
    stage, *_ = cli.sized_stage(ROOT / "designs" / "pga2.toml", ROOT / "build")
    corner = next(item for item in specification.limits.corners if item.name == "tt_27")
    device = next(item for item in stage.devices if item.name == "M1P")
    pair = 3 * math.sqrt(2) * facts.mismatch(device.model).sigma_vth(device.width, device.length) * 1e3

    figure = offset.predicted(stage, table_set, facts, [corner])["tt_27"]

    assert pair < figure < 2 * pair


# MODEL AGAINST THE BENCH
CASE = Path(__file__).resolve().parent / "cases" / "offset_samples_tt_27.txt"


COMMITTED_FIGURE = "vos_18db_mv"  # the extract is of the CI sizing's signoff run, before the partition with RS switched


def committed_samples(folder: Path) -> Path:
    """The folder tree of signoff's offset logs, laid out from the committed extract of the 40 logs at tt_27
    (title, temperature and figure lines of each, under a '# sample N' line)."""
    blocks = CASE.read_text().split("# sample ")[1:]
    for block in blocks:
        number, text = block.split("\n", 1)
        path = folder / "offset" / f"tt_27_sample_{int(number)}" / prediction.LOG
        path.parent.mkdir(parents=True)
        path.write_text(text)
    return folder


def test_committed_samples_read(tmp_path, corners) -> None:
    samples = offset.read_samples(committed_samples(tmp_path), corners["tt_27"], COUNT, COMMITTED_FIGURE)

    assert len(samples.values) == COUNT
    assert samples.row_figure == pytest.approx(6.8544, abs=1e-3)  # signoff printed 6.854443 mV at tt_27


def test_model_offset_against_bench(tmp_path, sizing_inputs, corners) -> None:
    specification, table_set, facts = sizing_inputs
    stage, *_ = cli.sized_stage(ROOT / "designs" / "pga2.toml", ROOT / "build")
    samples = offset.read_samples(committed_samples(tmp_path), corners["tt_27"], COUNT, COMMITTED_FIGURE)
    item = offset.compare(offset.predicted(stage, table_set, facts, [corners["tt_27"]]), [samples])[0]
    print(f"offset at tt_27: model {item.predicted:.4g} mV, bench {samples.three_sigma:.4g} mV, "
          f"error {item.error:+.3g}")
    assert not item.miss


# ROW AT EACH CODE
@pytest.mark.parametrize("step, miss", [(-1e-6, False), (1e-6, True)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_offset_row_just_inside_and_past(step, miss, sign) -> None:
    mean = sign * (5.0 - 3 * math.sqrt(2.0) + step)  # two samples 1 mV either side: sigma sqrt(2) mV
    samples = Samples("tt_27", (mean - 1.0, mean + 1.0), Path("."))
    comparison = offset.compare({"tt_27": 4.0}, [samples], GAINS[0], 5.0)[0]
    assert comparison.row_miss is miss
    assert comparison.gain == GAINS[0]


def test_offset_row_without_a_limit_judges_nothing() -> None:
    comparison = offset.compare({"tt_27": 4.0}, [samples_of(2.0)])[0]
    assert not comparison.row_miss


def test_report_names_the_code_and_the_row_verdict() -> None:
    comparisons = (offset.compare({"tt_27": 3.0}, [samples_of(1.0)], GAINS[-1], 5.0)
                   + offset.compare({"tt_27": 20.0}, [samples_of(6.0)], GAINS[0], 5.0))
    text = offset.report(comparisons)
    assert "at 18 and 2 dB" in text
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in text.splitlines() if "tt_27" in line
            and line.startswith("|")]
    assert [(row[0], row[7]) for row in rows] == [("18", "meets"), ("2", "miss")]


def test_model_at_a_code_the_bench_does_not_measure_fails() -> None:
    with pytest.raises(OffsetError, match="not at 10 dB"):
        offset.predicted(None, None, None, [], 10)
