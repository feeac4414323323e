import math
from dataclasses import replace

import numpy as np
import pytest

from mosaic_gain import model, search, sizing
from mosaic_gain.model import Figure, ModelError, Worst
from mosaic_gain.tables import BOLTZMANN, KELVIN

from conftest import typical_choice


@pytest.fixture(scope="module")
def typical(sizing_inputs):
    specification, table_set, facts = sizing_inputs
    corners = specification.limits.corners
    # The switched partition, whatever the design file keeps, so that every code has a branch and a switch.
    choice = replace(typical_choice(specification.design), load_taps=(sizing.GAINS[-1],) * len(sizing.GAINS),
                     source_branches=sizing.GAINS)
    stage = search.settle(choice, table_set, facts, corners)
    operating = {name: model.operating(stage, table_set, facts, specification.limits.corner(name))
                 for name in ("tt_27", "ss_125")}
    return stage, operating, facts


def with_point(op: model.Operating, name: str, **changes) -> model.Operating:
    return replace(op, points={**op.points, name: replace(op.points[name], **changes)})


def with_margin(op: model.Operating, name: str, margin: float) -> model.Operating:
    return with_point(op, name, vds=op.points[name].vdsat + margin)


def with_boost(stage, op: model.Operating, share: float, gain: int = sizing.GAINS[-1]) -> model.Operating:
    """M1P and M2P set so that 1/(gm1 gm2 ro1) is share times RS/10 of a code, half its switch included."""
    gm1, gm2 = 400e-6, 250e-6
    term = share * model.source_ohms(stage, op, gain) * model.BOOST_SHARE
    op = with_point(op, "M2P", gm=gm2)
    return with_point(op, "M1P", gm=gm1, gds=term * gm1 * gm2)


SWING = model.input_swing()  # V, lost by M1 and MI1 at the lowest code


# BANDWIDTH, PEAKING AND FLATNESS
def single_pole(pole: float) -> tuple[np.ndarray, np.ndarray]:
    hertz = model.frequencies()
    return hertz, 1 / (1 + 1j * hertz / pole)


def test_bandwidth_of_single_pole() -> None:
    hertz, gain = single_pole(60e6)
    assert model.bandwidth(hertz, gain) == pytest.approx(60e6, rel=0.01)


def test_bandwidth_of_flat_gain_is_refused() -> None:
    hertz = model.frequencies()
    with pytest.raises(ModelError, match="stays within 3 dB"):
        model.bandwidth(hertz, np.ones(len(hertz), dtype=complex))


def test_bandwidth_without_reference_point_is_refused() -> None:
    hertz = model.frequencies()
    hertz = hertz[abs(hertz - 1e6) > 1e4]
    with pytest.raises(ModelError, match="no point at 1 MHz"):
        model.bandwidth(hertz, 1 / (1 + 1j * hertz / 60e6))


def test_peaking_of_falling_response_is_zero() -> None:
    assert model.peaking(*single_pole(60e6)) == pytest.approx(0, abs=1e-9)


def test_peaking_of_second_order_response() -> None:
    hertz = model.frequencies()
    s, natural, quality = 2j * math.pi * hertz, 2 * math.pi * 100e6, 1.0
    gain = natural ** 2 / (s ** 2 + s * natural / quality + natural ** 2)
    analytic = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    assert analytic == pytest.approx(1.25, abs=0.01)
    assert model.peaking(hertz, gain) == pytest.approx(analytic, abs=0.05)


def test_flatness_at_band_edge() -> None:
    expected = -10 * math.log10(1 + (12.33 / 51) ** 2)
    assert model.flatness(*single_pole(51e6), 12.33e6) == pytest.approx(expected, abs=0.01)


def test_flatness_past_sweep_is_refused() -> None:
    with pytest.raises(ModelError):
        model.flatness(*single_pole(51e6), 5e9)


@pytest.mark.parametrize("measure", [
    pytest.param(model.bandwidth, id="bandwidth"),
    pytest.param(model.peaking, id="peaking"),
    pytest.param(lambda hertz, gain: model.flatness(hertz, gain, 12.33e6), id="flatness"),
])
def test_response_with_nan_is_refused(measure) -> None:
    hertz, gain = single_pole(60e6)
    gain[100] = np.nan
    with pytest.raises(ModelError):
        measure(hertz, gain)


