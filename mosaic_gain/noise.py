from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from mosaic_gain.netlist import DECODER_INSTANCE, GROUP_INSTANCES

LOAD_PREFIX = "X."  # of the load stage's sources, as the model names them
STAGES = {"xdut": "", "xnext": LOAD_PREFIX}  # instance in the benches: prefix of its sources
DECODER = "decoder"  # the stage's code decoder, one source
BODY_NOISE = "rnoise_"  # the bench edit's resistor that carries a unit's body noise
UNIT = re.compile(r"x([a-z][a-z0-9]*)_\d+(?:_[a-z])?")  # one unit of a resistor string, strip letter last
# The names ngspice gives each generator inside a device, after the device's own total. Resistors and the
# level-1 to 3 MOSFETs join them with an underscore, BSIM4 with a dot.
GENERATORS = ("_thermal", "_1overf", "_rd", "_rs", "_id",
              *(f".{name}" for name in ("rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf",
                                        "igs", "igd", "igb", "corl")))
SUM_TOLERANCE = 1e-6  # of the output noise, the sources against ngspice's own total
SHARE_TOLERANCE = 1e-3  # of the total, the printed sources against the printed total
TOTAL = "total"
HEADER_TEXT = ("noise sources, code {code}, load stage code {load}: density at the input (nV/rtHz), share of the "
               "power (%)")
HEADER = re.compile(re.escape(HEADER_TEXT).replace(r"\{code\}", r"(\d+)").replace(r"\{load\}", r"(\d+)"))
ROW = re.compile(r"\s+(\S+)\s+(\S+)\s+(\S+)")

# REPORT GROUPS
ROLE_GROUPS = {"M1": "M1 pair", "MI2": "MI2 sinks", "M2": "M2 mirror", "M3": "M3 output copies",
               "MI1": "MI1 sources", "ML": "ML loads", "MCT": "CMFB", "MC": "CMFB", "MCD": "CMFB", "MCN": "CMFB",
               "MCP": "CMFB", "switch": "switches", "keeper": "switches"}
BIAS = "bias and replica"
LOAD_STAGE = "load stage"


class NoiseError(ValueError):
    pass


def raw_name(code: int, load: int) -> str:
    """The file into which the noise deck writes its sources at a pair of codes."""
    return f"noise_sources_{code}_{load}.raw"


# NGSPICE RAW FILE
def read_raw(path: Path) -> dict[str, float]:
    """The vectors of an ASCII raw file of one real point, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"{path}: ngspice wrote no noise sources") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise NoiseError(f"{path}: the noise sources cannot be read ({problem})") from None
    head: dict[str, str] = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        head[key.strip()] = value.strip()
        index += 1
    if head.get("Flags") != "real" or head.get("No. Points") != "1":
        raise NoiseError(f"{path}: not an ASCII raw file of one real point (flags '{head.get('Flags')}', "
                         f"points '{head.get('No. Points')}')")
    try:
        count = int(head.get("No. Variables", ""))
    except ValueError:
        raise NoiseError(f"{path}: the count of vectors '{head.get('No. Variables')}' is not a number") from None
    if count < 1:
        raise NoiseError(f"{path}: {count} vectors, where the frequency comes first")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise NoiseError(f"{path}: '{line.strip()}' is not vector {len(names)} with a name and a type")
        names.append(words[1])
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at] != "Values:":
        raise NoiseError(f"{path}: {len(names)} of {count} vectors named, and no 'Values:' after them")
    cells = [line.split() for line in lines[values_at + 1:] if line.strip()]
    if len(cells) != count:
        raise NoiseError(f"{path}: {len(cells)} value lines for {count} vectors of one point")
    if cells[0][:1] != ["0"] or len(cells[0]) != 2 or any(len(cell) != 1 for cell in cells[1:]):
        raise NoiseError(f"{path}: the values are not laid out as one point, its index first and a value a line")
    values: dict[str, float] = {}
    for name, cell in zip(names, cells):
        try:
            value = float(cell[-1])
        except ValueError:
            raise NoiseError(f"{path}: {name} is '{cell[-1]}', not a number") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {name} is {cell[-1]}, not a finite number")
        if name in values:
            raise NoiseError(f"{path}: the vector {name} comes twice")
        values[name] = value
    return values


# SOURCES
def source_name(vector: str) -> str:
    """The bench's noise vector of a device as the model names its source: the element of the stage netlist, each
    resistor unit under its string and the decoder whole, with the load stage's prefix."""
    parts = vector.removeprefix("onoise").lstrip("._").split(".")
    if len(parts) < 3 or parts[1] not in STAGES:
        raise NoiseError(f"{vector} is a noise source outside both stages ({', '.join(STAGES)})")
    rest = parts[2:]
    if rest[0] in {name.lower() for name in GROUP_INSTANCES} and len(rest) > 1:
        rest = rest[1:]
    if rest[0] == DECODER_INSTANCE.lower():
        return STAGES[parts[1]] + DECODER
    unit = rest[0].removeprefix(BODY_NOISE) if len(rest) == 1 else rest[0]
    if match := UNIT.fullmatch(unit):
        element = match[1]
    elif len(rest) > 1 and unit.startswith("x"):
        element = unit[1:]
    else:
        element = unit
    return STAGES[parts[1]] + element.upper()


@dataclass(frozen=True)
class Sources:
    total: float  # V^2/Hz at the input
    powers: dict[str, float]  # V^2/Hz at the input, by source

    def density(self, name: str) -> float:
        """nV/rtHz"""
        return math.sqrt(self.powers[name]) * 1e9

    def share(self, name: str) -> float:
        """% of the total power"""
        return 100 * self.powers[name] / self.total


