from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path

SEED = 12345
TIME_LIMIT = 900  # s, a hung run is an error, never a result
SPICEINIT = f"""set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed={SEED}
"""

# Lines that void a run. ngspice keeps going after most of them and still exits 0.
FAILURES = re.compile(r"error|abort|singular matrix|timestep too small|no convergence|"
                      r"no such (vector|variable|plot|command)|is not available|cannot compute|not found|"
                      r"non-existent node",
                      re.IGNORECASE)
# gmin stepping retries after a singular step, and a step that stays singular ends in one of the lines above.
RETRIED = re.compile(r"^\s*Warning: singular matrix:")
TEMPERATURE = re.compile(r"^\s*Doing analysis at TEMP = (\S+)", re.MULTILINE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_library(kit_folder: Path) -> Path:
    library = kit_folder / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"the kit's combined model library is missing: {library}")
    return library


def library_section(library: Path, section: str) -> list[str]:
    """The .include and .param lines of a section of the kit's library, with the sections it calls written out.
    ngspice reads these as includes in a fraction of a second, where its own .lib takes several seconds."""
    library = Path(library)
    if not library.is_file():
        raise SimulationError(f"{library}: no such model library")
    lines = library.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.strip("\"'").lower() for word in line.split()] == [".lib", section.lower()]]
    if not starts:
        raise SimulationError(f"{library}: no section '.lib {section}'")
    body = []
    for line in lines[starts[0] + 1:]:
        words = [word.strip("\"'") for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".endl":
            return body
        if keyword in (".include", ".inc") and len(words) == 2:
            body.append(f'.include "{os.path.normpath(library.parent / words[1])}"')
        elif keyword == ".lib" and len(words) == 3:
            body.extend(library_section(Path(os.path.normpath(library.parent / words[1])), words[2]))
        elif keyword == ".param":
            body.append(line.strip())
        else:
            raise SimulationError(f"{library}: section '{section}' holds a line that is not understood: "
                                  f"'{line.strip()}'")
    raise SimulationError(f"{library}: section '{section}' has no .endl")


def run(deck: str, folder: Path, name: str = "deck", startup: str | None = SPICEINIT) -> str:
    """Run a deck in a folder of its own. Without a start-up text, ngspice reads the one that
    $SPICE_USERINIT_DIR holds."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    if startup is not None:
        (folder / ".spiceinit").write_text(startup)
    else:
        given = os.environ.get("SPICE_USERINIT_DIR")
        if not given or not (Path(given) / ".spiceinit").is_file():
            raise SimulationError("$SPICE_USERINIT_DIR holds no .spiceinit for ngspice")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {TIME_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {name}.log")
    if failure := failure_line(log):
        raise SimulationError(f"{path}: ngspice says '{failure.strip()}', see {name}.log")
    return log


def failure_line(log: str) -> str | None:
    """The first line that voids a run. A printed figure such as gain_error_db = 0.1 is the deck's own output."""
    return next((line for line in log.splitlines()
                 if FAILURES.search(line) and not VALUE.match(line) and not RETRIED.match(line)), None)


def temperatures(log: str, source: str) -> list[float]:
    """Every temperature at which ngspice ran an analysis."""
    found = TEMPERATURE.findall(log)
    if not found:
        raise SimulationError(f"{source}: ngspice names no analysis temperature")
    values = []
    for text in found:
        try:
            values.append(float(text))
        except ValueError:
            raise SimulationError(f"{source}: unreadable analysis temperature '{text}'") from None
    return values


def read_values(text: str, names: tuple[str, ...], source: str) -> dict[str, float]:
    values: dict[str, float] = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise SimulationError(f"{source}: '{line.strip()}' is not a number") from None
    if missing := [name for name in names if name not in values]:
        raise SimulationError(f"{source}: no value printed for {', '.join(missing)}")
    if bad := [name for name in names if not math.isfinite(values[name])]:
        raise SimulationError(f"{source}: {', '.join(bad)} is not finite")
    return {name: values[name] for name in names}
