from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from mosaic_gain.sizing import GAINS, NFET, PFET, Device, Stage
from mosaic_gain.stb import loop_gain
from mosaic_gain.kitfacts import KitFactsError
from mosaic_gain.tables import BOLTZMANN, KELVIN, DevicePoint, TableError

NWELL_CAPACITANCE = 0.12e-15  # F/um2 to substrate, the figure of the kit's Magic extraction rules
WIRING = 10e-15  # F on each output, until the layout is extracted
SATURATION_MARGIN = 0.1  # V, least VDS - VDSAT of every biased device
BOOST_SHARE = 0.1  # the gm-boost term may reach RS times this
OUTPUT_SWING = 0.3  # V peak to peak, differential, of the linearity rows
SOURCE_TOLERANCE = 0.25  # V, S may sit this far from its target at any corner
GMIN = 1e-12  # S, from every node to ground in the DC solve
OPEN_SWITCH = 1e-12  # S per finger of an open switch
SWITCH_VDS = 0.05  # V, lowest VDS of the tables
REFERENCE_MHZ = 1.0
GAIN_MHZ = 4.0
NOISE_MHZ = 4.0
SWEEP_HZ = (1e5, 3e9)
POINTS_PER_DECADE = 40
GROUNDS = ("VDD", "VSS")
INPUTS = ("INP", "INN")

# Loop probes where the stb bench places its own: the gates of M2 and M3 of each half, and the sense gate of the
# CMFB. The driving side keeps the net's name.
PROBES = {"DP": ("M2P", "M3P"), "DN": ("M2N", "M3N"), "CMS": ("MC1",)}
LOOPS = {"differential": (("DP", 1), ("DN", -1)), "common": (("DP", 1), ("DN", 1)), "cmfb": (("CMS", 1),)}


class ModelError(ValueError):
    pass


# OPERATING POINT
@dataclass(frozen=True)
class Operating:
    corner: str
    temp: float  # C
    vdd: float
    voltages: dict[str, float]
    points: dict[str, DevicePoint]  # every biased device
    switches: dict[tuple[str, bool], DevicePoint]  # (name, on)
    resistance: dict[str, float]  # Ohm, each resistor whole
    capacitance: dict[str, float]  # F, each MIM plate
    supply: float  # A, from VDD plus IBIAS
    body: dict[str, float] = field(default_factory=dict)  # F, each resistor string to substrate
    drives: dict[str, float] = field(default_factory=dict)  # V, overdrive of each measured switch when on

    def margin(self, name: str) -> float:
        return self.points[name].saturation_margin

    @property
    def margins(self) -> dict[str, float]:
        return {name: point.saturation_margin for name, point in self.points.items()}


def _diode(table, device: Device, current: float) -> DevicePoint:
    vds = 0.5
    for _ in range(4):
        point = table.operating(device.length, device.width, vds, current)
        vds = min(max(point.vgs, SWITCH_VDS), 1.5)
    return point


def _checked(table, device: Device, vds: float) -> float:
    if vds < SWITCH_VDS:
        raise ModelError(f"{device.name} at {table.corner} has VDS = {vds:.3f} V, out of saturation and of the table")
    return min(vds, 1.5)


def _biased(table, device: Device, vds: float, current: float) -> DevicePoint:
    return table.operating(device.length, device.width, _checked(table, device, vds), current)


def _copy(table, device: Device, vgs: float, vds: float) -> DevicePoint:
    """A mirror output: the reference's VGS at its own VDS."""
    return table.biased(device.length, device.width, _checked(table, device, vds), vgs)


def _degenerated(table, device: Device, gate: float, drain: float, ohms: float) -> DevicePoint:
    """A device with a source resistor: the current at which the gate, the resistor and the drain agree."""
    low, high = 1e-9, gate / ohms
    for _ in range(60):
        current = math.sqrt(low * high)
        vgs = gate - current * ohms
        if vgs <= 0:
            high = current
            continue
        point = _copy(table, device, vgs, drain - current * ohms)
        low, high = (current, high) if point.current > current else (low, current)
    return point


def _measured(facts, corner: str, device: Device) -> bool:
    """Whether the kit facts hold a switch drawn like this one: whole fingers of the measured one, or a single
    finger narrowed from it at its length, whose conductance goes with its width."""
    try:
        measured = facts.switch(corner, device.model)
    except KitFactsError:
        return False
    whole = abs(measured.finger - device.finger_width) < 1e-6
    narrowed = device.fingers == 1 and device.finger_width < measured.finger
    return (whole or narrowed) and abs(measured.length - device.length) < 1e-6


