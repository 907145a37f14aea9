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

READINGS = ("sine_10k_10n", "sine_10k_30n", "sine_10k_100n", "sine_10k_300n")
CONDITIONS = {
    "sine_10k_10n": "tt fin=10k irms=10n",
    "sine_10k_30n": "tt fin=10k irms=30n",
    "sine_10k_100n": "tt fin=10k irms=100n",
    "sine_10k_300n": "tt fin=10k irms=300n",
    "sine_20k_100n": "tt fin=20k irms=100n",
}


@pytest.fixture(scope="module")
def model_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "ideal.json"
    path.write_text(json.dumps(ideal.model()))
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


def write_model(path, error_db=1.5, ripple_pct=0.5, drop=None, **fields):
    records = [record(name, error_db, ripple_pct) for name in CONDITIONS if name != drop]
    for name, changes in fields.items():
        next(item for item in records if item["name"] == name).update(changes)
    path.write_text(json.dumps({"conditions": records}))
    return path


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def lines_at(reading=1.5, ripple=0.5, netlist="schematic"):
    lines = [f"reading_error,{CONDITIONS[name]},{reading},dB,{netlist}" for name in READINGS]
    return lines + [f"ripple,{CONDITIONS['sine_20k_100n']},{ripple},%,{netlist}"]


def run(values, model, capsys):
    code = comparison.main([str(values), str(model)])
    out, err = capsys.readouterr()
    return code, out, err


def verdict_line(out, row, where):
    return next(line for line in out.splitlines() if line.startswith(f"{row} {where} "))


# the scratch run against the model

def test_the_scratch_run_agrees_with_the_model(model_path, capsys):
    code, out, err = run(SCRATCH, model_path, capsys)
    assert code == 0, out + err
    assert out.count(" pass") == 5
    assert "0.2678 %" in verdict_line(out, "ripple", "tt fin=20k irms=100n")


def test_only_tt_values_are_compared(model_path, tmp_path, capsys):
    text = SCRATCH.read_text().replace("tt_cold fin=10k irms=10n,0.092703128226", "tt_cold fin=10k irms=10n,9.0")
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


@pytest.mark.parametrize("patch, figure, change, failing", [
    ("ideal_reading_doubled.patch", "reading", 2.0, [f"reading_error {CONDITIONS[name]}" for name in READINGS]),
    ("ideal_omega0_doubled.patch", "ripple_pct", 3.97, ["ripple tt fin=20k irms=100n"]),
    ("ideal_omega0_halved.patch", "ripple_pct", 0.349, ["ripple tt fin=20k irms=100n"]),
])
def test_a_patched_model_fails_against_the_scratch_run(tmp_path, model_path, capsys, patch, figure, change, failing):
    records, path = patched_model(tmp_path, patch)
    real = {item["name"]: item for item in json.loads(model_path.read_text())["conditions"]}
    name = "sine_10k_100n" if figure == "reading" else "sine_20k_100n"
    assert records[name][figure] / real[name][figure] == pytest.approx(change, rel=0.01)

    code, out, err = run(SCRATCH, path, capsys)
    assert code == 1, out + err
    assert [line.split("  ")[0].rstrip() for line in out.splitlines() if line.endswith("FAIL")] == failing


# detectors at another ω0
# The ripple figures come from the ripple deck at tt on the schematic with
# IBIAS, and with it ω0, at twice and at half its value (signoff sim of a
# scratch configuration, 2026-12-23). The readings stay the scratch run's.

def with_ripple(tmp_path, ripple):
    text = SCRATCH.read_text().replace("ripple,tt fin=20k irms=100n,0.26779916623,", f"ripple,tt fin=20k irms=100n,{ripple},")
    values = tmp_path / "values.csv"
    values.write_text(text)
    return values


def test_a_detector_at_twice_its_omega0_fails(model_path, tmp_path, capsys):
    code, out, _ = run(with_ripple(tmp_path, 1.712), model_path, capsys)
    assert code == 1
    assert verdict_line(out, "ripple", "tt fin=20k irms=100n").endswith("FAIL")


