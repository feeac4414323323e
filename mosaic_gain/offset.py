from __future__ import annotations

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from mosaic_gain import model
from mosaic_gain.prediction import LOG, FIGURE_LINE, PredictionError, _number, _table, log_lines
from mosaic_gain.sizing import GAINS

BENCH = "offset"
# The bench measures at 18 dB and at 2 dB, the code with the largest RS. Signoff holds one value of vos_mv a sample
# to the offset row and refuses a run that prints it twice, so vos_mv is the 2 dB code's offset, which bounds the
# row, and the 18 dB code's is printed apart (review finding RV2).
FIGURES = {GAINS[0]: "vos_mv", GAINS[-1]: "vos_18db_mv"}  # by gain in dB
GAIN = GAINS[-1]  # dB, the code at which the model is compared
FIGURE = FIGURES[GAIN]
TOLERANCE = 0.30  # of the bench's 3 sigma
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")


class OffsetError(PredictionError):
    pass


@dataclass(frozen=True)
class Samples:
    corner: str
    values: tuple[float, ...]  # mV, in sample order
    folder: Path

    @property
    def mean(self) -> float:
        return statistics.fmean(self.values)

    @property
    def sigma(self) -> float:
        """Sample standard deviation, with n - 1 in the denominator."""
        return statistics.stdev(self.values)

    @property
    def three_sigma(self) -> float:
        return 3 * self.sigma

    @property
    def row_figure(self) -> float:
        """Mean plus or minus 3 sigma, whichever lies further from zero, as the offset row holds it."""
        return max(self.mean - self.three_sigma, self.mean + self.three_sigma, key=abs)


# READING
def read_sample(path: Path, corner, figure: str = FIGURE) -> float:
    path = Path(path)
    lines = log_lines(path, BENCH, corner, OffsetError)
    values = [(number, match[2].strip()) for number, line in enumerate(lines, 1)
              if (match := FIGURE_LINE.fullmatch(line.strip())) and match[1] == figure]
    if len(values) != 1:
        raise OffsetError(f"{path}: {len(values)} lines of {figure}, where one is printed")
    number, text = values[0]
    try:
        return _number(text, path, number, figure)
    except PredictionError as error:
        raise OffsetError(str(error)) from None


def read_samples(folder: Path, corner, count: int, figure: str = FIGURE) -> Samples:
    """The offset figure of samples 1 to count at a corner, from <folder>/offset/<corner>_sample_<n>/command.log,
    by default the 18 dB code's."""
    if count < 2:
        raise OffsetError(f"{count} samples leave no sigma")
    bench = Path(folder) / BENCH
    if not bench.is_dir():
        raise OffsetError(f"{bench}: no folder of offset logs")
    numbers = sorted(int(match[2]) for path in bench.iterdir()
                     if (match := SAMPLE_FOLDER.fullmatch(path.name)) and match[1] == corner.name)
    if numbers != list(range(1, count + 1)):
        extra = sorted(set(numbers) - set(range(1, count + 1)))
        missing = sorted(set(range(1, count + 1)) - set(numbers))
        raise OffsetError(f"{bench}: the samples at {corner.name} are not 1 to {count}"
                          + (f"; missing {', '.join(map(str, missing))}" if missing else "")
                          + (f"; not asked for {', '.join(map(str, extra))}" if extra else ""))
    values = tuple(read_sample(bench / f"{corner.name}_sample_{number}" / LOG, corner, figure) for number in numbers)
    return Samples(corner.name, values, bench)


def find_folder(folders: Sequence[Path]) -> Path:
    """The one folder of logs among folders that holds the offset bench's samples."""
    found = [Path(folder) for folder in folders if (Path(folder) / BENCH).is_dir()]
    if not found:
        raise OffsetError(f"no folder of offset logs in {', '.join(str(folder) for folder in folders) or 'no folder'}")
    if len(found) > 1:
        raise OffsetError(f"offset logs in more than one folder: {', '.join(str(folder) for folder in found)}")
    return found[0]