def operating(stage: Stage, tables, facts, corner) -> Operating:
    """Bias of every device at a corner. Each mirror copies its reference's VGS at its own VDS, M2 takes what
    MI1 gives less what MI2 sinks, M3 copies M2's VGS, and the CMFB sets ML to carry M3's current, which
    moves the outputs off VCM by the pair's imbalance."""
    name, vdd = corner.name, corner.vdd
    c = stage.choice
    n, p = tables.table(NFET, name), tables.table(PFET, name)
    table = {NFET: n, PFET: p}
    device = stage.device
    points: dict[str, DevicePoint] = {}
    v: dict[str, float] = {"VDD": vdd, "VSS": 0.0}

    resistance = {resistor.name: resistor.units * facts.resistance(name, resistor.width, resistor.length) / resistor.strips
                  for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom)}
    capacitance = {capacitor.name: facts.capacitance(name, capacitor.width, capacitor.length)
                   for capacitor in stage.capacitors.capacitors}
    body = {resistor.name: resistor.units * resistor.strips * facts.resistor(name, resistor.width).capacitance(resistor.length)
            for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom)}

    # REFERENCE
    points["MB0"] = _diode(n, device("MB0"), c.reference)
    v["IBIAS"] = points["MB0"].vgs
    v.update(BP=vdd - 0.6, BN=0.6, VCM=c.common_mode if c.common_mode is not None else 0.45, SP=1.0, DP=0.55,
             REPS=1.0, CT=1.0)
    v["OUTP"] = v["VCM"]

    for _ in range(8):
        # BIAS LINES
        points["MB1"] = _copy(n, device("MB1"), v["IBIAS"], v["BP"])
        points["MBP"] = _diode(p, device("MBP"), points["MB1"].current)
        v["BP"] = vdd - points["MBP"].vgs
        source_gate = points["MBP"].vgs
        points["MBN"] = _copy(p, device("MBN"), source_gate, vdd - v["BN"])
        points["MB2"] = _diode(n, device("MB2"), points["MBN"].current)
        v["SINKB"] = points["MBN"].current * resistance["RDEGB"]
        v["BN"] = v["SINKB"] + points["MB2"].vgs

        # REPLICA AND COMMON MODE
        if c.common_mode is None:
            points["MR1"] = _copy(p, device("MR1"), source_gate, vdd - v["REPS"])
            points["MR4"] = _copy(n, device("MR4"), v["IBIAS"], v["VCM"])
            mirror_current = points["MR1"].current - points["MR4"].current
            if mirror_current <= 0:
                raise ModelError(f"the replica's M1 copy takes all of MR1's current at {name}")
            points["MR2"] = _diode(n, device("MR2"), mirror_current)
            v["REPD"] = points["MR2"].vgs
            v["REPS"] = v["REPD"] + mirror_current * resistance["RHEAD"]
            points["MR3"] = _diode(p, device("MR3"), points["MR4"].current)
            v["VCM"] = v["REPS"] - points["MR3"].vgs

        # INPUT BRANCH
        sink = _degenerated(n, device("MI2P"), v["BN"], v["DP"], resistance["RDEGP"])
        feed = _copy(p, device("MI1P"), source_gate, vdd - v["SP"])
        mirror_current = feed.current - sink.current
        if mirror_current <= 0:
            raise ModelError(f"MI1 gives {feed.current * 1e6:.2f} uA, no more than MI2 sinks "
                             f"({sink.current * 1e6:.2f} uA), at {name}")
        for _ in range(4):
            mirror = _biased(n, device("M2P"), v["SP"], mirror_current)
            v["DP"] = mirror.vgs
            follower = _biased(p, device("M1P"), max(v["SP"] - v["DP"], SWITCH_VDS), sink.current)
            v["SP"] = v["VCM"] + follower.vgs
        copy = _copy(n, device("M3P"), v["DP"], v["OUTP"])

        # CMFB
        tail = _copy(p, device("MCT"), source_gate, vdd - v["CT"])
        load = _biased(p, device("MLP"), vdd - v["OUTP"], copy.current)
        v["CMG"] = vdd - load.vgs
        follower_diode = _copy(p, device("MCP"), load.vgs, load.vgs)
        follower_mirror = _biased(n, device("MCN"), v["CMG"], follower_diode.current)
        v["CA"] = follower_mirror.vgs
        sense_diode = _copy(n, device("MCA"), v["CA"], v["CA"])
        reference_side = tail.current - sense_diode.current
        if reference_side <= 0:
            raise ModelError(f"the CMFB pair is driven to one side at {name}: its CMS side needs "
                             f"{sense_diode.current * 1e6:.2f} uA of a {tail.current * 1e6:.2f} uA tail")
        reference_diode = _diode(n, device("MCB"), reference_side)
        v["CB"] = reference_diode.vgs
        reference_pair = _biased(p, device("MC2"), max(v["CT"] - v["CB"], SWITCH_VDS), reference_side)
        v["CT"] = v["VCM"] + reference_pair.vgs
        sense_pair = _biased(p, device("MC1"), max(v["CT"] - v["CA"], SWITCH_VDS), sense_diode.current)
        v["CMS"] = v["OUTP"] = v["CT"] - sense_pair.vgs

    for side in "PN":
        v[f"S{side}"], v[f"D{side}"], v[f"OUT{side}"] = v["SP"], v["DP"], v["OUTP"]
        v[f"SINK{side}"] = sink.current * resistance[f"RDEG{side}"]
        points[f"M1{side}"] = _biased(p, device(f"M1{side}"), v["SP"] - v["DP"], sink.current)
        points[f"M2{side}"] = _biased(n, device(f"M2{side}"), v["SP"], mirror_current)
        points[f"M3{side}"] = _copy(n, device(f"M3{side}"), v["DP"], v["OUTP"])
        points[f"MI1{side}"] = _copy(p, device(f"MI1{side}"), source_gate, vdd - v["SP"])
        points[f"MI2{side}"] = _degenerated(n, device(f"MI2{side}"), v["BN"], v["DP"], resistance[f"RDEG{side}"])
        points[f"ML{side}"] = _biased(p, device(f"ML{side}"), vdd - v["OUTP"], copy.current)
    points.update(MCT=tail, MCP=follower_diode, MCN=follower_mirror, MCA=sense_diode, MCB=reference_diode,
                  MC1=_biased(p, device("MC1"), v["CT"] - v["CA"], sense_diode.current),
                  MC2=_biased(p, device("MC2"), v["CT"] - v["CB"], reference_side))
    if c.common_mode is not None:
        for replica in ("MR1", "MR2", "MR3", "MR4"):
            points.pop(replica, None)
    # SWITCHES
    # The channel of an RS or CS switch sits at S, that of a compensation switch at D and that of a load switch at
    # CMS. Their on-conductance comes from the kit facts, which hold the nfet's body effect that the tables, swept
    # with the bulk on the source, leave out.
    for node in {terminal for item in stage.devices if item.kind == "switch" for terminal in (item.drain, item.source)}:
        if node not in v:
            v[node] = v["CMS"] if node.startswith("L") else v["DP"] if node.startswith("E") else v["SP"]
    switches: dict[tuple[str, bool], DevicePoint] = {}
    drives: dict[str, float] = {}
    for item in stage.devices:
        if item.kind != "switch":
            continue
        model = table[item.model]
        level = v[item.source]
        drive = vdd - level if item.model == NFET else level
        on = model.biased(item.length, item.width, SWITCH_VDS, min(max(drive, 0.0), 1.5))
        if facts is not None and _measured(facts, name, item):
            measured = facts.switch(name, item.model)
            on = replace(on, gds=measured.at(level) * item.width / measured.finger)
            drives[item.name] = measured.drive(level)
        switches[(item.name, True)] = on
        # An open switch has its gate at the far rail from a channel near mid-supply, so it conducts far less than
        # the tables' VGS = 0 row, which at ff_125 would leak like a few kOhm on a wide pfet.
        off = model.biased(item.length, item.width, SWITCH_VDS, 0.0)
        switches[(item.name, False)] = replace(off, gds=OPEN_SWITCH * item.fingers)

    supply = c.reference + sum(points[item.name].current for item in stage.devices
                               if item.model == PFET and item.source == "VDD" and item.name in points)
    return Operating(name, corner.temp, vdd, v, points, switches, resistance, capacitance, supply, body, drives)


