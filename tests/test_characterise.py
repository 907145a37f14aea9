import functools
import math
import os
import re
from pathlib import Path

import pytest

from rastercells import characterise
from rastercells.characterise import CURRENTS, DEVICES, JUNCTIONS, LEAKAGE_FIGURES, CharacteriseError, Run

from spice import Parameters, statements

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICE_LOG = CASES / "characterise_nfet_diode_tt_l1.txt"
JUNCTION_LOG = CASES / "characterise_junctions_tt.txt"
OPERATING_POINT_DECK = CASES / "characterise_operating_point.sp"
CHARGE_DECK = CASES / "characterise_charge.sp"
NFET = "nfet_g5v0d10v5"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
TABLES = ("devices.csv", "leakage.csv")
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def corner(name):
    return next(entry for entry in characterise.read_corners() if entry.name == name)


def device_run(device=NFET, length=1, name="tt"):
    return Run(DEVICES[device][0], corner(name), device, length)


def simulate(run, out):
    return characterise.simulate(run, out, characterise.kit(characterise.library(), run.corner))


def committed(name):
    """The committed table's rows as dicts, and its comment lines."""
    lines = (characterise.DECKS / name).read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    header, *rows = [line.split(",") for line in lines if not line.startswith("#")]
    return [dict(zip(header, row)) for row in rows], comments


def device_row(name, device, length, current):
    rows, _ = committed("devices.csv")
    [row] = [row for row in rows if (row["corner"], row["device"], float(row["l_um"])) == (name, device, length)
             and math.isclose(float(row["current_a"]), current, rel_tol=1e-6)]
    return {key: float(value) for key, value in row.items() if key not in ("corner", "device")}


def leakage_row(name):
    rows, _ = committed("leakage.csv")
    [row] = [row for row in rows if row["corner"] == name]
    return {key: float(value) for key, value in row.items() if key != "corner"}


# kit parameters

@functools.cache
def kit_statements(name):
    """The kit's statements as the runner loads them at the corner, and its global parameters."""
    found, parameters, depth = [], Parameters(), 0
    for line in characterise.kit(characterise.library(), corner(name)).split("\n"):
        found += statements(line.split()[1]) if line.startswith(".include ") else [line]

    # Only the braced part of a corner value is kept. The Monte Carlo term after
    # it is multiplied by MC_PR_SWITCH, which the kit sets to 0.
    for statement in found:
        word = statement.split()[0].lower()
        depth += {".subckt": 1, ".ends": -1}.get(word, 0)
        if word == ".param" and depth == 0:
            parameters.assign(statement)
    assert parameters["mc_pr_switch"] == 0
    return found, parameters


def model_cards(name, model, after=None):
    """Each .model card named model or model.N, from the statement after on if one is given."""
    found, parameters = kit_statements(name)
    if after:
        found = found[next(index for index, statement in enumerate(found) if statement.split()[:2] == after.split()):]
    cards = []
    for statement in found:
        words = statement.split()
        if words[0] == ".model" and words[1].split(".")[0] == model:
            card = Parameters(parameters.items())
            card.assign(" ".join(words[2:]))
            cards.append(card)
    return cards


def mos_junction(name, model, names=("jss", "jsws", "njs", "xtis", "tnom", "tempmod")):
    """The junction parameters of every bin of the model, which must agree."""
    values = {tuple(card[key] for key in names) for card in model_cards(name, model)}
    assert len(values) == 1, f"the bins of {model} disagree on {names}"
    return dict(zip(names, values.pop()))


def pw2dn(name):
    return model_cards(name, "diodeint", f".subckt {PW2DN}")[0]


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def bsim4_saturation(density, junction, temp):
    """BSIM4's junction saturation current density at temp in C, for tempmod 0."""
    nominal, kelvin = junction["tnom"] + 273.15, temp + 273.15

    def gap(kelvin):
        return 1.16 - 7.02e-4 * kelvin**2 / (kelvin + 1108)

    exponent = gap(nominal) / (BOLTZMANN_OVER_CHARGE * nominal) - gap(kelvin) / (BOLTZMANN_OVER_CHARGE * kelvin)
    exponent += junction["xtis"] * math.log(kelvin / nominal)
    return density * math.exp(exponent / junction["njs"])


