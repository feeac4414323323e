from __future__ import annotations

import hashlib
import json
import math
import os
import subprocess
import time
import zipfile
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

import numpy as np

from mosaic_gain import ngspice
from mosaic_gain.layout.mos import SD_LENGTH
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import kit_folder

FORMAT = 2  # raise when the stored arrays or their meaning change
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# The capacitance matrix over gate, drain and source, with the bulk as reference: cxx is dQx/dVx and cxy is
# -dQx/dVy, intrinsic charge and overlap together. The junctions cjd and cjs are kept apart.
MATRIX = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css")
JUNCTIONS = ("cjd", "cjs")
TERMINALS = ("d", "g", "s", "b")
QUANTITIES = ("id", "gm", "gds", "gmb", *MATRIX, *JUNCTIONS, "vth", "vdsat", "noise")
PER_WIDTH = ("id", "gm", "gds", "gmb", *MATRIX, *JUNCTIONS, "noise")  # noise as A^2/Hz
DEVICE_PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds",
                     "cdb", "csg", "csd", "css", "csb", "capbd", "capbs", "cgso", "cgdo", "cgbo")
KIT_PREFIX = "sky130_fd_pr__"


class TableError(ValueError):
    pass


# DIFFUSION
def diffusion(width: float, fingers: int) -> dict[str, float]:
    """Source and drain geometry in um and um2, as drawn: every finger owns half of the
    strip on each side of its gate. The end strips are longer, which we leave out."""
    half = SD_LENGTH / 2000
    return {"ad": width * half, "as": width * half,
            "pd": width + 2 * half * fingers, "ps": width + 2 * half * fingers}


def instance(name: str, model: str, nodes: str, length: float, width: float, fingers: int) -> str:
    geometry = " ".join(f"{key}={value:.6g}" for key, value in diffusion(width, fingers).items())
    return (f"x{name} {nodes} {KIT_PREFIX}{model} l={length:.6g} w={width:.6g} nf={fingers} {geometry}")


def polarity(model: str) -> int:
    return -1 if model.startswith("pfet") else 1


def device_vector(name: str, model: str) -> str:
    return f"m.x{name}.m{KIT_PREFIX}{model}"


# GRID
@dataclass(frozen=True)
class Run:
    model: str
    corner: str
    process: str
    temp: float
    length: float
    finger: float
    vgs: tuple[float, ...]
    vds: tuple[float, ...]
    noise_mhz: float

    @property
    def name(self) -> str:
        return f"{self.model}_{self.corner}_L{self.length:g}"

    @property
    def sign(self) -> int:
        return polarity(self.model)


def grid(step: float, start: float, stop: float) -> tuple[float, ...]:
    count = round((stop - start) / step)
    return tuple(round(start + index * step, 9) for index in range(count + 1))


def plan_runs(design, limits) -> list[Run]:
    plan = design.tables
    runs = []
    for device in plan.devices:
        for corner in limits.corners:
            for length in device.lengths:
                runs.append(Run(device.model, corner.name, corner.process, float(corner.temp), float(length),
                                float(device.finger), grid(plan.vgs_step, 0.0, corner.vdd),
                                grid(plan.vds_step, plan.vds_step, corner.vdd), float(plan.noise_mhz)))
    return runs