# SMALL-SIGNAL CIRCUIT
@dataclass
class Circuit:
    """Conductance and capacitance matrices over the unknown nodes, with the inputs as sources."""
    nodes: dict[str, int]
    conductance: np.ndarray
    capacitance: np.ndarray
    drive: dict[str, np.ndarray] = field(default_factory=dict)  # input node: its column (G and C parts)
    noise: list[tuple[str, str, str, float]] = field(default_factory=list)  # (source, node, node, A^2/Hz)
    transconductors: dict[str, tuple[str, str, str, float]] = field(default_factory=dict)  # name: d, g, s, gm
    probes: dict[str, str] = field(default_factory=dict)  # net: node of the gates moved off it
    elements: list[tuple[str, str | None, str, str, float, str]] = field(default_factory=list)  # as _Builder.entries
    fixed: frozenset[str] = frozenset()  # nodes at AC ground, or driven where they are inputs


class _Builder:
    def __init__(self, fixed: set[str]):
        self.fixed = fixed
        self.nodes: dict[str, int] = {}
        self.entries: list[tuple[str, str | None, str, str, float, str]] = []  # out+, out-, ctl+, ctl-, value, kind

    def node(self, name: str | None) -> None:
        if name is not None and name not in self.fixed and name not in self.nodes:
            self.nodes[name] = len(self.nodes)

    def add(self, kind: str, out_plus: str, out_minus: str | None, control_plus: str, control_minus: str,
            value: float):
        """A current value (V(control_plus) - V(control_minus)) from out_plus through the element to out_minus, or
        to ground where out_minus is None."""
        for name in (out_plus, out_minus, control_plus, control_minus):
            self.node(name)
        self.entries.append((out_plus, out_minus, control_plus, control_minus, value, kind))

    def admittance(self, a: str, b: str, value: float, kind: str) -> None:
        self.add(kind, a, b, a, b, value)


def _stamp_device(builder: _Builder, prefix, rename, device: Device, point: DevicePoint, noise,
                  transconductors) -> None:
    d, g, s, b = (rename(prefix, node) for node in (device.drain, device.gate, device.source, device.bulk))
    # A switch sits at VDS = 0, where the gate and bulk move no channel current.
    if device.kind != "switch":
        builder.add("G", d, s, g, s, point.gm)
        builder.add("G", d, s, b, s, point.gmb)
    builder.admittance(d, s, point.gds, "G")

    # CHARGE MATRIX
    # Each terminal's charge moves with every other terminal against the bulk. In saturation the drain row is mostly
    # transcapacitance (dQd/dVg against dQd/dVs), which no two-terminal capacitor can stand for.
    terminals = (d, g, s, b)
    matrix = point.matrix(junctions=False)
    for row, out in enumerate(terminals):
        for column, control in enumerate(terminals[:3]):
            if control != b and matrix[row, column] != 0:
                builder.add("C", out, None, control, b, matrix[row, column])
    builder.admittance(d, b, point.cjd, "C")
    builder.admittance(s, b, point.cjs, "C")
    noise.append((prefix + device.name, d, s, point.noise ** 2))
    transconductors[prefix + device.name] = (d, g, s, point.gm)


