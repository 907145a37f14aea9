import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rastercells import comparison, ideal

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SCRATCH = CASES / "values_sine_scratch.csv"
BURST = CASES / "values_envelope_tt.csv"

READINGS = ("sine_10k_10n", "sine_10k_30n", "sine_10k_100n", "sine_10k_300n")
CONDITIONS = {
    "sine_10k_10n": "tt fin=10k irms=10n",
    "sine_10k_30n": "tt fin=10k irms=30n",
    "sine_10k_100n": "tt fin=10k irms=100n",
    "sine_10k_300n": "tt fin=10k irms=300n",
    "sine_20k_100n": "tt fin=20k irms=100n",
}


BURSTS = ("burst_sine_20k_10n", "burst_sine_20k_300n", "burst_pulse_20k_10n", "burst_pulse_20k_300n")
CURVE_WINDOWS = [step / 100 for step in range(201)]


@pytest.fixture(scope="module")
def model_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "ideal.json"
    path.write_text(json.dumps(ideal.model()))
    return path


# The scratch run held no burst bench, so the tests give it the envelope rows
# of the burst run. The scratch lines keep their Windows line ends.
@pytest.fixture(scope="module")
def scratch(tmp_path_factory):
    envelope = [line for line in BURST.read_text().splitlines() if line.startswith("envelope_")]
    path = tmp_path_factory.mktemp("values") / "values.csv"
    path.write_bytes(SCRATCH.read_bytes() + "".join(line + "\r\n" for line in envelope).encode())
    return path


def record(name, error_db=0.0, ripple_pct=1.0):
    frequency, irms = name.split("_")[1:]
    return {
        "name": name,
        "irms": comparison.spice_number(irms),
        "frequency": comparison.spice_number(frequency),
        "error_db": error_db,
        "ripple_pct": ripple_pct,
    }


# The sine bursts of the synthetic model ramp over two windows, and the pulse
# bursts over half a window.
def synthetic(name, edge, time):
    rate = 0.5 if "_sine_" in name else 2.0
    rise = min(rate * max(time, 0.0), 1.0)
    return rise if edge == "rising" else 1.0 - rise


def burst_record(name):
    frequency, irms = name.split("_")[2:]
    result = {"name": name, "irms": comparison.spice_number(irms), "frequency": comparison.spice_number(frequency)}
    for edge in ("rising", "falling"):
        result[f"{edge}_share"] = [synthetic(name, edge, time) for time in ideal.ENVELOPE_WINDOWS]
        result[f"{edge}_curve"] = [synthetic(name, edge, time) for time in CURVE_WINDOWS]
    return result


def write_model(path, error_db=1.5, ripple_pct=0.5, drop=None, top=None, **fields):
    records = [record(name, error_db, ripple_pct) for name in CONDITIONS if name != drop]
    records += [burst_record(name) for name in BURSTS if name != drop]
    for name, changes in fields.items():
        next(item for item in records if item["name"] == name).update(changes)
    result = {"envelope_windows": list(ideal.ENVELOPE_WINDOWS), "envelope_curve_windows": CURVE_WINDOWS, "conditions": records}
    result.update(top or {})
    path.write_text(json.dumps(result))
    return path


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def lines_at(reading=1.5, ripple=0.5, netlist="schematic", **envelope):
    lines = [f"reading_error,{CONDITIONS[name]},{reading},dB,{netlist}" for name in READINGS]
    lines += [f"ripple,{CONDITIONS['sine_20k_100n']},{ripple},%,{netlist}"]
    for row in comparison.ENVELOPE_ROWS:
        for name in row.records:
            where = f"tt fin=20k irms={name.split('_')[-1]}"
            value = envelope.get(f"{row.name} {where}", synthetic(name, row.edge, row.windows))
            lines.append(f"{row.name},{where},{value},,{netlist}")
    return lines


def run(values, model, capsys):
    code = comparison.main([str(values), str(model)])
    out, err = capsys.readouterr()
    return code, out, err


def verdict_line(out, row, where):
    return next(line for line in out.splitlines() if line.startswith(f"{row} {where} "))


# the scratch run against the model

