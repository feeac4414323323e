from __future__ import annotations

import hashlib
import itertools
import json
import math
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mosaic_gain import ngspice, resistors
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.resistors import KitResistor, ResistorError
from mosaic_gain.spec import Corner, kit_folder
from mosaic_gain.tables import KIT_PREFIX, device_vector, instance, kit_digest, ngspice_version, read_rows, write_atomic

FORMAT = 3  # raise when the stored facts or their meaning change
MOST_JOBS = 4

# RESISTORS
RESISTOR = "res_xhigh_po"
RESISTOR_WIDTHS = {1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}  # um, the fixed-width models we use
RESISTOR_LENGTHS = (10.0, 40.0)  # um, measured
SHORTEST_RESISTOR = 0.5  # um, lmin of the kit's layout generator
TEST_VOLTAGE = 0.01  # V, small to keep the voltage coefficient out

# The body of the kit's model depends on node voltages, so ngspice makes it a behavioural resistor and drops the
# tc1 and tc2 of its model. The deck's resistors therefore take the same length edit as the signoff benches, which
# gives each body its resistance at the corner's temperature. The heads keep their own coefficients.

# MIM CAPACITORS
CAPACITOR = "cap_mim_m3_1"
CAPACITOR_SIZES = ((4.0, 4.0), (30.0, 30.0), (5.0, 30.0))  # w, l in um, measured
CAPACITOR_SIDES = (2.0, 30.0)  # um, least and greatest w or l of the kit's layout generator
TEST_FREQUENCY = 1e6  # Hz

# MISMATCH
MISMATCH_MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
MISMATCH_SIZES = ((2.0, 1.0), (8.0, 4.0))  # W, L in um, one finger each
SAMPLES = 1000  # per model and size

SWITCH_MODELS = {"nfet_01v8_lvt": (2.5, 0.15), "pfet_01v8_lvt": (6.0, 0.35)}  # finger width and length in um
SWITCH_FINGERS = 4  # of the measured switch
SWITCH_LEVELS = (0.2, 1.3, 0.01)  # V, first, last and step of the channel's level
SWITCH_VOLTAGE = 0.001  # V across the measured switch
SWITCH_OFF = 1e-12  # S, least conductance kept of a finger that is off
SAMPLED = ("vth", "id")
MISMATCH_SEED = 4242  # of the first mismatch run, the next ones count up
GATE_DRIVE = 0.9  # V, |VGS| of the mismatch samples
DRAIN = 0.75  # V, |VDS|
SCALING_SPREAD = 1.25  # greatest ratio between the Avt of the two sizes

# ngspice draws the mismatch of every subcircuit instance on its own, so one run holds all samples of a size.
SHARED_DRAW = 0.5  # fewer distinct thresholds than this share of the samples means one draw per run


class KitFactsError(ValueError):
    pass


# CORNER MODELS
def _words(line: str) -> list[str]:
    return [word.strip("\"'") for word in line.split()]


def library_section(library: Path, section: str) -> list[str]:
    try:
        return ngspice.library_section(library, section)
    except SimulationError as error:
        raise KitFactsError(str(error)) from None


def corner_models(kit: Path, corner: Corner, mismatch: bool = False) -> list[str]:
    library = ngspice.kit_library(kit)
    section = f"{corner.process}_mm" if mismatch else corner.process
    lines = library_section(library, section)

    swaps = []
    if corner.res is not None:
        swaps.append(("parameters_res_nom", f"parameters_res_{corner.res}"))
    if corner.cap is not None:
        swaps.append(("parameters_cap_nom", f"parameters_cap_{corner.cap}"))
    if corner.res is not None or corner.cap is not None:
        swaps.append(("res_typical__cap_typical", f"res_{corner.res or 'typical'}__cap_{corner.cap or 'typical'}"))
    for old, new in swaps:
        hits = [index for index, line in enumerate(lines) if line.startswith(".include") and old in line]
        if not hits:
            raise KitFactsError(f"{library}: section '{section}' includes no {old} to replace by {new} "
                                f"for corner '{corner.name}'")
        for index in hits:
            lines[index] = lines[index].replace(old, new)

    for line in lines:
        if line.startswith(".include") and not Path(_words(line)[1]).is_file():
            raise KitFactsError(f"corner '{corner.name}' needs {_words(line)[1]}, which the kit does not have")
    return lines


