from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from mosaic_gain import hd3, ngspice, resistors
from mosaic_gain.hd3 import WaveformError
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.resistors import ResistorError

COPY = "resistors.spice"  # the edited netlist, beside signoff's own
RUN = "run"  # ngspice's folder, deck and log


@dataclass(frozen=True)
class Settings:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temperature: float  # degC


def setting(environment: Mapping[str, str], name: str) -> str:
    if not environment.get(name):
        raise SimulationError(f"${name} is not set; the bench runs under signoff")
    return environment[name]


def settings(environment: Mapping[str, str]) -> Settings:
    text = setting(environment, "SIGNOFF_TEMP")
    try:
        temperature = float(text)
    except ValueError:
        raise SimulationError(f"$SIGNOFF_TEMP is '{text}', not a temperature") from None
    if not math.isfinite(temperature):
        raise SimulationError(f"$SIGNOFF_TEMP is '{text}', not a temperature")
    header, netlist = Path(setting(environment, "SIGNOFF_HEADER")), Path(setting(environment, "SIGNOFF_NETLIST"))
    for path, what in ((header, "simulation header"), (netlist, "netlist")):
        if not path.is_file():
            raise SimulationError(f"{path}: no {what}")
    return Settings(header, netlist, Path(setting(environment, "SIGNOFF_DIR")), setting(environment, "SIGNOFF_CORNER"),
                    temperature)


def edited_netlist(chosen: Settings, noise: bool = False) -> Path:
    """The corner's netlist with the kit's resistors put right, written beside it."""
    kit = resistors.read_kit(chosen.header)
    edit = resistors.edit(chosen.netlist.read_text(), kit, chosen.temperature, noise, source=str(chosen.netlist))
    path = chosen.folder / COPY
    path.write_text(f"* {chosen.netlist.name} at {chosen.temperature:g} C, {edit.bodies} res_xhigh_po bodies "
                    f"edited, {edit.noisy} with body noise\n{edit.text}")
    return path


def check_temperature(log: str, temperature: float, source: str) -> None:
    """The resistors are edited for one temperature, so every analysis must run at it."""
    for value in ngspice.temperatures(log, source):
        if not math.isclose(value, temperature, abs_tol=1e-6):
            raise SimulationError(f"{source}: an analysis ran at {value:g} C, but the resistors are edited for "
                                  f"{temperature:g} C")


def deck_text(deck: Path, header: Path, netlist: Path, corner: str) -> str:
    if not deck.is_file():
        raise SimulationError(f"{deck}: no such bench deck")
    title, _, body = deck.read_text().partition("\n")
    if not title.startswith("*"):
        raise SimulationError(f"{deck}: the first line is not a title")
    return "\n".join([f"{title} at {corner}", f'.include "{header}"', f'.include "{netlist}"', "", body])


def startup(environment: Mapping[str, str]) -> str | None:
    """Signoff's own start-up file where it gives one, so that a command runs as a deck would."""
    return None if environment.get("SPICE_USERINIT_DIR") else ngspice.SPICEINIT


def run(deck: Path, environment: Mapping[str, str], noise: bool = False) -> tuple[str, Path]:
    chosen = settings(environment)
    netlist = edited_netlist(chosen, noise)
    folder = chosen.folder / RUN
    log = ngspice.run(deck_text(deck, chosen.header, netlist, chosen.corner), folder, RUN, startup(environment))
    check_temperature(log, chosen.temperature, str(folder / f"{RUN}.log"))
    return log, folder


def main(arguments: Sequence[str] | None = None, environment: Mapping[str, str] = os.environ) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m mosaic_gain.bench",
                                     description="run a PGA2 bench deck on the netlist with the kit's resistors "
                                                 "put right")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--noise", action="store_true", help="add the body noise of every res_xhigh_po")
    parser.add_argument("--hd3-codes", type=int, nargs="+", help="judge the HD3 waveforms of these codes")
    parser.add_argument("--loads", type=int, nargs="+", help="codes of the load stage, with --hd3-codes")
    options = parser.parse_args(arguments)
    if bool(options.hd3_codes) != bool(options.loads):
        parser.error("--hd3-codes and --loads go together")
    try:
        log, folder = run(options.deck, environment, options.noise)
        print(log, end="" if log.endswith("\n") else "\n")
        if options.hd3_codes:
            tones, problems = hd3.judge(folder, hd3.pair_list(options.hd3_codes, options.loads))
            print(hd3.report(tones), end="")
            if problems:
                for problem in problems:
                    print(f"hd3: {problem}", file=sys.stderr)
                return 1
    except (ResistorError, SimulationError, WaveformError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
