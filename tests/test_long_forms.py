import math
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from rastercells import ideal, long_forms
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


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp"])
def test_long_deck_holds_the_detector(deck):
    instances = [line.split() for line in statements(BENCHES / "long" / deck) if line.lower().startswith("x")]

    assert instances == [["xdut", "in", "out", "ibias", "vdd", "vss", "rms_detector"]]


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp"])
def test_long_deck_leaves_a_blank_line_after_the_detector(deck):
    lines = (BENCHES / "long" / deck).read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("xdut "))

    assert lines[index + 1] == ""


@pytest.mark.parametrize("deck", ["sine.sp", "square.sp"])
def test_long_deck_has_the_short_forms_sources_and_measures(deck):
    def sources_and_measures(path):
        lines = statements(path)
        start, stop = lines.index(".control"), lines.index(".endc")
        sources = [line for line in lines[:start] if line[0].upper() in "VIB" or line.startswith(".csparam")]
        return sources, lines[start:stop + 1]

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
