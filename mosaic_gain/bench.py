from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from mosaic_gain import hd3, ngspice, noise, resistors
from mosaic_gain.hd3 import WaveformError
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.noise import NoiseError
from mosaic_gain.resistors import ResistorError

COPY = "resistors.spice"  # the edited netlist, beside signoff's own
RUN = "run"  # ngspice's folder, deck and log
CELL = "pga2"
DUT = "xdut"  # the decks' instance of the stage
# A deck line that the command replaces with the on-conductance of each RS switch, read from the netlist.
RS_SWITCH_MARKER = "*@rs_switch_gds"
UNSWITCHED = "1e12"  # S, the conductance written for an RS without a switch
RS_GAINS = (2, 6, 10, 14, 18)  # dB, the RS branches of codes 0 to 4
RS_SWITCH = re.compile(r"XMSR(\d+)(Q?)", re.IGNORECASE)  # the nfet of a branch, and its pfet where it is a gate
# A deck line that the command replaces with the overdrive of each code's CS switches and of the other codes' keepers.
CS_SWITCH_MARKER = "*@cs_switch_overdrive"
# A CS switch (C) or keeper (K) of a gain: its plate side where it has one, and Q for the pfet of a gate.
CS_DEVICE = re.compile(r"XMS([CK])(\d+)([PN]?)(Q?)", re.IGNORECASE)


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


