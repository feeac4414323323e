import shutil
from pathlib import Path

import pytest

from mosaic_gain import cli, prediction, report, search
from mosaic_gain.model import Figure
from mosaic_gain.prediction import QUANTITIES, BenchLog, Comparison, PredictionError, compare, largest, read_log
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
AC_PAIRS = ((0, 0), (4, 3), (4, 4))
NOISE_PAIRS = ((4, 0), (4, 4))
SHORT_FORM = tuple((code, 0) for code in range(5))  # the stb pairs that signoff runs
QUANTITY = {quantity.name: quantity for quantity in QUANTITIES}
RESPONSE_TABLE = "Gain at 4 MHz in dB, noise at 4 MHz in nV/rtHz referred to the input, codes as DUT/load stage"
MARGIN_TABLE = "Local-loop phase margin at one pair per code, the DUT and the load stage at the same code"


@pytest.fixture(scope="module")
def corners():
    return {item.name: item for item in load_specification(ROOT / "designs" / "pga2.toml").limits.corners}


def read_stb(corners, case: str = "good", run: str = "tt_27", corner: str = "tt_27") -> BenchLog:
    return read_log(CASES / f"prediction_stb_{case}.txt", "stb", corners[corner],
                    run=CASES / f"prediction_stb_run_{run}.txt")


def good_logs(corners) -> dict[tuple[str, str], BenchLog]:
    return {("ac", "tt_27"): read_log(CASES / "prediction_ac_good.txt", "ac", corners["tt_27"], AC_PAIRS),
            ("noise", "tt_27"): read_log(CASES / "prediction_noise_good.txt", "noise", corners["tt_27"], NOISE_PAIRS),
            ("stb", "tt_27"): read_stb(corners)}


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


