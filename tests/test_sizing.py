import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rastercells import sizing

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def design():
    return sizing.Sizing()


@pytest.fixture(scope="module")
def result(design):
    return design.run()


def checks(result):
    return {check["name"]: check for check in result["checks"]}


def test_biquad_capacitors_by_hand():
    # k = 20 and 100 uA at ω0 = 3.464 rad/s with Q = 0.5774, so k·λ = 577.4 uF,
    # C1 = k·λ·Q and C2 = k·λ/Q.
    first, second = sizing.biquad_capacitors(0.5774, 20, 100e-6 / 3.464)

    assert first == pytest.approx(333.37e-6, rel=1e-3)
    assert second == pytest.approx(999.95e-6, rel=1e-3)
    assert first / second == pytest.approx(0.5774**2, rel=1e-9)
    assert 20 * 100e-6 / math.sqrt(first * second) == pytest.approx(3.464, rel=1e-9)
    assert sizing.quality(first / second) == pytest.approx(0.5774, rel=1e-9)


def test_biquad_capacitors_refuse_a_negative_q():
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.biquad_capacitors(-0.5, 20, 1e-5)


@pytest.mark.parametrize("ratio", [0.0, -0.25, math.nan, math.inf, "0.33"])
def test_quality_refuses_a_ratio_that_is_not_positive(ratio):
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.quality(ratio)


def test_quality_of_a_small_ratio():
    assert sizing.quality(1e-12) == pytest.approx(1e-6)
    assert sizing.quality(4.0) == 2.0


def test_unit_side_at_and_past_the_mim_range(design, monkeypatch):
    chosen = design.capacitors()
    monkeypatch.setattr(sizing.tech, "MIM_SIDE_MAX", chosen["unit_side_um"])
    assert design.capacitors()["units"] == chosen["units"]

    monkeypatch.setattr(sizing.tech, "MIM_SIDE_MAX", chosen["unit_side_um"] - 0.005)
    narrower = design.capacitors()
    assert narrower["units"][0] > chosen["units"][0]
    assert narrower["unit_side_um"] < chosen["unit_side_um"]


def test_no_unit_within_the_mim_range_fails(design, monkeypatch):
    monkeypatch.setattr(sizing.tech, "MIM_SIDE_MIN", 31.0)
    with pytest.raises(sizing.SizingError, match="no count of up to"):
        design.capacitors()


def test_chosen_capacitors_give_the_design_at_tt(design, result):
    corner = result["corners"]["tt"]
    omega0, q = sizing.averaging()
    thermal = sizing.thermal_voltage(27)

    assert corner["omega0"] == pytest.approx(omega0, rel=0.01)
    assert corner["q"] == pytest.approx(q, rel=0.01)
    assert design.i0(design.typical) / (corner["n"] * thermal * math.sqrt(corner["c1"] * corner["c2"])) == pytest.approx(corner["omega0"])


# limits and tables

def test_corners_come_from_the_locked_limits(design):
    assert [corner.name for corner in design.corners] == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert design.typical.ibias == pytest.approx(100e-9)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="no limits file"):
        sizing.read_limits(tmp_path / "nokit.limits.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "rms_detector.limits.toml"
    path.write_text("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n")
    with pytest.raises(sizing.SizingError, match="corner tt"):
        sizing.read_limits(path)


def copy_table(tmp_path, source, edit):
    lines = source.read_text().splitlines()
    path = tmp_path / source.name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_device_table_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="make characterise"):
        sizing.DeviceTable(tmp_path / "devices.csv")


def test_empty_device_table_fails(tmp_path):
    path = copy_table(tmp_path, sizing.DEVICE_TABLE, lambda lines: [line for line in lines if line.startswith("#")])
    with pytest.raises(sizing.SizingError, match="holds no rows"):
        sizing.DeviceTable(path)


def test_non_numeric_device_figure_fails(tmp_path):
    def garble(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith("tt,"))
        words = lines[index].split(",")
        words[6] = "2.1x"
        lines[index] = ",".join(words)
        return lines

    with pytest.raises(sizing.SizingError, match="n = '2.1x' is not a number"):
        sizing.DeviceTable(copy_table(tmp_path, sizing.DEVICE_TABLE, garble))


