import numpy as np
import pytest

from mosaic_gain import model, search

from conftest import typical_choice

CODE = 10  # dB
CORNER = "tt_27"


@pytest.fixture(scope="module")
def typical_at_corner(sizing_inputs):
    specification, table_set, facts = sizing_inputs
    stage = search.settle(typical_choice(specification.design), table_set, facts, specification.limits.corners)
    return stage, model.operating(stage, table_set, facts, specification.limits.corner(CORNER)), facts


def test_gain_against_hand_formula(typical_at_corner) -> None:
    stage, op, facts = typical_at_corner
    predicted = model.differential_gain(model.circuit(stage, op, CODE, CODE), np.array([model.GAIN_MHZ * 1e6]))[0]

    # DEVICE FIGURES
    m1, m2, m3, sink, load = (op.points[name] for name in ("M1P", "M2P", "M3P", "MI2P", "MLP"))
    degeneration = op.resistance["RDEGP"]

    # RD
    # Only the drains of M1 and MI2 load D in the model; the gates of M2 and M3 add capacitance alone.
    sink_resistance = (1 + (sink.gm + sink.gmb) * degeneration) / sink.gds + degeneration
    rd = 1 / (m1.gds + 1 / sink_resistance)
    boost = 1 / (m1.gm * m2.gm * rd)

    # RS AND RL
    # The code's RS branch is RS, switch, RS between S+ and S-, so each half takes half the switch. The switch
    # conducts as the kit facts measured it at the level of S, per finger of each of its devices.
    branch = stage.resistors.branch(CODE)
    half = next(resistor for resistor in stage.resistors.resistors if resistor.name == f"RS{branch}P")
    switches = [device for device in stage.devices if device.name in (f"MSR{branch}", f"MSR{branch}Q")]
    # A branch that every code shares has no switch.
    shared = stage.resistors.code_branches.count(branch) == len(stage.resistors.code_branches)
    assert bool(switches) is not shared and all(CODE in device.on for device in switches)
    switch = 1 / sum(facts.switch(CORNER, device.model).at(op.voltages["SP"], device.fingers)
                     for device in switches) if switches else 0.0
    rs = half.units * facts.resistance(CORNER, half.width, half.length) / half.strips + switch / 2
    rl = model.load_ohms(stage, op, CODE) + model.switch_ohms(stage, op, CODE)

    # HAND GAIN
    # RL/(RS + 1/(gm1 gm2 rD)) alone sits 17% above the model. The closed load switch is in series with RL, the
    # output resistance of M3 and ML is in parallel with it, M3 copies M2's signal current by gm3/gm2, since its
    # VDS is not M2's, and the output conductances of MI1 and M2 on S draw signal current that M2 absorbs as
    # well. With these four the hand figure comes within 1% of the model.
    output = 1 / (m3.gds + load.gds)
    copy = m3.gm / m2.gm
    at_source = 1 / (1 / rs + op.points["MI1P"].gds + m2.gds)
    hand = copy * (1 / (1 / rl + 1 / output)) / (at_source + boost)
    print(f"gain at {CODE} dB, {CORNER}, {model.GAIN_MHZ:g} MHz: model {abs(predicted):.4f}, hand {hand:.4f} "
          f"(RS {rs:.1f} Ohm with {switch / 2:.1f} Ohm of switch, {at_source:.1f} Ohm with MI1 and M2 across it, "
          f"1/(gm1 gm2 rD) {boost:.1f} Ohm, rD {rd / 1e3:.1f} kOhm, RL {rl:.1f} Ohm, "
          f"ro3 || roL {output / 1e3:.1f} kOhm, gm3/gm2 {copy:.4f})")
    assert predicted.real > 0
    assert abs(predicted) == pytest.approx(hand, rel=0.02)
