from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from mosaic_gain.prediction import FIGURE_LINE, LOG, PredictionError, _number, _table, log_lines

HELD_LIMIT = 50.0  # mV, output common mode from 100 ns after each code step (review finding DR9)
CODES = tuple(range(8))
CODE_FIGURES = ("idd_ua", "vsd_m1p_mv", "vsd_m1n_mv", "vsd_mi1p_mv", "vsd_mi1n_mv", "output_cm_mv", "vcm_mv")
STEP_FIGURES = ("cm_held_mv", "cm_glitch_mv")
CODE_LINE = re.compile(r"code (\d+)")


class CodeStepError(PredictionError):
    pass


@dataclass(frozen=True)
class OpLog:
    corner: str
    path: Path
    codes: Mapping[int, Mapping[str, float]]
    held: float  # mV
    glitch: float  # mV

    @property
    def passed(self) -> bool:
        return self.held <= HELD_LIMIT


# READING
def number(text: str, path: Path, line: int, name: str) -> float:
    try:
        return _number(text, path, line, name)
    except PredictionError as error:
        raise CodeStepError(str(error)) from None


def read_op_log(path: Path, corner) -> OpLog:
    """The figures of every code block, and the two figures of the code-step transient, which follow the last
    block on their own."""
    path = Path(path)
    lines = log_lines(path, "op", corner, CodeStepError)

    codes: dict[int, dict[str, float]] = {}
    steps: dict[str, float] = {}
    code: int | None = None
    for line_number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("code "):
            match = CODE_LINE.fullmatch(text)
            if not match or int(match[1]) not in CODES:
                raise CodeStepError(f"{path}, line {line_number}: unreadable code line '{text}'")
            code = int(match[1])
            if code in codes:
                raise CodeStepError(f"{path}, line {line_number}: code {code} comes a second time")
            codes[code] = {}
            continue
        match = FIGURE_LINE.fullmatch(text)
        if match and match[1] in CODE_FIGURES and code is not None:
            if match[1] in codes[code]:
                raise CodeStepError(f"{path}, line {line_number}: {match[1]} comes a second time at code {code}")
            codes[code][match[1]] = number(match[2].strip(), path, line_number, match[1])
            continue
        if match and match[1] in STEP_FIGURES:
            if match[1] in steps:
                raise CodeStepError(f"{path}, line {line_number}: {match[1]} is printed a second time")
            steps[match[1]] = number(match[2].strip(), path, line_number, match[1])
            continue
        code = None

    if missing := [str(item) for item in CODES if item not in codes]:
        raise CodeStepError(f"{path}: no figures for code {', '.join(missing)}")
    for item, figures in codes.items():
        if missing := [name for name in CODE_FIGURES if name not in figures]:
            raise CodeStepError(f"{path}: code {item} has no {', '.join(missing)}")
    if missing := [name for name in STEP_FIGURES if name not in steps]:
        raise CodeStepError(f"{path}: the code-step transient printed no {', '.join(missing)}")
    if steps["cm_held_mv"] < 0 or steps["cm_glitch_mv"] < steps["cm_held_mv"]:
        raise CodeStepError(f"{path}: cm_held_mv {steps['cm_held_mv']:g} and cm_glitch_mv "
                            f"{steps['cm_glitch_mv']:g} cannot both be excursions of one waveform")
    return OpLog(corner.name, path, codes, steps["cm_held_mv"], steps["cm_glitch_mv"])


def read_op_logs(folder: Path, corner_list: Iterable) -> list[OpLog]:
    folder = Path(folder)
    if not folder.is_dir():
        raise CodeStepError(f"{folder}: no such folder of logs")
    return [read_op_log(folder / "op" / corner.name / LOG, corner) for corner in corner_list]


# REPORT
def worst(logs: Sequence[OpLog], pick) -> OpLog:
    if not logs:
        raise CodeStepError("no op log to judge")
    return max(logs, key=pick)


def report(logs: Sequence[OpLog]) -> str:
    rows = [("Corner", "Held (mV)", "Glitch (mV)", "Least VSD of M1 (mV)", "Least VSD of MI1 (mV)", "Verdict")]
    for log in logs:
        m1 = min(min(figures["vsd_m1p_mv"], figures["vsd_m1n_mv"]) for figures in log.codes.values())
        mi1 = min(min(figures["vsd_mi1p_mv"], figures["vsd_mi1n_mv"]) for figures in log.codes.values())
        verdict = "pass" if log.passed else f"FAIL: above {HELD_LIMIT:g} mV"
        rows.append((log.corner, f"{log.held:.2f}", f"{log.glitch:.1f}", f"{m1:.0f}", f"{mi1:.0f}", verdict))
    held, glitch = worst(logs, lambda log: log.held), worst(logs, lambda log: log.glitch)
    return (_table(rows) + f"\nWorst held excursion {held.held:.2f} mV at {held.corner}, worst glitch "
            f"{glitch.glitch:.1f} mV at {glitch.corner} (printed, not held to a limit)\n")
