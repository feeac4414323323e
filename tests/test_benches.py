from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from mosaic_gain import bench as command, hd3, ngspice, noise
from mosaic_gain.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "pga2"
CASES = Path(__file__).resolve().parent / "cases"

SUPPLY = 1.5  # V
TEMPERATURE = 27.0  # degC, ngspice's resistors take the circuit temperature
BOLTZMANN = 1.380649e-23  # J/K
BIAS_CURRENT = 5e-6  # A, the benches' IBIAS source, drawn from VDD
COMMON_MODE = 0.75  # V
FILTER_RESISTANCE = 1.0  # ohm
GLITCH_RESISTANCE = 1e3  # ohm, fixed in the stand-in
GLITCH_TIME = 50e-9  # s
EDGE_TIME = 1e-9  # s, the op bench's code edges
TIME_STEP = 2e-9  # s, the op bench's largest transient step
HEADROOMS = {"vsd_m1p": 0.20, "vsd_m1n": 0.22, "vsd_mi1p": 0.30, "vsd_mi1n": 0.31}  # V
STANDIN_VTO = 0.4  # V, of the stand-in's level-1 devices
STANDIN_KP = 100e-6  # A/V^2
STANDIN_SWITCH_VTH = 0.4358  # V, vth that ngspice gives the stand-in's BSIM4 switches, read from one op run
SWITCH_LEVEL = 0.7  # V, both ends of every RS switch
SWITCH_WIDTHS = {2: (2.0, 3.0), 6: (4.0, 5.0), 10: (6.0, None), 14: (8.0, None), 18: (10.0, None)}  # um, n and Q
MIRROR_BETA = STANDIN_KP * 10  # A/V^2, W/L of 10 for XM2P and XM2N

AC_FIGURES = ("gain_db", "gain_error_db", "bw_mhz", "band_flatness_db", "peaking_db")
NOISE_FIGURES = ("vn_in_nv", "vn_out_nv")
OP_FIGURES = ("idd_ua", "vsd_m1p_mv", "vsd_m1n_mv", "vsd_mi1p_mv", "vsd_mi1n_mv", "output_cm_mv", "vcm_mv",
              "v_sp_mv", "v_sn_mv", "rs_switch_ohm", "cs_switch_od_mv", "cs_keeper_od_mv")
STEP_FIGURES = ("cm_held_mv", "cm_glitch_mv")
HEADER = re.compile(r"^code (\d+)(?:, load stage code (\d+))?$")


# STAND-IN
@dataclass(frozen=True)
class Standin:
    gain_offset: float = 0.0  # dB on every code
    corner: float = 100e6  # Hz, natural frequency of the low-pass
    quality: float = 0.6
    input_resistance: float = 1e3  # ohm, in series with each input
    supply_resistance: float = 15e3  # ohm
    supply_step: float = 1e-6  # A per code step
    first_step: float = 0.0  # V of output common mode from first_step_code on
    first_step_code: int = 3
    second_step: float = 0.0
    second_step_code: int = 5
    first_glitch: float = 0.0  # V of output common mode, decaying from the edge into code 1
    later_glitch: float = 0.0  # V, from the edges into codes 3, 5 and 7
    cubic: float = 0.0  # 1/V^2, the gain falls by cubic x^2 at an input x
    input_offset: float = 0.0  # V, in series with INP
    supply_coupling: float = 0.0  # differential output over supply
    m2_drain: float = 0.1  # V, drain of the mirror stand-ins at zero input
    m2_swing: float = 0.5  # of the stage's differential input, on the drain of each mirror stand-in
    m2_gate: float = 1.4  # V

    def parameters(self) -> str:
        omega = 2 * math.pi * self.corner
        values = {"gain_offset": self.gain_offset, "input_resistance": self.input_resistance,
                  "filter_resistance": FILTER_RESISTANCE,
                  "filter_inductance": self.quality * FILTER_RESISTANCE / omega,
                  "filter_capacitance": 1 / (self.quality * FILTER_RESISTANCE * omega),
                  "common_mode": COMMON_MODE, "first_step": self.first_step, "first_step_code": self.first_step_code,
                  "second_step": self.second_step, "second_step_code": self.second_step_code,
                  "first_glitch": self.first_glitch, "later_glitch": self.later_glitch,
                  "glitch_capacitance": GLITCH_TIME / GLITCH_RESISTANCE,
                  "supply_resistance": self.supply_resistance, "supply_step": self.supply_step,
                  "cubic": self.cubic, "input_offset": self.input_offset,
                  "supply_coupling": self.supply_coupling, "m2_drain": self.m2_drain, "m2_swing": self.m2_swing,
                  "m2_gate": self.m2_gate, "switch_level": SWITCH_LEVEL, "standin_vto": STANDIN_VTO,
                  "standin_kp": STANDIN_KP, "standin_switch_vth": STANDIN_SWITCH_VTH} | HEADROOMS
        return "\n".join(f".param {name}={value!r}" for name, value in values.items())


