"""Running a bench deck at one corner outside signoff, for the tests of its measures."""

import re
import subprocess
from pathlib import Path

from rastercells import characterise, sizing

from spice import statements

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
SCHEMATICS = ROOT / "schematic"
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
INCLUDE = re.compile(r"^(\.include\s+)(\S+)[ \t]*$", re.M | re.I)


def bench_devices(deck):
    """Each kit subcircuit instance of a bench other than xdut, as its nets, model and parameters."""
    found = {}
    for line in statements(BENCHES / deck):
        words = line.split()
        if words[0].upper().startswith("X") and words[0].lower() != "xdut":
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:-1 - len(params)], words[-1 - len(params)], {key: float(value) for key, value in params.items()})
    return found


def corner_of(name="tt"):
    """A corner of the limits by name, with its temperature, supply and bias."""
    corners, _ = sizing.read_limits()
    found = [corner for corner in corners if corner.name == name]
    if not found:
        raise ValueError(f"the limits name no corner {name}")
    return found[0]


def kit_of(name="tt"):
    """The cards that load the kit at a corner of the limits."""
    found = [corner for corner in characterise.read_corners() if corner.name == name]
    if not found:
        raise ValueError(f"the limits name no corner {name}")
    return characterise.kit(characterise.library(), found[0])


def typical():
    return corner_of("tt")


def typical_kit():
    return kit_of("tt")


def resolve_includes(body, folder):
    """The deck text with each relative .include made absolute from the deck's own folder."""
    def absolute(match):
        path = Path(match[2].strip("\"'"))
        return f"{match[1]}{path if path.is_absolute() else (Path(folder) / path).resolve()}"
    return INCLUDE.sub(absolute, body)


def simulate(tmp_path, deck, models, instance_params="", params="", edit=None, corner="tt"):
    """Run a bench at a corner (tt at 27 °C unless named) on the given subcircuit files, and return ngspice's exit code and log."""
    source = BENCHES / deck
    limits = corner_of(corner)
    text = source.read_text()
    title, body = text.split("\n", 1)
    body = resolve_includes(body, source.parent)
    if instance_params:
        body = re.sub(r"^(xdut .*)$", rf"\1 {instance_params}", body, count=1, flags=re.M)
    if edit:
        body = edit(body)
    includes = [f".include {CASES / model if isinstance(model, str) else model}" for model in models]
    header = "\n".join([
        kit_of(corner),
        f".temp {limits.temp:g}",
        f".param vdd={limits.vdd:g} ibias={limits.ibias:g} vout=1.65 {params}".rstrip(),
        *includes,
    ])
    path = tmp_path / "bench.sp"
    path.write_text(f"{title}\n{header}\n{body}")
    # A missing ngspice raises here, so the test fails rather than passing.
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


def run_bench(tmp_path, deck, models, instance_params="", params="", edit=None, corner="tt"):
    """Run a bench at a corner on stand-ins or schematics, and return its printed figures."""
    if isinstance(models, (str, Path)):
        models = [models]
    code, log = simulate(tmp_path, deck, models, instance_params, params, edit, corner)
    assert code == 0, log[-2000:]
    assert "failed" not in log and "Error" not in log, log[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(log)}


def schematics(*cells):
    """The hand-written schematic files of the cells."""
    return [SCHEMATICS / f"{cell}.spice" for cell in cells]
