from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Mapping, Sequence

import numpy as np

from mosaic_gain import bench, ngspice
from mosaic_gain.netlist import KIT_PREFIX, STAGE_CELL
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.resistors import ResistorError

COPY = f"{STAGE_CELL}_stb"
CODES = (0, 1, 2, 3, 4)
# Load-stage codes of each form. CI runs the short form. In the full form of the CI signoff run of 35b9ff1, code 0
# of the load stage gave the least margin at 22 (pm_local) and 23 (pm_cm) of the 35 corner and DUT-code points, and
# at most 0.10 deg (pm_local) and 0.02 deg (pm_cm) above the least of the five load codes elsewhere. The full form
# stays a make target outside CI (make stb-full).
FORMS = {"short": (0,), "full": CODES}
REFERENCE = 5e-6  # A, into each stage's IBIAS pin
SWEEP = "dec 40 1k 10g"
MOSFET_PORTS = ("D", "G", "S", "B")
MOSFET = re.compile(rf"{KIT_PREFIX}[np]fet_", re.IGNORECASE)
DONE = "stb done"


class BreakError(ValueError):
    pass


class MarginError(ValueError):
    pass


# BREAK POINTS
@dataclass(frozen=True)
class Break:
    instance: str
    port: str
    net: str  # the driving side keeps this name

    @property
    def gate(self) -> str:
        return f"{self.net}_BREAK"

    @property
    def voltage_source(self) -> str:
        return f"vprobe_{self.net.lower()}"

    @property
    def current_source(self) -> str:
        return f"iprobe_{self.net.lower()}"


DRAIN_P = Break("XMIRROR", "DP", "DP")  # gates of M2P and M3P
DRAIN_N = Break("XMIRROR", "DN", "DN")
SENSE = Break("XMC1", "G", "CMS")
BREAKS = (DRAIN_P, DRAIN_N, SENSE)


@dataclass(frozen=True)
class Loop:
    name: str
    probes: tuple[tuple[Break, int], ...]  # break, sign of its injection


LOOPS = (Loop("differential", ((DRAIN_P, 1), (DRAIN_N, -1))),
         Loop("common", ((DRAIN_P, 1), (DRAIN_N, 1))),
         Loop("cmfb", ((SENSE, 1),)))


# NETLIST
def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(lines: Sequence[str], source: str) -> dict[str, tuple[int, int]]:
    """First and last line of each subcircuit, by name in upper case."""
    found: dict[str, tuple[int, int]] = {}
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None or len(words) < 2:
                raise BreakError(f"{source}: line {index + 1} '{line}' opens a subcircuit where none can start")
            start = index
        elif keyword == ".ends":
            if start is None:
                raise BreakError(f"{source}: line {index + 1} closes no subcircuit")
            found[lines[start].split()[1].upper()] = (start, index)
            start = None
    if start is not None:
        raise BreakError(f"{source}: subcircuit {lines[start].split()[1]} has no .ends")
    return found


def subcircuit_ports(line: str) -> list[str]:
    words = line.split()[2:]
    return [word.upper() for word in words[:words.index("params:")] if "=" not in word] if "params:" in words \
        else [word.upper() for word in words if "=" not in word]