FLAT = Standin(corner=100e6, quality=0.6)
PEAKING = Standin(corner=60e6, quality=1.0)


# RUNNING
def run_bench(bench: str, folder: Path, standin: Standin = FLAT, case: str = "pga2_standin.sp") -> str:
    """A deck on a stand-in, as the bench command runs it. The op deck's RS switch lines always come from the whole
    stand-in, so that a garbled one fails in ngspice as the deck meets it."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    deck = "\n".join([title, f".param vdd={SUPPLY}", f".temp {TEMPERATURE}", standin.parameters(),
                      (CASES / case).read_text(), body])
    deck = command.fill_switches(deck, (CASES / "pga2_standin.sp").read_text(), "pga2_standin.sp")
    return ngspice.run(deck, folder / bench, bench)


def split_blocks(log: str, source: str = "log") -> dict[tuple[int, int | None], str]:
    """The text after each code line, up to the next, by (code, load stage code)."""
    lines: dict[tuple[int, int | None], list[str]] = {}
    key = None
    for line in log.splitlines():
        if header := HEADER.match(line.strip()):
            key = (int(header[1]), None if header[2] is None else int(header[2]))
            if key in lines:
                raise SimulationError(f"{source}: '{line.strip()}' printed twice")
            lines[key] = []
        elif key is not None:
            lines[key].append(line)
    if not lines:
        raise SimulationError(f"{source}: no code block printed")
    return {key: "\n".join(text) for key, text in lines.items()}


def block_name(key: tuple[int, int | None]) -> str:
    return f"code {key[0]}" + ("" if key[1] is None else f", load stage code {key[1]}")


def read_blocks(log: str, names: tuple[str, ...], source: str) -> dict[tuple[int, int | None], dict[str, float]]:
    return {key: ngspice.read_values(text, names, f"{source}, {block_name(key)}")
            for key, text in split_blocks(log, source).items()}


# HAND FIGURES
def response_db(standin: Standin, frequency: float) -> float:
    ratio = frequency / standin.corner
    return -10 * math.log10((1 - ratio**2) ** 2 + (ratio / standin.quality) ** 2)


def bandwidth(standin: Standin) -> float:
    # 3 dB under the 1 MHz gain: (1 - u)^2 + u / Q^2 = 10^0.3 * D(1 MHz), with u the squared frequency ratio
    slope = 2 - 1 / standin.quality**2
    target = 10**0.3 * 10 ** (-response_db(standin, 1e6) / 10)
    ratio_squared = (slope + math.sqrt(slope**2 - 4 * (1 - target))) / 2
    return standin.corner * math.sqrt(ratio_squared)


def peaking(standin: Standin) -> float:
    quality = standin.quality
    if quality <= 1 / math.sqrt(2):
        return 0.0
    return 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality**2))) - response_db(standin, 1e6)


def noise_density(standin: Standin) -> float:
    # The filter resistor's noise sits behind the 18 dB gain.
    thermal = 4 * BOLTZMANN * (TEMPERATURE + 273.15)
    gain = 10 ** (18 / 20)
    return math.sqrt(2 * thermal * standin.input_resistance + thermal * FILTER_RESISTANCE / gain**2)


def glitch_peak(standin: Standin) -> float:
    # A 1 ns ramp through a 50 ns high-pass
    largest = max(abs(standin.first_glitch), abs(standin.later_glitch))
    return largest * GLITCH_TIME / EDGE_TIME * (1 - math.exp(-EDGE_TIME / GLITCH_TIME))


# AC BENCH
def test_ac_runs_with_the_runner(tmp_path) -> None:
    assert len(read_blocks(run_bench("ac", tmp_path), AC_FIGURES, "ac.log")) == 25


@pytest.mark.parametrize("standin", [FLAT, PEAKING], ids=["flat", "peaking"])
def test_ac_figures(tmp_path, standin) -> None:
    blocks = read_blocks(run_bench("ac", tmp_path, standin), AC_FIGURES, "ac.log")

    assert set(blocks) == {(code, load) for code in range(5) for load in range(5)}
    for (code, _), figures in blocks.items():
        assert figures["gain_db"] == pytest.approx(2 + 4 * code + response_db(standin, 4e6), abs=0.002)
        assert figures["gain_error_db"] == pytest.approx(response_db(standin, 4e6), abs=0.002)
        assert figures["bw_mhz"] == pytest.approx(bandwidth(standin) / 1e6, rel=0.005)
        assert figures["band_flatness_db"] == pytest.approx(
            response_db(standin, 12.33e6) - response_db(standin, 1e6), abs=0.002)
        assert figures["peaking_db"] == pytest.approx(peaking(standin), abs=0.005)


def test_no_peaking_prints_zero(tmp_path) -> None:
    blocks = read_blocks(run_bench("ac", tmp_path, FLAT), AC_FIGURES, "ac.log")

    assert {figures["peaking_db"] for figures in blocks.values()} == {0.0}


@pytest.mark.parametrize("error", [0.71, 0.69, -0.69, -0.71])
def test_gain_error_at_limit(tmp_path, error) -> None:
    standin = Standin(gain_offset=error - response_db(FLAT, 4e6))
    blocks = read_blocks(run_bench("ac", tmp_path, standin), AC_FIGURES, "ac.log")

    assert len(blocks) == 25
    for figures in blocks.values():
        assert figures["gain_error_db"] == pytest.approx(error, abs=0.002)
        assert (abs(figures["gain_error_db"]) > 0.7) is (abs(error) > 0.7)


# NOISE BENCH
def test_noise_figures(tmp_path) -> None:
    log = run_bench("noise", tmp_path)
    blocks = read_blocks(log, NOISE_FIGURES, "noise.log")
    output_gain = 10 ** ((18 + response_db(FLAT, 4e6)) / 20)

    assert "TEMP = 27.000000" in log
    assert set(blocks) == {(4, load) for load in range(5)}
    for figures in blocks.values():
        assert figures["vn_in_nv"] == pytest.approx(noise_density(FLAT) * 1e9, rel=0.02)
        assert figures["vn_out_nv"] == pytest.approx(noise_density(FLAT) * output_gain * 1e9, rel=0.02)


def test_noise_sources_against_hand(tmp_path) -> None:
    """Each input resistor adds its 4kTR at the input, the filter resistor its own behind the 18 dB gain, and no
    other element of either stand-in reaches the outputs."""
    run_bench("noise", tmp_path)
    found = noise.sources(noise.read_raw(tmp_path / "noise" / noise.raw_name(4, 0)))
    thermal = 4 * BOLTZMANN * (TEMPERATURE + 273.15)

    assert sorted(path.name for path in (tmp_path / "noise").glob("*.raw")) == [noise.raw_name(4, 0)]
    assert found.density("RINP") == pytest.approx(math.sqrt(thermal * FLAT.input_resistance) * 1e9, rel=0.01)
    assert found.density("RINN") == pytest.approx(math.sqrt(thermal * FLAT.input_resistance) * 1e9, rel=0.01)
    assert found.density("RFILTER") == pytest.approx(math.sqrt(thermal * FILTER_RESISTANCE) / 10 ** (18 / 20) * 1e9,
                                                     rel=0.01)
    assert math.sqrt(found.total) == pytest.approx(noise_density(FLAT), rel=0.02)
    others = {name: share for name, share in found.powers.items() if name not in ("RINP", "RINN", "RFILTER")}
    assert {"X.RINP", "MSR2Q", "M2P", "RKICK"} <= set(others)
    assert sum(others.values()) < 1e-6 * found.total


# OP BENCH
def test_op_figures(tmp_path) -> None:
    standin = Standin(first_step=0.049, first_step_code=3)
    blocks = read_blocks(run_bench("op", tmp_path, standin), OP_FIGURES, "op.log")

    assert set(blocks) == {(code, None) for code in range(8)}
    for (code, _), figures in blocks.items():
        supply = SUPPLY / standin.supply_resistance + standin.supply_step * code + BIAS_CURRENT
        assert figures["idd_ua"] == pytest.approx(supply * 1e6, abs=0.01)
        for name, headroom in HEADROOMS.items():
            assert figures[f"{name}_mv"] == pytest.approx(headroom * 1e3, abs=0.01)
        assert figures["vcm_mv"] == pytest.approx(COMMON_MODE * 1e3, abs=0.01)
        assert figures["output_cm_mv"] - figures["vcm_mv"] == pytest.approx(49.0 if code >= 3 else 0.0, abs=0.01)
        assert figures["v_sp_mv"] == pytest.approx((SUPPLY - HEADROOMS["vsd_mi1p"]) * 1e3, abs=0.01)
        assert figures["v_sn_mv"] == pytest.approx((SUPPLY - HEADROOMS["vsd_mi1n"]) * 1e3, abs=0.01)
        assert figures["rs_switch_ohm"] == pytest.approx(switch_resistance(min(code, 4)), rel=1e-4)
        assert figures["cs_switch_od_mv"] == pytest.approx(CS_SWITCH_OVERDRIVE[min(code, 4)], abs=1.0)
        assert figures["cs_keeper_od_mv"] == pytest.approx(CS_KEEPER_OVERDRIVE[min(code, 4)], abs=1.0)


# The least overdrive in mV that the stand-in's gate sources set, by code: of the code's CS switches, with a
# gate's larger half (6 dB: the pfet's 520 over its nfet's 420, then N's 480 under it), and of every other code's
# keepers, of which the 18 dB code's N (120) is least unless the code is 18 dB, where the 14 dB code's P is, at
# 140 from its drain (-60 from its source pin).
CS_SWITCH_OVERDRIVE = (300.0, 480.0, 560.0, 250.0, 640.0)
CS_KEEPER_OVERDRIVE = (120.0, 120.0, 120.0, 120.0, 140.0)


def switch_resistance(code: int) -> float:
    """1/gds of the stand-in's switch of a code's branch, an nfet with its gate at the supply and, where the branch
    has one, a pfet with its gate at 0, both in triode at zero drain-source voltage."""
    nfet, pfet = SWITCH_WIDTHS[2 + 4 * code]
    conductance = STANDIN_KP * nfet * (SUPPLY - SWITCH_LEVEL - STANDIN_VTO)
    if pfet is not None:
        conductance += STANDIN_KP * pfet * (SWITCH_LEVEL - STANDIN_VTO)
    return 1 / conductance


def test_switch_resistances_differ_by_code() -> None:
    """The hand values that the op test holds are all different, so a wrong branch cannot pass."""
    assert len({round(switch_resistance(code), 3) for code in range(5)}) == 5


@pytest.mark.parametrize("standin, excursion", [
    (Standin(first_step=0.049), 49.0),
    (Standin(first_step=0.051), 51.0),
    (Standin(first_step=-0.051), 51.0),
    (Standin(first_step=0.051, first_step_code=1), 51.0),
    (Standin(first_step=0.051, first_step_code=7), 51.0),
    (Standin(first_step=0.051, first_step_code=2, second_step=-0.030, second_step_code=5), 51.0),
    (Standin(first_step=0.021, first_step_code=2, second_step=0.030, second_step_code=5), 51.0),
], ids=["under", "past", "downward", "from_code_1", "at_code_7", "largest_first", "largest_last"])
def test_common_mode_step(tmp_path, standin, excursion) -> None:
    figures = ngspice.read_values(run_bench("op", tmp_path, standin), STEP_FIGURES, "op.log")

    assert figures["cm_held_mv"] == pytest.approx(excursion, abs=0.01)
    assert figures["cm_glitch_mv"] == pytest.approx(excursion, abs=0.01)
    assert (figures["cm_held_mv"] > 50) is (excursion > 50)


@pytest.mark.parametrize("standin", [
    Standin(first_glitch=0.03, later_glitch=0.01),
    Standin(first_glitch=0.01, later_glitch=0.03),
    Standin(first_glitch=-0.03, later_glitch=-0.01),
], ids=["largest_first", "largest_later", "downward"])
def test_common_mode_glitch(tmp_path, standin) -> None:
    figures = ngspice.read_values(run_bench("op", tmp_path, standin), STEP_FIGURES, "op.log")
    # The held figure is the largest glitch's first sample past 100 ns from the edge's start,
    # within one time step, and the glitch decays from the edge's end.
    peak = glitch_peak(standin) * 1e3
    decay = 100e-9 - EDGE_TIME

    assert figures["cm_glitch_mv"] == pytest.approx(peak, rel=0.01)
    assert peak * math.exp(-(decay + TIME_STEP) / GLITCH_TIME) <= figures["cm_held_mv"]
    assert figures["cm_held_mv"] <= peak * math.exp(-decay / GLITCH_TIME)


# HD3 BENCHES
HD3_CUBIC = 35.0  # 1/V^2, near -50 dBc at 18 dB and 300 mVpp
LOADED = [(4, 0)]  # the hd3_max_gain bench's pair
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def hand_hd3(standin: Standin, code: int, reached_pp: float) -> float:
    """HD3 in dBc of the stand-in's cubic gain behind its low-pass, at the fundamental it reached."""
    gain = 10 ** ((2 + 4 * code + standin.gain_offset) / 20)
    first, third = (10 ** (response_db(standin, order * 4e6) / 20) for order in (1, 3))
    wanted = reached_pp / 2 / (gain * first)
    amplitude = wanted
    for _ in range(50):
        amplitude = wanted + 0.75 * standin.cubic * amplitude**3
    return 20 * math.log10(standin.cubic * amplitude**3 / 4 * third / wanted)