def subcircuit_ports(lines: list[str], name: str) -> list[str]:
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    for line in lines:
        if not line.startswith(".include"):
            continue
        if match := pattern.search(Path(_words(line)[1]).read_text(errors="replace")):
            return [word for word in match[1].split() if "=" not in word]
    raise KitFactsError(f"the kit's model files define no subcircuit {name}")


def typical_corner(limits) -> Corner:
    for corner in limits.corners:
        if corner.process == "tt" and corner.res is None and corner.cap is None:
            return corner
    raise KitFactsError("the specification has no tt corner with typical passives to measure mismatch at")


# FACTS
@dataclass(frozen=True)
class ResistorFacts:
    corner: str
    width: float  # um
    sheet: float  # Ohm per square of body at the corner's temperature
    end: float  # Ohm, both heads and their contacts
    capacitance_fixed: float  # F to substrate, half at each terminal
    capacitance_per_length: float  # F/um
    body_tc1: float  # 1/K
    body_tc2: float  # 1/K^2
    body_nominal: float  # C
    head_tc1: float  # 1/K
    head_tc2: float  # 1/K^2
    head_nominal: float  # C
    body_factor: float  # the body's resistance at the corner over that at body_nominal

    def resistance(self, length: float) -> float:
        return self.end + self.sheet * length / self.width

    def length(self, ohms: float) -> float:
        return (ohms - self.end) * self.width / self.sheet

    def capacitance(self, length: float) -> float:
        return self.capacitance_fixed + self.capacitance_per_length * length


@dataclass(frozen=True)
class SwitchFacts:
    """On-conductance of one finger of a switch against the level of its channel. The nfet has its gate at VDD
    and its bulk at VSS, so its body effect is in; the pfet has its gate at VSS and its well on its source."""
    corner: str
    model: str
    finger: float  # um
    length: float  # um
    levels: tuple[float, ...]  # V
    conductance: tuple[float, ...]  # S per finger
    overdrive: tuple[float, ...]  # V, |VGS| - |VTH|

    def at(self, level: float, fingers: int = 1) -> float:
        """Conductance at a level, for a switch of fingers fingers."""
        least, greatest = self.levels[0], self.levels[-1]
        if not isinstance(level, (int, float)) or not least - 1e-9 <= level <= greatest + 1e-9:
            raise KitFactsError(f"{self.model} switch at '{self.corner}' is measured from {least:g} to {greatest:g} V, "
                                f"not at {level!r} V")
        return fingers * float(np.interp(level, self.levels, self.conductance))

    def drive(self, level: float) -> float:
        return float(np.interp(level, self.levels, self.overdrive))


@dataclass(frozen=True)
class CapacitorFacts:
    corner: str
    area: float  # F/um2
    perimeter: float  # F/um
    fixed: float  # F
    bottom_plate: float  # F/um2 to substrate

    def capacitance(self, width: float, length: float) -> float:
        return self.area * width * length + self.perimeter * 2 * (width + length) + self.fixed


@dataclass(frozen=True)
class MismatchSize:
    width: float  # um
    length: float  # um
    samples: int
    seed: int
    sigma_vth: float  # V
    sigma_beta: float  # fraction

    @property
    def avt(self) -> float:
        return self.sigma_vth * math.sqrt(self.width * self.length)

    @property
    def abeta(self) -> float:
        return self.sigma_beta * math.sqrt(self.width * self.length)


@dataclass(frozen=True)
class MismatchFacts:
    model: str
    corner: str
    sizes: tuple[MismatchSize, ...]

    @property
    def avt(self) -> float:  # V um, the worst size
        return max(size.avt for size in self.sizes)

    @property
    def abeta(self) -> float:  # fraction um
        return max(size.abeta for size in self.sizes)

    @property
    def samples(self) -> int:
        return min(size.samples for size in self.sizes)

    def sigma_vth(self, width: float, length: float) -> float:
        return self.avt / math.sqrt(_area(width, length, self.model))

    def sigma_beta(self, width: float, length: float) -> float:
        return self.abeta / math.sqrt(_area(width, length, self.model))


def _area(width: float, length: float, model: str) -> float:
    for value in (width, length):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise KitFactsError(f"the size of {model} must be positive numbers of um, "
                                f"not W = {width!r}, L = {length!r}")
    return width * length


def _name(corner: Corner | str) -> str:
    return corner.name if isinstance(corner, Corner) else corner


