import inspect
import re

import pytest

from rastercells import tech

# Values as the Periphery Rules page of the SkyWater SKY130 PDK documentation
# gives them.
RULES = {
    "DNWELL_WIDTH": ("dnwell.2", 3.000),
    "NWELL_DNWELL_ENCLOSURE": ("nwell.5", 0.400),
    "DNWELL_NWELL_HOLE_ENCLOSURE": ("nwell.6", 1.030),
}

CITATION = re.compile(r"^([A-Z0-9_]+) = [0-9.]+  # Periphery Rules \((.+)\)$", re.MULTILINE)


@pytest.mark.parametrize("name", sorted(RULES))
def test_value_matches_its_rule(name):
    rule, value = RULES[name]
    assert getattr(tech, name) == pytest.approx(value, abs=1e-9)
    assert dict(CITATION.findall(inspect.getsource(tech))).get(name) == rule


@pytest.mark.parametrize("name", sorted(RULES))
def test_value_is_on_the_grid(name):
    value = getattr(tech, name)
    assert tech.snap(value) == pytest.approx(value, abs=1e-9)
