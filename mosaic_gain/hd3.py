from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

FREQUENCY = 4e6  # Hz
TARGET = 0.3  # V, differential output fundamental, peak to peak
WINDOW = 0.01  # of TARGET, either side
LEAST_PERIODS = 2  # the judged run holds two whole periods
CUT_OFF = 0.01  # of the load stage's mean M2 current
HARMONICS = 5
STEP_TOLERANCE = 1e-6  # of the time step
WAVEFORM = re.compile(r"(hd3|next|m2p|m2n)_(\d+)_(\d+)\.txt")
MIRROR = {"m2p": "XM2P", "m2n": "XM2N"}  # the load stage's XMIRROR devices, whose drain currents the decks write


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class LoadStage:
    """The load stage behind a judged waveform: its output and the least drain current of its M2 over the same
    whole periods."""
    output_pp: float  # V, fundamental of its differential output, peak to peak
    least_current: float  # A, the least of XM2P and XM2N
    device: str  # the instance in XMIRROR that carries the least
    mean_current: float = math.inf  # A, of that instance over the same span

    @property
    def conducts(self) -> bool:
        # A cut-off device still leaks a few nanoamperes, so its current counts as zero below a hundredth of its
        # mean.
        return self.least_current > CUT_OFF * self.mean_current


@dataclass(frozen=True)
class Tone:
    code: int
    load: int  # code of the load stage
    amplitudes: tuple[float, ...]  # V peak of harmonics 1 to HARMONICS
    periods: int
    start: float = 0.0  # s, the first judged sample
    step: float = 0.0  # s, between samples
    load_stage: LoadStage | None = None

    @property
    def stop(self) -> float:
        """The end of the whole periods judged."""
        return self.start + self.periods / FREQUENCY

    @property
    def fundamental_pp(self) -> float:
        return 2 * self.amplitudes[0]

    @property
    def hd3_dbc(self) -> float:
        return 20 * math.log10(max(self.amplitudes[2], 1e-300) / self.amplitudes[0])

    @property
    def reached(self) -> bool:
        return abs(self.fundamental_pp - TARGET) <= WINDOW * TARGET


def waveform_name(code: int, load: int) -> str:
    return f"hd3_{code}_{load}.txt"


def load_output_name(code: int, load: int) -> str:
    """The load stage's differential output, on the grid of the judged waveform."""
    return f"next_{code}_{load}.txt"


def current_name(device: str, code: int, load: int) -> str:
    """A drain current of the load stage's M2, at the simulator's own time points."""
    return f"{device}_{code}_{load}.txt"


# READING
def read_waveform(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and value columns of a wrdata file of one vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: ngspice wrote no waveform") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: the waveform cannot be read ({error})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise WaveformError(f"{path}, line {number}: {len(words)} columns, expected time and value")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise WaveformError(f"{path}, line {number}: '{line.strip()}' is not two numbers") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} samples, not a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    return data[:, 0], data[:, 1]


# SPECTRUM
def harmonics(time: np.ndarray, value: np.ndarray, frequency: float = FREQUENCY, count: int = HARMONICS,
              source: str = "waveform") -> tuple[tuple[float, ...], int]:
    """Peak amplitude of the first count harmonics over the whole periods from the first sample, and the number of
    periods. The samples must be evenly spaced and a period a whole number of steps, so that a plain DFT has no
    leakage."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise WaveformError(f"{source}: time and value must be two columns of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError(f"{source}: a sample is not finite")
    if not (math.isfinite(frequency) and frequency > 0):
        raise WaveformError(f"{source}: the tone frequency {frequency!r} is not a positive number")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.any(np.abs(steps - step) > STEP_TOLERANCE * step):
        raise WaveformError(f"{source}: the samples are not evenly spaced in rising time")
    per_period = 1 / (frequency * step)
    if abs(per_period - round(per_period)) > 1e-3:
        raise WaveformError(f"{source}: a period of {frequency:g} Hz is {per_period:.4f} steps, not a whole number")
    per_period = int(round(per_period))
    if 2 * count >= per_period:
        raise WaveformError(f"{source}: {per_period} samples a period cannot resolve {count} harmonics")
    periods = len(time) // per_period
    if periods < LEAST_PERIODS:
        raise WaveformError(f"{source}: {len(time) * step * frequency:.2f} periods, at least {LEAST_PERIODS} needed")
    samples = value[:periods * per_period]
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    amplitudes = tuple(float(abs(spectrum[periods * order])) for order in range(1, count + 1))
    if amplitudes[0] <= 0:
        raise WaveformError(f"{source}: no fundamental at {frequency:g} Hz")
    return amplitudes, periods


def measure(path: Path, code: int, load: int, frequency: float = FREQUENCY) -> Tone:
    time, value = read_waveform(path)
    amplitudes, periods = harmonics(time, value, frequency, source=str(path))
    return Tone(code, load, amplitudes, periods, float(time[0]), float(np.mean(np.diff(time))))


# LOAD STAGE
def least_current(time: np.ndarray, value: np.ndarray, start: float, stop: float, step: float,
                  source: str = "current") -> float:
    """The least current at the time points from start to stop. The points must cover that span to within one
    step at each end, so that a cut record is refused rather than judged on its part."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{source}: the time points do not rise")
    if time[0] > start + step or time[-1] < stop - step:
        raise WaveformError(f"{source}: the currents run from {time[0]:.4g} to {time[-1]:.4g} s, which does not "
                            f"cover the judged span from {start:.4g} to {stop:.4g} s")
    slack = STEP_TOLERANCE * step
    inside = value[(time >= start - slack) & (time <= stop + slack)]
    if not len(inside):
        raise WaveformError(f"{source}: no time point within the judged span")
    return float(np.min(inside))