def sampled_corners(folder: Path, corner_list: Iterable) -> list:
    """The corners of the specification that have sample folders, in the specification's order."""
    bench = Path(folder) / BENCH
    if not bench.is_dir():
        raise OffsetError(f"{bench}: no folder of offset logs")
    names = {match[1] for path in bench.iterdir() if (match := SAMPLE_FOLDER.fullmatch(path.name))}
    known = list(corner_list)
    if unknown := sorted(names - {corner.name for corner in known}):
        raise OffsetError(f"{bench}: samples at {', '.join(unknown)}, which is no corner of the specification")
    chosen = [corner for corner in known if corner.name in names]
    if not chosen:
        raise OffsetError(f"{bench}: no sample folder at any corner")
    return chosen


# MODEL
def predicted(stage, table_set, facts, corner_list: Sequence, gain: int = GAIN) -> dict[str, float]:
    """The model's 3 sigma input-referred offset in mV at a code of the offset bench, by corner."""
    if gain not in FIGURES:
        raise OffsetError(f"the offset bench measures at {' and '.join(map(str, FIGURES))} dB, not at {gain} dB")
    operating, failures = model.operating_points(stage, table_set, facts, corner_list)
    if failures:
        raise OffsetError("; ".join(failures))
    return {op.corner: 3 * model.mismatch_sigma(stage, op, facts, gain) * 1e3 for op in operating}


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    corner: str
    predicted: float  # mV, 3 sigma
    samples: Samples
    gain: int = GAIN  # dB
    limit: float | None = None  # mV, the offset row's bound on mean plus and minus 3 sigma

    @property
    def row_miss(self) -> bool:
        return self.limit is not None and not abs(self.samples.row_figure) <= self.limit

    @property
    def error(self) -> float:
        return (self.predicted - self.samples.three_sigma) / self.samples.three_sigma

    @property
    def miss(self) -> bool:
        return not abs(self.error) <= TOLERANCE


def compare(figures: Mapping[str, float], sample_sets: Sequence[Samples], gain: int = GAIN,
            limit: float | None = None) -> list[Comparison]:
    comparisons = []
    for samples in sample_sets:
        if samples.corner not in figures:
            raise OffsetError(f"the model has no offset at {samples.corner}")
        value = figures[samples.corner]
        if not (math.isfinite(value) and value > 0):
            raise OffsetError(f"the model's offset at {samples.corner} is {value}, not a positive number")
        if not samples.three_sigma > 0:
            raise OffsetError(f"the offset samples at {samples.corner} do not spread, so they leave no relative error")
        comparisons.append(Comparison(samples.corner, value, samples, gain, limit))
    if not comparisons:
        raise OffsetError("no offset samples to compare")
    return comparisons


def largest(comparisons: Sequence[Comparison]) -> Comparison:
    """The comparison with the largest error in size. The first of equal ones wins."""
    if not comparisons:
        raise OffsetError("no offset comparison")
    return max(enumerate(comparisons), key=lambda pair: (abs(pair[1].error), -pair[0]))[1]


def report(comparisons: Sequence[Comparison]) -> str:
    """The model against the samples, and each code's samples against the offset row where its bound is given.
    signoff judges the 2 dB code alone (vos_mv), so the row column is the only judge of the 18 dB code."""
    rows = [("Code (dB)", "Corner", "Samples", "Mean (mV)", "Sigma (mV)", "3 sigma bench (mV)",
             "Mean +- 3 sigma (mV)", "Row", "3 sigma model (mV)", "Error", "Verdict")]
    for item in comparisons:
        samples = item.samples
        row = "" if item.limit is None else ("miss" if item.row_miss else "meets")
        rows.append((str(item.gain), item.corner, str(len(samples.values)), f"{samples.mean:+.3f}",
                     f"{samples.sigma:.3f}", f"{samples.three_sigma:.3f}", f"{samples.row_figure:+.3f}", row,
                     f"{item.predicted:.3f}", f"{item.error * 100:+.1f}%", "miss" if item.miss else "ok"))
    worst = largest(comparisons)
    codes = " and ".join(str(gain) for gain in dict.fromkeys(item.gain for item in comparisons))
    return (f"Input-referred offset at {codes} dB, model against {len(worst.samples.values)} mismatch samples of the "
            f"offset bench, tolerance {TOLERANCE * 100:g}% of the bench's 3 sigma, read from "
            f"{worst.samples.folder}/<corner>_sample_<n>/{LOG}\n\n{_table(rows)}\n"
            f"Largest error {worst.error * 100:+.1f}% at {worst.corner}, {worst.gain} dB\n")