@dataclass(frozen=True)
class KitFacts:
    key: str
    kit: str  # digest of the kit's model files
    ngspice: str
    resistors: tuple[ResistorFacts, ...]
    capacitors: tuple[CapacitorFacts, ...]
    mismatches: tuple[MismatchFacts, ...]
    switches: tuple[SwitchFacts, ...] = ()

    def switch(self, corner: Corner | str, model: str) -> SwitchFacts:
        name = _name(corner)
        for facts in self.switches:
            if facts.corner == name and facts.model == model:
                return facts
        raise KitFactsError(f"no switch facts of '{model}' at corner '{name}'; build the kit facts again")

    @property
    def corners(self) -> tuple[str, ...]:
        return tuple(dict.fromkeys(facts.corner for facts in self.capacitors))

    def resistor(self, corner: Corner | str, width: float) -> ResistorFacts:
        name = _name(corner)
        if name not in {facts.corner for facts in self.resistors}:
            raise KitFactsError(f"no resistor facts at corner '{name}'; measured at "
                                f"{', '.join(dict.fromkeys(facts.corner for facts in self.resistors))}")
        for facts in self.resistors:
            if facts.corner == name and isinstance(width, (int, float)) and abs(facts.width - width) < 1e-9:
                return facts
        widths = sorted({facts.width for facts in self.resistors if facts.corner == name})
        raise KitFactsError(f"{KIT_PREFIX}{RESISTOR} is not measured at w = {width!r} um; measured widths are "
                            f"{', '.join(f'{value:g}' for value in widths)} um")

    def resistance(self, corner: Corner | str, width: float, length: float) -> float:
        facts = self.resistor(corner, width)
        if not isinstance(length, (int, float)) or not math.isfinite(length) or length < SHORTEST_RESISTOR:
            raise KitFactsError(f"a {KIT_PREFIX}{RESISTOR} body must be at least {SHORTEST_RESISTOR:g} um long, "
                                f"not {length!r} um")
        return facts.resistance(length)

    def resistor_length(self, corner: Corner | str, width: float, ohms: float) -> float:
        facts = self.resistor(corner, width)
        shortest = facts.resistance(SHORTEST_RESISTOR)
        if not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms < shortest:
            raise KitFactsError(f"{ohms!r} Ohm is below the {shortest:.6g} Ohm of the shortest {width:g} um wide "
                                f"{KIT_PREFIX}{RESISTOR} ({SHORTEST_RESISTOR:g} um) at corner '{facts.corner}'")
        return facts.length(ohms)

    def capacitor(self, corner: Corner | str) -> CapacitorFacts:
        name = _name(corner)
        for facts in self.capacitors:
            if facts.corner == name:
                return facts
        raise KitFactsError(f"no capacitor facts at corner '{name}'; measured at {', '.join(self.corners)}")

    def capacitance(self, corner: Corner | str, width: float, length: float) -> float:
        facts = self.capacitor(corner)
        least, greatest = CAPACITOR_SIDES
        for side, value in (("w", width), ("l", length)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or not least <= value <= greatest:
                raise KitFactsError(f"{KIT_PREFIX}{CAPACITOR} {side} must lie from {least:g} to {greatest:g} um, "
                                    f"not {value!r}")
        return facts.capacitance(width, length)

    def mismatch(self, model: str) -> MismatchFacts:
        for facts in self.mismatches:
            if facts.model == model:
                return facts
        raise KitFactsError(f"no mismatch facts of '{model}'; measured "
                            f"{', '.join(facts.model for facts in self.mismatches)}")


# DECKS
def _resistor_tag(width: float, index: int) -> str:
    return f"{RESISTOR_WIDTHS[width]}_{index}"


def _capacitor_tag(index: int) -> str:
    return f"mim_{index}"


def _edited(lines: list[str], kit: KitResistor, corner: Corner) -> list[str]:
    try:
        edit = resistors.edit("\n".join(lines), kit, corner.temp, source=f"passive deck at {corner.name}")
    except ResistorError as error:
        raise KitFactsError(str(error)) from None
    return edit.text.splitlines()


def passive_deck(corner: Corner, models: list[str], kit: KitResistor) -> str:
    lines = [f"* Kit facts, passives at {corner.name}", *models, f".temp {corner.temp:g}", "", "* RESISTANCE"]
    elements = []
    for width in RESISTOR_WIDTHS:
        for index, length in enumerate(RESISTOR_LENGTHS):
            tag = _resistor_tag(width, index)
            elements += [f"vr{tag} r{tag} 0 dc {TEST_VOLTAGE:g}",
                         f"xr{tag} r{tag} 0 0 {KIT_PREFIX}{RESISTOR}_{RESISTOR_WIDTHS[width]} l={length:g}"]
    lines += [*_edited(elements, kit, corner), "", "* RESISTOR TO SUBSTRATE"]
    elements = []
    for width in RESISTOR_WIDTHS:
        for index, length in enumerate(RESISTOR_LENGTHS):
            tag = _resistor_tag(width, index)
            elements += [f"vq{tag} q{tag} 0 dc 0 ac 1",
                         f"xq{tag} q{tag} q{tag} 0 {KIT_PREFIX}{RESISTOR}_{RESISTOR_WIDTHS[width]} l={length:g}"]
    lines += [*_edited(elements, kit, corner), "", "* MIM"]
    for index, (width, length) in enumerate(CAPACITOR_SIZES):
        tag = _capacitor_tag(index)
        lines += [f"v{tag} n{tag} 0 dc 0 ac 1", f"x{tag} n{tag} 0 {KIT_PREFIX}{CAPACITOR} w={width:g} l={length:g}"]

    # The channel sits at the level of vlevel with a millivolt across it, so its conductance is the on-resistance
    # that the signal sees.
    lines += ["", "* SWITCHES", f"vlevel level 0 dc {SWITCH_LEVELS[0]:g}", f"von on 0 dc {corner.vdd:g}"]
    for model, (finger, length) in SWITCH_MODELS.items():
        tag = model[0]
        gate, bulk = ("on", "0") if tag == "n" else ("0", "level")
        lines += [f"vs{tag} level s{tag} dc 0", f"vd{tag} d{tag} level dc {SWITCH_VOLTAGE:g}",
                  instance(f"switch{tag}", model, f"d{tag} {gate} s{tag} {bulk}", length, finger * SWITCH_FINGERS,
                           SWITCH_FINGERS)]

    resistors = [_resistor_tag(width, index) for width in RESISTOR_WIDTHS for index in range(len(RESISTOR_LENGTHS))]
    omega = 2 * math.pi * TEST_FREQUENCY
    lines += ["", ".control", "op"]
    lines += [f"let ohms_{tag} = {TEST_VOLTAGE:g} / (-i(vr{tag}))" for tag in resistors]
    lines += [f"print {' '.join(f'ohms_{tag}' for tag in resistors)}",
              f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}"]
    lines += [f"let farads_{tag} = -imag(i(vq{tag})) / {omega:.12g}" for tag in resistors]
    lines += [f"let farads_{_capacitor_tag(index)} = -imag(i(v{_capacitor_tag(index)})) / {omega:.12g}"
              for index in range(len(CAPACITOR_SIZES))]
    lines += [f"print {' '.join(f'farads_{tag}' for tag in resistors)}",
              f"print {' '.join(f'farads_{_capacitor_tag(index)}' for index in range(len(CAPACITOR_SIZES)))}",
              f"dc vlevel {SWITCH_LEVELS[0]:g} {SWITCH_LEVELS[1]:g} {SWITCH_LEVELS[2]:g}"]
    thresholds = []
    for model in SWITCH_MODELS:
        tag = model[0]
        lines.append(f"let g{tag} = -i(vs{tag}) / {SWITCH_VOLTAGE:g}")
        thresholds.append(f"@{device_vector(f'switch{tag}', model)}[vth]")
    lines += [f"wrdata switches.txt gn gp v(level)", "echo passives done", ".endc", ".end", ""]
    lines.insert(lines.index(".control") + 1, f"save all {' '.join(thresholds)}")
    lines.insert(len(lines) - 4, f"wrdata thresholds.txt {' '.join(thresholds)}")
    return "\n".join(lines)


def mismatch_deck(corner: Corner, models: list[str], model: str, width: float, length: float, seed: int) -> str:
    lines = [f"* Kit facts, mismatch of {model} W/L = {width:g}/{length:g} um at {corner.name}", *models,
             f".option seed={seed}", f".temp {corner.temp:g}", "", "* BIAS"]
    if model.startswith("pfet"):
        lines += [f"vsupply supply 0 dc {corner.vdd:g}", f"vgate gate 0 dc {corner.vdd - GATE_DRIVE:g}",
                  f"vdrain drain 0 dc {corner.vdd - DRAIN:g}"]
        nodes = "drain gate supply supply"
    else:
        lines += [f"vgate gate 0 dc {GATE_DRIVE:g}", f"vdrain drain 0 dc {DRAIN:g}"]
        nodes = "drain gate 0 0"
    lines += ["", "* SAMPLES"]
    lines += [instance(f"m{sample}", model, nodes, length, width, 1) for sample in range(SAMPLES)]

    # Each @ look-up after the analysis walks every instance, so the vectors are saved up front instead.
    vectors = [f"@{device_vector(f'm{sample}', model)}[{kind}]" for sample in range(SAMPLES) for kind in SAMPLED]
    lines += ["", ".control", f"save {' '.join(vectors)}", "op", f"wrdata mismatch.txt {' '.join(vectors)}",
              "echo mismatch done", ".endc", ".end", ""]
    return "\n".join(lines)


# READING
def resistor_coefficients(kit: KitResistor, temperature: float) -> dict[str, float]:
    """The temperature coefficients of ResistorFacts, as the kit gives them."""
    return {"body_tc1": kit.tc1, "body_tc2": kit.tc2, "body_nominal": kit.nominal, "head_tc1": kit.head_tc1,
            "head_tc2": kit.head_tc2, "head_nominal": kit.head_nominal, "body_factor": kit.factor(temperature)}


def fit_resistor(corner: str, width: float, ohms: tuple[float, float], farads: tuple[float, float],
                 coefficients: dict[str, float]) -> ResistorFacts:
    (short, long), (near, far) = RESISTOR_LENGTHS, ohms
    slope = (far - near) / (long - short)
    capacitance_slope = (farads[1] - farads[0]) / (long - short)
    sheet = slope * width
    if not sheet > 0:
        raise KitFactsError(f"{KIT_PREFIX}{RESISTOR} of {width:g} um at corner '{corner}' does not grow with length "
                            f"({near:.6g} Ohm at {short:g} um, {far:.6g} Ohm at {long:g} um)")
    return ResistorFacts(corner, width, sheet, near - slope * short, farads[0] - capacitance_slope * short,
                         capacitance_slope, **coefficients)


def fit_capacitor(corner: str, farads: tuple[float, ...], bottom_plate: float) -> CapacitorFacts:
    terms = np.array([[width * length, 2 * (width + length), 1.0] for width, length in CAPACITOR_SIZES])
    area, perimeter, fixed = np.linalg.solve(terms, np.array(farads))
    if not area > 0:
        raise KitFactsError(f"{KIT_PREFIX}{CAPACITOR} at corner '{corner}' has no positive area capacitance "
                            f"({', '.join(f'{value:.4g}' for value in farads)} F)")
    return CapacitorFacts(corner, float(area), float(perimeter), float(fixed), bottom_plate)


def read_passives(log: str, corner: Corner, source: str, ports: list[str],
                  coefficients: dict[str, float]) -> tuple[list[ResistorFacts], CapacitorFacts]:
    resistors = [(width, [_resistor_tag(width, index) for index in range(len(RESISTOR_LENGTHS))])
                 for width in RESISTOR_WIDTHS]
    capacitors = [_capacitor_tag(index) for index in range(len(CAPACITOR_SIZES))]
    names = tuple(f"{kind}_{tag}" for _, tags in resistors for tag in tags for kind in ("ohms", "farads"))
    values = ngspice.read_values(log, names + tuple(f"farads_{tag}" for tag in capacitors), source)

    # The MIM model has no terminal but its plates, so it can carry no capacitance to substrate.
    if len(ports) != 2:
        raise KitFactsError(f"{KIT_PREFIX}{CAPACITOR} has the terminals {ports}; a bottom-plate terminal "
                            "needs a measurement that is not written yet")
    facts = [fit_resistor(corner.name, width, tuple(values[f"ohms_{tag}"] for tag in tags),
                          tuple(values[f"farads_{tag}"] for tag in tags), coefficients) for width, tags in resistors]
    return facts, fit_capacitor(corner.name, tuple(values[f"farads_{tag}"] for tag in capacitors), 0.0)


def read_switches(folder: Path, corner: Corner) -> list[SwitchFacts]:
    conductance = read_rows(folder / "switches.txt", "switch conductances")
    thresholds = read_rows(folder / "thresholds.txt", "switch thresholds")
    first, last, step = SWITCH_LEVELS
    count = round((last - first) / step) + 1
    if conductance.shape != (count, 6) or thresholds.shape != (count, 2 * len(SWITCH_MODELS)):
        raise KitFactsError(f"{folder}: the switch sweep has {conductance.shape[0]} rows of {conductance.shape[1]} and "
                            f"{thresholds.shape[0]} of {thresholds.shape[1]} columns, expected {count} of 6 and 4")
    if not (np.all(np.isfinite(conductance)) and np.all(np.isfinite(thresholds))):
        raise KitFactsError(f"{folder}: a switch value is not finite")
    levels = conductance[:, 5]
    if np.abs(levels - (first + step * np.arange(count))).max() > 1e-6:
        raise KitFactsError(f"{folder}: the switch sweep does not follow its levels")
    facts = []
    for index, (model, (finger, length)) in enumerate(SWITCH_MODELS.items()):
        values = conductance[:, 1 + 2 * index] / SWITCH_FINGERS
        drive = corner.vdd - levels if model.startswith("nfet") else levels
        overdrive = drive - np.abs(thresholds[:, 1 + 2 * index])
        # Far below threshold the solver's rounding can leave a conductance of zero or just under it.
        if not np.all((values > 0) | (overdrive < -0.2)):
            raise KitFactsError(f"{folder}: the {model} switch has a conductance that is not positive while it is on")
        values = np.maximum(values, SWITCH_OFF)
        facts.append(SwitchFacts(corner.name, model, finger, length, tuple(float(value) for value in levels),
                                 tuple(float(value) for value in values), tuple(float(value) for value in overdrive)))
    return facts


def mismatch_size(model: str, width: float, length: float, seed: int, vth: np.ndarray,
                  current: np.ndarray) -> MismatchSize:
    where = f"{model} at W/L = {width:g}/{length:g} um"
    vth, current = np.abs(vth), np.abs(current)
    if len(np.unique(vth)) < SHARED_DRAW * len(vth):
        raise KitFactsError(f"the {len(vth)} instances of {where} share their threshold, "
                            "so ngspice no longer draws mismatch per instance")
    if not np.all(current > 0):
        raise KitFactsError(f"an instance of {where} carries no current")
    shift = vth - vth.mean()
    spread = current / current.mean() - 1

    # The kit draws a threshold shift alone, and the mobility of BSIM4 follows the threshold, so the current
    # moves by more or less than gm/ID dVT. Only what a straight line on dVT leaves is counted as beta.
    slope, offset = np.polyfit(shift, spread, 1)
    beta = spread - (slope * shift + offset)
    return MismatchSize(width, length, len(vth), seed, float(shift.std(ddof=1)), float(beta.std(ddof=2)))


def check_scaling(facts: MismatchFacts) -> None:
    values = [size.avt for size in facts.sizes]
    if max(values) > SCALING_SPREAD * min(values):
        raise KitFactsError(f"the threshold mismatch of {facts.model} does not scale as 1/sqrt(WL): Avt is "
                            f"{', '.join(f'{value * 1e3:.3g}' for value in values)} mV um at W/L = "
                            f"{', '.join(f'{size.width:g}/{size.length:g}' for size in facts.sizes)} um")


def read_mismatch(path: Path, model: str, width: float, length: float, seed: int) -> MismatchSize:
    rows = read_rows(path, "mismatch samples")
    columns = 2 * SAMPLES * len(SAMPLED)
    if rows.shape != (1, columns):
        raise SimulationError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected 1 of {columns}")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not finite")
    values = rows[0, 1::2].reshape(SAMPLES, len(SAMPLED))
    return mismatch_size(model, width, length, seed, values[:, SAMPLED.index("vth")], values[:, SAMPLED.index("id")])