# PHASE MARGIN
def two_pole_margin(dc: float, first: float, second: float) -> float:
    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def two_pole(dc: float, first: float, second: float) -> tuple[np.ndarray, np.ndarray]:
    hertz = model.frequencies()
    return hertz, dc / ((1 + 1j * hertz / first) * (1 + 1j * hertz / second))


@pytest.mark.parametrize("second", [650e6, 700e6, 750e6])
def test_phase_margin_of_two_poles(second: float) -> None:
    expected = two_pole_margin(1000, 1e6, second)
    assert 43 < expected < 47
    assert model.phase_margin(*two_pole(1000, 1e6, second)) == pytest.approx(expected, abs=0.5)


def test_phase_margin_cases_straddle_45_degrees() -> None:
    margins = [two_pole_margin(1000, 1e6, second) for second in (650e6, 700e6, 750e6)]
    assert margins[0] < 45 < margins[2]


def shaped(levels: list[tuple[float, float]], phases: list[tuple[float, float]]) -> tuple[np.ndarray, np.ndarray]:
    """Return ratio from (log10 f, dB) and (log10 f, deg) corner points."""
    hertz = model.frequencies()
    logs = np.log10(hertz)
    level = np.interp(logs, *zip(*levels))
    phase = np.interp(logs, *zip(*phases))
    return hertz, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def two_crossings(first: float, second: float) -> tuple[np.ndarray, np.ndarray]:
    levels = [(5, 20), (6.8, 20), (7.2, -6), (7.6, -6), (8.0, 6), (8.4, 6), (8.8, -20), (9.5, -20)]
    phases = [(5, 0), (6.0, 0), (6.6, first), (7.4, first), (8.2, second), (9.5, second)]
    return shaped(levels, phases)


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_phase_margin_takes_least_crossing(first: float, second: float) -> None:
    assert model.phase_margin(*two_crossings(first, second)) == pytest.approx(30, abs=0.5)


def test_phase_margin_of_positive_feedback_is_refused() -> None:
    hertz, ratio = two_pole(-1000, 1e6, 700e6)
    with pytest.raises(ModelError, match="positively"):
        model.phase_margin(hertz, ratio)


def test_phase_margin_without_crossing_is_refused() -> None:
    hertz = model.frequencies()
    with pytest.raises(ModelError, match="stays above one"):
        model.phase_margin(hertz, 1e7 / (1 + 1j * hertz / 1e6))


def test_phase_margin_below_one_at_dc_is_refused() -> None:
    with pytest.raises(ModelError, match="below one"):
        model.phase_margin(*two_pole(0.5, 1e6, 700e6))


def test_phase_margin_with_nan_is_refused() -> None:
    hertz, ratio = two_pole(1000, 1e6, 700e6)
    ratio[50] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        model.phase_margin(hertz, ratio)


def test_phase_margin_above_one_at_sweep_end_is_refused() -> None:
    levels = [(5, 20), (6.8, 20), (7.2, -6), (7.6, -6), (8.0, 6), (9.5, 6)]
    phases = [(5, 0), (6.0, 0), (6.6, -120), (9.5, -120)]
    with pytest.raises(ModelError):
        model.phase_margin(*shaped(levels, phases))


# WORST FIGURES
@pytest.mark.parametrize("row, worse, better", [
    ("bandwidth", 40.0, 60.0),
    ("pm_local", 44.0, 46.0),
    ("noise", 16.0, 14.0),
    ("peaking", 1.1, 0.9),
    ("gain_error", -0.5, 0.3),
    ("band_flatness", 0.3, -0.2),
])
def test_worst_figure_in_both_orders(row: str, worse: float, better: float) -> None:
    bad, good = Figure(row, worse, "ss_125", "18/18"), Figure(row, better, "tt_27", "2/2")
    sense = model.SENSE[row]
    assert bad.worse(good, sense) and not good.worse(bad, sense)
    for order in ((bad, good), (good, bad)):
        worst = Worst()
        for figure in order:
            worst.offer(figure)
        assert worst.figures[row] is bad


