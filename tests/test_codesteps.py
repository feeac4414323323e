from __future__ import annotations

import re
from pathlib import Path

import pytest

from mosaic_gain import cli, codesteps, prediction
from mosaic_gain.codesteps import CodeStepError, read_op_log, read_op_logs
from mosaic_gain.spec import SpecError, load_specification, project_corners

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "pga2.toml"
GOOD = ROOT / "tests" / "cases" / "codesteps_good.txt"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_specification(DESIGN).limits.corners}


def title(corner) -> str:
    return f"Circuit: * pga2 op bench: supply current at every code at {corner.name}"


def log_at(corner, held: float | None = None, glitch: float | None = None, text: str | None = None) -> str:
    text = GOOD.read_text() if text is None else text
    text = re.sub(r"^Circuit: .*$", title(corner), text, flags=re.MULTILINE)
    text = text.replace("TEMP = 27.000000", f"TEMP = {corner.temp:f}")
    if held is not None:
        text = re.sub(r"^cm_held_mv = .*$", f"cm_held_mv = {held!r}", text, flags=re.MULTILINE)
    if glitch is not None:
        text = re.sub(r"^cm_glitch_mv = .*$", f"cm_glitch_mv = {glitch!r}", text, flags=re.MULTILINE)
    return text


def write(folder: Path, corner, text: str) -> Path:
    path = folder / "op" / corner.name / prediction.LOG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def with_figures(text: str, code: int, **figures: float) -> str:
    lines = text.splitlines()
    start = lines.index(f"code {code}") + 1
    for index in range(start, start + len(codesteps.CODE_FIGURES)):
        name = lines[index].split(" = ")[0]
        if name in figures:
            lines[index] = f"{name} = {figures[name]!r}"
    return "\n".join(lines) + "\n"


def report_row(text: str, row: int = 0) -> dict[str, str]:
    lines = text.splitlines()
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in (lines[0], lines[2 + row])]
    return dict(zip(*cells))


# READING
def test_good_log(corners) -> None:
    log = read_op_log(GOOD, corners["tt_27"])

    assert sorted(log.codes) == list(range(8))
    assert log.codes[0]["idd_ua"] == pytest.approx(135.1488, abs=1e-3)
    assert log.codes[4]["vsd_m1p_mv"] == pytest.approx(485.73, abs=0.01)
    assert log.held == pytest.approx(0.0968, abs=1e-4)
    assert log.glitch == pytest.approx(184.97, abs=0.01)
    assert log.passed


@pytest.mark.parametrize("held, passed", [(49.99, True), (50.0, True), (50.01, False)])
def test_held_limit(tmp_path, corners, held, passed) -> None:
    corner = corners["tt_27"]
    log = read_op_log(write(tmp_path, corner, log_at(corner, held=held, glitch=200.0)), corner)

    assert log.passed is passed


def test_worst_in_both_orders(tmp_path, corners) -> None:
    low = read_op_log(write(tmp_path / "a", corners["tt_27"], log_at(corners["tt_27"], 1.0, 100.0)), corners["tt_27"])
    high = read_op_log(write(tmp_path / "b", corners["ss_m40"], log_at(corners["ss_m40"], 2.0, 90.0)),
                       corners["ss_m40"])

    for logs in ([low, high], [high, low]):
        assert codesteps.worst(logs, lambda log: log.held).corner == "ss_m40"
        assert codesteps.worst(logs, lambda log: log.glitch).corner == "tt_27"
    with pytest.raises(CodeStepError, match="no op log"):
        codesteps.worst([], lambda log: log.held)


# REPORT
@pytest.mark.parametrize("positive, negative", [(300.0, 400.0), (400.0, 300.0)])
def test_report_takes_the_least_vsd_of_either_half_in_both_orders(tmp_path, corners, positive, negative) -> None:
    corner = corners["tt_27"]
    text = with_figures(log_at(corner), 2, vsd_m1p_mv=positive, vsd_m1n_mv=negative, vsd_mi1p_mv=positive - 100,
                        vsd_mi1n_mv=negative - 100)
    log = read_op_log(write(tmp_path, corner, text), corner)
    row = report_row(codesteps.report([log]))

    assert log.codes[2]["vsd_m1p_mv"] == positive and log.codes[2]["vsd_mi1n_mv"] == negative - 100
    assert row["Least VSD of M1 (mV)"] == "300"
    assert row["Least VSD of MI1 (mV)"] == "200"
    assert row["Corner"] == "tt_27"


