import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mosaic_gain import ngspice, tables
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.spec import kit_folder
from mosaic_gain.tables import BOLTZMANN, KELVIN, QUANTITIES, DevicePoint, DeviceTable, Run, TableError, TableSet

CASES = Path(__file__).resolve().parent / "cases"
MODEL = "nfet_01v8_lvt"
CORNER = "tt_27"
TEMP = 27.0
FINGER = 2.5  # um
NOISE_MHZ = 4.0

# ANALYTIC DEVICE
THERMAL = 0.02585  # V
SLOPE = 1.3
THRESHOLD = 0.4  # V
SCALE = 1e-6  # A/um
LAMBDA = 0.1  # 1/V
GAMMA = 2 / 3
VGS = np.array(tables.grid(0.01, 0.0, 1.5))
VDS = np.array(tables.grid(0.05, 0.05, 1.5))
LENGTHS = (0.5, 1.0, 2.0)


def axes(lengths: tuple[float, ...]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    return np.meshgrid(np.array(lengths), VDS, VGS, indexing="ij")


def with_noise(data: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    data["noise"] = 4 * BOLTZMANN * (TEMP + KELVIN) * GAMMA * data["gm"]
    return data


def smooth_data(lengths: tuple[float, ...] = LENGTHS, strength: float = 1.0) -> dict[str, np.ndarray]:
    length, vds, vgs = axes(lengths)
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(x))
    factor = strength * SCALE / length * (1 + LAMBDA * vds)
    gm = factor * soft / (1 + np.exp(-x)) / (SLOPE * THERMAL)
    return with_noise({
        "id": factor * soft ** 2, "gm": gm, "gds": strength * SCALE / length * soft ** 2 * LAMBDA, "gmb": 0.2 * gm,
        "cgg": 1.2e-15 * length, "cgs": 0.8e-15 * length, "cgd": 0.3e-15 + 0 * vgs, "cdg": 0.5e-15 * length,
        "cdd": 0.35e-15 + 0 * vgs, "cds": 0.1e-15 * length, "csg": 0.6e-15 * length, "csd": 0.02e-15 + 0 * vgs,
        "css": vgs - 0.5,  # crosses zero, so it is blended linearly
        "cjd": 0.5e-15 + 0 * vgs, "cjs": 0.7e-15 + 0 * vgs,
        "vth": THRESHOLD + 0 * vgs, "vdsat": 2 * SLOPE * THERMAL * soft + 0.05,
    })


def exponential_data(lengths: tuple[float, ...] = LENGTHS) -> dict[str, np.ndarray]:
    length, vds, vgs = axes(lengths)
    current = SCALE / length * np.exp((vgs - THRESHOLD) / (SLOPE * THERMAL)) * (1 + LAMBDA * vds)
    data = smooth_data(lengths)
    data.update(id=current, gm=current / (SLOPE * THERMAL))
    return with_noise(data)


def make_table(data: dict[str, np.ndarray], lengths: tuple[float, ...] = LENGTHS, corner: str = CORNER) -> DeviceTable:
    return DeviceTable(MODEL, corner, TEMP, FINGER, NOISE_MHZ, lengths, VGS, VDS, data)


def index(axis: np.ndarray, value: float) -> int:
    return int(np.argmin(np.abs(axis - value)))


def ratio_range(table: DeviceTable, length: float) -> tuple[float, float]:
    layer = table.lengths.index(length)
    ratio = table.data["gm"][layer, 0] / table.data["id"][layer, 0]
    return float(ratio.max()), float(ratio[-1])


@pytest.fixture(scope="module")
def smooth() -> DeviceTable:
    return make_table(smooth_data())


@pytest.fixture(scope="module")
def exponential() -> DeviceTable:
    return make_table(exponential_data())


# LOOK-UP

def test_grid_point_is_exact(smooth) -> None:
    layer, column, row = 1, index(VDS, 0.6), index(VGS, 0.7)
    point = smooth.point(1.0, 0.6, 10e-6, vgs=0.7)
    per_width = {name: smooth.data[name][layer, column, row] for name in QUANTITIES}

    assert point.width == pytest.approx(10e-6 / per_width["id"], rel=1e-12)
    for name in ("gm", "gds", "gmb", *tables.MATRIX, *tables.JUNCTIONS):
        assert getattr(point, name) == pytest.approx(per_width[name] * point.width, rel=1e-12), name
    assert point.vth == pytest.approx(per_width["vth"], rel=1e-12)
    assert point.vdsat == pytest.approx(per_width["vdsat"], rel=1e-12)
    assert point.noise == pytest.approx(math.sqrt(per_width["noise"] * point.width), rel=1e-12)
    assert point.gamma == pytest.approx(GAMMA, rel=1e-9)


def test_exponential_between_grid_points(exponential) -> None:
    vgs = 0.505
    exact = SCALE / 1.0 * math.exp((vgs - THRESHOLD) / (SLOPE * THERMAL)) * (1 + LAMBDA * 0.6)
    point = exponential.point(1.0, 0.6, 1e-6, vgs=vgs)

    assert point.width == pytest.approx(1e-6 / exact, rel=1e-6)
    assert point.gm == pytest.approx(exact / (SLOPE * THERMAL) * point.width, rel=1e-6)


def test_sign_change_is_blended_linearly(smooth) -> None:
    point = smooth.point(1.0, 0.6, 1e-6, vgs=0.455)

    assert point.css / point.width == pytest.approx(-0.045, rel=1e-9)


def test_width_follows_current(smooth) -> None:
    single = smooth.point(1.0, 0.62, 5e-6, gm_id=15.3)
    double = smooth.point(1.0, 0.62, 10e-6, gm_id=15.3)

    assert double.width == pytest.approx(2 * single.width, rel=1e-12)
    assert double.gm_id == pytest.approx(single.gm_id, rel=1e-12)
    assert double.vgs == pytest.approx(single.vgs, abs=1e-12)
    assert single.gm_id == pytest.approx(15.3, rel=1e-3)


def test_gm_id_at_grid_point(smooth) -> None:
    row = index(VGS, 0.7)
    layer, column = 1, index(VDS, 0.6)
    ratio = smooth.data["gm"][layer, column, row] / smooth.data["id"][layer, column, row]

    assert smooth.point(1.0, 0.6, 1e-6, gm_id=ratio).vgs == pytest.approx(0.7, abs=1e-9)


# REFUSALS

@pytest.mark.parametrize("vds", [1.5, 0.05, 0.62])
def test_vds_inside(smooth, vds) -> None:
    assert smooth.point(1.0, vds, 1e-6, vgs=0.7).vds == vds


@pytest.mark.parametrize("vds", [1.5001, 0.0499, math.nan])
def test_vds_outside(smooth, vds) -> None:
    with pytest.raises(TableError, match="VDS"):
        smooth.point(1.0, vds, 1e-6, vgs=0.7)


@pytest.mark.parametrize("vgs", [0.0, 1.5])
def test_vgs_inside(smooth, vgs) -> None:
    assert smooth.point(1.0, 0.6, 1e-6, vgs=vgs).vgs == vgs


@pytest.mark.parametrize("vgs", [-0.0001, 1.5001])
def test_vgs_outside(smooth, vgs) -> None:
    with pytest.raises(TableError, match="VGS"):
        smooth.point(1.0, 0.6, 1e-6, vgs=vgs)


def test_length_in_table(smooth) -> None:
    assert smooth.point(2.0, 0.6, 1e-6, vgs=0.7).length == 2.0


def test_length_between_lengths(smooth) -> None:
    with pytest.raises(TableError, match=r"0\.5, 1, 2 um") as caught:
        smooth.point(0.75, 0.6, 1e-6, vgs=0.7)
    assert "L = 0.75" in str(caught.value)


def test_gm_id_range(smooth) -> None:
    highest, lowest = ratio_range(smooth, 1.0)

    assert smooth.point(1.0, 0.6, 1e-6, gm_id=highest * (1 - 1e-6)).vgs < 0.01
    assert smooth.point(1.0, 0.6, 1e-6, gm_id=lowest * (1 + 1e-6)).vgs > 1.49
    for gm_id in (highest * (1 + 1e-6), lowest * (1 - 1e-6), math.nan):
        with pytest.raises(TableError, match="gm/ID"):
            smooth.point(1.0, 0.6, 1e-6, gm_id=gm_id)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, math.inf])
