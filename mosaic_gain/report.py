from __future__ import annotations

import json
import math
from dataclasses import asdict, fields
from pathlib import Path

from mosaic_gain import noise
from mosaic_gain.model import Prediction, load_ohms, source_switch_ohms
from mosaic_gain.search import SCALE, Candidate, margin
from mosaic_gain.sizing import GAINS, Choice, SizingError, Stage

ROWS_NOT_PREDICTED = {
    "psrr": "the model is symmetric, so it sees no supply-to-differential gain without mismatch samples",
    "area": "the whole stage is not drawn yet",
}


def limit_text(row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    return f"<= {row.maximum:g}"


def predicted_rows(prediction: Prediction, limits) -> list[tuple[str, str, str, str, str, str, str]]:
    """(row, limit, predicted, corner, code, margin, verdict) for every row of the specification."""
    rows = []
    for row in limits.rows:
        if row.name in ROWS_NOT_PREDICTED:
            rows.append((row.name, limit_text(row), "not predicted", "", "", "", ROWS_NOT_PREDICTED[row.name]))
            continue
        figure = prediction.figures.get(row.name)
        if figure is None:
            raise SizingError(f"the prediction has no figure for row {row.name}")
        value = margin(figure, row) * SCALE.get(row.name, 1.0)
        verdict = "meets" if value >= 0 else "predicted miss"
        if row.stretch:
            verdict += " (stretch)"
        rows.append((row.name, limit_text(row), f"{figure.value:.3g} {row.unit}", figure.corner, figure.code,
                     f"{value:+.3g} {row.unit}", verdict))
    return rows


def table(headers: tuple[str, ...], rows) -> str:
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def devices_table(stage: Stage, typical) -> str:
    rows = []
    for device in stage.devices:
        point = typical.points.get(device.name)
        rows.append((device.name, device.model, f"{device.width:.3f}", f"{device.length:g}", device.fingers,
                     f"{device.current * 1e6:.2f}" if device.current else "switch",
                     f"{point.current * 1e6:.2f}" if point else "", f"{point.gm_id:.1f}" if point else "",
                     f"{point.saturation_margin * 1000:.0f}" if point else ""))
    return table(("Device", "Model", "W (um)", "L (um)", "Fingers", "I by ratio (uA)", "I at tt_27 (uA)",
                  "gm/ID at tt_27", "Margin at tt_27 (mV)"), rows)


def passives_table(stage: Stage, typical) -> str:
    rows = []
    for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom):
        rows.append((resistor.name, f"{resistor.plus}-{resistor.minus}", f"res_xhigh_po {resistor.width:g} x "
                     f"{resistor.length:g} um", resistor.units, f"{typical.resistance[resistor.name]:.0f} Ohm"))
    for capacitor in stage.capacitors.capacitors:
        rows.append((capacitor.name, f"{capacitor.top}-{capacitor.bottom}", f"cap_mim_m3_1 {capacitor.width:g} x "
                     f"{capacitor.length:g} um", 1, f"{typical.capacitance[capacitor.name] * 1e15:.0f} fF"))
    return table(("Element", "Nodes", "Unit", "Units", "Value at tt_27"), rows)


def resistance_table(stage: Stage, prediction: Prediction) -> str:
    """Each resistor at every corner, with the body's temperature coefficient that ngspice leaves out applied, and
    S with the on-resistance of the RS switch of each code."""
    rows = []
    for op in prediction.operating:
        rows.append((op.corner, f"{op.temp:g}", f"{op.voltages['SP']:.3f}",
                     *(f"{op.resistance[f'RS{stage.resistors.branch(gain)}P']:.0f} + "
                       f"{source_switch_ohms(stage, op, gain) / 2:.0f}" for gain in GAINS),
                     f"{load_ohms(stage, op, GAINS[-1]):.0f}", f"{op.resistance['RDEGP']:.0f}",
                     f"{op.resistance['RHEAD']:.0f}"))
    return table(("Corner", "T (C)", "S (V)", *(f"RS + Ron/2 at {gain} dB (Ohm)" for gain in GAINS),
                  f"RL at {GAINS[-1]} dB (Ohm)", "MI2 degeneration (Ohm)", "Replica head (Ohm)"), rows)