# PLAN
@dataclass(frozen=True)
class Deck:
    name: str
    corner: Corner
    text: str
    model: str | None = None  # mismatch runs only
    size: tuple[float, float] | None = None
    seed: int | None = None


@dataclass(frozen=True)
class Plan:
    key: str
    kit: str
    ngspice: str
    decks: tuple[Deck, ...]
    ports: dict[str, list[str]]  # MIM terminals by corner
    coefficients: dict[str, dict[str, float]]  # resistor temperature coefficients by corner


def plan(design, limits) -> Plan:
    kit = kit_folder(design.kit)
    decks, ports, coefficients, kits = [], {}, {}, {}
    for corner in limits.corners:
        models = corner_models(kit, corner)
        if tuple(models) not in kits:
            try:
                kits[tuple(models)] = resistors.read_kit(models)
            except ResistorError as error:
                raise KitFactsError(f"corner '{corner.name}': {error}") from None
        resistor = kits[tuple(models)]
        decks.append(Deck(corner.name, corner, passive_deck(corner, models, resistor)))
        ports[corner.name] = subcircuit_ports(models, f"{KIT_PREFIX}{CAPACITOR}")
        coefficients[corner.name] = resistor_coefficients(resistor, corner.temp)

    typical = typical_corner(limits)
    models = corner_models(kit, typical, mismatch=True)
    for index, (model, (width, length)) in enumerate(itertools.product(MISMATCH_MODELS, MISMATCH_SIZES)):
        seed = MISMATCH_SEED + index
        decks.append(Deck(f"mismatch_{model}_{width:g}x{length:g}", typical,
                          mismatch_deck(typical, models, model, width, length, seed), model, (width, length), seed))

    digest, version = kit_digest(ngspice.kit_library(kit)), ngspice_version()
    text = json.dumps([FORMAT, digest, version, [deck.text for deck in decks]])
    return Plan(hashlib.sha256(text.encode()).hexdigest(), digest, version, tuple(decks), ports, coefficients)


