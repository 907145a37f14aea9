import math
import re
import subprocess
from pathlib import Path

import pytest

from rastercells import characterise, sizing

from spice import statements

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bench_devices(deck):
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


def run_bench(tmp_path, deck, model, instance_params=""):
    """Run a cell bench at tt with a stand-in for its cell, and return its printed figures."""
    corner = typical()
    text = (BENCHES / deck).read_text()
    title, body = text.split("\n", 1)
    if instance_params:
        body = re.sub(r"^(xdut .*)$", rf"\1 {instance_params}", body, count=1, flags=re.M)
    header = "\n".join([
        typical_kit(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ibias={corner.ibias:g} vout=1.65",
        f".include {CASES / model}",
    ])
    path = tmp_path / "bench.sp"
    path.write_text(f"{title}\n{header}\n{body}")
    # A missing ngspice raises here, so the test fails rather than passing.
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "failed" not in log and "Error" not in log, log[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(log)}


# decks against the sizing

def test_lowpass2_bench_capacitors_follow_the_sizing():
    side, units = sizing.sized_capacitors()
    devices = bench_devices("lowpass2.sp")
    for name, count in zip(("XC1", "XC2"), units):
        nets, model, params = devices[name]
        assert model == "sky130_fd_pr__cap_mim_m3_1"
        assert params == {"W": side, "L": side, "m": count}


def test_lowpass2_bench_adds_the_sizing_node_capacitance():
    capacitors = sizing.load(part="capacitors")
    text = (BENCHES / "lowpass2.sp").read_text()
    for node, mim in (("c1", "mim1"), ("c2", "mim2")):
        added = re.search(rf"^let {node}_node = {node} \+ ([0-9.]+)f$", text, re.M)
        assert added, f"the bench adds no node capacitance to {node}"
        assert float(added[1]) * 1e-15 == pytest.approx(capacitors[node] - capacitors[mim], abs=0.1e-15)


def test_lowpass2_bench_slope_device_follows_the_sizing():
    entry = sizing.load()["lowpass2"]["MA"]
    nets, model, params = bench_devices("lowpass2.sp")["XSLOPE"]
    assert model == f"sky130_fd_pr__{entry['device']}"
    assert params == {"W": entry["w"], "L": entry["l"], "m": entry["fingers"] * entry["units"]}
    assert nets[0] == nets[1] and nets[2] == nets[3], "the slope device must be a diode with its body on its source"


def test_lowpass2_bench_divides_ibias_by_the_bias_units():
    text = (BENCHES / "lowpass2.sp").read_text()
    divisor = re.search(r"^let i0 = ibias_value / (\d+)$", text, re.M)
    assert divisor and int(divisor[1]) == sizing.BIAS_UNITS


def test_root_exp_bench_stack_follows_the_sizing():
    cells = sizing.load()
    devices = bench_devices("root_exp.sp")
    for name, device in (("XS1", "MQ1"), ("XS2", "MQ2")):
        entry = cells["root_exp"][device]
        nets, model, params = devices[name]
        assert model == f"sky130_fd_pr__{entry['device']}"
        assert params == {"W": entry["w"], "L": entry["l"], "m": entry["fingers"] * entry["units"]}
        assert nets[2] == nets[3], f"{name} must have its body on its source"


# measures against stand-ins with known answers

def test_lowpass2_bench_reads_a_known_biquad(tmp_path):
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice")

    assert figures["omega0"] == pytest.approx(17320.5, rel=0.005)
    assert figures["q"] == pytest.approx(0.57735, rel=0.005)
    assert 2.0 < figures["n"] < 2.4

    # hand calculation of the design's ω0 from the printed n and capacitors
    capacitors = sizing.load(part="capacitors")
    node1 = figures["c1"] + capacitors["c1"] - capacitors["mim1"]
    node2 = figures["c2"] + capacitors["c2"] - capacitors["mim2"]
    thermal = sizing.thermal_voltage(typical().temp)
    design = typical().ibias / sizing.BIAS_UNITS / (figures["n"] * thermal * math.sqrt(node1 * node2))
    assert figures["omega0_design"] == pytest.approx(design, rel=0.002)
    assert figures["omega0_ratio"] == pytest.approx(17320.5 / design, rel=0.006)


def test_lowpass2_bench_capacitors_match_a_hand_calculation(tmp_path):
    # 2 fF/um² over the plate, within 10% for the perimeter and the model's fringe
    side, units = sizing.sized_capacitors()
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice")
    for name, count in zip(("c1", "c2"), units):
        assert figures[name] == pytest.approx(count * side * side * 2e-15, rel=0.1)


@pytest.mark.parametrize("params, omega0, quality", [
    ("omega=86602.5", 86602.5, 0.57735),
    ("quality=0.05", 17320.5, 0.05),
])
def test_lowpass2_bench_prints_a_broken_filter(tmp_path, params, omega0, quality):
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice", params)

    assert figures["omega0"] == pytest.approx(omega0, rel=0.01)
    assert figures["q"] == pytest.approx(quality, rel=0.02)


@pytest.mark.parametrize("gain, decibels", [(1, 0.0), (2, 20 * math.log10(2)), (0.5, -20 * math.log10(2))])
def test_root_exp_bench_reads_a_copy_of_its_stack(tmp_path, gain, decibels):
    figures = run_bench(tmp_path, "root_exp.sp", "root_exp_copy.spice", f"gain={gain}")

    assert figures["gain_db"] == pytest.approx(decibels, abs=0.01)
    assert figures["exponent"] == pytest.approx(0.5, abs=0.002)


def test_root_exp_bench_prints_a_dead_output(tmp_path):
    figures = run_bench(tmp_path, "root_exp.sp", "root_exp_copy.spice", "gain=0")

    assert figures["gain_db"] == pytest.approx(-160, abs=0.1)
    assert figures["exponent"] == pytest.approx(0, abs=1e-6)
