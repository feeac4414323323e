from __future__ import annotations

import contextlib
import itertools
import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import MISSING, dataclass, fields, replace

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
CAPACITANCE_SCALES = (0.2, 0.35, 0.5, 0.65, 0.8, 1.0)
# The rows that CS moves. The common-mode local loop does not see CS, so only its differential margin counts.
RESPONSE_ROWS = {"gain_error": "gain_error", "bandwidth": "bandwidth", "band_flatness": "band_flatness",
                 "peaking": "peaking", "pm_differential": "pm_local", "pm_cm": "pm_cm"}  # figure: its row
SCREEN_GAINS = (2, 18)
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


def grid(design) -> list[Choice]:
    """Every candidate of the design file's [sizing] table; a list is searched, a number is fixed."""
    table = design.sizing
    known = {item.name: item for item in fields(Choice)}
    if unknown := sorted(set(table) - set(known)):
        raise SpecError(f"[sizing] has unknown keys {unknown}; it takes {', '.join(sorted(known))}")
    values: dict[str, list] = {}
    for key, value in table.items():
        items = value if isinstance(value, list) else [value]
        if key in ("load_taps", "source_branches"):
            if (not isinstance(value, list) or len(value) != len(GAINS)
                    or not all(isinstance(item, int) and not isinstance(item, bool) for item in value)):
                raise SpecError(f"[sizing] {key} takes a list of {len(GAINS)} gains in dB, one per code, not {value!r}")
            values[key] = [tuple(value)]
            continue
        if key == "capacitance_scale":
            if not isinstance(value, list) or not value:
                raise SpecError(f"[sizing] capacitance_scale takes a list of {len(GAINS)} numbers, one per gain")
            items = [tuple(value)] if not isinstance(value[0], list) else [tuple(item) for item in value]
            if any(len(item) != len(GAINS) for item in items):
                raise SpecError(f"[sizing] capacitance_scale takes {len(GAINS)} numbers, one per gain, not {value!r}")
        if not items:
            raise SpecError(f"[sizing] {key} is an empty list")
        for item in items:
            numbers = item if isinstance(item, tuple) else (item,)
            if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                       and number > 0 for number in numbers):
                raise SpecError(f"[sizing] {key} takes positive numbers, not {item!r}")
        values[key] = items
    required = [item.name for item in fields(Choice) if item.default is MISSING]
    if missing := sorted(name for name in required if name not in values):
        raise SpecError(f"[sizing] lacks {missing}")
    keys = list(values)
    choices = []
    for combination in itertools.product(*(values[key] for key in keys)):
        arguments = dict(zip(keys, combination))
        for key in ("rs",):
            arguments[key] = float(arguments[key])
        for key in ("input_current", "mirror_current", "reference", "bias_current", "replica_input",
                    "replica_mirror", "tail", "follower"):
            if key in arguments:
                arguments[key] = arguments[key] * 1e-6  # uA in the design file
        choices.append(Choice(**arguments))
    return choices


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


def evaluate(choice: Choice, tables, facts, limits, band_edge: float, gains=SCREEN_GAINS, next_gains=(18,),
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
    """CS of each code on its own, from CAPACITANCE_SCALES, for the best least margin of that code's response
    rows. The other rows do not move with CS, so they would only tie the choice."""
    scales = list(candidate.choice.capacitance_scale)
    for position, gain in enumerate(GAINS):
        trials = []
        for scale in CAPACITANCE_SCALES:
            trial = replace(candidate.choice, capacitance_scale=tuple(scales[:position] + [scale] + scales[position + 1:]))
            result = evaluate(trial, tables, facts, limits, band_edge, gains=(gain,))
            if result.prediction is not None:
                margins = [margin(result.prediction.figures[name], limits.row(row)) for name, row in RESPONSE_ROWS.items()]
                result = replace(result, score=min(margins), tiebreak=sum(margins))
            trials.append(result)
        chosen = best(trials)
        scales[position] = chosen.choice.capacitance_scale[position]
        echo(f"  CS at {gain} dB: {scales[position]:g} of the cancelling value (response score {chosen.score:.3f})")
    return evaluate(replace(candidate.choice, capacitance_scale=tuple(scales)), tables, facts, limits, band_edge)


# WHOLE SEARCH
_SHARED: dict = {}


def _screen(choice: Choice) -> Candidate:
    shared = _SHARED
    return evaluate(choice, shared["tables"], shared["facts"], shared["limits"], shared["edge"])


def run(design, limits, tables, facts, band_edge: float, jobs: int = 1, echo=print) -> tuple[Candidate, list[Candidate]]:
    """Screen every candidate of the grid, take the best, size its CS code by code and predict it whole."""
    choices = grid(design)
    echo(f"sizing: {len(choices)} candidates on {jobs} processes")
    # The workers are forked, so they find the tables here without pickling them.
    _SHARED.update(tables=tables, facts=facts, limits=limits, edge=band_edge)
    screened: list[Candidate] = []
    try:
        with contextlib.ExitStack() as stack:
            if jobs > 1:
                pool = stack.enter_context(ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("fork")))
                results = pool.map(_screen, choices, chunksize=1)
            else:
                results = map(_screen, choices)
            for candidate in results:
                screened.append(candidate)
                if len(screened) % 10 == 0 or len(screened) == len(choices):
                    echo(f"  screened {len(screened)} of {len(choices)}")
    finally:
        _SHARED.clear()
    admitted = [candidate for candidate in screened if not candidate.reasons]
    echo(f"  {len(admitted)} admitted, {len(screened) - len(admitted)} refused")
    if not admitted:
        raise SizingError("every candidate is refused; first reasons: " +
                          "; ".join(reason for candidate in screened[:3] for reason in candidate.reasons[:1]))
    chosen = best(admitted)
    echo(f"  best screened score {chosen.score:.3f}; sizing CS code by code")
    tuned = tune_capacitors(chosen, tables, facts, limits, band_edge, echo)
    echo("  predicting every code against every code of the next stage at every corner")
    final = evaluate(tuned.choice, tables, facts, limits, band_edge, gains=GAINS, next_gains=GAINS,
                     per_decade=model.POINTS_PER_DECADE)
    if final.reasons:
        raise SizingError("the chosen point is refused in its final prediction: " + "; ".join(final.reasons))
    return final, screened