def fourier_tables(log: str) -> list[dict[int, float]]:
    """Magnitude by harmonic of every table that ngspice's fourier printed, in the order printed."""
    tables: list[dict[int, float]] = []
    inside = False
    for line in log.splitlines():
        if line.startswith("Fourier analysis for vd"):
            tables.append({})
            inside = True
        elif inside and (match := FOURIER_ROW.match(line)):
            tables[-1][int(match[1])] = float(match[3])
        elif inside and tables[-1] and not line.strip():
            inside = False
    return tables


@pytest.mark.parametrize("standin", [Standin(cubic=HD3_CUBIC), Standin(cubic=HD3_CUBIC, gain_offset=-0.7),
                                     Standin(cubic=HD3_CUBIC, gain_offset=0.7)], ids=["nominal", "low", "high"])
def test_hd3_max_gain_reaches_300_mvpp_and_hand_hd3(tmp_path, standin) -> None:
    log = run_bench("hd3_max_gain", tmp_path, standin)
    tones, problems = hd3.judge(tmp_path / "hd3_max_gain", LOADED)

    assert problems == []
    assert [(tone.code, tone.load) for tone in tones] == LOADED
    assert log.count("small-signal gain at code 4, load stage code 0") == 1
    assert log.count("run 1 at code 4, load stage code 0") == 1 and log.count("run 2 at code 4") == 1
    assert "run 3 at" not in log
    for tone in tones:
        assert tone.fundamental_pp == pytest.approx(0.3, rel=0.01)
        assert tone.hd3_dbc == pytest.approx(hand_hd3(standin, 4, tone.fundamental_pp), abs=0.5)
        assert -52 < tone.hd3_dbc < -48


