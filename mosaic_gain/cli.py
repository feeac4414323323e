from __future__ import annotations

import argparse
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

from mosaic_gain import (codesteps, facts, kitfacts, netlist, ngspice, offset, opcheck, prediction, report, search,
                         sizing, tablecheck, tables)
from mosaic_gain.checks import LayoutCheckError, check_guard_rings
from mosaic_gain.groups import matched_groups
from mosaic_gain.kitfacts import KitFactsError
from mosaic_gain.layout.groups import draw_input_pair, draw_mirror, write_gds
from mosaic_gain.layout.primitives import LayoutError
from mosaic_gain.lef import macro
from mosaic_gain.model import NOISE_MHZ, ModelError
from mosaic_gain.netlist import subcircuit
from mosaic_gain.ngspice import SimulationError
from mosaic_gain.sizing import SizingError
from mosaic_gain.spec import SpecError, Specification, kit_folder, load_design, load_specification, project_corners
from mosaic_gain.tables import TableError

DRAWERS = {"input_pair": draw_input_pair, "mirror": draw_mirror}


VIEWS = ("gds", "spice", "lef")


def build(design_path: Path, out: Path, views: tuple[str, ...] = VIEWS) -> None:
    stage, specification, _, _ = sized_stage(design_path, out)
    design = specification.design
    for view in views:
        (out / view).mkdir(parents=True, exist_ok=True)
    groups = netlist.sized_groups(stage, design)
    for kind, group in zip(("input_pair", "mirror"), groups):
        canvas = DRAWERS[kind](group).moved_to_origin()
        if "gds" in views:
            write_gds(canvas, out / "gds" / f"{group.cell}.gds")
        if "spice" in views:
            (out / "spice" / f"{group.cell}.spice").write_text(subcircuit(group, design_path.as_posix()))
        if "lef" in views:
            (out / "lef" / f"{group.cell}.lef").write_text(macro(group, canvas))
        outline = canvas.bbox()
        print(f"built {group.cell} ({', '.join(views)}): {outline.width / 1000:.2f} x {outline.height / 1000:.2f} um, "
              f"{len(group.devices)} devices")
    if "spice" in views:
        text = netlist.stage_netlist(stage, design_path.as_posix(), design=design)
        (out / "spice" / "pga2.spice").write_text(text)
        print(f"built pga2 (spice): {len(stage.devices)} devices, {sum(r.units for r in stage.resistors.resistors)} "
              f"load-array resistor units, {len(stage.capacitors.capacitors)} MIM plates")


def check_operating(design_path: Path, out: Path, jobs: int | None) -> int:
    stage, specification, table_set, kit = sized_stage(design_path, out)
    comparisons = opcheck.check(stage, table_set, kit, specification.limits, out / "opcheck",
                                min(jobs or opcheck.MOST_RUNS, opcheck.MOST_RUNS), design=specification.design)
    print(opcheck.report(comparisons), end="")
    misses = [item for item in comparisons if item.misses]
    failing = opcheck.gating(comparisons)
    print(f"operating-point check: {len(comparisons)} comparisons at {len(specification.limits.corners)} corners, "
          f"{len(misses)} outside tolerance, {len(failing)} of them on the supply current, an M1 margin or a sign "
          f"(these fail the check; the others are listed)")
    return 1 if failing else 0


def check_rings(design_path: Path, out: Path) -> int:
    design = load_design(design_path)
    cells = {group.cell: out / "gds" / f"{group.cell}.gds" for group in matched_groups(design)}
    failed = 0
    for cell, problems in check_guard_rings(cells).items():
        if problems:
            failed += 1
            for problem in problems:
                print(f"guard ring FAIL {cell}: {problem}")
        else:
            print(f"guard ring ok {cell}")
    return 1 if failed else 0


def show_spec(design_path: Path) -> int:
    specification = load_specification(design_path)
    limits, band = specification.limits, specification.design.band
    print(f"specification {specification.design.limits}: kit {limits.kit}, {len(limits.corners)} corners, "
          f"{len(limits.rows)} rows")
    print("| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |")
    print("|---|---|---|---|---|---|")
    for corner in limits.corners:
        print(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res or 'nominal'} | "
              f"{corner.cap or 'nominal'} |")
    print("| Row | Figure | Min | Max | Unit | Kind |")
    print("|---|---|---|---|---|---|")
    for row in limits.rows:
        print(f"| {row.name} | {row.bench}.{row.measure} | {'' if row.minimum is None else f'{row.minimum:g}'} | "
              f"{'' if row.maximum is None else f'{row.maximum:g}'} | {row.unit} | "
              f"{'stretch' if row.stretch else 'binding'} |")
    print(f"single-pole rule: upper band edge {band.upper_edge_mhz:g} MHz, {band.stages} stages losing "
          f"{band.chain_loss_db:g} dB together, pole at {specification.bandwidth_mhz:.2f} MHz or above, "
          f"rounded up to {specification.bandwidth_rounded_mhz} MHz; the bandwidth row holds "
          f"{limits.row('bandwidth').minimum:g} MHz")
    return 0


