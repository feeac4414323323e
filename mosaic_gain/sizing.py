from __future__ import annotations

import math
from dataclasses import dataclass

from mosaic_gain.decoder import Decoder, default_decoder
from mosaic_gain.spec import MINIMUM_FINGER, MINIMUM_LENGTH

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
GAINS = (2, 6, 10, 14, 18)  # dB, in code order
DESIGN_CORNER = "tt_27"  # widths are set here, every other corner is a check
LONGEST_FINGER = {NFET: 2.5, PFET: 6.0}  # um, the finger of the tables
GRID = 0.005  # um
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


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str  # met4 plate
    bottom: str
    width: float  # um
    length: float  # um


@dataclass(frozen=True)
class ResistorArray:
    width: float  # um, unit resistor
    length: float  # um
    ohms: float  # one unit at the design corner
    source_units: int  # RS of one half
    load_units: tuple[int, ...]  # RL of one half, per gain: units from the output to the gain's tap
    resistors: tuple[Resistor, ...]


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
    mirror_current: float  # A, M2, M3 and ML
    input_length: float  # um
    input_area: float  # um2 of gate per M1
    mirror_gm_id: float  # 1/V at the design corner
    mirror_length: float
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
    capacitance_scale: tuple[float, ...] = (1.0, 1.0, 1.0, 1.0, 1.0)  # CS over its cancelling value, per gain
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

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise SizingError(f"no device is named {name}")


# ROUNDING
def on_grid(value: float) -> float:
    return round(value / GRID) * GRID


def drawn(width: float, model: str, multiple: int = 1) -> tuple[float, int]:
    """Width split into fingers no wider than the tables' finger, finger count a multiple of multiple."""
    longest = LONGEST_FINGER[model]
    fingers = max(multiple, multiple * math.ceil(width / (longest * multiple) - 1e-9))
    finger = max(on_grid(width / fingers), MINIMUM_FINGER)
    return round(finger * fingers, 6), fingers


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
KEEPER_WIDTH = 0.42  # um


def sized_width(tables, model: str, length: float, gm_id: float, current: float, vds: float = 0.4) -> float:
    """Width at the design corner for a gm/ID and current."""
    return tables.table(model, DESIGN_CORNER).point(length, vds, current, gm_id=gm_id).width


