from __future__ import annotations

import contextlib
import itertools
import math
import multiprocessing
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import MISSING, dataclass, fields, replace
from pathlib import Path

import numpy as np

from mosaic_gain import model, sizing
from mosaic_gain.kitfacts import KitFactsError
from mosaic_gain.model import Figure, ModelError, Prediction
from mosaic_gain.sizing import GAINS, Choice, SizingError, Stage
from mosaic_gain.spec import SpecError
from mosaic_gain.tables import TableError

# Rows that the score weighs, with the size of one unit of margin. hd3 is left out, because clipping puts it
# out of reach at the low codes whatever the sizing (review finding DR10); it is still predicted.
SCALE = {"gain_error": 0.7, "bandwidth": 51.0, "band_flatness": 0.25, "peaking": 1.0, "pm_local": 45.0,
         "pm_cm": 45.0, "noise": 15.0, "supply_current": 150.0, "offset": 5.0, "hd3_18db": 50.0}
CAPACITANCE_SCALES = (0.05, 0.1, 0.2, 0.35, 0.5, 0.65, 0.8, 1.0)
# The rows that CS moves. The common-mode local loop does not see CS, so only its differential margin counts.
RESPONSE_ROWS = {"gain_error": "gain_error", "bandwidth": "bandwidth", "band_flatness": "band_flatness",
                 "peaking": "peaking", "pm_differential": "pm_local", "pm_cm": "pm_cm"}  # figure: its row
SCREEN_GAINS = (2, 18)
NEXT_GAINS = (18,)  # codes of the next stage in the screening
SHORTLIST = 10  # best screened candidates whose CS the search sizes before it chooses
FRONT_ROWS = ("noise", "bandwidth", "supply_current")  # the front trades the first two within a limit on the third
FOLD_HZ = np.array([1e3])  # the typical gain that the third pass of the build corrects


@dataclass(frozen=True)
class Candidate:
    choice: Choice
    stage: Stage | None
    reasons: tuple[str, ...]  # refusals
    prediction: Prediction | None
    score: float  # least margin over the scored rows, in units of SCALE; -inf when refused
    tiebreak: float = 0.0  # sum of the margins, which decides between equal scores


def margin(figure: Figure, row) -> float:
    """Margin of a predicted figure against its row, positive when met, in units of SCALE."""
    scale = SCALE[row.name] if row.name in SCALE else 1.0
    margins = []
    if row.minimum is not None:
        margins.append((figure.value - row.minimum) / scale)
    if row.maximum is not None:
        margins.append((row.maximum - figure.value) / scale)
    if not margins:
        raise SizingError(f"row {row.name} has no limit")
    return min(margins)


def score(prediction: Prediction, limits, rows=tuple(SCALE)) -> float:
    values = [margin(prediction.figures[name], limits.row(name)) for name in rows if name in prediction.figures]
    if not values:
        raise SizingError("the prediction holds none of the scored rows")
    return min(values)


LIST_KEYS = ("load_taps", "source_branches")  # one list per candidate, never searched
MICROAMPERES = ("input_current", "mirror_current", "reference", "bias_current", "replica_input", "replica_mirror",
                "tail", "follower")  # uA in the design file


def combinations(table, name: str = "[sizing]") -> list[dict]:
    """Every combination of a design table, in the design file's units; a list is searched, a number is fixed."""
    known = {item.name: item for item in fields(Choice)}
    if unknown := sorted(set(table) - set(known)):
        raise SpecError(f"{name} has unknown keys {unknown}; it takes {', '.join(sorted(known))}")
    values: dict[str, list] = {}
    for key, value in table.items():
        items = value if isinstance(value, list) else [value]
        if key in LIST_KEYS:
            if (not isinstance(value, list) or len(value) != len(GAINS)
                    or not all(isinstance(item, int) and not isinstance(item, bool) for item in value)):
                raise SpecError(f"{name} {key} takes a list of {len(GAINS)} gains in dB, one per code, not {value!r}")
            values[key] = [tuple(value)]
            continue
        if key == "capacitance_scale":
            if not isinstance(value, list) or not value:
                raise SpecError(f"{name} capacitance_scale takes a list of {len(GAINS)} numbers, one per gain")
            items = [tuple(value)] if not isinstance(value[0], list) else [tuple(item) for item in value]
            if any(len(item) != len(GAINS) for item in items):
                raise SpecError(f"{name} capacitance_scale takes {len(GAINS)} numbers, one per gain, not {value!r}")
        if not items:
            raise SpecError(f"{name} {key} is an empty list")
        for item in items:
            numbers = item if isinstance(item, tuple) else (item,)
            if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                       and number > 0 for number in numbers):
                raise SpecError(f"{name} {key} takes positive numbers, not {item!r}")
        values[key] = items
    required = [item.name for item in fields(Choice) if item.default is MISSING]
    if missing := sorted(item for item in required if item not in values):
        raise SpecError(f"{name} lacks {missing}")
    keys = list(values)
    return [dict(zip(keys, combination)) for combination in itertools.product(*(values[key] for key in keys))]