def build_tables(design_path: Path, out: Path, jobs: int | None) -> int:
    specification = load_specification(design_path)
    tables.build(specification.design, specification.limits, out / "tables", jobs)
    return 0


def build_kit_facts(specification: Specification, out: Path, jobs: int | None) -> kitfacts.KitFacts:
    return kitfacts.build(specification.design, specification.limits, out, jobs)


# SIZING
SIZING_SOURCES = ("sizing.py", "model.py", "search.py", "decoder.py", "tables.py")


def sizing_key(design_path: Path, specification: Specification, kit: kitfacts.KitFacts) -> str:
    """Digest of every input of the sizing: design and limits files, tables, kit facts and the sizing code."""
    digest = hashlib.sha256()
    digest.update(design_path.read_bytes())
    digest.update(specification.design.limits.read_bytes())
    digest.update(json.dumps(tables.planned_inputs(specification.design, specification.limits).keys,
                             sort_keys=True).encode())
    digest.update(kit.key.encode())
    for name in SIZING_SOURCES:
        digest.update((Path(__file__).parent / name).read_bytes())
    return digest.hexdigest()[:16]


def sized_stage(design_path: Path, out: Path) -> tuple[sizing.Stage, Specification, tables.TableSet, kitfacts.KitFacts]:
    """The stage of the recorded sizing, rebuilt from its chosen point."""
    specification = load_specification(design_path)
    table_set = tables.load(specification.design, specification.limits, out / "tables")
    kit = kitfacts.load(specification.design, specification.limits, out)
    choice = report.read(out / "sizing" / "pga2.json", sizing_key(design_path, specification, kit))
    stage = search.settle(choice, table_set, kit, specification.limits.corners)
    return stage, specification, table_set, kit


def size(design_path: Path, out: Path, jobs: int | None) -> int:
    specification = load_specification(design_path)
    design, limits = specification.design, specification.limits
    table_set = tables.load(design, limits, out / "tables")
    kit = kitfacts.load(design, limits, out)
    key = sizing_key(design_path, specification, kit)
    folder = out / "sizing"
    try:
        report.read(folder / "pga2.json", key)
    except SizingError:
        pass
    else:
        if (folder / "pga2.md").is_file():
            print((folder / "pga2.md").read_text(), end="")
            print(f"sizing: {folder / 'pga2.json'} is up to date")
            return 0
    chosen = search.size_point(search.point(design), table_set, kit, limits, design.band.upper_edge_mhz)
    stage, prediction = chosen.stage, chosen.prediction
    typical = next(op for op in prediction.operating if op.corner == sizing.DESIGN_CORNER)
    text = sizing_text(stage, prediction, limits, typical, chosen, origin(), chosen_by(design_path))
    folder.mkdir(parents=True, exist_ok=True)
    report.save(folder / "pga2.json", chosen, key)
    (folder / "pga2.md").write_text(text)
    print(text, end="")
    print(f"wrote {folder / 'pga2.json'} and {folder / 'pga2.md'}")
    return 0


def chosen_by(design_path: Path) -> str:
    """The note that make search left in [sizing], or what stands there instead."""
    for line in design_path.read_text().splitlines():
        if line.startswith(search.MARK):
            return line[len(search.MARK):].strip()
    return "no search (the design file's [sizing] carries no note of one)"


