import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from mosaic_gain import cli, model, noise, prediction, report, search
from mosaic_gain.model import Figure, Prediction
from mosaic_gain.noise import NoiseError
from mosaic_gain.prediction import PredictionError
from mosaic_gain.sizing import SizingError
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
GOOD = CASES / "noise_sources_good_raw.txt"
# Input-referred nV/rtHz of the good raw file, whose stage gain at 4 MHz is 10
EXPECTED = {"RS18P": math.sqrt(200.0), "M1P": 12.0, "X.MI2P": 6.0, "decoder": 4.0, "X.RS18P": 2.0}
SIZED_LOG = CASES / "prediction_noise_sources_sized.txt"  # signoff's noise bench at tt_27 on the recorded sizing
SHARE_TOLERANCE = 0.10  # of a group's share, model against bench
COMPARED = ("M1 pair", "MI2 sinks", "MI2 degeneration", "RS")


def changed_raw(tmp_path: Path, old: str, new: str) -> Path:
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "changed.raw"
    path.write_text(text.replace(old, new))
    return path


def printed_lines(powers: dict[str, float] | None = None) -> list[str]:
    found = noise.sources(noise.read_raw(GOOD))
    if powers is not None:
        found = noise.Sources(sum(powers.values()), powers)
    return noise.text(4, 0, found).splitlines()


def stand_in_stage() -> SimpleNamespace:
    """Devices and resistors under the names and roles of the stage."""
    roles = {"M1P": "M1", "M1N": "M1", "MI2P": "MI2", "MB0": "MB0", "MR3": "MR3", "MC1": "MC", "MCA": "MCD",
             "MLP": "ML", "MSC2": "switch", "MSK2P": "keeper"}
    named = SimpleNamespace
    return named(devices=[named(name=name, role=role) for name, role in roles.items()],
                 resistors=named(resistors=[named(name="RS18P"), named(name="RS18N"), named(name="RL2P")]),
                 degeneration=[named(name="RDEGP"), named(name="RDEGN"), named(name="RDEGB")],
                 headroom=named(name="RHEAD"))


# RAW FILE
def test_good_raw_read() -> None:
    vectors = noise.read_raw(GOOD)

    assert len(vectors) == 23
    assert vectors["frequency"] == 4e6
    assert vectors["onoise_r.xdut.xrs18p_1_a.x0.rend1"] == pytest.approx(0.6e-7)


def test_missing_raw_fails(tmp_path) -> None:
    with pytest.raises(NoiseError, match="absent.raw: ngspice wrote no noise sources"):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new, message", [
    ("Flags: real", "Flags: complex", "not an ASCII raw file of one real point"),
    ("No. Points: 1", "No. Points: 2", "not an ASCII raw file of one real point"),
    ("No. Variables: 23", "No. Variables: 2x", "the count of vectors '2x' is not a number"),
    ("No. Variables: 23", "No. Variables: 0", "0 vectors, where the frequency comes first"),
    ("No. Variables: 23", "No. Variables: 24", "'Values:' is not vector 23 with a name and a type"),
    ("No. Variables: 23", "No. Variables: 22", "22 of 22 vectors named, and no 'Values:' after them"),
    ("\t5\tonoise", "\t7\tonoise", "is not vector 5 with a name and a type"),
    ("\t2.000000000000000e-07\n", "\t2.0000000O0000000e-07\n", "onoise_spectrum is '2.0000000O0000000e-07', not a "
                                                               "number"),
    ("\t2.000000000000000e-07\n", "\tnan\n", "onoise_spectrum is nan, not a finite number"),
    ("\t2.000000000000000e-07\n", "", "22 value lines for 23 vectors"),
    ("\t2.000000000000000e-07\n", "\t2e-07\t1e-07\n", "the values are not laid out as one point"),
    (" 0\t4.000000000000000e+06", "\t4.000000000000000e+06", "the values are not laid out as one point"),
    ("xminv2n.msky130_fd_pr__nfet_01v8_lvt.id", "xminv2n.msky130_fd_pr__nfet_01v8_lvt", "comes twice"),
])
def test_garbled_raw_fails(tmp_path, old, new, message) -> None:
    with pytest.raises(NoiseError, match=message):
        noise.read_raw(changed_raw(tmp_path, old, new))


