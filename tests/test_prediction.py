import shutil
from pathlib import Path

import pytest

from mosaic_gain import cli, prediction, report, search
from mosaic_gain.prediction import QUANTITIES, BenchLog, Comparison, PredictionError, compare, largest, read_log
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
AC_PAIRS = ((0, 0), (4, 3), (4, 4))
NOISE_PAIRS = ((4, 0), (4, 4))
QUANTITY = {quantity.name: quantity for quantity in QUANTITIES}


@pytest.fixture(scope="module")
def corners():
    return {item.name: item for item in load_specification(ROOT / "designs" / "pga2.toml").limits.corners}


def good_logs(corners) -> dict[tuple[str, str], BenchLog]:
    return {("ac", "tt_27"): read_log(CASES / "prediction_ac_good.txt", "ac", corners["tt_27"], AC_PAIRS),
            ("noise", "tt_27"): read_log(CASES / "prediction_noise_good.txt", "noise", corners["tt_27"], NOISE_PAIRS)}


def figures_at(logs, changes: dict[tuple[str, int, int], float] | None = None) -> dict:
    """The model's figures equal to the bench's, but for the changed ones (quantity, code, load): value."""
    figures = {}
    for quantity in QUANTITIES:
        for pair, block in logs[(quantity.bench, "tt_27")].blocks.items():
            figures[(quantity.name, "tt_27", *pair)] = block[quantity.figure]
    for (name, code, load), value in (changes or {}).items():
        figures[(name, "tt_27", code, load)] = value
    return figures


def found(comparisons, name: str, code: int, load: int) -> Comparison:
    return next(item for item in comparisons if (item.quantity.name, item.code, item.load) == (name, code, load))


# READING
def test_good_logs_read(corners) -> None:
    logs = good_logs(corners)
    ac, noise = logs[("ac", "tt_27")], logs[("noise", "tt_27")]

    assert set(ac.blocks) == set(AC_PAIRS)
    assert ac.blocks[(0, 0)]["gain_db"] == pytest.approx(2.337841)
    assert ac.blocks[(4, 3)]["gain_error_db"] == pytest.approx(0.097)
    # The measure 'bw' just above holds the same bandwidth in Hz; only the named figure is read.
    assert ac.blocks[(0, 0)]["bw_mhz"] == pytest.approx(127.3163)
    assert ac.blocks[(4, 4)]["peaking_db"] == pytest.approx(1.82116)
    assert noise.blocks[(4, 4)] == {"vn_in_nv": pytest.approx(15.284355631), "vn_out_nv": pytest.approx(122.77789857)}


def test_missing_log(corners) -> None:
    with pytest.raises(PredictionError, match="no log of the ac bench at tt_27"):
        read_log(CASES / "prediction_ac_absent.txt", "ac", corners["tt_27"], AC_PAIRS)


def test_finding_logs(corners, tmp_path) -> None:
    first, second, empty = tmp_path / "first", tmp_path / "second", tmp_path / "empty"
    for folder in (first, second):
        (folder / "ac" / "tt_27").mkdir(parents=True)
        shutil.copy(CASES / "prediction_ac_good.txt", folder / "ac" / "tt_27" / prediction.LOG)
    empty.mkdir()

    assert prediction.find_log([first, empty], "ac", "tt_27") == first / "ac" / "tt_27" / prediction.LOG
    with pytest.raises(PredictionError, match="no log of the noise bench at tt_27"):
        prediction.find_log([first], "noise", "tt_27")
    with pytest.raises(PredictionError, match="more than one log of the ac bench"):
        prediction.find_log([first, second], "ac", "tt_27")
    with pytest.raises(PredictionError, match="no such folder"):
        prediction.find_log([tmp_path / "nowhere"], "ac", "tt_27")


def test_missing_pair(corners) -> None:
    with pytest.raises(PredictionError, match="no figures for code 2, load stage code 2"):
        read_log(CASES / "prediction_ac_good.txt", "ac", corners["tt_27"], (*AC_PAIRS, (2, 2)))


def test_pair_not_compared(corners) -> None:
    with pytest.raises(PredictionError, match="code 4, load stage code 3 is not a pair"):
        read_log(CASES / "prediction_ac_good.txt", "ac", corners["tt_27"], ((0, 0), (4, 4)))