def sizing_text(stage, prediction, limits, typical, chosen, made_by, searched) -> str:
    choice = stage.choice
    noise_figure = prediction.figures["noise"]
    lines = [f"Sizing of PGA2 from {made_by}: the point of [sizing], score {chosen.score:.3f}\n",
             f"The point was chosen by {searched}\n",
             "Chosen point\n",
             report.table(("Parameter", "Value"), [(name, f"{value:g}" if isinstance(value, float) else value)
                                                   for name, value in report.choice_record(choice).items()]),
             "Devices\n", report.devices_table(stage, typical),
             "Passives\n", report.passives_table(stage, typical),
             f"Gain partition ({stage.switch_type} switches on RS and CS)\n", report.partition_table(stage),
             "Resistors by corner\n", report.resistance_table(stage, prediction),
             f"Capacitance budget at {sizing.DESIGN_CORNER} and {sizing.GAINS[-1]} dB\n",
             report.capacitance_table(stage, typical),
             "Gm-boost term and common mode\n", report.boost_table(prediction),
             "Least saturation margin per device\n", report.margins_table(prediction),
             "Predicted rows (worst over every corner, DUT code/next-stage code)\n",
             report.table(("Row", "Limit", "Predicted", "Corner", "Code", "Margin", "Verdict"),
                          report.predicted_rows(prediction, limits)),
             f"Input noise by source at {noise_figure.corner}, {noise_figure.code} dB, {NOISE_MHZ:g} MHz (the noise "
             "row's worst figure)\n",
             report.noise_table(stage, prediction)]
    return "\n".join(lines)


def search_design(design_path: Path, out: Path, jobs: int | None) -> int:
    """Screen the grid of [search] on every core, and write the best admitted point into [sizing]."""
    specification = load_specification(design_path)
    design, limits = specification.design, specification.limits
    if not design.search:
        raise SpecError(f"{design_path}: no [search] table, so there is nothing to search")
    table_set = tables.load(design, limits, out / "tables")
    kit = kitfacts.load(design, limits, out)
    made = origin()
    combinations = search.combinations(search.search_table(design), "[search]")
    choices = [search.choice_of(values) for values in combinations]
    jobs = jobs or os.cpu_count() or 1
    screened = search.screen(choices, table_set, kit, limits, design.band.upper_edge_mhz, jobs)
    current_limit = limits.row("supply_current").maximum
    short = search.shortlist(screened, current_limit)
    tuned = search.tune_all(short, table_set, kit, limits, design.band.upper_edge_mhz, jobs)
    chosen = search.choose(tuned)
    screened_at = {id(candidate): number for number, candidate in enumerate(screened)}
    shortlisted = {id(after): before for before, after in zip(short, tuned)}
    values = combinations[screened_at[id(shortlisted[id(chosen)])]]
    reasons: dict[str, int] = {}
    for candidate in screened:
        kinds = {reason.split(" of ")[0] if reason.startswith("saturation") else reason.split(" at ")[0]
                 for reason in candidate.reasons}
        for kind in kinds:
            reasons[kind] = reasons.get(kind, 0) + 1
    admitted = sum(1 for candidate in screened if not candidate.reasons)
    note = (f"`make search` (mosaic-gain search) from {made}: best of {len(screened)} candidates of [search], "
            f"{admitted} admitted, score {chosen.score:.3f} with CS sized")
    searched = {key: values[key] for key in design.search}
    best_front = search.front(screened, current_limit)
    keys = list(design.search)
    columns = (*keys, "Noise (nV/rtHz)", "Bandwidth (MHz)", "Supply (uA)", "Score")

    def cells(candidate) -> list[str]:
        figures = candidate.prediction.figures
        before = shortlisted.get(id(candidate), candidate)
        return ([search.toml_value(combinations[screened_at[id(before)]][key]) for key in keys]
                + [f"{figures['noise'].value:.2f}", f"{figures['bandwidth'].value:.1f}",
                   f"{figures['supply_current'].value:.1f}", f"{candidate.score:.3f}"])

    text = "\n".join([
        f"Search of PGA2 from {made}: {len(screened)} candidates of [search], {admitted} admitted\n",
        "Refusals\n", report.table(("Reason", "Candidates"), sorted(reasons.items())) if reasons else "None.\n",
        f"Front of noise against the least bandwidth within {current_limit:g} uA (screening codes "
        f"{', '.join(str(gain) for gain in search.SCREEN_GAINS)} dB against an 18 dB load, worst corner)\n",
        report.table(columns, [cells(candidate) for candidate in best_front]) if best_front else "None.\n",
        f"Shortlist with CS sized (the {search.SHORTLIST} best screened and the front)\n",
        report.table(columns, [cells(candidate) for candidate in tuned]),
        "Chosen point (best score with CS sized)\n", report.table(columns, [cells(chosen)])])
    folder = out / "search"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pga2.md").write_text(text)
    with (folder / "candidates.csv").open("w") as stream:
        stream.write(",".join([*keys, "admitted", "first_refusal", "score", "noise_nv", "bandwidth_mhz",
                               "supply_ua"]) + "\n")
        for candidate, combination in zip(screened, combinations):
            figures = candidate.prediction.figures if candidate.prediction else {}
            stream.write(",".join([*(search.toml_value(combination[key]).replace(",", ";") for key in keys),
                                   "no" if candidate.reasons else "yes",
                                   candidate.reasons[0].replace(",", ";") if candidate.reasons else "",
                                   f"{candidate.score:.4f}",
                                   *(f"{figures[row].value:.4f}" if row in figures else ""
                                     for row in ("noise", "bandwidth", "supply_current"))]) + "\n")
    design_path.write_text(search.write_point(design_path, searched, note))
    print(text, end="")
    print(f"wrote {folder / 'pga2.md'}, {folder / 'candidates.csv'} and the point into [sizing] of {design_path}")
    return 0