def test_short_sweep_fails(tmp_path):
    def cut(lines):
        kept = [line for line in lines if not line.startswith("tt,nfet_g5v0d10v5,10,1,")]
        return kept + [line for line in lines if line.startswith("tt,nfet_g5v0d10v5,10,1,")][:2]

    with pytest.raises(sizing.SizingError, match="empty, too short"):
        sizing.DeviceTable(copy_table(tmp_path, sizing.DEVICE_TABLE, cut))


def test_missing_column_fails(tmp_path):
    def drop(lines):
        return [",".join(line.split(",")[:-1]) if not line.startswith("#") else line for line in lines]

    with pytest.raises(sizing.SizingError, match="lacks the column cgg_f"):
        sizing.DeviceTable(copy_table(tmp_path, sizing.DEVICE_TABLE, drop))


def test_duplicated_leakage_corner_fails(tmp_path):
    def repeat(lines):
        return lines + [next(line for line in lines if line.startswith("tt,"))]

    with pytest.raises(sizing.SizingError, match="corner tt twice"):
        sizing.LeakageTable(copy_table(tmp_path, sizing.LEAKAGE_TABLE, repeat))


def test_leakage_of_an_unknown_corner_fails():
    with pytest.raises(sizing.SizingError, match="no row for corner nokit"):
        sizing.LeakageTable().get("nokit", "pw2dn", "leakage", 1, 1)


def test_current_outside_the_sweep_fails():
    with pytest.raises(sizing.SizingError, match="outside the sweep"):
        sizing.DeviceTable().figure("n", "tt", sizing.NFET, 10, 1, 1, 1.0)


def test_figure_scales_with_width():
    table = sizing.DeviceTable()
    single = table.figure("vgs_v", "tt", sizing.NFET, 10, 1, 1, 10e-9)
    double = table.figure("vgs_v", "tt", sizing.NFET, 10, 1, 2, 20e-9)

    assert double == pytest.approx(single, abs=1e-9)
    assert table.figure("cgg_f", "tt", sizing.NFET, 10, 1, 2, 20e-9) == pytest.approx(2 * table.figure("cgg_f", "tt", sizing.NFET, 10, 1, 1, 10e-9))


def test_specific_current_by_hand():
    # At inversion coefficient 1, gm/Id is 0.618 of its weak-inversion value.
    table = sizing.DeviceTable()
    specific = table.specific_current("tt", sizing.NFET, 10, 1, 1)
    rows = [row for row in table._curve("tt", sizing.NFET, 1.0) if row["current_a"] >= sizing.LEAKAGE_FREE]
    top = max(row["gm_over_id"] for row in rows)

    assert table.figure("gm_over_id", "tt", sizing.NFET, 10, 1, 1, specific) == pytest.approx(sizing.SPECIFIC_SHARE * top, rel=0.03)
    assert table.specific_current("tt", sizing.NFET, 10, 1, 3) == pytest.approx(3 * specific)


# kit MiM coefficients

def test_mim_coefficients_by_hand():
    assert sizing.mim_coefficients("nom") == pytest.approx((2e-15, 0.15))
    assert sizing.mim_coefficients("high")[0] == pytest.approx(2.23e-15)
    assert sizing.mim_capacitance(10, 3, "nom") == pytest.approx(3 * 2e-15 * 10.15**2)


def test_mim_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.mim_coefficients("nom")


def test_mim_of_a_made_up_kit_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no kit capacitor parameters"):
        sizing.mim_coefficients("nom", pdk_root=tmp_path / "nokit")


# worst of several

@pytest.mark.parametrize("figures, sense, place", [
    ([("a", 1.0), ("b", 2.0)], "max", "b"),
    ([("b", 2.0), ("a", 1.0)], "max", "b"),
    ([("a", 1.0), ("b", 2.0)], "min", "a"),
    ([("b", 2.0), ("a", 1.0)], "min", "a"),
    ([("a", 1.0), ("b", math.nan)], "max", "b"),
    ([("b", math.inf), ("a", 1.0)], "min", "b"),
])
def test_worst_in_both_orders(figures, sense, place):
    assert sizing.worst(figures, sense)[0] == place


def test_worst_of_nothing_fails():
    with pytest.raises(sizing.SizingError, match="no figures"):
        sizing.worst([])


# checks, each just past its limit