def node_positions(line: str) -> tuple[list[int], str]:
    """Word positions of an instance's nodes, and the name of what it instantiates."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if len(positional) < 2:
        raise BreakError(f"instance line '{line}' has no nodes")
    return positional[:-1], words[positional[-1]]


def instance_ports(model: str, lines: Sequence[str], blocks: Mapping[str, tuple[int, int]]) -> list[str] | None:
    if model.upper() in blocks:
        return subcircuit_ports(lines[blocks[model.upper()][0]])
    if MOSFET.match(model):
        return list(MOSFET_PORTS)
    return None


def break_loops(text: str, breaks: Iterable[Break] = BREAKS, cell: str = STAGE_CELL, copy: str = COPY,
                source: str = "netlist") -> str:
    """A copy of the cell named copy whose ports end in each break's driving net and gate net."""
    lines = logical_lines(text)
    blocks = subcircuits(lines, source)
    if cell.upper() not in blocks:
        raise BreakError(f"{source}: no subcircuit {cell}")
    first, last = blocks[cell.upper()]
    ports = subcircuit_ports(lines[first])
    body = [re.sub(r"\s*=\s*", "=", line) for line in lines[first + 1:last]]
    names = {line.split()[0].upper(): index for index, line in enumerate(body)
             if line.split() and line.split()[0][0] not in "*.;"}
    breaks = tuple(breaks)

    for point in breaks:
        where = f"{source}: {cell}"
        if point.instance.upper() not in names:
            raise BreakError(f"{where} has no instance {point.instance}, so its loop cannot be broken")
        index = names[point.instance.upper()]
        words = body[index].split()
        positions, model = node_positions(body[index])
        known = instance_ports(model, lines, blocks)
        if known is None:
            raise BreakError(f"{where}: the ports of {point.instance} ({model}) are unknown")
        if len(known) != len(positions):
            raise BreakError(f"{where}: {point.instance} has {len(positions)} nodes, but {model} has "
                             f"{len(known)} ports")
        if point.port.upper() not in known:
            raise BreakError(f"{where}: {model} has no port {point.port}")
        position = positions[known.index(point.port.upper())]
        if words[position].upper() != point.net.upper():
            raise BreakError(f"{where}: port {point.port} of {point.instance} is on net {words[position]}, "
                             f"not {point.net}")
        if point.net.upper() in ports:
            raise BreakError(f"{where}: {point.net} is a port of {cell}, so it cannot be broken inside it")
        used = [line for number, line in enumerate(body) if number != index and point.net.upper() in
                (word.upper() for word in line.split()[1:])]
        if not used:
            raise BreakError(f"{where}: nothing but {point.instance} is on net {point.net}")
        taken = {word.upper() for line in body for word in line.split()[1:]}
        if point.gate.upper() in taken:
            raise BreakError(f"{where} already has a net {point.gate}")
        words[position] = point.gate
        body[index] = " ".join(words)

    header = lines[first].split()
    header[1] = copy
    header[2:2 + len(ports)] = ports + [name for point in breaks for name in (point.net, point.gate)]
    return "\n".join([" ".join(header), *body, f".ends {copy}", ""])


# DECK
def code_levels(code: int, vdd: float) -> tuple[float, float, float]:
    return tuple(vdd * bit for bit in ((code >> 2) & 1, (code >> 1) & 1, code & 1))


def probe_lines(point: Break) -> list[str]:
    return [f"{point.voltage_source} {point.gate} {point.net} dc 0 ac 0",
            f"{point.current_source} 0 {point.gate} dc 0 ac 0"]


def saved_vectors(breaks: Iterable[Break]) -> list[str]:
    return [vector for point in breaks for vector in (f"v({point.gate.lower()})", f"i({point.voltage_source})")]


def injection(loop: Loop, kind: str, breaks: Sequence[Break]) -> dict[str, tuple[int, int]]:
    """AC magnitude and phase of every probe source for one run of a loop."""
    driven = dict(loop.probes)
    settings = {}
    for point in breaks:
        for source, wanted in ((point.voltage_source, "voltage"), (point.current_source, "current")):
            on = point in driven and kind == wanted
            settings[source] = (int(on), 180 if on and driven[point] < 0 else 0)
    return settings


def run_lines(loop: Loop, kind: str, breaks: Sequence[Break], name: str,
              before: Mapping[str, tuple[int, int]]) -> list[str]:
    """One AC run of a loop with voltage or current injection, written to the file name. Only the sources
    that differ from before are altered."""
    lines = []
    for source, (magnitude, phase) in injection(loop, kind, breaks).items():
        old_magnitude, old_phase = before.get(source, (0, 0))
        if magnitude != old_magnitude:
            lines.append(f"alter @{source}[acmag] = {magnitude}")
        if phase != old_phase:
            lines.append(f"alter @{source}[acphase] = {phase}")
    vectors = [f"v({point.gate.lower()})" if kind == "voltage" else f"i({point.voltage_source})"
               for point, _ in loop.probes]
    return lines + [f"ac {SWEEP}", f"wrdata {name} {' '.join(vectors)}", "destroy all"]


def result_file(loop: Loop, kind: str, code: int, load: int) -> str:
    return f"{loop.name}_{kind}_{code}_{load}.txt"


