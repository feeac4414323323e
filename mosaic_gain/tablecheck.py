from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mosaic_gain import ngspice
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.tables import DevicePoint, TableSet, instance, polarity, say

# One bias per device, off the table's grid in VGS and VDS, near where the stage will run.
CHECK_POINTS = {
    "nfet_01v8_lvt": {"length": 1.0, "gm_id": 15.3, "vds": 0.62, "current": 10e-6},
    "pfet_01v8_lvt": {"length": 1.0, "gm_id": 11.7, "vds": 0.62, "current": 25e-6},
}
TOLERANCES = {"id": 0.02, "gm": 0.02, "gds": 0.05, "cgg": 0.05, "cgs": 0.05, "cgd": 0.05, "cdb": 0.05,
              "csb": 0.05, "noise": 0.05}
AC_HZ = 1e6
MEASURES = tuple(TOLERANCES)


@dataclass(frozen=True)
class Comparison:
    model: str
    corner: str
    quantity: str
    table: float
    direct: float
    tolerance: float

    @property
    def error(self) -> float:
        if self.direct == 0:
            return math.inf
        return self.table / self.direct - 1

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
        "* Every capacitance is the imaginary part of a terminal current over omega with one terminal driven.",
        "alter vgate ac = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let gm = real(i(vdrain))",
        f"let cgg = -imag(i(vgate)) / {omega:.9g}",
        "print gm cgg",
        "alter vgate ac = 0",
        "alter vdrain ac = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let gds = real(i(vdrain))",
        f"let cgd = imag(i(vgate)) / {omega:.9g}",
        "print gds cgd",
        "alter vdrain ac = 0",
        "alter vsource ac = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let cgs = imag(i(vgate)) / {omega:.9g}",
        "print cgs",
        "alter vsource ac = 0",
        "alter vbulk ac = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        f"let cdb = imag(i(vdrain)) / {omega:.9g}",
        f"let csb = imag(i(vsource)) / {omega:.9g}",
        "print cdb csb",
        "alter vbulk ac = 0",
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
    names = ("id", "gm", "cgg", "gds", "cgd", "cgs", "cdb", "csb", "onoise_spectrum")
    values = ngspice.read_values(log, names, source)
    measured = {name: abs(values[name]) for name in ("id", "gm", "gds")}
    measured.update({name: values[name] for name in ("cgg", "cgs", "cgd", "cdb", "csb")})
    measured["noise"] = values["onoise_spectrum"]
    if negative := [name for name in ("cgg", "noise") if measured[name] <= 0]:
        raise SimulationError(f"{source}: {', '.join(negative)} is not positive")
    return measured


def compare(point: DevicePoint, measured: dict[str, float]) -> list[Comparison]:
    predicted = {"id": point.current, "gm": point.gm, "gds": point.gds, "cgg": point.cgg, "cgs": point.cgs,
                 "cgd": point.cgd, "cdb": point.cdb, "csb": point.csb, "noise": point.noise}
    missing = [name for name in MEASURES if name not in measured]
    if missing:
        raise SimulationError(f"no direct figure of {', '.join(missing)} for {point.model} at {point.corner}")
    return [Comparison(point.model, point.corner, name, predicted[name], measured[name], TOLERANCES[name])
            for name in MEASURES]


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