@pytest.mark.parametrize("offset, refused", [(-6.1, True), (-5.9, False), (6.1, True), (5.9, False)])
def test_hd3_small_signal_gain_far_off_nominal_is_not_taken(tmp_path, offset, refused) -> None:
    log = run_bench("hd3_max_gain", tmp_path, Standin(gain_offset=offset))
    tones, problems = hd3.judge(tmp_path / "hd3_max_gain", LOADED)

    assert ("refused, nominal gain taken" in log) is refused
    assert problems == []
    assert tones[0].fundamental_pp == pytest.approx(0.3, rel=0.01)


def test_hd3_against_ngspice_fourier_of_the_same_waveform(tmp_path) -> None:
    standin = Standin(cubic=HD3_CUBIC)
    log = run_bench("hd3_max_gain", tmp_path, standin)
    tones, _ = hd3.judge(tmp_path / "hd3_max_gain", LOADED)
    tables = fourier_tables(log)

    assert len(tables) == 1
    for tone, table in zip(tones, tables):
        assert 20 * math.log10(table[3] / table[1]) == pytest.approx(tone.hd3_dbc, abs=0.2)
        assert 2 * table[1] == pytest.approx(tone.fundamental_pp, rel=0.002)


def test_hd3_bench_runs_every_code(tmp_path) -> None:
    standin = Standin(cubic=HD3_CUBIC / 4)
    run_bench("hd3", tmp_path, standin)
    tones, problems = hd3.judge(tmp_path / "hd3", hd3.pair_list(range(5), [0]))

    assert problems == []
    assert [(tone.code, tone.load) for tone in tones] == [(code, 0) for code in range(5)]
    for tone in tones:
        assert tone.hd3_dbc == pytest.approx(hand_hd3(standin, tone.code, tone.fundamental_pp), abs=0.5)