# STORAGE
def to_json(facts: KitFacts) -> dict:
    return {
        "format": FORMAT, "key": facts.key, "kit": facts.kit, "ngspice": facts.ngspice,
        "resistors": [vars(item) for item in facts.resistors],
        "capacitors": [vars(item) for item in facts.capacitors],
        "mismatch": [{"model": item.model, "corner": item.corner, "sizes": [vars(size) for size in item.sizes]}
                     for item in facts.mismatches],
        "switches": [{**vars(item), "levels": list(item.levels), "conductance": list(item.conductance),
                      "overdrive": list(item.overdrive)} for item in facts.switches],
    }


SWITCH_SERIES = ("levels", "conductance", "overdrive")


def _switch_record(path: Path, entry: object) -> SwitchFacts:
    if not isinstance(entry, dict):
        raise KitFactsError(f"{path} is garbled: a switch entry is {entry!r}")
    series = {}
    for name in SWITCH_SERIES:
        values = entry.get(name)
        if (not isinstance(values, list) or len(values) < 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in values)):
            raise KitFactsError(f"{path} is garbled: switch {name} must be a list of finite numbers")
        series[name] = tuple(float(value) for value in values)
    if len({len(values) for values in series.values()}) != 1:
        raise KitFactsError(f"{path} is garbled: the switch series differ in length")
    scalar = _record(path, _SwitchScalars, {key: value for key, value in entry.items() if key not in SWITCH_SERIES})
    return SwitchFacts(**vars(scalar), **series)


