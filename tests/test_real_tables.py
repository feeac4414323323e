import math
from pathlib import Path

import numpy as np
import pytest

from mosaic_gain import tables
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
CHARGE = 1.602176634e-19
OXIDE = 3.9 * 8.8541878128e-12 / 4.148e-9 * 1e-12  # F/um2, toxe of both lvt models


@pytest.fixture(scope="module")
def real():
    specification = load_specification(ROOT / "designs" / "pga2.toml")
    # A missing or stale build fails here: 'make test' builds the tables first.
    return specification, tables.load(specification.design, specification.limits, ROOT / "build" / "tables")


def thermal_voltage(temp: float) -> float:
    return tables.BOLTZMANN * (temp + tables.KELVIN) / CHARGE


def test_every_device_corner_and_length_is_there(real) -> None:
    specification, table_set = real
    for device in specification.design.tables.devices:
        for corner in specification.limits.corners:
            table = table_set.table(device.model, corner.name)
            assert table.lengths == device.lengths
            assert table.temp == corner.temp


# HAND CHECKS

@pytest.mark.parametrize("model", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("corner", ["tt_27", "ss_m40", "ff_125"])
def test_weak_inversion_peak_of_gm_id(real, model: str, corner: str) -> None:
    _, table_set = real
    table = table_set.table(model, corner)
    curves = table.curves(1.0, 0.6)
    peak = float(np.max(curves["gm"] / curves["id"]))

    # 1/(n UT) with a slope factor n between 1 and 1.7
    assert 1 / (1.7 * thermal_voltage(table.temp)) < peak < 1 / thermal_voltage(table.temp)


@pytest.mark.parametrize("model", [
    "nfet_01v8_lvt",
    pytest.param("pfet_01v8_lvt", marks=pytest.mark.xfail(
        strict=True, reason="the kit's pfet_01v8_lvt (tnoimod 1) gives about half of 2qI in weak inversion, "
                            "0.52 at gm/ID 20 and tt_27; the direct .noise run of check-tables agrees with the table")),
])
def test_weak_inversion_noise_near_shot_noise(real, model: str) -> None:
    _, table_set = real
    point = table_set.point(model, "tt_27", 1.0, 0.6, 1e-6, gm_id=20.0)

    # Deep in weak inversion the drain noise is 2qI, and the kit's excess noise adds less than a factor of 2.
    ratio = point.noise ** 2 / (2 * CHARGE * point.current)
    assert 0.8 < ratio < 2.0


def test_gate_capacitance_in_strong_inversion(real) -> None:
    _, table_set = real
    point = table_set.point("nfet_01v8_lvt", "tt_27", 4.0, 1.2, 10e-6, vgs=1.2)

    # Two thirds of the oxide capacitance of the channel, the overlaps adding a few percent
    hand = 2 / 3 * OXIDE * point.width * 4.0
    assert point.cgg == pytest.approx(hand, rel=0.2)


def test_longer_channel_gives_more_intrinsic_gain(real) -> None:
    _, table_set = real
    short = table_set.point("pfet_01v8_lvt", "tt_125", 0.35, 0.4, 10e-6, gm_id=12.0)
    long = table_set.point("pfet_01v8_lvt", "tt_125", 1.0, 0.4, 10e-6, gm_id=12.0)

    assert long.intrinsic_gain > 3 * short.intrinsic_gain
    assert math.isclose(short.gm_id, 12.0, rel_tol=1e-3)