def diode_saturation(density, emission, card, temp):
    """The SPICE diode's saturation current at temp in C, with a fixed band gap."""
    ratio = (temp + 273.15) / (card["tref"] + 273.15)
    exponent = (ratio - 1) * card["eg"] / (emission * thermal_voltage(temp))
    return density * math.exp(exponent + card["xti"] / emission * math.log(ratio))


# parsing a run log

def parse(text, run, tmp_path):
    return characterise.parse(run, text, tmp_path / run.folder)


def sweep_points(text):
    """{exponent: gate voltage} of the sweep rows, read apart from the runner's parser."""
    rows = [match.groups() for match in re.finditer(r"(?m)^\d+\t(\S+)\t(\S+)\t(\S+)\t$", text)]
    return {round(float(exponent), 2): float(gate) for swept, exponent, gate in rows if swept == exponent}


def with_sweep(text, change):
    """The log with its sweep rows passed through change and numbered again."""
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("Index   v-sweep")) + 2
    end = start
    while re.match(r"\d+\t", lines[end]):
        end += 1
    rows = change([line.split("\t", 1)[1] for line in lines[start:end]])
    return "\n".join(lines[:start] + [f"{index}\t{row}" for index, row in enumerate(rows)] + lines[end:])


def test_parser_reads_a_device_log(tmp_path):
    text = DEVICE_LOG.read_text()
    rows = parse(text, device_run(), tmp_path)
    row = rows[CURRENTS.index(1e-8)]

    assert [row[4] for row in rows] == list(CURRENTS)
    assert row[:6] == ("tt", NFET, 10, 1, 1e-8, 0.51869005707)
    assert row[8] == 1.5005752836e-14

    # slope from the sweep rows either side of 10 nA
    points = sweep_points(text)
    slope = (points[-7.99] - points[-8.01]) / (0.02 * math.log(10))
    assert math.isclose(row[6], slope / thermal_voltage(corner("tt").temp), rel_tol=1e-3)
    assert math.isclose(row[7], 1 / slope, rel_tol=1e-3)


def test_parser_reads_a_junction_log(tmp_path):
    [row] = parse(JUNCTION_LOG.read_text(), Run(JUNCTIONS, corner("tt")), tmp_path)
    figures = dict(zip(LEAKAGE_FIGURES, row[1:]))

    assert row[0] == "tt"
    assert figures["nfet_drain_a_per_um2"] == 2.4353743925e-16
    assert figures["pw2dn_2v5_f_per_um"] == 2.4952977234e-16
    assert figures["nfet_off_current_a"] == 1.2549869015e-12


@pytest.mark.parametrize("old, new, message", [
    ("nfet_off_current_a = 1.2549869015e-12\n", "", "figure nfet_off_current_a is missing"),
    ("pw2dn_a_per_um2 = 9.4393296185e-18", "pw2dn_a_per_um2 = 9.43932x96185e-18", "figure pw2dn_a_per_um2 is not a number"),
    ("pw2dn_a_per_um2 = 9.4393296185e-18", "pw2dn_a_per_um2 = nan", "figure pw2dn_a_per_um2 is not a number"),
    ("pw2dn_a_per_um2 = 9.4393296185e-18", "pw2dn_a_per_um2 =", "figure pw2dn_a_per_um2 is not a number"),
    ("pw2dn_1v0_f_per_um2 = 2.7278988022e-16", "pw2dn_1v0_f_per_um2 = 2.7278988022e-16,0.0000000000e+00",
     "figure pw2dn_1v0_f_per_um2 is not a number"),
    ("pw2dn_a_per_um2 = 9.4393296185e-18\n", "pw2dn_a_per_um2 = 9.4393296185e-18\n" * 2, "figure pw2dn_a_per_um2 is printed 2 times"),
    ("Note: Simulation executed", "Error: no such vector pw2dn\nNote: Simulation executed", "ngspice reported"),
    ("nfet_drain_a_per_um = 3.7926897206e-17", "nfet_drain_a_per_um = -3.7926897206e-17", "not positive"),
    ("nfet_drain_a_per_um = 3.7926897206e-17", "nfet_drain_a_per_um = 0.0000000000e+00", "not positive"),
])
def test_parser_fails_on_a_garbled_junction_log(tmp_path, old, new, message):
    text = JUNCTION_LOG.read_text()
    assert old in text
    run = Run(JUNCTIONS, corner("tt"))
    with pytest.raises(CharacteriseError) as error:
        parse(text.replace(old, new), run, tmp_path)

    assert message in str(error.value)
    assert str(tmp_path / "tt" / "junctions") in str(error.value)