# SOURCES
@pytest.mark.parametrize("vector, name", [
    ("onoise.m.xdut.xpair.xm1n.msky130_fd_pr__pfet_01v8_lvt", "M1N"),
    ("onoise.m.xdut.xmirror.xm3p.msky130_fd_pr__nfet_01v8_lvt", "M3P"),
    ("onoise.m.xdut.xmi2p.msky130_fd_pr__nfet_01v8_lvt", "MI2P"),
    ("onoise.m.xnext.xmlp.msky130_fd_pr__pfet_01v8_lvt", "X.MLP"),
    ("onoise_r.xdut.rnoise_xrl14n_21_b", "RL14N"),
    ("onoise_r.xdut.xrl14n_21_b.x0.rend2", "RL14N"),
    ("onoise_r.xdut.xrdegp_1.x0.rend1", "RDEGP"),
    ("onoise_r.xnext.rnoise_xrhead_3", "X.RHEAD"),
    ("onoise.m.xnext.xdecoder.xmnand2a.msky130_fd_pr__nfet_01v8_lvt", "X.decoder"),
    ("onoise_r.xdut.rinp", "RINP"),
    ("onoise_m.xdut.xmsr2q.mstandin_pfet", "MSR2Q"),
])
def test_source_names(vector, name) -> None:
    assert noise.source_name(vector) == name


@pytest.mark.parametrize("vector", ["onoise_r.rsource", "onoise.m.xother.xm1p.msky130_fd_pr__pfet_01v8_lvt"])
def test_source_outside_the_stages_fails(vector) -> None:
    with pytest.raises(NoiseError, match="is a noise source outside both stages"):
        noise.source_name(vector)


def test_sources_of_good_raw() -> None:
    found = noise.sources(noise.read_raw(GOOD))

    assert math.sqrt(found.total) * 1e9 == pytest.approx(20.0, rel=1e-12)
    assert set(found.powers) == set(EXPECTED)
    for name, density in EXPECTED.items():
        assert found.density(name) == pytest.approx(density, rel=1e-9)
    assert found.share("RS18P") == pytest.approx(50.0, rel=1e-9)
    assert sum(found.share(name) for name in found.powers) == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("\t1.200000000000000e-07\n", "\t1.300000000000000e-07\n",
     "the devices' output noise adds up to 206.155 nV/rtHz, not the 200 nV/rtHz of onoise_spectrum"),
    ("\t2.000000000000000e-08\n", "\t0.000000000000000e+00\n", "no positive inoise_spectrum"),
    ("xnext.xmi2p", "xother.xmi2p", "outside both stages"),
])
def test_inconsistent_sources_fail(tmp_path, old, new, message) -> None:
    with pytest.raises(NoiseError, match=message):
        noise.sources(noise.read_raw(changed_raw(tmp_path, old, new)))


def test_spectra_without_summary_fail() -> None:
    with pytest.raises(NoiseError, match="no device's noise, so the analysis ran without a summary"):
        noise.sources({"frequency": 4e6, "inoise_spectrum": 2e-8, "onoise_spectrum": 2e-7})


@pytest.mark.parametrize("powers", [{"A": 1.0, "B": 2.0, "C": 2.0}, {"C": 2.0, "B": 2.0, "A": 1.0}])
def test_ranked_largest_first_in_either_order(powers) -> None:
    assert noise.ranked(powers) == [("B", 2.0), ("C", 2.0), ("A", 1.0)]