def test_first_figure_is_taken() -> None:
    worst = Worst()
    worst.offer(Figure("noise", 14.0, "tt_27", "18/18"))
    assert worst.figures["noise"].value == 14.0


def test_figure_that_is_not_a_number_is_refused() -> None:
    for order in ((math.nan, 40.0), (40.0, math.nan)):
        worst = Worst()
        with pytest.raises(ModelError):
            for value in order:
                worst.offer(Figure("bandwidth", value, "tt_27", "18/18"))


# REFUSALS
def test_typical_point_is_accepted(typical) -> None:
    stage, operating, _ = typical
    assert model.refusals(stage, list(operating.values())) == []


def test_input_swing_is_that_of_the_lowest_code() -> None:
    assert SWING == pytest.approx(0.3 / 4 / 10 ** (2 / 20))
    assert model.input_swing(18) == pytest.approx(0.3 / 4 / 10 ** (18 / 20))


@pytest.mark.parametrize("name", ["M1P", "MI1N"])
def test_saturation_margin_less_swing_just_under_limit_is_refused(typical, name: str) -> None:
    stage, operating, _ = typical
    reasons = model.refusals(stage, [with_margin(operating["tt_27"], name, 0.099 + SWING)])
    print(*reasons, sep="\n")
    assert len(reasons) == 1
    assert reasons[0].startswith(f"saturation margin of {name} at tt_27 is 99 mV")
    assert "less 60 mV of swing at S" in reasons[0]


@pytest.mark.parametrize("name", ["M1P", "MI1N"])
def test_saturation_margin_less_swing_just_over_limit_is_accepted(typical, name: str) -> None:
    stage, operating, _ = typical
    assert model.refusals(stage, [with_margin(operating["tt_27"], name, 0.101 + SWING)]) == []


def test_saturation_margin_of_device_without_swing(typical) -> None:
    stage, operating, _ = typical
    reasons = model.refusals(stage, [with_margin(operating["tt_27"], "M2P", 0.099)])
    assert len(reasons) == 1
    assert reasons[0].startswith("saturation margin of M2P at tt_27 is 99 mV")
    assert "swing" not in reasons[0]
    assert model.refusals(stage, [with_margin(operating["tt_27"], "M2P", 0.101)]) == []


def test_boost_term_just_over_limit_is_refused(typical) -> None:
    stage, operating, _ = typical
    op = with_boost(stage, operating["tt_27"], 1.01)
    term = model.boost(stage, op).term
    rs = op.resistance["RS18P"] + model.source_switch_ohms(stage, op, 18) / 2
    assert term == pytest.approx(1.01 * rs / 10)
    reasons = model.refusals(stage, [op])
    print(*reasons, sep="\n")
    assert len(reasons) == 1
    assert reasons[0].startswith(f"gm-boost term 1/(gm1 gm2 ro1) at tt_27, 18 dB, is {term:.0f} Ohm, "
                                 f"over RS/10 = {rs / 10:.0f} Ohm")


def test_boost_term_just_under_limit_is_accepted(typical) -> None:
    stage, operating, _ = typical
    assert model.refusals(stage, [with_boost(stage, operating["tt_27"], 0.99)]) == []


def test_boost_limit_counts_half_the_switch(typical) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    switch = model.source_switch_ohms(stage, op, 18)
    assert switch > 0
    # Just past RS/10 of the resistor alone, but under it once half the switch is added
    share = 1.005 * op.resistance["RS18P"] / model.source_ohms(stage, op, 18)
    assert share < 0.995
    assert model.refusals(stage, [with_boost(stage, op, share)]) == []


def test_boost_term_is_held_at_every_code(typical) -> None:
    stage, operating, _ = typical
    op = with_boost(stage, operating["tt_27"], 1.01, gain=14)
    reasons = model.refusals(stage, [op])
    print(*reasons, sep="\n")
    assert [reason.split(" is ")[0] for reason in reasons] == ["gm-boost term 1/(gm1 gm2 ro1) at tt_27, 18 dB,",
                                                                "gm-boost term 1/(gm1 gm2 ro1) at tt_27, 14 dB,"]