@dataclass(frozen=True)
class _SwitchScalars:
    corner: str
    model: str
    finger: float
    length: float


def _record(path: Path, cls, entry: object, nested: dict | None = None):
    names = list(cls.__dataclass_fields__)
    if not isinstance(entry, dict) or set(entry) != set(names):
        raise KitFactsError(f"{path} is garbled: a {cls.__name__} entry has the keys "
                            f"{sorted(entry) if isinstance(entry, dict) else entry!r}, expected {sorted(names)}")
    values = {}
    for name in names:
        value, kind = entry[name], cls.__dataclass_fields__[name].type
        if nested and name in nested:
            if not isinstance(value, list) or not value:
                raise KitFactsError(f"{path} is garbled: {cls.__name__} {name} must be a list of entries")
            value = tuple(_record(path, nested[name], item) for item in value)
        elif kind == "str":
            if not isinstance(value, str) or not value:
                raise KitFactsError(f"{path} is garbled: {cls.__name__} {name} must be text, not {value!r}")
        elif kind == "int":
            if not isinstance(value, int) or isinstance(value, bool):
                raise KitFactsError(f"{path} is garbled: {cls.__name__} {name} must be a whole number, not {value!r}")
        elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise KitFactsError(f"{path} is garbled: {cls.__name__} {name} must be a finite number, not {value!r}")
        else:
            value = float(value)
        values[name] = value
    return cls(**values)


