import math

import numpy as np
import pytest

from mosaic_gain import tablecheck, tables
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.tablecheck import MEASURES, TOLERANCES, Comparison
from mosaic_gain.tables import QUANTITIES, DevicePoint, DeviceTable, TableSet

MODEL = "nfet_01v8_lvt"
CORNER = "tt_27"

GOOD_LOG = """
Circuit: * table check nfet_01v8_lvt tt_27

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
id = -1.000000e-05
gm = -1.530000e-04
cgg = 2.000000e-14
gds = -1.000000e-06
cgd = 3.000000e-15
cgs = 1.400000e-14
cdb = 5.000000e-15
csb = -6.000000e-16
onoise_spectrum = 1.100000e-12
Note: Simulation executed from .control section
"""


def device_point() -> DevicePoint:
    return DevicePoint(MODEL, CORNER, 27.0, 1.0, 10.0, 0.6, 0.62, 10e-6, 1.53e-4, 1e-6, 3e-5, 2e-14, 1.4e-14,
                       3e-15, 5e-15, 6e-16, 0.4, 0.1, 1.1e-12, 4.0)


def measured() -> dict[str, float]:
    return {"id": 10e-6, "gm": 1.5e-4, "gds": 1e-6, "cgg": 2e-14, "cgs": 1.4e-14, "cgd": 3e-15, "cdb": 5e-15,
            "csb": 6e-16, "noise": 1e-12}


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
    assert Comparison(MODEL, CORNER, "cgd", -1.5e-15, -1e-15, 0.05).error == pytest.approx(0.5)
    assert Comparison(MODEL, CORNER, "gm", 1.0, 0.0, 0.02).miss


def test_compare_figures() -> None:
    result = {item.quantity: item for item in tablecheck.compare(device_point(), measured())}

    assert tuple(result) == MEASURES
    assert result["id"].table == 10e-6 and result["noise"].table == 1.1e-12
    assert result["gm"].error == pytest.approx(0.02)
    assert result["noise"].error == pytest.approx(0.1) and result["noise"].miss
    assert not result["cgg"].miss


@pytest.mark.parametrize("name", ["gm", "noise", "csb"])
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


# DIRECT LOG

def test_read_direct_good() -> None:
    values = tablecheck.read_direct(GOOD_LOG, "check.log")

    assert values["id"] == pytest.approx(1e-5)
    assert values["gm"] == pytest.approx(1.53e-4)
    assert values["gds"] == pytest.approx(1e-6)
    assert values["csb"] == pytest.approx(-6e-16)
    assert values["noise"] == pytest.approx(1.1e-12)
    assert set(values) == set(MEASURES)


@pytest.mark.parametrize("line, replacement, message", [
    ("gds = -1.000000e-06\n", "", "gds"),
    ("onoise_spectrum = 1.100000e-12\n", "", "onoise_spectrum"),
    ("cgs = 1.400000e-14", "cgs = 1.4e-1x", "not a number"),
    ("gm = -1.530000e-04", "gm = nan", "not finite"),
    ("cgg = 2.000000e-14", "cgg = -2.000000e-14", "not positive"),
])
def test_read_direct_refused(line, replacement, message) -> None:
    log = GOOD_LOG.replace(line, replacement)
    assert log != GOOD_LOG
    with pytest.raises(SimulationError, match=message) as caught:
        tablecheck.read_direct(log, "check.log")
    assert "check.log" in str(caught.value)


# SIZING

def test_sized_point_whole_fingers() -> None:
    vgs = np.array(tables.grid(0.01, 0.0, 1.5))
    vds = np.array(tables.grid(0.05, 0.05, 1.5))
    shape = (1, len(vds), len(vgs))
    x = np.broadcast_to((vgs - 0.4) / 0.0672, shape)
    soft = np.log1p(np.exp(x))
    data = {name: np.full(shape, 1e-15) for name in QUANTITIES}
    data.update(id=1e-6 * soft ** 2, gm=1e-6 * 2 * soft / (1 + np.exp(-x)) / 0.0672)
    table = DeviceTable(MODEL, CORNER, 27.0, 2.5, 4.0, (1.0,), vgs, vds, data)
    bias = tablecheck.CHECK_POINTS[MODEL]

    first = table.point(bias["length"], bias["vds"], bias["current"], gm_id=bias["gm_id"])
    point, fingers = tablecheck.sized_point(TableSet({(MODEL, CORNER): table}), MODEL, CORNER)
    assert fingers == max(1, round(first.width / 2.5))
    assert point.width == pytest.approx(fingers * 2.5, rel=1e-12)
    assert point.vgs == first.vgs
    assert point.gm_id == pytest.approx(first.gm_id, rel=1e-12)
    assert math.isclose(point.current / point.width, first.current / first.width, rel_tol=1e-12)