def circuit(stage: Stage, op: Operating, gain: int, next_gain: int | None = None, next_op: Operating | None = None,
            probes: bool = False, layout: bool = True) -> Circuit:
    """The DUT at a code, loaded by a copy of itself at next_gain (the next stage's input), or unloaded. With probes
    the DUT's inputs sit on its own VCM, as the stb bench ties them, and the gates of PROBES move to a node of their
    own for the loop gains. Without layout the M1 well and the output wiring, which no schematic holds, are left
    out."""
    fixed = {"VDD", "VSS", *(f"SEL{g}" for g in GAINS), *(f"SELB{g}" for g in GAINS), "G0", "G1", "G2", *INPUTS}
    if stage.choice.common_mode is not None:
        fixed.add("VCM")
    builder = _Builder(fixed)
    noise: list[tuple[str, str, str, float]] = []
    transconductors: dict[str, tuple[str, str, str, float]] = {}

    def rename(prefix: str, node: str) -> str:
        if not prefix:
            return "VCM" if probes and node in INPUTS else node
        if node in INPUTS:
            return {"INP": "OUTP", "INN": "OUTN"}[node]
        return node if node in fixed else prefix + node

    moved = {device: f"{net}_BREAK" for net, devices in PROBES.items() for device in devices} if probes else {}

    stages = [("", gain, op)]
    if next_gain is not None:
        stages.append(("X.", next_gain, next_op or op))
    for prefix, code, bias in stages:
        temperature = bias.temp + KELVIN
        for device in stage.devices:
            point = _point(bias, device, code)
            if point is None:
                continue
            if not prefix and device.name in moved:
                device = replace(device, gate=moved[device.name])
            _stamp_device(builder, prefix, rename, device, point, noise, transconductors)
        for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom):
            ohms = bias.resistance[resistor.name]
            a, z = rename(prefix, resistor.plus), rename(prefix, resistor.minus)
            builder.admittance(a, z, 1 / ohms, "G")
            noise.append((prefix + resistor.name, a, z, 4 * BOLTZMANN * temperature / ohms))
            # The body's capacitance to substrate, half at each end of the string.
            body = bias.body.get(resistor.name, 0.0)
            builder.admittance(a, "VSS", body / 2, "C")
            builder.admittance(z, "VSS", body / 2, "C")
        for capacitor in stage.capacitors.capacitors:
            builder.admittance(rename(prefix, capacitor.top), rename(prefix, capacitor.bottom),
                               bias.capacitance[capacitor.name], "C")
        if layout:
            for device in stage.devices:
                if device.kind == "switch" and device.model == PFET:
                    area = switch_well_area(device)
                    builder.admittance(rename(prefix, device.bulk), "VSS", NWELL_CAPACITANCE * area, "C")
        for side in "PN":
            if layout:
                builder.admittance(rename(prefix, f"S{side}"), "VSS", NWELL_CAPACITANCE * stage.well_area, "C")
                builder.admittance(rename(prefix, f"OUT{side}"), "VSS", WIRING, "C")

    size = len(builder.nodes)
    matrices = {"G": np.zeros((size, size)), "C": np.zeros((size, size))}
    drive = {name: np.zeros((2, size)) for name in INPUTS}
    for out_plus, out_minus, control_plus, control_minus, value, kind in builder.entries:
        matrix = matrices[kind]
        part = 0 if kind == "G" else 1
        for out, out_sign in ((out_plus, 1.0), (out_minus, -1.0)):
            row = builder.nodes.get(out)
            if row is None:
                continue
            for control, control_sign in ((control_plus, 1.0), (control_minus, -1.0)):
                column = builder.nodes.get(control)
                if column is not None:
                    matrix[row, column] += out_sign * control_sign * value
                elif control in drive:
                    drive[control][part, row] -= out_sign * control_sign * value
    return Circuit(dict(builder.nodes), matrices["G"], matrices["C"], drive, noise, transconductors,
                   {net: f"{net}_BREAK" for net in PROBES} if probes else {}, list(builder.entries), frozenset(fixed))


def frequencies(low: float = SWEEP_HZ[0], high: float = SWEEP_HZ[1], per_decade: int = POINTS_PER_DECADE) -> np.ndarray:
    count = int(round(math.log10(high / low) * per_decade)) + 1
    marks = [REFERENCE_MHZ * 1e6, GAIN_MHZ * 1e6]
    return np.unique(np.concatenate([np.logspace(math.log10(low), math.log10(high), count), marks]))


def _system(net: Circuit, hertz: np.ndarray) -> np.ndarray:
    omega = 2 * math.pi * np.asarray(hertz, dtype=float)
    return net.conductance[None, :, :] + 1j * omega[:, None, None] * net.capacitance[None, :, :]


def differential_gain(net: Circuit, hertz: np.ndarray) -> np.ndarray:
    """(OUTP - OUTN) over (INP - INN)."""
    omega = 2 * math.pi * np.asarray(hertz, dtype=float)
    rhs = np.zeros((len(omega), len(net.nodes)), dtype=complex)
    for name, sign in (("INP", 0.5), ("INN", -0.5)):
        rhs += sign * (net.drive[name][0][None, :] + 1j * omega[:, None] * net.drive[name][1][None, :])
    solution = np.linalg.solve(_system(net, hertz), rhs[..., None])[..., 0]
    return solution[:, net.nodes["OUTP"]] - solution[:, net.nodes["OUTN"]]


