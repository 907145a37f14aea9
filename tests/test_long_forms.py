import math
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from rastercells import burst_forms, ideal, long_forms
from rastercells.averaging import WINDOW
from rastercells.long_forms import LongFormError, Row

from decks import BENCHES, run_bench, typical
from spice import statements

CASES = Path(__file__).parent / "cases"
OUTPUT = (CASES / "long_sine_output.txt").read_text()
SINE_FIGURES = ("error_db", "gain_db", "supply_ua", "ripple_pct")
LEVELS = (10e-9, 100e-9)
FREQUENCIES = (1e3, 10e3)
COMMAND = "python -m rastercells.long_forms build/long results"
DATE = "2026-12-23"
SVG = "{http://www.w3.org/2000/svg}"

# long burst form
BURST_OUTPUT = (CASES / "long_burst_output.txt").read_text()
BURST_LEVELS = (10e-9, 300e-9)
BURST_FREQUENCY = 20e3
BURST_COMMAND = "python -m rastercells.burst_forms build/long results"
BURST_START, BURST_STOP, BURST_END = ideal.burst_timing()
SHAPES = ("sine", "pulse")


def collect(output=OUTPUT, figures=SINE_FIGURES):
    return long_forms.collect(output, "long_sine", figures, LEVELS, FREQUENCIES)


def replace_line(start, line):
    """The case output with the line that starts so replaced, or dropped for None."""
    lines = OUTPUT.splitlines()
    index = next(index for index, text in enumerate(lines) if text.startswith(start))
    lines[index:index + 1] = [] if line is None else [line]
    return "\n".join(lines) + "\n"


# numbers

def test_spice_value():
    assert long_forms.spice_value("21.5n") == pytest.approx(21.5e-9, rel=1e-12)


def test_spice_value_refuses_a_garbled_number():
    with pytest.raises(LongFormError, match="is not a number"):
        long_forms.spice_value("1_0n")


def test_spice_text_of_the_sweep():
    assert [long_forms.spice_text(level) for level in long_forms.LEVELS] == ["10n", "21.5n", "46.4n", "100n", "215n", "300n"]
    assert [long_forms.spice_text(frequency) for frequency in long_forms.FREQUENCIES] == ["1k", "2k", "5k", "10k", "20k"]


def test_signoff_command_runs_both_benches_at_tt_on_the_schematics():
    command = long_forms.signoff_command("build/long/signoff")

    assert command[:5] == ["signoff", "sim", "benches/long/long.toml", "long_sine", "long_square"]
    assert command[command.index("--corner") + 1] == "tt"
    assert "--schematic" in command
    assert command[command.index("--out") + 1] == "build/long/signoff"
    assert "irms=10n,21.5n,46.4n,100n,215n,300n" in command
    assert "fin=1k,2k,5k,10k,20k" in command


# decks and configuration

def test_configuration_names_both_long_decks():
    assert long_forms.bench_decks(long_forms.ROOT / long_forms.CONFIG) == {
        "long_sine": "benches/long/sine.sp",
        "long_square": "benches/long/square.sp",
    }


def test_configuration_names_the_long_burst_deck():
    assert long_forms.bench_decks(long_forms.ROOT / long_forms.CONFIG, ("long_burst",)) == {"long_burst": "benches/long/burst.sp"}


def test_configuration_without_a_long_deck_fails(tmp_path):
    config = tmp_path / "long.toml"
    config.write_text('[[bench]]\nname = "long_sine"\ndeck = "benches/long/sine.sp"\n')

    with pytest.raises(LongFormError, match="long_square"):
        long_forms.bench_decks(config)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(LongFormError, match="can't be read"):
        long_forms.bench_decks(tmp_path / "long.toml")


def test_figures_that_the_decks_print():
    assert long_forms.printed(BENCHES / "long" / "sine.sp") == SINE_FIGURES
    assert long_forms.printed(BENCHES / "long" / "square.sp") == ("error_db", "gain_db", "ripple_pct")


