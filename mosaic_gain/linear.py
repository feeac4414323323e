from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from mosaic_gain import model, ngspice
from mosaic_gain.model import INPUTS, Circuit
from mosaic_gain.ngspice import SimulationError

TITLE = "PGA2 small-signal model"
DRIVE = {"INP": 0.5, "INN": -0.5}  # V, AC amplitude of each input
OUTPUTS = ("OUTP", "OUTN")
RESULT = "gain.txt"
SENSE_FARADS = 1e-15  # F, the capacitor that turns a copied control voltage into a current
FREQUENCY_TOLERANCE = 1e-9  # relative, between the asked and the written frequency
RESERVED = {"0", "gnd"}  # ngspice ties both to ground


class DeckError(ValueError):
    pass


# NAMES
def spice_names(net: Circuit) -> dict[str, str]:
    """A legal, lower-case ngspice node for every node of the elements: fixed nodes go to ground, the inputs keep
    their own source nodes, and any other name keeps its letters with the rest turned into underscores."""
    names: dict[str, str] = {}
    taken = set(RESERVED)
    for element in net.elements:
        for node in element[:4]:
            if node is None or node in names:
                continue
            if node in net.fixed and node not in INPUTS:
                names[node] = "0"
                continue
            names[node] = _unique(re.sub(r"[^a-z0-9_]", "_", node.lower()), taken)
    return names


def _unique(base: str, taken: set[str]) -> str:
    name, count = base, 1
    while name in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name)
    return name


# DECK
def _number(value: float) -> str:
    return repr(float(value))


def element_lines(net: Circuit, names: dict[str, str]) -> list[str]:
    """One or more deck lines for each element, numbered as in net.elements."""
    taken = set(RESERVED) | set(names.values())
    lines = []
    for index, (out_plus, out_minus, control_plus, control_minus, value, kind) in enumerate(net.elements, 1):
        if kind not in ("G", "C"):
            raise DeckError(f"element {index} is of kind '{kind}', neither G nor C")
        if not math.isfinite(value):
            raise DeckError(f"element {index} ({kind} from {out_plus} to {out_minus}) has the value {value}")
        plus, minus = names[out_plus], "0" if out_minus is None else names[out_minus]
        control = (names[control_plus], names[control_minus])
        if plus == minus or control[0] == control[1]:
            continue
        if kind == "G":
            lines.append(f"g{index} {plus} {minus} {control[0]} {control[1]} {_number(value)}")
        elif (plus, minus) == control:
            lines.append(f"c{index} {plus} {minus} {_number(value)}")
        elif (minus, plus) == control:
            lines.append(f"c{index} {plus} {minus} {_number(-value)}")
        else:
            # ngspice has no capacitive VCCS. The control voltage is copied onto a node of its own, a small
            # capacitor from there into a zero-volt source senses its derivative, and an F source scales that
            # current back onto the output pair. Both auxiliary nodes are held by a source, so none floats at DC.
            copy, sense = _unique(f"copy{index}", taken), _unique(f"sense{index}", taken)
            lines += [f"e{index} {copy} 0 {control[0]} {control[1]} 1",
                      f"c{index} {copy} {sense} {_number(SENSE_FARADS)}",
                      f"v{index} {sense} 0 dc 0",
                      f"f{index} {plus} {minus} v{index} {_number(value / SENSE_FARADS)}"]
    return lines


def deck(net: Circuit, hertz: np.ndarray, title: str = TITLE) -> str:
    """An ngspice deck of the elements of net, with an AC run at every frequency of hertz written to RESULT."""
    hertz = _frequencies(hertz)
    if missing := [name for name in INPUTS if name not in net.fixed]:
        raise DeckError(f"{', '.join(missing)} must be held as inputs, because the deck drives them")
    names = spice_names(net)
    if missing := [name for name in (*INPUTS, *OUTPUTS) if name not in names]:
        raise DeckError(f"no element touches {', '.join(missing)}")
    if held := [name for name in OUTPUTS if names[name] == "0"]:
        raise DeckError(f"{', '.join(held)} is held at AC ground, so the gain is not defined")
    plus, minus = names["OUTP"], names["OUTN"]

    lines = [f"* {title}", "", "* INPUTS"]
    lines += [f"v{names[name]} {names[name]} 0 dc 0 ac {_number(DRIVE[name])}" for name in INPUTS]
    lines += ["", "* ELEMENTS", *element_lines(net, names)]

    # Every element is linear and every source is zero at DC, so the operating point is zero and is not solved.
    lines += ["", ".option noopac", "", ".control", "set wr_singlescale", "set appendwrite", "set numdgt=16"]

    # FREQUENCIES
    # ngspice has no list sweep, so each frequency is its own single-point run appended to the result.
    for frequency in hertz:
        lines += [f"ac lin 1 {_number(frequency)} {_number(frequency)}", f"let gain = v({plus}) - v({minus})",
                  f"wrdata {RESULT} gain", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _frequencies(hertz) -> np.ndarray:
    hertz = np.asarray(hertz, dtype=float)
    if hertz.ndim != 1 or not len(hertz):
        raise DeckError("the sweep needs one or more frequencies")
    if not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise DeckError("every frequency of the sweep must be positive and finite")
    return hertz


# READING
def read_gain(path: Path, hertz: np.ndarray) -> np.ndarray:
    """The complex gain at every frequency of hertz from a wrdata file of frequency, real and imaginary part."""
    path, hertz = Path(path), _frequencies(hertz)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path}: ngspice wrote no gain") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: the gain cannot be read ({error})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise SimulationError(f"{path}, line {number}: {len(words)} columns, expected frequency, real and "
                                  f"imaginary part")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}, line {number}: '{line.strip()}' is not three numbers") from None
    if len(rows) != len(hertz):
        raise SimulationError(f"{path}: {len(rows)} frequencies, expected {len(hertz)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    if not np.allclose(data[:, 0], hertz, rtol=FREQUENCY_TOLERANCE, atol=0):
        index = int(np.argmax(abs(data[:, 0] - hertz) / hertz))
        raise SimulationError(f"{path}, row {index + 1}: {data[index, 0]:g} Hz, expected {hertz[index]:g} Hz")
    return data[:, 1] + 1j * data[:, 2]


# RUNNING
def simulate(net: Circuit, folder: Path, hertz: np.ndarray | None = None,
             name: str = "linear") -> tuple[np.ndarray, np.ndarray]:
    """Frequency and (OUTP - OUTN)/(INP - INN) of net from ngspice, at the model's frequencies unless given."""
    hertz = model.frequencies() if hertz is None else _frequencies(hertz)
    folder = Path(folder)
    ngspice.run(deck(net, hertz), folder, name)
    return hertz, read_gain(folder / RESULT, hertz)
