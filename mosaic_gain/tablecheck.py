from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mosaic_gain import ngspice
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.tables import TERMINALS, DevicePoint, TableSet, instance, polarity, say

# One bias per device, off the table's grid in VGS and VDS, near where the stage will run.
CHECK_POINTS = {
    "nfet_01v8_lvt": {"length": 1.0, "gm_id": 15.3, "vds": 0.62, "current": 10e-6},
    "pfet_01v8_lvt": {"length": 1.0, "gm_id": 11.7, "vds": 0.62, "current": 25e-6},
}
# Each entry of the capacitance matrix, dQi/dVj with junctions, is named c_ij. A small entry is judged against its
# row's diagonal, because a share of a tenth of a femtofarad has no meaningful relative error.
ENTRIES = tuple(f"c_{row}{column}" for row in TERMINALS for column in TERMINALS)
TOLERANCES = {"id": 0.02, "gm": 0.02, "gds": 0.05, **{name: 0.05 for name in ENTRIES}, "noise": 0.05}
DIAGONAL_SHARE = 0.02
AC_HZ = 1e6
MEASURES = tuple(TOLERANCES)
SOURCES = {"d": "vdrain", "g": "vgate", "s": "vsource", "b": "vbulk"}


@dataclass(frozen=True)
class Comparison:
    model: str
    corner: str
    quantity: str
    table: float
    direct: float
    tolerance: float
    floor: float = 0.0  # least size of the divisor of the error

    @property
    def error(self) -> float:
        scale = max(abs(self.direct), self.floor)
        if scale == 0:
            return math.inf
        return (self.table - self.direct) / scale

    @property
    def miss(self) -> bool:
        return not abs(self.error) <= self.tolerance


def sized_point(tables: TableSet, model: str, corner: str) -> tuple[DevicePoint, int]:
    """The table's point for the check bias, with W rounded to whole fingers of the table's
    device and the current moved with it, so that both simulations hold the same device."""
    table = tables.table(model, corner)
    bias = CHECK_POINTS[model]
    first = table.point(bias["length"], bias["vds"], bias["current"], gm_id=bias["gm_id"])
    fingers = max(1, round(first.width / table.finger))
    current = bias["current"] * fingers * table.finger / first.width
    return table.point(bias["length"], bias["vds"], current, vgs=first.vgs), fingers


def direct_deck(point: DevicePoint, fingers: int, library: Path, process: str) -> str:
    sign = polarity(point.model)
    omega = 2 * math.pi * AC_HZ
    small_signal = []
    for column in TERMINALS:
        entries = [f"c_{row}{column}" for row in TERMINALS]
        small_signal += [f"alter {SOURCES[column]} ac = 1", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
        small_signal += [f"let c_{row}{column} = -imag(i({SOURCES[row]})) / {omega:.9g}" for row in TERMINALS]
        if column == "g":
            small_signal.append("let gm = real(i(vdrain))")
            entries.append("gm")
        if column == "d":
            small_signal.append("let gds = real(i(vdrain))")
            entries.append("gds")
        small_signal += [f"print {' '.join(entries)}", f"alter {SOURCES[column]} ac = 0"]
    lines = [
        f"* table check {point.model} {point.corner}",
        *ngspice.library_section(library, process),
        f".option temp={point.temp:g}",
        instance("device", point.model, "d g s b", point.length, point.width, fingers),
        f"vgate g 0 dc {sign * point.vgs:.9g} ac 0",
        f"vdrain d 0 dc {sign * point.vds:.9g} ac 0",
        "vsource s 0 dc 0 ac 0",
        "vbulk b 0 dc 0 ac 0",
        "hsense sense 0 vdrain 1",
        ".control",
        "op",
        "let id = i(vdrain)",
        "print id",
        "",
        "* SMALL SIGNAL",
        "* With one terminal driven, the imaginary part of each terminal's current over omega is a column of the",
        "* capacitance matrix. The device draws what its source supplies, so the current into it is -i(v).",
        *small_signal,
        "",
        "* DRAIN NOISE",
        "alter vgate ac = 1",
        f"noise v(sense) vgate lin 1 {point.noise_mhz:g}meg {point.noise_mhz:g}meg",
        "print onoise_spectrum",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_direct(log: str, source: str) -> dict[str, float]:
    names = ("id", "gm", "gds", *ENTRIES, "onoise_spectrum")
    values = ngspice.read_values(log, names, source)
    measured = {name: abs(values[name]) for name in ("id", "gm", "gds")}
    measured.update({name: values[name] for name in ENTRIES})
    measured["noise"] = values["onoise_spectrum"]
    if negative := [name for name in (*(f"c_{terminal}{terminal}" for terminal in TERMINALS), "noise")
                    if measured[name] <= 0]:
        raise SimulationError(f"{source}: {', '.join(negative)} is not positive")
    return measured


def compare(point: DevicePoint, measured: dict[str, float]) -> list[Comparison]:
    matrix = point.matrix()
    predicted = {"id": point.current, "gm": point.gm, "gds": point.gds, "noise": point.noise}
    floors = {}
    for row, first in enumerate(TERMINALS):
        for column, second in enumerate(TERMINALS):
            predicted[f"c_{first}{second}"] = float(matrix[row, column])
    missing = [name for name in MEASURES if name not in measured]
    if missing:
        raise SimulationError(f"no direct figure of {', '.join(missing)} for {point.model} at {point.corner}")
    for first in TERMINALS:
        for second in TERMINALS:
            floors[f"c_{first}{second}"] = DIAGONAL_SHARE * abs(measured[f"c_{first}{first}"])
    return [Comparison(point.model, point.corner, name, predicted[name], measured[name], TOLERANCES[name],
                       floors.get(name, 0.0)) for name in MEASURES]


def check(tables: TableSet, limits, library: Path, folder: Path, jobs: int, echo=say) -> list[Comparison]:
    cases = [(model, corner) for model in CHECK_POINTS for corner in (item.name for item in limits.corners)]
    processes = {corner.name: corner.process for corner in limits.corners}

    def one(case: tuple[str, str]) -> list[Comparison]:
        model, corner = case
        point, fingers = sized_point(tables, model, corner)
        run_folder = folder / f"{model}_{corner}"
        log = ngspice.run(direct_deck(point, fingers, library, processes[corner]), run_folder, "check")
        result = compare(point, read_direct(log, str(run_folder / "check.log")))
        echo(f"table check {model} {corner}: {sum(item.miss for item in result)} of {len(result)} outside tolerance")
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [item for result in pool.map(one, cases) for item in result]


def report(comparisons: list[Comparison]) -> str:
    units = {"id": ("uA", 1e6), "gm": ("uS", 1e6), "gds": ("uS", 1e6), "noise": ("pA/rtHz", 1e12)}
    lines = ["| Device | Corner | Figure | Table | Direct | Error (%) | Tolerance (%) | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for item in comparisons:
        unit, scale = units.get(item.quantity, ("fF", 1e15))
        lines.append(f"| {item.model} | {item.corner} | {item.quantity} ({unit}) | {item.table * scale:.4g} | "
                     f"{item.direct * scale:.4g} | {100 * item.error:+.2f} | {100 * item.tolerance:.0f} | "
                     f"{'miss' if item.miss else 'within'} |")
    return "\n".join(lines) + "\n"