def test_deck_that_prints_nothing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no figures\n.control\ntran 1u 1m\n.endc\n.end\n")

    with pytest.raises(LongFormError, match="prints no figure"):
        long_forms.printed(deck)


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp", "burst.sp"])
def test_long_deck_holds_the_detector(deck):
    instances = [line.split() for line in statements(BENCHES / "long" / deck) if line.lower().startswith("x")]

    assert instances == [["xdut", "in", "out", "ibias", "vdd", "vss", "rms_detector"]]


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp", "burst.sp"])
def test_long_deck_leaves_a_blank_line_after_the_detector(deck):
    lines = (BENCHES / "long" / deck).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("xdut "))

    assert lines[index + 1] == ""


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp", "burst.sp"])
def test_long_deck_has_the_short_forms_sources_and_measures(deck):
    # The long burst deck also writes its output waveforms, and nothing else.
    def sources_and_measures(path):
        lines = statements(path)
        start, stop = lines.index(".control"), lines.index(".endc")
        sources = [line for line in lines[:start] if line[0].upper() in "VIB" or line.startswith((".param", ".csparam"))]
        return sources, [line for line in lines[start:stop + 1] if not line.startswith("wrdata ")]

    assert sources_and_measures(BENCHES / "long" / deck) == sources_and_measures(BENCHES / deck)


# decks on a stand-in detector

def long_bench(tmp_path, deck, instance_params, params):
    return run_bench(tmp_path, f"long/{deck}", "detector_stand_in.spice", instance_params=instance_params, params=params)


def test_sine_deck_on_a_detector_of_known_gain(tmp_path):
    figures = long_bench(tmp_path, "sine.sp", "gain=1.5 supply=2u", "irms=100n fin=10k")

    # A rectified sine averages to 2·√2/π of its rms, and it peaks at √2 times
    # its rms and falls to 0 A, so the ripple is π/2. The time points miss the
    # zeros by some 2% of the peak.
    mean = 2 * math.sqrt(2) / math.pi
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.5 * mean), abs=0.01)
    assert figures["error_db"] == pytest.approx(figures["gain_db"], abs=1e-5)
    assert figures["ripple_pct"] == pytest.approx(100 * math.pi / 2, rel=0.03)
    assert figures["supply_ua"] == pytest.approx(2 + 1.5 * 0.1 * mean + typical().ibias * 1e6, rel=0.005)


def test_sine_deck_reads_a_part_of_the_period_at_1_khz(tmp_path):
    figures = long_bench(tmp_path, "sine.sp", "gain=1", "irms=100n fin=1k")

    # From 1.0 ms to 1.2 ms the sine runs from 2π to 2.4π, so the mean of
    # √2·|sin| is √2·(1 - cos 0.4π)/(0.4π), and its peak is √2·sin 0.4π with
    # 0 A at the window's start.
    mean = math.sqrt(2) * (1 - math.cos(0.4 * math.pi)) / (0.4 * math.pi)
    peak = math.sqrt(2) * math.sin(0.4 * math.pi)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(mean), abs=0.01)
    assert figures["error_db"] == pytest.approx(-figures["gain_db"], abs=1e-5)
    assert figures["ripple_pct"] == pytest.approx(100 * peak / mean, rel=0.01)


def test_square_deck_on_a_detector_of_known_gain(tmp_path):
    figures = long_bench(tmp_path, "square.sp", "gain=2", "irms=100n fin=10k")

    # half the time at √2 times the rms, so a mean of √2/2 and a ripple of 200%
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * math.sqrt(2) / 2), abs=0.005)
    assert figures["error_db"] == pytest.approx(figures["gain_db"], abs=1e-5)
    assert figures["ripple_pct"] == pytest.approx(200, rel=0.005)


def test_square_deck_reads_the_high_half_at_1_khz(tmp_path):
    figures = long_bench(tmp_path, "square.sp", "gain=1", "irms=100n fin=1k")

    # The window starts on a rising edge of 0.1 us and then stays high, so the
    # mean is √2 less half an edge in 200 us, and the ripple is the whole peak.
    assert figures["gain_db"] == pytest.approx(20 * math.log10(math.sqrt(2) * (1 - 0.05 / 200)), abs=0.001)
    assert figures["ripple_pct"] == pytest.approx(100, rel=0.005)


# collector

def test_collector_reads_every_point():
    collected = collect()

    assert list(collected) == [(10e-9, 1e3), (10e-9, 10e3), (100e-9, 1e3), (100e-9, 10e3)]
    assert collected[(100e-9, 10e3)]["gain_db"] == -0.04
    assert collected[(100e-9, 10e3)]["ripple_pct"] == 1.75
    assert collected[(10e-9, 1e3)]["supply_ua"] == 0.2


def test_collector_keeps_to_its_bench():
    collected = long_forms.collect(OUTPUT, "long_square", ("gain_db",), (10e-9,), (1e3,))

    assert collected == {(10e-9, 1e3): {"reading": 9e-09, "highest": 1.4e-08, "lowest": 1e-10, "error_db": 0.9, "gain_db": -0.9, "ripple_pct": 150.0}}