def test_current_refused(smooth, current) -> None:
    with pytest.raises(TableError, match="current"):
        smooth.point(1.0, 0.6, current, vgs=0.7)


def test_current_just_positive(smooth) -> None:
    assert smooth.point(1.0, 0.6, 1e-15, vgs=0.7).width > 0


def test_both_or_neither_bias(smooth) -> None:
    with pytest.raises(TableError, match="exactly one"):
        smooth.point(1.0, 0.6, 1e-6, gm_id=15.0, vgs=0.7)
    with pytest.raises(TableError, match="exactly one"):
        smooth.point(1.0, 0.6, 1e-6)


# PICKING

def test_crossing_nearest_strong_inversion() -> None:
    # Peak at 0.2 V, then a bump from 0.8 V to 0.9 V below the peak.
    knots = [0.0, 0.2, 0.8, 0.9, 1.0, 1.5]
    ratios = [20.0, 25.0, 10.0, 11.0, 9.0, 3.0]
    data = smooth_data()
    data["gm"] = np.interp(np.broadcast_to(VGS, data["id"].shape), knots, ratios) * data["id"]
    table = make_table(with_noise(data))

    assert table.point(1.0, 0.6, 1e-6, gm_id=10.5).vgs == pytest.approx(0.925, abs=1e-9)
    assert table.point(1.0, 0.6, 1e-6, gm_id=22.0).vgs == pytest.approx(0.32, abs=1e-9)


