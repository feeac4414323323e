import re
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import decoder, groups, netlist, sizing, tables
from mosaic_gain.kitfacts import SwitchFacts
from mosaic_gain.netlist import KIT_PREFIX, NetlistError, group_choices, stage_netlist
from mosaic_gain.spec import load_specification
from mosaic_gain.tables import diffusion

from conftest import RoundPassives

ROOT = Path(__file__).resolve().parents[1]
ORIGIN = "designs/pga2.toml"
CELLS = {"pga2_input_pair", "pga2_mirror", "pga2_decoder"}
KIT_MODELS = re.compile(rf"{KIT_PREFIX}(nfet_01v8_lvt|pfet_01v8_lvt|res_xhigh_po_(0p35|0p69|1p41|2p85|5p73)|cap_mim_m3_1)")
CHOICE = sizing.Choice(rs=1000, input_current=32e-6, mirror_current=16e-6, input_length=1.5, input_area=300,
                       mirror_gm_id=18, mirror_length=1.0, source_length=2.0, sink_length=2.0, source_gm_id=10,
                       pair_gm_id=14, diode_gm_id=16, load_length=0.5, bias_current=2.5e-6, replica_input=1.5e-6,
                       replica_mirror=1.5e-6, tail=4e-6, follower=4e-6, headroom=0.35, degeneration=0.15,
                       capacitance_scale=(0.5,) * 5)
PARTITIONS = {
    "reference": CHOICE,
    "switched": replace(CHOICE, load_taps=(18,) * 5, source_branches=sizing.GAINS, compensation_scale=1.0),
}


class Facts(RoundPassives):
    """Each switch finger conducts 0.4 mS (nfet) or 0.3 mS (pfet) at the far end of its levels, falling to a
    twentieth."""
    corners = ("tt_27", "ss_m40")

    def switch(self, corner, model):
        finger, length = sizing.LONGEST_FINGER[model], sizing.SWITCH_LENGTH[model]
        conductance, overdrive = ((4e-4, 2e-5), (0.9, -0.2)) if model == sizing.NFET else ((1.5e-5, 3e-4), (-0.2, 0.9))
        return SwitchFacts(corner, model, finger, length, (0.2, 1.3), conductance, overdrive)


@pytest.fixture(scope="module")
def specification():
    return load_specification(ROOT / ORIGIN)


@pytest.fixture(scope="module", params=list(PARTITIONS))
def stage(specification, request):
    table_set = tables.load(specification.design, specification.limits, ROOT / "build" / "tables")
    return sizing.build(PARTITIONS[request.param], table_set, Facts())


@pytest.fixture(scope="module")
def text(stage, specification):
    return stage_netlist(stage, ORIGIN, design=specification.design)