def test_every_check_fails_just_past_its_limit(result):
    for check in result["checks"]:
        fields = {key: check[key] for key in ("name", "figure", "unit", "sense", "where")}
        beyond = check["figure"] * (0.999 if check["sense"] == "max" else 1.001) - (1e-12 if check["sense"] == "max" else -1e-12)
        within = check["figure"] * (1.001 if check["sense"] == "max" else 0.999) + (1e-12 if check["sense"] == "max" else -1e-12)
        assert not sizing.Check(**fields, limit=beyond).passed, check["name"]
        assert sizing.Check(**fields, limit=within).passed, check["name"]


def test_a_check_that_could_not_be_measured_fails():
    assert not sizing.Check("any", math.nan, 1.0, "", "max", "nowhere").passed
    assert not sizing.Check("any", math.inf, 1.0, "", "min", "nowhere").passed


def test_every_budget_is_checked(result):
    names = set(checks(result))
    for name in ("settling of a sine burst", "settling of a pulse burst", "ripple excursion of a sine burst",
                 "ripple excursion of a pulse burst", "inversion coefficient of a translinear device",
                 "log node recovery after a 0 A gap", "leakage on a filter node against its bias current",
                 "gain error of the translinear loop from its device sizes", "3σ spread of the reading's gain",
                 "supply current at the largest sine", "area of the detector"):
        assert name in names


def test_inversion_past_its_limit_fails(design, result, monkeypatch):
    figure = checks(result)["inversion coefficient of a translinear device"]["figure"]
    monkeypatch.setattr(sizing, "INVERSION_MAX", figure * 0.99)
    design.checks = []
    design.check_inversion({label: run for label, run in design.model_runs({"nominal": sizing.averaging()}).items()})

    assert not design.checks[-1].passed


def test_recovery_past_its_limit_fails(design, result, monkeypatch):
    figure = checks(result)["log node recovery after a 0 A gap"]["figure"]
    monkeypatch.setattr(sizing, "RECOVERY_SHARE", sizing.RECOVERY_SHARE * 0.99 * figure / checks(result)["log node recovery after a 0 A gap"]["limit"])
    design.checks = []
    design.check_recovery()

    assert not design.checks[0].passed


def test_leakage_past_its_limit_fails(design, result, monkeypatch):
    figure = checks(result)["leakage on a filter node against its bias current"]["figure"]
    monkeypatch.setattr(sizing, "LEAKAGE_SHARE", figure / 100 * 0.99)
    design.checks = []
    design.check_leakage()

    assert not design.checks[-1].passed


def test_supply_by_hand(design):
    # At tt, IBIAS twice, ten I0 in lowpass2 with its copies 8.3% high, and
    # the largest sine twice in root_exp with 4/13 of it in the cascode gate
    # diode.
    design.checks = []
    figures = dict(design.check_supply())
    high = 1 + sizing.COPY_ERROR
    expected = 2 * 100e-9 + 10 * 100e-9 / 16 * high + (2 + 4 / 13) * 300e-9

    assert figures["tt"] == pytest.approx(expected, rel=1e-12)


def test_supply_past_its_limit_fails(design, monkeypatch):
    monkeypatch.setattr(sizing, "SUPPLY_BRANCHES", sizing.SUPPLY_BRANCHES + (("a large branch", "bias", 40),))
    design.checks = []
    design.check_supply()

    assert not design.checks[-1].passed


def test_area_past_its_limit_fails(design, result, monkeypatch):
    monkeypatch.setattr(sizing, "ASSEMBLY", sizing.ASSEMBLY * 1.01 * 80000 / result["area_um2"]["detector"])
    design.checks = []
    design.check_area(result["capacitors"])

    assert not design.checks[-1].passed


@pytest.mark.parametrize("name, constant", [
    ("settling of a sine burst", "SETTLE_MAX"),
    ("settling of a pulse burst", "SETTLE_MAX"),
])
def test_settling_past_its_limit_fails(design, result, monkeypatch, name, constant):
    monkeypatch.setattr(sizing, constant, checks(result)[name]["figure"] * 0.999)
    design.checks = []
    design.check_corners(result["capacitors"])

    assert not {check.name: check for check in design.checks}[name].passed


def test_dip_past_its_limit_fails(design, result, monkeypatch):
    name = "ripple excursion of a pulse burst"
    band = checks(result)[name]["limit"] + sizing.DIP_MARGIN
    monkeypatch.setattr(sizing, "DIP_MARGIN", band - checks(result)[name]["figure"] * 0.999)
    design.checks = []
    design.check_corners(result["capacitors"])

    assert not {check.name: check for check in design.checks}[name].passed


