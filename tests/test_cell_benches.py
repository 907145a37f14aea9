import math
import re

import pytest

from rastercells import sizing

from decks import BENCHES, bench_devices, run_bench, typical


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

    # the 1 fA floor against 300 nA
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1e-15 / 300e-9), abs=0.01)
    assert figures["exponent"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("decibels, tilt, worst, level", [
    (0, 0.3, -0.3, "10n"),
    (0, -0.3, 0.3, "10n"),
    (-0.1, -0.1, -0.1 - 0.1 * math.log10(3), "300n"),
    (0.1, 0.1, 0.1 + 0.1 * math.log10(3), "300n"),
])
def test_root_exp_bench_prints_the_gain_farthest_from_zero(tmp_path, decibels, tilt, worst, level):
    figures = run_bench(tmp_path, "root_exp.sp", "root_exp_copy.spice", f"gain={10 ** (decibels / 20)} tilt={tilt}")

    assert figures["gain_db"] == pytest.approx(worst, abs=0.005)
    assert figures["gain_db"] == figures[f"gain_{level}_db"]


def test_root_exp_bench_prints_a_gain_just_past_its_share(tmp_path):
    # root_exp's share of the static error is 0.2 dB
    figures = run_bench(tmp_path, "root_exp.sp", "root_exp_copy.spice", f"gain={10 ** (0.21 / 20)}")

    assert figures["gain_db"] == pytest.approx(0.21, abs=0.002)


def test_root_exp_bench_cascode_follows_lowpass2():
    cells = sizing.load()
    entry = cells["lowpass2"]["MD1"]
    nets, model, params = bench_devices("root_exp.sp")["XSHIFT"]
    assert model == f"sky130_fd_pr__{entry['device']}"
    assert params == {"W": entry["w"], "L": entry["l"], "m": entry["fingers"] * entry["units"]}
    text = (BENCHES / "root_exp.sp").read_text()
    assert re.search(rf"^Ishift feed cascode \{{ibias / {sizing.BIAS_UNITS}\}}$", text, re.M)


def test_lowpass2_bench_stack_copy_follows_log_square():
    entry = sizing.load()["log_square"]["MI1"]
    devices = bench_devices("lowpass2.sp")
    for name in ("XL1", "XL2"):
        nets, model, params = devices[name]
        assert model == f"sky130_fd_pr__{entry['device']}"
        assert params == {"W": entry["w"], "L": entry["l"], "m": entry["fingers"] * entry["units"]}
        assert nets[0] == nets[1] and nets[2] == nets[3], f"{name} must be a diode with its body on its source"


def test_lowpass2_bench_offset_matches_a_hand_calculation(tmp_path):
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice", "offset=2m")

    assert figures["offset_worst_mv"] == pytest.approx(2.0, abs=0.01)
    # 20 log10(e) times the offset over twice n·UT
    expected = 20 / math.log(10) * 2e-3 / (2 * figures["n"] * figures["ut"])
    assert figures["offset_db"] == pytest.approx(expected, rel=0.002)
    assert figures["offset_db"] == pytest.approx(0.152, abs=0.003)


def test_lowpass2_bench_offset_just_past_its_share(tmp_path):
    # lowpass2's share of the static error is 0.3 dB, about 3.95 mV at tt
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice", "offset=-4m")

    assert figures["offset_worst_mv"] == pytest.approx(-4.0, abs=0.01)
    assert 0.3 < figures["offset_db"] < 0.31


@pytest.mark.parametrize("offset, slope, end, other", [
    (0, 0.01, "in_highest", "in_lowest"),
    (5.5e-3, -0.01, "in_lowest", "in_highest"),
    (-5.5e-3, 0.01, "in_lowest", "in_highest"),
    (0, -0.01, "in_highest", "in_lowest"),
])
def test_lowpass2_bench_offset_picks_the_worst_end_of_the_range(tmp_path, offset, slope, end, other):
    # The stand-in's offset moves by 10 mV for each volt of IN, so it is
    # largest at one end of the range, with either sign.
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice", f"offset={offset} slope={slope}")

    def at(level):
        return (offset + slope * (figures[level] - 1)) * 1000

    assert figures["offset_worst_mv"] == pytest.approx(at(end), abs=0.02)
    assert abs(at(end)) > abs(at(other)) + 1


def test_lowpass2_bench_range_is_the_stack_at_10_and_300_nanoamperes(tmp_path):
    # two junctions of n·UT over a factor of 30
    figures = run_bench(tmp_path, "lowpass2.sp", "lowpass2_biquad.spice")

    assert 0.8 < figures["in_lowest"] < figures["in_highest"] < 1.8
    span = 2 * 2.22 * figures["ut"] * math.log(30)
    assert figures["in_highest"] - figures["in_lowest"] == pytest.approx(span, rel=0.02)
