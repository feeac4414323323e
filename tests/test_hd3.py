from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from mosaic_gain import hd3
from mosaic_gain.hd3 import WaveformError

TONE = 4e6  # Hz
STEP = 0.5e-9  # s, the benches' grid
PERIODS = 8
START = 3e-6  # s


# WAVEFORMS
def tone_samples(fundamental_pp: float = 0.3, hd3_dbc: float = -60.0, hd2_dbc: float = -70.0,
                 offset: float = 0.02, periods: int = PERIODS, step: float = STEP, endpoint: bool = True,
                 frequency: float = TONE) -> tuple[np.ndarray, np.ndarray]:
    count = round(periods / (frequency * step)) + (1 if endpoint else 0)
    time = START + step * np.arange(count)
    phase = 2 * math.pi * frequency * (time - START)
    first = fundamental_pp / 2
    value = (offset + first * np.sin(phase + 0.3) + first * 10 ** (hd2_dbc / 20) * np.cos(2 * phase)
             + first * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 1.1) + 1e-4 * np.sin(5 * phase))
    return time, value


def write_waveform(path: Path, time: np.ndarray, value: np.ndarray) -> Path:
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, value)))
    return path


BIAS = 16e-6  # A, the load stage's M2 at rest
SWING = 12e-6  # A peak


def current_samples(dip: float | None = None, dip_time: float = START + 0.3 / TONE, periods: int = PERIODS,
                    start: float = START) -> tuple[np.ndarray, np.ndarray]:
    """A drain current at uneven time points, as the simulator writes it, with one sample set to dip."""
    steps = STEP * (0.6 + 0.8 * (np.arange(4 * periods * 250) % 7) / 6)
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= START + periods / TONE + STEP]
    value = BIAS + SWING * np.sin(2 * math.pi * TONE * (time - START))
    if dip is not None:
        index = int(np.argmin(abs(time - dip_time)))
        value[index] = dip
    return time, value


def write_load(folder: Path, code: int, load: int, output_pp: float = 0.378,
               m2p: tuple[np.ndarray, np.ndarray] | None = None, m2n: tuple[np.ndarray, np.ndarray] | None = None,
               **tone) -> None:
    """The load stage's records of one pair: its output on the judged grid and its two M2 currents."""
    write_waveform(folder / f"next_{code}_{load}.txt", *tone_samples(fundamental_pp=output_pp, **tone))
    write_waveform(folder / f"m2p_{code}_{load}.txt", *(m2p or current_samples()))
    write_waveform(folder / f"m2n_{code}_{load}.txt", *(m2n or current_samples()))


def write_pair(folder: Path, code: int, load: int, **tone) -> None:
    """Every record that the hd3 decks write for one pair."""
    write_waveform(folder / f"hd3_{code}_{load}.txt", *tone_samples(**tone))
    write_load(folder, code, load)


# MEASURE
@pytest.mark.parametrize("level", [-40.0, -50.0, -75.0])
def test_known_hd3_within_half_a_decibel(tmp_path, level) -> None:
    path = write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples(hd3_dbc=level))

    tone = hd3.measure(path, 4, 0)

    assert tone.hd3_dbc == pytest.approx(level, abs=0.5)
    assert tone.hd3_dbc == pytest.approx(level, abs=0.01)
    assert tone.fundamental_pp == pytest.approx(0.3, rel=1e-4)
    assert tone.periods == PERIODS


def test_second_harmonic_is_not_taken_for_the_third(tmp_path) -> None:
    path = write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples(hd3_dbc=-80.0, hd2_dbc=-40.0))

    assert hd3.measure(path, 4, 0).hd3_dbc == pytest.approx(-80.0, abs=0.1)


def test_record_without_end_point(tmp_path) -> None:
    path = write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples(endpoint=False))

    assert hd3.measure(path, 4, 0).hd3_dbc == pytest.approx(-60.0, abs=0.01)


def test_fundamental_is_peak_to_peak_not_peak(tmp_path) -> None:
    path = write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples(fundamental_pp=0.2))

    assert hd3.measure(path, 4, 0).fundamental_pp == pytest.approx(0.2, rel=1e-4)