# DECK
def deck(run: Run, library: Path) -> str:
    sign = run.sign
    probe = device_vector("device", run.model)
    saved = ["v(g)", "v(d)"] + [f"@{probe}[{parameter}]" for parameter in DEVICE_PARAMETERS]
    vgs = " ".join(f"{sign * value:.6g}" for value in run.vgs)
    vds = " ".join(f"{sign * value:.6g}" for value in run.vds)
    step = sign * (run.vgs[1] - run.vgs[0])
    vds_step = sign * (run.vds[1] - run.vds[0])
    return "\n".join([
        f"* gm/ID table {run.model} {run.corner} L={run.length:g}",
        *ngspice.library_section(library, run.process),
        f".option temp={run.temp:g}",
        instance("device", run.model, "d g 0 0", run.length, run.finger, 1),
        "vgate g 0 dc 0 ac 1",
        "vsense supply d 0",
        "vdrain supply 0 dc 0",
        "hsense sense 0 vsense 1",
        ".control",
        "",
        "* OPERATING POINTS",
        f"save {' '.join(saved)}",
        f"dc vgate {sign * run.vgs[0]:.6g} {sign * run.vgs[-1]:.6g} {step:.6g} "
        f"vdrain {sign * run.vds[0]:.6g} {sign * run.vds[-1]:.6g} {vds_step:.6g}",
        f"wrdata operating.txt {' '.join(saved)}",
        "destroy all",
        "",
        "* DRAIN NOISE",
        "* vsense carries the drain current, so v(sense) reads its noise in A/rtHz.",
        "save onoise_spectrum",
        f"foreach drain {vds}",
        "  alter vdrain dc = $drain",
        f"  foreach gate {vgs}",
        "    alter vgate dc = $gate",
        f"    noise v(sense) vgate lin 1 {run.noise_mhz:g}meg {run.noise_mhz:g}meg",
        '    echo "noise $gate $drain $&onoise_spectrum" >> noise.txt',
        "    destroy all",
        "  end",
        "end",
        "echo table done",
        ".endc",
        ".end",
        "",
    ])


# READING
def read_rows(path: Path, what: str) -> np.ndarray:
    """The numbers of a wrdata file, refusing a missing or garbled one."""
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no {what}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None


def read_operating(path: Path, run: Run) -> dict[str, np.ndarray]:
    rows = read_rows(path, "operating points")
    columns = 2 * (2 + len(DEVICE_PARAMETERS))
    shape = (len(run.vds), len(run.vgs))
    if rows.shape != (shape[0] * shape[1], columns):
        raise SimulationError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, "
                              f"expected {shape[0] * shape[1]} of {columns}")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not finite")
    values = rows[:, 1::2].reshape(shape[0], shape[1], -1)
    gate, drain = run.sign * values[..., 0], run.sign * values[..., 1]
    if (np.abs(gate - np.array(run.vgs)[None, :]).max() > 1e-6
            or np.abs(drain - np.array(run.vds)[:, None]).max() > 1e-6):
        raise SimulationError(f"{path}: the sweep does not follow the table's grid")
    return {parameter: values[..., 2 + index] for index, parameter in enumerate(DEVICE_PARAMETERS)}


def read_noise(path: Path, run: Run) -> np.ndarray:
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no noise")
    lines = path.read_text().splitlines()
    shape = (len(run.vds), len(run.vgs))
    if len(lines) != shape[0] * shape[1]:
        raise SimulationError(f"{path}: {len(lines)} noise lines, expected {shape[0] * shape[1]}")
    noise = np.empty(shape)
    for index, line in enumerate(lines):
        drain_index, gate_index = divmod(index, shape[1])
        words = line.split()
        try:
            if len(words) != 4 or words[0] != "noise":
                raise ValueError
            gate, drain, density = (float(word) for word in words[1:])
        except ValueError:
            raise SimulationError(f"{path}: line {index + 1} '{line}' is not 'noise VGS VDS DENSITY'") from None
        if (abs(run.sign * gate - run.vgs[gate_index]) > 1e-6 or abs(run.sign * drain - run.vds[drain_index]) > 1e-6
                or not math.isfinite(density) or density <= 0):
            raise SimulationError(f"{path}: line {index + 1} '{line}' is off the grid or not a density")
        noise[drain_index, gate_index] = density
    return noise


def convert(raw: Mapping[str, np.ndarray], noise: np.ndarray, width: float) -> dict[str, np.ndarray]:
    """Small-signal figures per um of width from BSIM4's outputs. In a DC sweep ngspice reports the intrinsic
    charge derivatives alone (review finding RR3), so the overlap and junction parts are added here as BSIM4's
    own AC stamp adds them."""
    overlap = {"g": raw["cgso"] + raw["cgdo"] + raw["cgbo"], "d": raw["cgdo"], "s": raw["cgso"]}
    table = {
        "id": np.abs(raw["id"]), "gm": np.abs(raw["gm"]), "gds": np.abs(raw["gds"]), "gmb": np.abs(raw["gmbs"]),
        "cgg": raw["cgg"] + overlap["g"], "cgd": raw["cgdo"] - raw["cgd"], "cgs": raw["cgso"] - raw["cgs"],
        "cdg": raw["cgdo"] - raw["cdg"], "cdd": raw["cdd"] + overlap["d"], "cds": -raw["cds"],
        "csg": raw["cgso"] - raw["csg"], "csd": -raw["csd"], "css": raw["css"] + overlap["s"],
        "cjd": raw["capbd"], "cjs": raw["capbs"],
        "vth": np.abs(raw["vth"]), "vdsat": np.abs(raw["vdsat"]),
        "noise": noise ** 2,
    }
    for name in PER_WIDTH:
        table[name] = table[name] / width
    return table