def deck(header: Path, netlist: Path, text: str, vdd: float, corner: str, loads: Sequence[int] = CODES) -> str:
    lines = [f"* PGA2 stb bench at {corner}", f'.include "{header}"', f'.include "{netlist}"', "",
             break_loops(text, source=str(netlist)).rstrip("\n"), "",
             "* SUPPLIES", f"vdd VDD 0 dc {vdd:g}", f"vnext NEXT 0 dc {vdd:g}", "vss VSS 0 dc 0",
             f"ibias VDD IBIAS dc {REFERENCE:g}", f"inext NEXT NIBIAS dc {REFERENCE:g}", "",
             "* INPUT", "vinp INP VCM dc 0", "vinn INN VCM dc 0", "",
             "* CODES", "vg2 G2 0 dc 0", "vg1 G1 0 dc 0", "vg0 G0 0 dc 0", "vn2 N2 0 dc 0", "vn1 N1 0 dc 0",
             "vn0 N0 0 dc 0", "",
             "* STAGES",
             f"xdut VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0 "
             f"{' '.join(name for point in BREAKS for name in (point.net, point.gate))} {COPY}",
             f"xnext NEXT VSS OUTP OUTN NOUTP NOUTN NVCM NIBIAS N2 N1 N0 {STAGE_CELL}", "",
             "* PROBES"]
    for point in BREAKS:
        lines += probe_lines(point)

    # Source stepping alone, as in the decks. Direct Newton iteration and gmin stepping can end on points with the
    # outputs outside the rails or the load stage's inputs off.
    lines += ["", ".option noopiter gminsteps=0", "", ".control", f"save {' '.join(saved_vectors(BREAKS))}"]
    state: dict[str, tuple[int, int]] = {}
    for code in CODES:
        for load in loads:
            # Each pair solves its operating point from the deck's own state, as in the ac deck, so every source
            # is set again after the reset.
            lines += ["", f"* CODE {code}, LOAD STAGE CODE {load}", "reset"]
            state = {}
            for prefix, value in (("vg", code), ("vn", load)):
                levels = code_levels(value, vdd)
                lines += [f"alter {prefix}{bit} dc = {level:g}" for bit, level in zip((2, 1, 0), levels)]
            for loop in LOOPS:
                for kind in ("voltage", "current"):
                    lines += run_lines(loop, kind, BREAKS, result_file(loop, kind, code, load), state)
                    state = injection(loop, kind, BREAKS)
    lines += ["", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


# READING
def read_complex(path: Path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and the count complex vectors of a wrdata file of an AC run."""
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no loop data")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] != 3 * count:
        raise SimulationError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns, expected at least 2 rows "
                              f"of {3 * count}")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: a value is not finite")
    frequency = rows[:, 0]
    if np.any(rows[:, 0::3] != frequency[:, None]):
        raise SimulationError(f"{path}: the vectors are not on one frequency scale")
    return frequency, rows[:, 1::3] + 1j * rows[:, 2::3]


# Tian's method. With v the gate side in the voltage run and i the probe current, gate side to driving side, in
# the current run, Middlebrook's 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) comes to T = (i - v) / (1 + v - i).
def loop_gain(gate: np.ndarray, current: np.ndarray, signs: Sequence[int]) -> np.ndarray:
    """Loop gain from each probe's readings, one column per probe, in the mode that the signs pick."""
    weights = np.asarray(signs, dtype=float) / len(signs)
    voltage_run, current_run = gate @ weights, current @ weights
    return (current_run - voltage_run) / (1 + voltage_run - current_run)


@dataclass(frozen=True)
class Crossing:
    frequency: float  # Hz
    margin: float  # deg


def phase_margin(frequency: np.ndarray, gain: np.ndarray, source: str) -> Crossing:
    """The least phase margin over the unity crossings of the loop gain."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise MarginError(f"{source}: the loop gain needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MarginError(f"{source}: the loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MarginError(f"{source}: the frequencies are not positive and rising")
    if np.any(gain == 0):
        raise MarginError(f"{source}: the loop gain is zero at a frequency")
    if gain[0].real <= 0:
        raise MarginError(f"{source}: the loop gain at {frequency[0]:g} Hz is {gain[0]:.3g}, which is not "
                          "negative feedback")

    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for k in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        share = level[k] / (level[k] - level[k + 1])
        at = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
        crossings.append(Crossing(at, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not crossings:
        raise MarginError(f"{source}: the loop gain does not cross unity between {frequency[0]:g} and "
                          f"{frequency[-1]:g} Hz")
    if level[0] <= 0 or level[-1] >= 0:
        raise MarginError(f"{source}: the loop gain must start above unity and end below it, so that no crossing "
                          f"lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    return min(crossings, key=lambda crossing: crossing.margin)


def measured_loop_gain(folder: Path, loop: Loop, code: int, load: int) -> tuple[np.ndarray, np.ndarray]:
    count = len(loop.probes)
    voltage_path, current_path = (folder / result_file(loop, kind, code, load) for kind in ("voltage", "current"))
    frequency, gate = read_complex(voltage_path, count)
    current_frequency, current = read_complex(current_path, count)
    if not np.array_equal(frequency, current_frequency):
        raise SimulationError(f"{current_path}: not on the frequencies of {voltage_path.name}")
    return frequency, loop_gain(gate, current, [sign for _, sign in loop.probes])


def loop_margin(folder: Path, loop: Loop, code: int, load: int) -> Crossing:
    frequency, gain = measured_loop_gain(folder, loop, code, load)
    return phase_margin(frequency, gain, f"{loop.name} loop at code {code}, load stage code {load}")


# BENCH
@dataclass(frozen=True)
class Pair:
    code: int
    load: int
    margins: Mapping[str, Crossing]  # by loop name

    @property
    def local(self) -> float:
        return min(self.margins["differential"].margin, self.margins["common"].margin)


def simulate(header: Path, netlist: Path, vdd: float, corner: str, folder: Path,
             startup: str | None = ngspice.SPICEINIT, loads: Sequence[int] = CODES) -> list[Pair]:
    if not header.is_file():
        raise SimulationError(f"{header}: no simulation header")
    if not netlist.is_file():
        raise SimulationError(f"{netlist}: no netlist")
    log = ngspice.run(deck(header, netlist, netlist.read_text(), vdd, corner, loads), folder, "stb", startup)
    if DONE not in log:
        raise SimulationError(f"{folder / 'stb.log'}: ngspice stopped before the end of the deck")
    return [Pair(code, load, {loop.name: loop_margin(folder, loop, code, load) for loop in LOOPS})
            for code in CODES for load in loads]


def report(pairs: Iterable[Pair]) -> str:
    lines = []
    for pair in pairs:
        lines += [f"code {pair.code}, load stage code {pair.load}",
                  f"pm_differential_deg = {pair.margins['differential'].margin:.3f}",
                  f"pm_common_deg = {pair.margins['common'].margin:.3f}",
                  f"pm_local_deg = {pair.local:.3f}",
                  f"pm_cm_deg = {pair.margins['cmfb'].margin:.3f}"]
    return "\n".join(lines) + "\n"


def form(arguments: Sequence[str]) -> tuple[int, ...]:
    """The load codes of the form named by the command line, --form short or --form full."""
    if len(arguments) != 2 or arguments[0] != "--form":
        raise SimulationError(f"the stb command takes --form and one of {', '.join(FORMS)}, not "
                              f"'{' '.join(arguments)}'")
    if arguments[1] not in FORMS:
        raise SimulationError(f"no stb form '{arguments[1]}'; the forms are {', '.join(FORMS)}")
    return FORMS[arguments[1]]


def main(environment: Mapping[str, str] = os.environ, arguments: Sequence[str] | None = None) -> int:
    try:
        loads = form(sys.argv[1:] if arguments is None else arguments)
        vdd_text = bench.setting(environment, "SIGNOFF_VDD")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise SimulationError(f"$SIGNOFF_VDD is '{vdd_text}', not a voltage") from None
        chosen = bench.settings(environment)
        pairs = simulate(chosen.header, bench.edited_netlist(chosen), vdd, chosen.corner, chosen.folder / "stb",
                         bench.startup(environment), loads)
    except (BreakError, MarginError, ResistorError, SimulationError) as error:
        print(f"stb: {error}", file=sys.stderr)
        return 1
    print(report(pairs), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