def table_under(text: str, heading: str) -> dict[str, list[str]]:
    """The cells of each row of the table below a heading of the report, by the row's codes."""
    lines = text.splitlines()
    rows = {}
    for line in lines[lines.index(heading) + 4:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        rows[cells[1]] = cells
    return rows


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


RESET_TITLE = ("* pga2 ac bench: gain, bandwidth, flatness and peaking at every code against every code of the load "
               "stage at tt_27")


def test_title_printed_again_by_a_reset_is_one_title(corners) -> None:
    """The sized log holds the title three times, twice after ngspice's line of a reset."""
    assert (CASES / "prediction_ac_sized.txt").read_text().count("Circuit: ") == 3

    log = read_log(CASES / "prediction_ac_sized.txt", "ac", corners["tt_27"], ((4, 4),))
    assert set(log.blocks) == {(4, 4)}


@pytest.mark.parametrize("edit, count", [
    (lambda text: text.replace(f"Reset re-loads circuit {RESET_TITLE}\n", "", 1), 3),
    (lambda text: text.replace(f"Reset re-loads circuit {RESET_TITLE}",
                               f"Reset re-loads circuit {RESET_TITLE.replace('tt_27', 'ss_m40')}", 1), 3),
    (lambda text: text.replace(f"Circuit: {RESET_TITLE}", f"Circuit: {RESET_TITLE.replace('tt_27', 'ss_m40')}", 2)
     .replace(f"Circuit: {RESET_TITLE.replace('tt_27', 'ss_m40')}", f"Circuit: {RESET_TITLE}", 1), 3),
], ids=["title_without_reset", "reset_of_another_circuit", "title_of_another_corner_after_reset"])
def test_title_repeated_without_its_reset_fails(corners, tmp_path, edit, count) -> None:
    path = tmp_path / "ac.log"
    path.write_text(edit((CASES / "prediction_ac_sized.txt").read_text()))

    with pytest.raises(PredictionError, match=f"{count} title lines"):
        read_log(path, "ac", corners["tt_27"], ((4, 4),))


def noise_log_at_every_load(folder: Path) -> Path:
    """The sized noise log at tt_27 with its one block, code 4 (18 dB), repeated for every code of the load
    stage as the bench prints them, each with its own vn_in_nv (16 + load stage code)."""
    head, tail = (CASES / "prediction_noise_sized.txt").read_text().split("code 4, load stage code 4\n")
    vn_in, vn_out, rest = tail.split("\n", 2)
    assert vn_in.startswith("vn_in_nv = ") and vn_out.startswith("vn_out_nv = ")
    blocks = "".join(f"code 4, load stage code {load}\nvn_in_nv = {16.0 + load!r}\n{vn_out}\n" for load in range(5))
    path = folder / "noise.log"
    path.write_text(head + blocks + rest)
    return path


def test_noise_log_read_with_the_default_pairs(corners, tmp_path) -> None:
    """Without pairs, read_log takes the noise bench's own: the 18 dB code against every code of the load stage."""
    log = read_log(noise_log_at_every_load(tmp_path), "noise", corners["tt_27"])

    assert sorted(log.blocks) == [(4, load) for load in range(5)]
    assert [log.blocks[(4, load)]["vn_in_nv"] for load in range(5)] == [16.0, 17.0, 18.0, 19.0, 20.0]
    # The sized log holds the 18/18 dB block alone, so the defaults ask for the other four.
    with pytest.raises(PredictionError, match="no figures for code 4, load stage code 0; code 4, load stage code 1; "
                                              "code 4, load stage code 2; code 4, load stage code 3$"):
        read_log(CASES / "prediction_noise_sized.txt", "noise", corners["tt_27"])
    # The bench runs the 18 dB code only, so a block of another code is refused.
    other = tmp_path / "other.log"
    other.write_text((CASES / "prediction_noise_sized.txt").read_text().replace("code 4, load stage code 4",
                                                                               "code 3, load stage code 4"))
    with pytest.raises(PredictionError, match="code 3, load stage code 4 is not a pair of the noise bench"):
        read_log(other, "noise", corners["tt_27"])


# STB LOG
def test_stb_log_read(corners) -> None:
    log = read_stb(corners)

    assert sorted(log.blocks) == list(SHORT_FORM)
    assert log.run == CASES / "prediction_stb_run_tt_27.txt"
    assert log.blocks[(2, 0)] == {"pm_differential_deg": pytest.approx(79.816), "pm_common_deg": pytest.approx(72.779),
                                  "pm_local_deg": pytest.approx(72.779), "pm_cm_deg": pytest.approx(64.862)}
    assert log.blocks[(4, 0)]["pm_local_deg"] == pytest.approx(64.460)


def test_stb_log_of_the_full_form_refused(corners) -> None:
    with pytest.raises(PredictionError, match="code 0, load stage code 1 is not a pair of the stb bench"):
        read_stb(corners, "full_form")


def stb_folder(tmp_path: Path, run: str | None) -> Path:
    """A command log of the stb bench at tt_27 laid out as signoff writes it, with the named run log beside it."""
    folder = tmp_path / "stb" / "tt_27"
    (folder / "stb").mkdir(parents=True)
    shutil.copy(CASES / "prediction_stb_good.txt", folder / prediction.LOG)
    if run is not None:
        shutil.copy(CASES / f"prediction_stb_run_{run}.txt", folder / "stb" / "stb.log")
    return folder


def test_stb_run_log_beside_command_log(corners, tmp_path) -> None:
    folder = stb_folder(tmp_path, "tt_27")
    log = read_log(prediction.find_log([tmp_path], "stb", "tt_27"), "stb", corners["tt_27"])
    assert log.run == folder / "stb" / "stb.log"
    assert log.blocks[(0, 0)]["pm_local_deg"] == pytest.approx(76.352)


def test_stb_run_log_missing(corners, tmp_path) -> None:
    folder = stb_folder(tmp_path, None)
    with pytest.raises(PredictionError, match="stb.log: no ngspice log of the stb bench at tt_27"):
        read_log(folder / prediction.LOG, "stb", corners["tt_27"])


def test_stb_command_log_missing(corners) -> None:
    with pytest.raises(PredictionError, match="no log of the stb bench at tt_27"):
        read_stb(corners, "absent")


@pytest.mark.parametrize("run, corner", [("ss_m40", "tt_27"), ("tt_27", "ss_m40")])
def test_stb_run_log_of_another_corner(corners, run, corner) -> None:
    with pytest.raises(PredictionError, match=f"the log is of a run at {run}, not of corner {corner}"):
        read_stb(corners, run=run, corner=corner)


def test_stb_run_log_of_its_own_corner(corners) -> None:
    assert read_stb(corners, run="ss_m40", corner="ss_m40").corner == "ss_m40"


@pytest.mark.parametrize("case, message", [
    ("garbled", r"line 14: pm_local_deg = '74.A57' is not a number"),
    ("missing_pair", "no figures for code 2, load stage code 0$"),
])
def test_bad_stb_log_fails(corners, case, message) -> None:
    with pytest.raises(PredictionError, match=message):
        read_stb(corners, case)


@pytest.mark.parametrize("text, pair", [("18/18 differential", (4, 4)), ("10/6 common mode", (2, 1)),
                                        ("14/2", (3, 0))])
def test_model_codes(text, pair) -> None:
    assert prediction.model_pair(Figure("pm_local", 60.0, "tt_27", text)) == pair


@pytest.mark.parametrize("text", ["18/18 sideways", "18", "all", "12/18", "18/18common mode"])
def test_garbled_model_code(text) -> None:
    with pytest.raises(PredictionError, match=f"the model's pm_local at tt_27 is of code '{text}'"):
        prediction.model_pair(Figure("pm_local", 60.0, "tt_27", text))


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


@pytest.mark.parametrize("offset, miss", [(5.01, True), (4.99, False), (-5.01, True), (-4.99, False)])
def test_margin_tolerance(corners, offset, miss) -> None:
    logs = good_logs(corners)
    comparisons = compare(figures_at(logs, {("pm_local", 2, 0): 72.779 + offset}), logs, ["tt_27"])
    item = found(comparisons, "pm_local", 2, 0)

    assert prediction.PM_TOLERANCE == 5.0
    assert item.error == pytest.approx(offset)
    assert item.miss is miss
    assert not any(other.miss for other in comparisons if other is not item)


def test_margin_off_the_short_form_not_compared(corners) -> None:
    logs = good_logs(corners)
    comparisons = compare(figures_at(logs, {("pm_local", 2, 3): 10.0}), logs, ["tt_27"])
    assert not any(item.miss for item in comparisons)


def test_margin_missing_pair_of_the_short_form(corners) -> None:
    logs = good_logs(corners)
    stb = logs[("stb", "tt_27")]
    logs[("stb", "tt_27")] = BenchLog("stb", "tt_27", stb.path, {pair: block for pair, block in stb.blocks.items()
                                                                  if pair != (3, 0)}, stb.run)
    with pytest.raises(PredictionError, match="no pm_local_deg for code 3, load stage code 0$"):
        compare(figures_at(logs), logs, ["tt_27"])


def test_every_pair_compared(corners) -> None:
    comparisons = compare(figures_at(good_logs(corners)), good_logs(corners), ["tt_27"])
    expected = [(name, *pair) for name in ("gain", "bandwidth") for pair in AC_PAIRS]
    expected += [("noise", *pair) for pair in NOISE_PAIRS]
    expected += [("pm_local", *pair) for pair in SHORT_FORM]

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
    margins = [Comparison(QUANTITY["pm_local"], "tt_27", code, code, 70 + 10 * error, 70.0)
               for code, error in enumerate(errors)]
    assert largest(margins, "pm_local").error == pytest.approx(10 * expected)
    with pytest.raises(PredictionError, match="no comparison of noise"):
        largest(relative, "noise")


def test_report_lists_misses(corners) -> None:
    logs = good_logs(corners)
    text = prediction.report(compare(figures_at(logs, {("bandwidth", 4, 3): 50.0}), logs, ["tt_27"]))
    rows = table_under(text, RESPONSE_TABLE)

    assert set(rows) == {"2/2", "18/2", "18/14", "18/18"}
    assert rows["18/14"][-1] == "miss: bandwidth"
    assert rows["18/14"][7] == "-26.4%"
    assert rows["18/18"][-1] == "ok"
    assert rows["2/2"][-1] == "ok"
    summary = next(line for line in text.splitlines() if line.startswith("| bandwidth"))
    assert [cell.strip() for cell in summary.split("|")[1:-1]] == ["bandwidth (MHz)", "10%", "3", "1", "-26.4%",
                                                                   "tt_27", "18/14"]


@pytest.mark.parametrize("code, value, codes, cells", [(4, 18.1234, "18/18", ["18.123", "18.097", "+0.026 dB"]),
                                                      (0, 2.3, "2/2", ["2.300", "2.338", "-0.038 dB"])])
def test_report_gain_cells(corners, code, value, codes, cells) -> None:
    logs = good_logs(corners)
    text = prediction.report(compare(figures_at(logs, {("gain", code, code): value}), logs, ["tt_27"]))
    row = table_under(text, RESPONSE_TABLE)[codes]

    assert row[2:5] == cells
    assert row[-1] == "ok"


def test_report_margin_cells(corners) -> None:
    logs = good_logs(corners)
    text = prediction.report(compare(figures_at(logs, {("pm_local", 2, 0): 72.779 + 5.01}), logs, ["tt_27"]))
    rows = table_under(text, MARGIN_TABLE)

    assert list(rows) == ["2/2", "6/2", "10/2", "14/2", "18/2"]
    assert rows["10/2"] == ["tt_27", "10/2", "77.79", "72.78", "+5.01 deg", "miss: pm_local"]
    assert rows["18/2"] == ["tt_27", "18/2", "64.46", "64.46", "+0.00 deg", "ok"]
    assert "pm_local" not in " ".join(" ".join(cells) for cells in table_under(text, RESPONSE_TABLE).values())
    summary = next(line for line in text.splitlines() if line.startswith("| pm_local"))
    assert [cell.strip() for cell in summary.split("|")[1:-1]] == ["pm_local (deg)", "5 deg", "5", "1", "+5.01 deg",
                                                                   "tt_27", "10/2"]


def test_document_says_how_it_was_made(corners) -> None:
    text = prediction.document("body\n", "mosaic-gain compare --doc doc/prediction.md", "commit abc1234",
                               good_logs(corners))
    assert text.startswith("# PGA2 model against the benches\n\nThis file is generated by `mosaic-gain compare --doc "
                           "doc/prediction.md` from commit abc1234.")
    assert "prediction_noise_good.txt" in text
    logs = {line.split("|")[1].strip(): line for line in text.splitlines() if "prediction_stb" in line}
    assert "prediction_stb_good.txt" in logs["stb"]
    assert "prediction_stb_run_tt_27.txt" in logs["stb (ngspice)"]
    figure = next(line for line in text.splitlines() if "stb pm_local_deg" in line)
    assert [cell.strip() for cell in figure.split("|")[1:-1]][2:] == ["pm_local", "model less bench", "5 deg"]


def test_command_fails_without_logs(tmp_path, capsys) -> None:
    status = cli.main(["--design", str(ROOT / "designs" / "pga2.toml"), "--build", str(ROOT / "build"), "compare",
                       "--logs", str(tmp_path)])
    assert status != 0
    assert "no log of the ac bench at tt_27" in capsys.readouterr().err


# MODEL AGAINST THE BENCH
@pytest.fixture(scope="module")
def model_at_tt(sizing_inputs, corners):
    """The model's figures of the recorded sizing at tt_27, the DUT at 18 dB and the load stage at 2 and 18 dB."""
    specification, table_set, facts = sizing_inputs
    key = cli.sizing_key(ROOT / "designs" / "pga2.toml", specification, facts)
    choice = report.read(ROOT / "build" / "sizing" / "pga2.json", key)
    stage = search.settle(choice, table_set, facts, specification.limits.corners)
    return prediction.predicted(stage, table_set, facts, specification, [corners["tt_27"]], gains=(18,),
                                next_gains=(2, 18))


def model_against_bench(model_at_tt, corners, name: str) -> Comparison:
    # Logs of the signoff run of the recorded sizing at tt_27, cut to the 18/18 dB pair (18/2 dB for stb, the pair of
    # its short form), so they go stale with it.
    logs = {("ac", "tt_27"): read_log(CASES / "prediction_ac_sized.txt", "ac", corners["tt_27"], ((4, 4),)),
            ("noise", "tt_27"): read_log(CASES / "prediction_noise_sized.txt", "noise", corners["tt_27"], ((4, 4),)),
            ("stb", "tt_27"): read_log(CASES / "prediction_stb_sized.txt", "stb", corners["tt_27"],
                                       run=CASES / "prediction_stb_run_tt_27.txt")}
    quantity = QUANTITY[name]
    load = 0 if quantity.bench == "stb" else 4
    simulated = logs[(quantity.bench, "tt_27")].blocks[(4, load)][quantity.figure]
    item = Comparison(quantity, "tt_27", 4, load, model_at_tt[(name, "tt_27", 4, load)], simulated)
    print(f"{name} at 18/{2 + 4 * load} dB, tt_27: model {item.predicted:.4g}, bench {item.simulated:.4g}, error {item.error:+.4g}")
    return item


def test_model_gain_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "gain")
    assert not item.miss


def test_model_bandwidth_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "bandwidth")
    assert not item.miss


def test_model_noise_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "noise")
    assert not item.miss


def test_model_margin_against_bench(model_at_tt, corners) -> None:
    item = model_against_bench(model_at_tt, corners, "pm_local")
    assert not item.miss
