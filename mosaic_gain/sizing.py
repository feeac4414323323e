from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

from mosaic_gain.decoder import Decoder, default_decoder
from mosaic_gain.spec import MINIMUM_LENGTH

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
GAINS = (2, 6, 10, 14, 18)  # dB, in code order
DESIGN_CORNER = "tt_27"  # widths are set here, every other corner is a check
LONGEST_FINGER = {NFET: 2.5, PFET: 6.0}  # um, the finger of the tables
RESISTOR = "res_xhigh_po"
CAPACITOR = "cap_mim_m3_1"


class SizingError(ValueError):
    pass


# DESCRIPTION
@dataclass(frozen=True)
class Device:
    name: str
    role: str  # devices of one role share a density
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float  # um, all fingers
    length: float  # um
    fingers: int
    current: float  # A, nominal drain current; 0 for switches
    kind: str = "saturated"  # saturated, diode or switch
    on: tuple[int, ...] = ()  # gains at which a switch conducts

    @property
    def finger_width(self) -> float:
        return self.width / self.fingers


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    width: float  # um, one unit
    length: float  # um, one unit
    units: int  # in series
    strips: int = 1  # in parallel in each unit


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str  # met4 plate
    bottom: str
    width: float  # um
    length: float  # um


@dataclass(frozen=True)
class ResistorArray:
    width: float  # um, one strip of the unit resistor
    length: float  # um
    ohms: float  # one unit at the design corner
    strips: int  # in parallel in each unit
    branches: tuple[int, ...]  # RS branches, named by the gain of the code that defines each
    source_units: tuple[int, ...]  # RS of one half, per branch
    taps: tuple[int, ...]  # load taps from the output inwards, named likewise
    load_units: tuple[int, ...]  # RL of one half, per tap: units from the output to the tap
    code_taps: tuple[int, ...]  # per gain, the tap it uses
    code_branches: tuple[int, ...]  # per gain, the RS branch it uses
    rounding: tuple[float, ...]  # dB, gain lost to whole units, per gain
    resistors: tuple[Resistor, ...]

    def branch(self, gain: int) -> int:
        return self.code_branches[GAINS.index(gain)]

    def tap(self, gain: int) -> int:
        return self.code_taps[GAINS.index(gain)]

    def tap_segments(self, gain: int) -> tuple[int, ...]:
        """The load segments from the output to the tap of a gain."""
        return self.taps[:self.taps.index(self.tap(gain)) + 1]


@dataclass(frozen=True)
class CapacitorArray:
    plates: tuple[tuple[float, float], ...]  # (width, length) um of each side's plate, per gain
    farads: tuple[float, ...]  # each side at the design corner, per gain
    capacitors: tuple[Capacitor, ...]


@dataclass(frozen=True)
class Choice:
    """The free parameters of one candidate."""
    rs: float  # Ohm, half circuit
    input_current: float  # A, M1
    mirror_current: float  # A, M2 (M3 and ML carry mirror_ratio times it)
    input_length: float  # um
    input_area: float  # um2 of gate per M1
    mirror_gm_id: float  # 1/V at the design corner
    mirror_length: float
    mirror_ratio: float = 1.0  # M3 over M2 in width, at the same length and VGS
    source_length: float = 1.0  # MI1 and every device on its gate line
    source_gm_id: float = 8.0
    sink_length: float = 2.0  # MI2
    sink_gm_id: float = 8.0
    degeneration: float = 0.2  # V across the MI2 resistor
    load_length: float = 1.0  # ML
    load_gm_id: float = 8.0
    headroom: float = 0.3  # V, replica's M1 source-drain voltage target
    reference: float = 5e-6  # A, IBIAS
    reference_gm_id: float = 16.0  # IBIAS diode and its mirrors
    reference_length: float = 2.0
    bias_current: float = 5e-6  # A, each mirror branch of the bias
    replica_input: float = 2.5e-6  # A, replica M1
    replica_mirror: float = 2.5e-6  # A, replica M2
    tail: float = 6e-6  # A, CMFB pair
    follower: float = 3e-6  # A, CMFB mirror into the ML gate line
    pair_gm_id: float = 12.0  # CMFB pair
    pair_length: float = 1.0
    diode_gm_id: float = 8.0  # CMFB nfet diodes
    diode_length: float = 1.0
    switch_share: float = 0.03  # load switch resistance over RL at the design corner
    source_switch_share: float = 0.05  # half the RS switch's resistance over RS(k), at its worst corner
    source_level: float | None = None  # V, target of S at the design corner, in place of headroom
    load_taps: tuple[int, ...] = GAINS  # per gain, the tap it uses
    source_branches: tuple[int, ...] = (GAINS[-1],) * len(GAINS)  # per gain, the RS branch it uses
    capacitance_scale: tuple[float, ...] = (1.0, 1.0, 1.0, 1.0, 1.0)  # CS over its cancelling value, per gain
    compensation_scale: float = 0.0  # CD over the value that holds the loop's unity-gain frequency, 0 for none
    common_mode: float | None = None  # V, a fixed input and output common mode in place of the replica