def loop_gains(net: Circuit, hertz: np.ndarray, loops=LOOPS) -> dict[str, np.ndarray]:
    """Loop gain of each loop by Tian's method, as the stb bench runs it: at each probe a zero-volt source from the
    gate side to the driving side, driven in the voltage run, and a current into the gate side in the current run.
    One factorisation serves every run."""
    count, order = len(net.nodes), list(net.probes)
    size = count + len(order)
    omega = 2 * math.pi * np.asarray(hertz, dtype=float)
    system = np.zeros((len(omega), size, size), dtype=complex)
    system[:, :count, :count] = _system(net, hertz)
    for index, probe in enumerate(order):
        gate, driving, branch = net.nodes[net.probes[probe]], net.nodes[probe], count + index
        system[:, gate, branch], system[:, driving, branch] = 1.0, -1.0
        system[:, branch, gate], system[:, branch, driving] = 1.0, -1.0
    runs = np.zeros((size, 2 * len(loops)), dtype=complex)
    for number, probes in enumerate(loops.values()):
        for probe, sign in probes:
            runs[count + order.index(probe), 2 * number] = sign
            runs[net.nodes[net.probes[probe]], 2 * number + 1] = sign
    solution = np.linalg.solve(system, np.broadcast_to(runs, (len(omega), *runs.shape)))
    gains = {}
    for number, (name, probes) in enumerate(loops.items()):
        gate = np.stack([solution[:, net.nodes[net.probes[probe]], 2 * number] for probe, _ in probes], axis=1)
        current = np.stack([solution[:, count + order.index(probe), 2 * number + 1] for probe, _ in probes], axis=1)
        gains[name] = loop_gain(gate, current, [sign for _, sign in probes])
    return gains


def output_noise(net: Circuit, hertz: float) -> tuple[float, dict[str, float]]:
    """Differential output noise density (V^2/Hz) and each source's share, by the source's name (the element's,
    with the load stage's prefix)."""
    omega = 2 * math.pi * hertz
    system = net.conductance + 1j * omega * net.capacitance
    select = np.zeros(len(net.nodes))
    select[net.nodes["OUTP"]], select[net.nodes["OUTN"]] = 1.0, -1.0
    adjoint = np.linalg.solve(system.T, select)
    shares: dict[str, float] = {}
    for name, a, z, density in net.noise:
        if name in shares:
            raise ModelError(f"two noise sources are named {name}")
        transfer = (adjoint[net.nodes[a]] if a in net.nodes else 0) - (adjoint[net.nodes[z]] if z in net.nodes else 0)
        shares[name] = float(abs(transfer) ** 2 * density)
    return sum(shares.values()), shares


def input_noise(net: Circuit, hertz: float) -> tuple[float, dict[str, float]]:
    """Output noise referred to the differential input (V^2/Hz), whole and by source."""
    total, shares = output_noise(net, hertz)
    gain = abs(differential_gain(net, np.array([hertz]))[0]) ** 2
    return total / gain, {name: share / gain for name, share in shares.items()}


# MEASURES
def _finite(values: np.ndarray) -> None:
    if not np.all(np.isfinite(values)):
        raise ModelError("the response holds a value that is not finite")


def _at(hertz: np.ndarray, values: np.ndarray, frequency: float) -> complex:
    index = int(np.argmin(abs(hertz - frequency)))
    if abs(hertz[index] - frequency) > 1e-6 * frequency:
        raise ModelError(f"the sweep has no point at {frequency / 1e6:g} MHz")
    return values[index]


def bandwidth(hertz: np.ndarray, gain: np.ndarray, reference: float = REFERENCE_MHZ * 1e6) -> float:
    """First frequency above the reference where the gain is 3 dB below it, in Hz."""
    _finite(gain)
    level = abs(_at(hertz, gain, reference)) / math.sqrt(2)
    magnitude = abs(gain)
    above = np.nonzero((hertz > reference) & (magnitude < level))[0]
    if not len(above):
        raise ModelError(f"the gain stays within 3 dB up to {hertz[-1] / 1e6:g} MHz, the end of the sweep")
    index = int(above[0])
    low, high = magnitude[index - 1], magnitude[index]
    weight = (math.log(low) - math.log(level)) / (math.log(low) - math.log(high))
    return float(10 ** (math.log10(hertz[index - 1]) + weight * (math.log10(hertz[index]) - math.log10(hertz[index - 1]))))


def peaking(hertz: np.ndarray, gain: np.ndarray, reference: float = REFERENCE_MHZ * 1e6) -> float:
    """Highest gain above the reference less the gain there, in dB (0 for a falling response)."""
    _finite(gain)
    base = abs(_at(hertz, gain, reference))
    return float(20 * math.log10(max(abs(gain[hertz >= reference]).max(), base) / base))


def flatness(hertz: np.ndarray, gain: np.ndarray, edge: float, reference: float = REFERENCE_MHZ * 1e6) -> float:
    """Gain at the band edge less the gain at the reference, in dB."""
    _finite(gain)
    if not hertz[0] <= edge <= hertz[-1]:
        raise ModelError(f"the band edge {edge / 1e6:g} MHz lies outside the sweep")
    magnitude = abs(gain)
    log_edge = math.log10(edge)
    logs = np.log10(hertz)
    value = np.interp(log_edge, logs, 20 * np.log10(magnitude))
    return float(value - 20 * math.log10(abs(_at(hertz, gain, reference))))


