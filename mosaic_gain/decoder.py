from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Iterable, Mapping, Sequence

from mosaic_gain import ngspice
from mosaic_gain.groups import Transistor
from mosaic_gain.netlist import KIT_PREFIX, number
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import MINIMUM_FINGER, MINIMUM_LENGTH, Corner, kit_folder

CELL = "pga2_decoder"
INPUTS = ("G2", "G1", "G0")
GAINS = (2, 6, 10, 14, 18)  # dB, in order of the select pairs
CODES = MappingProxyType({0: 2, 1: 6, 2: 10, 3: 14, 4: 18, 5: 18, 6: 18, 7: 18})  # code: gain in dB
SELECTS = tuple(f"SEL{gain}" for gain in GAINS)
COMPLEMENTS = tuple(f"SELB{gain}" for gain in GAINS)
OUTPUTS = SELECTS + COMPLEMENTS
PORTS = INPUTS + OUTPUTS + ("VDD", "VSS")
HIGH, LOW = 0.9, 0.1  # of VDD
MOST_RUNS = 4  # ngspice runs at once


class DecoderError(ValueError):
    pass


# DEVICES
@dataclass(frozen=True)
class Decoder:
    nfet_width: float  # um, all fingers together
    nfet_length: float  # um
    pfet_width: float
    pfet_length: float
    fingers: int

    def __post_init__(self) -> None:
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise DecoderError(f"{CELL}: fingers must be a whole number of at least 1, not {self.fingers!r}")
        for model, width, length in (("nfet_01v8_lvt", self.nfet_width, self.nfet_length),
                                     ("pfet_01v8_lvt", self.pfet_width, self.pfet_length)):
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in (width, length)):
                raise DecoderError(f"{CELL}: {model} width and length must be numbers of um, "
                                   f"not {width!r} and {length!r}")
            if length < MINIMUM_LENGTH[model] - 1e-9:
                raise DecoderError(f"{CELL}: {model} length {length:g} um is below the kit's "
                                   f"{MINIMUM_LENGTH[model]:g} um")
            finger = width * 1000 / self.fingers
            if finger < MINIMUM_FINGER * 1000 - 1e-6:
                raise DecoderError(f"{CELL}: {model} finger width {finger:g} nm is below {MINIMUM_FINGER * 1000:g} nm")
            if abs(finger - round(finger)) > 1e-6 or round(finger) % 5:
                raise DecoderError(f"{CELL}: {model} finger width {finger:.3f} nm is off the 5 nm grid")

    @property
    def codes(self) -> Mapping[int, int]:
        return CODES

    @property
    def gains(self) -> tuple[int, ...]:
        return GAINS

    @property
    def transistors(self) -> tuple[Transistor, ...]:
        devices: list[Transistor] = []

        def inverter(name: str, gate: str, output: str) -> None:
            devices.append(self._nfet(f"{name}N", output, gate, "VSS"))
            devices.append(self._pfet(f"{name}P", output, gate, "VDD"))

        def nand(name: str, gates: Sequence[str], output: str) -> None:
            stack = [output] + [f"{name[1:]}_{index}" for index in range(1, len(gates))] + ["VSS"]
            for index, (letter, gate) in enumerate(zip("ABC", gates)):
                devices.append(self._nfet(f"{name}{letter}", stack[index], gate, stack[index + 1]))
            for letter, gate in zip("ABC", gates):
                devices.append(self._pfet(f"{name}P{letter}", output, gate, "VDD"))

        # INPUT INVERTERS
        for pin in INPUTS:
            inverter(f"MINV{pin}", pin, f"{pin}B")

        # DECODING
        # G2 alone selects 18 dB, so its pair gets an inverter of its own instead of a NAND.
        for code, gain in enumerate(GAINS[:-1]):
            gates = ["G2B"] + [pin if code >> bit & 1 else f"{pin}B" for bit, pin in ((1, "G1"), (0, "G0"))]
            nand(f"MNAND{gain}", gates, f"SELB{gain}")
        inverter(f"MINVB{GAINS[-1]}", "G2", f"SELB{GAINS[-1]}")

        # SELECT DRIVERS
        for gain in GAINS:
            inverter(f"MINV{gain}", f"SELB{gain}", f"SEL{gain}")
        return tuple(devices)

    def _nfet(self, name: str, drain: str, gate: str, source: str) -> Transistor:
        return Transistor(name, "nfet_01v8_lvt", drain, gate, source, "VSS",
                          self.nfet_width, self.nfet_length, self.fingers)

    def _pfet(self, name: str, drain: str, gate: str, source: str) -> Transistor:
        return Transistor(name, "pfet_01v8_lvt", drain, gate, source, "VDD",
                          self.pfet_width, self.pfet_length, self.fingers)


def default_decoder() -> Decoder:
    # The pfets are long because their leakage sets the static current. At ff_125 the decoder
    # draws about 0.2 uA with L = 1 um, and passes 1 uA with L = 0.5 um at half the width.
    return Decoder(nfet_width=0.84, nfet_length=0.15, pfet_width=1.68, pfet_length=1.0, fingers=1)


def subcircuit(decoder: Decoder) -> str:
    lines = [f"* {CELL}, written by mosaic-gain", f".subckt {CELL} {' '.join(PORTS)}"]
    for device in decoder.transistors:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{KIT_PREFIX}{device.model} L={number(device.length)} W={number(device.width)} "
                     f"nf={device.fingers}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# TRUTH TABLE RUNS