def mos(name, role, model, nodes, width, length, current, kind="saturated", multiple=1) -> Device:
    drain, gate, source, bulk = nodes.split()
    width, fingers = drawn(width, model, multiple)
    return Device(name, role, model, drain, gate, source, bulk, width, length, fingers, current, kind)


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
          output_resistance: float = math.inf, correction: tuple[float, ...] | None = None) -> Stage:
    """The stage of a candidate. load, zs, the switch resistances and the output resistance of M3 and ML are
    the typical values that the model returns; the first pass takes rough ones."""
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
    for side in "PN":
        devices.append(Device(f"M1{side}", "M1", PFET, f"D{side}", f"IN{side}", f"S{side}", f"S{side}",
                              input_width, c.input_length, input_fingers, i1))
    for side in "PN":
        devices.append(Device(f"M2{side}", "M2", NFET, f"S{side}", f"D{side}", "VSS", "VSS",
                              mirror_width, c.mirror_length, mirror_fingers, i2))
        devices.append(Device(f"M3{side}", "M3", NFET, f"OUT{side}", f"D{side}", "VSS", "VSS",
                              mirror_width, c.mirror_length, mirror_fingers, i2))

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
    headroom_ohms = c.headroom / mirror_current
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
    devices += [loads.device(f"ML{side}", "ML", f"OUT{side} CMG VDD VDD", i2) for side in "PN"]

    # LOAD ARRAY
    # RS is split into the count of units that leaves the least rounding error on the five gains.
    switch_resistance = switch_resistance or (0.0,) * len(GAINS)
    options = []
    for count in SOURCE_UNITS:
        try:
            unit_length = resistor_length(facts, LOAD_UNIT_WIDTH, c.rs / count, "RS unit")
        except SizingError:
            continue
        unit_ohms = facts.resistance(DESIGN_CORNER, LOAD_UNIT_WIDTH, unit_length)
        rs = count * unit_ohms
        units, error = [], 0.0
        for gain, ron, factor in zip(GAINS, switch_resistance, correction or (1.0,) * len(GAINS)):
            effective = 10 ** (gain / 20) * (rs + zs)
            wanted = (1 / (1 / effective - 1 / output_resistance) - ron) * factor
            units.append(max(1, round(wanted / unit_ohms)))
            error = max(error, abs(math.log(units[-1] * unit_ohms / wanted)))
        options.append((error, count, unit_length, unit_ohms, rs, units))
    if not options:
        raise SizingError(f"RS of {c.rs:.0f} Ohm cannot be split into units of {SHORTEST_RESISTOR:g} um or longer")
    _, source_units, unit_length, unit_ohms, rs, load_units = min(options)
    resistors = [Resistor("RSP", "SP", "SCM", LOAD_UNIT_WIDTH, unit_length, source_units),
                 Resistor("RSN", "SN", "SCM", LOAD_UNIT_WIDTH, unit_length, source_units)]
    # One string from each output to CMS, tapped where each lower gain ends. A selected tap is switched to CMS,
    # and at 18 dB no switch is closed, so the highest gain, whose output pole is lowest, carries no
    # switch in its load and only small open ones hang on the string.
    for index in range(1, len(load_units)):
        load_units[index] = max(load_units[index], load_units[index - 1] + 1)
    switch_on = tables.table(NFET, DESIGN_CORNER)
    conductance = switch_on.biased(SWITCH_LENGTH[NFET], 1.0, 0.05, 0.9).gds
    previous = 0
    for gain, units in zip(GAINS, load_units):
        end = "CMS" if gain == GAINS[-1] else "L{gain}{side}"
        for side in "PN":
            start = f"OUT{side}" if previous == 0 else f"L{GAINS[GAINS.index(gain) - 1]}{side}"
            resistors.append(Resistor(f"RL{gain}{side}", start, end.format(gain=gain, side=side), LOAD_UNIT_WIDTH,
                                      unit_length, units - previous))
        previous = units
        if gain == GAINS[-1]:
            break
        target = c.switch_share * units * unit_ohms
        for side in "PN":
            devices.append(mos(f"MSL{gain}{side}", "switch", NFET, f"L{gain}{side} SEL{gain} CMS VSS",
                               max(1 / (target * conductance), MINIMUM_FINGER), SWITCH_LENGTH[NFET], 0.0, "switch"))
    array = ResistorArray(LOAD_UNIT_WIDTH, unit_length, unit_ohms, source_units, tuple(load_units), tuple(resistors))

    # DEGENERATION CAPACITORS
    plates, farads, capacitors = [], [], []
    pswitch = tables.table(PFET, DESIGN_CORNER)
    for gain, units, scale in zip(GAINS, load_units, c.capacitance_scale):
        wanted = scale * units * unit_ohms * load / rs
        side = plate(wanted, facts)
        plates.append(side)
        value = facts.capacitance(DESIGN_CORNER, *side)
        farads.append(value)
        capacitors += [Capacitor(f"CS{gain}P", "SP", f"C{gain}P", *side), Capacitor(f"CS{gain}N", "SN", f"C{gain}N", *side)]
        # The switch pole 1/(2 pi Ron CS) stays above 200 MHz with a factor of two for the corners.
        ron = 1 / (2 * math.pi * 400e6 * value)
        conductance = pswitch.biased(SWITCH_LENGTH[PFET], 1.0, 0.05, 0.8).gds
        devices.append(mos(f"MSC{gain}", "switch", PFET, f"C{gain}P SELB{gain} C{gain}N VDD",
                           max(1 / (ron * conductance), MINIMUM_FINGER), SWITCH_LENGTH[PFET], 0.0, "switch"))
        for side in "PN":
            devices.append(mos(f"MSK{gain}{side}", "keeper", PFET, f"C{gain}{side} SELB{gain} SCM VDD", KEEPER_WIDTH,
                               SWITCH_LENGTH[PFET], 0.0, "switch"))
    capacitor_array = CapacitorArray(tuple(plates), tuple(farads), tuple(capacitors))

    return Stage(choice, tuple(devices), array, tuple(degeneration), headroom, capacitor_array, decoder,
                 input_fingers, mirror_fingers, load, well_area(input_width, c.input_length, input_fingers))


def well_area(width: float, length: float, fingers: int) -> float:
    """Estimate of the n-well of one M1: two wells of half the fingers and two dummies each, at the gate pitch
    of the drawn strips, with half a micron of well and tap around the diffusion."""
    pitch = length + 0.36
    return (width / fingers + 1.0) * ((fingers + 4) * pitch + 2.0)