def test_hd3_bench_fails_where_300_mvpp_cannot_be_reached(tmp_path, monkeypatch, capsys) -> None:
    # The cubic bends the 18 dB code's fundamental over near 220 mVpp, short of 300 mVpp.
    run_bench("hd3_max_gain", tmp_path, Standin(cubic=1000))

    status = hd3.main(["--codes", "4", "--loads", "0"], {"SIGNOFF_DIR": str(tmp_path / "hd3_max_gain")})

    assert status == 1
    assert "outside 300 mVpp +-1%" in capsys.readouterr().err


def mirror_current(vds: float) -> float:
    """Drain current of the stand-in's XM2P or XM2N in triode, of either sign."""
    overdrive = Standin().m2_gate - STANDIN_VTO
    return MIRROR_BETA * (overdrive * vds - vds**2 / 2)


def test_hd3_load_stage_output_and_least_current(tmp_path) -> None:
    standin = Standin()
    run_bench("hd3_max_gain", tmp_path, standin)
    folder = tmp_path / "hd3_max_gain"
    tones, problems = hd3.judge(folder, LOADED)
    _, output = hd3.read_waveform(folder / "hd3_4_0.txt")
    # The load stage's input is the DUT's output: XM2P's drain falls with it, XM2N's rises.
    hand = min(mirror_current(standin.m2_drain + standin.m2_swing * output.min()),
               mirror_current(standin.m2_drain - standin.m2_swing * output.max()))

    assert problems == []
    load = tones[0].load_stage
    assert load.output_pp == pytest.approx(tones[0].fundamental_pp * 10 ** ((2 + response_db(standin, 4e6)) / 20),
                                           rel=1e-3)
    assert load.least_current == pytest.approx(hand, rel=0.01)