# PRINTED SOURCES
def test_printed_sources_read_back() -> None:
    lines = printed_lines()
    printed = noise.parse(["code 4, load stage code 0", "vn_in_nv = 20", *lines, "Doing analysis"], "log", 4, 0)

    assert [line.split()[0] for line in lines[1:]] == ["RS18P", "M1P", "X.MI2P", "decoder", "X.RS18P", "total"]
    assert printed.total == pytest.approx(20.0, rel=1e-6)
    assert printed.densities == pytest.approx(EXPECTED, rel=1e-5)
    assert printed.shares["M1P"] == pytest.approx(36.0, rel=1e-5)
    assert printed.powers["X.RS18P"] == pytest.approx(4e-18, rel=1e-5)


def test_block_of_another_pair_fails() -> None:
    with pytest.raises(NoiseError, match="0 blocks of noise sources at code 4, load stage code 1"):
        noise.parse(printed_lines(), "log", 4, 1)
    with pytest.raises(NoiseError, match="0 blocks of noise sources at code 3, load stage code 0"):
        noise.parse(printed_lines(), "log", 3, 0)


def test_block_printed_twice_fails() -> None:
    with pytest.raises(NoiseError, match="2 blocks of noise sources at code 4, load stage code 0"):
        noise.parse(printed_lines() + printed_lines(), "log", 4, 0)


def garbled(lines: list[str], name: str, new: str | None) -> list[str]:
    """The lines with the row of a source replaced, or dropped."""
    index = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    return lines[:index] + ([] if new is None else [new]) + lines[index + 1:]


@pytest.mark.parametrize("name, new, message", [
    ("M1P", "  M1P  1x2  36", r"line 3: M1P has '1x2', not a number"),
    ("M1P", "  M1P  -12  36", "line 3: M1P has -12, not a finite number of zero or more"),
    ("M1P", "  M1P  12  inf", "line 3: M1P has inf, not a finite number of zero or more"),
    ("M1P", "  M1P 12", "line 3: 'M1P 12' is not a source with its density and share, and the block has no total"),
    ("total", None, "the block of noise sources ends without its total"),
    ("M1P", None, "the sources add up to 16 nV/rtHz, not the total of 20 nV/rtHz"),
    ("M1P", "  RS18P  12  36", "line 3: RS18P comes a second time"),
    ("decoder", "  decoder  4  5", r"the shares add up to 101%, not 100%"),
])
def test_garbled_block_fails(name, new, message) -> None:
    with pytest.raises(NoiseError, match=message):
        noise.parse(garbled(printed_lines(), name, new), "log", 4, 0)


def test_block_without_sources_fails() -> None:
    lines = printed_lines()
    with pytest.raises(NoiseError, match="holds no source"):
        noise.parse([lines[0], lines[-1]], "log", 4, 0)