def burst_collect(figures, output=BURST_OUTPUT):
    return long_forms.collect(output, "long_burst", figures, BURST_LEVELS, (BURST_FREQUENCY,))


def test_collector_keeps_a_repeated_figure_as_its_range():
    values = burst_collect(("sine_burst_gain_db",))[(10e-9, BURST_FREQUENCY)]

    assert values["burst_charge"] == (1.8521e-12, 2.0232e-12)
    assert values["sine_burst_gain_db"] == 0.10002


def test_collector_fails_on_a_wanted_figure_that_a_run_printed_more_than_once():
    with pytest.raises(LongFormError, match="printed burst_charge more than once"):
        burst_collect(("sine_burst_gain_db", "burst_charge"))


@pytest.mark.parametrize("value", ["1.8521e-12..", "..2.0232e-12", "1e-12..2e-12..3e-12", "1e-12..nan"])
def test_collector_fails_on_a_garbled_range(value):
    output = BURST_OUTPUT.replace("burst_charge=1.8521e-12..2.0232e-12", f"burst_charge={value}", 1)

    with pytest.raises(LongFormError, match="burst_charge.*does not parse"):
        burst_collect(("sine_burst_gain_db",), output)


def test_collector_fails_on_a_missing_figure():
    output = replace_line(
        "long_sine tt fin=10k irms=100n",
        "long_sine tt fin=10k irms=100n: reading=9.95e-08, highest=1.004e-07, lowest=9.87e-08, vdd_current=-3e-07, error_db=0.04, gain_db=-0.04, supply_ua=0.4",
    )

    with pytest.raises(LongFormError, match="printed no ripple_pct"):
        collect(output)


@pytest.mark.parametrize("line", [
    "long_sine tt fin=10k irms=100n: reading=9.95e-08, gain_db=-0.0.4, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=100n: reading=9.95e-08, gain_db=nan, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=100n: reading=9.95e-08, gain_db=, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=100n: reading=9.95e-08, gain_db -0.04, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=100n: reading=9.95e-08, gain_db=-0.04, gain_db=-0.05, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=100n reading=9.95e-08, gain_db=-0.04, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k irms=1x0n: reading=9.95e-08, gain_db=-0.04, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
    "long_sine tt fin=10k: reading=9.95e-08, gain_db=-0.04, error_db=0.04, supply_ua=0.4, ripple_pct=1.75",
])
def test_collector_fails_on_a_garbled_figure_line(line):
    with pytest.raises(LongFormError, match="parse|not fin and irms"):
        collect(replace_line("long_sine tt fin=10k irms=100n", line))


def test_collector_fails_on_a_missing_run():
    with pytest.raises(LongFormError, match="no run of long_sine at irms=10n fin=10k"):
        collect(replace_line("long_sine tt fin=10k irms=10n", None))


def test_collector_fails_on_an_empty_output():
    with pytest.raises(LongFormError, match="no run of long_sine at irms=10n fin=1k"):
        collect("")


def test_collector_fails_on_a_failed_simulation():
    line = "long_sine tt fin=1k irms=100n: ngspice: Error: argument out of range for divide; see build/long/signoff/spec/long_sine/tt_fin_1k_irms_100n/run.log"

    with pytest.raises(LongFormError, match="at fin=1k irms=100n failed: ngspice: Error"):
        collect(replace_line("long_sine tt fin=1k irms=100n", line))


def test_collector_fails_on_two_runs_at_one_point():
    with pytest.raises(LongFormError, match="two runs"):
        collect(OUTPUT + OUTPUT.splitlines()[0] + "\n")


def test_collector_fails_on_a_run_outside_the_sweep():
    line = OUTPUT.splitlines()[0].replace("irms=10n", "irms=20n")

    with pytest.raises(LongFormError, match="not in the sweep"):
        collect(OUTPUT + line + "\n")


def test_collector_fails_on_a_run_at_another_corner():
    line = OUTPUT.splitlines()[0].replace(" tt ", " ff_hot ")

    with pytest.raises(LongFormError, match="at ff_hot, not tt"):
        collect(OUTPUT + line + "\n")


# rows

def row(level, frequency, gain, ripple=1.0):
    return Row(level, frequency, gain, ripple, 0.0, 1.0)