@dataclass(frozen=True)
class Stage:
    choice: Choice
    devices: tuple[Device, ...]
    resistors: ResistorArray
    degeneration: tuple[Resistor, ...]  # MI2 and the bias branch
    headroom: Resistor  # replica
    capacitors: CapacitorArray
    decoder: Decoder
    input_fingers: int
    mirror_fingers: int
    load_estimate: float  # F, per output at the design corner, for the CS values
    well_area: float  # um2, n-well of each M1, tied to its S
    switch_type: str = "nfet"  # of the RS and CS switches
    levels: dict[str, float] | None = None  # V, S at each corner that the switches were sized at
    level_error: float = 0.0  # V, correction of the replica's head for S at its target

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"no device is named {name}")


# ROUNDING
def in_table_fingers(width: float, model: str, multiple: int = 1) -> tuple[float, int]:
    """Width rounded to whole fingers of the tables' finger width, so the device sits in the tables' bin."""
    finger = LONGEST_FINGER[model]
    fingers = multiple * max(1, round(width / (finger * multiple)))
    return round(finger * fingers, 6), fingers


@dataclass(frozen=True)
class Family:
    """Devices of one mirror: one finger width and length, a current per finger."""
    model: str
    length: float  # um
    finger: float  # um
    unit: float  # A per finger

    def device(self, name: str, role: str, nodes: str, current: float, kind: str = "saturated") -> Device:
        fingers = max(1, round(current / self.unit))
        drain, gate, source, bulk = nodes.split()
        return Device(name, role, self.model, drain, gate, source, bulk, round(fingers * self.finger, 6),
                      self.length, fingers, fingers * self.unit, kind)


def family(tables, model: str, length: float, gm_id: float, current: float, vds: float) -> Family:
    """A mirror whose reference carries current at gm_id at the design corner."""
    width = sized_width(tables, model, length, gm_id, current, vds)
    width, fingers = in_table_fingers(width, model)
    return Family(model, length, width / fingers, current / fingers)


# BUILDING
LOAD_UNIT_WIDTH = 5.73  # um, RS and RL, so RL/RS is a ratio of unit counts
SOURCE_UNITS = (3, 4, 5)  # choices of units per RS half
DEGENERATION_WIDTH = 1.41  # um, MI2 and its reference
HEADROOM_WIDTH = 1.41  # um, replica
SHORTEST_RESISTOR = 0.5  # um
MIM_SIDE_LIMIT = 30.0  # um, longest plate side of the kit's generator
SWITCH_LENGTH = {NFET: MINIMUM_LENGTH[NFET], PFET: MINIMUM_LENGTH[PFET]}
KEEPER_WIDTH = 0.42  # um, also the narrowest switch
GRID = 0.005  # um, of every drawn width
SOURCE_LEVEL = 0.75  # V, S assumed before the first operating point
GATE_LEVEL = 0.5  # V, D likewise
MOST_SOURCE_UNITS = 12  # units in the RS branch of the highest gain
ROUNDING_LIMIT = 0.2  # dB, gain that whole units may cost at any code
MOST_STRIPS = 3  # in parallel in one unit
RS_LATITUDE = 0.05  # RS of the highest gain may move this far from its chosen value for whole units
SWITCH_POLE = 200e6  # Hz, least 1/(2 pi Ron CS) at the worst corner
SWITCH_TYPES = ("nfet", "pfet", "transmission")
SWITCH_MODELS = {"nfet": (NFET,), "pfet": (PFET,), "transmission": (NFET, PFET)}