def phase_margin(hertz: np.ndarray, ratio: np.ndarray) -> float:
    """Least phase margin in degrees over every unity crossing of a return ratio. A loop whose DC return ratio
    is not positive feeds back the wrong way and has none."""
    if not np.all(np.isfinite(ratio)):
        raise ModelError("the return ratio holds a value that is not finite")
    if ratio[0].real <= 0 or abs(ratio[0].imag) > abs(ratio[0].real):
        raise ModelError(f"the loop feeds back positively at {hertz[0]:g} Hz (return ratio {ratio[0]:.3g})")
    magnitude = abs(ratio)
    if magnitude[0] <= 1:
        raise ModelError(f"the return ratio is below one at {hertz[0]:g} Hz, so the loop has no gain to judge")
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(crossings) or magnitude[-1] >= 1:
        raise ModelError(f"the return ratio stays above one up to {hertz[-1] / 1e6:g} MHz, the end of the sweep")
    margins = []
    for index in crossings:
        weight = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        margins.append(180 + phase[index] + weight * (phase[index + 1] - phase[index]))
    return float(min(margins))


def load_ohms(stage: Stage, op: Operating, gain: int) -> float:
    """RL of one half at a code: the string from the output to the code's tap, without the switch."""
    return sum(op.resistance[f"RL{tap}P"] for tap in stage.resistors.tap_segments(gain))


def switch_ohms(stage: Stage, op: Operating, gain: int) -> float:
    """On-resistance of the code's load switch; the innermost tap has none."""
    key = (f"MSL{stage.resistors.tap(gain)}P", True)
    return 1 / op.switches[key].gds if key in op.switches else 0.0


def source_switch_ohms(stage: Stage, op: Operating, gain: int) -> float:
    """On-resistance of the switch of the code's RS branch, every device of it; 0 for an unswitched branch."""
    branch = stage.resistors.branch(gain)
    conductance = sum(point.gds for (name, on), point in op.switches.items()
                      if on and name in (f"MSR{branch}", f"MSR{branch}Q"))
    return 1 / conductance if conductance else 0.0


def source_ohms(stage: Stage, op: Operating, gain: int) -> float:
    """RS of one half at a code, half its switch included."""
    return op.resistance[f"RS{stage.resistors.branch(gain)}P"] + source_switch_ohms(stage, op, gain) / 2


def switch_well_area(device: Device) -> float:
    """n-well of a pfet switch, half a micron of well and tap around its diffusion."""
    return (device.finger_width + 1.0) * (device.fingers * (device.length + 0.36) + 2.0)


def node_capacitance(stage: Stage, op: Operating, node: str, gain: int) -> list[tuple[str, float]]:
    """Each element's capacitance on a node of one half at a code, to every other node, largest first. The next
    stage's input is listed whole, though its loop bootstraps most of its gate-source part."""
    shares: dict[str, float] = {}
    for device in stage.devices:
        point = _point(op, device, gain)
        if point is None:
            continue
        # The node driven alone, every other node held: the sum of the matrix over the terminals on the node.
        on_node = [index for index, terminal in enumerate((device.drain, device.gate, device.source, device.bulk))
                   if terminal == node]
        total = float(point.matrix()[np.ix_(on_node, on_node)].sum()) if on_node else 0.0
        if total > 0:
            shares[device.name] = total
    for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom):
        if node in (resistor.plus, resistor.minus):
            shares[resistor.name] = op.body[resistor.name] / 2
    for capacitor in stage.capacitors.capacitors:
        if node in (capacitor.top, capacitor.bottom):
            shares[capacitor.name] = op.capacitance[capacitor.name]
    if node.startswith("OUT"):
        follower = op.points["M1P"]
        shares["next stage input (M1 gate)"] = follower.cgg
        shares["wiring"] = WIRING
    if node.startswith("S"):
        shares["M1 n-well"] = NWELL_CAPACITANCE * stage.well_area
    return sorted(shares.items(), key=lambda item: -item[1])


def _switch_on(device: Device, gain: int) -> bool:
    return gain in device.on


def _point(op: Operating, device: Device, gain: int) -> DevicePoint | None:
    """A device's bias at a code: switches by their state, the rest from the operating point (None for a
    device that a fixed common mode leaves unbiased)."""
    if device.kind == "switch":
        return op.switches[(device.name, _switch_on(device, gain))]
    return op.points.get(device.name)


def output_load(stage: Stage, op: Operating) -> float:
    """Capacitance on each output at a corner, the next stage's input included, for sizing CS. The next stage's
    gate-source capacitance is bootstrapped by its own loop, so a tenth of it is counted."""
    m3, load, follower = op.points["M3P"], op.points["MLP"], op.points["M1P"]
    return m3.cdd + m3.cjd + load.cdd + load.cjd + follower.cgd + 0.1 * follower.cgs + WIRING


# REFUSALS
@dataclass(frozen=True)
class Boost:
    corner: str
    term: float  # Ohm, 1/(gm1 gm2 ro1)
    zs: float  # Ohm, 1/(gm1 gm2 rD)
    rs: float  # Ohm at the corner, half the switch included
    gain: int = GAINS[-1]  # code of the RS branch


def boost(stage: Stage, op: Operating, gain: int = GAINS[-1]) -> Boost:
    m1, m2, sink = op.points["M1P"], op.points["M2P"], op.points["MI2P"]
    degeneration = op.resistance["RDEGP"]
    sink_resistance = (1 + (sink.gm + sink.gmb) * degeneration) / sink.gds + degeneration
    rd = 1 / (m1.gds + 1 / sink_resistance)
    rs = source_ohms(stage, op, gain)
    return Boost(op.corner, 1 / (m1.gm * m2.gm / m1.gds), 1 / (m1.gm * m2.gm * rd), rs, gain)


