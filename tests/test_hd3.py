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
    write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples(fundamental_pp=0.3 * ratio))

    tones, problems = hd3.judge(tmp_path, [(4, 0)])

    assert tones[0].reached is reached
    assert bool(problems) is not reached


# REFUSED WAVEFORMS
def test_missing_waveform_is_a_problem(tmp_path) -> None:
    write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples())

    tones, problems = hd3.judge(tmp_path, [(4, 0), (4, 1)])

    assert [tone.load for tone in tones] == [0]
    assert len(problems) == 1 and "hd3_4_1.txt" in problems[0] and "no waveform" in problems[0]


def test_unexpected_waveform_is_a_problem(tmp_path) -> None:
    write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples())
    write_waveform(tmp_path / "hd3_3_0.txt", *tone_samples())

    _, problems = hd3.judge(tmp_path, [(4, 0)])

    assert problems == ["hd3_3_0.txt: a waveform of no expected pair"]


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
    with pytest.raises(WaveformError, match="at least 4"):
        hd3.harmonics(*tone_samples(periods=3))


def test_no_fundamental_fails() -> None:
    time, _ = tone_samples()

    with pytest.raises(WaveformError, match="no fundamental"):
        hd3.harmonics(time, np.zeros_like(time))


# SCRIPT
def test_script_prints_every_pair_and_passes(tmp_path, capsys) -> None:
    for load in (0, 1):
        write_waveform(tmp_path / f"hd3_4_{load}.txt", *tone_samples(hd3_dbc=-55.0 - load))

    status = hd3.main(["--codes", "4", "--loads", "0", "1"], {"SIGNOFF_DIR": str(tmp_path)})
    printed = capsys.readouterr().out.splitlines()

    assert status == 0
    assert printed[0] == "code 4, load stage code 0"
    assert printed[1] == "hd3_dbc = -55.000"
    assert printed[2] == "vout_pp_mv = 300.000"
    assert printed[4] == "code 4, load stage code 1"
    assert printed[5] == "hd3_dbc = -56.000"


def test_script_fails_after_printing_when_a_pair_misses_the_window(tmp_path, capsys) -> None:
    write_waveform(tmp_path / "hd3_0_0.txt", *tone_samples(fundamental_pp=0.05, hd3_dbc=-12.0))
    write_waveform(tmp_path / "hd3_4_0.txt", *tone_samples())

    status = hd3.main(["--codes", "0", "4", "--loads", "0"], {"SIGNOFF_DIR": str(tmp_path)})
    output = capsys.readouterr()

    assert status == 1
    assert "hd3_dbc = -12.000" in output.out and "vout_pp_mv = 50.000" in output.out
    assert "code 0, load stage code 0: the output fundamental is 50.00 mVpp" in output.err


def test_script_without_run_folder_fails(capsys) -> None:
    assert hd3.main(["--codes", "4", "--loads", "0"], {}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
