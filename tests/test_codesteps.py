from __future__ import annotations

import re
from pathlib import Path

import pytest

from mosaic_gain import cli, codesteps
from mosaic_gain.codesteps import CodeStepError, read_op_log, read_op_logs
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "pga2.toml"
GOOD = ROOT / "tests" / "cases" / "codesteps_good.txt"


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in load_specification(DESIGN).limits.corners}


def title(corner) -> str:
    text = f"Circuit: * run at {corner.process}, {corner.vdd:g} v, {corner.temp:g} c"
    if corner.res:
        text += f", res {corner.res}, cap {corner.cap}"
    return text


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
    path = folder / "op" / corner.name / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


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


def test_log_of_another_corner_fails(corners) -> None:
    with pytest.raises(CodeStepError, match="not of corner ss_m40"):
        read_op_log(GOOD, corners["ss_m40"])


def test_missing_log_fails(tmp_path, corners) -> None:
    with pytest.raises(CodeStepError, match="no log of the op bench at tt_27"):
        read_op_log(tmp_path / "op" / "tt_27" / "run.log", corners["tt_27"])
    with pytest.raises(CodeStepError, match="no such folder"):
        read_op_logs(tmp_path / "nothing", corners.values())


# COMMAND
def test_command_passes_and_fails(tmp_path, corners, capsys) -> None:
    for corner in corners.values():
        write(tmp_path, corner, log_at(corner, held=0.1, glitch=200.0))
    assert cli.main(["--design", str(DESIGN), "check-codes", "--logs", str(tmp_path)]) == 0
    assert "holds within 50 mV at 7 corners" in capsys.readouterr().out

    write(tmp_path, corners["ff_125"], log_at(corners["ff_125"], held=50.5, glitch=200.0))
    assert cli.main(["--design", str(DESIGN), "check-codes", "--logs", str(tmp_path)]) == 1
    assert "leaves 50 mV at ff_125" in capsys.readouterr().out

    (tmp_path / "op" / "ss_125" / "run.log").unlink()
    assert cli.main(["--design", str(DESIGN), "check-codes", "--logs", str(tmp_path)]) == 2