@pytest.mark.parametrize("power, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_total_against_the_sources_at_the_limit(power, passes) -> None:
    total = f"  total  {20 * math.sqrt(power):.9g}  100"
    lines = garbled(printed_lines(), "total", total)
    if passes:
        assert noise.parse(lines, "log", 4, 0).total == pytest.approx(20 * math.sqrt(power))
    else:
        with pytest.raises(NoiseError, match="the sources add up to 20 nV/rtHz"):
            noise.parse(lines, "log", 4, 0)


# GROUPS
@pytest.mark.parametrize("name, label", [
    ("M1N", "M1 pair"), ("MI2P", "MI2 sinks"), ("MB0", "bias and replica"), ("MR3", "bias and replica"),
    ("MC1", "CMFB"), ("MCA", "CMFB"), ("MLP", "ML loads"), ("MSC2", "switches"), ("MSK2P", "switches"),
    ("RS18N", "RS"), ("RL2P", "RL"), ("RDEGP", "MI2 degeneration"), ("RDEGB", "bias and replica"),
    ("RHEAD", "bias and replica"), ("X.M1P", "load stage"), ("X.decoder", "load stage"), ("decoder", "decoder"),
])
def test_groups(name, label) -> None:
    assert noise.group(stand_in_stage(), name) == label


def test_unknown_source_fails() -> None:
    with pytest.raises(NoiseError, match="MQ9 is no device or resistor of the stage"):
        noise.group(stand_in_stage(), "MQ9")


@pytest.mark.parametrize("order", [1, -1])
def test_grouped_largest_first_in_either_order(order) -> None:
    items = [("M1P", 3.0), ("M1N", 3.0), ("RDEGP", 2.0), ("RDEGN", 2.0), ("RS18P", 5.0), ("X.M1P", 0.5)]
    powers = dict(items[::order])
    rows = noise.grouped(stand_in_stage(), powers)

    assert [(label, sorted(names), power) for label, names, power in rows] == [
        ("M1 pair", ["M1N", "M1P"], 6.0), ("RS", ["RS18P"], 5.0), ("MI2 degeneration", ["RDEGN", "RDEGP"], 4.0),
        ("load stage", ["X.M1P"], 0.5)]


# REPORT
def noise_prediction(value: float, powers: dict[str, float]) -> Prediction:
    return Prediction({"noise": Figure("noise", value, "ff_125", "18/2")}, [], [], {},
                      {("ff_125", "18/2"): powers})


def test_report_table() -> None:
    powers = {"M1P": 9e-17, "M1N": 9e-17, "RS18P": 1e-16, "RS18N": 1e-16, "MI2P": 2e-17, "X.M1P": 1e-18}
    value = math.sqrt(sum(powers.values())) * 1e9
    lines = report.noise_table(stand_in_stage(), noise_prediction(value, powers), listed=1).splitlines()
    rows = [[cell.strip() for cell in line.split("|")[1:-1]] for line in lines[2:]]

    assert rows == [["RS", "2 sources", "14.14", "49.9"], ["M1 pair", "2 sources", "13.42", "44.9"],
                    ["MI2 sinks", "MI2P", "4.47", "5.0"], ["load stage", "X.M1P", "1.00", "0.2"],
                    ["total", "", f"{value:.2f}", "100.0"]]


def test_report_table_against_another_figure_fails() -> None:
    powers = {"M1P": 9e-17, "RS18P": 1e-16}
    with pytest.raises(SizingError, match="add up to 13.78 nV/rtHz, not the 14 nV/rtHz predicted"):
        report.noise_table(stand_in_stage(), noise_prediction(14.0, powers))
    with pytest.raises(SizingError, match="holds no noise sources at ff_125, 18/2"):
        report.noise_table(stand_in_stage(), noise_prediction(14.0, {}))


# MODEL AGAINST THE BENCH
@pytest.fixture(scope="module")
def model_sources(sizing_inputs):
    """The model's sources of the recorded sizing at tt_27, 18 dB against the load stage at 2 dB, without the
    layout estimates, as the bench runs the schematic."""
    specification, table_set, facts = sizing_inputs
    key = cli.sizing_key(ROOT / "designs" / "pga2.toml", specification, facts)
    choice = report.read(ROOT / "build" / "sizing" / "pga2.json", key)
    stage = search.settle(choice, table_set, facts, specification.limits.corners)
    op = model.operating(stage, table_set, facts, specification.limits.corner("tt_27"))
    net = model.circuit(stage, op, 18, 2, layout=False)
    total, powers = model.input_noise(net, model.NOISE_MHZ * 1e6)
    return stage, op, total, powers


@pytest.fixture(scope="module")
def bench_sources():
    corner = load_specification(ROOT / "designs" / "pga2.toml").limits.corner("tt_27")
    return prediction.read_sources(SIZED_LOG, corner)


def test_model_names_every_source(model_sources) -> None:
    stage, op, total, powers = model_sources
    resistors = {resistor.name for resistor in (*stage.resistors.resistors, *stage.degeneration, stage.headroom)}
    expected = set()
    for prefix, code in (("", 18), ("X.", 2)):
        expected |= {prefix + name for name in resistors}
        expected |= {prefix + device.name for device in stage.devices if model._point(op, device, code) is not None}

    assert set(powers) == expected
    assert {"M1P", "M1N", "MI2P", "RDEGN", "RS18P", "MSK18P", "X.M1P", "X.RL2N"} <= set(powers)
    assert sum(powers.values()) == pytest.approx(total, rel=1e-12)


def test_sizing_log_read(bench_sources) -> None:
    assert (bench_sources.code, bench_sources.load) == (4, 0)
    assert bench_sources.total == pytest.approx(15.8974, rel=1e-5)
    assert bench_sources.densities["M1P"] == pytest.approx(6.59572, rel=1e-5)
    assert sum(bench_sources.shares.values()) == pytest.approx(100.0, rel=1e-3)


def test_sizing_log_read_for_its_figures() -> None:
    """The sources follow the figures in the same log, which the comparison with the model reads."""
    corner = load_specification(ROOT / "designs" / "pga2.toml").limits.corner("tt_27")
    log = prediction.read_log(SIZED_LOG, "noise", corner)

    assert sorted(log.blocks) == [(4, load) for load in range(5)]
    assert log.blocks[(4, 0)]["vn_in_nv"] == pytest.approx(15.897383053)


def test_sizing_log_of_another_corner(bench_sources) -> None:
    corner = load_specification(ROOT / "designs" / "pga2.toml").limits.corner("ss_m40")
    with pytest.raises(PredictionError, match="the log is of a run at tt_27, not of corner ss_m40"):
        prediction.read_sources(SIZED_LOG, corner)


def group_shares(stage, powers: dict[str, float]) -> dict[str, float]:
    """Each group's share of the power, largest first."""
    total = sum(powers.values())
    return {label: power / total for label, _, power in noise.grouped(stage, powers)}


def share_misses(stage, powers: dict[str, float], bench_powers: dict[str, float]) -> list[str]:
    """The compared groups whose share is off the bench's by more than the tolerance, and any two of them in
    another order than the bench's."""
    model_groups, bench_groups = group_shares(stage, powers), group_shares(stage, bench_powers)
    misses = [label for label in COMPARED if abs(model_groups[label] / bench_groups[label] - 1) > SHARE_TOLERANCE]
    if [label for label in model_groups if label in COMPARED] != [label for label in bench_groups if label in COMPARED]:
        misses.append("order")
    return misses


def test_model_shares_against_bench(model_sources, bench_sources) -> None:
    stage, _, total, powers = model_sources
    bench_powers = bench_sources.powers
    model_groups, bench_groups = group_shares(stage, powers), group_shares(stage, bench_powers)
    for label in COMPARED:
        print(f"{label}: model {100 * model_groups[label]:.2f}%, bench {100 * bench_groups[label]:.2f}%")

    assert math.sqrt(sum(powers.values())) == pytest.approx(math.sqrt(total), rel=0.01)
    assert math.sqrt(sum(bench_powers.values())) * 1e9 == pytest.approx(bench_sources.total, rel=0.01)
    assert share_misses(stage, powers, bench_powers) == []


@pytest.mark.parametrize("changes, misses", [
    ({"M1P": 2.0, "M1N": 2.0}, ["M1 pair", "MI2 sinks", "MI2 degeneration", "RS"]),
    ({"RS18P": 1.12, "RS18N": 1.12}, ["RS"]),
    ({"RS18P": 1.08, "RS18N": 1.08}, []),
    ({"RS18P": 1.4, "RS18N": 1.4}, ["RS", "order"]),
])
def test_model_shares_catch_a_changed_source(model_sources, bench_sources, changes, misses) -> None:
    stage, _, _, powers = model_sources
    changed = {name: power * changes.get(name, 1.0) for name, power in powers.items()}
    assert share_misses(stage, changed, bench_sources.powers) == misses


def test_model_shares_catch_swapped_sources(model_sources, bench_sources) -> None:
    stage, _, _, powers = model_sources
    swapped = dict(powers, MI2P=powers["RDEGP"], RDEGP=powers["MI2P"], MI2N=powers["RDEGN"], RDEGN=powers["MI2N"])
    assert share_misses(stage, swapped, bench_sources.powers) == ["MI2 sinks", "MI2 degeneration", "order"]