@pytest.mark.parametrize("case, message", [
    ("missing_figure", "code 4, load stage code 3 has no bw_mhz"),
    ("garbled", r"line 60: gain_db = '1.80996900O0e\+01' is not a number"),
    ("nan", "bw_mhz is nan, not a finite number"),
    ("repeated", "code 4, load stage code 3 comes a second time"),
    ("stray", "bw_mhz stands outside any code block"),
    ("no_title", "does not end in the name of a corner"),
    ("temperature", "an analysis ran at -40 C, not at the 27 C of tt_27"),
])
def test_bad_log_fails(corners, case, message) -> None:
    with pytest.raises(PredictionError, match=message):
        read_log(CASES / f"prediction_ac_{case}.txt", "ac", corners["tt_27"], AC_PAIRS)


@pytest.mark.parametrize("name", ["tt_27", "ss_125", "ff_m40", "tt_m40"])
def test_log_of_another_corner(corners, name) -> None:
    with pytest.raises(PredictionError, match=f"the log is of a run at ss_m40, not of corner {name}"):
        read_log(CASES / "prediction_ac_ss_m40.txt", "ac", corners[name], AC_PAIRS)


def test_log_of_its_own_corner(corners) -> None:
    log = read_log(CASES / "prediction_ac_ss_m40.txt", "ac", corners["ss_m40"], AC_PAIRS)
    assert log.blocks[(4, 4)]["gain_error_db"] == pytest.approx(-0.24407)


# COMPARISON
@pytest.mark.parametrize("offset, miss", [(0.21, True), (0.19, False), (-0.21, True), (-0.19, False)])
def test_gain_tolerance(corners, offset, miss) -> None:
    logs = good_logs(corners)
    comparisons = compare(figures_at(logs, {("gain", 0, 0): 2.337841 + offset}), logs, ["tt_27"])
    item = found(comparisons, "gain", 0, 0)

    assert item.error == pytest.approx(offset)
    assert item.miss is miss
    assert not any(other.miss for other in comparisons if other is not item)


@pytest.mark.parametrize("name, code, load, simulated", [("bandwidth", 4, 3, 67.8909), ("noise", 4, 0, 15.278265679)])
@pytest.mark.parametrize("ratio, miss", [(1.101, True), (1.099, False), (0.899, True), (0.901, False)])
def test_relative_tolerance(corners, name, code, load, simulated, ratio, miss) -> None:
    logs = good_logs(corners)
    comparisons = compare(figures_at(logs, {(name, code, load): simulated * ratio}), logs, ["tt_27"])
    item = found(comparisons, name, code, load)

    assert item.error == pytest.approx(ratio - 1)
    assert item.miss is miss


def test_every_pair_compared(corners) -> None:
    comparisons = compare(figures_at(good_logs(corners)), good_logs(corners), ["tt_27"])
    expected = [(name, *pair) for name in ("gain", "bandwidth") for pair in AC_PAIRS]
    expected += [("noise", *pair) for pair in NOISE_PAIRS]

    assert sorted((item.quantity.name, item.code, item.load) for item in comparisons) == sorted(expected)
    assert not any(item.miss for item in comparisons)


def test_missing_model_figure(corners) -> None:
    logs = good_logs(corners)
    figures = figures_at(logs)
    del figures[("bandwidth", "tt_27", 4, 4)]
    with pytest.raises(PredictionError, match="the model has no bandwidth at tt_27, code 4, load stage code 4"):
        compare(figures, logs, ["tt_27"])


def test_missing_bench_log(corners) -> None:
    logs = good_logs(corners)
    del logs[("noise", "tt_27")]
    with pytest.raises(PredictionError, match="no log of the noise bench at tt_27"):
        compare(figures_at(good_logs(corners)), logs, ["tt_27"])


def test_zero_simulated_bandwidth(corners) -> None:
    logs = good_logs(corners)
    zero = {pair: dict(block, bw_mhz=0.0) for pair, block in logs[("ac", "tt_27")].blocks.items()}
    logs[("ac", "tt_27")] = BenchLog("ac", "tt_27", Path("zero.log"), zero)
    with pytest.raises(PredictionError, match="leaves no relative error"):
        compare(figures_at(good_logs(corners)), logs, ["tt_27"])