def partition_table(stage: Stage) -> str:
    """The tap and branch of each code in whole units, and what the rounding costs."""
    array = stage.resistors
    rows = []
    for gain, error in zip(GAINS, array.rounding):
        tap, branch = array.tap(gain), array.branch(gain)
        rows.append((f"{gain}", f"{tap}", f"{array.load_units[array.taps.index(tap)]}", f"{branch}",
                     f"{array.source_units[array.branches.index(branch)]}", f"{error:+.3f}"))
    return table(("Gain (dB)", "Load tap", "RL units", "RS branch", "RS units", "Rounding (dB)"), rows)


def capacitance_table(stage: Stage, typical, gain: int = GAINS[-1]) -> str:
    """The budget of D and of one output at the design corner and the highest gain."""
    from mosaic_gain.model import node_capacitance
    rows = []
    for node in ("DP", "SP", "OUTP"):
        shares = node_capacitance(stage, typical, node, gain)
        rows += [(node, name, f"{value * 1e15:.1f}") for name, value in shares]
        rows.append((node, "total", f"{sum(value for _, value in shares) * 1e15:.1f}"))
    return table(("Node", "Element", "C (fF)"), rows)


def margins_table(prediction: Prediction) -> str:
    names = sorted({name for op in prediction.operating for name in op.points})
    rows = []
    for name in names:
        values = [op.points[name].saturation_margin * 1000 for op in prediction.operating if name in op.points]
        least = min(values)
        corner = [op.corner for op in prediction.operating if name in op.points][values.index(least)]
        rows.append((name, f"{least:.0f}", corner))
    return table(("Device", "Least margin (mV)", "Corner"), rows)


def boost_table(prediction: Prediction) -> str:
    """The code of the least RS at each corner, where the refusal binds."""
    voltages = {op.corner: op.voltages for op in prediction.operating}
    least = {}
    for item in prediction.boosts:
        if item.corner not in least or item.rs < least[item.corner].rs:
            least[item.corner] = item
    return table(("Corner", "Code (dB)", "1/(gm1 gm2 ro1) (Ohm)", "Zs with rD (Ohm)", "RS/10 (Ohm)", "VCM (V)"),
                 [(item.corner, f"{item.gain}", f"{item.term:.0f}", f"{item.zs:.0f}", f"{item.rs / 10:.0f}",
                   f"{voltages[item.corner]['VCM']:.3f}") for item in least.values()])


def noise_table(stage: Stage, prediction: Prediction, listed: int = 4) -> str:
    """The noise row's worst figure split over groups of sources, each group's density referred to the input and
    its share of the power. A group of more than listed sources gives their count."""
    figure = prediction.figures["noise"]
    powers = prediction.noise_sources.get((figure.corner, figure.code))
    if not powers:
        raise SizingError(f"the prediction holds no noise sources at {figure.corner}, {figure.code}")
    total = sum(powers.values())
    if not math.isclose(math.sqrt(total) * 1e9, figure.value, rel_tol=1e-9):
        raise SizingError(f"the noise sources at {figure.corner}, {figure.code} add up to "
                          f"{math.sqrt(total) * 1e9:.4g} nV/rtHz, not the {figure.value:.4g} nV/rtHz predicted")
    rows = [(label, ", ".join(names) if len(names) <= listed else f"{len(names)} sources",
             f"{math.sqrt(power) * 1e9:.2f}", f"{100 * power / total:.1f}")
            for label, names, power in noise.grouped(stage, powers)]
    rows.append(("total", "", f"{figure.value:.2f}", "100.0"))
    return table(("Group", "Sources", "Density (nV/rtHz)", "Share of the power (%)"), rows)


def choice_record(choice: Choice) -> dict:
    return asdict(choice)


