import math
import re
from pathlib import Path

import numpy as np
import pytest

from mosaic_gain import linear, model, search
from mosaic_gain.linear import DeckError
from mosaic_gain.model import Circuit
from mosaic_gain.ngspice import SimulationError

from conftest import typical_choice

CASES = Path(__file__).resolve().parent / "cases"
HERTZ = np.array([1e5, 1e6, 1e7, 1e8])
FIXED = frozenset({"VDD", "VSS", "INP", "INN"})


# CLOSED FORM
# OUTP carries g to ground and a transcapacitance C that pushes C d(INP - INN)/dt into it. OUTN carries Cn to
# ground, g to INN and a transconductor gm from INP, so that
#   gain = j w C / g + (g + gm) / 2 / (g + j w Cn).
# A capacitive VCCS of the wrong sign turns the first term round.
CONDUCTANCE, TRANSCAPACITANCE, LOAD, TRANSCONDUCTANCE = 1e-3, 1e-12, 2e-12, 3e-3


def closed_form_circuit() -> Circuit:
    g, c, load, gm = CONDUCTANCE, TRANSCAPACITANCE, LOAD, TRANSCONDUCTANCE
    elements = [("OUTP", "VSS", "OUTP", "VSS", g, "G"),
                ("VSS", "OUTP", "INP", "INN", c, "C"),
                ("OUTN", None, "OUTN", "VSS", load, "C"),
                ("OUTN", "INN", "OUTN", "INN", g, "G"),
                ("OUTN", None, "INP", "VSS", gm, "G")]
    drive = {"INP": np.array([[0.0, -gm], [c, 0.0]]), "INN": np.array([[0.0, g], [-c, 0.0]])}
    return Circuit({"OUTP": 0, "OUTN": 1}, np.diag([g, g]), np.diag([0.0, load]), drive, elements=elements,
                   fixed=FIXED)


def closed_form_gain(hertz: np.ndarray) -> np.ndarray:
    omega = 2 * math.pi * hertz
    g, c, load, gm = CONDUCTANCE, TRANSCAPACITANCE, LOAD, TRANSCONDUCTANCE
    return 1j * omega * c / g + (g + gm) / 2 / (g + 1j * omega * load)


def test_closed_form_gain(tmp_path) -> None:
    hertz = np.array([1e5, 1e7, 1e8, 1e9, 3e9])
    net = closed_form_circuit()
    expected = closed_form_gain(hertz)
    found, gain = linear.simulate(net, tmp_path, hertz)

    assert found == pytest.approx(hertz, rel=1e-12)
    assert gain == pytest.approx(expected, rel=1e-9)
    assert model.differential_gain(net, hertz) == pytest.approx(expected, rel=1e-9)

    # The same circuit with the transcapacitance turned round lies far off.
    flipped = expected - 2j * 2 * math.pi * hertz * TRANSCAPACITANCE / CONDUCTANCE
    assert abs(gain - flipped)[2:].min() > 1


def test_closed_form_deck_has_one_capacitive_vccs() -> None:
    text = linear.deck(closed_form_circuit(), HERTZ)
    lines = text.splitlines()

    assert lines[0] == f"* {linear.TITLE}"
    assert [line.split()[0] for line in lines if re.match(r"[efv]\d", line)] == ["e2", "v2", "f2"]
    assert "c3 outn 0 2e-12" in lines
    assert "vinp inp 0 dc 0 ac 0.5" in lines and "vinn inn 0 dc 0 ac -0.5" in lines
    assert text.count("ac lin 1 ") == len(HERTZ)


# NAMES AND REFUSALS
def test_names_are_legal_and_distinct() -> None:
    elements = [("X.OUTP", "X_OUTP", "X.OUTP", "X_OUTP", 1e-3, "G"), ("GND", "VDD", "GND", "VDD", 1e-3, "G"),
                ("OUTP", "INP", "OUTP", "INP", 1e-3, "G"), ("OUTN", "INN", "OUTN", "INN", 1e-3, "G")]
    names = linear.spice_names(Circuit({}, np.zeros((0, 0)), np.zeros((0, 0)), elements=elements, fixed=FIXED))

    assert names["X.OUTP"] == "x_outp" and names["X_OUTP"] == "x_outp_2"
    assert names["GND"] == "gnd_2" and names["VDD"] == "0"
    assert names["INP"] == "inp" and names["OUTP"] == "outp"