@dataclass(frozen=True)
class CodeResult:
    corner: str
    code: int
    vdd: float  # V
    outputs: Mapping[str, float]  # V, by port
    current: float  # A, drawn from VDD


def bits(code: int) -> tuple[int, int, int]:
    return code >> 2 & 1, code >> 1 & 1, code & 1


def deck(decoder: Decoder, corner: Corner, library: Path) -> str:
    lines = [f"* {CELL} truth table at {corner.name}",
             *ngspice.library_section(library, corner.process),
             f".option temp={corner.temp:g}",
             subcircuit(decoder).rstrip("\n"),
             f"xdecoder {' '.join(PORTS)} {CELL}",
             f"vdd VDD 0 dc {corner.vdd:g}",
             "vss VSS 0 dc 0"]
    lines += [f"v{pin.lower()} {pin} 0 dc 0" for pin in INPUTS]
    lines += [".control"]
    for code in range(8):
        lines += ["", f"* CODE {code}"]
        lines += [f"alter v{pin.lower()} dc = {corner.vdd * bit:g}" for pin, bit in zip(INPUTS, bits(code))]
        lines += ["op"]
        names = [f"c{code}_{port.lower()}" for port in OUTPUTS]
        lines += [f"let {name} = v({port.lower()})" for name, port in zip(names, OUTPUTS)]
        lines += [f"let c{code}_idd = -i(vdd)", f"print {' '.join(names)} c{code}_idd", "destroy all"]
    lines += ["", "echo truth table done", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(decoder: Decoder, corner: Corner, library: Path, folder: Path) -> list[CodeResult]:
    log = ngspice.run(deck(decoder, corner, library), folder, "decoder")
    source = str(folder / "decoder.log")
    if "truth table done" not in log:
        raise SimulationError(f"{source}: ngspice stopped before the last code")
    if f"TEMP = {corner.temp:f}" not in log:
        raise SimulationError(f"{source}: no analysis ran at {corner.temp:g} C")
    names = tuple(f"c{code}_{port.lower()}" for code in range(8) for port in OUTPUTS + ("IDD",))
    values = ngspice.read_values(log, names, source)
    return [CodeResult(corner.name, code, corner.vdd,
                       {port: values[f"c{code}_{port.lower()}"] for port in OUTPUTS}, values[f"c{code}_idd"])
            for code in range(8)]


def check_truth_table(decoder: Decoder, corners: Sequence[Corner], folder: Path, jobs: int = MOST_RUNS,
                      library: Path | None = None) -> list[CodeResult]:
    if not isinstance(jobs, int) or not 1 <= jobs <= MOST_RUNS:
        raise DecoderError(f"{CELL}: jobs must be 1 to {MOST_RUNS} ngspice runs at once, not {jobs!r}")
    names = [corner.name for corner in corners]
    if not names or len(set(names)) != len(names):
        raise DecoderError(f"{CELL}: the corners to simulate must be one or more distinct names, not {names}")
    if library is None:
        library = ngspice.kit_library(kit_folder("sky130"))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(simulate, decoder, corner, library, Path(folder) / corner.name) for corner in corners]
        return [result for run in runs for result in run.result()]


# JUDGING
def faults(results: Iterable[CodeResult], corners: Iterable[str]) -> list[str]:
    """Every fault of a truth table, by corner and code; an empty list is a pass. A result that
    lacks a corner, a code or an output, or holds a value that is not finite, is refused."""
    corners = list(corners)
    if not corners:
        raise DecoderError(f"{CELL}: no corners to judge")
    table: dict[tuple[str, int], CodeResult] = {}
    for result in results:
        key = (result.corner, result.code)
        if result.corner not in corners or result.code not in CODES:
            raise DecoderError(f"{CELL}: a result for corner '{result.corner}' code {result.code} was not asked for")
        if key in table:
            raise DecoderError(f"{CELL}: corner '{result.corner}' code {result.code} is given more than once")
        if missing := [port for port in OUTPUTS if port not in result.outputs]:
            raise DecoderError(f"{CELL}: corner '{result.corner}' code {result.code} lacks {', '.join(missing)}")
        values = [result.vdd, result.current, *(result.outputs[port] for port in OUTPUTS)]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or result.vdd <= 0:
            raise DecoderError(f"{CELL}: corner '{result.corner}' code {result.code} holds a value that is "
                               "not a finite number")
        table[key] = result
    if missing := [f"'{corner}' code {code}" for corner in corners for code in CODES if (corner, code) not in table]:
        raise DecoderError(f"{CELL}: no result for corner {', '.join(missing)}")

    found = []
    for corner in corners:
        for code, gain in CODES.items():
            result = table[(corner, code)]
            high, low = HIGH * result.vdd, LOW * result.vdd
            for step in GAINS:
                selected = step == gain
                ports = [(f"SELB{step}", not selected)]
                if f"SEL{step}" in SELECTS:
                    ports.insert(0, (f"SEL{step}", selected))
                for port, asserted in ports:
                    value = result.outputs[port]
                    if asserted and not value > high:
                        found.append(f"{corner} code {code}: {port} at {value:.4g} V, not above {high:.4g} V")
                    if not asserted and not value < low:
                        found.append(f"{corner} code {code}: {port} at {value:.4g} V, not below {low:.4g} V")
    return found


def worst_current(results: Iterable[CodeResult]) -> CodeResult:
    results = list(results)
    if not results:
        raise DecoderError(f"{CELL}: no results to pick the worst supply current from")
    return max(results, key=lambda result: abs(result.current))