OPERATING_POINTS = "Index   current_a       vgs_v           cgg_f           \n"
LAST_POINT = "14\t1.0000000000e-04\t1.2137677455e+00\t1.6395281790e-14\t\n"
POINT_AT_10NA = "6\t1.0000000000e-08\t5.1869005707e-01\t"
SWEEP_AT_10NA = "310\t-8.000000000e+00\t-8.000000000e+00\t5.1869005707e-01"


@pytest.mark.parametrize("old, new, message", [
    (LAST_POINT, "", "operating points missing at 0.0001 A"),
    (SWEEP_AT_10NA, SWEEP_AT_10NA.replace("5.18690", "5.18x90"), "row 310 of table v-sweep v(log_current) v(gate) is not a number"),
    (POINT_AT_10NA, POINT_AT_10NA.replace("5.18690", "nan"), "row 6 of table current_a vgs_v cgg_f is not a number"),
    (OPERATING_POINTS, "", "table current_a vgs_v cgg_f is missing"),
    ("Note: Simulation executed", OPERATING_POINTS + "-" * 20 + "\n0\t1.0000000000e-11\t1.3e-01\t1.3e-14\t\nNote: Simulation executed",
     "table current_a vgs_v cgg_f is printed twice"),
    ("Note: Simulation executed", "Error: no such vector gate\nNote: Simulation executed", "ngspice reported"),
    (POINT_AT_10NA, f"6\t1.0000000000e-08\t{0.51869005707 + 2e-6:.10e}\t", "at 1e-08 A the sweep gives"),
    (POINT_AT_10NA, f"6\t1.0000000000e-08\t{0.51869005707 - 2e-6:.10e}\t", "at 1e-08 A the sweep gives"),
    ("6\t1.0000000000e-08\t5.1869005707e-01\t1.5005752836e-14", "6\t1.0000000000e-08\t5.1869005707e-01\t-1.5005752836e-14",
     "gate capacitance at 1e-08 A"),
])
def test_parser_fails_on_a_garbled_device_log(tmp_path, old, new, message):
    text = DEVICE_LOG.read_text()
    assert old in text
    with pytest.raises(CharacteriseError) as error:
        parse(text.replace(old, new), device_run(), tmp_path)

    assert message in str(error.value)
    assert str(tmp_path / "tt" / "nfet_diode_l1") in str(error.value)


# The sweep starts at 10^-11.1 A and must start at least three steps below 10 pA.
@pytest.mark.parametrize("change, message", [
    (lambda rows: [], "table v-sweep v(log_current) v(gate) is empty"),
    (lambda rows: rows[8:], "short of"),
    (lambda rows: rows[:-8], "short of"),
    (lambda rows: rows[:400] + rows[401:], "steps of at most"),
    (lambda rows: rows[::-1], "steps of at most"),
])
def test_parser_fails_on_a_short_or_broken_sweep(tmp_path, change, message):
    with pytest.raises(CharacteriseError) as error:
        parse(with_sweep(DEVICE_LOG.read_text(), change), device_run(), tmp_path)

    assert message in str(error.value)


def test_parser_takes_a_sweep_just_long_enough_and_a_small_disagreement(tmp_path):
    text = with_sweep(DEVICE_LOG.read_text(), lambda rows: rows[7:-7])
    text = text.replace(POINT_AT_10NA, f"6\t1.0000000000e-08\t{0.51869005707 + 0.5e-6:.10e}\t")

    assert len(parse(text, device_run(), tmp_path)) == len(CURRENTS)


def test_the_pfet_slope_must_fall(tmp_path):
    with pytest.raises(CharacteriseError) as error:
        parse(DEVICE_LOG.read_text(), device_run("pfet_g5v0d10v5"), tmp_path)

    assert "|Vgs| does not rise with the current" in str(error.value)


# corners and kit

def test_corners_come_from_the_limits_file():
    names = [entry.name for entry in characterise.read_corners()]
    rows, _ = committed("leakage.csv")

    assert names == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert [row["corner"] for row in rows] == names
    assert corner("ss_cold") == characterise.Corner("ss_cold", "ss", -40, "high", "high")


