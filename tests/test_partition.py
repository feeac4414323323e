import math
from dataclasses import replace
from pathlib import Path

import pytest

from mosaic_gain import sizing, tables
from mosaic_gain.kitfacts import SwitchFacts
from mosaic_gain.sizing import GAINS, NFET, PFET, SizingError
from mosaic_gain.spec import load_specification

from conftest import RoundPassives

ROOT = Path(__file__).resolve().parents[1]
CHOICE = sizing.Choice(rs=1000, input_current=32e-6, mirror_current=16e-6, input_length=1.5, input_area=300,
                       mirror_gm_id=18, mirror_length=1.0, source_length=2.0, sink_length=2.0, source_gm_id=10,
                       pair_gm_id=14, diode_gm_id=16, load_length=0.5, bias_current=2.5e-6, replica_input=1.5e-6,
                       replica_mirror=1.5e-6, tail=4e-6, follower=4e-6, headroom=0.35, degeneration=0.15,
                       capacitance_scale=(0.5,) * 5)
REFERENCE = {"load_taps": GAINS, "source_branches": (18,) * 5}
SWITCHED = {"load_taps": (18,) * 5, "source_branches": GAINS}

# FOLDED TERMS OF THE HAND COUNT
LEVELS = {"tt_27": 0.9, "ss_m40": 0.95}  # V, S
ZS = 40.0  # Ohm
OUTPUT = 120e3  # Ohm, M3 and ML
LOAD_SWITCHES = (90.0, 60.0, 40.0, 25.0, 0.0)  # Ohm, per gain of the reference partition; the innermost tap has none
CORRECTION = (1.01, 1.02, 0.99, 1.0, 1.005)


class Facts(RoundPassives):
    """Switches whose conductance per finger is set per corner and model and is the same at every level."""

    def __init__(self, conductance: dict[tuple[str, str], float] | None = None):
        self.conductance = conductance or {(corner, model): value for corner in LEVELS
                                           for model, value in ((NFET, 4e-4), (PFET, 1e-4))}

    @property
    def corners(self):
        return tuple(dict.fromkeys(corner for corner, _ in self.conductance))

    def switch(self, corner, model):
        value = self.conductance[(corner, model)]
        return SwitchFacts(corner, model, sizing.LONGEST_FINGER[model], sizing.SWITCH_LENGTH[model], (0.2, 1.3),
                           (value, value), (0.5, 0.5))


@pytest.fixture(scope="module")
def table_set():
    specification = load_specification(ROOT / "designs" / "pga2.toml")
    return tables.load(specification.design, specification.limits, ROOT / "build" / "tables")


def load_switches(partition: dict) -> tuple[float, ...]:
    return LOAD_SWITCHES if partition is REFERENCE else (0.0,) * len(GAINS)


def built(table_set, partition: dict, **changes):
    return sizing.build(replace(CHOICE, **partition, **changes), table_set, Facts(), zs=ZS, output_resistance=OUTPUT,
                        switch_resistance=load_switches(partition), correction=CORRECTION, levels=LEVELS)


# PARTITION
@pytest.mark.parametrize("partition", [REFERENCE, SWITCHED, {"load_taps": (2, 6, 10, 18, 18),
                                                              "source_branches": (2, 6, 10, 14, 18)}],
                         ids=["reference", "switched", "mixed"])
def test_valid_partitions_accepted(partition: dict) -> None:
    taps, branches = sizing.partition(replace(CHOICE, **partition))
    assert (taps, branches) == (tuple(partition["load_taps"]), tuple(partition["source_branches"]))


def test_default_partition_is_the_reference() -> None:
    assert sizing.partition(CHOICE) == (REFERENCE["load_taps"], REFERENCE["source_branches"])


@pytest.mark.parametrize("changes, message", [
    ({"load_taps": (18, 18, 18, 18)},
     r"load_taps takes one gain of 2, 6, 10, 14, 18 dB per code, not \(18, 18, 18, 18\)"),
    ({"source_branches": (2, 6, 10, 14, 18, 18)}, "source_branches takes one gain of 2, 6, 10, 14, 18 dB per code"),
    ({"source_branches": (2, 6, 12, 14, 18)}, r"source_branches takes one gain .* not \(2, 6, 12, 14, 18\)"),
    ({"load_taps": (18, 18, 18, 18, 20)}, "load_taps takes one gain"),
    ({"load_taps": [18, 18, 18, 18, 18]}, "load_taps takes one gain"),
    ({"source_branches": (2, 6, 10, 14, True)}, "source_branches takes one gain"),
    ({"source_branches": (2, 6, 10, 14, 14)}, r"the 18 dB code must use the branch of RS as chosen \(18\), not 14"),
    ({"load_taps": (18,) * 5, "source_branches": (6, 6, 10, 14, 18)},
     "branch 6 is used by the 2, 6 dB codes; a switched branch serves only the code of its own gain"),
    ({"load_taps": (18,) * 5, "source_branches": (2, 18, 18, 18, 18)},
     "branch 18 is used by the 6, 10, 14, 18 dB codes"),
    ({"load_taps": (18,) * 5, "source_branches": (6, 2, 10, 14, 18)},
     "branch 6 is used by the 2 dB codes|branch 2 is used by the 6 dB codes"),
    ({"load_taps": (2, 2, 10, 14, 18)}, "tap 2 is used by the 2, 6 dB codes; a switched tap serves only the code"),
    ({"load_taps": (6, 2, 10, 14, 18)}, "tap 6 is used by the 2 dB codes|tap 2 is used by the 6 dB codes"),
], ids=["short taps", "long branches", "12 dB branch", "20 dB tap", "list", "bool", "18 dB off its branch",
        "branch of two codes", "branch of four codes", "branch of another code", "tap of two codes",
        "tap of another code"])