@pytest.mark.parametrize("order", ["typical first", "slow first"])
def test_corners_keep_their_own(order) -> None:
    typical = make_table(smooth_data(), corner="tt_27")
    slow = make_table(smooth_data(strength=0.5), corner="ss_125")
    pairs = [((MODEL, "tt_27"), typical), ((MODEL, "ss_125"), slow)]
    if order == "slow first":
        pairs.reverse()
    table_set = TableSet(dict(pairs))

    fast_point = table_set.point(MODEL, "tt_27", 1.0, 0.6, 1e-6, vgs=0.7)
    slow_point = table_set.point(MODEL, "ss_125", 1.0, 0.6, 1e-6, vgs=0.7)
    assert fast_point.corner == "tt_27" and slow_point.corner == "ss_125"
    assert slow_point.width == pytest.approx(2 * fast_point.width, rel=1e-12)
    assert fast_point.width == pytest.approx(typical.point(1.0, 0.6, 1e-6, vgs=0.7).width, rel=1e-12)


def test_unknown_model_or_corner(smooth) -> None:
    table_set = TableSet({(MODEL, CORNER): smooth})

    with pytest.raises(TableError, match="pfet_01v8_lvt"):
        table_set.point("pfet_01v8_lvt", CORNER, 1.0, 0.6, 1e-6, vgs=0.7)
    with pytest.raises(TableError, match="ff_125"):
        table_set.point(MODEL, "ff_125", 1.0, 0.6, 1e-6, vgs=0.7)


# DEVICE POINT

def device_point(**changes) -> DevicePoint:
    values = dict(model=MODEL, corner=CORNER, temp=27.0, length=1.0, width=10.0, vgs=0.7, vds=0.6, current=10e-6,
                  gm=1e-4, gds=2e-6, gmb=2e-5, cgg=10e-15, cgd=2e-15, cgs=7e-15, cdg=-4e-15, cdd=0.5e-15,
                  cds=-5e-15, csg=6e-15, csd=0.1e-15, css=9e-15, cjd=3e-15, cjs=3e-15, vth=0.4, vdsat=0.15,
                  noise=1.2e-12, noise_mhz=NOISE_MHZ)
    return DevicePoint(**(values | changes))


