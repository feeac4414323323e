import pytest

from mosaic_gain import ngspice
from mosaic_gain.ngspice import FAILURES, SimulationError

DIVIDER = """* divider
vin in 0 dc 1
rtop in out 1k
rbottom out 0 3k
.control
op
let out = v(out)
print out
{command}
.endc
.end
"""


# REAL RUNS
# A machine without ngspice fails these, because the tables can't be built there either.

def test_missing_ngspice_is_an_error(tmp_path, monkeypatch) -> None:
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(SimulationError, match="ngspice is not installed"):
        ngspice.run(DIVIDER.format(command=""), tmp_path / "run", "divider")


def test_divider_runs(tmp_path) -> None:
    (tmp_path / "stale.txt").write_text("left over")
    log = ngspice.run(DIVIDER.format(command=""), tmp_path, "divider")

    assert ngspice.read_values(log, ("out",), "divider.log") == {"out": pytest.approx(0.75, rel=1e-9)}
    assert (tmp_path / "divider.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert not (tmp_path / "stale.txt").exists()


def test_unknown_element(tmp_path) -> None:
    deck = DIVIDER.format(command="").replace("rbottom out 0 3k", "zbottom out 0 3k")
    with pytest.raises(SimulationError, match="exited with") as caught:
        ngspice.run(deck, tmp_path, "unknown")
    assert str(tmp_path / "unknown.sp") in str(caught.value)


def test_failing_control_command(tmp_path) -> None:
    with pytest.raises(SimulationError, match="no such device"):
        ngspice.run(DIVIDER.format(command="alter vnone dc = 2"), tmp_path, "alter")


def test_figure_named_error_runs(tmp_path) -> None:
    log = ngspice.run(DIVIDER.format(command="let gain_error_db = v(out)\nprint gain_error_db"), tmp_path, "figure")

    assert ngspice.read_values(log, ("gain_error_db",), "figure.log") == {"gain_error_db": pytest.approx(0.75)}


def test_error_beside_figure_still_fails(tmp_path) -> None:
    with pytest.raises(SimulationError, match="vector nothing is not available"):
        ngspice.run(DIVIDER.format(command="let gain_error_db = v(out)\nprint gain_error_db\nprint nothing"),
                    tmp_path, "figure")


# FAILURE LINES
# Lines as ngspice-45 prints them.

@pytest.mark.parametrize("line", [
    "Error: no such device or model name vnone",
    "Error: no such vector nothing",
    "Error: &nothing: no such variable.",
    "Error: RHS \"nothing + 1\" invalid",
    "doAnalyses: not found",
    "Warning : Nodeset on non-existent node - xdut.cms, ignored",
])
def test_failure_lines_caught(line) -> None:
    assert FAILURES.search(line)


def test_missing_vector_caught() -> None:
    assert FAILURES.search("Warning from checkvalid: vector nothing is not available or has zero length.")


def test_unknown_command_caught() -> None:
    assert FAILURES.search("bogus_command: no such command available in ngspice")


@pytest.mark.parametrize("line", ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
                                  "out = 7.500000e-01", "Note: Simulation executed from .control section"])
def test_normal_lines_pass(line) -> None:
    assert not FAILURES.search(line)


def test_retried_singular_step_passes() -> None:
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xnext.xrl2p_2.x0.t1\n"
           "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
           "psrr_db = 60.1\n")
    assert ngspice.failure_line(log) is None


@pytest.mark.parametrize("line", ["Error: no convergence in dc operating point", "run simulation(s) aborted",
                                  "singular matrix:  check node a", "Error: 1.77645e+197, 2 out of range for ^"])
def test_singular_step_that_ends_in_a_failure_fails(line) -> None:
    log = f"Warning: singular matrix:  check node a\n{line}\nvalue = 1\n"
    assert ngspice.failure_line(log) == line


# VALUES

def test_read_values_good() -> None:
    text = "No. of Data Rows : 1\nout = 7.500000e-01\n  gain =  -2.5e+01  \nout = 8.0e-01\n"

    assert ngspice.read_values(text, ("gain", "out"), "x.log") == {"gain": -25.0, "out": 0.8}


@pytest.mark.parametrize("text, message", [
    ("out = 1.0\n", "no value printed for x"),
    ("out = 1.0\nx = abc\n", "'x = abc' is not a number"),
    ("out = 1.0\nx = nan\n", "x is not finite"),
    ("out = 1.0\nx = -inf\n", "x is not finite"),
])
def test_read_values_refused(text, message) -> None:
    with pytest.raises(SimulationError, match=message) as caught:
        ngspice.read_values(text, ("out", "x"), "x.log")
    assert str(caught.value).startswith("x.log: ")