@pytest.mark.parametrize("margins, worst", [((0.05, 0.08), "tt_27"), ((0.08, 0.05), "ss_125")])
@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_least_saturation_margin_comes_first(typical, margins, worst: str, reverse: bool) -> None:
    stage, operating, _ = typical
    points = [with_margin(operating[name], "M1P", margin + SWING) for name, margin in zip(("tt_27", "ss_125"), margins)]
    reasons = model.refusals(stage, points[::-1] if reverse else points)
    assert len(reasons) == 2
    assert reasons[0].startswith(f"saturation margin of M1P at {worst} is 50 mV")
    assert reasons[1].startswith("saturation margin of M1P at " + ({"tt_27", "ss_125"} - {worst}).pop() + " is 80 mV")


@pytest.mark.parametrize("shares, worst", [((1.3, 1.1), "tt_27"), ((1.1, 1.3), "ss_125")])
@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_largest_boost_term_comes_first(typical, shares, worst: str, reverse: bool) -> None:
    stage, operating, _ = typical
    points = [with_boost(stage, operating[name], share) for name, share in zip(("tt_27", "ss_125"), shares)]
    reasons = model.refusals(stage, points[::-1] if reverse else points)
    assert len(reasons) == 2
    assert reasons[0].startswith(f"gm-boost term 1/(gm1 gm2 ro1) at {worst}, 18 dB,")


# SWITCHES AND THE LEVEL OF S
def with_drives(op: model.Operating, **drives: float) -> model.Operating:
    return replace(op, drives={**op.drives, **drives})


def test_switch_overdrive_just_under_limit_is_refused(typical) -> None:
    stage, operating, _ = typical
    reasons = model.refusals(stage, [with_drives(operating["tt_27"], MSR18=0.099)])
    assert reasons == ["switch MSR18 at tt_27 has 99 mV of overdrive, under 100 mV"]


def test_switch_overdrive_just_over_limit_is_accepted(typical) -> None:
    stage, operating, _ = typical
    assert model.refusals(stage, [with_drives(operating["tt_27"], MSR18=0.101)]) == []


def test_switch_without_measured_resistance_is_refused(typical) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    unmeasured = replace(op, drives={name: value for name, value in op.drives.items() if name != "MSC6P"})
    assert model.refusals(stage, [unmeasured]) == ["switch MSC6P at tt_27 has no measured on-resistance, under 100 mV"]


@pytest.mark.parametrize("better, kept", [(0.101, True), (0.099, False)])
def test_transmission_switch_is_held_by_its_better_device(typical, better: float, kept: bool) -> None:
    stage, operating, _ = typical
    switch = stage.device("MSR18")
    partner = replace(switch, name="MSR18Q", model=sizing.PFET if switch.model == sizing.NFET else sizing.NFET)
    paired = replace(stage, devices=stage.devices + (partner,))
    op = with_drives(operating["tt_27"], MSR18=0.05, MSR18Q=better)
    reasons = model.refusals(paired, [op])
    assert reasons == ([] if kept else ["switch MSR18 at tt_27 has 99 mV of overdrive, under 100 mV"])


@pytest.mark.parametrize("drives, worst", [((0.05, 0.08), "tt_27"), ((0.08, 0.05), "ss_125")])
@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_least_switch_overdrive_comes_first(typical, drives, worst: str, reverse: bool) -> None:
    stage, operating, _ = typical
    points = [with_drives(operating[name], MSR2=drive) for name, drive in zip(("tt_27", "ss_125"), drives)]
    reasons = model.refusals(stage, points[::-1] if reverse else points)
    assert len(reasons) == 2
    assert reasons[0] == f"switch MSR2 at {worst} has 50 mV of overdrive, under 100 mV"


def with_source(op: model.Operating, level: float) -> model.Operating:
    return replace(op, voltages={**op.voltages, "SP": level})


@pytest.mark.parametrize("offset", [model.SOURCE_TOLERANCE - 1e-3, -model.SOURCE_TOLERANCE + 1e-3])
def test_source_level_just_inside_tolerance_is_accepted(typical, offset: float) -> None:
    stage, operating, _ = typical
    target = stage.choice.source_level
    assert model.refusals(stage, [with_source(operating["tt_27"], target + offset)]) == []