def test_point_figures() -> None:
    point = device_point()

    # 1.44e-24 / (4 * 1.380649e-23 * 300.15 * 1e-4)
    assert point.gamma == pytest.approx(0.868722, rel=1e-5)
    assert device_point(temp=-40.0).gamma == pytest.approx(1.118366, rel=1e-5)
    assert point.transit_frequency == pytest.approx(1.5915494e9, rel=1e-7)
    assert point.gm_id == pytest.approx(10.0)
    assert point.intrinsic_gain == pytest.approx(50.0)


def test_saturation_margin_sign(smooth) -> None:
    assert device_point().saturation_margin == pytest.approx(0.45)
    assert device_point(vds=0.1).saturation_margin == pytest.approx(-0.05)

    point = smooth.point(1.0, 0.05, 1e-6, vgs=1.0)
    assert point.vdsat > 0.05
    assert point.saturation_margin == pytest.approx(0.05 - point.vdsat) and point.saturation_margin < 0


# READING
SMALL_RUN = Run(MODEL, CORNER, "tt", TEMP, 1.0, FINGER, (0.0, 0.01, 0.02), (0.05, 0.1), NOISE_MHZ)


def test_read_operating_good() -> None:
    values = tables.read_operating(CASES / "table_operating_good.txt", SMALL_RUN)

    assert set(values) == set(tables.DEVICE_PARAMETERS)
    assert values["id"].shape == (2, 3)
    assert values["id"][0, 0] == pytest.approx(1e-9)
    assert values["id"][1, 2] == pytest.approx(1.21e-9)
    assert values["vth"][0, 1] == pytest.approx(0.45 * 1.1)


@pytest.mark.parametrize("name", ["table_operating_short.txt", "table_operating_nan.txt",
                                  "table_operating_offgrid.txt", "table_operating_garbled.txt",
                                  "table_operating_missing.txt"])
def test_read_operating_refused(name) -> None:
    path = CASES / name
    with pytest.raises(SimulationError) as caught:
        tables.read_operating(path, SMALL_RUN)
    assert str(path) in str(caught.value)


def test_read_operating_wrong_grid() -> None:
    longer = Run(MODEL, CORNER, "tt", TEMP, 1.0, FINGER, (0.0, 0.01, 0.02, 0.03), (0.05, 0.1), NOISE_MHZ)
    with pytest.raises(SimulationError, match="rows"):
        tables.read_operating(CASES / "table_operating_good.txt", longer)


def test_read_noise_good() -> None:
    noise = tables.read_noise(CASES / "table_noise_good.txt", SMALL_RUN)

    assert noise.shape == (2, 3)
    assert noise[0, 0] == pytest.approx(2e-13)
    assert noise[0, 2] == pytest.approx(6e-13)
    assert noise[1, 1] == pytest.approx(1e-12)


def test_read_noise_pfet_signs() -> None:
    run = Run("pfet_01v8_lvt", CORNER, "tt", TEMP, 1.0, 6.0, (0.0, 0.01, 0.02), (0.05, 0.1), NOISE_MHZ)
    noise = tables.read_noise(CASES / "table_noise_pfet.txt", run)

    assert noise[1, 2] == pytest.approx(1.2e-12)
    with pytest.raises(SimulationError, match="off the grid"):
        tables.read_noise(CASES / "table_noise_good.txt", run)


@pytest.mark.parametrize("name", ["table_noise_garbled.txt", "table_noise_short.txt", "table_noise_offgrid.txt",
                                  "table_noise_nan.txt", "table_noise_missing.txt"])
def test_read_noise_refused(name) -> None:
    path = CASES / name
    with pytest.raises(SimulationError) as caught:
        tables.read_noise(path, SMALL_RUN)
    assert str(path) in str(caught.value)


