import math
from pathlib import Path

import pytest

from mosaic_gain import kitfacts, search, sizing, tables
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_POINT = {"rs": 900.0, "input_current": 26e-6, "input_length": 1.5, "input_area": 200, "mirror_length": 0.75}


@pytest.fixture(scope="session")
def sizing_inputs():
    """The specification, the tables and the kit facts of the project's build."""
    specification = load_specification(ROOT / "designs" / "pga2.toml")
    design, limits = specification.design, specification.limits
    # A missing or stale build fails here: 'make test' builds the tables and kit facts first.
    table_set = tables.load(design, limits, ROOT / "build" / "tables")
    facts = kitfacts.load(design, limits, ROOT / "build")
    return specification, table_set, facts


def typical_choice(design) -> sizing.Choice:
    """A grid point that the sizing admits, with the design file's starting CS."""
    for choice in search.grid(design):
        if all(math.isclose(getattr(choice, name), value) for name, value in TYPICAL_POINT.items()):
            return choice
    raise AssertionError(f"the [sizing] grid no longer holds the point {TYPICAL_POINT}")