def read(path: Path) -> KitFacts:
    if not path.is_file():
        raise KitFactsError(f"{path} is missing; build the kit facts first")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise KitFactsError(f"{path} is garbled ({error}); build the kit facts again") from None
    # An older format holds other keys, so its format is named before the keys are held to this one's.
    if isinstance(data, dict) and "format" in data and data["format"] != FORMAT:
        raise KitFactsError(f"{path} is of format {data['format']!r}, not {FORMAT}; build the kit facts again")
    keys = {"format", "key", "kit", "ngspice", "resistors", "capacitors", "mismatch", "switches"}
    if not isinstance(data, dict) or set(data) != keys:
        raise KitFactsError(f"{path} is garbled: expected exactly the keys {sorted(keys)}")
    if not all(isinstance(data[name], str) for name in ("key", "kit", "ngspice")):
        raise KitFactsError(f"{path} is garbled: key, kit and ngspice must be text")
    for name in ("resistors", "capacitors", "mismatch", "switches"):
        if not isinstance(data[name], list) or not data[name]:
            raise KitFactsError(f"{path} is garbled: {name} must be a list of entries")
    facts = KitFacts(data["key"], data["kit"], data["ngspice"],
                     tuple(_record(path, ResistorFacts, entry) for entry in data["resistors"]),
                     tuple(_record(path, CapacitorFacts, entry) for entry in data["capacitors"]),
                     tuple(_record(path, MismatchFacts, entry, {"sizes": MismatchSize}) for entry in data["mismatch"]),
                     tuple(_switch_record(path, entry) for entry in data["switches"]))

    # Look-ups take the first match, so a repeated entry would hide another.
    for kind, names in (("resistor", [(item.corner, item.width) for item in facts.resistors]),
                        ("capacitor", [item.corner for item in facts.capacitors]),
                        ("mismatch", [item.model for item in facts.mismatches]),
                        ("switch", [(item.corner, item.model) for item in facts.switches])):
        if repeated := sorted({str(name) for name in names if names.count(name) > 1}):
            raise KitFactsError(f"{path} is garbled: {kind} entries {repeated} are given more than once")
    return facts


