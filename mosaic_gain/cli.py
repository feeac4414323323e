from __future__ import annotations

import argparse
import sys
from pathlib import Path

from mosaic_gain.checks import LayoutCheckError, check_guard_rings
from mosaic_gain.groups import matched_groups
from mosaic_gain.layout.groups import draw_input_pair, draw_mirror, write_gds
from mosaic_gain.layout.primitives import LayoutError
from mosaic_gain.lef import macro
from mosaic_gain.netlist import subcircuit
from mosaic_gain.spec import SpecError, load_design

DRAWERS = {"input_pair": draw_input_pair, "mirror": draw_mirror}


VIEWS = ("gds", "spice", "lef")


def build(design_path: Path, out: Path, views: tuple[str, ...] = VIEWS) -> None:
    design = load_design(design_path)
    for view in views:
        (out / view).mkdir(parents=True, exist_ok=True)
    for kind, group in zip(("input_pair", "mirror"), matched_groups(design)):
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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mosaic-gain")
    parser.add_argument("--design", type=Path, default=Path("designs/pga2.toml"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="write GDS, SPICE and LEF of every drawn cell")
    builder.add_argument("--views", default=",".join(VIEWS), help="comma-separated subset of gds, spice, lef")
    commands.add_parser("check-rings", help="our own check of the guard ring around every matched group")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            views = tuple(view.strip() for view in arguments.views.split(",") if view.strip())
            if not views or set(views) - set(VIEWS):
                parser.error(f"--views takes a subset of {', '.join(VIEWS)}, not '{arguments.views}'")
            build(arguments.design, arguments.build, views)
            return 0
        return check_rings(arguments.design, arguments.build)
    except (SpecError, LayoutError, LayoutCheckError) as error:
        print(f"mosaic-gain: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