# RS SWITCHES
def cell_lines(text: str, cell: str = CELL, source: str = "netlist") -> list[str]:
    """The lines of a subcircuit, continuation lines joined to the line they continue and comments dropped."""
    joined = [line.strip() for line in resistors.logical_lines(text)]
    starts = [index for index, line in enumerate(joined)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SimulationError(f"{source}: {len(starts)} definitions of the subcircuit {cell}, where one is needed")
    for index in range(starts[0] + 1, len(joined)):
        if joined[index].lower().startswith(".ends"):
            return joined[starts[0] + 1:index]
    raise SimulationError(f"{source}: the subcircuit {cell} has no .ends")


def rs_switches(text: str, cell: str = CELL, source: str = "netlist") -> dict[int, list[tuple[str, str]]]:
    """The switch instances of each RS branch by gain, as (instance, subcircuit): XMSR<gain> first, then
    XMSR<gain>Q where the branch is a transmission gate. Every branch of RS_GAINS must have its XMSR<gain>, and no
    other XMSR instance may exist. A stage without any holds one RS that every code shares, with no switch."""
    found: dict[int, dict[str, tuple[str, str]]] = {}
    for line in cell_lines(text, cell, source):
        words = line.split()
        if not words or not (match := RS_SWITCH.fullmatch(words[0])):
            continue
        if len(words) < 6 or "=" in words[5]:
            raise SimulationError(f"{source}: '{line}' is not an RS switch with four pins and a device")
        gain, kind = int(match[1]), match[2].upper()
        if gain not in RS_GAINS:
            raise SimulationError(f"{source}: {words[0]} is the switch of a {gain} dB branch, which no code has")
        if kind in found.setdefault(gain, {}):
            raise SimulationError(f"{source}: {words[0]} appears twice")
        found[gain][kind] = (words[0], words[5])
    if not found:
        return {gain: [] for gain in RS_GAINS}
    for gain in RS_GAINS:
        if "" not in found.get(gain, {}):
            raise SimulationError(f"{source}: the subcircuit {cell} has no RS switch XMSR{gain}")
    return {gain: [found[gain][kind] for kind in ("", "Q") if kind in found[gain]] for gain in RS_GAINS}


def rs_switch_lines(text: str, cell: str = CELL, instance: str = DUT, source: str = "netlist") -> str:
    """ngspice lines that set rs_switch_gds[k], the on-conductance of the switch of code k's RS branch at the
    present operating point: the gds of XMSR<gain> plus that of XMSR<gain>Q where it exists. The kit's
    transistors are subcircuits whose device is named M followed by the subcircuit's name."""
    lines = [f"* written by the bench command from the RS switches of {cell} in {Path(source).name}",
             f"let rs_switch_gds = vector({len(RS_GAINS)})"]
    for index, (gain, devices) in enumerate(rs_switches(text, cell, source).items()):
        terms = [f"@m.{instance}.{name}.m{model}[gds]".lower() for name, model in devices]
        # An RS that every code shares has no switch, so its on-resistance prints as a picoohm.
        lines.append(f"let rs_switch_gds[{index}] = {' + '.join(terms) or UNSWITCHED}")
    return "\n".join(lines)


def fill_rs_switches(deck: str, netlist_text: str, source: str = "netlist") -> str:
    """The deck with its RS switch marker, where it has one, replaced by the lines that read the switches."""
    return fill_marker(deck, RS_SWITCH_MARKER, lambda: rs_switch_lines(netlist_text, source=source))


# CS SWITCHES AND KEEPERS
def cs_devices(text: str, cell: str = CELL,
               source: str = "netlist") -> dict[str, dict[int, dict[str, list[tuple[str, str]]]]]:
    """The CS switches ("C") and keepers ("K") of each gain by side, as (instance, subcircuit): XMS<C|K><gain><side>
    first, then its Q where it is a transmission gate. A switch without a side joins the two plates. Every gain of
    RS_GAINS must have a switch and a keeper on each side."""
    found: dict[str, dict[int, dict[str, dict[str, tuple[str, str]]]]] = {"C": {}, "K": {}}
    for line in cell_lines(text, cell, source):
        words = line.split()
        if not words or not (match := CS_DEVICE.fullmatch(words[0])):
            continue
        if len(words) < 6 or "=" in words[5]:
            raise SimulationError(f"{source}: '{line}' is not a CS switch or keeper with four pins and a device")
        role, gain, side, kind = match[1].upper(), int(match[2]), match[3].upper(), match[4].upper()
        if gain not in RS_GAINS:
            raise SimulationError(f"{source}: {words[0]} belongs to a {gain} dB code, which the stage does not have")
        if role == "K" and not side:
            raise SimulationError(f"{source}: the keeper {words[0]} names no plate side P or N")
        halves = found[role].setdefault(gain, {}).setdefault(side, {})
        if kind in halves:
            raise SimulationError(f"{source}: {words[0]} appears twice")
        halves[kind] = (words[0], words[5])
    devices: dict[str, dict[int, dict[str, list[tuple[str, str]]]]] = {"C": {}, "K": {}}
    for role, what, wanted in (("C", "CS switch", None), ("K", "keeper", {"P", "N"})):
        for gain in RS_GAINS:
            sides = found[role].get(gain, {})
            if not sides or (wanted is not None and set(sides) != wanted):
                raise SimulationError(f"{source}: the subcircuit {cell} lacks a {what} of the {gain} dB code"
                                      + (" on each plate side" if wanted else ""))
            if "" in sides and len(sides) > 1:
                raise SimulationError(f"{source}: the {gain} dB code has a CS switch across its plates and one on "
                                      "a side")
            for side, halves in sides.items():
                if "" not in halves:
                    raise SimulationError(f"{source}: {halves['Q'][0]} has no nfet beside it")
            devices[role][gain] = {side: [halves[kind] for kind in ("", "Q") if kind in halves]
                                   for side, halves in sorted(sides.items())}
    return devices


def overdrive(instance: str, name: str, model: str) -> str:
    """VGS - VTH of a kit transistor, from whichever end gives the larger VGS. ngspice gives vgs, vds and vth in
    the device's own sense (positive for an on pfet too), vgs and vds from the netlist's source pin and vth from
    the end that acts as the source."""
    device = f"@m.{instance}.{name}.m{model}".lower()
    vgs, vgd = f"{device}[vgs]", f"{device}[vgs] - {device}[vds]"
    return f"(({vgs}) + ({vgd}) + abs(({vgs}) - ({vgd}))) / 2 - {device}[vth]"


def folded(target: str, terms: Sequence[str], sign: str) -> list[str]:
    """ngspice lines that leave in target the least (sign "-") or greatest (sign "+") of the terms, one term a
    line, so that no line grows with their count."""
    lines = [f"let {target} = {terms[0]}"]
    for term in terms[1:]:
        lines += [f"let cs_term = {term}",
                  f"let {target} = ({target} + cs_term {sign} abs({target} - cs_term)) / 2"]
    return lines


def cs_switch_lines(text: str, cell: str = CELL, instance: str = DUT, source: str = "netlist") -> str:
    """ngspice lines that set cs_switch_od[k], the least overdrive of code k's CS switches (the larger of a gate's
    two halves), and cs_keeper_od[k], the least overdrive of the keepers of every other code, in V."""
    devices = cs_devices(text, cell, source)
    lines = [f"* written by the bench command from the CS switches and keepers of {cell} in {Path(source).name}",
             f"let cs_switch_od = vector({len(RS_GAINS)})", f"let cs_keeper_od = vector({len(RS_GAINS)})"]
    # Each switch or keeper, the larger of its halves, by role and gain.
    conducting: dict[tuple[str, int], list[str]] = {}
    for role in ("C", "K"):
        for gain in RS_GAINS:
            for side, halves in devices[role][gain].items():
                target = f"cs_{role.lower()}{gain}{side.lower()}"
                lines += folded(target, [overdrive(instance, name, model) for name, model in halves], "+")
                conducting.setdefault((role, gain), []).append(target)
    for index, gain in enumerate(RS_GAINS):
        keepers = [target for other in RS_GAINS if other != gain for target in conducting[("K", other)]]
        lines += folded("cs_least", conducting[("C", gain)], "-") + [f"let cs_switch_od[{index}] = cs_least"]
        lines += folded("cs_least", keepers, "-") + [f"let cs_keeper_od[{index}] = cs_least"]
    return "\n".join(lines)


def fill_marker(deck: str, marker: str, lines: Callable[[], str]) -> str:
    """The deck with its marker line, where it has one, replaced by the lines that lines() writes."""
    text = deck.split("\n")
    places = [index for index, line in enumerate(text) if line.strip() == marker]
    if not places:
        return deck
    if len(places) > 1:
        raise SimulationError(f"the deck has {len(places)} lines '{marker}', where one is read")
    text[places[0]] = lines()
    return "\n".join(text)


def fill_switches(deck: str, netlist_text: str, source: str = "netlist") -> str:
    """The deck with its RS and CS switch markers replaced by the lines that read those devices."""
    deck = fill_rs_switches(deck, netlist_text, source)
    return fill_marker(deck, CS_SWITCH_MARKER, lambda: cs_switch_lines(netlist_text, source=source))


def startup(environment: Mapping[str, str]) -> str | None:
    """Signoff's own start-up file where it gives one, so that a command runs as a deck would."""
    return None if environment.get("SPICE_USERINIT_DIR") else ngspice.SPICEINIT


def run(deck: Path, environment: Mapping[str, str], noise: bool = False) -> tuple[str, Path]:
    chosen = settings(environment)
    netlist = edited_netlist(chosen, noise)
    folder = chosen.folder / RUN
    text = fill_switches(deck_text(deck, chosen.header, netlist, chosen.corner), netlist.read_text(), str(netlist))
    log = ngspice.run(text, folder, RUN, startup(environment))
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
    parser.add_argument("--sources", type=int, nargs=2, metavar=("CODE", "LOAD"),
                        help="print each source's share of the input noise that the deck wrote at this pair")
    options = parser.parse_args(arguments)
    if bool(options.hd3_codes) != bool(options.loads):
        parser.error("--hd3-codes and --loads go together")
    try:
        log, folder = run(options.deck, environment, options.noise)
        print(log, end="" if log.endswith("\n") else "\n")
        if options.sources:
            code, load = options.sources
            path = folder / noise.raw_name(code, load)
            print(noise.text(code, load, noise.sources(noise.read_raw(path), str(path))), end="")
        if options.hd3_codes:
            tones, problems = hd3.judge(folder, hd3.pair_list(options.hd3_codes, options.loads))
            print(hd3.report(tones), end="")
            if problems:
                for problem in problems:
                    print(f"hd3: {problem}", file=sys.stderr)
                return 1
    except (NoiseError, ResistorError, SimulationError, WaveformError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