def load(design, limits, folder: Path) -> KitFacts:
    path = folder / "kitfacts.json"
    facts = read(path)
    if facts.key != plan(design, limits).key:
        raise KitFactsError(f"{path} is stale: the kit, ngspice or the corners have changed; build the kit facts again")
    return facts


# BUILD
def build(design, limits, folder: Path, jobs: int | None = None, echo=print) -> KitFacts:
    work = plan(design, limits)
    path = folder / "kitfacts.json"
    if path.is_file():
        try:
            stored = read(path)
        except KitFactsError as error:
            echo(f"kit facts: {error}")
        else:
            if stored.key == work.key:
                echo(f"kit facts: {path} is up to date")
                return stored

    jobs = max(1, min(jobs or os.cpu_count() or 1, MOST_JOBS))
    echo(f"kit facts: {len(work.decks)} runs on {jobs} workers")
    started = time.monotonic()

    def one(deck: Deck) -> tuple[Deck, object]:
        run_folder = folder / "kitfacts" / deck.name
        log = ngspice.run(deck.text, run_folder, "kitfacts")
        source = str(run_folder / "kitfacts.log")
        marker = "mismatch done" if deck.model else "passives done"
        if marker not in log:
            raise SimulationError(f"{source}: ngspice stopped before the end of the deck")
        if f"TEMP = {deck.corner.temp:f}" not in log:
            raise SimulationError(f"{source}: no analysis ran at {deck.corner.temp:g} C")
        if deck.model:
            result = read_mismatch(run_folder / "mismatch.txt", deck.model, *deck.size, deck.seed)
        else:
            result = (*read_passives(log, deck.corner, source, work.ports[deck.corner.name],
                                     work.coefficients[deck.corner.name]), read_switches(run_folder, deck.corner))
        echo(f"kit facts: {deck.name} done ({time.monotonic() - started:.0f} s)")
        return deck, result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work.decks))

    resistors, capacitors, switches, sizes = [], [], [], {}
    for deck, result in results:
        if deck.model:
            sizes.setdefault((deck.model, deck.corner.name), []).append(result)
        else:
            resistors.extend(result[0])
            capacitors.append(result[1])
            switches.extend(result[2])
    mismatches = tuple(MismatchFacts(model, corner, tuple(members)) for (model, corner), members in sizes.items())
    for facts in mismatches:
        check_scaling(facts)
    facts = KitFacts(work.key, work.kit, work.ngspice, tuple(resistors), tuple(capacitors), mismatches,
                     tuple(switches))
    write_atomic(path, lambda stream: stream.write(json.dumps(to_json(facts), indent=1).encode()))
    echo(f"kit facts: written to {path} ({time.monotonic() - started:.0f} s)")
    return facts