def test_convert_signs_and_width() -> None:
    raw = {"id": -20e-6, "gm": -2e-4, "gds": -4e-6, "gmbs": -4e-5, "vth": -0.45, "vdsat": -0.12,
           "cgg": 2e-15, "cgs": -1.2e-15, "cgd": -0.3e-15, "cgb": -0.5e-15,
           "cdg": -0.9e-15, "cdd": 0.05e-15, "cds": 0.7e-15, "cdb": 0.15e-15,
           "csg": -1.0e-15, "csd": -0.01e-15, "css": 1.3e-15, "csb": -0.29e-15,
           "capbd": 0.6e-15, "capbs": 0.7e-15, "cgso": 0.1e-15, "cgdo": 0.2e-15, "cgbo": 0.05e-15}
    table = tables.convert({name: np.array([value]) for name, value in raw.items()}, np.array([2e-12]), 0.5)
    expected = {"id": 40e-6, "gm": 4e-4, "gds": 8e-6, "gmb": 8e-5, "cgg": 4.7e-15, "cgs": 2.6e-15, "cgd": 1.0e-15,
                "cdg": 2.2e-15, "cdd": 0.5e-15, "cds": -1.4e-15, "csg": 2.2e-15, "csd": 0.02e-15, "css": 2.8e-15,
                "cjd": 1.2e-15, "cjs": 1.4e-15, "vth": 0.45, "vdsat": 0.12, "noise": 8e-24}

    assert set(table) == set(QUANTITIES)
    for name, value in expected.items():
        assert table[name][0] == pytest.approx(value, rel=1e-12), name


def point_with(**capacitances: float) -> DevicePoint:
    values = {name: 0.0 for name in (*tables.MATRIX, *tables.JUNCTIONS)} | capacitances
    return DevicePoint(MODEL, CORNER, TEMP, 1.0, 10.0, 0.6, 0.6, 10e-6, 1e-4, 1e-6, 2e-5,
                       *(values[name] for name in (*tables.MATRIX, *tables.JUNCTIONS)), 0.4, 0.1, 1e-12, NOISE_MHZ)


def test_matrix_of_a_saturated_device() -> None:
    # Drain row of a saturated device: little self capacitance, the charge following the gate and source.
    point = point_with(cgg=10e-15, cgs=7e-15, cgd=1e-15, cdg=-4e-15, cdd=1.2e-15, cds=-5e-15, csg=6e-15,
                       csd=0.1e-15, css=9e-15, cjd=2e-15, cjs=3e-15)
    matrix = point.matrix()
    order = tables.TERMINALS

    assert order == ("d", "g", "s", "b")
    assert matrix[0, 0] == pytest.approx(3.2e-15)
    assert matrix[0, 1] == pytest.approx(4e-15)
    assert matrix[0, 2] == pytest.approx(5e-15)
    assert matrix[1, 2] == pytest.approx(-7e-15)
    assert matrix[2, 2] == pytest.approx(12e-15)
    assert np.allclose(matrix.sum(axis=0), 0, atol=1e-28) and np.allclose(matrix.sum(axis=1), 0, atol=1e-28)
    assert point.cdb == pytest.approx(-matrix[0, 3])
    assert point.csb == pytest.approx(-matrix[2, 3])
    assert point.matrix(junctions=False)[0, 0] == pytest.approx(1.2e-15)


# LOADING

def small_plan() -> tuple[SimpleNamespace, SimpleNamespace]:
    device = SimpleNamespace(model=MODEL, finger=FINGER, lengths=[0.5, 1.0])
    design = SimpleNamespace(kit="sky130", tables=SimpleNamespace(vgs_step=0.5, vds_step=0.5, noise_mhz=NOISE_MHZ,
                                                                  devices=[device]))
    limits = SimpleNamespace(corners=[SimpleNamespace(name=CORNER, process="tt", temp=27, vdd=1.0)])
    return design, limits