@pytest.mark.parametrize("offset", [model.SOURCE_TOLERANCE + 1e-3, -model.SOURCE_TOLERANCE - 1e-3])
def test_source_level_just_outside_tolerance_is_refused(typical, offset: float) -> None:
    stage, operating, _ = typical
    target = stage.choice.source_level
    reasons = model.refusals(stage, [with_source(operating["tt_27"], target + offset)])
    assert reasons == [f"S at tt_27 is {target + offset:.3f} V, more than 250 mV from its target of {target:.3f} V"]


@pytest.mark.parametrize("offsets, worst", [((0.3, -0.27), "tt_27"), ((0.27, -0.3), "ss_125")])
@pytest.mark.parametrize("reverse", [False, True], ids=["tt first", "ss first"])
def test_farthest_source_level_comes_first(typical, offsets, worst: str, reverse: bool) -> None:
    stage, operating, _ = typical
    target = stage.choice.source_level
    points = [with_source(operating[name], target + offset) for name, offset in zip(("tt_27", "ss_125"), offsets)]
    reasons = model.refusals(stage, points[::-1] if reverse else points)
    assert len(reasons) == 2
    assert reasons[0].startswith(f"S at {worst} is ")


# HAND CHECKS AT THE TYPICAL CORNER
def low_frequency_gain(stage, op, gain: int) -> float:
    response = model.differential_gain(model.circuit(stage, op, gain), np.array([1e3]))[0]
    assert abs(response.imag) < 1e-3 * abs(response.real)
    return float(response.real)


def load(stage, op, gain: int) -> float:
    """RL of one half with its closed switch."""
    return model.load_ohms(stage, op, gain) + model.switch_ohms(stage, op, gain)


@pytest.mark.xfail(strict=True, reason="the model loads RL with the output resistance of M3 and ML (near "
                                       "110 kOhm at tt_27) and copies M2 into M3 by gm3/gm2 (near 0.92), which "
                                       "RL/(RS + Zs) leaves out, so every code, each on the 18 dB load, sits 13 to "
                                       "17% under it")
def test_gain_against_load_over_degeneration(typical) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    zs = model.boost(stage, op).zs
    ratios = {gain: low_frequency_gain(stage, op, gain) * (model.source_ohms(stage, op, gain) + zs)
              / load(stage, op, gain) for gain in sizing.GAINS}
    print(ratios)
    assert all(ratio == pytest.approx(1, rel=0.02) for ratio in ratios.values())


@pytest.mark.parametrize("gain", sizing.GAINS)
def test_gain_against_load_with_output_resistance(typical, gain: int) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    zs, rs = model.boost(stage, op).zs, model.source_ohms(stage, op, gain)
    output = op.points["M3P"].gds + op.points["MLP"].gds
    # M3 copies the signal current of M2 in the ratio of their gm, because its VDS is not M2's.
    copy = op.points["M3P"].gm / op.points["M2P"].gm
    # S follows the input, so the output conductances of MI1 and M2 on S draw signal current that M2 must also
    # absorb. Beside RS(2 dB) near 6.7 kOhm that is about 4%.
    at_source = op.points["MI1P"].gds + op.points["M2P"].gds
    expected = copy / (1 / load(stage, op, gain) + output) / (1 / (1 / rs + at_source) + zs)
    assert low_frequency_gain(stage, op, gain) == pytest.approx(expected, rel=0.02)