# PARTITION
def partition(choice: Choice) -> tuple[tuple[int, ...], tuple[int, ...]]:
    """Each gain's load tap and RS branch. A tap or branch is named by the gain that sets it, and a switched one is
    driven by that gain's select line, so it may serve that gain alone."""
    found = []
    for name in ("load_taps", "source_branches"):
        values = getattr(choice, name)
        if (not isinstance(values, tuple) or len(values) != len(GAINS)
                or not all(isinstance(value, int) and not isinstance(value, bool) and value in GAINS for value in values)):
            raise SizingError(f"{name} takes one gain of {', '.join(map(str, GAINS))} dB per code, not {values!r}")
        found.append(values)
    taps, branches = found
    if branches[-1] != GAINS[-1]:
        raise SizingError(f"the {GAINS[-1]} dB code must use the branch of RS as chosen ({GAINS[-1]}), not {branches[-1]}")
    for name, values in (("branch", branches), ("tap", taps)):
        for value in set(values):
            users = [gain for gain, used in zip(GAINS, values) if used == value]
            shared = name == "branch" and len(users) == len(GAINS)
            innermost = name == "tap" and value == max(values, key=lambda item: GAINS.index(item))
            if not shared and not innermost and users != [value]:
                raise SizingError(f"{name} {value} is used by the {', '.join(map(str, users))} dB codes; a switched "
                                  f"{name} serves only the code of its own gain")
    return taps, branches


# SWITCHES
@dataclass(frozen=True)
class SwitchUnit:
    kind: str
    worst: float  # Ohm of one unit at its worst corner
    typical: float  # Ohm of one unit at the design corner
    corner: str  # the worst
    area: float  # um2 of gate in one unit


def switch_unit(facts, kind: str, levels: dict[str, float]) -> SwitchUnit:
    """One unit of a switch type (a finger of each of its devices) with its channel at S of every corner."""
    if kind not in SWITCH_TYPES:
        raise SizingError(f"switch type {kind!r} is not one of {', '.join(SWITCH_TYPES)}")
    if DESIGN_CORNER not in levels:
        raise SizingError(f"the switches need the level of S at {DESIGN_CORNER}")
    ohms = {}
    for corner, level in levels.items():
        conductance = 0.0
        area = 0.0
        for model in SWITCH_MODELS[kind]:
            switch = facts.switch(corner, model)
            conductance += switch.at(level)
            area += switch.finger * switch.length
        ohms[corner] = 1 / conductance
    worst = max(ohms, key=ohms.get)
    return SwitchUnit(kind, ohms[worst], ohms[DESIGN_CORNER], worst, area)


def choose_switch(facts, levels: dict[str, float]) -> str:
    """The type whose worst resistance costs the least gate area at the levels that S takes over the corners."""
    units = [switch_unit(facts, kind, levels) for kind in SWITCH_TYPES]
    return min(units, key=lambda unit: unit.worst * unit.area).kind


def switch_devices(name: str, kind: str, plus: str, minus: str, gain: int, fingers: int, share: float = 1.0,
                   well: str | None = None) -> list[Device]:
    """The nfet takes the select line and the pfet its complement, with its well on the plus side unless another
    node is given. A switch of one finger may be narrowed to a share of it, down to the narrowest device."""
    devices = []
    for model in SWITCH_MODELS[kind]:
        finger = LONGEST_FINGER[model]
        width = finger * fingers
        if fingers == 1 and share < 1:
            width = max(KEEPER_WIDTH, math.ceil(finger * share / GRID) * GRID)
        suffix = "Q" if kind == "transmission" and model == PFET else ""
        gate, bulk = (f"SEL{gain}", "VSS") if model == NFET else (f"SELB{gain}", well or plus)
        devices.append(Device(name + suffix, "switch", model, plus, gate, minus, bulk, round(width, 6),
                              SWITCH_LENGTH[model], fingers, 0.0, "switch", (gain,)))
    return devices


def keeper_devices(name: str, kind: str, plate: str, level: str, gain: int) -> list[Device]:
    """Keepers of a switch type that tie a plate to a level while the code is off: the nfet takes the select
    line's complement and the pfet the line itself, with its well on the level."""
    devices = []
    for model in SWITCH_MODELS[kind]:
        suffix = "Q" if kind == "transmission" and model == PFET else ""
        gate, bulk = (f"SELB{gain}", "VSS") if model == NFET else (f"SEL{gain}", level)
        devices.append(Device(name + suffix, "keeper", model, plate, gate, level, bulk, KEEPER_WIDTH,
                              SWITCH_LENGTH[model], 1, 0.0, "switch", tuple(other for other in GAINS if other != gain)))
    return devices