@pytest.mark.xfail(strict=True, reason="at half its ω0 the detector's 20 kHz ripple is 0.160%, 0.338 of the model's, "
                   "and the band must pass the 0.327 that the detector gives at 87% of its IBIAS")
def test_a_detector_at_half_its_omega0_fails(model_path, tmp_path, capsys):
    code, out, _ = run(with_ripple(tmp_path, 0.16021), model_path, capsys)
    assert code == 1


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
])
def test_a_garbled_values_file_fails(model_path, tmp_path, capsys, old, new, message):
    text = SCRATCH.read_bytes().decode()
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


def test_a_missing_row_fails(model_path, tmp_path, capsys):
    kept = [line for line in SCRATCH.read_text().splitlines()[1:] if not line.startswith("ripple,")]
    code, _, err = run(write_values(tmp_path / "values.csv", kept), model_path, capsys)
    assert code == 2
    assert "no line of the row ripple" in err


def test_a_missing_condition_at_tt_fails(model_path, tmp_path, capsys):
    kept = [line for line in SCRATCH.read_text().splitlines()[1:] if not line.startswith("reading_error,tt fin=10k irms=30n,")]
    code, _, err = run(write_values(tmp_path / "values.csv", kept), model_path, capsys)
    assert code == 2
    assert "no reading_error value at tt with fin = 10000 Hz and irms = 3e-08 A" in err


def test_a_condition_without_a_model_record_fails(model_path, tmp_path, capsys):
    lines = lines_at() + ["reading_error,tt fin=10k irms=20n,0.1,dB,schematic"]
    code, _, err = run(write_values(tmp_path / "values.csv", lines), model_path, capsys)
    assert code == 2
    assert "no record for reading_error at 'tt fin=10k irms=20n'" in err


def test_a_missing_model_fails(tmp_path, capsys):
    code, _, err = run(SCRATCH, tmp_path / "ideal.json", capsys)
    assert code == 2
    assert "is missing" in err


def test_a_garbled_model_fails(tmp_path, capsys):
    path = tmp_path / "ideal.json"
    path.write_text('{"conditions": [')
    code, _, err = run(SCRATCH, path, capsys)
    assert code == 2
    assert "cannot be read" in err


def test_a_missing_model_record_fails(tmp_path, capsys):
    code, _, err = run(SCRATCH, write_model(tmp_path / "ideal.json", drop="sine_20k_100n"), capsys)
    assert code == 2
    assert "has no record sine_20k_100n" in err


@pytest.mark.parametrize("value", [None, "0.47", math.nan])
def test_a_model_figure_that_is_not_a_number_fails(tmp_path, capsys, value):
    path = write_model(tmp_path / "ideal.json", sine_20k_100n={"ripple_pct": value})
    code, _, err = run(SCRATCH, path, capsys)
    assert code == 2
    assert "sine_20k_100n.ripple_pct" in err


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


# several values for one condition

@pytest.mark.parametrize("worse_netlist", ["schematic", "layout"])
@pytest.mark.parametrize("worse_first", [True, False])
@pytest.mark.parametrize("row, where, better, worse, code, shown", [
    ("reading_error", "tt fin=10k irms=100n", 1.6, 2.7, 1, "2.7000 dB"),
    ("reading_error", "tt fin=10k irms=100n", 1.6, 0.7, 0, "0.7000 dB"),
    ("ripple", "tt fin=20k irms=100n", 0.55, 0.1, 1, "0.1000 %"),
    ("ripple", "tt fin=20k irms=100n", 0.45, 0.2, 0, "0.2000 %"),
])
def test_the_worse_of_two_netlists_decides(tmp_path, capsys, worse_netlist, worse_first, row, where, better, worse,
                                           code, shown):
    model = write_model(tmp_path / "ideal.json")
    unit = "dB" if row == "reading_error" else "%"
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