@pytest.mark.parametrize("first, second", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_gain_is_the_farthest_from_0_db_in_either_order(first, second):
    table = [row(10e-9, 1e3, first), row(100e-9, 1e3, second), row(10e-9, 10e3, 0.01)]

    worst = long_forms.worst_gains(table)

    assert [(entry.frequency, entry.gain_db) for entry in worst] == [(1e3, -0.3), (10e3, 0.01)]


@pytest.mark.parametrize("first, second", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_gain_takes_a_high_reading_over_a_smaller_low_one(first, second):
    worst = long_forms.worst_gains([row(10e-9, 1e3, first), row(100e-9, 1e3, second)])

    assert worst[0].gain_db == 0.3


def test_worst_gains_run_from_the_lowest_frequency():
    table = [row(10e-9, 20e3, 0.1), row(10e-9, 1e3, 0.2), row(10e-9, 5e3, 0.3)]

    assert [entry.frequency for entry in long_forms.worst_gains(table)] == [1e3, 5e3, 20e3]


@pytest.mark.parametrize("waveform, frequency, short", [
    ("sine", 2e3, True),
    ("sine", 2.5e3, False),
    ("sine", 2.49e3, True),
    ("square", 5e3, False),
    ("square", 4.99e3, True),
])
def test_short_windows_hold_less_than_one_period(waveform, frequency, short):
    assert bool(long_forms.short_windows(waveform, [frequency])) is short


def test_short_window_shares():
    assert long_forms.short_windows("sine", long_forms.FREQUENCIES) == [(1e3, pytest.approx(0.4)), (2e3, pytest.approx(0.8))]
    assert long_forms.short_windows("square", long_forms.FREQUENCIES) == [(1e3, pytest.approx(0.2)), (2e3, pytest.approx(0.4))]


def test_ideal_columns_follow_the_waveform():
    sine = ideal.steady(ideal.sine(100e-9, 10e3))
    square = ideal.steady(ideal.square(100e-9, 10e3))

    assert long_forms.ideal_figures("sine", 100e-9, 10e3) == (sine["gain_db"], sine["ripple_pct"])
    assert long_forms.ideal_figures("square", 100e-9, 10e3) == (square["gain_db"], square["ripple_pct"])
    assert square["ripple_pct"] > 2 * sine["ripple_pct"]


# table

def known_table():
    collected = collect()
    ideal_columns = {1e3: (-3.731, 60.02), 10e3: (-0.0002, 1.88)}
    return [Row(level, frequency, values["gain_db"], values["ripple_pct"], *ideal_columns[frequency]) for (level, frequency), values in collected.items()]


def test_table_of_a_known_input():
    text = long_forms.document("sine", known_table(), COMMAND, DATE)

    assert text == (CASES / "long_sine_table.md").read_text()
    assert "| 100 | 10 | -0.040 | 1.75 | -0.000 | 1.88 |" in text.splitlines()
    assert "| 1 | 100 | -3.600 | -3.731 |" in text.splitlines()
    assert text.startswith(f"<!-- Generated by {COMMAND}. Do not edit. -->\n")
    assert DATE in text


def test_table_without_short_windows_says_nothing_of_them():
    table = [entry for entry in known_table() if entry.frequency == 10e3]

    assert "Short windows" not in long_forms.document("sine", table, COMMAND, DATE)


# plot

def known_plot():
    # 100 nA is the geometric middle of 10 nA and 1 uA, and -0.5 dB the
    # middle of the -1 dB to 0 dB axis, so it lands in the middle of the plot.
    table = [
        row(10e-9, 1e3, -1.0),
        row(1e-6, 1e3, 0.0),
        row(100e-9, 1e3, -0.5),
        row(10e-9, 10e3, -0.2),
        row(1e-6, 10e3, -0.2),
    ]
    return ElementTree.fromstring(long_forms.plot("sine", table, COMMAND, DATE).split("\n", 1)[1])


def test_plot_of_a_known_input():
    svg = known_plot()
    lines = {line.get("data-frequency"): line.get("points") for line in svg.iter(f"{SVG}polyline")}

    middle_x = (long_forms.LEFT + long_forms.RIGHT) / 2
    middle_y = (long_forms.TOP + long_forms.BOTTOM) / 2
    assert lines["1000"] == f"{long_forms.LEFT:.1f},{long_forms.BOTTOM:.1f} {middle_x:.1f},{middle_y:.1f} {long_forms.RIGHT:.1f},{long_forms.TOP:.1f}"
    assert lines["1000"] == "70.0,340.0 285.0,195.0 500.0,50.0"
    assert lines["10000"] == "70.0,108.0 500.0,108.0"
    texts = [text.text for text in svg.iter(f"{SVG}text")]
    assert "1 kHz" in texts and "10 kHz" in texts
    assert {"-1", "0", "10", "100", "1000"} <= set(texts)


def test_plot_says_it_is_generated():
    text = long_forms.plot("square", [row(10e-9, 1e3, -0.1), row(100e-9, 1e3, -0.2)], COMMAND, DATE)

    assert text.splitlines()[1] == f"<!-- Generated by {COMMAND} from the run of {DATE}. Do not edit. -->"


@pytest.mark.parametrize("gains, expected", [
    ((-1.0, 0.0), (-1.0, 0.0, 0.2)),
    ((-3.625, 0.18), (-4.0, 1.0, 1.0)),
    ((0.1, 0.1), (0.1, 0.15, 0.05)),
    ((-0.0001, 0.0001), (-0.05, 0.05, 0.05)),
])
def test_gain_axis(gains, expected):
    assert long_forms.gain_range(gains) == pytest.approx(expected)


@pytest.mark.parametrize("table", [
    [],
    [row(10e-9, 1e3, -0.1)],
    [row(10e-9, 1e3, -0.1), row(100e-9, 1e3, math.nan)],
    [row(10e-9, 1e3, -0.1), row(100e-9, 1e3, 1e6)],
])
def test_plot_refuses_what_it_cannot_draw(table):
    with pytest.raises(LongFormError):
        long_forms.plot("sine", table, COMMAND, DATE)


# runner

def test_runner_fails_without_signoff_on_the_path(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    code = long_forms.main([str(tmp_path / "build"), str(tmp_path / "results")])

    assert code == 1
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "results").exists()


def fake_signoff(monkeypatch, returncode):
    """Stands in for signoff sim's process with the case output, at the case's sweep."""
    square = "long_square tt fin={frequency} irms={level}: reading=1e-08, highest=1.1e-08, lowest=9e-09, error_db=0.1, gain_db=-0.1, ripple_pct=20"
    sine = "".join(line + "\n" for line in OUTPUT.splitlines() if not line.startswith("long_square "))
    output = sine + "".join(
        square.format(frequency=long_forms.spice_text(frequency), level=long_forms.spice_text(level)) + "\n"
        for level in LEVELS for frequency in FREQUENCIES
    )
    commands = []

    def run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, returncode, stdout=output, stderr="")

    monkeypatch.setattr(long_forms, "LEVELS", LEVELS)
    monkeypatch.setattr(long_forms, "FREQUENCIES", FREQUENCIES)
    monkeypatch.setattr(long_forms.shutil, "which", lambda name: f"/bin/{name}")
    monkeypatch.setattr(long_forms.subprocess, "run", run)
    return commands


def test_runner_writes_tables_and_plots(tmp_path, monkeypatch):
    commands = fake_signoff(monkeypatch, 0)

    tables, _ = long_forms.run(tmp_path / "build", tmp_path / "results", COMMAND, DATE)

    assert len(commands) == 1
    assert sorted(path.name for path in (tmp_path / "results").iterdir()) == ["sine.md", "sine.svg", "square.md", "square.svg"]
    assert (tmp_path / "build" / "signoff.log").read_text().startswith("long_sine tt fin=1k irms=10n:")
    sine = {(entry.level, entry.frequency): entry for entry in tables["sine"]}
    square = {(entry.level, entry.frequency): entry for entry in tables["square"]}
    assert sine[(100e-9, 10e3)].gain_db == -0.04
    assert square[(100e-9, 10e3)].ripple_pct == 20
    assert sine[(100e-9, 10e3)].ideal_ripple_pct == long_forms.ideal_figures("sine", 100e-9, 10e3)[1]
    assert square[(100e-9, 10e3)].ideal_ripple_pct == long_forms.ideal_figures("square", 100e-9, 10e3)[1]


def test_runner_fails_when_signoff_exits_with_an_error(tmp_path, monkeypatch):
    fake_signoff(monkeypatch, 1)

    with pytest.raises(LongFormError, match="exited with 1"):
        long_forms.run(tmp_path / "build", tmp_path / "results", COMMAND, DATE)
    assert not (tmp_path / "results").exists()


# long burst deck

def burst_deck_text():
    return (BENCHES / "long" / "burst.sp").read_text()


def test_burst_signoff_command_runs_the_bench_at_tt_at_both_levels():
    command = burst_forms.signoff_command("build/long/burst")

    assert command[:4] == ["signoff", "sim", "benches/long/long.toml", "long_burst"]
    assert command[command.index("--corner") + 1] == "tt"
    assert "--schematic" in command
    assert command[command.index("--out") + 1] == "build/long/burst"
    assert "irms=10n,300n" in command
    assert "fin=20k" in command


def test_long_burst_deck_runs_the_models_burst():
    words = [line.split() for line in statements(BENCHES / "long" / "burst.sp")]
    values = {line[1]: line[3] for line in words if line[0] in (".param", "let") and len(line) == 4 and line[2] == "="}

    assert long_forms.spice_value(values["burst_start"]) == pytest.approx(BURST_START)
    assert long_forms.spice_value(values["burst_stop"]) == pytest.approx(BURST_STOP)
    assert long_forms.spice_value(values["window"]) == pytest.approx(WINDOW)


def test_long_burst_deck_prints_the_figures_that_the_form_reads():
    text = burst_deck_text()

    assert re.findall(r"^foreach offset (.*)$", text, re.M) == [" ".join(burst_forms.offsets())] * 2
    for shape in SHAPES:
        gain, settle, *_ = burst_forms.figure_names(shape)
        assert f"print {gain}\n" in text and f"print {settle}\n" in text
        for edge in burst_forms.EDGES.values():
            assert f"print {shape}_{edge}_$offset\n" in text


def test_long_burst_deck_writes_each_waveform_where_the_form_reads_it():
    commands = [line.split() for line in statements(BENCHES / "long" / "burst.sp") if line.startswith("wrdata ")]

    assert commands == [["wrdata", f"{shape}_output.txt", "i(Vout)"] for shape in SHAPES]
    assert burst_forms.waveform_path("build/long/burst", "sine", 10e-9) == Path("build/long/burst/spec/long_burst/tt_fin_20k_irms_10n/sine_output.txt")
    assert "runs in build/long/burst/spec" in BURST_OUTPUT


def test_long_burst_deck_writes_the_output_that_it_measures(tmp_path):
    figures = run_bench(tmp_path, "long/burst.sp", "detector_stand_in.spice", instance_params="gain=1.5", params="irms=100n fin=20k")

    for shape in SHAPES:
        time, current = burst_forms.read_waveform(tmp_path / f"{shape}_output.txt", BURST_END)
        reading = 100e-9 * 10 ** (figures[f"{shape}_burst_gain_db"] / 20)
        assert ideal.reading(time, current, BURST_STOP - WINDOW, stimulus_start=BURST_START) == pytest.approx(reading, rel=1e-3)
        rise = ideal.envelope(time, current, BURST_START + WINDOW, 1 / BURST_FREQUENCY) / reading
        assert rise == pytest.approx(figures[f"{shape}_rise_100"], abs=1e-3)


# waveform reader

WAVEFORM = (CASES / "long_burst_waveform.txt").read_text()


def test_waveform_reader_reads_what_ngspice_wrote():
    time, current = burst_forms.read_waveform(CASES / "long_burst_waveform.txt")

    assert time.size == current.size == 12
    assert time[2] == 1e-3
    assert current[0] == 4.8446988088e-10
    assert current[-1] == 5.0778570237e-10


def test_waveform_reader_fails_on_a_missing_file(tmp_path):
    path = tmp_path / "sine_output.txt"

    with pytest.raises(LongFormError, match=f"the waveform {re.escape(str(path))} is missing"):
        burst_forms.read_waveform(path)


def test_waveform_reader_fails_on_an_empty_file(tmp_path):
    path = tmp_path / "sine_output.txt"
    path.write_text("")

    with pytest.raises(LongFormError, match=f"the waveform {re.escape(str(path))} holds no samples"):
        burst_forms.read_waveform(path)


def test_waveform_reader_fails_on_a_single_sample(tmp_path):
    path = tmp_path / "sine_output.txt"
    path.write_text(WAVEFORM.splitlines()[0] + "\n")

    with pytest.raises(LongFormError, match="holds one sample, not a run"):
        burst_forms.read_waveform(path)


@pytest.mark.parametrize("line", [
    " 1.0001060267e-03  nan ",
    " 1.0001060267e-03 ",
    " 1.0001060267e-03  4.8934267749e-10  4.8934267749e-10 ",
    " 1.0001060267e-03  4.89342677A9e-10 ",
    "time i(vout)",
    "",
])
def test_waveform_reader_fails_on_a_garbled_line(tmp_path, line):
    lines = WAVEFORM.splitlines()
    lines[7] = line
    path = tmp_path / "sine_output.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(LongFormError, match=f"line 8 of the waveform {re.escape(str(path))} does not parse"):
        burst_forms.read_waveform(path)


def test_waveform_reader_fails_when_time_falls(tmp_path):
    lines = WAVEFORM.splitlines()
    lines[7], lines[8] = lines[8], lines[7]
    path = tmp_path / "sine_output.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(LongFormError, match="time falls at line 9"):
        burst_forms.read_waveform(path)


def test_waveform_reader_fails_on_a_waveform_that_stops_before_the_run_ends():
    with pytest.raises(LongFormError, match=r"stops at 0\.00100\d* s, before the run's end at 0\.0026 s"):
        burst_forms.read_waveform(CASES / "long_burst_waveform.txt", BURST_END)


# detector and model figures

MODEL_FIGURES = {
    "sine": burst_forms.Figures(-0.0, 0.741, (0.249, 0.627, 0.931, 0.996), (0.956, 0.772, 0.361, 0.085)),
    "pulse": burst_forms.Figures(-0.001, 0.594, (0.434, 0.736, 0.958, 1.0), (0.887, 0.671, 0.282, 0.029)),
}


def burst_values():
    names = [name for shape in SHAPES for name in burst_forms.figure_names(shape)]
    return burst_collect(names)


def test_detector_figures_of_a_run():
    figures = burst_forms.detector_figures("pulse", burst_values()[(300e-9, BURST_FREQUENCY)])

    assert figures == burst_forms.Figures(-0.50965, 0.56987, (0.41877, 0.7587, 0.96745, 1.0002), (0.88363, 0.67237, 0.31794, 0.12342))


def test_model_of_a_burst_is_the_ideal_modules():
    figures = ideal.burst(ideal.pulse(10e-9, BURST_FREQUENCY))

    modelled, (time, share) = burst_forms.model("pulse", 10e-9)

    assert modelled.gain_db == ideal.gain_db(figures["reading"], 10e-9)
    assert modelled.settle_windows == figures["settle_windows"]
    assert modelled.rising == tuple(figures["rising_share"])
    assert modelled.falling == tuple(figures["falling_share"])
    assert ideal.reading(time, share, BURST_STOP - WINDOW, stimulus_start=BURST_START) == pytest.approx(1, rel=1e-9)
    assert burst_forms.model("pulse", 300e-9)[0].rising == pytest.approx(modelled.rising, rel=1e-9)


# burst table

def known_burst_rows():
    values = burst_values()
    return [
        burst_forms.Row(shape, level, burst_forms.detector_figures(shape, values[(level, BURST_FREQUENCY)]), MODEL_FIGURES[shape])
        for shape in SHAPES for level in BURST_LEVELS
    ]


def test_burst_table_of_a_known_input():
    text = burst_forms.document(known_burst_rows(), BURST_COMMAND, DATE)
    lines = text.splitlines()

    assert text == (CASES / "long_burst_table.md").read_text()
    assert "| pulse | 10 | 0.621 | 0.594 | -0.667 | -0.001 |" in lines
    assert "| sine | 300 | 0.696 | 0.741 | -0.157 | -0.000 |" in lines
    assert "| sine | 300 | falling | detector | 0.950 | 0.763 | 0.381 | 0.155 |" in lines
    assert "| sine | 300 | falling | model | 0.956 | 0.772 | 0.361 | 0.085 |" in lines
    assert "| burst | level (nA) | edge | source | 0.25 | 0.5 | 1 | 1.5 |" in lines
    assert text.startswith(f"<!-- Generated by {BURST_COMMAND}. Do not edit. -->\n")
    assert DATE in text


# burst plot

def flat(share):
    return np.array([0.0, BURST_END]), np.array([share, share])


def known_burst_plot():
    return burst_forms.plot("sine", {300e-9: flat(1.0), 10e-9: flat(0.5)}, flat(0.0), BURST_COMMAND, DATE)


def test_burst_plot_of_a_known_input():
    svg = ElementTree.fromstring(known_burst_plot().split("\n", 1)[1])
    polylines = list(svg.iter(f"{SVG}polyline"))

    # The axis runs from 0 to 1 in steps of 0.2, and from one window before the
    # burst to the run's end in hundredths of a window.
    assert [(line.get("data-source"), line.get("data-level")) for line in polylines] == [("detector", "1e-08"), ("detector", "3e-07"), ("model", None)]
    points = [line.get("points").split() for line in polylines]
    assert [len(line) for line in points] == [901] * 3
    assert points[0][0] == "70.0,195.0" and points[0][-1] == "500.0,195.0"
    assert set(points[1]) == {point.split(",")[0] + ",50.0" for point in points[1]}
    assert {point.split(",")[1] for point in points[2]} == {"340.0"}
    assert len(list(svg.iter(f"{SVG}line"))) == 6 + 10 + 2 + 4
    texts = [text.text for text in svg.iter(f"{SVG}text")]
    assert {"10 nA", "300 nA", "model", "1 dB band"} <= set(texts)
    assert {"-1", "0", "8", "0.2", "1"} <= set(texts)


def test_burst_plot_says_it_is_generated():
    assert known_burst_plot().splitlines()[1] == f"<!-- Generated by {BURST_COMMAND} from the run of {DATE}. Do not edit. -->"


@pytest.mark.parametrize("detector, model", [
    ({}, flat(0.0)),
    ({10e-9: flat(math.nan)}, flat(0.0)),
    ({10e-9: flat(1.0)}, flat(math.inf)),
    ({10e-9: flat(1e6)}, flat(0.0)),
])
def test_burst_plot_refuses_what_it_cannot_draw(detector, model):
    with pytest.raises(LongFormError):
        burst_forms.plot("pulse", detector, model, BURST_COMMAND, DATE)


@pytest.mark.parametrize("shares, expected", [
    ((0.0, 1.0), (0.0, 1.0, 0.2)),
    ((0.2, 0.9), (0.0, 1.0, 0.2)),
    ((-0.005, 1.0002), (-0.2, 1.2, 0.2)),
    ((0.0, 3.0), (0.0, 3.0, 0.5)),
])
def test_share_axis(shares, expected):
    assert burst_forms.share_range(shares) == pytest.approx(expected)


# burst runner

def fake_burst_signoff(monkeypatch, waveforms=True):
    """Stands in for signoff sim's process with the case output, writing a step at the burst's start for each waveform."""
    commands = []

    def run(command, **options):
        commands.append(command)
        out = Path(command[command.index("--out") + 1])
        time = np.linspace(0.0, BURST_END, 2601)
        for shape in SHAPES:
            for level in BURST_LEVELS:
                if not waveforms:
                    continue
                path = burst_forms.waveform_path(out, shape, level)
                path.parent.mkdir(parents=True, exist_ok=True)
                current = np.where(time >= BURST_START, level, 0.0)
                path.write_text("".join(f" {at:.10e}  {value:.10e} \n" for at, value in zip(time, current)))
        return subprocess.CompletedProcess(command, 0, stdout=BURST_OUTPUT, stderr="")

    monkeypatch.setattr(long_forms.shutil, "which", lambda name: f"/bin/{name}")
    monkeypatch.setattr(long_forms.subprocess, "run", run)
    return commands


def test_burst_runner_writes_the_table_and_plots(tmp_path, monkeypatch):
    commands = fake_burst_signoff(monkeypatch)

    rows, _ = burst_forms.run(tmp_path / "build", tmp_path / "results", BURST_COMMAND, DATE)

    assert len(commands) == 1
    assert sorted(path.name for path in (tmp_path / "results").iterdir()) == ["burst.md", "burst_pulse.svg", "burst_sine.svg"]
    assert (tmp_path / "build" / "burst.log").read_text().startswith("long_burst tt fin=20k irms=10n:")
    found = {(row.shape, row.level): row for row in rows}
    assert found[("sine", 10e-9)].detector.settle_windows == 0.73575
    assert found[("pulse", 300e-9)].model.settle_windows == ideal.burst(ideal.pulse(300e-9, BURST_FREQUENCY))["settle_windows"]
    assert DATE in (tmp_path / "results" / "burst.md").read_text()


def test_burst_runner_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    fake_burst_signoff(monkeypatch, waveforms=False)

    with pytest.raises(LongFormError, match="the waveform .*/spec/long_burst/tt_fin_20k_irms_10n/sine_output.txt is missing"):
        burst_forms.run(tmp_path / "build", tmp_path / "results", BURST_COMMAND, DATE)
    assert not (tmp_path / "results").exists()


def test_burst_runner_fails_without_signoff_on_the_path(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))

    code = burst_forms.main([str(tmp_path / "build"), str(tmp_path / "results")])

    assert code == 1
    assert "signoff is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "results").exists()