def output_size(ratio: float, width: float, fingers: int) -> tuple[float, int]:
    """M3 at ratio times the width of M2, in fingers of M2's width, so that both sit in one bin of the kit's
    models. The mirror group draws each device in two even units a side, so M3 takes a multiple of 4 fingers."""
    if not isinstance(ratio, (int, float)) or isinstance(ratio, bool) or not math.isfinite(ratio) or ratio <= 0:
        raise SizingError(f"mirror_ratio must be a positive number, not {ratio!r}")
    count = ratio * fingers
    whole = round(count)
    if abs(count - whole) > 1e-6 or whole < 4 or whole % 4:
        raise SizingError(f"mirror_ratio {ratio:g} asks for an M3 of {count:g} fingers beside the {fingers} of M2; "
                          f"M3 is drawn in M2's fingers, a multiple of 4 of them")
    return round(width / fingers * whole, 6), whole


def sized_width(tables, model: str, length: float, gm_id: float, current: float, vds: float = 0.4) -> float:
    """Width at the design corner for a gm/ID and current."""
    return tables.table(model, DESIGN_CORNER).point(length, vds, current, gm_id=gm_id).width


def resistor_length(facts, width: float, ohms: float, what: str) -> float:
    try:
        length = round(facts.resistor_length(DESIGN_CORNER, width, ohms), 2)
    except ValueError as error:
        raise SizingError(f"{what}: {error}") from None
    if length < SHORTEST_RESISTOR:
        raise SizingError(f"{what}: {ohms:.0f} Ohm needs a {width:g} um res_xhigh_po of {length:g} um, "
                          f"shorter than {SHORTEST_RESISTOR:g} um")
    return length


def plate(farads: float, facts) -> tuple[float, float]:
    """Square MIM plate of the nearest size, on the grid."""
    coefficients = facts.capacitor(DESIGN_CORNER)
    area, perimeter = coefficients.area, coefficients.perimeter
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * farads)) / (2 * area)
    side = max(round(side, 2), 2.0)
    if side > MIM_SIDE_LIMIT:
        raise SizingError(f"a CS plate of {farads * 1e12:.2f} pF needs sides of {side:g} um, over {MIM_SIDE_LIMIT:g} um")
    return side, side