def choice_of(values: dict) -> Choice:
    """The candidate of one combination, in SI units."""
    arguments = dict(values)
    arguments["rs"] = float(arguments["rs"])
    for key in MICROAMPERES:
        if key in arguments:
            arguments[key] = arguments[key] * 1e-6
    return Choice(**arguments)


def search_table(design) -> dict:
    """[sizing] with every key of [search] in place of its value there."""
    return {**design.sizing, **design.search}


def grid(design) -> list[Choice]:
    """Every candidate of the search: [sizing] with the lists of [search] in place."""
    return [choice_of(values) for values in combinations(search_table(design), "[search]" if design.search
                                                          else "[sizing]")]


def point(design) -> Choice:
    """The one point of [sizing], which the search wrote and CI sizes."""
    if searched := [key for key, value in design.sizing.items()
                    if isinstance(value, list) and key not in LIST_KEYS
                    and (key != "capacitance_scale" or (value and isinstance(value[0], list)))]:
        raise SpecError(f"[sizing] holds a list for {', '.join(searched)}; it holds one point, and a grid belongs in "
                        f"[search], which make search reads")
    return choice_of(combinations(design.sizing)[0])


def settle(choice: Choice, tables, facts, corners) -> Stage:
    """Build the stage four times. The second pass puts S on its target, the third folds the typical Zs,
    switch resistance and output resistance into the strings, sizes CS on the load that the first passes see and
    the switches at the level that S takes at each corner. The last scales each code by what the model's typical
    gain still lacks, which takes in what the fold leaves out (M3 copying M2 at another VDS, for one)."""
    typical_corner = next(corner for corner in corners if corner.name == sizing.DESIGN_CORNER)
    stage = sizing.build(choice, tables, facts)
    typical = model.operating(stage, tables, facts, typical_corner)
    if choice.source_level is not None:
        # The first pass sets the replica's head from a rough VGS of its M2 copy.
        stage = sizing.build(choice, tables, facts, level_error=typical.voltages["SP"] - choice.source_level)
        typical = model.operating(stage, tables, facts, typical_corner)
    levels, gates = dict(stage.levels), {}
    for corner in corners:
        try:
            voltages = model.operating(stage, tables, facts, corner).voltages
        except (ModelError, TableError, KitFactsError):
            continue
        levels[corner.name], gates[corner.name] = voltages["SP"], voltages["DP"]
    settings = dict(load=model.output_load(stage, typical), zs=model.boost(stage, typical).zs,
                    switch_resistance=tuple(model.switch_ohms(stage, typical, gain) for gain in GAINS),
                    output_resistance=1 / (typical.points["M3P"].gds + typical.points["MLP"].gds), levels=levels,
                    level_error=stage.level_error, gates=gates or None,
                    node_load=sum(value for name, value in model.node_capacitance(stage, typical, "DP", GAINS[-1])
                                  if not name.startswith("CD")))
    stage = sizing.build(choice, tables, facts, **settings)
    typical = model.operating(stage, tables, facts, typical_corner)
    correction = []
    for gain in GAINS:
        low = abs(model.differential_gain(model.circuit(stage, typical, gain), FOLD_HZ)[0])
        correction.append(10 ** (gain / 20) / low)
    return sizing.build(choice, tables, facts, correction=tuple(correction), switch_type=stage.switch_type, **settings)


def evaluate(choice: Choice, tables, facts, limits, band_edge: float, gains=SCREEN_GAINS, next_gains=NEXT_GAINS,
             per_decade: int = 15) -> Candidate:
    try:
        stage = settle(choice, tables, facts, limits.corners)
    except (SizingError, ModelError, TableError, KitFactsError) as error:
        return Candidate(choice, None, (f"cannot be built: {error}",), None, -math.inf)
    points, failures = model.operating_points(stage, tables, facts, limits.corners)
    reasons = tuple(failures) + tuple(model.refusals(stage, points))
    if reasons:
        return Candidate(choice, stage, reasons, None, -math.inf)
    try:
        prediction = model.predict(stage, points, facts, band_edge, next_gains=next_gains, per_decade=per_decade,
                                   gains=gains)
    except ModelError as error:
        return Candidate(choice, stage, (f"the model cannot judge it: {error}",), None, -math.inf)
    return Candidate(choice, stage, (), prediction, score(prediction, limits))