# The drain of XM2P crosses zero where m2_swing times the output's 150 mV peak reaches m2_drain, at 0.667.
@pytest.mark.parametrize("swing, conducts", [(0.65, True), (0.68, False)], ids=["above_zero", "below_zero"])
def test_hd3_bench_fails_where_the_load_stage_m2_current_reaches_zero(tmp_path, capsys, swing, conducts) -> None:
    run_bench("hd3_max_gain", tmp_path, Standin(m2_swing=swing))

    status = hd3.main(["--codes", "4", "--loads", "0"], {"SIGNOFF_DIR": str(tmp_path / "hd3_max_gain")})
    output = capsys.readouterr()

    assert "load_m2_least_ua = " in output.out
    assert status == (0 if conducts else 1)
    assert ("current reaches" in output.err) is not conducts


# OFFSET BENCH
OFFSET_FIGURES = {0: "vos_mv", 4: "vos_18db_mv"}  # by code: signoff judges vos_mv, the code with the largest RS


@pytest.mark.parametrize("offset", [3e-3, -5.1e-3])
def test_offset_figures_at_both_codes(tmp_path, offset) -> None:
    standin = Standin(input_offset=offset, cubic=HD3_CUBIC)
    log = run_bench("offset", tmp_path, standin)
    blocks = {key: ngspice.read_values(text, (OFFSET_FIGURES[key[0]], "dc_gain_db", "output_offset_mv"),
                                       f"offset.log, code {key[0]}")
              for key, text in split_blocks(log).items()}

    assert list(blocks) == [(4, None), (0, None)]
    for (code, _), figures in blocks.items():
        gain = 10 ** ((2 + 4 * code) / 20)
        assert figures[OFFSET_FIGURES[code]] == pytest.approx(offset * 1e3, abs=1e-3)
        assert figures["output_offset_mv"] == pytest.approx(gain * (offset - HD3_CUBIC * offset**3) * 1e3, rel=1e-3)
        assert figures["dc_gain_db"] == pytest.approx(2 + 4 * code + 20 * math.log10(1 - 3 * HD3_CUBIC * offset**2),
                                                      abs=0.05)


