from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping

from mosaic_gain import model, netlist, ngspice, resistors
from mosaic_gain.decoder import INPUTS as CODE_PINS
from mosaic_gain.kitfacts import KitFactsError, corner_models
from mosaic_gain.model import ModelError, Operating
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import kit_folder
from mosaic_gain.tables import KIT_PREFIX, TableError

SUPPLY_TOLERANCE = 0.10  # of the predicted supply current
MARGIN_TOLERANCE = 0.060  # V, on each saturation margin
SIGN_GUARD = 0.100  # V, a margin at least this large must not change sign
GATED = ("supply", "M1P", "M1N")  # held to the tolerance; the other margins are listed when they miss
MOST_RUNS = 4
CODE = (1, 0, 0)  # G2 G1 G0, the 18 dB code
NODES = ("VCM", "SP", "DP")
INSTANCE = "xdut"
DONE = "opcheck done"


class OpCheckError(RuntimeError):
    pass


# SIMULATED POINT
@dataclass(frozen=True)
class Simulated:
    corner: str
    supply: float  # A, from VDD plus IBIAS
    voltages: Mapping[str, float]  # V, by node
    vds: Mapping[str, float]  # V, by device, positive in saturation for either type
    vdsat: Mapping[str, float]
    currents: Mapping[str, float]  # A, magnitude

    def margin(self, name: str) -> float:
        return self.vds[name] - self.vdsat[name]


@dataclass(frozen=True)
class Comparison:
    corner: str
    item: str  # device, node or "supply"
    quantity: str  # margin, supply or voltage
    predicted: float  # V or A
    simulated: float
    limit: float | None  # V, or a share for the supply; None for a figure that is only reported
    misses: tuple[str, ...]

    @property
    def difference(self) -> float:
        if self.quantity == "supply":
            return (self.simulated - self.predicted) / self.predicted
        return self.simulated - self.predicted

    @property
    def passed(self) -> bool:
        return not self.misses

    @property
    def share(self) -> float:
        """Difference over its tolerance."""
        if self.limit is None:
            return 0.0
        return abs(self.difference) / self.limit


# DECK
def vector(name: str, model_name: str, path: tuple[str, ...]) -> str:
    """ngspice path of the kit's device inside one of our transistor instances."""
    return ".".join(("m", INSTANCE, *path, f"x{name}", f"m{KIT_PREFIX}{model_name}")).lower()


def device_paths(stage, design) -> dict[str, str]:
    """Every device that the stage netlist places, by name, with the cell instances above it."""
    grouped = {device.name: instance for instance, group in netlist.group_instances(stage, design).items()
               for device in group.devices}
    paths = {}
    for device in stage.devices:
        path = (grouped[device.name],) if device.name in grouped else ()
        paths[device.name] = vector(device.name, device.model, path)
    return paths


def node_voltage(node: str) -> str:
    if node in netlist.STAGE_PORTS:
        return f"v({node.lower()})"
    return f"v({INSTANCE}.{node.lower()})"


def value_names(operating: Operating) -> tuple[str, ...]:
    names = ["supply"]
    names += [f"v_{node.lower()}" for node in NODES]
    for device in operating.points:
        names += [f"{kind}_{device.lower()}" for kind in ("vds", "vdsat", "id")]
    return tuple(names)