def test_noise_against_hand_formula(typical) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    net = model.circuit(stage, op, 18)
    density, _ = model.output_noise(net, 4e6)
    predicted = math.sqrt(density) / abs(model.differential_gain(net, np.array([4e6]))[0])

    thermal = 4 * BOLTZMANN * (op.temp + KELVIN)
    m1, m2, m3, mi1, mi2, ml = (op.points[name] for name in ("M1P", "M2P", "M3P", "MI1P", "MI2P", "MLP"))
    rs, rl = model.source_ohms(stage, op, 18), load(stage, op, 18)

    # MI2 as seen at D: its own noise and that of its resistor R, both divided down by its degeneration
    resistor = op.resistance["RDEGP"]
    feedback = mi2.gm * resistor
    sink = thermal * mi2.gamma * mi2.gm / (1 + feedback) ** 2 + thermal / resistor * (feedback / (1 + feedback)) ** 2

    hand = (thermal * 2 * rs + thermal * 2 * m1.gamma / m1.gm + 2 * sink * (1 / m1.gm + rs) ** 2
            + 2 * rs ** 2 * thermal * sum(point.gamma * point.gm for point in (mi1, m2, m3, ml))
            + thermal * 2 * rs ** 2 / rl)
    print(f"noise at 4 MHz, 18 dB: model {predicted * 1e9:.2f} nV/rtHz, hand {math.sqrt(hand) * 1e9:.2f} nV/rtHz")
    assert predicted == pytest.approx(math.sqrt(hand), rel=0.3)


def test_offset_against_hand_sum(typical) -> None:
    stage, operating, facts = typical
    op = operating["tt_27"]
    predicted = 3 * model.mismatch_sigma(stage, op, facts, 18)

    def threshold(name: str) -> float:
        device = stage.device(name)
        return facts.mismatch(device.model).avt / math.sqrt(device.width * device.length)

    # Threshold mismatch only, each half on its own, referred through RS or 1/gm1 + RS
    points, rs = op.points, model.source_ohms(stage, op, 18)
    sink = points["MI2P"]
    degeneration = 1 + sink.gm * op.resistance["RDEGP"]
    sigmas = {
        "M1": threshold("M1P"),
        "M2": points["M2P"].gm * threshold("M2P") * rs,
        "M3": points["M3P"].gm * threshold("M3P") * rs,
        "MI1": points["MI1P"].gm * threshold("MI1P") * rs,
        "MI2": sink.gm * threshold("MI2P") / degeneration * (1 / points["M1P"].gm + rs),
        "ML": points["MLP"].gm * threshold("MLP") * rs,
    }
    hand = 3 * math.sqrt(2) * math.sqrt(sum(sigma ** 2 for sigma in sigmas.values()))
    print(f"offset 3 sigma: model {predicted * 1e3:.2f} mV, hand {hand * 1e3:.2f} mV")
    assert predicted == pytest.approx(hand, rel=0.3)


def test_supply_current_is_sum_of_branches(typical) -> None:
    stage, operating, _ = typical
    op = operating["tt_27"]
    biased = [device for device in stage.devices if device.kind != "switch"]
    assert all(device.name in op.points for device in biased)
    fed = sum(op.points[device.name].current for device in biased if device.source == "VDD")
    assert op.supply == pytest.approx(fed + stage.choice.reference, rel=1e-12)

    # Every branch ends in an nfet at VSS, directly or through its degeneration resistor
    sunk = sum(op.points[device.name].current for device in biased
               if device.model == sizing.NFET and (device.source == "VSS" or device.source.startswith("SINK")))
    # The mirror currents come from iterations that stop within about 1e-8 of each other.
    assert op.supply == pytest.approx(sunk, rel=1e-6)


def test_narrowed_switch_takes_the_measured_conductance_by_width(typical) -> None:
    """A CS switch narrowed below one measured finger conducts in proportion to its width, and one of whole
    fingers as that many fingers; both at the level of S, where the centre that carries their wells sits."""
    stage, operating, facts = typical
    op = operating["tt_27"]
    narrowed = [item for item in stage.devices if item.name.startswith("MSC") and item.fingers == 1
                and item.width < sizing.LONGEST_FINGER[item.model]]
    whole = [item for item in stage.devices if item.name.startswith("MSC") and item.fingers > 1]
    assert narrowed and whole, "the typical stage lacks a narrowed or a whole-finger CS switch"
    for item in narrowed + whole:
        measured = facts.switch("tt_27", item.model)
        conductance = measured.at(op.voltages[item.source]) * item.width / measured.finger
        assert op.switches[(item.name, True)].gds == pytest.approx(conductance, rel=1e-12)
        assert op.drives[item.name] == pytest.approx(measured.drive(op.voltages[item.source]), rel=1e-12)
    for item in whole:
        assert item.width == pytest.approx(item.fingers * measured.finger)
