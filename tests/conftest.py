import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from mosaic_gain import kitfacts, search, sizing, tables
from mosaic_gain.spec import load_specification

ROOT = Path(__file__).resolve().parents[1]
TYPICAL_POINT = {"rs": 900.0, "input_current": 26e-6, "mirror_current": 16e-6, "input_length": 1.5, "input_area": 200,
                 "mirror_length": 0.75, "mirror_gm_id": 20, "source_level": 1.0, "degeneration": 0.15}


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


class RoundPassives:
    """Passives with round numbers at every corner: 2 kOhm per square of res_xhigh_po plus 40 Ohm of heads, and
    2 fF/um2 plus 0.04 fF/um of MIM."""
    sheet, end = 2000.0, 40.0
    area, perimeter = 2e-15, 0.04e-15

    def resistance(self, corner, width, length):
        return self.end + self.sheet * length / width

    def resistor_length(self, corner, width, ohms):
        return (ohms - self.end) * width / self.sheet

    def capacitor(self, corner):
        return SimpleNamespace(area=self.area, perimeter=self.perimeter)

    def capacitance(self, corner, width, length):
        return self.area * width * length + self.perimeter * 2 * (width + length)