def best(candidates: list[Candidate]) -> Candidate:
    """Highest score, then the highest tiebreak; the earliest of equal ones."""
    if not candidates:
        raise SizingError("no candidate to choose from")
    return max(enumerate(candidates), key=lambda item: (round(item[1].score, 6), item[1].tiebreak, -item[0]))[1]


def tune_capacitors(candidate: Candidate, tables, facts, limits, band_edge: float, echo=print) -> Candidate:
    """One scale of CS for every code, from CAPACITANCE_SCALES, judged at every code against every code of the
    next stage: the scale that meets the most response rows, then the best least margin of them. Each code's CS
    also sets how much of the next stage's input the DUT sees, so no code's CS can be sized alone. A row that
    misses at every scale, such as a bandwidth that CS cannot bring to its limit, does not pull CS past a row
    that it could meet. The other rows do not move with CS, so they would only tie the choice."""
    trials = []
    for scale in CAPACITANCE_SCALES:
        trial = replace(candidate.choice, capacitance_scale=(scale,) * len(GAINS))
        result = evaluate(trial, tables, facts, limits, band_edge, gains=GAINS, next_gains=GAINS)
        met = -1
        if result.prediction is not None:
            margins = [margin(result.prediction.figures[name], limits.row(row)) for name, row in RESPONSE_ROWS.items()]
            met = sum(value >= 0 for value in margins)
            result = replace(result, score=min(margins), tiebreak=sum(margins))
        echo(f"  CS at {scale:g} of the cancelling value: "
             + (f"{met} of {len(RESPONSE_ROWS)} response rows met, response score {result.score:.3f}" if met >= 0
                else "; ".join(result.reasons[:1])))
        trials.append((met, result))
    most = max(met for met, _ in trials)
    chosen = best([result for met, result in trials if met == most])
    echo(f"  CS at every code: {chosen.choice.capacitance_scale[0]:g} of the cancelling value")
    return evaluate(chosen.choice, tables, facts, limits, band_edge)


# WHOLE SEARCH
_SHARED: dict = {}


def _screen(choice: Choice) -> Candidate:
    shared = _SHARED
    return evaluate(choice, shared["tables"], shared["facts"], shared["limits"], shared["edge"])