def sources(vectors: Mapping[str, float], source: str = "noise") -> Sources:
    """Each source's input-referred noise from ngspice's noise plot with one summary a point. ngspice keeps each
    device's output density and that of each generator inside it, so only the devices' own are added."""
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if not vectors.get(name, 0) > 0:
            raise NoiseError(f"{source}: no positive {name}")
    output = vectors["onoise_spectrum"] ** 2
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(name.endswith(ending) and name[:-len(ending)] in vectors for ending in GENERATORS)]
    if not devices:
        raise NoiseError(f"{source}: no device's noise, so the analysis ran without a summary")
    found = sum(vectors[name] ** 2 for name in devices)
    if abs(found - output) > SUM_TOLERANCE * output:
        raise NoiseError(f"{source}: the devices' output noise adds up to {math.sqrt(found) * 1e9:.6g} nV/rtHz, "
                         f"not the {math.sqrt(output) * 1e9:.6g} nV/rtHz of onoise_spectrum")
    gain = output / vectors["inoise_spectrum"] ** 2
    powers: dict[str, float] = {}
    for name in devices:
        element = source_name(name)
        powers[element] = powers.get(element, 0.0) + vectors[name] ** 2 / gain
    return Sources(vectors["inoise_spectrum"] ** 2, powers)


def ranked(powers: Mapping[str, float]) -> list[tuple[str, float]]:
    """Largest first, equal ones by name."""
    return sorted(powers.items(), key=lambda item: (-item[1], item[0]))


def text(code: int, load: int, found: Sources) -> str:
    lines = [HEADER_TEXT.format(code=code, load=load)]
    lines += [f"  {name:<12} {found.density(name):12.6g} {found.share(name):12.6g}"
              for name, _ in ranked(found.powers)]
    lines.append(f"  {TOTAL:<12} {math.sqrt(found.total) * 1e9:12.6g} {100:12.6g}")
    return "\n".join(lines) + "\n"


# PRINTED SOURCES
@dataclass(frozen=True)
class Printed:
    code: int
    load: int
    total: float  # nV/rtHz
    densities: dict[str, float]  # nV/rtHz by source
    shares: dict[str, float]  # % by source

    @property
    def powers(self) -> dict[str, float]:
        """V^2/Hz by source"""
        return {name: (value * 1e-9) ** 2 for name, value in self.densities.items()}


def _value(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{where}: {name} has '{text}', not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{where}: {name} has {text}, not a finite number of zero or more")
    return value


def parse(lines: Sequence[str], source: str, code: int, load: int) -> Printed:
    """The block of sources that the bench command printed for a pair of codes. The block ends at its total, and
    a missing total, a repeated source and shares that do not add up to the total fail."""
    starts = [index for index, line in enumerate(lines)
              if (match := HEADER.fullmatch(line.strip())) and (int(match[1]), int(match[2])) == (code, load)]
    if len(starts) != 1:
        raise NoiseError(f"{source}: {len(starts)} blocks of noise sources at code {code}, load stage code {load}, "
                         "where one is read")
    densities: dict[str, float] = {}
    shares: dict[str, float] = {}
    for number in range(starts[0] + 2, len(lines) + 1):
        line = lines[number - 1]
        where = f"{source}, line {number}"
        match = ROW.fullmatch(line)
        if not match:
            raise NoiseError(f"{where}: '{line.strip()}' is not a source with its density and share, and the "
                             f"block has no {TOTAL} before it")
        name = match[1]
        density, share = _value(match[2], name, where), _value(match[3], name, where)
        if name == TOTAL:
            break
        if name in densities:
            raise NoiseError(f"{where}: {name} comes a second time")
        densities[name], shares[name] = density, share
    else:
        raise NoiseError(f"{source}: the block of noise sources ends without its {TOTAL}")
    if not densities:
        raise NoiseError(f"{source}: the block of noise sources holds no source")
    power = sum(value ** 2 for value in densities.values())
    if abs(power - density ** 2) > SHARE_TOLERANCE * density ** 2:
        raise NoiseError(f"{source}: the sources add up to {math.sqrt(power):.6g} nV/rtHz, not the {TOTAL} of "
                         f"{density:.6g} nV/rtHz")
    if abs(sum(shares.values()) - 100) > SHARE_TOLERANCE * 100:
        raise NoiseError(f"{source}: the shares add up to {sum(shares.values()):.6g}%, not 100%")
    return Printed(code, load, density, densities, shares)


# GROUPS
def group(stage, name: str) -> str:
    """The row of the report that a source falls in, by its device's role or its resistor."""
    if name.startswith(LOAD_PREFIX):
        return LOAD_STAGE
    if name == DECODER:
        return DECODER
    devices = {device.name: device for device in stage.devices}
    if name in devices:
        role = devices[name].role
        return ROLE_GROUPS.get(role, BIAS if role.startswith(("MB", "MR")) else role)
    if name in {resistor.name for resistor in stage.resistors.resistors}:
        return name[:2]
    if name in {resistor.name for resistor in stage.degeneration} - {"RDEGB"}:
        return "MI2 degeneration"
    if name in ("RDEGB", stage.headroom.name):
        return BIAS
    raise NoiseError(f"{name} is no device or resistor of the stage")


def grouped(stage, powers: Mapping[str, float]) -> list[tuple[str, list[str], float]]:
    """(group, its sources, V^2/Hz) for every group, largest first."""
    groups: dict[str, list[str]] = {}
    for name in powers:
        groups.setdefault(group(stage, name), []).append(name)
    rows = [(label, names, sum(powers[name] for name in names)) for label, names in groups.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))