def deck(stage, design, operating: Operating, corner, models: list[str]) -> str:
    if stage.choice.common_mode is not None:
        raise OpCheckError("the check drives the inputs from the replica's VCM; a stage with a fixed common mode "
                           "has no such node to follow")
    paths = device_paths(stage, design)
    cells = "".join(netlist.subcircuit(group) for group in netlist.sized_groups(stage, design))
    ports = " ".join(netlist.STAGE_PORTS)
    # The res_xhigh_po bodies at the corner's temperature, as every bench runs them (review finding CR1).
    try:
        stage_text = resistors.edit(netlist.stage_netlist(stage, "mosaic_gain.opcheck", design=design),
                                    resistors.read_kit(models), corner.temp, source=f"stage at {corner.name}").text
    except resistors.ResistorError as error:
        raise OpCheckError(f"{corner.name}: {error}") from None
    # Source stepping alone, as in every bench. Direct Newton iteration ends, with no warning, on points that put the
    # outputs volts outside the rails at ss_125, ff_m40 and ff_125, and with the resistors edited so does gmin
    # stepping (review finding BR7).
    lines = [f"* PGA2 operating point at {corner.name}, 18 dB code", *models, f".option temp={corner.temp:g}",
             ".option noopiter gminsteps=0",
             "", cells.rstrip("\n"), "", stage_text.rstrip("\n"),
             "", "* BENCH", f"{INSTANCE} {ports} {netlist.STAGE_CELL}",
             f"vdd VDD 0 dc {corner.vdd:g}", "vss VSS 0 dc 0",
             f"ibias VDD IBIAS dc {stage.choice.reference:g}",
             "einp INP 0 VCM 0 1", "einn INN 0 VCM 0 1"]
    lines += [f"v{pin.lower()} {pin} 0 dc {corner.vdd * bit:g}" for pin, bit in zip(CODE_PINS, CODE)]

    lines += ["", ".control", "op", "let supply = -i(vdd)"]
    lines += [f"let v_{node.lower()} = {node_voltage(node)}" for node in NODES]
    for name in operating.points:
        for kind in ("vds", "vdsat", "id"):
            lines.append(f"let {kind}_{name.lower()} = @{paths[name]}[{kind}]")

    # One vector to a print, because a print of vectors from more than one plot names them with the plot.
    lines += [f"print {name}" for name in value_names(operating)]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# READING
def simulate(stage, design, operating: Operating, corner, models: list[str], folder: Path) -> Simulated:
    log = ngspice.run(deck(stage, design, operating, corner, models), folder, "opcheck")
    source = str(folder / "opcheck.log")
    if DONE not in log:
        raise SimulationError(f"{source}: ngspice stopped before the end of the deck")
    if f"TEMP = {corner.temp:f}" not in log:
        raise SimulationError(f"{source}: no analysis ran at {corner.temp:g} C")
    return read(log, operating, source)


def read(log: str, operating: Operating, source: str) -> Simulated:
    values = ngspice.read_values(log, value_names(operating), source)
    vds, vdsat, currents = {}, {}, {}
    for name in operating.points:
        # BSIM4 gives VDS with the device's polarity folded in, so it is positive in saturation for both types.
        vds[name] = values[f"vds_{name.lower()}"]
        vdsat[name] = abs(values[f"vdsat_{name.lower()}"])
        currents[name] = abs(values[f"id_{name.lower()}"])
    voltages = {node: values[f"v_{node.lower()}"] for node in NODES}
    return Simulated(operating.corner, values["supply"], voltages, vds, vdsat, currents)


# COMPARISON
def margin_misses(predicted: float, simulated: float) -> tuple[str, ...]:
    misses = []
    if abs(simulated - predicted) > MARGIN_TOLERANCE:
        misses.append(f"off by {(simulated - predicted) * 1000:+.0f} mV, over {MARGIN_TOLERANCE * 1000:.0f} mV")
    if (predicted >= SIGN_GUARD and simulated < 0) or (simulated >= SIGN_GUARD and predicted < 0):
        misses.append("sign swapped")
    return tuple(misses)


