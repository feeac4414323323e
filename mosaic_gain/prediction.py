from __future__ import annotations

import math
import re
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from mosaic_gain import model, ngspice, noise, stb
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.sizing import GAINS

CORNERS = ("tt_27", "ss_m40", "ff_125")
CODES = tuple(range(len(GAINS)))
NOISE_CODE = CODES[-1]  # the noise bench runs the 18 dB code only
SOURCES_PAIR = (NOISE_CODE, 0)  # where the noise bench prints its sources (--sources in signoff/pga2.toml)
LOG = "command.log"  # what a command bench printed, which signoff judged
FIGURES = {"ac": ("gain_db", "gain_error_db", "bw_mhz", "band_flatness_db", "peaking_db"),
           "noise": ("vn_in_nv", "vn_out_nv"),
           "stb": ("pm_differential_deg", "pm_common_deg", "pm_local_deg", "pm_cm_deg")}
PAIRS = {"ac": tuple((code, load) for code in CODES for load in CODES),
         "noise": tuple((NOISE_CODE, load) for load in CODES),
         "stb": tuple((code, load) for code in CODES for load in stb.FORMS["short"])}
# The stb bench that signoff runs is the short form, with the load stage at one code.
COMPARED = {"stb": PAIRS["stb"]}
# The stb command prints only its report, so the corner and temperatures are read from ngspice's log of the run.
RUN_LOG = {"stb": Path("stb") / "stb.log"}
PM_TOLERANCE = 5.0  # deg, model less bench

CODE_LINE = re.compile(r"code (\d+), load stage code (\d+)")
FIGURE_LINE = re.compile(r"(\w+)\s*=\s*(.*)")
RELOAD = "Reset re-loads circuit "  # ngspice's line before the title that a reset prints again
TITLE = re.compile(r"Circuit: \* .* at ([\w.+-]+)", re.IGNORECASE)  # a bench title ends in its corner
MODEL_CODE = re.compile(r"(\d+)/(\d+)(?: (?:differential|common mode))?")  # pm_local adds the loop of its margin


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Quantity:
    name: str
    bench: str
    figure: str  # printed by the bench
    row: str  # of the model's prediction
    unit: str
    tolerance: float
    relative: bool  # error over the simulated value, else a plain difference
    digits: int  # decimals of the printed values
    adds_gain: bool = False  # the model's row is the error against the code's gain


QUANTITIES = (Quantity("gain", "ac", "gain_db", "gain_error", "dB", 0.2, False, 3, adds_gain=True),
              Quantity("bandwidth", "ac", "bw_mhz", "bandwidth", "MHz", 0.10, True, 1),
              Quantity("noise", "noise", "vn_in_nv", "noise", "nV/rtHz", 0.10, True, 2),
              Quantity("pm_local", "stb", "pm_local_deg", "pm_local", "deg", PM_TOLERANCE, False, 2))
RESPONSE = ("gain", "bandwidth", "noise")  # the first table of the report


def pair_text(pair: tuple[int, int]) -> str:
    return f"code {pair[0]}, load stage code {pair[1]}"


def codes_text(code: int, load: int) -> str:
    return f"{GAINS[code]}/{GAINS[load]}"


# READING
@dataclass(frozen=True)
class BenchLog:
    bench: str
    corner: str
    path: Path
    blocks: Mapping[tuple[int, int], Mapping[str, float]]  # (code, load stage code): figures by name
    run: Path | None = None  # ngspice's log of the run, where the stb bench's corner is checked


def corners(limits, names: Sequence[str] = CORNERS) -> list:
    known = {corner.name: corner for corner in limits.corners}
    if missing := [name for name in names if name not in known]:
        raise PredictionError(f"the specification has no corner {', '.join(missing)}")
    return [known[name] for name in names]