def simulate(run: Run, library: Path, folder: Path) -> dict[str, np.ndarray]:
    log = ngspice.run(deck(run, library), folder, "table")
    if "table done" not in log:
        raise SimulationError(f"{folder / 'table.sp'}: ngspice stopped before the end of the sweep, see table.log")
    expected = f"TEMP = {run.temp:f}"
    if expected not in log:
        raise SimulationError(f"{folder / 'table.log'}: no analysis ran at {run.temp:g} C")
    raw = read_operating(folder / "operating.txt", run)
    return convert(raw, read_noise(folder / "noise.txt", run), run.finger)


# INPUTS AND MANIFEST
def ngspice_version() -> str:
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    line = next((line for line in result.stdout.splitlines() if "ngspice-" in line), "")
    if not line:
        raise SimulationError("ngspice --version printed no version")
    return line.strip(" *")


def kit_digest(library: Path) -> str:
    digest = hashlib.sha256()
    for path in sorted(library.parent.rglob("*")):
        if path.is_file():
            digest.update(path.relative_to(library.parent).as_posix().encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def run_key(text: str, kit: str, version: str) -> str:
    return hashlib.sha256(json.dumps([FORMAT, text, kit, version]).encode()).hexdigest()


@dataclass(frozen=True)
class Inputs:
    library: Path
    kit: str  # digest of the kit's model files
    ngspice: str
    runs: list[Run]
    keys: dict[str, str]  # by run name


def planned_inputs(design, limits) -> Inputs:
    library = ngspice.kit_library(kit_folder(design.kit))
    kit, version = kit_digest(library), ngspice_version()
    runs = plan_runs(design, limits)
    return Inputs(library, kit, version, runs, {run.name: run_key(deck(run, library), kit, version) for run in runs})


def table_path(folder: Path, run: Run) -> Path:
    return folder / run.model / run.corner / f"L{run.length:g}.npz"


def read_manifest(folder: Path) -> dict:
    path = folder / "manifest.json"
    if not path.is_file():
        return {}
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        raise TableError(f"{path} is garbled; delete {folder} and build the tables again") from None
    runs = manifest.get("runs") if isinstance(manifest, dict) else None
    if not isinstance(runs, dict) or not all(isinstance(entry, dict) and isinstance(entry.get("key"), str)
                                             for entry in runs.values()):
        raise TableError(f"{path} is garbled; delete {folder} and build the tables again")
    return manifest


def write_atomic(path: Path, writer) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        writer(stream)
    os.replace(partial, path)


def save_table(path: Path, run: Run, table: Mapping[str, np.ndarray]) -> None:
    write_atomic(path, lambda stream: np.savez(stream, vgs=np.array(run.vgs), vds=np.array(run.vds),
                                                **{name: table[name] for name in QUANTITIES}))


# BUILD
def say(message: str) -> None:
    print(message, flush=True)


def build(design, limits, folder: Path, jobs: int | None = None, echo=say) -> list[Run]:
    inputs = planned_inputs(design, limits)
    library, runs, keys = inputs.library, inputs.runs, inputs.keys
    manifest = read_manifest(folder)
    recorded = manifest.get("runs", {})
    stale = [run for run in runs
             if recorded.get(run.name, {}).get("key") != keys[run.name] or not table_path(folder, run).is_file()]
    jobs = jobs or os.cpu_count() or 1
    echo(f"tables: {len(runs)} runs, {len(runs) - len(stale)} up to date, {len(stale)} to simulate on {jobs} workers")

    entries = {name: entry for name, entry in recorded.items() if name in keys and name not in {r.name for r in stale}}
    started = time.monotonic()

    def one(run: Run) -> Run:
        table = simulate(run, library, folder / "runs" / run.name)
        save_table(table_path(folder, run), run, table)
        return run

    def record() -> None:
        data = {"format": FORMAT, "library": str(library), "kit": inputs.kit, "ngspice": inputs.ngspice,
                "runs": entries}
        write_atomic(folder / "manifest.json", lambda stream: stream.write(json.dumps(data, indent=1).encode()))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(one, run) for run in stale}
        done_count = 0
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    record()
                    raise future.exception()
                run = future.result()
                done_count += 1
                entries[run.name] = {"key": keys[run.name], "file": table_path(folder, run).relative_to(folder).as_posix()}
                echo(f"[{done_count}/{len(stale)}] {run.name} ({time.monotonic() - started:.0f} s)")
            record()
    record()
    return runs