def cells(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and element lines of every subcircuit, in order."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            assert current not in found, f"{current} is defined twice"
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        else:
            assert current is not None, f"'{line}' is outside every subcircuit"
            found[current][1].append(words)
    return found


def nodes_and_cell(words: list[str]) -> tuple[list[str], str]:
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def units(resistor) -> list[list[str]]:
    """The instance names of each unit, one per parallel strip."""
    letters = [f"_{chr(ord('A') + strip)}" for strip in range(resistor.strips)] if resistor.strips > 1 else [""]
    return [[f"X{resistor.name}_{index}{letter}" for letter in letters] for index in range(1, resistor.units + 1)]


def all_resistors(stage):
    return (*stage.resistors.resistors, *stage.degeneration, stage.headroom)


# PORTS AND CELLS

def test_header_and_ports(text) -> None:
    lines = text.splitlines()
    assert lines[0] == f"* pga2, written by mosaic-gain from {ORIGIN}"
    assert lines[1] == ".subckt pga2 VDD VSS INP INN OUTP OUTN VCM IBIAS G2 G1 G0"


def test_decoder_follows_and_groups_are_left_out(text, stage) -> None:
    found = cells(text)
    assert list(found) == ["pga2", "pga2_decoder"]
    assert text.index(".ends") < text.index(".subckt pga2_decoder")
    assert text.endswith(decoder.subcircuit(stage.decoder))


def test_group_instances(text, specification) -> None:
    body = cells(text)["pga2"][1]
    instances = {cell: nodes for nodes, cell in map(nodes_and_cell, body) if cell in CELLS}
    assert instances == {"pga2_input_pair": ["INP", "INN", "SP", "SN", "DP", "DN", "VSS"],
                         "pga2_mirror": ["DP", "DN", "SP", "SN", "OUTP", "OUTN", "VSS"],
                         "pga2_decoder": list(decoder.PORTS)}


# ELEMENTS

def test_every_element_exactly_once(text, stage) -> None:
    grouped = {"M1P", "M1N", "M2P", "M2N", "M3P", "M3N"}
    expected = ["XPAIR", "XMIRROR", "XDECODER"]
    expected += [f"X{device.name}" for device in stage.devices if device.name not in grouped]
    expected += [name for resistor in all_resistors(stage) for strips in units(resistor) for name in strips]
    expected += [f"X{capacitor.name}" for capacitor in stage.capacitors.capacitors]
    found = [words[0] for words in cells(text)["pga2"][1]]
    assert sorted(found) == sorted(expected)
    assert len(set(found)) == len(found)


def test_grouped_devices_sit_in_their_cells(stage, specification) -> None:
    pair, mirror = netlist.sized_groups(stage, specification.design)
    assert [device.name for device in pair.devices] == ["M1P", "M1N"]
    assert [device.name for device in mirror.devices] == ["M2P", "M3P", "M3N", "M2N"]
    for group in (pair, mirror):
        for device in group.devices:
            own = stage.device(device.name)
            assert (device.drain, device.gate, device.source, device.bulk) == (own.drain, own.gate, own.source,
                                                                               own.bulk)
            assert (device.width, device.length, device.fingers) == (own.width, own.length, own.fingers)


def test_transistor_lines(text, stage) -> None:
    lines = {words[0]: words for words in cells(text)["pga2"][1]}
    for device in stage.devices:
        if device.name[:2] in ("M1", "M2", "M3"):
            continue
        words = lines[f"X{device.name}"]
        assert words[1:6] == [device.drain, device.gate, device.source, device.bulk, f"{KIT_PREFIX}{device.model}"]
        values = dict(word.split("=") for word in words[6:])
        assert set(values) == {"L", "W", "nf", "ad", "as", "pd", "ps"}
        geometry = diffusion(device.width, device.fingers)
        for key in ("ad", "as", "pd", "ps"):
            assert float(values[key]) == pytest.approx(geometry[key], abs=1e-4)
        assert float(values["L"]) == pytest.approx(device.length, abs=1e-4)
        assert float(values["W"]) == pytest.approx(device.width, abs=1e-4)
        assert int(values["nf"]) == device.fingers


def test_resistor_units_in_series(text, stage) -> None:
    lines = {words[0]: words for words in cells(text)["pga2"][1]}
    for resistor in all_resistors(stage):
        chain = [resistor.plus]
        for strips in units(resistor):
            ends = set()
            for name in strips:
                words = lines[name]
                assert words[1] == chain[-1]
                assert words[3] == "VSS"
                assert words[4] == netlist.resistor_model(resistor.width)
                assert words[5:] == [f"L={netlist.number(resistor.length)}"]
                ends.add(words[2])
            assert len(ends) == 1
            chain.append(ends.pop())
        assert chain[-1] == resistor.minus
        assert chain[1:-1] == [f"{resistor.name}_{index}" for index in range(1, resistor.units)]


def test_resistor_model_names() -> None:
    assert netlist.resistor_model(5.73) == f"{KIT_PREFIX}res_xhigh_po_5p73"
    assert netlist.resistor_model(0.35) == f"{KIT_PREFIX}res_xhigh_po_0p35"
    assert netlist.resistor_model(1.41 + 1e-12) == f"{KIT_PREFIX}res_xhigh_po_1p41"


@pytest.mark.parametrize("width", [1.0, 1.42, 5.7, 0.0])
def test_resistor_width_off_the_kit(width) -> None:
    with pytest.raises(NetlistError, match=f"no res_xhigh_po of width {width:g} um"):
        netlist.resistor_model(width)


def test_capacitor_top_plate_first(text, stage) -> None:
    lines = {words[0]: words for words in cells(text)["pga2"][1]}
    for capacitor in stage.capacitors.capacitors:
        words = lines[f"X{capacitor.name}"]
        assert words[1:4] == [capacitor.top, capacitor.bottom, f"{KIT_PREFIX}cap_mim_m3_1"]
        assert words[4:] == [f"W={netlist.number(capacitor.width)}", f"L={netlist.number(capacitor.length)}"]
        assert capacitor.top == {"CS": "S", "CD": "D"}[capacitor.name[:2]] + capacitor.name[-1]


# KIT DEVICES ONLY

def test_no_multiplier(text) -> None:
    assert not re.search(r"(^|\s)m\s*=", text, re.IGNORECASE | re.MULTILINE)


def test_kit_models_and_own_cells_only(text) -> None:
    for cell, (_, body) in cells(text).items():
        for words in body:
            assert words[0].startswith("X"), f"{cell}: '{' '.join(words)}' is not a subcircuit instance"
            _, model = nodes_and_cell(words)
            assert model in CELLS or KIT_MODELS.fullmatch(model), f"{cell}: {model} is neither a kit device nor ours"


def test_no_node_with_one_element(text) -> None:
    ports, body = cells(text)["pga2"]
    touched: dict[str, set[str]] = {}
    for words in body:
        for node in nodes_and_cell(words)[0]:
            touched.setdefault(node, set()).add(words[0])
    lonely = sorted(node for node, elements in touched.items() if len(elements) < 2 and node not in ports)
    assert not lonely
    assert set(ports) <= set(touched)


# GROUP CHOICES

def test_group_choices_follow_the_stage(stage, specification) -> None:
    pair, mirror = group_choices(stage, specification.design)
    m1, m2 = stage.device("M1P"), stage.device("M2P")
    assert (pair.width, pair.length, pair.fingers) == (m1.width, m1.length, m1.fingers)
    assert (mirror.width, mirror.length, mirror.fingers) == (m2.width, m2.length, m2.fingers)
    assert replace(pair, width=0, length=0, fingers=0) == replace(specification.design.input_pair, width=0, length=0,
                                                                  fingers=0)
    assert replace(mirror, width=0, length=0, fingers=0) == replace(specification.design.mirror, width=0, length=0,
                                                                    fingers=0)
    sized = replace(specification.design, input_pair=pair, mirror=mirror)
    assert groups.input_pair(sized).devices[0].width == m1.width
    assert groups.mirror(sized).devices[0].fingers == m2.fingers


@pytest.mark.parametrize("name, partner", [("M1N", "M1P"), ("M2N", "M2P"), ("M3N", "M3P")])
def test_unequal_group_members_refused(stage, specification, name, partner) -> None:
    devices = tuple(replace(device, width=device.width * 2) if device.name == name else device
                    for device in stage.devices)
    with pytest.raises(NetlistError, match=f"{name} is not drawn like {partner}"):
        netlist.sized_groups(replace(stage, devices=devices), specification.design)


def test_group_member_wired_otherwise_refused(stage, specification) -> None:
    devices = tuple(replace(device, bulk="VDD") if device.name == "M1P" else device for device in stage.devices)
    with pytest.raises(NetlistError, match="M1P of the stage is not connected as in pga2_input_pair"):
        stage_netlist(replace(stage, devices=devices), ORIGIN, design=specification.design)


def test_repeated_name_refused(stage, specification) -> None:
    repeated = replace(stage.device("MB1"), name="MB0")
    with pytest.raises(NetlistError, match=r"\['XMB0'\] are used more than once"):
        stage_netlist(replace(stage, devices=stage.devices + (repeated,)), ORIGIN, design=specification.design)


@pytest.mark.parametrize("count", [0, -1, 2.0])
@pytest.mark.parametrize("field, message", [("units", "units"), ("strips", "strips in a unit")])
def test_resistor_without_units_refused(stage, specification, count, field: str, message: str) -> None:
    first = stage.resistors.resistors[0]
    resistors = replace(stage.resistors, resistors=(replace(first, **{field: count}), *stage.resistors.resistors[1:]))
    with pytest.raises(NetlistError, match=f"{first.name} must have one or more {message}, not {count!r}"):
        stage_netlist(replace(stage, resistors=resistors), ORIGIN, design=specification.design)


# GAIN PARTITION

def ends(lines: dict[str, list[str]], resistor) -> tuple[str, str]:
    return lines[units(resistor)[0][0]][1], lines[units(resistor)[-1][0]][2]


def test_source_branches_and_their_switches(text, stage) -> None:
    lines = {words[0]: words for words in cells(text)["pga2"][1]}
    array = stage.resistors
    by_name = {resistor.name: resistor for resistor in array.resistors}
    for branch in array.branches:
        users = tuple(gain for gain, used in zip(sizing.GAINS, array.code_branches) if used == branch)
        switched = len(users) < len(sizing.GAINS)
        inner = f"B{branch}N" if switched else f"B{branch}P"
        assert ends(lines, by_name[f"RS{branch}P"]) == ("SP", f"B{branch}P")
        assert ends(lines, by_name[f"RS{branch}N"]) == ("SN", inner)
        switches = [device for device in stage.devices if device.name.startswith(f"MSR{branch}")
                    and device.name[len(f"MSR{branch}"):] in ("", "Q")]
        if not switched:
            assert switches == []
            continue
        assert switches and all(device.on == users == (branch,) for device in switches)
        for device in switches:
            words = lines[f"X{device.name}"]
            gate, bulk = (f"SEL{branch}", "VSS") if device.model == sizing.NFET else (f"SELB{branch}", f"B{branch}P")
            assert words[1:5] == [f"B{branch}P", gate, f"B{branch}N", bulk]


@pytest.mark.parametrize("gain", sizing.GAINS)
def test_degeneration_capacitor_by_hand(text, stage, gain) -> None:
    """Review finding RV4: each plate of a CS branch is the half-circuit CS, so S+ to S- sees CS/2."""
    lines = {words[0]: words for words in cells(text)["pga2"][1]}
    plates = []
    for side in "PN":
        words = lines[f"XCS{gain}{side}"]
        assert words[1:4] == [f"S{side}", f"C{gain}{side}", f"{KIT_PREFIX}cap_mim_m3_1"]
        width, length = (float(word.split("=")[1]) for word in words[4:6])
        plates.append(2e-15 * width * length + 0.04e-15 * 2 * (width + length))
    # Each plate has its own switch to the centre of the code's RS branch, well on the centre, and a keeper of
    # the switches' kind to its own S, well on S, that conducts while the code is off.
    branch = stage.resistors.branch(gain)
    shared = sum(code == branch for code in stage.resistors.code_branches) == len(sizing.GAINS)
    for side in "PN":
        centre = f"B{branch}P" if shared else f"B{branch}{side}"
        switch, keeper = lines[f"XMSC{gain}{side}"], lines[f"XMSK{gain}{side}"]
        device = stage.device(f"MSC{gain}{side}")
        gate, bulk = (f"SEL{gain}", "VSS") if device.model == sizing.NFET else (f"SELB{gain}", centre)
        assert switch[1:5] == [f"C{gain}{side}", gate, centre, bulk]
        gate, bulk = (f"SELB{gain}", "VSS") if device.model == sizing.NFET else (f"SEL{gain}", f"S{side}")
        assert keeper[1:5] == [f"C{gain}{side}", gate, f"S{side}", bulk]
    assert f"XMSC{gain}" not in lines

    half_circuit = stage.capacitors.farads[sizing.GAINS.index(gain)]
    assert plates[0] == pytest.approx(half_circuit, rel=1e-9)
    assert plates[1] == pytest.approx(half_circuit, rel=1e-9)
    assert plates[0] * plates[1] / (plates[0] + plates[1]) == pytest.approx(half_circuit / 2, rel=1e-9)

    # The zero 1/(2 pi RS CS) on the output pole RL CL, scaled: CS = scale RL/RS CL.
    array = stage.resistors
    load = array.load_units[array.taps.index(array.tap(gain))]
    ratio = load / array.source_units[array.branches.index(array.branch(gain))]
    wanted = stage.choice.capacitance_scale[sizing.GAINS.index(gain)] * ratio * stage.load_estimate
    assert half_circuit == pytest.approx(wanted, rel=0.02)
