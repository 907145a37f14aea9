import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def entries():
    found = []
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                found.append((config.name, fault["name"], fault["patch"]))
    return found


def test_the_detector_lists_its_faults():
    assert {name for _, name, _ in entries()} >= {"gate_short", "well_spacing_cut", "ring_segment_deleted",
                                                 "mirror_double_width", "filter_cap_open_settling",
                                                 "mirror_double_width_reading", "filter_cap_open_ripple",
                                                 "filter_cap_open_settling_pulse"}


@pytest.mark.parametrize("config, name, patch", entries())
def test_each_patch_applies_to_the_tree(config, name, patch):
    result = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{name} of {config}: {result.stderr}"


@pytest.mark.parametrize("config, name, patch", entries())
def test_each_patch_says_it_is_a_deliberate_test_bug(config, name, patch):
    assert (ROOT / patch).read_text().startswith("This is a deliberate test bug."), name