@pytest.fixture
def built(tmp_path, monkeypatch) -> tuple[SimpleNamespace, SimpleNamespace, Path, list[Run]]:
    # The version is fixed to keep ngspice out of these cases, and the keys are made with the same string.
    monkeypatch.setattr(tables, "ngspice_version", lambda: "ngspice-test")
    design, limits = small_plan()
    runs = tables.plan_runs(design, limits)
    library = ngspice.kit_library(kit_folder(design.kit))
    kit = tables.kit_digest(library)
    entries = {}
    for run in runs:
        shape = (len(run.vds), len(run.vgs))
        table = {name: np.full(shape, 1e-6 / run.length) for name in QUANTITIES}
        tables.save_table(tables.table_path(tmp_path, run), run, table)
        entries[run.name] = {"key": tables.run_key(tables.deck(run, library), kit, "ngspice-test"),
                             "file": tables.table_path(tmp_path, run).relative_to(tmp_path).as_posix()}
    (tmp_path / "manifest.json").write_text(json.dumps({"format": tables.FORMAT, "runs": entries}))
    return design, limits, tmp_path, runs


def test_load_good(built) -> None:
    design, limits, folder, runs = built
    table = tables.load(design, limits, folder).table(MODEL, CORNER)

    assert table.lengths == (0.5, 1.0)
    assert list(table.vgs) == [0.0, 0.5, 1.0] and list(table.vds) == [0.5, 1.0]
    assert table.point(1.0, 0.5, 1e-6, vgs=0.5).width == pytest.approx(1.0)


def test_load_no_manifest(built) -> None:
    design, limits, folder, runs = built
    (folder / "manifest.json").unlink()
    with pytest.raises(TableError, match="no tables"):
        tables.load(design, limits, folder)


@pytest.mark.parametrize("text", ["{not json", "{}", '{"runs": []}', "[1, 2]"])
def test_load_garbled_manifest(built, text) -> None:
    design, limits, folder, runs = built
    (folder / "manifest.json").write_text(text)
    with pytest.raises(TableError, match="garbled"):
        tables.load(design, limits, folder)


def test_load_manifest_entry_not_object(built) -> None:
    design, limits, folder, runs = built
    (folder / "manifest.json").write_text(json.dumps({"runs": {run.name: "garbled" for run in runs}}))
    with pytest.raises(TableError):
        tables.load(design, limits, folder)


def test_load_missing_table(built) -> None:
    design, limits, folder, runs = built
    tables.table_path(folder, runs[1]).unlink()
    with pytest.raises(TableError, match=f"missing \\(first {runs[1].name}\\)"):
        tables.load(design, limits, folder)


def test_load_stale_key(built) -> None:
    design, limits, folder, runs = built
    manifest = json.loads((folder / "manifest.json").read_text())
    manifest["runs"][runs[0].name]["key"] = "0" * 64
    (folder / "manifest.json").write_text(json.dumps(manifest))
    with pytest.raises(TableError, match=f"stale \\(first {runs[0].name}\\)"):
        tables.load(design, limits, folder)


def test_load_garbled_table(built) -> None:
    design, limits, folder, runs = built
    path = tables.table_path(folder, runs[0])
    path.write_text("garbled")
    with pytest.raises(TableError, match="garbled"):
        tables.load(design, limits, folder)


def test_load_table_without_quantity(built) -> None:
    design, limits, folder, runs = built
    path = tables.table_path(folder, runs[0])
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files if name != "gm"}
    with open(path, "wb") as stream:
        np.savez(stream, **arrays)
    with pytest.raises(TableError, match="garbled"):
        tables.load(design, limits, folder)


def test_load_truncated_table(built) -> None:
    design, limits, folder, runs = built
    path = tables.table_path(folder, runs[0])
    path.write_bytes(path.read_bytes()[:200])
    with pytest.raises(TableError, match="garbled"):
        tables.load(design, limits, folder)
