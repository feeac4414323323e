import math

import numpy as np
import pytest

from mosaic_gain import tablecheck, tables
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.tablecheck import MEASURES, TOLERANCES, Comparison
from mosaic_gain.tables import QUANTITIES, TERMINALS, DevicePoint, DeviceTable, TableSet

MODEL = "nfet_01v8_lvt"
CORNER = "tt_27"


def device_point() -> DevicePoint:
    return DevicePoint(MODEL, CORNER, 27.0, 1.0, 10.0, 0.6, 0.62, 10e-6, 1.53e-4, 1e-6, 3e-5,
                       2e-14, 3e-15, 1.4e-14, -6e-15, 1e-15, -1e-14, 1.2e-14, 1e-16, 1.6e-14, 4e-15, 5e-15,
                       0.4, 0.1, 1.1e-12, 4.0)


def measured() -> dict[str, float]:
    matrix = device_point().matrix()
    figures = {"id": 10e-6, "gm": 1.5e-4, "gds": 1e-6, "noise": 1e-12}
    figures |= {f"c_{row}{column}": float(matrix[first, second]) for first, row in enumerate(TERMINALS)
                for second, column in enumerate(TERMINALS)}
    return figures


def log_of(figures: dict[str, float]) -> str:
    lines = ["", "Circuit: * table check nfet_01v8_lvt tt_27", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1"]
    signed = {"id": -figures["id"], "gm": -figures["gm"], "gds": -figures["gds"],
              "onoise_spectrum": figures["noise"]}
    lines += [f"{name} = {value:.6e}" for name, value in signed.items()]
    lines += [f"{name} = {value:.6e}" for name, value in figures.items() if name.startswith("c_")]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


GOOD_LOG = log_of(measured())


# COMPARISON

@pytest.mark.parametrize("quantity", ["gm", "gds"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(quantity, sign) -> None:
    tolerance = TOLERANCES[quantity]
    inside = Comparison(MODEL, CORNER, quantity, 1 + sign * (tolerance - 1e-4), 1.0, tolerance)
    past = Comparison(MODEL, CORNER, quantity, 1 + sign * (tolerance + 1e-4), 1.0, tolerance)

    assert tolerance in (0.02, 0.05)
    assert inside.error == pytest.approx(sign * (tolerance - 1e-4), abs=1e-12)
    assert not inside.miss
    assert past.miss


def test_error_is_relative_to_direct() -> None:
    assert Comparison(MODEL, CORNER, "gm", 3.0, 2.0, 0.02).error == pytest.approx(0.5)
    assert Comparison(MODEL, CORNER, "c_gd", -1.5e-15, -1e-15, 0.05).error == pytest.approx(-0.5)
    assert Comparison(MODEL, CORNER, "gm", 1.0, 0.0, 0.02).miss


def test_small_entry_is_judged_against_its_floor() -> None:
    # 0.1 fF off on an entry of 0.1 fF, in a row whose diagonal is 100 fF
    floor = tablecheck.DIAGONAL_SHARE * 100e-15
    inside = Comparison(MODEL, CORNER, "c_sd", 0.19e-15, 0.1e-15, 0.05, floor)
    past = Comparison(MODEL, CORNER, "c_sd", 0.21e-15 + 0.1e-15, 0.1e-15, 0.05, floor)

    assert inside.error == pytest.approx(0.045) and not inside.miss
    assert past.miss
    assert Comparison(MODEL, CORNER, "c_dd", 2e-15, 1e-15, 0.05, 0.5e-15).error == pytest.approx(1.0)


def test_compare_figures() -> None:
    result = {item.quantity: item for item in tablecheck.compare(device_point(), measured())}

    assert tuple(result) == MEASURES
    assert result["id"].table == 10e-6 and result["noise"].table == 1.1e-12
    assert result["gm"].error == pytest.approx(0.02)
    assert result["noise"].error == pytest.approx(0.1) and result["noise"].miss
    assert not any(result[name].miss for name in tablecheck.ENTRIES)
    assert result["c_dg"].table == pytest.approx(6e-15) and result["c_ds"].table == pytest.approx(1e-14)
    assert result["c_dd"].table == pytest.approx(5e-15)


@pytest.mark.parametrize("name, factor", [("c_dg", -1.0), ("c_dd", 2.0), ("c_gs", 0.5), ("c_bb", -1.0)])
def test_compare_catches_sign_and_factor_of_two(name, factor) -> None:
    figures = measured()
    figures[name] *= factor
    result = {item.quantity: item for item in tablecheck.compare(device_point(), figures)}

    assert result[name].miss


@pytest.mark.parametrize("name", ["gm", "noise", "c_sb"])
def test_compare_missing_figure(name) -> None:
    figures = measured()
    del figures[name]
    with pytest.raises(SimulationError, match=name):
        tablecheck.compare(device_point(), figures)


def test_report_rows() -> None:
    comparisons = [Comparison(MODEL, CORNER, "gm", 1.0201e-4, 1e-4, 0.02),
                   Comparison(MODEL, CORNER, "cgg", 2.0e-14, 2.05e-14, 0.05)]
    lines = tablecheck.report(comparisons).splitlines()

    assert lines[0].startswith("| Device | Corner | Figure |")
    assert lines[2] == f"| {MODEL} | {CORNER} | gm (uS) | 102 | 100 | +2.01 | 2 | miss |"
    assert lines[3] == f"| {MODEL} | {CORNER} | cgg (fF) | 20 | 20.5 | -2.44 | 5 | within |"


def test_report_noise_row() -> None:
    lines = tablecheck.report([Comparison(MODEL, CORNER, "noise", 2.331e-12, 2.318e-12, 0.05)]).splitlines()

    assert lines[2] == f"| {MODEL} | {CORNER} | noise (pA/rtHz) | 2.331 | 2.318 | +0.56 | 5 | within |"


# DIRECT LOG

def test_read_direct_good() -> None:
    values = tablecheck.read_direct(GOOD_LOG, "check.log")

    assert values["id"] == pytest.approx(1e-5)
    assert values["gm"] == pytest.approx(1.5e-4)
    assert values["gds"] == pytest.approx(1e-6)
    assert values["c_dg"] == pytest.approx(6e-15)
    assert values["c_gs"] == pytest.approx(-1.4e-14)
    assert values["noise"] == pytest.approx(1e-12)
    assert set(values) == set(MEASURES)


@pytest.mark.parametrize("line, replacement, message", [
    ("gds = -1.000000e-06\n", "", "gds"),
    ("onoise_spectrum = 1.000000e-12\n", "", "onoise_spectrum"),
    ("c_sb = ", "c_sx = ", "c_sb"),
    ("c_gs = -1.400000e-14", "c_gs = 1.4e-1x", "not a number"),
    ("gm = -1.500000e-04", "gm = nan", "not finite"),
    ("c_gg = 2.000000e-14", "c_gg = -2.000000e-14", "not positive"),
])
def test_read_direct_refused(line, replacement, message) -> None:
    log = GOOD_LOG.replace(line, replacement)
    assert log != GOOD_LOG
    with pytest.raises(SimulationError, match=message) as caught:
        tablecheck.read_direct(log, "check.log")
    assert "check.log" in str(caught.value)


# DIRECT DECK

def test_direct_deck_biases_and_measures(tmp_path) -> None:
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib tt\n.param corner_name=1\n.endl tt\n")
    point = DevicePoint("pfet_01v8_lvt", CORNER, 27.0, 1.0, 12.0, 0.61, 0.62, 10e-6, 1.5e-4, 1e-6, 3e-5,
                        *([1e-15] * 11), 0.4, 0.1, 1e-12, 4.0)
    lines = tablecheck.direct_deck(point, 2, library, "tt").splitlines()

    assert lines[0] == "* table check pfet_01v8_lvt tt_27"
    assert ".option temp=27" in lines
    assert any(line.startswith("xdevice d g s b sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=2") for line in lines)
    assert "vgate g 0 dc -0.61 ac 0" in lines and "vdrain d 0 dc -0.62 ac 0" in lines
    for column, source in tablecheck.SOURCES.items():
        driven = lines.index(f"alter {source} ac = 1")
        assert lines[driven + 1].startswith("ac lin 1 1e+06")
        assert f"alter {source} ac = 0" in lines[driven:]
        for row, probe in tablecheck.SOURCES.items():
            assert f"let c_{row}{column} = -imag(i({probe})) / 6283185.31" in lines[driven:driven + 8]
    assert "let gm = real(i(vdrain))" in lines and "let gds = real(i(vdrain))" in lines
    assert lines[-2:] == [".endc", ".end"]
    assert any(line.startswith("noise v(sense) vgate lin 1 4meg 4meg") for line in lines)


# SIZING

@pytest.mark.parametrize("model, finger", [("nfet_01v8_lvt", 2.5), ("pfet_01v8_lvt", 6.0)])
def test_sized_point_whole_fingers(tmp_path, model, finger) -> None:
    vgs = np.array(tables.grid(0.01, 0.0, 1.5))
    vds = np.array(tables.grid(0.05, 0.05, 1.5))
    shape = (1, len(vds), len(vgs))
    x = np.broadcast_to((vgs - 0.4) / 0.0672, shape)
    soft = np.log1p(np.exp(x))
    data = {name: np.full(shape, 1e-15) for name in QUANTITIES}
    data.update(id=1e-6 * soft ** 2, gm=1e-6 * 2 * soft / (1 + np.exp(-x)) / 0.0672)
    table = DeviceTable(model, CORNER, 27.0, finger, 4.0, (1.0,), vgs, vds, data)
    bias = tablecheck.CHECK_POINTS[model]

    first = table.point(bias["length"], bias["vds"], bias["current"], gm_id=bias["gm_id"])
    point, fingers = tablecheck.sized_point(TableSet({(model, CORNER): table}), model, CORNER)
    assert fingers == max(1, round(first.width / finger))
    assert point.width == pytest.approx(fingers * finger, rel=1e-12)
    assert point.vgs == first.vgs
    assert point.gm_id == pytest.approx(first.gm_id, rel=1e-12)
    assert math.isclose(point.current / point.width, first.current / first.width, rel_tol=1e-12)
    # The tables hold both devices by the size of their biases, and the deck gives the pfet's drain and gate
    # their negative voltages: 0.62 V from source to drain.
    assert point.vds == bias["vds"] == 0.62
    sign = -1 if model.startswith("pfet") else 1
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib tt\n.param corner_name=1\n.endl tt\n")
    lines = tablecheck.direct_deck(point, fingers, library, "tt").splitlines()
    assert f"vdrain d 0 dc {sign * 0.62:.9g} ac 0" in lines
    assert f"vgate g 0 dc {sign * point.vgs:.9g} ac 0" in lines