# AMPLITUDE WINDOW
@pytest.mark.parametrize("ratio, reached", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_amplitude_window_edges(tmp_path, ratio, reached) -> None:
    write_pair(tmp_path, 4, 0, fundamental_pp=0.3 * ratio)

    tones, problems = hd3.judge(tmp_path, [(4, 0)])

    assert tones[0].reached is reached
    assert bool(problems) is not reached


# REFUSED WAVEFORMS
def test_missing_waveform_is_a_problem(tmp_path) -> None:
    write_pair(tmp_path, 4, 0)

    tones, problems = hd3.judge(tmp_path, [(4, 0), (4, 1)])

    assert [tone.load for tone in tones] == [0]
    assert len(problems) == 1 and "hd3_4_1.txt" in problems[0] and "no waveform" in problems[0]


def test_unexpected_waveform_is_a_problem(tmp_path) -> None:
    write_pair(tmp_path, 4, 0)
    write_waveform(tmp_path / "hd3_3_0.txt", *tone_samples())
    write_waveform(tmp_path / "m2n_4_2.txt", *current_samples())

    _, problems = hd3.judge(tmp_path, [(4, 0)])

    assert problems == ["hd3_3_0.txt: a waveform of no expected pair", "m2n_4_2.txt: a waveform of no expected pair"]


def test_missing_folder_fails(tmp_path) -> None:
    with pytest.raises(WaveformError, match="no run folder"):
        hd3.judge(tmp_path / "absent", [(4, 0)])


@pytest.mark.parametrize("text, message", [
    ("", "0 samples"),
    (" 3e-6 0.1\n", "1 samples"),
    (" 3e-6 0.1\n 3.0005e-6 not\n", "not two numbers"),
    (" 3e-6 0.1 0.2\n 3.0005e-6 0.1 0.2\n", "3 columns"),
    (" 3e-6 0.1\n 3.0005e-6 nan\n", "not finite"),
    ("\x00\xff\xfe", "cannot be read|columns|not two numbers"),
])
def test_garbled_waveform_fails(tmp_path, text, message) -> None:
    path = tmp_path / "hd3_4_0.txt"
    path.write_bytes(text.encode("latin-1"))

    with pytest.raises(WaveformError, match=message):
        hd3.measure(path, 4, 0)


def test_uneven_steps_fail(tmp_path) -> None:
    time, value = tone_samples()
    time[100] += 0.1 * STEP

    with pytest.raises(WaveformError, match="evenly spaced"):
        hd3.harmonics(time, value)


def test_period_off_the_grid_fails() -> None:
    with pytest.raises(WaveformError, match="whole number"):
        hd3.harmonics(*tone_samples(), frequency=4.1e6)


def test_too_few_periods_fail() -> None:
    with pytest.raises(WaveformError, match="1.00 periods, at least 2 needed"):
        hd3.harmonics(*tone_samples(periods=1, endpoint=False))
    assert hd3.harmonics(*tone_samples(periods=2))[1] == 2


def test_no_fundamental_fails() -> None:
    time, _ = tone_samples()

    with pytest.raises(WaveformError, match="no fundamental"):
        hd3.harmonics(time, np.zeros_like(time))


# SCRIPT
def test_script_prints_every_pair_and_passes(tmp_path, capsys) -> None:
    for load in (0, 1):
        write_pair(tmp_path, 4, load, hd3_dbc=-55.0 - load)

    status = hd3.main(["--codes", "4", "--loads", "0", "1"], {"SIGNOFF_DIR": str(tmp_path)})
    printed = capsys.readouterr().out.splitlines()

    assert status == 0
    assert printed[0] == "code 4, load stage code 0"
    assert printed[1] == "hd3_dbc = -55.000"
    assert printed[2] == "vout_pp_mv = 300.000"
    assert printed[4] == "load_vout_pp_mv = 378.000"
    assert printed[5] == f"load_m2_least_ua = {(BIAS - SWING) * 1e6:.6g}"
    assert printed[6].startswith("load_m2_mean_ua = ")
    assert float(printed[6].split("=")[1]) == pytest.approx(BIAS * 1e6, rel=1e-3)
    assert printed[7] == "code 4, load stage code 1"
    assert printed[8] == "hd3_dbc = -56.000"


def test_script_fails_after_printing_when_a_pair_misses_the_window(tmp_path, capsys) -> None:
    write_pair(tmp_path, 0, 0, fundamental_pp=0.05, hd3_dbc=-12.0)
    write_pair(tmp_path, 4, 0)

    status = hd3.main(["--codes", "0", "4", "--loads", "0"], {"SIGNOFF_DIR": str(tmp_path)})
    output = capsys.readouterr()

    assert status == 1
    assert "hd3_dbc = -12.000" in output.out and "vout_pp_mv = 50.000" in output.out
    assert "code 0, load stage code 0: the output fundamental is 50.00 mVpp" in output.err


def test_script_fails_after_printing_when_the_load_stage_cuts_off(tmp_path, capsys) -> None:
    write_pair(tmp_path, 4, 0)
    write_load(tmp_path, 4, 0, m2n=current_samples(dip=-1e-9))

    status = hd3.main(["--codes", "4", "--loads", "0"], {"SIGNOFF_DIR": str(tmp_path)})
    output = capsys.readouterr()

    assert status == 1
    assert "load_m2_least_ua = -0.001" in output.out
    assert "code 4, load stage code 0: the load stage's XM2N current reaches -0.001 uA, at or below 1% of its mean" in output.err


def test_script_without_run_folder_fails(capsys) -> None:
    assert hd3.main(["--codes", "4", "--loads", "0"], {}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# LOAD STAGE
def judged_tone(folder: Path) -> hd3.Tone:
    return hd3.measure(write_waveform(folder / "hd3_4_0.txt", *tone_samples()), 4, 0)


def test_load_stage_output_and_least_current(tmp_path) -> None:
    write_load(tmp_path, 4, 0, output_pp=0.378)

    load = hd3.measure_load(tmp_path, judged_tone(tmp_path))

    assert load.output_pp == pytest.approx(0.378, rel=1e-4)
    assert load.least_current == pytest.approx(BIAS - SWING, rel=1e-4)
    assert load.conducts


@pytest.mark.parametrize("share, conducts", [(1.02, True), (0.98, False), (0.0, False), (-1e-6, False)])
def test_least_current_just_above_and_below_the_cut_off(tmp_path, share, conducts) -> None:
    least = share * hd3.CUT_OFF * BIAS  # the mean stays within 0.1% of BIAS, so 2% either side is clear
    write_pair(tmp_path, 4, 0)
    write_load(tmp_path, 4, 0, m2p=current_samples(dip=least))

    tones, problems = hd3.judge(tmp_path, [(4, 0)])

    assert tones[0].load_stage.mean_current == pytest.approx(BIAS, rel=1e-3)
    assert tones[0].load_stage.least_current == pytest.approx(least, abs=1e-15)
    assert tones[0].load_stage.device == "XM2P"
    assert tones[0].load_stage.conducts is conducts
    assert bool(problems) is not conducts
    assert all("XM2P current reaches" in problem for problem in problems)


@pytest.mark.parametrize("m2p_dip, m2n_dip, device", [(1e-6, 2e-6, "XM2P"), (2e-6, 1e-6, "XM2N")])
def test_least_of_both_devices_in_both_orders(tmp_path, m2p_dip, m2n_dip, device) -> None:
    write_load(tmp_path, 4, 0, m2p=current_samples(dip=m2p_dip), m2n=current_samples(dip=m2n_dip))

    load = hd3.measure_load(tmp_path, judged_tone(tmp_path))

    assert load.least_current == pytest.approx(1e-6)
    assert load.device == device


def test_current_outside_the_judged_span_is_not_judged(tmp_path) -> None:
    early = current_samples(start=START - 0.5 / TONE, dip=-1e-6, dip_time=START - 0.25 / TONE)
    write_load(tmp_path, 4, 0, m2p=early)

    load = hd3.measure_load(tmp_path, judged_tone(tmp_path))

    assert load.least_current == pytest.approx(BIAS - SWING, rel=1e-4)


@pytest.mark.parametrize("missing", ["next_4_0.txt", "m2p_4_0.txt", "m2n_4_0.txt"])
def test_missing_load_stage_record_is_a_problem(tmp_path, missing) -> None:
    write_pair(tmp_path, 4, 0)
    (tmp_path / missing).unlink()

    tones, problems = hd3.judge(tmp_path, [(4, 0)])

    assert tones[0].load_stage is None
    assert len(problems) == 1 and missing in problems[0] and "no waveform" in problems[0]


def test_garbled_current_is_a_problem(tmp_path) -> None:
    write_pair(tmp_path, 4, 0)
    (tmp_path / "m2n_4_0.txt").write_text(" 3e-6 1e-5\n 3.1e-6 low\n")

    _, problems = hd3.judge(tmp_path, [(4, 0)])

    assert len(problems) == 1 and "not two numbers" in problems[0]


def test_cut_current_record_fails(tmp_path) -> None:
    time, value = current_samples()
    half = len(time) // 2
    write_load(tmp_path, 4, 0, m2n=(time[:half], value[:half]))

    with pytest.raises(WaveformError, match="does not cover the judged span"):
        hd3.measure_load(tmp_path, judged_tone(tmp_path))


def test_falling_time_points_fail(tmp_path) -> None:
    time, value = current_samples()
    time[10], time[11] = time[11], time[10]
    write_load(tmp_path, 4, 0, m2p=(time, value))

    with pytest.raises(WaveformError, match="do not rise"):
        hd3.measure_load(tmp_path, judged_tone(tmp_path))


def test_load_output_off_the_judged_grid_fails(tmp_path) -> None:
    tone = judged_tone(tmp_path)
    write_load(tmp_path, 4, 0)
    time, value = tone_samples()
    write_waveform(tmp_path / "next_4_0.txt", time + STEP / 2, value)

    with pytest.raises(WaveformError, match="not on the grid of the judged waveform"):
        hd3.measure_load(tmp_path, tone)


def test_load_output_shorter_than_the_judged_waveform_fails(tmp_path) -> None:
    tone = judged_tone(tmp_path)
    write_load(tmp_path, 4, 0)
    write_waveform(tmp_path / "next_4_0.txt", *tone_samples(periods=PERIODS - 2))

    with pytest.raises(WaveformError, match="6 whole periods, where the judged waveform has 8"):
        hd3.measure_load(tmp_path, tone)
