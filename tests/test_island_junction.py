import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from spice import PW2DN as DIODE, Parameters, diode_model, junction_capacitance, statements

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "primitives" / "island_junction.sh"
DECK = ROOT / "benches" / "primitives" / "island_junction.sp"
RUN_LOG = ROOT / "tests" / "cases" / "island_junction_tt_27.txt"
FIGURES = ["iso1_dnw_ff", "iso2_dnw_ff", "iso1_area_ff", "iso2_area_ff"]


def run(*args, env=None):
    return subprocess.run(
        [shutil.which("bash"), str(SCRIPT), *map(str, args)],
        capture_output=True, text=True, env=env, timeout=120,
    )


def table(stdout):
    lines = stdout.splitlines()
    assert lines[0].split() == ["corner", "temp", *FIGURES]
    return {(words[0], words[1]): dict(zip(FIGURES, map(float, words[2:]))) for words in map(str.split, lines[1:])}


def deck_junctions():
    """Each junction of the deck as (forward voltage in V, area in um2, perimeter in um)."""
    parameters = Parameters()
    volts = {}
    junctions = {}
    for statement in statements(DECK):
        words = statement.split()
        if words[0] == ".param":
            parameters.assign(statement)
        elif words[0].startswith("V") and words[2] == "0":
            volts[words[1]] = parameters.evaluate(words[3])
        elif words[0].startswith("X") and DIODE in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            junctions[words[0]] = (words[1], words[2], float(sizes["area"]), float(sizes["perim"]))
    return {name: (volts[anode] - volts[cathode], area, perimeter) for name, (anode, cathode, area, perimeter) in junctions.items()}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    result = run(tmp_path_factory.mktemp("island_junction"))
    assert result.returncode == 0, result.stderr
    return table(result.stdout)


def parse(tmp_path, text):
    run_folder = tmp_path / "tt_27"
    run_folder.mkdir()
    (run_folder / "run.log").write_text(text)
    return run("--parse", run_folder)


# simulation

def test_script_prints_each_corner(simulated):
    assert list(simulated) == [("tt", "27"), ("ss", "-40"), ("ff", "85")]
    for figures in simulated.values():
        assert all(value > 0 for value in figures.values())


# The deck's 27 °C is ngspice's nominal temperature, and the hand calculation
# leaves out the model's temperature terms.
@pytest.mark.parametrize("junction, figure", [("Xjunction1", "iso1_dnw_ff"), ("Xjunction1_area", "iso1_area_ff")])
def test_hand_calculation_at_tt(simulated, junction, figure):
    voltage, area, perimeter = deck_junctions()[junction]
    expected = junction_capacitance(diode_model("tt"), voltage, area, perimeter)

    assert voltage < 0
    assert math.isclose(simulated[("tt", "27")][figure], expected, rel_tol=0.02)


# parsing a run log

def test_parse_reads_the_run_log(tmp_path):
    result = parse(tmp_path, RUN_LOG.read_text())

    assert result.returncode == 0, result.stderr
    assert table(result.stdout) == {("tt", "27"): dict(zip(FIGURES, [4.1596, 4.1596, 1.4770, 1.4770]))}


@pytest.mark.parametrize("old, new, message", [
    ("iso2_area_ff = 1.476978e+00\n", "", "figure iso2_area_ff missing"),
    ("iso1_dnw_ff = 4.159589e+00", "iso1_dnw_ff = 4.1595x9e+00", "iso1_dnw_ff is not a number"),
    ("iso1_dnw_ff = 4.159589e+00", "iso1_dnw_ff = nan", "iso1_dnw_ff is not a number"),
    ("iso1_dnw_ff = 4.159589e+00", "iso1_dnw_ff =", "iso1_dnw_ff is not a number"),
    ("Note: Simulation", "Error: no such vector\nNote: Simulation", "ngspice reported"),
])
def test_parse_fails_on_a_garbled_log(tmp_path, old, new, message):
    text = RUN_LOG.read_text()
    assert old in text
    result = parse(tmp_path, text.replace(old, new))

    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stdout.splitlines()) == 1


# tools and kit

def test_unset_pdk_root_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run(tmp_path / "out", env=env)

    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_library_fails(tmp_path):
    result = run(tmp_path / "out", env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})

    assert result.returncode != 0
    assert "no kit library" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "dirname").symlink_to(shutil.which("dirname"))
    result = run(tmp_path / "out", env={**os.environ, "PATH": str(tools)})

    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr


def test_failing_ngspice_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    result = run(tmp_path / "out", env={**os.environ, "PATH": f"{tools}:{os.environ['PATH']}"})

    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