def build(choice: Choice, tables, facts, decoder: Decoder | None = None, load: float = 150e-15,
          zs: float = 0.0, switch_resistance: tuple[float, ...] | None = None,
          output_resistance: float = math.inf, correction: tuple[float, ...] | None = None,
          levels: dict[str, float] | None = None, switch_type: str | None = None, level_error: float = 0.0,
          node_load: float = 150e-15, gates: dict[str, float] | None = None) -> Stage:
    """The stage of a candidate. load, zs, the load switch resistances per gain, the output resistance of M3 and ML
    and the level of S at each corner are the values that the model returns; the first pass takes rough ones.
    level_error is how far the model puts S above its target at the design corner on an earlier pass, node_load
    the capacitance of D at the highest gain and gates the level of D at each corner."""
    decoder = decoder or default_decoder()
    c = choice
    i1, i2 = c.input_current, c.mirror_current
    devices: list[Device] = []


    # BIAS FAMILIES
    # Every mirror is drawn in fingers of its reference's width and set by the finger count, because the kit's
    # models are binned by finger width. Currents are whole multiples of each family's finger current.
    reference = family(tables, NFET, c.reference_length, c.reference_gm_id, c.reference, 0.6)
    devices.append(reference.device("MB0", "MB0", "IBIAS IBIAS VSS VSS", c.reference, "diode"))
    branch = reference.device("MB1", "MB1", "BP IBIAS VSS VSS", c.bias_current)
    replica_sink = reference.device("MR4", "MR4", "VCM IBIAS VSS VSS", c.replica_input)
    devices += [branch, replica_sink]

    source = family(tables, PFET, c.source_length, c.source_gm_id, branch.current, 0.5)
    devices.append(source.device("MBP", "MBP", "BP BP VDD VDD", branch.current, "diode"))
    feed = source.device("MBN", "MBN", "BN BP VDD VDD", c.bias_current)
    devices.append(feed)

    sink = family(tables, NFET, c.sink_length, c.sink_gm_id, feed.current, 0.3)
    sink_reference = sink.device("MB2", "MB2", "BN BN SINKB VSS", feed.current, "diode")
    devices.append(sink_reference)
    sinks = [sink.device(f"MI2{side}", "MI2", f"D{side} BN SINK{side} VSS", i1) for side in "PN"]
    i1 = sinks[0].current
    sources = [source.device(f"MI1{side}", "MI1", f"S{side} BP VDD VDD", i1 + i2) for side in "PN"]
    i2 = sources[0].current - i1
    if i2 <= 0:
        raise SizingError(f"MI1 carries {sources[0].current * 1e6:.2f} uA, no more than MI2 ({i1 * 1e6:.2f} uA)")
    devices += sinks + sources

    # Each MI2 resistor is as many units as MB2 has fingers, and the bias one as many as MI2 has, so both
    # drop the same voltage.
    unit_ohms = c.degeneration / i1 * sink_reference.fingers
    unit_length = resistor_length(facts, DEGENERATION_WIDTH, unit_ohms, "MI2 degeneration")
    degeneration = [Resistor(f"RDEG{side}", f"SINK{side}", "VSS", DEGENERATION_WIDTH, unit_length,
                             sink_reference.fingers) for side in "PN"]
    degeneration.append(Resistor("RDEGB", "SINKB", "VSS", DEGENERATION_WIDTH, unit_length, sinks[0].fingers))

    # MATCHED GROUPS
    input_width, input_fingers = in_table_fingers(c.input_area / c.input_length, PFET, 4)
    mirror_width = sized_width(tables, NFET, c.mirror_length, c.mirror_gm_id, i2, 0.8)
    mirror_width, mirror_fingers = in_table_fingers(mirror_width, NFET, 4)
    output_width, output_fingers = output_size(c.mirror_ratio, mirror_width, mirror_fingers)
    copy = output_fingers / mirror_fingers
    i3 = i2 * copy
    for side in "PN":
        devices.append(Device(f"M1{side}", "M1", PFET, f"D{side}", f"IN{side}", f"S{side}", f"S{side}",
                              input_width, c.input_length, input_fingers, i1))
    for side in "PN":
        devices.append(Device(f"M2{side}", "M2", NFET, f"S{side}", f"D{side}", "VSS", "VSS",
                              mirror_width, c.mirror_length, mirror_fingers, i2))
        devices.append(Device(f"M3{side}", "M3", NFET, f"OUT{side}", f"D{side}", "VSS", "VSS",
                              output_width, c.mirror_length, output_fingers, i3))

    # REPLICA
    replica = source.device("MR1", "MR1", "REPS BP VDD VDD", c.replica_input + c.replica_mirror)
    follower_current = replica_sink.current
    mirror_current = replica.current - follower_current
    if mirror_current <= 0:
        raise SizingError("the replica's M1 copy takes all the current of its source")
    mirror_finger = mirror_width / mirror_fingers
    replica_mirror = max(1, round(mirror_current / (i2 / mirror_fingers)))
    input_finger = input_width / input_fingers
    replica_input = max(1, round(follower_current / (i1 / input_fingers)))
    devices += [replica,
                Device("MR2", "MR2", NFET, "REPD", "REPD", "VSS", "VSS", round(mirror_finger * replica_mirror, 6),
                       c.mirror_length, replica_mirror, mirror_current, "diode"),
                Device("MR3", "MR3", PFET, "VCM", "VCM", "REPS", "REPS", round(input_finger * replica_input, 6),
                       c.input_length, replica_input, follower_current, "diode")]
    drop = c.headroom
    if c.source_level is not None:
        # S sits near the replica's head, since MR3 copies M1 at its density: VGS of MR2 plus the head's drop.
        diode = tables.table(NFET, DESIGN_CORNER).point(c.mirror_length, 0.4, i2, gm_id=c.mirror_gm_id).vgs
        drop = c.source_level - diode - level_error
        if drop <= 0:
            raise SizingError(f"S of {c.source_level:g} V is below the {diode:.3f} V of the replica's M2 diode")
    headroom_ohms = drop / mirror_current
    headroom = Resistor("RHEAD", "REPS", "REPD", HEADROOM_WIDTH,
                        resistor_length(facts, HEADROOM_WIDTH, headroom_ohms / 4, "replica headroom"), 4)

    # CMFB
    tail = source.device("MCT", "MCT", "CT BP VDD VDD", c.tail)
    half = tail.current / 2
    pair_width, pair_fingers = in_table_fingers(sized_width(tables, PFET, c.pair_length, c.pair_gm_id, half, 0.4), PFET)
    diodes = family(tables, NFET, c.diode_length, c.diode_gm_id, half, 0.6)
    devices += [tail,
                Device("MC1", "MC", PFET, "CA", "CMS", "CT", "CT", pair_width, c.pair_length, pair_fingers, half),
                Device("MC2", "MC", PFET, "CB", "VCM", "CT", "CT", pair_width, c.pair_length, pair_fingers, half),
                diodes.device("MCA", "MCD", "CA CA VSS VSS", half, "diode"),
                diodes.device("MCB", "MCD", "CB CB VSS VSS", half, "diode")]
    mirror_out = diodes.device("MCN", "MCN", "CMG CA VSS VSS", c.follower)
    loads = family(tables, PFET, c.load_length, c.load_gm_id, mirror_out.current, 0.6)
    devices += [mirror_out, loads.device("MCP", "MCP", "CMG CMG VDD VDD", mirror_out.current, "diode")]
    devices += [loads.device(f"ML{side}", "ML", f"OUT{side} CMG VDD VDD", i3) for side in "PN"]

    # GAIN PARTITION
    # Each code's gain is the mirror ratio times RL of its tap over RS of its branch. The branch of the highest gain
    # is RS as chosen, and every other tap and branch follows from the code that sets it, with the typical Zs,
    # switch resistances and output resistance folded in.
    code_taps, code_branches = partition(c)
    switch_resistance = switch_resistance or (0.0,) * len(GAINS)
    targets = [10 ** (gain / 20) * factor / copy for gain, factor in zip(GAINS, correction or (1.0,) * len(GAINS))]
    load_ron = {tap: ron for tap, ron in zip(code_taps, switch_resistance) if ron}
    levels = dict(levels or {corner: c.source_level or SOURCE_LEVEL for corner in facts.corners})
    always = {branch for branch in code_branches if code_branches.count(branch) == len(GAINS)}
    switch_type = switch_type or choose_switch(facts, levels)
    unit_d = switch_unit(facts, "nfet", dict(gates or {corner: GATE_LEVEL for corner in levels}))

    def wanted(unit_source: float, source_ron: dict[int, float]) -> tuple[dict[int, float], dict[int, float]]:
        source = {code_branches[-1]: unit_source}
        strings: dict[int, float] = {}
        for position in reversed(range(len(GAINS))):
            tap, branch, gain = code_taps[position], code_branches[position], targets[position]
            series = source.get(branch, 0.0) + source_ron.get(branch, 0.0) / 2 + zs
            if branch in source and tap not in strings:
                strings[tap] = 1 / (1 / (gain * series) - 1 / output_resistance) - load_ron.get(tap, 0.0)
            elif tap in strings and branch not in source:
                output = 1 / (1 / (strings[tap] + load_ron.get(tap, 0.0)) + 1 / output_resistance)
                source[branch] = output / gain - zs - source_ron.get(branch, 0.0) / 2
            elif tap not in strings:
                raise SizingError(f"the {GAINS[position]} dB code uses tap {tap} and branch {branch}, and no other "
                                  f"code sets either")
        for name, values in (("RS branch", source), ("load tap", strings)):
            if bad := [key for key, value in values.items() if not value > 0]:
                raise SizingError(f"{name} {bad[0]} comes out at {values[bad[0]]:.0f} Ohm")
        return source, strings

    # RS SWITCHES
    # Each switch is sized so that half its resistance at its worst corner stays within a share of RS(k).
    source, _ = wanted(c.rs, {})
    unit = switch_unit(facts, switch_type, levels)
    source_fingers = {branch: max(1, math.ceil(unit.worst / (2 * c.source_switch_share * source[branch]) - 1e-9))
                      for branch in source if branch not in always}
    source_ron = {branch: unit.typical / fingers for branch, fingers in source_fingers.items()}

    # WHOLE UNITS
    # A branch of a few units cannot hold every ratio within ROUNDING_LIMIT, so the unit's length is searched on the
    # drawing grid, with RS of the highest gain allowed to move by RS_LATITUDE, for the least rounding error.
    # Where no unit of one strip does, each unit is two or more strips in parallel, which costs capacitance.
    options = []
    for strips, count in itertools.product(range(1, MOST_STRIPS + 1), range(1, MOST_SOURCE_UNITS + 1)):
        if options and strips > options[-1][0] and min(options)[1] <= ROUNDING_LIMIT:
            break
        lengths = []
        for bound in (c.rs * (1 - RS_LATITUDE) / count, c.rs * (1 + RS_LATITUDE) / count):
            try:
                lengths.append(resistor_length(facts, LOAD_UNIT_WIDTH, bound * strips, "RS unit"))
            except SizingError:
                lengths.append(SHORTEST_RESISTOR)
        for step in range(round(lengths[0] * 100), round(lengths[1] * 100) + 1):
            unit_length = step / 100
            if unit_length < SHORTEST_RESISTOR:
                continue
            unit_ohms = facts.resistance(DESIGN_CORNER, LOAD_UNIT_WIDTH, unit_length) / strips
            if abs(count * unit_ohms - c.rs) > RS_LATITUDE * c.rs:
                continue
            source, strings = wanted(count * unit_ohms, source_ron)
            source_units = {branch: max(1, round(value / unit_ohms)) for branch, value in source.items()}
            source_units[code_branches[-1]] = count
            order = sorted(strings, key=strings.get)
            load_units: dict[int, int] = {}
            for tap in order:
                load_units[tap] = max(round(strings[tap] / unit_ohms), max(load_units.values(), default=0) + 1)
            rounding = []
            for position, gain in enumerate(GAINS):
                tap, branch = code_taps[position], code_branches[position]
                output = 1 / (1 / (load_units[tap] * unit_ohms + load_ron.get(tap, 0.0)) + 1 / output_resistance)
                series = source_units[branch] * unit_ohms + source_ron.get(branch, 0.0) / 2 + zs
                rounding.append(20 * math.log10(output / series / targets[position]))
            error = max(abs(value) for value in rounding)
            options.append((strips, round(error, 4), -count, -unit_length, unit_length, unit_ohms, source_units,
                            order, load_units, rounding))
    if not options:
        raise SizingError(f"RS of {c.rs:.0f} Ohm cannot be split into units of {SHORTEST_RESISTOR:g} um or longer")
    strips, error, _, _, unit_length, unit_ohms, source_units, order, load_units, rounding = min(
        options, key=lambda item: (item[1] > ROUNDING_LIMIT, item[:4]))
    if error > ROUNDING_LIMIT:
        raise SizingError(f"no unit of res_xhigh_po rounds every code within {ROUNDING_LIMIT:g} dB with RS within "
                          f"{RS_LATITUDE:.0%} of {c.rs:.0f} Ohm; the best leaves {error:.2f} dB")

    # RS BRANCHES
    # Each branch is S+, RS(k), switch, RS(k), S-. A branch that every code uses has no switch.
    resistors: list[Resistor] = []
    branches = tuple(sorted(source_units, key=lambda branch: -source_units[branch]))
    for branch in branches:
        inner = (f"B{branch}P", f"B{branch}P" if branch in always else f"B{branch}N")
        resistors += [Resistor(f"RS{branch}{side}", f"S{side}", node, LOAD_UNIT_WIDTH, unit_length,
                               source_units[branch], strips) for side, node in zip("PN", inner)]
        if branch not in always:
            devices += switch_devices(f"MSR{branch}", switch_type, *inner, branch, source_fingers[branch])

    # LOAD STRING
    # One string from each output to CMS, tapped where each shorter tap ends. A selected tap is switched to CMS,
    # and the innermost tap has no switch, so the code whose output pole is lowest carries none in its load.
    conductance = tables.table(NFET, DESIGN_CORNER).biased(SWITCH_LENGTH[NFET], 1.0, 0.05, 0.9).gds
    previous, previous_tap = 0, None
    for tap in order:
        innermost = tap == order[-1]
        end = "CMS" if innermost else "L{tap}{side}"
        for side in "PN":
            start = f"OUT{side}" if previous_tap is None else f"L{previous_tap}{side}"
            resistors.append(Resistor(f"RL{tap}{side}", start, end.format(tap=tap, side=side), LOAD_UNIT_WIDTH,
                                      unit_length, load_units[tap] - previous, strips))
        previous, previous_tap = load_units[tap], tap
        if innermost:
            break
        users = tuple(gain for gain, used in zip(GAINS, code_taps) if used == tap)
        target = c.switch_share * load_units[tap] * unit_ohms
        # Whole fingers of the kit facts' switch, so that its overdrive and on-resistance are the measured ones.
        width, fingers = in_table_fingers(1 / (target * conductance), NFET)
        for side in "PN":
            devices.append(Device(f"MSL{tap}{side}", "switch", NFET, f"L{tap}{side}", f"SEL{tap}", "CMS", "VSS", width,
                                  SWITCH_LENGTH[NFET], fingers, 0.0, "switch", users))
    array = ResistorArray(LOAD_UNIT_WIDTH, unit_length, unit_ohms, strips, branches,
                          tuple(source_units[branch] for branch in branches), tuple(order),
                          tuple(load_units[tap] for tap in order), code_taps, code_branches, tuple(rounding),
                          tuple(resistors))

    # DEGENERATION CAPACITORS
    # Each CS branch is S+, CS(k), switch, centre, switch, CS(k), S-, with CS(k) the half-circuit value that puts
    # the zero 1/(2 pi RS CS) on the output pole RL CL, scaled. The centre is that of the code's RS branch, which
    # carries no DC current and so sits at S: the selected code's plates take S through their own switches. While
    # the code is off, keepers of the switches' kind tie each plate to its own S. Through its CS each plate of a
    # code that is off loads S, so no pfet well sits on a plate: the switches' wells are on the centre, the
    # keepers' on S, and a switch that needs less than one finger of the measured one is narrowed to what it needs.
    plates, farads, capacitors = [], [], []
    for gain, scale in zip(GAINS, c.capacitance_scale):
        tap, branch = array.tap(gain), array.branch(gain)
        value = scale * load_units[tap] * load / source_units[branch]
        side = plate(value, facts)
        plates.append(side)
        value = facts.capacitance(DESIGN_CORNER, *side)
        farads.append(value)
        capacitors += [Capacitor(f"CS{gain}P", "SP", f"C{gain}P", *side), Capacitor(f"CS{gain}N", "SN", f"C{gain}N", *side)]
        share = unit.worst * 2 * math.pi * SWITCH_POLE * value  # fingers of the measured switch that the pole needs
        fingers = max(1, math.ceil(share - 1e-9))
        centres = (f"B{branch}P", f"B{branch}P" if branch in always else f"B{branch}N")
        for side_name, centre in zip("PN", centres):
            devices += switch_devices(f"MSC{gain}{side_name}", switch_type, f"C{gain}{side_name}", centre, gain,
                                      fingers, share, well=centre)
            devices += keeper_devices(f"MSK{gain}{side_name}", switch_type, f"C{gain}{side_name}", f"S{side_name}",
                                      gain)

    # COMPENSATION AT D
    # The local loop's unity-gain frequency grows with RS(k), so each code with a larger RS than the highest gain
    # gets a branch D+, CD(k), switch, CD(k), D- that holds gm1 gm2 RS(k)/CD at the highest gain's value. It loads
    # the differential loop only, whose margin falls with RS; the common-mode loop does not see RS.
    top = source_units[code_branches[-1]]
    for gain in GAINS:
        wanted_farads = c.compensation_scale * node_load * (source_units[array.branch(gain)] / top - 1)
        if wanted_farads < facts.capacitance(DESIGN_CORNER, 2.0, 2.0):
            continue
        side = plate(wanted_farads, facts)
        value = facts.capacitance(DESIGN_CORNER, *side)
        capacitors += [Capacitor(f"CD{gain}P", "DP", f"E{gain}P", *side), Capacitor(f"CD{gain}N", "DN", f"E{gain}N", *side)]
        fingers = max(1, math.ceil(unit_d.worst * 2 * math.pi * SWITCH_POLE * value - 1e-9))
        devices += switch_devices(f"MSD{gain}", "nfet", f"E{gain}P", f"E{gain}N", gain, fingers)
        for side_name in "PN":
            devices.append(Device(f"MSE{gain}{side_name}", "keeper", NFET, f"E{gain}{side_name}", f"SELB{gain}",
                                  f"D{side_name}", "VSS", KEEPER_WIDTH, SWITCH_LENGTH[NFET], 1, 0.0, "switch",
                                  tuple(other for other in GAINS if other != gain)))
    capacitor_array = CapacitorArray(tuple(plates), tuple(farads), tuple(capacitors))

    return Stage(choice, tuple(devices), array, tuple(degeneration), headroom, capacitor_array, decoder,
                 input_fingers, mirror_fingers, load, well_area(input_width, c.input_length, input_fingers),
                 switch_type, levels, level_error)


def well_area(width: float, length: float, fingers: int) -> float:
    """Estimate of the n-well of one M1: two wells of half the fingers and two dummies each, at the gate pitch
    of the drawn strips, with half a micron of well and tap around the diffusion."""
    pitch = length + 0.36
    return (width / fingers + 1.0) * ((fingers + 4) * pitch + 2.0)