def check_corner(lines: list[str], path: Path, corner) -> None:
    """The log's title names the corner, and so do its analyses' temperatures. A deck that resets its circuit
    prints the title again after ngspice's line of the reset, so a title is counted once with its repeats."""
    places = [index for index, line in enumerate(lines) if line.startswith("Circuit:")]
    titles = [lines[index].strip() for index in places]
    for index, title in zip(places[1:], titles[1:]):
        before = next((line.strip() for line in reversed(lines[:index]) if line.strip()), "")
        if title != titles[0] or before != RELOAD + title.removeprefix("Circuit: "):
            break
    else:
        titles = titles[:1]
    if len(titles) != 1:
        raise PredictionError(f"{path}: {len(titles)} title lines ('Circuit: ...'), where one names the corner")
    match = TITLE.fullmatch(titles[0])
    if not match:
        raise PredictionError(f"{path}: the title '{titles[0]}' does not end in the name of a corner")
    if match[1].lower() != corner.name.lower():
        raise PredictionError(f"{path}: the log is of a run at {match[1]}, not of corner {corner.name}")

    try:
        temperatures = ngspice.temperatures("\n".join(lines), str(path))
    except SimulationError as error:
        raise PredictionError(str(error)) from None
    for value in temperatures:
        if not math.isclose(value, corner.temp, abs_tol=1e-6):
            raise PredictionError(f"{path}: an analysis ran at {value:g} C, not at the {corner.temp:g} C of "
                                  f"{corner.name}")


def _lines(path: Path, bench: str, corner, error: type[PredictionError]) -> list[str]:
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no log of the {bench} bench at {corner.name}") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: the log of the {bench} bench cannot be read ({problem})") from None


def log_lines(path: Path, bench: str, corner, error: type[PredictionError] = PredictionError) -> list[str]:
    """The lines of a bench's log, refused with error when the log is missing, unreadable or of another corner."""
    path = Path(path)
    lines = _lines(path, bench, corner, error)
    try:
        check_corner(lines, path, corner)
    except PredictionError as problem:
        raise error(str(problem)) from None
    return lines