# REFUSALS
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("code 5\n", "code 4\n"), "code 4 comes a second time"),
    (lambda text: re.sub(r"code 5\n(.*\n){7}", "", text), "no figures for code 5"),
    (lambda text: text.replace("code 3\nidd_ua", "code 3\nidd", 1), "code 3 has no idd_ua"),
    (lambda text: re.sub(r"^cm_held_mv = .*\n", "", text, flags=re.MULTILINE), "printed no cm_held_mv"),
    (lambda text: re.sub(r"^cm_glitch_mv = .*$", "cm_glitch_mv = 1.2.3", text, flags=re.MULTILINE),
     "is not a number"),
    (lambda text: re.sub(r"^cm_held_mv = .*$", "cm_held_mv = nan", text, flags=re.MULTILINE), "not a finite"),
    (lambda text: text + "cm_held_mv = 1.0\n", "printed a second time"),
    (lambda text: text.replace("code 6\n", "code six\n"), "unreadable code line"),
    (lambda text: re.sub(r"^cm_glitch_mv = .*$", "cm_glitch_mv = 0.01", text, flags=re.MULTILINE),
     "cannot both be excursions"),
])
def test_garbled_logs_fail(tmp_path, corners, edit, message) -> None:
    corner = corners["tt_27"]
    path = write(tmp_path, corner, edit(log_at(corner)))
    with pytest.raises(CodeStepError, match=message):
        read_op_log(path, corner)


def test_garbled_figure_in_a_code_block_fails_naming_it(tmp_path, corners) -> None:
    corner = corners["tt_27"]
    lines = log_at(corner).splitlines()
    index = lines.index("code 3") + 3  # vsd_m1n_mv, the third figure of the block
    assert lines[index] == "vsd_m1n_mv = 4.8573149218e+02"
    lines[index] = "vsd_m1n_mv = 4.857314921B8e+02"
    path = write(tmp_path, corner, "\n".join(lines) + "\n")

    with pytest.raises(CodeStepError, match=rf"line {index + 1}: vsd_m1n_mv = '4\.857314921B8e\+02' is not a number"):
        read_op_log(path, corner)


def test_log_of_another_corner_fails(corners) -> None:
    with pytest.raises(CodeStepError, match="not of corner ss_m40"):
        read_op_log(GOOD, corners["ss_m40"])


def test_missing_log_fails(tmp_path, corners) -> None:
    with pytest.raises(CodeStepError, match="no log of the op bench at tt_27"):
        read_op_log(tmp_path / "op" / "tt_27" / prediction.LOG, corners["tt_27"])
    with pytest.raises(CodeStepError, match="no such folder"):
        read_op_logs(tmp_path / "nothing", corners.values())


# COMMAND
CONFIG = ROOT / "signoff" / "pga2.toml"


def test_command_passes_and_fails(tmp_path, capsys) -> None:
    every = {corner.name: corner for corner in project_corners(CONFIG, load_specification(DESIGN).limits)}
    assert list(every)[-1] == "fs_125"
    command = ["--design", str(DESIGN), "check-codes", "--logs", str(tmp_path), "--config", str(CONFIG)]
    for corner in every.values():
        write(tmp_path, corner, log_at(corner, held=0.1, glitch=200.0))
    assert cli.main(command) == 0
    assert "holds within 50 mV at 8 corners" in capsys.readouterr().out

    write(tmp_path, every["fs_125"], log_at(every["fs_125"], held=50.5, glitch=200.0))
    assert cli.main(command) == 1
    assert "leaves 50 mV at fs_125" in capsys.readouterr().out

    (tmp_path / "op" / "ss_125" / prediction.LOG).unlink()
    assert cli.main(command) == 2


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n', "given more than once"),
    ('[[corner]]\nname = "fs_125"\nprocess = "nokit"\nvdd = 1.5\ntemp = 125\n', "is not one of"),
], ids=["repeated", "garbled"])
def test_project_corners_refused(tmp_path, text, message) -> None:
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=message):
        project_corners(path, load_specification(DESIGN).limits)


def test_project_corners_missing_file(tmp_path) -> None:
    with pytest.raises(SpecError):
        project_corners(tmp_path / "absent.toml", load_specification(DESIGN).limits)