def test_the_scratch_run_agrees_with_the_model(model_path, scratch, capsys):
    code, out, err = run(scratch, model_path, capsys)
    assert code == 0, out + err
    assert out.count(" pass") == 37
    assert "0.2678 %" in verdict_line(out, "ripple", "tt fin=20k irms=100n")


def test_the_burst_run_agrees_with_the_model(model_path, capsys):
    code, out, err = run(BURST, model_path, capsys)
    assert code == 0, out + err
    assert out.count(" pass") == 37
    assert "0.2606 %" in verdict_line(out, "ripple", "tt fin=20k irms=100n")
    line = verdict_line(out, "envelope_pulse_rise_025", "tt fin=20k irms=10n")
    assert "0.1679" in line and "0.4340" in line


def test_only_tt_values_are_compared(model_path, scratch, tmp_path, capsys):
    text = scratch.read_text().replace("tt_cold fin=10k irms=10n,0.092703128226", "tt_cold fin=10k irms=10n,9.0")
    values = tmp_path / "values.csv"
    values.write_text(text)
    assert run(values, model_path, capsys)[0] == 0


# patched copies of the model

def patched_model(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rastercells", copy / "rastercells", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["git", "apply", str(CASES / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr

    path = tmp_path / "ideal.json"
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    result = subprocess.run(
        [sys.executable, "-m", "rastercells.ideal", str(path)], cwd=copy, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stderr
    return {item["name"]: item for item in json.loads(path.read_text())["conditions"]}, path


def both(*rows):
    return [f"envelope_{row} tt fin=20k irms={irms}" for row in rows for irms in ("10n", "300n")]


def failing_lines(out):
    return [line.split("  ")[0].rstrip() for line in out.splitlines() if line.endswith("FAIL")]


@pytest.mark.parametrize("patch, figure, change, failing", [
    ("ideal_reading_doubled.patch", "reading", 2.0, [f"reading_error {CONDITIONS[name]}" for name in READINGS]),
    ("ideal_omega0_doubled.patch", "ripple_pct", 3.97, [
        "ripple tt fin=20k irms=100n", *both("sine_fall_150", "pulse_fall_100", "pulse_fall_150"),
    ]),
    ("ideal_omega0_halved.patch", "ripple_pct", 0.349, [
        "ripple tt fin=20k irms=100n",
        *both("sine_rise_100", "sine_rise_150", "sine_fall_100", "sine_fall_150"),
        "envelope_pulse_rise_050 tt fin=20k irms=300n",
        *both("pulse_rise_100", "pulse_rise_150", "pulse_fall_100", "pulse_fall_150"),
    ]),
])
def test_a_patched_model_fails_against_the_scratch_run(tmp_path, model_path, scratch, capsys, patch, figure, change,
                                                       failing):
    records, path = patched_model(tmp_path, patch)
    real = {item["name"]: item for item in json.loads(model_path.read_text())["conditions"]}
    name = "sine_10k_100n" if figure == "reading" else "sine_20k_100n"
    assert records[name][figure] / real[name][figure] == pytest.approx(change, rel=0.01)

    code, out, err = run(scratch, path, capsys)
    assert code == 1, out + err
    assert failing_lines(out) == failing


def test_a_model_with_rise_and_fall_swapped_fails(tmp_path, model_path, scratch, capsys):
    records, path = patched_model(tmp_path, "ideal_envelope_swapped.patch")
    real = {item["name"]: item for item in json.loads(model_path.read_text())["conditions"]}
    for name in BURSTS:
        assert records[name]["rising_share"] == real[name]["falling_share"]
        assert records[name]["falling_curve"] == real[name]["rising_curve"]
        assert records[name]["settle_windows"] == real[name]["settle_windows"]

    code, out, err = run(scratch, path, capsys)
    assert code == 1, out + err
    assert failing_lines(out) == [
        *both("sine_rise_025", "sine_rise_100", "sine_rise_150", "sine_fall_025", "sine_fall_100", "sine_fall_150"),
        *both("pulse_rise_025", "pulse_rise_100", "pulse_rise_150"),
        "envelope_pulse_fall_025 tt fin=20k irms=10n",
        *both("pulse_fall_100", "pulse_fall_150"),
    ]


# detectors at another ω0
# The ripple figures come from the ripple deck at tt on the schematic with
# IBIAS, and with it ω0, at twice and at half its value (signoff sim of a
# scratch configuration, 2026-12-23). The readings stay the scratch run's.

def with_ripple(scratch, tmp_path, ripple):
    text = scratch.read_text().replace("ripple,tt fin=20k irms=100n,0.26779916623,", f"ripple,tt fin=20k irms=100n,{ripple},")
    values = tmp_path / "values.csv"
    values.write_text(text)
    return values


def test_a_detector_at_twice_its_omega0_fails(model_path, scratch, tmp_path, capsys):
    code, out, _ = run(with_ripple(scratch, tmp_path, 1.712), model_path, capsys)
    assert code == 1
    assert verdict_line(out, "ripple", "tt fin=20k irms=100n").endswith("FAIL")


@pytest.mark.xfail(strict=True, reason="at half its ω0 the detector's 20 kHz ripple is 0.160%, 0.338 of the model's, "
                   "and the band must pass the 0.327 that the detector gives at 87% of its IBIAS")
def test_a_detector_at_half_its_omega0_fails(model_path, scratch, tmp_path, capsys):
    code, out, _ = run(with_ripple(scratch, tmp_path, 0.16021), model_path, capsys)
    assert code == 1


# a detector whose envelope lags the model's
# The shares are the model's own, each taken the lag before its sample.

def lagging_values(model_path, tmp_path, lag):
    result = json.loads(model_path.read_text())
    records = {item["name"]: item for item in result["conditions"]}
    lines = [line for line in BURST.read_text().splitlines()[1:] if not line.startswith("envelope_")]
    for row in comparison.ENVELOPE_ROWS:
        for name in row.records:
            share = comparison.curve_at(result["envelope_curve_windows"], records[name][f"{row.edge}_curve"], row.windows - lag)
            lines.append(f"{row.name},tt fin=20k irms={name.split('_')[-1]},{share},,schematic")
    return write_values(tmp_path / "values.csv", lines)


def test_a_detector_lagging_by_a_tenth_of_a_window_passes(model_path, tmp_path, capsys):
    code, out, err = run(lagging_values(model_path, tmp_path, 0.1), model_path, capsys)
    assert code == 0, out + err


@pytest.mark.xfail(strict=True, reason="the envelope band is 0.5 windows either side of each sample, as it must hold "
                   "the detector's falling tail 0.29 windows from the model, so a lag of 0.4 windows on both edges passes")
def test_a_detector_lagging_by_0_4_windows_fails(model_path, tmp_path, capsys):
    code, out, err = run(lagging_values(model_path, tmp_path, 0.4), model_path, capsys)
    assert code == 1, out + err


# missing and garbled inputs

def test_a_missing_values_file_fails(model_path, tmp_path, capsys):
    code, _, err = run(tmp_path / "values.csv", model_path, capsys)
    assert code == 2
    assert "is missing" in err


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist\r\n", "", "does not begin with the header"),
    ("row,where,value,unit,netlist", "row,where,value,unit", "does not begin with the header"),
    (",0.060715917647,dB,schematic", ",0.060715917647,dB", "has 4 fields"),
    ("0.060715917647", "0.06o715917647", "is not a number"),
    ("0.060715917647", "nan", "is not a finite number"),
    ("0.26779916623,%", "0.26779916623,dB", "not in %"),
    ("tt fin=10k irms=30n", "tt fin=10k irms", "is no NAME=VALUE"),
    ("tt fin=10k irms=30n", "tt fin=10k irms=30q", "is not a number"),
    ("0.042312844508,dB,schematic", "0.042312844508,dB,", "names no netlist"),
    ("0.042312844508", "-0.042312844508", "positive magnitude"),
    ("0.16788995908", "0.1678899o5908", "is not a number"),
    ("0.16788995908,,schematic", "0.16788995908,%,schematic", "and the row has no unit"),
    ("0.16788995908", "-0.16788995908", "is not negative"),
    ("envelope_pulse_rise_025,tt fin=20k irms=10n", "envelope_pulse_rise_025,tt fin=20k irms=10n irms=30n", "given twice"),
])
def test_a_garbled_values_file_fails(model_path, scratch, tmp_path, capsys, old, new, message):
    text = scratch.read_bytes().decode()
    assert old in text
    values = tmp_path / "values.csv"
    values.write_bytes(text.replace(old, new, 1).encode())
    code, _, err = run(values, model_path, capsys)
    assert code == 2
    assert message in err