def test_free_inputs_are_refused() -> None:
    net = closed_form_circuit()
    net.fixed = frozenset({"VDD", "VSS"})
    with pytest.raises(DeckError, match="INP, INN must be held"):
        linear.deck(net, HERTZ)


def test_unknown_kind_is_refused() -> None:
    net = closed_form_circuit()
    net.elements.append(("OUTP", None, "OUTP", "VSS", 1e-9, "L"))
    with pytest.raises(DeckError, match="element 6 is of kind 'L'"):
        linear.deck(net, HERTZ)


def test_value_that_is_not_finite_is_refused() -> None:
    net = closed_form_circuit()
    net.elements[0] = ("OUTP", "VSS", "OUTP", "VSS", math.nan, "G")
    with pytest.raises(DeckError, match="element 1 .* has the value nan"):
        linear.deck(net, HERTZ)


# RESULT FILE
def test_missing_result_fails(tmp_path) -> None:
    with pytest.raises(SimulationError, match="ngspice wrote no gain"):
        linear.read_gain(tmp_path / linear.RESULT, HERTZ)


def test_garbled_result_fails() -> None:
    with pytest.raises(SimulationError, match="line 4: .* is not three numbers"):
        linear.read_gain(CASES / "linear_garbled.txt", HERTZ)


def test_short_result_fails() -> None:
    with pytest.raises(SimulationError, match="3 frequencies, expected 4"):
        linear.read_gain(CASES / "linear_short.txt", HERTZ)


def test_result_at_other_frequencies_fails() -> None:
    with pytest.raises(SimulationError, match="row 2: 1e[+]06 Hz, expected 2e[+]06 Hz"):
        linear.read_gain(CASES / "linear_short.txt", np.array([1e5, 2e6, 1e7]))


def test_run_that_writes_nothing_fails(tmp_path, monkeypatch) -> None:
    def silent(net, hertz, title=linear.TITLE):
        return f"* {title}\nr1 outp 0 1k\n.control\nop\n.endc\n.end\n"

    monkeypatch.setattr(linear, "deck", silent)
    with pytest.raises(SimulationError, match="ngspice wrote no gain"):
        linear.simulate(closed_form_circuit(), tmp_path, HERTZ)


# PGA2
@pytest.fixture(scope="module")
def typical_circuit(sizing_inputs) -> Circuit:
    specification, table_set, facts = sizing_inputs
    corners = specification.limits.corners
    stage = search.settle(typical_choice(specification.design), table_set, facts, corners)
    op = model.operating(stage, table_set, facts, specification.limits.corner("tt_27"))
    return model.circuit(stage, op, 18, 18)


def test_pga2_agrees_with_model(typical_circuit, tmp_path) -> None:
    # Ten points a decade: ngspice takes 0.3 s an AC run of this circuit (one run a frequency), so the model's own
    # grid cost 226 s in CI.
    hertz, gain = linear.simulate(typical_circuit, tmp_path, model.frequencies(per_decade=10))
    expected = model.differential_gain(typical_circuit, hertz)

    assert hertz[0] == pytest.approx(1e5) and hertz[-1] == pytest.approx(3e9)
    magnitude = abs(abs(gain) / abs(expected) - 1)
    phase = abs(np.degrees(np.angle(gain / expected)))
    worst = int(np.argmax(magnitude))
    assert magnitude.max() < 0.005, f"{magnitude[worst]:.2%} apart in magnitude at {hertz[worst]:.4g} Hz"
    worst = int(np.argmax(phase))
    assert phase.max() < 1.0, f"{phase[worst]:.3f} degrees apart at {hertz[worst]:.4g} Hz"