def _mapped(function, items: list, tables, facts, limits, band_edge: float, jobs: int):
    """The function over the items in their order, on forked workers that find the tables here without pickling
    them."""
    _SHARED.update(tables=tables, facts=facts, limits=limits, edge=band_edge)
    try:
        with contextlib.ExitStack() as stack:
            if jobs > 1:
                pool = stack.enter_context(ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")))
                yield from pool.map(function, items, chunksize=1)
            else:
                yield from map(function, items)
    finally:
        _SHARED.clear()


def screen(choices: list[Choice], tables, facts, limits, band_edge: float, jobs: int = 1,
           echo=print) -> list[Candidate]:
    """Every candidate evaluated at the screening codes, in the order given, with a progress line every 2%."""
    echo(f"search: {len(choices)} candidates on {jobs} processes")
    step = max(1, len(choices) // 50)
    screened: list[Candidate] = []
    admitted = 0
    top = -math.inf
    for candidate in _mapped(_screen, choices, tables, facts, limits, band_edge, jobs):
        screened.append(candidate)
        if not candidate.reasons:
            admitted += 1
            top = max(top, candidate.score)
        if len(screened) % step == 0 or len(screened) == len(choices):
            echo(f"  screened {len(screened)} of {len(choices)}, {admitted} admitted, best score "
                 + (f"{top:.3f}" if admitted else "none yet"))
    return screened


def _tune(candidate: Candidate) -> Candidate:
    shared = _SHARED
    return tune_capacitors(candidate, shared["tables"], shared["facts"], shared["limits"], shared["edge"],
                           echo=lambda text: None)


def shortlist(screened: list[Candidate], current_limit: float, count: int = SHORTLIST) -> list[Candidate]:
    """The best admitted candidates by screened score and the front within the current limit, each once, in the
    order of the grid."""
    admitted = [candidate for candidate in screened if not candidate.reasons]
    ranked = sorted(admitted, key=lambda item: (-round(item.score, 6), -item.tiebreak))[:count]
    chosen = {id(candidate) for candidate in ranked + front(screened, current_limit)}
    return [candidate for candidate in screened if id(candidate) in chosen]


def tune_all(candidates: list[Candidate], tables, facts, limits, band_edge: float, jobs: int = 1,
             echo=print) -> list[Candidate]:
    """Each candidate with its CS sized and scored again, since the screening holds CS at its start."""
    echo(f"search: sizing CS of {len(candidates)} shortlisted candidates on {jobs} processes")
    tuned: list[Candidate] = []
    for candidate in _mapped(_tune, candidates, tables, facts, limits, band_edge, jobs):
        tuned.append(candidate)
        echo(f"  tuned {len(tuned)} of {len(candidates)}, score {candidate.score:.3f}")
    return tuned


def choose(screened: list[Candidate]) -> Candidate:
    """The best admitted candidate."""
    admitted = [candidate for candidate in screened if not candidate.reasons]
    if not admitted:
        raise SizingError("every candidate is refused; first reasons: " +
                          "; ".join(reason for candidate in screened[:3] for reason in candidate.reasons[:1]))
    return best(admitted)


def front(candidates: list[Candidate], current_limit: float) -> list[Candidate]:
    """The admitted candidates within the current limit that no other beats on both noise and least bandwidth, by
    rising noise."""
    within = []
    for candidate in candidates:
        if candidate.reasons:
            continue
        figures = candidate.prediction.figures
        if missing := [row for row in FRONT_ROWS if row not in figures]:
            raise SizingError(f"a candidate's prediction has no {', '.join(missing)}, which the front needs")
        if figures["supply_current"].value <= current_limit:
            within.append(candidate)
    within.sort(key=lambda item: (item.prediction.figures["noise"].value, -item.prediction.figures["bandwidth"].value))
    kept: list[Candidate] = []
    for candidate in within:
        if not kept or candidate.prediction.figures["bandwidth"].value > kept[-1].prediction.figures["bandwidth"].value:
            kept.append(candidate)
    return kept


def size_point(choice: Choice, tables, facts, limits, band_edge: float, echo=print) -> Candidate:
    """One point held to the refusals, its CS sized, and predicted whole."""
    screened = evaluate(choice, tables, facts, limits, band_edge)
    if screened.reasons:
        raise SizingError("the point of [sizing] is refused: " + "; ".join(screened.reasons))
    echo(f"sizing: the point of [sizing], screened score {screened.score:.3f}; sizing CS at every code pair")
    tuned = tune_capacitors(screened, tables, facts, limits, band_edge, echo)
    echo("  predicting every code against every code of the next stage at every corner")
    final = evaluate(tuned.choice, tables, facts, limits, band_edge, gains=GAINS, next_gains=GAINS,
                     per_decade=model.POINTS_PER_DECADE)
    if final.reasons:
        raise SizingError("the chosen point is refused in its final prediction: " + "; ".join(final.reasons))
    return final


# THE DESIGN FILE
MARK = "# Point chosen by "
TABLE_HEADER = re.compile(r"\s*\[\[?[\w.-]+\]\]?\s*(#.*)?$")


def toml_value(value) -> str:
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"cannot write {value!r} into the design file")
    return repr(value)


def write_point(path: Path, values: dict, note: str) -> str:
    """The design file with each value given written into [sizing], each line's comment kept, and the note as the
    first line of the table. Nothing outside [sizing] changes."""
    lines = Path(path).read_text().splitlines(keepends=True)
    try:
        start = next(number for number, line in enumerate(lines) if line.strip() == "[sizing]")
    except StopIteration:
        raise SpecError(f"{path}: no [sizing] table to write the point into") from None
    end = next((number for number in range(start + 1, len(lines)) if TABLE_HEADER.match(lines[number])), len(lines))
    body = lines[start + 1:end]
    if body and body[0].startswith(MARK):
        body = body[1:]
    written = set()
    for number, line in enumerate(body):
        key = line.split("=", 1)[0].strip() if "=" in line and not line.lstrip().startswith("#") else None
        if key in values:
            code, hash_, comment = line.rstrip("\n").partition("  #")
            text = code.split("=", 1)[1].strip()
            if text.startswith("[") and text.count("[") != text.count("]"):
                raise SpecError(f"{path}: [sizing] {key} spans lines, which the search does not rewrite")
            body[number] = f"{key} = {toml_value(values[key])}" + (f"  #{comment}" if hash_ else "") + "\n"
            written.add(key)
    body += [f"{key} = {toml_value(values[key])}\n" for key in values if key not in written]
    return "".join(lines[:start + 1] + [f"{MARK}{note}\n"] + body + lines[end:])