# LOOK-UP
@dataclass(frozen=True)
class DevicePoint:
    model: str
    corner: str
    temp: float
    length: float  # um
    width: float  # um
    vgs: float  # V, magnitude
    vds: float
    current: float  # A
    gm: float  # S
    gds: float
    gmb: float
    cgg: float  # F, the matrix named by MATRIX
    cgd: float
    cgs: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float
    cjd: float  # F, drain and source junctions to bulk
    cjs: float
    vth: float  # V, magnitude
    vdsat: float
    noise: float  # drain current noise, A/rtHz
    noise_mhz: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.current

    @property
    def intrinsic_gain(self) -> float:
        return self.gm / self.gds

    @property
    def gamma(self) -> float:
        return self.noise ** 2 / (4 * BOLTZMANN * (self.temp + KELVIN) * self.gm)

    @property
    def transit_frequency(self) -> float:
        return self.gm / (2 * math.pi * self.cgg)

    @property
    def saturation_margin(self) -> float:
        return self.vds - self.vdsat

    @property
    def cdb(self) -> float:
        """-dQd/dVb, the drain's capacitance to bulk with gate and source held."""
        return self.cjd + self.cdd - self.cdg - self.cds

    @property
    def csb(self) -> float:
        return self.cjs + self.css - self.csg - self.csd

    def matrix(self, junctions: bool = True) -> np.ndarray:
        """dQi/dVj over the terminals in the order of TERMINALS. Every row and every column sums to zero."""
        drain, source = (self.cjd, self.cjs) if junctions else (0.0, 0.0)
        inner = np.array([[self.cdd + drain, -self.cdg, -self.cds],
                          [-self.cgd, self.cgg, -self.cgs],
                          [-self.csd, -self.csg, self.css + source]])
        full = np.zeros((4, 4))
        full[:3, :3] = inner
        full[:3, 3] = -inner.sum(axis=1)
        full[3, :] = -full[:3, :].sum(axis=0)
        return full


def _blend(low: np.ndarray | float, high: np.ndarray | float, weight: float) -> np.ndarray | float:
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    logarithmic = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        geometric = np.exp(np.log(np.where(logarithmic, low, 1.0)) * (1 - weight)
                           + np.log(np.where(logarithmic, high, 1.0)) * weight)
    return np.where(logarithmic, geometric, low * (1 - weight) + high * weight)


def _position(axis: np.ndarray, value: float, what: str, where: str) -> tuple[int, float]:
    if not math.isfinite(value) or value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
        raise TableError(f"{what} = {value:g} V is outside the table of {where} ({axis[0]:g} to {axis[-1]:g} V)")
    index = int(min(max(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2))
    return index, float(min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0))