def test_an_unreadable_values_file_fails(model_path, tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_bytes(b"row,where,value,unit,netlist\n\xff\xfe\n")
    code, _, err = run(values, model_path, capsys)
    assert code == 2
    assert "cannot be read" in err


@pytest.mark.parametrize("row", ["ripple", "envelope_sine_fall_100"])
def test_a_missing_row_fails(model_path, scratch, tmp_path, capsys, row):
    kept = [line for line in scratch.read_text().splitlines()[1:] if not line.startswith(f"{row},")]
    code, _, err = run(write_values(tmp_path / "values.csv", kept), model_path, capsys)
    assert code == 2
    assert f"no line of the row {row}" in err


def test_a_missing_condition_at_tt_fails(model_path, scratch, tmp_path, capsys):
    kept = [line for line in scratch.read_text().splitlines()[1:] if not line.startswith("reading_error,tt fin=10k irms=30n,")]
    code, _, err = run(write_values(tmp_path / "values.csv", kept), model_path, capsys)
    assert code == 2
    assert "no reading_error value at tt with fin = 10000 Hz and irms = 3e-08 A" in err


def test_a_missing_envelope_sample_fails(model_path, tmp_path, capsys):
    lines = BURST.read_text().splitlines()[1:]
    kept = [line for line in lines if not line.startswith("envelope_pulse_rise_025,tt fin=20k irms=10n,")]
    assert len(kept) == len(lines) - 1
    code, out, err = run(write_values(tmp_path / "values.csv", kept), model_path, capsys)
    assert code == 2
    assert out == ""
    assert err == "comparison: values.csv has no envelope_pulse_rise_025 value at tt with fin = 20000 Hz and irms = 1e-08 A\n"


def test_a_condition_without_a_model_record_fails(model_path, tmp_path, capsys):
    lines = lines_at() + ["reading_error,tt fin=10k irms=20n,0.1,dB,schematic"]
    code, _, err = run(write_values(tmp_path / "values.csv", lines), model_path, capsys)
    assert code == 2
    assert "no record for reading_error at 'tt fin=10k irms=20n'" in err


def test_a_missing_model_fails(scratch, tmp_path, capsys):
    code, _, err = run(scratch, tmp_path / "ideal.json", capsys)
    assert code == 2
    assert "is missing" in err


def test_a_garbled_model_fails(scratch, tmp_path, capsys):
    path = tmp_path / "ideal.json"
    path.write_text('{"conditions": [')
    code, _, err = run(scratch, path, capsys)
    assert code == 2
    assert "cannot be read" in err


@pytest.mark.parametrize("name", ["sine_20k_100n", "burst_pulse_20k_300n"])
def test_a_missing_model_record_fails(scratch, tmp_path, capsys, name):
    code, _, err = run(scratch, write_model(tmp_path / "ideal.json", drop=name), capsys)
    assert code == 2
    assert f"has no record {name}" in err


@pytest.mark.parametrize("value", [None, "0.47", math.nan])
def test_a_model_figure_that_is_not_a_number_fails(scratch, tmp_path, capsys, value):
    path = write_model(tmp_path / "ideal.json", sine_20k_100n={"ripple_pct": value})
    code, _, err = run(scratch, path, capsys)
    assert code == 2
    assert "sine_20k_100n.ripple_pct" in err


@pytest.mark.parametrize("changes, message", [
    ({"burst_sine_20k_10n": {"rising_curve": None}}, "burst_sine_20k_10n.rising_curve is not a list of finite numbers"),
    ({"burst_sine_20k_10n": {"falling_curve": [0.5] * 200}}, "burst_sine_20k_10n.falling_curve holds 200 numbers, not 201"),
    ({"burst_pulse_20k_10n": {"rising_share": [0.5, math.nan, 0.5, 0.5]}}, "rising_share is not a list of finite numbers"),
    ({"burst_pulse_20k_10n": {"falling_share": [0.5, 0.5, 0.5]}}, "falling_share holds 3 numbers, not 4"),
])
def test_a_garbled_model_envelope_fails(scratch, tmp_path, capsys, changes, message):
    code, _, err = run(scratch, write_model(tmp_path / "ideal.json", **changes), capsys)
    assert code == 2
    assert message in err


@pytest.mark.parametrize("top, message", [
    ({"envelope_windows": [0.25, 0.5, 1.0]}, "holds no sample at 1.5 windows"),
    ({"envelope_curve_windows": None}, "envelope_curve_windows is not a list of finite numbers"),
    ({"envelope_curve_windows": [0.0, 0.5, 0.5, 2.0]}, "does not rise from point to point"),
    ({"envelope_curve_windows": CURVE_WINDOWS[:191]}, "runs from 0 to 1.9 windows, and the envelope band needs 0 to 2"),
])
def test_a_garbled_model_envelope_time_fails(scratch, tmp_path, capsys, top, message):
    code, _, err = run(scratch, write_model(tmp_path / "ideal.json", top=top), capsys)
    assert code == 2
    assert message in err


# band edges
# The model reads 1.5 dB and ripples 0.5%, so the reading band runs from
# 0.5 dB to 2.5 dB and the ripple band from 0.125% to 0.605%.

NEAR = 1e-6


@pytest.mark.parametrize("reading, ripple, code", [
    (0.5 * (1 - NEAR), 0.5, 1),
    (0.5 * (1 + NEAR), 0.5, 0),
    (2.5 * (1 + NEAR), 0.5, 1),
    (2.5 * (1 - NEAR), 0.5, 0),
    (1.5, 0.125 * (1 - NEAR), 1),
    (1.5, 0.125 * (1 + NEAR), 0),
    (1.5, 0.605 * (1 + NEAR), 1),
    (1.5, 0.605 * (1 - NEAR), 0),
])
def test_band_edges(tmp_path, capsys, reading, ripple, code):
    model = write_model(tmp_path / "ideal.json")
    values = write_values(tmp_path / "values.csv", lines_at(reading, ripple))
    assert run(values, model, capsys)[0] == code


# The synthetic model's sine ramp gives the sample at 1 window a band in time,
# from its share at 0.5 windows less 0.01 to its share at 1.5 windows plus
# 0.01, both edges 0.24 to 0.76. The pulse ramp is flat from half a window, so
# at 1.5 windows the share tolerance alone sets its band, 0.99 to 1.01 on the
# rise and up to 0.01 on the fall.

@pytest.mark.parametrize("row, edge, code", [
    ("sine_rise_100", 0.24 * (1 - NEAR), 1),
    ("sine_rise_100", 0.24 * (1 + NEAR), 0),
    ("sine_rise_100", 0.76 * (1 + NEAR), 1),
    ("sine_rise_100", 0.76 * (1 - NEAR), 0),
    ("sine_fall_100", 0.24 * (1 - NEAR), 1),
    ("sine_fall_100", 0.24 * (1 + NEAR), 0),
    ("sine_fall_100", 0.76 * (1 + NEAR), 1),
    ("sine_fall_100", 0.76 * (1 - NEAR), 0),
    ("pulse_rise_150", 0.99 * (1 - NEAR), 1),
    ("pulse_rise_150", 0.99 * (1 + NEAR), 0),
    ("pulse_rise_150", 1.01 * (1 + NEAR), 1),
    ("pulse_rise_150", 1.01 * (1 - NEAR), 0),
    ("pulse_fall_150", 0.01 * (1 + NEAR), 1),
    ("pulse_fall_150", 0.01 * (1 - NEAR), 0),
])
@pytest.mark.parametrize("irms", ["10n", "300n"])
def test_envelope_band_edges(tmp_path, capsys, row, edge, code, irms):
    model = write_model(tmp_path / "ideal.json")
    where = f"tt fin=20k irms={irms}"
    values = write_values(tmp_path / "values.csv", lines_at(**{f"envelope_{row} {where}": edge}))
    result, out, err = run(values, model, capsys)
    assert result == code, out + err
    assert failing_lines(out) == ([f"envelope_{row} {where}"] if code else [])


# several values for one condition

@pytest.mark.parametrize("worse_netlist", ["schematic", "layout"])
@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize("row, where, better, worse, code, shown", [
    ("reading_error", "tt fin=10k irms=100n", 1.6, 2.7, 1, "2.7000 dB"),
    ("reading_error", "tt fin=10k irms=100n", 1.6, 0.7, 0, "0.7000 dB"),
    ("ripple", "tt fin=20k irms=100n", 0.55, 0.1, 1, "0.1000 %"),
    ("ripple", "tt fin=20k irms=100n", 0.45, 0.2, 0, "0.2000 %"),
    ("envelope_sine_rise_100", "tt fin=20k irms=10n", 0.5, 0.8, 1, "0.8000"),
    ("envelope_sine_rise_100", "tt fin=20k irms=10n", 0.5, 0.3, 0, "0.3000"),
    ("envelope_pulse_fall_050", "tt fin=20k irms=300n", 0.0, 0.2, 0, "0.2000"),
])
def test_the_worse_of_two_netlists_decides(tmp_path, capsys, worse_netlist, worse_first, row, where, better, worse,
                                           code, shown):
    model = write_model(tmp_path / "ideal.json")
    unit = {"reading_error": "dB", "ripple": "%"}.get(row, "")
    better_netlist = "layout" if worse_netlist == "schematic" else "schematic"
    pair = [f"{row},{where},{worse},{unit},{worse_netlist}", f"{row},{where},{better},{unit},{better_netlist}"]
    lines = [line for line in lines_at() if not line.startswith(f"{row},{where},")]
    lines += pair if worse_first else pair[::-1]

    result, out, err = run(write_values(tmp_path / "values.csv", lines), model, capsys)
    assert result == code, out + err
    line = verdict_line(out, row, where)
    assert f"{worse_netlist}, worst of 2" in line
    assert shown in line


# hand calculation at the scratch run's 20 kHz ripple

def test_band_arithmetic_against_a_hand_calculation():
    # The model's 0.4738% gives a band from 0.4738 * 0.5^2 = 0.11845% to
    # 0.4738 * 1.1^2 = 0.57330%. The measured 0.2678% is 0.56522 of the
    # model, so it lies ln(0.56522) / ln(0.25) = 0.41156 of the way down to
    # the lower edge.
    low, high = comparison.band("ripple_pct", 0.4738)
    assert low == pytest.approx(0.11845, abs=1e-5)
    assert high == pytest.approx(0.57330, abs=1e-5)
    assert comparison.share("ripple_pct", 0.2678, 0.4738) == pytest.approx(0.41156, abs=1e-4)

    # A reading 0.1532 dB off against a model 0.0002 dB off is 0.1530 dB in,
    # of a band 1 dB either side, which runs from -0.9998 dB to 1.0002 dB.
    assert comparison.band("error_db", 0.0002) == pytest.approx((-0.9998, 1.0002), abs=1e-9)
    assert comparison.share("error_db", 0.1532, 0.0002) == pytest.approx(0.1530, abs=1e-9)


def test_envelope_band_against_a_hand_calculation():
    # An envelope of 1 - exp(-t / 0.4) at the sample of 1 window rises from
    # 1 - exp(-1.25) = 0.713495 at 0.5 windows to 1 - exp(-3.75) = 0.976482 at
    # 1.5 windows, so the band runs from 0.703495 to 0.986482. A share of 0.5
    # lies within 0.01 of the curve up to -0.4 ln(0.49) = 0.285340 windows,
    # which is 0.714660 windows early, 1.42932 of the band's 0.5 windows.
    # At the sample itself the curve is 1 - exp(-2.5) = 0.917915, so 0.91 lies
    # within 0.01 there.
    curve = [1 - math.exp(-time / 0.4) for time in CURVE_WINDOWS]
    low, high = comparison.envelope_band(CURVE_WINDOWS, curve, 1.0)
    assert low == pytest.approx(0.703495, abs=1e-5)
    assert high == pytest.approx(0.986482, abs=1e-5)
    assert comparison.envelope_share(0.5, CURVE_WINDOWS, curve, 1.0) == pytest.approx(1.42932, abs=2e-4)
    assert comparison.envelope_share(0.91, CURVE_WINDOWS, curve, 1.0) == 0.0