def check_tables(specification: Specification, table_set: tables.TableSet, out: Path,
                 jobs: int | None) -> list[tablecheck.Comparison]:
    design, limits = specification.design, specification.limits
    library = ngspice.kit_library(kit_folder(design.kit))
    comparisons = tablecheck.check(table_set, limits, library, out / "tables" / "check", jobs or os.cpu_count() or 1)
    text = tablecheck.report(comparisons)
    (out / "tables" / "check.md").write_text(text)
    print(text, end="")
    misses = [item for item in comparisons if item.miss]
    print(f"table check: {len(comparisons)} comparisons, {len(misses)} outside tolerance (listed, not failing)")
    return comparisons


def origin() -> str:
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (FileNotFoundError, subprocess.CalledProcessError):
        return "a tree outside git"
    dirty = " with uncommitted changes" if status.stdout.strip() else ""
    return f"commit {commit.stdout.strip()}{dirty}"


def write_facts(design_path: Path, out: Path, doc: Path, jobs: int | None) -> int:
    specification = load_specification(design_path)
    design, limits = specification.design, specification.limits
    table_set = tables.load(design, limits, out / "tables")
    comparisons = check_tables(specification, table_set, out, jobs)
    corners = [corner.name for corner in limits.corners]
    models = {device.model: device.lengths for device in design.tables.devices}
    doc.mkdir(parents=True, exist_ok=True)
    (doc / "device_facts.md").write_text(facts.document(table_set, corners, models, comparisons, origin()))
    for path in facts.plots(table_set, corners, models, doc):
        print(f"wrote {path}")
    print(f"wrote {doc / 'device_facts.md'}")
    return 0


def compare_prediction(design_path: Path, out: Path, folders: list[Path], doc: Path | None) -> int:
    limits = load_specification(design_path).limits
    corner_list = prediction.corners(limits)
    logs = prediction.read_logs(folders, corner_list)
    folder = offset.find_folder(folders)
    sampled = offset.sampled_corners(folder, limits.corners)
    row = limits.row("offset")
    stage, specification, table_set, kit = sized_stage(design_path, out)
    figures = prediction.predicted(stage, table_set, kit, specification, corner_list)
    comparisons = prediction.compare(figures, logs, [corner.name for corner in corner_list])
    offsets = []
    for gain, figure in offset.FIGURES.items():
        sample_sets = [offset.read_samples(folder, corner, row.samples, figure) for corner in sampled]
        offsets += offset.compare(offset.predicted(stage, table_set, kit, sampled, gain), sample_sets, gain,
                                  min(abs(row.minimum), abs(row.maximum)))
    text = prediction.report(comparisons) + "\n" + offset.report(offsets)
    print(text, end="")
    misses = [item for item in comparisons if item.miss]
    offset_misses = [item for item in offsets if item.miss]
    row_misses = [f"{item.gain} dB at {item.corner} ({item.samples.row_figure:+.2f} mV)" for item in offsets
                  if item.row_miss]
    print(f"prediction: {len(comparisons)} comparisons at {len(corner_list)} corners, {len(misses)} outside "
          f"tolerance; offset at {len(offsets)} code and corner pairs, {len(offset_misses)} outside tolerance "
          "(listed, not failing)")
    print(f"offset row on the samples: {'misses at ' + ', '.join(row_misses) if row_misses else 'met'} "
          "(the row is on signoff/pending while it misses)")
    if doc:
        command = " ".join(["mosaic-gain compare", *(f"--logs {folder}" for folder in folders), f"--doc {doc}"])
        doc.parent.mkdir(parents=True, exist_ok=True)
        doc.write_text(prediction.document(text, command, origin(), logs))
        print(f"wrote {doc}")
    return 0