@dataclass(frozen=True, eq=False)
class DeviceTable:
    model: str
    corner: str
    temp: float
    finger: float
    noise_mhz: float
    lengths: tuple[float, ...]
    vgs: np.ndarray
    vds: np.ndarray
    data: Mapping[str, np.ndarray] = field(repr=False)  # (length, vds, vgs), extensive ones per um

    def __post_init__(self) -> None:
        shape = (len(self.lengths), len(self.vds), len(self.vgs))
        if len(self.vgs) < 2 or len(self.vds) < 2:
            raise TableError(f"the table of {self.where} has fewer than two points on an axis")
        if np.any(np.diff(self.vgs) <= 0) or np.any(np.diff(self.vds) <= 0) or list(self.lengths) != sorted(set(self.lengths)):
            raise TableError(f"the axes of the table of {self.where} are not ascending")
        for name in QUANTITIES:
            values = self.data.get(name)
            if values is None or values.shape != shape:
                raise TableError(f"the table of {self.where} has no {name} of shape {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"the table of {self.where} holds a value of {name} that is not finite")
        # Every look-up blends all quantities at once, (length, vds, quantity, vgs).
        object.__setattr__(self, "_stack", np.ascontiguousarray(
            np.stack([self.data[name] for name in QUANTITIES]).transpose(1, 2, 0, 3)))

    @property
    def where(self) -> str:
        return f"{self.model} at {self.corner}"

    def length_index(self, length: float) -> int:
        for index, value in enumerate(self.lengths):
            if abs(value - length) < 1e-9:
                return index
        raise TableError(f"L = {length:g} um is not in the table of {self.where}; the table holds "
                         f"{', '.join(f'{value:g}' for value in self.lengths)} um and never interpolates in L")

    def _stacked(self, length: float, vds: float) -> np.ndarray:
        layer = self.length_index(length)
        column, weight = _position(self.vds, vds, "VDS", self.where)
        return _blend(self._stack[layer, column], self._stack[layer, column + 1], weight)

    def curves(self, length: float, vds: float) -> dict[str, np.ndarray]:
        return dict(zip(QUANTITIES, self._stacked(length, vds)))

    def gate_voltage(self, curves: Mapping[str, np.ndarray], gm_id: float, length: float, vds: float) -> float:
        ratio = curves["gm"] / curves["id"]
        peak = int(np.argmax(ratio))
        highest, lowest = float(ratio[peak]), float(ratio[-1])
        if not math.isfinite(gm_id) or gm_id > highest or gm_id < lowest:
            raise TableError(f"gm/ID = {gm_id:g} 1/V is outside the table of {self.where} at L = {length:g} um and "
                             f"VDS = {vds:g} V ({lowest:.3g} to {highest:.3g} 1/V)")
        # Weak inversion can wiggle near the peak, so take the crossing nearest strong inversion.
        above = np.nonzero(ratio[peak:-1] >= gm_id)[0]
        index = peak + int(above[-1])
        span = ratio[index] - ratio[index + 1]
        weight = 1.0 if span <= 0 else float((ratio[index] - gm_id) / span)
        return float(self.vgs[index] + weight * (self.vgs[index + 1] - self.vgs[index]))

    def point(self, length: float, vds: float, current: float, *, gm_id: float | None = None,
              vgs: float | None = None) -> DevicePoint:
        if (gm_id is None) == (vgs is None):
            raise TableError("give exactly one of gm_id and vgs")
        if not math.isfinite(current) or current <= 0:
            raise TableError(f"the current of {self.where} must be a positive number of A, not {current!r}")
        curves = self.curves(length, vds)
        if gm_id is not None:
            vgs = self.gate_voltage(curves, gm_id, length, vds)
        values = self._values(curves, vgs)
        if values["id"] <= 0:
            raise TableError(f"{self.where} carries no current at VGS = {vgs:g} V")
        return self._point(values, length, current / values["id"], vgs, vds, current)

    def operating(self, length: float, width: float, vds: float, current: float) -> DevicePoint:
        """The point of a drawn device that carries a given current."""
        if not math.isfinite(current) or current <= 0:
            raise TableError(f"the current of {self.where} must be a positive number of A, not {current!r}")
        if not math.isfinite(width) or width <= 0:
            raise TableError(f"the width of {self.where} must be a positive number of um, not {width!r}")
        curves = self.curves(length, vds)
        density = curves["id"]
        wanted = current / width
        if not density[0] < wanted < density[-1]:
            raise TableError(f"{self.where} at L = {length:g} um cannot carry {wanted:.3g} A/um at VDS = {vds:g} V "
                             f"({density[0]:.3g} to {density[-1]:.3g} A/um in the table)")
        rising = np.maximum.accumulate(np.log(np.maximum(density, 1e-30)))
        vgs = float(np.interp(math.log(wanted), rising, self.vgs))
        return self._point(self._values(curves, vgs), length, width, vgs, vds, current)

    def biased(self, length: float, width: float, vds: float, vgs: float) -> DevicePoint:
        """The point of a drawn device at given terminal voltages, for switches."""
        if not math.isfinite(width) or width <= 0:
            raise TableError(f"the width of {self.where} must be a positive number of um, not {width!r}")
        values = self._values(self.curves(length, vds), vgs)
        return self._point(values, length, width, vgs, vds, max(values["id"] * width, 1e-30))

    def _values(self, curves: Mapping[str, np.ndarray], vgs: float) -> dict[str, float]:
        index, weight = _position(self.vgs, vgs, "VGS", self.where)
        stacked = np.array([curves[name] for name in QUANTITIES])
        return dict(zip(QUANTITIES, map(float, _blend(stacked[:, index], stacked[:, index + 1], weight))))

    def _point(self, values: Mapping[str, float], length: float, width: float, vgs: float, vds: float,
               current: float | None = None) -> DevicePoint:
        scaled = {name: values[name] * width for name in PER_WIDTH}
        return DevicePoint(self.model, self.corner, self.temp, length, width, vgs, vds,
                           scaled["id"] if current is None else current,
                           scaled["gm"], scaled["gds"], scaled["gmb"], *(scaled[name] for name in MATRIX),
                           *(scaled[name] for name in JUNCTIONS), values["vth"], values["vdsat"],
                           math.sqrt(max(scaled["noise"], 0.0)),
                           self.noise_mhz)


@dataclass(frozen=True)
class TableSet:
    tables: Mapping[tuple[str, str], DeviceTable]

    def table(self, model: str, corner: str) -> DeviceTable:
        if (model, corner) not in self.tables:
            known = sorted({key[0] for key in self.tables}), sorted({key[1] for key in self.tables})
            raise TableError(f"no table of {model} at {corner}; tables hold {', '.join(known[0])} "
                             f"at {', '.join(known[1])}")
        return self.tables[(model, corner)]

    def point(self, model: str, corner: str, length: float, vds: float, current: float, *,
              gm_id: float | None = None, vgs: float | None = None) -> DevicePoint:
        return self.table(model, corner).point(length, vds, current, gm_id=gm_id, vgs=vgs)


def load(design, limits, folder: Path) -> TableSet:
    manifest = read_manifest(folder)
    if not manifest:
        raise TableError(f"no tables in {folder}; run 'mosaic-gain tables' first")
    inputs = planned_inputs(design, limits)
    runs, keys = inputs.runs, inputs.keys
    recorded = manifest["runs"]
    if missing := [run.name for run in runs if run.name not in recorded or not table_path(folder, run).is_file()]:
        raise TableError(f"{len(missing)} tables in {folder} are missing (first {missing[0]}); "
                         "run 'mosaic-gain tables'")
    if stale := [run.name for run in runs if recorded[run.name].get("key") != keys[run.name]]:
        raise TableError(f"{len(stale)} tables in {folder} are stale (first {stale[0]}); run 'mosaic-gain tables'")
    groups: dict[tuple[str, str], list[Run]] = {}
    for run in runs:
        groups.setdefault((run.model, run.corner), []).append(run)
    tables = {}
    for (model, corner), members in groups.items():
        layers: dict[str, list[np.ndarray]] = {name: [] for name in QUANTITIES}
        axes = None
        for run in members:
            path = table_path(folder, run)
            try:
                with np.load(path) as stored:
                    arrays = {name: stored[name] for name in ("vgs", "vds") + QUANTITIES}
            except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
                raise TableError(f"{path} is garbled ({error}); run 'mosaic-gain tables' again") from None
            if axes is None:
                axes = arrays["vgs"], arrays["vds"]
            elif not (np.array_equal(axes[0], arrays["vgs"]) and np.array_equal(axes[1], arrays["vds"])):
                raise TableError(f"{path} has another grid than the other lengths of {model} at {corner}")
            for name in QUANTITIES:
                layers[name].append(arrays[name])
        shapes = {array.shape for values in layers.values() for array in values}
        if len(shapes) != 1:
            raise TableError(f"the tables of {model} at {corner} differ in shape")
        first = members[0]
        tables[(model, corner)] = DeviceTable(model, corner, first.temp, first.finger, first.noise_mhz,
                                              tuple(run.length for run in members), axes[0], axes[1],
                                              {name: np.stack(values) for name, values in layers.items()})
    return TableSet(tables)