def test_fastest_and_slowest_corners_are_picked(result):
    shares = {name: figures["omega0"] for name, figures in result["corners"].items()}
    labels = list(result["model"])

    assert min(shares, key=shares.get) in labels[0]
    assert max(shares, key=shares.get) in labels[1]


# translinear loop

def test_loop_reads_the_input_at_dc():
    assert sizing.loop_reading({}) == pytest.approx(0.0, abs=1e-12)


def test_loop_weights_by_hand():
    # Node 2 holds I_MU at (2·copy − 1)·I_MC + I_MNT2 − I_ML2, so at DC the
    # filter's level reads vin − MU + MC and node 1's devices drop out. A
    # copy mirror error counts twice against MC's current.
    names = ["MI1", "MI2", "MU", "ML2", "MA", "ML1", "MC", "MN0", "MN1", "MP0", "MP1", "MP2", "MNT1", "MNT2",
             "MPC0", "MPC1", "MNC0", "MNC1", "MQ1", "MQ2", "MPO0", "MPO1"]
    weights = sizing.mismatch_weights(names)

    assert weights == pytest.approx({
        "MI1": 0.5, "MI2": 0.5, "MU": -0.5, "ML2": 0.0, "MA": 0.0, "ML1": 0.0, "MC": 0.5,
        "MN0": 0.0, "MN1": -0.5, "MP0": 0.5, "MP1": 0.0, "MP2": -0.5, "MNT1": 0.0, "MNT2": 0.5,
        "MPC0": -1.0, "MPC1": 1.0, "MNC0": -1.0, "MNC1": 1.0, "MQ1": -0.5, "MQ2": -0.5, "MPO0": 1.0, "MPO1": -1.0,
    }, abs=1e-6)


def test_loop_takes_the_copy_gain(monkeypatch):
    # With the thesis' copy of three, node 2 would need MU to carry 2·I0 at DC.
    monkeypatch.setattr(sizing, "COPY_GAIN", 3)
    assert sizing.loop_reading({}) == pytest.approx(-math.log(2) / 2, abs=1e-12)


def test_loop_without_current_in_mu_fails():
    # Node 1's tail at 4·I0 gives MC a third of I0, and node 2's tail at I0/2
    # then leaves MU −I0/6.
    with pytest.raises(sizing.SizingError, match="MU carries no current"):
        sizing.loop_reading({"MNT1": -math.log(2), "MNT2": math.log(2)})


def test_an_unbalanced_loop_fails(design, monkeypatch):
    table = sizing.devices()
    doubled = [device if device.name != "MU" else sizing.Device(**{**device.__dict__, "fingers": 2 * device.fingers}) for device in table]
    monkeypatch.setattr(design, "devices", doubled)
    design.checks = []
    error = design.check_balance()

    # MU twice as wide needs half the gate drive, which the root halves again.
    assert error == pytest.approx(20 * math.log10(math.sqrt(2)), rel=1e-6)
    assert not design.checks[-1].passed


def test_the_design_loop_is_balanced(result):
    assert checks(result)["gain error of the translinear loop from its device sizes"]["figure"] == pytest.approx(0, abs=1e-9)
    assert checks(result)["finger shapes of the translinear stacks"]["figure"] == 1
    assert checks(result)["finger shapes of the translinear filter"]["figure"] == 1


# log stack recovery

class Exponential:
    def __init__(self, current, slope):
        self.current_at_zero = current
        self.slope = slope

    def current(self, voltage):
        return self.current_at_zero * math.exp(voltage / self.slope)

    def voltage(self, current):
        return self.slope * math.log(current / self.current_at_zero)


def test_recovery_by_hand():
    # With MID held, IN is one junction discharging its own capacitance, so the
    # current after the gap is peak / (1 + gap / t0), t0 = C·slope / peak, and it
    # reaches 90% of the peak after t0·(ln 9 - ln(x / (1 - x))), x its share.
    curve = Exponential(1e-15, 0.056)
    capacitance, peak, gap = 50e-15, 100e-9, 50e-6
    t0 = capacitance * curve.slope / peak
    share = 1 / (1 + gap / t0)
    expected = t0 * (math.log(9) - math.log(share / (1 - share)))

    time = sizing.stack_recovery(curve, capacitance, 1e-21, 1.0, peak, gap)

    assert time == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("argument", range(5))
