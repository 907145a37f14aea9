"""Running a bench deck at tt outside signoff, for the tests of its measures."""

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


def bench_devices(deck):
    """Each kit subcircuit instance of a bench other than xdut, as its nets, model and parameters."""
    found = {}
    for line in statements(BENCHES / deck):
        words = line.split()
        if words[0].upper().startswith("X") and words[0].lower() != "xdut":
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:-1 - len(params)], words[-1 - len(params)], {key: float(value) for key, value in params.items()})
    return found


def typical():
    corners, _ = sizing.read_limits()
    return next(corner for corner in corners if corner.name == "tt")


def typical_kit():
    corner = next(corner for corner in characterise.read_corners() if corner.name == "tt")
    return characterise.kit(characterise.library(), corner)


def simulate(tmp_path, deck, models, instance_params="", params="", edit=None):
    """Run a bench at tt on the given subcircuit files, and return ngspice's exit code and log."""
    corner = typical()
    text = (BENCHES / deck).read_text()
    title, body = text.split("\n", 1)
    if instance_params:
        body = re.sub(r"^(xdut .*)$", rf"\1 {instance_params}", body, count=1, flags=re.M)
    if edit:
        body = edit(body)
    includes = [f".include {CASES / model if isinstance(model, str) else model}" for model in models]
    header = "\n".join([
        typical_kit(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ibias={corner.ibias:g} vout=1.65 {params}".rstrip(),
        *includes,
    ])
    path = tmp_path / "bench.sp"
    path.write_text(f"{title}\n{header}\n{body}")
    # A missing ngspice raises here, so the test fails rather than passing.
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return result.returncode, result.stdout + result.stderr


def run_bench(tmp_path, deck, models, instance_params="", params="", edit=None):
    """Run a bench at tt on stand-ins or schematics, and return its printed figures."""
    if isinstance(models, (str, Path)):
        models = [models]
    code, log = simulate(tmp_path, deck, models, instance_params, params, edit)
    assert code == 0, log[-2000:]
    assert "failed" not in log and "Error" not in log, log[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(log)}


def schematics(*cells):
    """The hand-written schematic files of the cells."""
    return [SCHEMATICS / f"{cell}.spice" for cell in cells]