def test_offset_prints_vos_mv_once(tmp_path) -> None:
    """Signoff refuses a run that prints a figure of a row with a statistic more than once."""
    log = run_bench("offset", tmp_path, Standin(input_offset=1e-3))

    assert len(re.findall(r"^vos_mv\s*=", log, re.MULTILINE)) == 1
    assert len(re.findall(r"^vos_18db_mv\s*=", log, re.MULTILINE)) == 1


# PSRR BENCH
def test_psrr_figures(tmp_path) -> None:
    standin = Standin(supply_coupling=3e-3)
    blocks = read_blocks(run_bench("psrr", tmp_path, standin), ("psrr_db", "supply_gain_db"), "psrr.log")

    assert set(blocks) == {(code, None) for code in range(5)}
    for (code, _), figures in blocks.items():
        signal = 2 + 4 * code + response_db(standin, 1e6)
        assert figures["supply_gain_db"] == pytest.approx(20 * math.log10(3e-3), abs=0.01)
        assert figures["psrr_db"] == pytest.approx(signal - 20 * math.log10(3e-3), abs=0.01)


# GARBLED STAND-INS
@pytest.mark.parametrize("bench", ["ac", "noise", "op", "hd3_max_gain", "hd3", "offset", "psrr"])
@pytest.mark.parametrize("case, says", [
    ("pga2_standin_no_ibias.sp", 'Too many parameters for subcircuit type "pga2"'),
    ("pga2_standin_absent.sp", "unknown subckt"),
])
def test_garbled_standin_fails(tmp_path, bench, case, says) -> None:
    with pytest.raises(SimulationError, match="exited with 1"):
        run_bench(bench, tmp_path, case=case)
    assert says in (tmp_path / bench / f"{bench}.log").read_text()


def test_missing_inner_nets_fail(tmp_path) -> None:
    with pytest.raises(SimulationError, match="vector xdut.sp is not available"):
        run_bench("op", tmp_path, case="pga2_standin_no_inner.sp")


# READING
def test_read_blocks_keeps_each_block() -> None:
    log = "low = 1.0\ncode 0\nidd_ua = 100\nlow = 2.0\ncode 1\nidd_ua = 101\n"

    assert read_blocks(log, ("idd_ua",), "op.log") == {(0, None): {"idd_ua": 100.0}, (1, None): {"idd_ua": 101.0}}


@pytest.mark.parametrize("log, message", [
    ("Error: incomplete or empty netlist\n", "op.log: no code block printed"),
    ("code 0\nidd_ua = 100\ncode 1\n", "op.log, code 1: no value printed for idd_ua"),
    ("code 0, load stage code 2\nidd_ua = nan\n", "op.log, code 0, load stage code 2: idd_ua is not finite"),
    ("code 0\nidd_ua = 100\ncode 0\nidd_ua = 100\n", "op.log: 'code 0' printed twice"),
])
def test_read_blocks_refused(log, message) -> None:
    with pytest.raises(SimulationError, match=re.escape(message)):
        read_blocks(log, ("idd_ua",), "op.log")