def _number(value: object) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def choice_from(record: object, source: str) -> Choice:
    known = {item.name for item in fields(Choice)}
    if not isinstance(record, dict) or set(record) != known:
        keys = sorted(record) if isinstance(record, dict) else record
        raise SizingError(f"{source}: the chosen point is garbled (it holds {keys!r})")
    values = dict(record)
    scale = values["capacitance_scale"]
    if not isinstance(scale, list) or len(scale) != len(GAINS) or not all(_number(item) for item in scale):
        raise SizingError(f"{source}: the chosen point is garbled (capacitance_scale is {scale!r})")
    values["capacitance_scale"] = tuple(scale)
    for name in ("load_taps", "source_branches"):
        gains = values[name]
        if not isinstance(gains, list) or len(gains) != len(GAINS) or not all(
                isinstance(item, int) and not isinstance(item, bool) for item in gains):
            raise SizingError(f"{source}: the chosen point is garbled ({name} is {gains!r})")
        values[name] = tuple(gains)
    for name, value in values.items():
        if name in ("capacitance_scale", "load_taps", "source_branches") or (
                name in ("common_mode", "source_level") and value is None):
            continue
        if not _number(value):
            raise SizingError(f"{source}: the chosen point is garbled ({name} is not a number but {value!r})")
    return Choice(**values)


def save(path: Path, candidate: Candidate, key: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps({"key": key, "choice": choice_record(candidate.choice),
                                     "score": candidate.score}, indent=1) + "\n")
    temporary.replace(path)


def read(path: Path, key: str) -> Choice:
    if not path.is_file():
        raise SizingError(f"no sizing in {path}; run 'mosaic-gain size' first")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path} is garbled ({error}); run 'mosaic-gain size' again") from None
    if not isinstance(data, dict) or "choice" not in data:
        raise SizingError(f"{path} is garbled; run 'mosaic-gain size' again")
    if data.get("key") != key:
        raise SizingError(f"{path} is stale (the design, the tables or the kit facts changed); run 'mosaic-gain size'")
    return choice_from(data["choice"], str(path))


DOCUMENT = """# PGA2 sizing

This file is generated by `{command}` from {origin}. Do not edit it by hand; run the command again.

The sizing searches the grid of the [sizing] table of designs/pga2.toml. Each code takes the load tap and the RS
branch that the table's gain partition names, and RS and RL are whole counts of one unit of res_xhigh_po, with
at most 0.2 dB of rounding at any code. Every candidate is built four times. The second pass puts S on its
target, the third folds the typical Zs, switch resistances and output resistance into the strings, sizes each CS
on the load that the first passes see and sizes the switches at the level that S takes at each corner, and the
last scales each code by what the model's typical gain still lacks. The candidate is biased from the gm/ID
tables and the kit facts at the seven corners of the specification, with the resistors at each corner's
temperature, each mirror copying its reference's VGS at its own VDS, M3 copying M2's VGS, and the CMFB moving
the outputs off VCM by its pair's imbalance. It is refused at any corner for less than 100 mV of saturation
margin on a biased device that is not diode-connected (M1 and MI1 less the swing of S at 2 dB), less than 100 mV
of overdrive on a signal switch, S more than 250 mV from its target, or a gm-boost term 1/(gm1 gm2 ro1) above a
tenth of a code's RS with half its switch. The survivors are scored on their least margin against the
specification, each row in units of its own limit. The best one gets one scale of CS for every code, judged at
every code against every code of the next stage on the rows that CS moves, and is then predicted at every code
of the DUT against every code of the next stage, which loads the output with its own input.

The nodal model holds every device of both stages with gm, gds, gmb, its full capacitance matrix and its drain
noise from the tables, every switch by its state with the on-resistance of the kit facts, the resistors with
their body capacitance, the MIM plates, an estimate of the M1 and switch n-wells (0.12 fF/um2, the figure of the
kit's extraction rules, on an estimate of the drawn well) and 10 fF of wiring on each output. Loop margins come
from Tian's method at the stb bench's probe points. The input noise adds the drain noise of every device and the
4kT/R of every resistor, each source under the name of its element (X. before those of the next stage), and the
table of input noise by source groups them at the noise row's worst corner and codes. Offset sums the threshold
and current-factor mismatch of every biased device of the DUT from the kit facts. HD3 counts only the loop's
finite gain in M2 and hard clipping, so it is a bound on that mechanism and not a full prediction. PSRR and area
are not predicted.

{body}"""


def document(text: str, command: str, origin: str) -> str:
    return DOCUMENT.format(command=command, origin=origin, body=text)