def test_recovery_refuses_a_bad_argument(argument):
    values = [50e-15, 1e-15, 1e-15, 100e-9, 50e-6]
    values[argument] = -values[argument]
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.stack_recovery(Exponential(1e-15, 0.056), *values)


# outputs

def test_result_carries_every_cell(result):
    assert set(result["cells"]) == {"log_square", "lowpass2", "root_exp"}
    assert result["cells"]["log_square"]["MI1"] == {"device": sizing.NFET, "w": 2.0, "l": 1.5, "fingers": 13, "units": 1}


def test_load_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{\"checks\": []")
    with pytest.raises(sizing.SizingError, match="not a sizing result"):
        sizing.load(path)


def test_load_gives_the_part_asked_for(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": {"log_square": {}}, "capacitors": {"unit_side_um": 13.205}}')
    assert sizing.load(path) == {"log_square": {}}
    assert sizing.load(path, "capacitors") == {"unit_side_um": 13.205}


def test_load_of_a_missing_part_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"cells": {}}')
    with pytest.raises(sizing.SizingError, match="with capacitors"):
        sizing.load(path, "capacitors")


def test_command_writes_the_result_and_prints_every_check(tmp_path):
    output = tmp_path / "sizing.json"
    run = subprocess.run([sys.executable, "-m", "rastercells.sizing", str(output)], capture_output=True, text=True, timeout=300, cwd=ROOT)

    assert run.returncode == 0, run.stderr
    result = json.loads(output.read_text())
    for check in result["checks"]:
        assert check["name"] in run.stdout


def test_command_fails_on_a_missing_table(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rastercells.sizing", str(tmp_path / "sizing.json"), "--devices", str(tmp_path / "devices.csv")],
                         capture_output=True, text=True, timeout=300, cwd=ROOT)

    assert run.returncode == 2
    assert "make characterise" in run.stderr
    assert not (tmp_path / "sizing.json").exists()


def test_command_fails_when_a_budget_fails(tmp_path):
    limits = tmp_path / "rms_detector.limits.toml"
    limits.write_text(sizing.LIMITS.read_text().replace("max = 80000", "max = 8000"))
    run = subprocess.run([sys.executable, "-m", "rastercells.sizing", str(tmp_path / "sizing.json"), "--limits", str(limits)],
                         capture_output=True, text=True, timeout=300, cwd=ROOT)

    assert run.returncode == 1
    assert "FAIL  area of the detector" in run.stdout


def test_corner_order_does_not_change_the_extremes(design, result, monkeypatch):
    monkeypatch.setattr(design, "corners", list(reversed(design.corners)))
    design.checks = []
    figures, runs = design.check_corners(result["capacitors"])

    assert list(runs) == list(result["model"])


# mirror groups
def sized(**changes):
    cells = {"cell": {
        "MA": {"device": sizing.NFET, "w": 8.0, "l": 8.0, "fingers": 4, "units": 3},
        "MB": {"device": sizing.NFET, "w": 8.0, "l": 8.0, "fingers": 4, "units": 1},
    }}
    for name, entry in changes.items():
        cells["cell"][name] = {**cells["cell"][name], **entry}
    return cells


def test_mirror_sizes_read_the_group_reference_first():
    assert sizing.mirror_sizes("cell", ("MB", "MA"), sized()) == {"device": sizing.NFET, "w": 8.0, "l": 8.0, "fingers": 4, "ratios": (1, 3)}


@pytest.mark.parametrize("changes", [
    {"MA": {"w": 9.0}},
    {"MB": {"w": 9.0}},
    {"MA": {"fingers": 2}},
    {"MB": {"device": sizing.PFET}},
])
def test_mirror_sizes_refuse_unequal_units_either_way(changes):
    with pytest.raises(sizing.SizingError, match="unequal units"):
        sizing.mirror_sizes("cell", ("MA", "MB"), sized(**changes))


def test_mirror_sizes_refuse_a_missing_device_or_field():
    with pytest.raises(sizing.SizingError, match="no MC for cell"):
        sizing.mirror_sizes("cell", ("MA", "MC"), sized())
    with pytest.raises(sizing.SizingError, match="no MA for other"):
        sizing.mirror_sizes("other", ("MA", "MB"), sized())
    cells = sized()
    del cells["cell"]["MB"]["units"]
    with pytest.raises(sizing.SizingError, match="MB of cell without 'units'"):
        sizing.mirror_sizes("cell", ("MA", "MB"), cells)