def test_bad_partition_refused(changes: dict, message: str) -> None:
    with pytest.raises(SizingError, match=message):
        sizing.partition(replace(CHOICE, **changes))


# ROUNDING AGAINST A HAND COUNT
# Each code's gain is RL(tap) in parallel with the output resistance, over RS(branch), half the RS switch at the
# design corner and Zs, against its target 10^(g/20) times the correction. Facts' numbers are written out here.
def hand_rounding(stage, partition: dict) -> list[float]:
    array = stage.resistors
    unit = (40.0 + 2000.0 * array.length / array.width) / array.strips
    errors = []
    for position, gain in enumerate(GAINS):
        tap, branch = array.tap(gain), array.branch(gain)
        rl = array.load_units[array.taps.index(tap)] * unit + load_switches(partition)[position]
        output = 1 / (1 / rl + 1 / OUTPUT)
        switch = [device for device in stage.devices if device.name in (f"MSR{branch}", f"MSR{branch}Q")]
        per_finger = {NFET: 4e-4, PFET: 1e-4}
        ron = 1 / sum(per_finger[device.model] * device.fingers for device in switch) if switch else 0.0
        rs = array.source_units[array.branches.index(branch)] * unit + ron / 2 + ZS
        errors.append(20 * math.log10(output / rs / (10 ** (gain / 20) * CORRECTION[position])))
    return errors


@pytest.mark.parametrize("partition", [REFERENCE, SWITCHED], ids=["reference", "switched"])
def test_rounding_against_hand_count(table_set, partition: dict) -> None:
    stage = built(table_set, partition)
    array = stage.resistors
    switched = [device for device in stage.devices if device.name.startswith("MSR")]
    assert bool(switched) == (partition is SWITCHED)
    print(f"unit {array.ohms:.1f} Ohm ({array.strips} strips of {array.length:g} um), RS units {array.source_units}, "
          f"RL units {array.load_units}, rounding {[round(value, 4) for value in array.rounding]} dB")

    assert array.rounding == pytest.approx(hand_rounding(stage, partition), abs=1e-6)
    assert all(abs(value) <= sizing.ROUNDING_LIMIT for value in array.rounding)
    assert sizing.ROUNDING_LIMIT == 0.2


def test_rounding_beyond_limit_refused(table_set) -> None:
    # Under about 214 Ohm a single strip is shorter than the kit allows, so RS of 150 Ohm takes two units of three
    # strips, and the 14 dB branch must then be three units, about 0.5 dB off.
    with pytest.raises(SizingError, match=r"no unit of res_xhigh_po rounds every code within 0.2 dB with RS within "
                                          r"5% of 150 Ohm; the best leaves 0\.\d\d dB"):
        built(table_set, SWITCHED, rs=150.0)


# SWITCH TYPE
def facts_with(nfet: tuple[float, float], pfet: tuple[float, float]) -> Facts:
    """Conductance per finger at tt_27 and at ss_m40 of each model."""
    return Facts({(corner, model): values[index] for index, corner in enumerate(LEVELS)
                  for model, values in ((NFET, nfet), (PFET, pfet))})


# One finger of the nfet has 2.5 x 0.15 um of gate and of the pfet 6 x 0.35 um, so the pfet's worst conductance
# must be 5.6 times the nfet's for an equal figure. A transmission gate never wins where both devices are worst
# at the same corner.
EVEN = 2.1 / 0.375


@pytest.mark.parametrize("ratio, chosen", [(EVEN * 1.02, "pfet"), (EVEN / 1.02, "nfet")])
@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_switch_type_of_least_figure(ratio: float, chosen: str, reverse: bool) -> None:
    # Both are worst at ss_m40, where the pfet conducts ratio times what the nfet does.
    facts = facts_with(nfet=(3e-4, 1e-4), pfet=(ratio * 1e-4 * 2, ratio * 1e-4))
    levels = dict(reversed(LEVELS.items())) if reverse else LEVELS
    units = {kind: sizing.switch_unit(facts, kind, levels) for kind in sizing.SWITCH_TYPES}
    assert {unit.corner for unit in units.values()} == {"ss_m40"}
    assert units["nfet"].worst == pytest.approx(1e4)
    assert units["nfet"].typical == pytest.approx(1 / 3e-4)
    assert units["pfet"].typical == pytest.approx(1 / (ratio * 2e-4))
    assert units["transmission"].area == pytest.approx(2.5 * 0.15 + 6 * 0.35)
    assert sizing.choose_switch(facts, levels) == chosen


@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_transmission_gate_where_each_device_fails_a_corner(reverse: bool) -> None:
    facts = facts_with(nfet=(1e-6, 1e-4), pfet=(1e-4, 1e-6))
    levels = dict(reversed(LEVELS.items())) if reverse else LEVELS
    assert sizing.choose_switch(facts, levels) == "transmission"


def test_switch_needs_the_design_corner() -> None:
    with pytest.raises(SizingError, match="the switches need the level of S at tt_27"):
        sizing.switch_unit(Facts(), "nfet", {"ss_m40": 0.9})
    with pytest.raises(SizingError, match="switch type 'cmos' is not one of nfet, pfet, transmission"):
        sizing.switch_unit(Facts(), "cmos", LEVELS)