@pytest.mark.parametrize("entry, message", [
    ('name = "tt"\nprocess = "tt"', "has no temp"),
    ('name = "tt"\nprocess = "tt"\ntemp = "hot"', "which is not a number"),
    ('name = "ss"\nprocess = "ss"\ntemp = 27\nres = "high"', "moves only one of res and cap"),
    ('name = "ss"\nprocess = "ss"\ntemp = 27\nres = "medium"\ncap = "high"', "not typ, low or high"),
    ('name = "tt"\nprocess = "tt"\ntemp = 27\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 85', "listed twice"),
])
def test_a_garbled_corner_fails(tmp_path, entry, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_corners(limits)


def test_no_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(CharacteriseError, match="lists no"):
        characterise.read_corners(limits)


def test_passive_corners_are_swapped_in():
    slow = characterise.kit(characterise.library(), corner("ss_cold"))
    typical = characterise.kit(characterise.library(), corner("tt"))

    for name in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice"):
        assert f"/{name}\n" in slow
    assert "_nom" not in slow and "typical" not in slow
    assert "/parameters_res_nom.spice\n" in typical and "/res_typical__cap_typical.spice\n" in typical


# tools and kit

@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in TABLES:
        (folder / name).write_text("old\n")
    return folder


def assert_untouched(folder):
    assert sorted(path.name for path in folder.iterdir()) == sorted(TABLES)
    assert all((folder / name).read_text() == "old\n" for name in TABLES)


def test_missing_ngspice_fails(tmp_path, tables, monkeypatch, capsys):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(characterise, "DECKS", tables)

    assert characterise.main([str(tmp_path / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
    assert_untouched(tables)


def test_unset_pdk_root_fails(tmp_path, tables, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        characterise.characterise(tmp_path / "out", tables)

    assert not (tmp_path / "out").exists()
    assert_untouched(tables)


def test_made_up_kit_fails(tmp_path, tables, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="no kit library at .*nokit"):
        characterise.characterise(tmp_path / "out", tables)

    assert_untouched(tables)


def test_missing_kit_file_fails(tmp_path, tables, monkeypatch):
    library = tmp_path / "nokit" / characterise.LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match="kit file .*nokit.*models_fet.spice is missing"):
        characterise.characterise(tmp_path / "out", tables)

    assert_untouched(tables)


@pytest.mark.parametrize("body, message", [
    ("exit 1", "ngspice exited with code 1"),
    ("exec sleep 30", "ngspice did not finish within 1 s"),
    ("echo 'No. of Data Rows : 1'", "is missing"),
])
def test_a_failed_run_fails_and_names_its_folder(tmp_path, tables, monkeypatch, body, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(
        '#!/bin/sh\nif [ "$1" = -v ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi\n'
        f"{body}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(CharacteriseError) as error:
        characterise.characterise(tmp_path / "out", tables, timeout=1)

    assert message in str(error.value)
    assert re.search(rf"{re.escape(str(tmp_path / 'out'))}/\w+/\w+", str(error.value))
    assert_untouched(tables)


# committed tables

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The runner's rows for tt at L = 1 um and for the junctions at tt, from a fresh run."""
    out = tmp_path_factory.mktemp("characterise")
    tt = corner("tt")
    runs = [Run(deck, tt, device, 1) for device, (deck, _) in DEVICES.items()] + [Run(JUNCTIONS, tt)]
    logs = characterise.simulate_all(runs, out, {tt: characterise.kit(characterise.library(), tt)})
    return [row for run in runs for row in characterise.parse(run, logs[run], out / run.folder)]


def test_committed_tables_match_a_fresh_run(fresh):
    devices, _ = committed("devices.csv")
    leakage, _ = committed("leakage.csv")
    rows = [row for row in devices if row["corner"] == "tt" and row["l_um"] == "1"] + leakage[:1]
    assert len(rows) == len(fresh) == 2 * len(CURRENTS) + 1

    for row, expected in zip(rows, fresh):
        for key, value in zip(row, expected):
            if isinstance(value, str):
                assert row[key] == value
            else:
                assert math.isclose(float(row[key]), value, rel_tol=2e-6), (row["corner"], key)


def test_committed_tables_cover_every_corner_and_say_how_they_were_made():
    corners = [entry.name for entry in characterise.read_corners()]
    devices, comments = committed("devices.csv")
    expected = [(name, device, length, current) for name in corners for device in DEVICES
                for length in characterise.LENGTHS for current in CURRENTS]

    assert [(row["corner"], row["device"], float(row["l_um"]), float(row["current_a"])) for row in devices] == expected
    for name in TABLES:
        _, comments = committed(name)
        assert comments[0].startswith("# Generated by python -m rastercells.characterise")
        assert re.fullmatch(r"# ngspice-\S+, kit /\S+/sky130A, run on \d{4}-\d\d-\d\d\.", comments[1])


# each figure against a hand calculation or a second simulation

@pytest.fixture(scope="module", params=["tt", "ss_cold"])
def operating_point(request, tmp_path_factory):
    """The corner and the figures of the operating point deck there."""
    run = device_run(name=request.param)
    run = Run(str(OPERATING_POINT_DECK), run.corner, run.device, run.length)
    out = tmp_path_factory.mktemp("operating_point")
    text = simulate(run, out)
    characterise.check_errors(text, out)
    return run.corner, characterise.figures(text, ("low_a", "middle_a", "high_a", "low_v", "high_v", "gm", "gds", "id"), out)


def test_slope_factor_from_two_currents(operating_point):
    at, values = operating_point
    slope = (values["high_v"] - values["low_v"]) / math.log(values["high_a"] / values["low_a"])
    row = device_row(at.name, NFET, 1, values["middle_a"])

    assert math.isclose(row["n"], slope / thermal_voltage(at.temp), rel_tol=1e-3)


# The diode connection adds gds to the node's conductance, which at 10 nA is
# about 0.7% of gm.
def test_gm_over_id_against_the_operating_point(operating_point):
    at, values = operating_point
    row = device_row(at.name, NFET, 1, values["middle_a"])

    assert math.isclose(row["gm_over_id"], (values["gm"] + values["gds"]) / values["id"], rel_tol=1e-3)


# The charge step leaves the node 0.2% short, because the channel drains it
# a little during the pulse.
def test_gate_capacitance_from_a_charge_step(tmp_path):
    run = device_run()
    run = Run(str(CHARGE_DECK), run.corner, run.device, run.length)
    text = simulate(run, tmp_path)
    characterise.check_errors(text, tmp_path)
    charged = characterise.figures(text, ("cgg_charge_f",), tmp_path)["cgg_charge_f"]

    assert math.isclose(device_row("tt", NFET, 1, 1e-8)["cgg_f"], charged, rel_tol=0.01)


# The kit sets no sidewall emission coefficient ns for pw2dn, and ngspice's
# default for it is 1, not the area's n.
@pytest.mark.parametrize("figure", [
    "nfet_drain_a_per_um2", "nfet_drain_a_per_um", "pfet_drain_a_per_um2", "pfet_drain_a_per_um",
    "pw2dn_a_per_um2", "pw2dn_a_per_um",
])
def test_leakage_at_ff_hot_against_the_saturation_current(figure):
    temp = corner("ff_hot").temp
    if figure.startswith("pw2dn"):
        card = pw2dn("ff_hot")
        area, sidewall = diode_saturation(card["js"], card["n"], card, temp), diode_saturation(card["jsw"], 1, card, temp)
    else:
        junction = mos_junction("ff_hot", {"nfet": "nhv_model", "pfet": "phv_model"}[figure[:4]])
        assert junction["tempmod"] == 0
        area = bsim4_saturation(junction["jss"], junction, temp) * 1e-12
        sidewall = bsim4_saturation(junction["jsws"], junction, temp) * 1e-6
    expected = area if figure.endswith("um2") else sidewall

    assert math.isclose(leakage_row("ff_hot")[figure], expected, rel_tol=0.01)


# The deck's 27 C is 3 K below the junction's reference temperature, and the
# hand calculation leaves out the model's temperature terms.
@pytest.mark.parametrize("volts", [1.0, 2.5])
def test_pw2dn_capacitance_at_tt_against_the_kit(volts):
    card = pw2dn("tt")
    row = leakage_row("tt")
    bias = f"{volts:.1f}".replace(".", "v")

    area = card["cj"] * (1 + volts / card["pb"]) ** -card["mj"]
    sidewall = card["cjsw"] * (1 + volts / card["php"]) ** -card["mjsw"]
    assert math.isclose(row[f"pw2dn_{bias}_f_per_um2"], area, rel_tol=0.02)
    assert math.isclose(row[f"pw2dn_{bias}_f_per_um"], sidewall, rel_tol=0.02)