def input_swing(gain: int = GAINS[0], swing: float = OUTPUT_SWING) -> float:
    """Peak of each input, and so of each S, at a code's full output swing (Vpp differential)."""
    return swing / 4 / 10 ** (gain / 20)


def refusals(stage: Stage, operating_points: list[Operating]) -> list[str]:
    """Every reason to refuse a sizing, worst first within each kind. A diode-connected device has VDS = VGS, so
    it cannot leave saturation and its margin is reported but not held to the limit. M1 and MI1 lose the swing of
    S at the lowest code, where the input is largest."""
    reasons = []
    diodes = {device.name for device in stage.devices if device.kind == "diode"}
    swing = input_swing()
    swung = {f"{role}{side}" for role in ("M1", "MI1") for side in "PN"}

    def margin(op: Operating, name: str) -> float:
        return op.margin(name) - (swing if name in swung else 0.0)

    short = [(margin(op, name), name, op.corner) for op in operating_points for name in op.points
             if name not in diodes and margin(op, name) < SATURATION_MARGIN]
    for value, name, corner in sorted(short):
        point = next(op for op in operating_points if op.corner == corner).points[name]
        extra = f", less {swing * 1000:.0f} mV of swing at S" if name in swung else ""
        reasons.append(f"saturation margin of {name} at {corner} is {value * 1000:.0f} mV (VDS {point.vds:.3f} V, "
                       f"VDSAT {point.vdsat:.3f} V{extra}), under {SATURATION_MARGIN * 1000:.0f} mV")

    # SWITCHES
    # A switch of the signal path is held to the same margin as overdrive, by its better device where it has two.
    weak = []
    for op in operating_points:
        for device in stage.devices:
            if device.kind != "switch" or device.role != "switch" or device.name.endswith("Q"):
                continue
            drives = [op.drives[name] for name in (device.name, device.name + "Q") if name in op.drives]
            if not drives:
                weak.append((-math.inf, device.name, op.corner, "has no measured on-resistance"))
            elif max(drives) < SATURATION_MARGIN:
                weak.append((max(drives), device.name, op.corner, f"has {max(drives) * 1000:.0f} mV of overdrive"))
    for _, name, corner, text in sorted(weak):
        reasons.append(f"switch {name} at {corner} {text}, under {SATURATION_MARGIN * 1000:.0f} mV")

    # LEVEL OF S
    target = stage.choice.source_level
    if target is not None:
        for op in sorted(operating_points, key=lambda op: -abs(op.voltages["SP"] - target)):
            if abs(op.voltages["SP"] - target) > SOURCE_TOLERANCE:
                reasons.append(f"S at {op.corner} is {op.voltages['SP']:.3f} V, more than "
                               f"{SOURCE_TOLERANCE * 1000:.0f} mV from its target of {target:.3f} V")

    # GM BOOST
    terms = [boost(stage, op, gain) for op in operating_points for gain in GAINS]
    for item in sorted(terms, key=lambda item: item.rs * BOOST_SHARE - item.term):
        if item.term > BOOST_SHARE * item.rs:
            reasons.append(f"gm-boost term 1/(gm1 gm2 ro1) at {item.corner}, {item.gain} dB, is {item.term:.0f} Ohm, "
                           f"over RS/10 = {BOOST_SHARE * item.rs:.0f} Ohm (with rD in place of ro1: {item.zs:.0f} Ohm)")
    return reasons


def operating_points(stage: Stage, tables, facts, corners) -> tuple[list[Operating], list[str]]:
    """The bias at every corner, and the corners where a device could not be biased at all."""
    found, failures = [], []
    for corner in corners:
        try:
            found.append(operating(stage, tables, facts, corner))
        except (ModelError, TableError, KitFactsError) as error:
            failures.append(f"no operating point at {corner.name}: {error}")
    return found, failures


# PREDICTION
@dataclass(frozen=True)
class Figure:
    row: str
    value: float
    corner: str
    code: str  # gain of the DUT, and of the next stage where it matters

    def worse(self, other: Figure | None, sense: str) -> bool:
        """Whether this figure is worse than other, for a row held from below (min), above (max) or both (abs)."""
        if other is None:
            return True
        if sense == "min":
            return self.value < other.value
        if sense == "max":
            return self.value > other.value
        return abs(self.value) > abs(other.value)


SENSE = {"gain_error": "abs", "bandwidth": "min", "band_flatness": "abs", "peaking": "max", "pm_local": "min",
         "pm_differential": "min",
         "pm_cm": "min", "noise": "max", "supply_current": "max", "offset": "max", "hd3_18db": "max", "hd3": "max"}


class Worst:
    def __init__(self) -> None:
        self.figures: dict[str, Figure] = {}

    def offer(self, figure: Figure) -> None:
        if not math.isfinite(figure.value):
            raise ModelError(f"{figure.row} at {figure.corner}, code {figure.code}, is not a number")
        if figure.worse(self.figures.get(figure.row), SENSE[figure.row]):
            self.figures[figure.row] = figure