def _number(text: str, path: Path, line: int, name: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PredictionError(f"{path}, line {line}: {name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PredictionError(f"{path}, line {line}: {name} is {text}, not a finite number")
    return value


def read_log(path: Path, bench: str, corner, pairs: Sequence[tuple[int, int]] | None = None,
             run: Path | None = None) -> BenchLog:
    """The named figures of every block of a bench's log. A block is a code line and the figure lines right
    after it. The first other line ends it, so ngspice's own measures between blocks are never read. The stb
    bench's corner is checked in ngspice's log of its run (run, by default beside the command log)."""
    if bench not in FIGURES:
        raise PredictionError(f"no bench named '{bench}' is read. The benches are {', '.join(FIGURES)}")
    path = Path(path)
    if bench in RUN_LOG:
        run = Path(run) if run is not None else path.parent / RUN_LOG[bench]
        lines = _lines(path, bench, corner, PredictionError)
        if not run.is_file():
            raise PredictionError(f"{run}: no ngspice log of the {bench} bench at {corner.name}, which the corner "
                                  f"of {path} is checked in")
        log_lines(run, bench, corner)
    else:
        run = None
        lines = log_lines(path, bench, corner)
    names = FIGURES[bench]
    expected = tuple(PAIRS[bench] if pairs is None else pairs)
    blocks: dict[tuple[int, int], dict[str, float]] = {}
    pair: tuple[int, int] | None = None

    def close() -> None:
        if pair is not None and (missing := [name for name in names if name not in blocks[pair]]):
            raise PredictionError(f"{path}: {pair_text(pair)} has no {', '.join(missing)}")

    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("code "):
            match = CODE_LINE.fullmatch(text)
            if not match:
                raise PredictionError(f"{path}, line {number}: unreadable code line '{text}'")
            close()
            pair = (int(match[1]), int(match[2]))
            if pair not in expected:
                raise PredictionError(f"{path}, line {number}: {pair_text(pair)} is not a pair of the {bench} "
                                      "bench that is compared")
            if pair in blocks:
                raise PredictionError(f"{path}, line {number}: {pair_text(pair)} comes a second time")
            blocks[pair] = {}
            continue
        match = FIGURE_LINE.fullmatch(text)
        if match and match[1] in names:
            name = match[1]
            if pair is None:
                raise PredictionError(f"{path}, line {number}: {name} stands outside any code block")
            if name in blocks[pair]:
                raise PredictionError(f"{path}, line {number}: {name} comes a second time in {pair_text(pair)}")
            blocks[pair][name] = _number(match[2].strip(), path, number, name)
            continue
        close()
        pair = None
    close()

    if missing := [item for item in expected if item not in blocks]:
        raise PredictionError(f"{path}: no figures for {'; '.join(pair_text(item) for item in missing)}")
    return BenchLog(bench, corner.name, path, blocks, run)


def read_sources(path: Path, corner, pair: tuple[int, int] = SOURCES_PAIR) -> noise.Printed:
    """Each source's input noise that the noise bench printed at a pair of codes, from a log of the corner."""
    path = Path(path)
    return noise.parse(log_lines(path, "noise", corner), str(path), *pair)


def find_log(folders: Sequence[Path], bench: str, corner: str) -> Path:
    """The one log of a bench at a corner among the folders, each laid out as <bench>/<corner>/command.log."""
    if not folders:
        raise PredictionError("no folder of logs given")
    for folder in folders:
        if not Path(folder).is_dir():
            raise PredictionError(f"{folder}: no such folder of logs")
    found = [Path(folder) / bench / corner / LOG for folder in folders
             if (Path(folder) / bench / corner / LOG).is_file()]
    if not found:
        raise PredictionError(f"no log of the {bench} bench at {corner} in {', '.join(str(f) for f in folders)} "
                              f"(looked for {bench}/{corner}/{LOG})")
    if len(found) > 1:
        raise PredictionError(f"more than one log of the {bench} bench at {corner}: "
                              f"{', '.join(str(path) for path in found)}")
    return found[0]


def read_logs(folders: Sequence[Path], corner_list: Iterable) -> dict[tuple[str, str], BenchLog]:
    logs = {}
    for corner in corner_list:
        for bench in FIGURES:
            logs[(bench, corner.name)] = read_log(find_log(folders, bench, corner.name), bench, corner)
    return logs


# MODEL
def model_pair(figure: model.Figure) -> tuple[int, int]:
    """Code and load stage code of a model figure, whose code reads as gains ("18/14", "18/18 common mode")."""
    match = MODEL_CODE.fullmatch(figure.code)
    if not match or int(match[1]) not in GAINS or int(match[2]) not in GAINS:
        raise PredictionError(f"the model's {figure.row} at {figure.corner} is of code '{figure.code}', not of two "
                              f"gains among {', '.join(str(gain) for gain in GAINS)} dB")
    return GAINS.index(int(match[1])), GAINS.index(int(match[2]))


def predicted(stage, table_set, facts, specification, corner_list: Sequence, gains=GAINS,
              next_gains=GAINS) -> dict[tuple[str, str, int, int], float]:
    """The model's figures by (quantity, corner, code, load stage code)."""
    operating, failures = model.operating_points(stage, table_set, facts, corner_list)
    if failures:
        raise PredictionError("; ".join(failures))
    # The benches run the schematic, so the model leaves out its estimates of the layout.
    prediction = model.predict(stage, operating, facts, specification.design.band.upper_edge_mhz,
                               next_gains=next_gains, gains=gains, layout=False)
    figures = {}
    for quantity in QUANTITIES:
        for figure in prediction.details.get(quantity.row, []):
            code, load = model_pair(figure)
            value = float(figure.value) + (GAINS[code] if quantity.adds_gain else 0)
            figures[(quantity.name, figure.corner, code, load)] = value
    return figures


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    quantity: Quantity
    corner: str
    code: int
    load: int  # code of the load stage
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        difference = self.predicted - self.simulated
        return difference / self.simulated if self.quantity.relative else difference

    @property
    def miss(self) -> bool:
        return not abs(self.error) <= self.quantity.tolerance

    @property
    def codes(self) -> str:
        return codes_text(self.code, self.load)


def compare(figures: Mapping[tuple[str, str, int, int], float], logs: Mapping[tuple[str, str], BenchLog],
            corner_names: Sequence[str]) -> list[Comparison]:
    """Every figure of every log against the model's, corner by corner and pair by pair. The stb bench is
    compared at its pairs of COMPARED alone."""
    comparisons = []
    for corner in corner_names:
        for quantity in QUANTITIES:
            log = logs.get((quantity.bench, corner))
            if log is None:
                raise PredictionError(f"no log of the {quantity.bench} bench at {corner}")
            chosen = COMPARED.get(quantity.bench, tuple(log.blocks))
            if missing := [pair for pair in chosen if pair not in log.blocks]:
                raise PredictionError(f"{log.path}: no {quantity.figure} for "
                                      f"{'; '.join(pair_text(pair) for pair in missing)}")
            for pair in chosen:
                block = log.blocks[pair]
                key = (quantity.name, corner, *pair)
                if key not in figures:
                    raise PredictionError(f"the model has no {quantity.name} at {corner}, {pair_text(pair)}")
                value = figures[key]
                if not math.isfinite(value):
                    raise PredictionError(f"the model's {quantity.name} at {corner}, {pair_text(pair)} is {value}")
                simulated = block[quantity.figure]
                if quantity.relative and simulated <= 0:
                    raise PredictionError(f"{log.path}: {quantity.figure} = {simulated:g} at {pair_text(pair)} "
                                          "leaves no relative error")
                comparisons.append(Comparison(quantity, corner, *pair, value, simulated))
    return comparisons


def largest(comparisons: Iterable[Comparison], name: str) -> Comparison:
    """The comparison of a quantity with the largest error in size. The first of equal ones wins."""
    chosen = [item for item in comparisons if item.quantity.name == name]
    if not chosen:
        raise PredictionError(f"no comparison of {name}")
    return max(enumerate(chosen), key=lambda pair: (abs(pair[1].error), -pair[0]))[1]


# REPORT
def _error_text(item: Comparison) -> str:
    quantity = item.quantity
    return f"{item.error * 100:+.1f}%" if quantity.relative else f"{item.error:+.{quantity.digits}f} {quantity.unit}"


def _tolerance_text(quantity: Quantity) -> str:
    return f"{quantity.tolerance * 100:g}%" if quantity.relative else f"{quantity.tolerance:g} {quantity.unit}"


def _table(rows: list[tuple[str, ...]]) -> str:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines) + "\n"


def _rows(comparisons: Sequence[Comparison], names: Sequence[str], header: tuple[str, ...]) -> list[tuple[str, ...]]:
    """A row per corner and pair of codes, with model, bench and error of each named quantity."""
    grouped: dict[tuple[str, int, int], dict[str, Comparison]] = {}
    for item in comparisons:
        if item.quantity.name in names:
            grouped.setdefault((item.corner, item.code, item.load), {})[item.quantity.name] = item
    rows = [header]
    for (corner, code, load), items in grouped.items():
        cells = [corner, codes_text(code, load)]
        for name in names:
            item = items.get(name)
            if item is None:
                cells += ["", "", ""]
                continue
            digits = item.quantity.digits
            cells += [f"{item.predicted:.{digits}f}", f"{item.simulated:.{digits}f}", _error_text(item)]
        misses = [name for name, item in items.items() if item.miss]
        cells.append(f"miss: {', '.join(misses)}" if misses else "ok")
        rows.append(tuple(cells))
    return rows


def report(comparisons: Sequence[Comparison]) -> str:
    rows = _rows(comparisons, RESPONSE,
                 ("Corner", "Codes (dB)", "Gain model", "Gain bench", "Gain difference", "BW model (MHz)",
                  "BW bench (MHz)", "BW error", "Noise model", "Noise bench", "Noise error", "Verdict"))
    margins = _rows(comparisons, ("pm_local",),
                    ("Corner", "Codes (dB)", "PM model (deg)", "PM bench (deg)", "PM difference", "Verdict"))

    summary = [("Quantity", "Tolerance", "Comparisons", "Misses", "Largest error", "Corner", "Codes (dB)")]
    for quantity in QUANTITIES:
        chosen = [item for item in comparisons if item.quantity.name == quantity.name]
        if not chosen:
            continue
        worst = largest(chosen, quantity.name)
        summary.append((f"{quantity.name} ({quantity.unit})", _tolerance_text(quantity), str(len(chosen)),
                        str(sum(item.miss for item in chosen)), _error_text(worst), worst.corner, worst.codes))
    return (f"Gain at 4 MHz in dB, noise at 4 MHz in nV/rtHz referred to the input, codes as DUT/load stage\n\n"
            f"{_table(rows)}\nLocal-loop phase margin at one pair per code, the DUT and the load stage at the same "
            f"code\n\n{_table(margins)}\nLargest errors\n\n{_table(summary)}")


DOCUMENT = """# PGA2 model against the benches

This file is generated by `{command}` from {origin}. Changes are lost when the command runs again.

We hold the nodal model of the sizing against the ac, noise and stb benches of the stage netlist. Each bench
runs the DUT at a code with a second stage at a code as its load, and the model loads the DUT with a copy of
itself in the same way, so each pair of codes at each corner is one comparison. The corners are {corners}.

{figures}
The local-loop phase margin is the smaller of the differential and common-mode margins of the M1 and M2 loop,
in the model as on the bench. It is compared at the pairs of the stb bench's short form, which signoff runs: every
DUT code with the load stage at code 0, since the load stage's code moves the bench's margin by a fraction of a
degree. The stb command prints only its margins, so its corner and analysis temperatures are checked
in ngspice's log of the run (stb/stb.log beside command.log).

The model's input-referred offset, summed over every device from the kit's mismatch coefficients, is held against
the 3 sigma of the offset bench's mismatch samples at each corner where signoff ran them, within 30% of the
bench's figure.

A comparison outside its tolerance is listed as a miss and does not fail the command. A missing, garbled or
incomplete log, or one of another corner, does.

## Logs

The simulated figures are read from these logs of the benches.

{logs}
## Comparison

{body}"""


ABOUT = {"gain": "Gain at 4 MHz", "bandwidth": "Bandwidth, 3 dB below the gain at 1 MHz",
         "noise": "Input-referred noise at 4 MHz, 18 dB code",
         "pm_local": "Local-loop phase margin, DUT and load stage at one code"}


def _written(path: Path) -> str:
    try:
        stamp = path.stat().st_mtime
    except OSError as error:
        raise PredictionError(f"{path}: the log is gone ({error.strerror})") from None
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M:%S")


def document(text: str, command: str, origin: str, logs: Mapping[tuple[str, str], BenchLog]) -> str:
    rows = [("Bench", "Corner", "Log", "Written (UTC)")]
    for (bench, corner), log in logs.items():
        rows.append((bench, corner, str(log.path), _written(log.path)))
        if log.run is not None:
            rows.append((f"{bench} (ngspice)", corner, str(log.run), _written(log.run)))
    names = list(dict.fromkeys(corner for _, corner in logs))
    corners_text = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    figures = [("Figure", "Bench figure", "Model row", "Error", "Tolerance")]
    for quantity in QUANTITIES:
        figures.append((ABOUT[quantity.name], f"{quantity.bench} {quantity.figure}",
                        quantity.row + (" plus the code's gain" if quantity.adds_gain else ""),
                        "model less bench" + (", over bench" if quantity.relative else ""),
                        _tolerance_text(quantity)))
    return DOCUMENT.format(command=command, origin=origin, corners=corners_text, figures=_table(figures),
                           logs=_table(rows), body=text)