@pytest.mark.parametrize("errors, expected", [((0.30, -0.12), 0.30), ((-0.12, 0.30), 0.30), ((-0.30, 0.12), -0.30),
                                               ((0.12, -0.30), -0.30)])
def test_largest_error_in_either_order(errors, expected) -> None:
    relative = [Comparison(QUANTITY["bandwidth"], "tt_27", 4, load, 100 * (1 + error), 100.0)
                for load, error in enumerate(errors)]
    assert largest(relative, "bandwidth").error == pytest.approx(expected)
    difference = [Comparison(QUANTITY["gain"], "tt_27", 0, load, 2 + error, 2.0) for load, error in enumerate(errors)]
    assert largest(difference, "gain").error == pytest.approx(expected)
    with pytest.raises(PredictionError, match="no comparison of noise"):
        largest(relative, "noise")


def test_report_lists_misses(corners) -> None:
    logs = good_logs(corners)
    text = prediction.report(compare(figures_at(logs, {("bandwidth", 4, 3): 50.0}), logs, ["tt_27"]))
    lines = {line.split("|")[2].strip(): line for line in text.splitlines() if line.startswith("| tt_27")}

    assert lines["18/14"].rstrip(" |").endswith("miss: bandwidth")
    assert "-26.4%" in lines["18/14"]
    assert lines["18/18"].rstrip(" |").endswith("ok")
    assert lines["2/2"].rstrip(" |").endswith("ok")
    summary = next(line for line in text.splitlines() if line.startswith("| bandwidth"))
    assert [cell.strip() for cell in summary.split("|")[1:-1]] == ["bandwidth (MHz)", "10%", "3", "1", "-26.4%",
                                                                   "tt_27", "18/14"]


def test_document_says_how_it_was_made(corners) -> None:
    text = prediction.document("body\n", "mosaic-gain compare --doc doc/prediction.md", "commit abc1234",
                               good_logs(corners))
    assert text.startswith("# PGA2 model against the benches\n\nThis file is generated by `mosaic-gain compare --doc "
                           "doc/prediction.md` from commit abc1234.")
    assert "prediction_noise_good.txt" in text


def test_command_fails_without_logs(tmp_path, capsys) -> None:
    status = cli.main(["--design", str(ROOT / "designs" / "pga2.toml"), "--build", str(ROOT / "build"), "compare",
                       "--logs", str(tmp_path)])
    assert status != 0
    assert "no log of the ac bench at tt_27" in capsys.readouterr().err


# MODEL AGAINST THE BENCH
@pytest.fixture(scope="module")
def model_at_tt(sizing_inputs, corners):
    """The model's figures of the recorded sizing at tt_27, DUT and load stage both at 18 dB."""
    specification, table_set, facts = sizing_inputs
    key = cli.sizing_key(ROOT / "designs" / "pga2.toml", specification, facts)
    choice = report.read(ROOT / "build" / "sizing" / "pga2.json", key)
    stage = search.settle(choice, table_set, facts, specification.limits.corners)
    return prediction.predicted(stage, table_set, facts, specification, [corners["tt_27"]], gains=(18,),
                                next_gains=(18,))


def model_against_bench(model_at_tt, corners, name: str) -> Comparison:
    logs = good_logs(corners)
    quantity = QUANTITY[name]
    simulated = logs[(quantity.bench, "tt_27")].blocks[(4, 4)][quantity.figure]
    item = Comparison(quantity, "tt_27", 4, 4, model_at_tt[(name, "tt_27", 4, 4)], simulated)
    print(f"{name} at 18/18 dB, tt_27: model {item.predicted:.4g}, bench {item.simulated:.4g}, error {item.error:+.4g}")
    return item


def test_model_gain_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "gain")
    assert not item.miss


@pytest.mark.xfail(strict=True, reason="the model's bandwidth at 18/18 dB, tt_27, is 49.5 MHz against the bench's "
                                       "67.6 MHz, 27% low")
def test_model_bandwidth_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "bandwidth")
    assert not item.miss


def test_model_noise_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "noise")
    assert not item.miss