def mismatch_sigma(stage: Stage, op: Operating, facts, gain: int) -> float:
    """Input-referred offset sigma (V) from the threshold and current-factor mismatch of every biased device."""
    net = circuit(stage, op, gain)
    hertz = np.array([0.0])
    dc = differential_gain(net, hertz)[0].real
    system = net.conductance + GMIN * np.eye(len(net.nodes))
    select = np.zeros(len(net.nodes))
    select[net.nodes["OUTP"]], select[net.nodes["OUTN"]] = 1.0, -1.0
    adjoint = np.linalg.solve(system.T, select)
    total = 0.0
    for device in stage.devices:
        if device.name not in op.points:
            continue
        point = op.points[device.name]
        spread = facts.mismatch(device.model)
        current = math.hypot(point.gm * spread.sigma_vth(device.width, device.length),
                             point.current * spread.sigma_beta(device.width, device.length))
        transfer = sum(sign * adjoint[net.nodes[node]] for node, sign in ((device.drain, 1.0), (device.source, -1.0))
                       if node in net.nodes)
        total += (transfer * current / dc) ** 2
    return math.sqrt(total)


def clipping_hd3(stage: Stage, op: Operating, gain: int, swing: float = OUTPUT_SWING) -> float:
    """HD3 (dBc) of the half circuits at a differential output of swing Vpp, from the loop's finite gain in
    M2 and hard clipping once M2 runs out of current. M3 copies M2's signal current by their width ratio. Other
    sources of distortion are left out."""
    rl = load_ohms(stage, op, gain) * (stage.device("M3P").width / stage.device("M2P").width)
    rs = source_ohms(stage, op, gain)
    m2 = op.points["M2P"]
    bias = m2.current
    slope = m2.current / m2.gm  # n UT in weak inversion
    term = boost(stage, op).zs * m2.gm  # 1/(gm1 rD)
    peak = swing / 2 / (2 * rl)
    limit = 0.999 * bias

    def input_of(current: np.ndarray) -> np.ndarray:
        return 2 * rs * current + term * slope * (np.log1p(current / bias) - np.log1p(-current / bias))

    # The input that makes the wanted peak current, then the current of a sine input of that size. Past the
    # clipping point the nominal input is applied and the current is held at the bias.
    amplitude = float(input_of(np.array([peak]))[0]) if peak < limit else 2 * rs * peak
    phase = 2 * math.pi * np.arange(256) / 256
    grid = np.linspace(-limit, limit, 4001)
    current = np.interp(amplitude * np.sin(phase), input_of(grid), grid)
    spectrum = np.fft.rfft(2 * rl * current)
    return float(20 * math.log10(max(abs(spectrum[3]), 1e-30) / abs(spectrum[1])))


@dataclass
class Prediction:
    figures: dict[str, Figure]
    operating: list[Operating]
    boosts: list[Boost]
    details: dict[str, list[Figure]]  # every figure per row, for the tables of the report
    noise_sources: dict[tuple[str, str], dict[str, float]] = field(default_factory=dict)  # (corner, code): V^2/Hz


def predict(stage: Stage, operating_list: list[Operating], facts, band_edge: float, next_gains=GAINS,
            per_decade: int = POINTS_PER_DECADE, gains=GAINS, layout: bool = True) -> Prediction:
    worst = Worst()
    details: dict[str, list[Figure]] = {}
    noise_sources: dict[tuple[str, str], dict[str, float]] = {}
    hertz = frequencies(per_decade=per_decade)

    def record(figure: Figure) -> None:
        worst.offer(figure)
        details.setdefault(figure.row, []).append(figure)

    for op in operating_list:
        record(Figure("supply_current", op.supply * 1e6, op.corner, "all"))
        for gain in gains:
            for next_gain in next_gains:
                code = f"{gain}/{next_gain}"
                net = circuit(stage, op, gain, next_gain, layout=layout)
                response = differential_gain(net, hertz)
                record(Figure("gain_error", 20 * math.log10(abs(_at(hertz, response, GAIN_MHZ * 1e6))) - gain,
                              op.corner, code))
                record(Figure("bandwidth", bandwidth(hertz, response) / 1e6, op.corner, code))
                record(Figure("band_flatness", flatness(hertz, response, band_edge * 1e6), op.corner, code))
                record(Figure("peaking", peaking(hertz, response), op.corner, code))
                loops = loop_gains(circuit(stage, op, gain, next_gain, probes=True, layout=layout), hertz)
                differential = phase_margin(hertz, loops["differential"])
                common = phase_margin(hertz, loops["common"])
                record(Figure("pm_local", min(differential, common), op.corner,
                              code + (" common mode" if common < differential else " differential")))
                record(Figure("pm_differential", differential, op.corner, code))
                record(Figure("pm_cm", phase_margin(hertz, loops["cmfb"]), op.corner, code))
                if gain == GAINS[-1]:
                    density, sources = input_noise(net, NOISE_MHZ * 1e6)
                    record(Figure("noise", math.sqrt(density) * 1e9, op.corner, code))
                    noise_sources[(op.corner, code)] = sources
            record(Figure("offset", 3 * mismatch_sigma(stage, op, facts, gain) * 1e3, op.corner, str(gain)))
            record(Figure("hd3", clipping_hd3(stage, op, gain), op.corner, str(gain)))
            if gain == GAINS[-1]:
                record(Figure("hd3_18db", clipping_hd3(stage, op, gain), op.corner, str(gain)))
    return Prediction(worst.figures, operating_list, [boost(stage, op, gain) for op in operating_list for gain in gains],
                      details, noise_sources)