def check_codes(design_path: Path, folder: Path, config: Path) -> int:
    limits = load_specification(design_path).limits
    logs = codesteps.read_op_logs(folder, project_corners(config, limits))
    print(codesteps.report(logs), end="")
    failed = [log.corner for log in logs if not log.passed]
    if failed:
        print(f"code steps FAIL: the output common mode leaves {codesteps.HELD_LIMIT:g} mV at {', '.join(failed)}")
        return 1
    print(f"code steps: the output common mode holds within {codesteps.HELD_LIMIT:g} mV at {len(logs)} corners")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mosaic-gain")
    parser.add_argument("--design", type=Path, default=Path("designs/pga2.toml"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write GDS, SPICE and LEF of every drawn cell")
    builder.add_argument("--views", default=",".join(VIEWS), help="comma-separated subset of gds, spice, lef")
    commands.add_parser("check-rings", help="our own check of the guard ring around every matched group")
    commands.add_parser("spec", help="print the corners, the rows and the single-pole bandwidth rule")
    for name, text in (("tables", "build the gm/ID tables and the kit facts by ngspice, rebuilding stale ones"),
                       ("size", "size the point of [sizing] from the tables and print the predicted rows"),
                       ("search", "screen the grid of [search] and write the best point into [sizing]"),
                       ("check-op", "simulate the written netlist's operating point at every corner against the model"),
                       ("check-tables", "simulate one device per model and corner directly against its table"),
                       ("facts", "write doc/device_facts.md and its plots from the tables")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: every core)")
        if name == "facts":
            command.add_argument("--doc", type=Path, default=Path("doc"))
        if name == "size":
            command.add_argument("--doc", type=Path, default=None, help="also write this document of the sizing")
    comparer = commands.add_parser("compare",
                                   help="hold the model's gain, bandwidth, noise, local-loop phase margin and "
                                        "offset against the bench logs")
    comparer.add_argument("--logs", type=Path, action="append", default=None,
                          help="folder of <bench>/<corner>/command.log, with stb/stb.log beside the stb bench's, "
                               "once or once per bench (default: signoff/pga2/spec under the build folder)")
    comparer.add_argument("--doc", type=Path, default=None, help="also write this document of the comparison")
    stepper = commands.add_parser("check-codes", help="hold the op bench's code-step transient at every corner")
    stepper.add_argument("--logs", type=Path, default=None,
                         help="folder of op/<corner>/command.log (default: signoff/pga2/spec under the build folder)")
    stepper.add_argument("--config", type=Path, default=Path("signoff/pga2.toml"),
                         help="signoff configuration whose own corners are held as well as the locked ones")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            views = tuple(view.strip() for view in arguments.views.split(",") if view.strip())
            if not views or set(views) - set(VIEWS):
                parser.error(f"--views takes a subset of {', '.join(VIEWS)}, not '{arguments.views}'")
            build(arguments.design, arguments.build, views)
            return 0
        if getattr(arguments, "jobs", None) is not None and arguments.jobs < 1:
            parser.error("--jobs takes a whole number of at least 1")
        if arguments.command == "spec":
            return show_spec(arguments.design)
        if arguments.command == "tables":
            build_tables(arguments.design, arguments.build, arguments.jobs)
            build_kit_facts(load_specification(arguments.design), arguments.build, arguments.jobs)
            return 0
        if arguments.command == "check-op":
            return check_operating(arguments.design, arguments.build, arguments.jobs)
        if arguments.command == "size":
            status = size(arguments.design, arguments.build, arguments.jobs)
            if arguments.doc:
                text = (arguments.build / "sizing" / "pga2.md").read_text()
                arguments.doc.write_text(report.document(text, "make sizing-doc", origin()))
                print(f"wrote {arguments.doc}")
            return status
        if arguments.command == "search":
            return search_design(arguments.design, arguments.build, arguments.jobs)
        if arguments.command == "check-tables":
            specification = load_specification(arguments.design)
            table_set = tables.load(specification.design, specification.limits, arguments.build / "tables")
            check_tables(specification, table_set, arguments.build, arguments.jobs)
            return 0
        if arguments.command == "compare":
            folders = arguments.logs or [arguments.build / "signoff" / "pga2" / "spec"]
            return compare_prediction(arguments.design, arguments.build, folders, arguments.doc)
        if arguments.command == "check-codes":
            return check_codes(arguments.design, arguments.logs or arguments.build / "signoff" / "pga2" / "spec",
                               arguments.config)
        if arguments.command == "facts":
            return write_facts(arguments.design, arguments.build, arguments.doc, arguments.jobs)
        return check_rings(arguments.design, arguments.build)
    except (SpecError, LayoutError, LayoutCheckError, TableError, SimulationError, KitFactsError, SizingError,
            ModelError, netlist.NetlistError, opcheck.OpCheckError, prediction.PredictionError) as error:
        print(f"mosaic-gain: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