def measure_load(folder: Path, tone: Tone) -> LoadStage:
    """The load stage's output fundamental over the judged waveform's whole periods, on the same grid, and the
    least drain current of its XM2P and XM2N over the same span."""
    folder = Path(folder)
    path = folder / load_output_name(tone.code, tone.load)
    time, value = read_waveform(path)
    if (abs(time[0] - tone.start) > STEP_TOLERANCE * tone.step
            or abs(float(np.mean(np.diff(time))) - tone.step) > STEP_TOLERANCE * tone.step):
        raise WaveformError(f"{path}: the load stage's output is not on the grid of the judged waveform")
    amplitudes, periods = harmonics(time, value, source=str(path))
    if periods != tone.periods:
        raise WaveformError(f"{path}: {periods} whole periods, where the judged waveform has {tone.periods}")
    least = []
    for device, instance in MIRROR.items():
        current_path = folder / current_name(device, tone.code, tone.load)
        times, values = read_waveform(current_path)
        span = (times >= tone.start) & (times <= tone.stop)
        least.append((least_current(times, values, tone.start, tone.stop, tone.step, str(current_path)), instance,
                      float(np.mean(values[span])) if span.any() else math.inf))
    current, device, mean = min(least)
    return LoadStage(2 * amplitudes[0], current, device, mean)


# BENCH
def report(tones: Sequence[Tone]) -> str:
    lines = []
    for tone in tones:
        lines += [f"code {tone.code}, load stage code {tone.load}",
                  f"hd3_dbc = {tone.hd3_dbc:.3f}",
                  f"vout_pp_mv = {tone.fundamental_pp * 1e3:.3f}",
                  f"hd2_dbc = {20 * math.log10(max(tone.amplitudes[1], 1e-300) / tone.amplitudes[0]):.3f}"]
        if tone.load_stage is not None:
            lines += [f"load_vout_pp_mv = {tone.load_stage.output_pp * 1e3:.3f}",
                      f"load_m2_least_ua = {tone.load_stage.least_current * 1e6:.6g}",
                      f"load_m2_mean_ua = {tone.load_stage.mean_current * 1e6:.6g}"]
    return "\n".join(lines) + "\n"


def judge(folder: Path, pairs: Sequence[tuple[int, int]]) -> tuple[list[Tone], list[str]]:
    """Every expected waveform measured with its load stage, and the problems that void the run: a waveform
    missing, unreadable or not at 300 mVpp within the window, one that no pair asked for, a load stage record
    missing or unreadable, or a load stage whose M2 current reaches zero (review finding RV6)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise WaveformError(f"{folder}: no run folder")
    expected = set(pairs)
    problems = [f"{path.name}: a waveform of no expected pair" for path in sorted(folder.iterdir())
                if (match := WAVEFORM.fullmatch(path.name)) and (int(match[2]), int(match[3])) not in expected]
    tones = []
    for code, load in pairs:
        try:
            tone = measure(folder / waveform_name(code, load), code, load)
        except WaveformError as error:
            problems.append(str(error))
            continue
        if not tone.reached:
            problems.append(f"code {code}, load stage code {load}: the output fundamental is "
                            f"{tone.fundamental_pp * 1e3:.2f} mVpp after the last correction, outside "
                            f"{TARGET * 1e3:g} mVpp +-{WINDOW * 100:g}%")
        try:
            tone = replace(tone, load_stage=measure_load(folder, tone))
        except WaveformError as error:
            problems.append(str(error))
        else:
            if not tone.load_stage.conducts:
                problems.append(f"code {code}, load stage code {load}: the load stage's {tone.load_stage.device} "
                                f"current reaches {tone.load_stage.least_current * 1e6:.4g} uA, at or below "
                                f"{CUT_OFF:.0%} of its mean of {tone.load_stage.mean_current * 1e6:.4g} uA, so the load "
                                f"stage cuts off and bends the output that is judged")
        tones.append(tone)
    return tones, problems


def pair_list(codes: Sequence[int], loads: Sequence[int]) -> list[tuple[int, int]]:
    return [(code, load) for code in codes for load in loads]


def main(arguments: Sequence[str] | None = None, environment: Mapping[str, str] = os.environ) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mosaic_gain.hd3",
                                     description="HD3 of the waveforms that an hd3 bench wrote in $SIGNOFF_DIR")
    parser.add_argument("--codes", type=int, nargs="+", required=True, help="codes of the stage")
    parser.add_argument("--loads", type=int, nargs="+", required=True, help="codes of the load stage")
    options = parser.parse_args(arguments)
    if not environment.get("SIGNOFF_DIR"):
        print("hd3: $SIGNOFF_DIR is not set; the script runs after a bench under signoff", file=sys.stderr)
        return 1
    try:
        tones, problems = judge(Path(environment["SIGNOFF_DIR"]), pair_list(options.codes, options.loads))
    except WaveformError as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1
    print(report(tones), end="")
    for problem in problems:
        print(f"hd3: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