def compare(operating: Operating, simulated: Simulated) -> list[Comparison]:
    corner = operating.corner
    if simulated.corner != corner:
        raise OpCheckError(f"the simulation of corner '{simulated.corner}' cannot be held against the model at "
                           f"'{corner}'")
    expected = set(operating.points)
    for kind, found in (("VDS", simulated.vds), ("VDSAT", simulated.vdsat)):
        if missing := sorted(expected - set(found)):
            raise OpCheckError(f"{corner}: the simulation has no {kind} for {', '.join(missing)}")
        if unknown := sorted(set(found) - expected):
            raise OpCheckError(f"{corner}: the simulation has a {kind} for {', '.join(unknown)}, "
                               "which the model does not bias")
    if missing := [node for node in NODES if node not in simulated.voltages or node not in operating.voltages]:
        raise OpCheckError(f"{corner}: no voltage of {', '.join(missing)}")
    numbers = [operating.supply, simulated.supply, *simulated.vds.values(), *simulated.vdsat.values(),
               *simulated.voltages.values(), *operating.margins.values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise OpCheckError(f"{corner}: a predicted or simulated value is not a finite number")
    if operating.supply <= 0:
        raise OpCheckError(f"{corner}: the predicted supply current must be positive, not {operating.supply!r} A")

    share = (simulated.supply - operating.supply) / operating.supply
    misses = () if abs(share) <= SUPPLY_TOLERANCE else \
        (f"off by {share * 100:+.1f}%, over {SUPPLY_TOLERANCE * 100:.0f}%",)
    comparisons = [Comparison(corner, "supply", "supply", operating.supply, simulated.supply, SUPPLY_TOLERANCE, misses)]
    for name in operating.points:
        predicted, found = operating.margin(name), simulated.margin(name)
        comparisons.append(Comparison(corner, name, "margin", predicted, found, MARGIN_TOLERANCE,
                                      margin_misses(predicted, found)))
    for node in NODES:
        comparisons.append(Comparison(corner, node, "voltage", operating.voltages[node], simulated.voltages[node],
                                      None, ()))
    return comparisons


def gating(comparisons: Iterable[Comparison]) -> list[Comparison]:
    """The misses that fail the check: the supply current and the M1 margins off their tolerance, and any
    margin whose sign is swapped."""
    return [item for item in comparisons if item.misses and
            (item.item in GATED or any(miss.startswith("sign") for miss in item.misses))]


def worst(comparisons: Iterable[Comparison]) -> Comparison:
    """The checked comparison furthest out against its own tolerance; the first of equal ones."""
    checked = [item for item in comparisons if item.limit is not None]
    if not checked:
        raise OpCheckError("no checked comparison to pick the worst from")
    return max(enumerate(checked), key=lambda pair: (pair[1].share, -pair[0]))[1]


# REPORT
def _cells(item: Comparison) -> tuple[str, str, str]:
    if item.quantity == "supply":
        return f"{item.predicted * 1e6:.1f} uA", f"{item.simulated * 1e6:.1f} uA", f"{item.difference * 100:+.1f}%"
    if item.quantity == "margin":
        return (f"{item.predicted * 1000:.0f} mV", f"{item.simulated * 1000:.0f} mV",
                f"{item.difference * 1000:+.0f} mV")
    return f"{item.predicted:.3f} V", f"{item.simulated:.3f} V", f"{item.difference * 1000:+.0f} mV"


def report(comparisons: Iterable[Comparison]) -> str:
    rows = [("Item", "Corner", "Predicted", "Simulated", "Difference", "Verdict")]
    for item in comparisons:
        label = item.item if item.quantity != "voltage" else f"V({item.item})"
        verdict = "reported" if item.limit is None else "; ".join(item.misses) or "ok"
        rows.append((label, item.corner, *_cells(item), verdict))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in rows]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines) + "\n"


# RUNS
def check(stage, tables, facts, limits, folder: Path, jobs: int = MOST_RUNS, *, design, echo=print) -> list[Comparison]:
    """The stage's netlist at every corner of the limits against the model's bias, 18 dB code."""
    if not isinstance(jobs, int) or isinstance(jobs, bool) or not 1 <= jobs <= MOST_RUNS:
        raise OpCheckError(f"jobs must be 1 to {MOST_RUNS} ngspice runs at once, not {jobs!r}")
    kit = kit_folder(limits.kit)
    work = []
    for corner in limits.corners:
        try:
            operating = model.operating(stage, tables, facts, corner)
            models = corner_models(kit, corner)
        except (ModelError, TableError, KitFactsError) as error:
            raise OpCheckError(f"{corner.name}: {error}") from None
        work.append((corner, operating, models))

    def one(item) -> list[Comparison]:
        corner, operating, models = item
        simulated = simulate(stage, design, operating, corner, models, Path(folder) / corner.name)
        return compare(operating, simulated)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        comparisons = [comparison for result in pool.map(one, work) for comparison in result]
    echo(report(comparisons))
    return comparisons
