import math

import numpy as np
import pytest

from mosaic_gain import model, search
from mosaic_gain.model import Circuit
from mosaic_gain.tables import BOLTZMANN

HERTZ = np.array([1e3, 1e6, 1e8])


# SMALL CIRCUITS
def divider() -> Circuit:
    """OUTP and OUTN each a divider from INP and INN: 1 kOhm down to 3 kOhm, 1 pF across the lower one. The
    drive rows hold the conductance to each input, as the builder writes them."""
    conductance = np.diag([1e-3 + 1 / 3e3, 1e-3 + 1 / 3e3])
    capacitance = np.diag([1e-12, 1e-12])
    drive = {"INP": np.array([[1e-3, 0.0], [0.0, 0.0]]), "INN": np.array([[0.0, 1e-3], [0.0, 0.0]])}
    noise = [("R3", "OUTP", "VSS", 4 * BOLTZMANN * 300 / 3e3)]
    return Circuit({"OUTP": 0, "OUTN": 1}, conductance, capacitance, drive, noise)


def test_divider_gain_against_hand() -> None:
    net = divider()
    gain = model.differential_gain(net, HERTZ)
    pole = (1e-3 + 1 / 3e3) / (2 * math.pi * 1e-12)
    expected = 0.75 / (1 + 1j * HERTZ / pole)

    assert gain == pytest.approx(expected, rel=1e-9)


def test_resistor_noise_against_hand() -> None:
    net = divider()
    density, shares = model.output_noise(net, 1e3)
    # 4kT/R into the 1k || 3k node, seen at OUTP alone.
    expected = 4 * BOLTZMANN * 300 / 3e3 * 750.0 ** 2

    assert density == pytest.approx(expected, rel=1e-6)
    assert shares == {"R3": pytest.approx(expected, rel=1e-6)}


def two_pole_loop(gm_a: float, gm_b: float, sign: float, gate: float) -> Circuit:
    """The gate side A_BREAK drives a current gm_a v(A_BREAK) into B, node B drives sign * gm_b v(B) back into A. A
    probe joins A to A_BREAK, whose gate capacitance to ground loads A once the loop is closed."""
    conductance = np.zeros((3, 3))
    conductance[0, 0] = conductance[1, 1] = 1e-4
    capacitance = np.diag([1e-12, 2e-12, gate])
    conductance[1, 2] += gm_a
    conductance[0, 1] += -sign * gm_b
    return Circuit({"A": 0, "B": 1, "A_BREAK": 2}, conductance, capacitance, {}, [], {}, {"A": "A_BREAK"})


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("gate", [0.0, 0.5e-12])
def test_loop_gain_against_hand(sign: float, gate: float) -> None:
    gm_a, gm_b = 1e-3, 2e-3
    net = two_pole_loop(gm_a, gm_b, sign, gate)
    gains = model.loop_gains(net, HERTZ, {"only": (("A", 1),)})
    omega = 2 * math.pi * HERTZ
    expected = sign * gm_a * gm_b / ((1e-4 + 1j * omega * (1e-12 + gate)) * (1e-4 + 1j * omega * 2e-12))

    assert gains["only"] == pytest.approx(expected, rel=1e-9)


def test_loop_gain_of_two_probes_weighs_both() -> None:
    # Two copies of the loop, probed together in phase: the loop gain of one.
    single = two_pole_loop(1e-3, 2e-3, 1.0, 0.5e-12)
    conductance = np.kron(np.eye(2), single.conductance)
    capacitance = np.kron(np.eye(2), single.capacitance)
    nodes = {"A": 0, "B": 1, "A_BREAK": 2, "C": 3, "D": 4, "C_BREAK": 5}
    net = Circuit(nodes, conductance, capacitance, {}, [], {}, {"A": "A_BREAK", "C": "C_BREAK"})
    gains = model.loop_gains(net, HERTZ, {"even": (("A", 1), ("C", 1)), "odd": (("A", 1), ("C", -1))})
    alone = model.loop_gains(single, HERTZ, {"only": (("A", 1),)})["only"]

    assert gains["even"] == pytest.approx(alone, rel=1e-9)
    assert gains["odd"] == pytest.approx(alone, rel=1e-9)


# THE STAGE
@pytest.fixture(scope="module")
def stage_at_typical(sizing_inputs):
    specification, table_set, facts = sizing_inputs
    limits = specification.limits
    stage = search.settle(search.grid(specification.design)[0], table_set, facts, limits.corners)
    return stage, model.operating(stage, table_set, facts, limits.corner("tt_27"))


def test_hd3_at_small_swing_against_the_cubic_term(stage_at_typical) -> None:
    stage, op = stage_at_typical
    rs, zs = model.source_ohms(stage, op, 18), model.boost(stage, op).zs
    bias = op.points["M2P"].current
    swing = 0.1
    peak = swing / 2 / (2 * model.load_ohms(stage, op, 18))
    # Expanding the log terms of the half circuit to third order gives HD3 = zs i^2 / (12 I^2 (RS + zs)).
    expected = 20 * math.log10(zs * peak ** 2 / (12 * bias ** 2 * (rs + zs)))

    assert model.clipping_hd3(stage, op, 18, swing) == pytest.approx(expected, abs=1.0)


def test_hd3_past_clipping_is_high(stage_at_typical) -> None:
    stage, op = stage_at_typical
    bias = op.points["M2P"].current
    swing = 4 * 2 * model.load_ohms(stage, op, 2) * bias  # twice the current M2 can give

    assert model.clipping_hd3(stage, op, 2, swing) > -20


def test_shared_devices_do_not_reach_the_differential_output(stage_at_typical) -> None:
    stage, op = stage_at_typical
    net = model.circuit(stage, op, 18)
    system = net.conductance + model.GMIN * np.eye(len(net.nodes))
    select = np.zeros(len(net.nodes))
    select[net.nodes["OUTP"]], select[net.nodes["OUTN"]] = 1.0, -1.0
    adjoint = np.linalg.solve(system.T, select)

    def transfer(name: str) -> float:
        device = stage.device(name)
        return abs(sum(sign * adjoint[net.nodes[node]] for node, sign in ((device.drain, 1.0), (device.source, -1.0))
                       if node in net.nodes))

    reference = transfer("M3P")
    for name in ("MB0", "MB1", "MBP", "MBN", "MB2", "MR1", "MR2", "MR3", "MR4", "MCT", "MC1", "MC2", "MCN", "MCP"):
        assert transfer(name) < 1e-9 * reference, name


@pytest.mark.parametrize("node", ["DP", "SP"])
def test_capacitance_budget_sums_to_the_model(stage_at_typical, node: str) -> None:
    stage, op = stage_at_typical
    net = model.circuit(stage, op, 18)
    shares = model.node_capacitance(stage, op, node, 18)
    index = net.nodes[node]

    assert sum(value for _, value in shares) == pytest.approx(net.capacitance[index, index], rel=1e-9)
    assert [value for _, value in shares] == sorted((value for _, value in shares), reverse=True)
