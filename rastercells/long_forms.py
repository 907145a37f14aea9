"""Long forms of the detector's sine and square benches, run at tt on the schematics."""

import argparse
import datetime
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from xml.sax.saxutils import escape

from rastercells import ideal
from rastercells.averaging import WINDOW
from rastercells.units import NUMBER, PREFIXES, UnitError, spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/long/long.toml"

# sweep
CORNER = "tt"
LEVELS = (10e-9, 21.5e-9, 46.4e-9, 100e-9, 215e-9, 300e-9)
FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3)

# Four workers share the machine's eight cores, so signoff runs two decks at a time.
CORES = 2

# signoff's bench names by ideal waveform
BENCHES = {"sine": "long_sine", "square": "long_square"}
TITLES = {"sine": "Long sine bench", "square": "Long square bench"}
INPUTS = {"sine": "a full-wave rectified sine", "square": "a unipolar square wave of 50% duty"}

# A rectified sine repeats twice in each period of fin.
PERIODS = {"sine": 0.5, "square": 1.0}

# figures that the tables show
GAIN = "gain_db"
RIPPLE = "ripple_pct"

# plot
WIDTH = 640
HEIGHT = 400
LEFT = 70
RIGHT = 500
TOP = 50
BOTTOM = 340
COLOURS = ("#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b")
STEPS = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
MOST_TICKS = 8

# printed lines
SCALES = sorted([*PREFIXES.items(), ("", 1.0)], key=lambda item: -item[1])
HEADER = re.compile(r"(?P<bench>\S+) (?P<corner>\S+)(?P<where>(?: [^\s=:]+=[^\s:]+)*): (?P<text>.*)")
FIGURE = re.compile(r"(\w+)=(\S*)")
SPAN = re.compile(rf"({NUMBER.pattern})\.\.({NUMBER.pattern})")
PRINT = re.compile(r"^\s*print\s+(\w+)\s*$", re.M | re.I)


class LongFormError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    level: float
    frequency: float
    gain_db: float
    ripple_pct: float
    ideal_gain_db: float
    ideal_ripple_pct: float


# numbers

def spice_text(value):
    """A value with the SPICE prefix that leaves one to three digits before the point."""
    if value == 0:
        return "0"
    for prefix, factor in SCALES:
        if abs(value) >= factor * (1 - 1e-9):
            return f"{value / factor:.6g}{prefix}"
    return f"{value:g}"


def spice_value(text):
    """A number as signoff prints a parameter, with or without a SPICE prefix."""
    try:
        return spice_number(text)
    except UnitError as error:
        raise LongFormError(str(error)) from None


def _figure_value(text):
    """A printed figure, or the lowest and highest value of one that the deck printed more than once, as signoff gives it."""
    span = SPAN.fullmatch(text)
    if span:
        return float(span[1]), float(span[2])
    if not NUMBER.fullmatch(text):
        raise LongFormError(f"{text!r} is not a number")
    return float(text)


# decks and configuration

def bench_decks(config, names=tuple(BENCHES.values())):
    """The deck of each named long bench, from the configuration."""
    try:
        benches = tomllib.loads(pathlib.Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LongFormError(f"{config} can't be read: {error}") from error
    decks = {bench.get("name"): bench.get("deck") for bench in benches}
    missing = [name for name in names if not decks.get(name)]
    if missing:
        raise LongFormError(f"{config} has no deck for {', '.join(missing)}")
    return {name: decks[name] for name in names}


def printed(deck):
    """The names of the figures that a deck prints."""
    try:
        names = PRINT.findall(pathlib.Path(deck).read_text())
    except OSError as error:
        raise LongFormError(f"{deck} can't be read: {error}") from error
    if not names:
        raise LongFormError(f"{deck} prints no figure")
    return tuple(names)


# collector

def _point(value, sweep, name, line):
    for point in sweep:
        if math.isclose(value, point, rel_tol=1e-6):
            return point
    raise LongFormError(f"{name} = {spice_text(value)} is not in the sweep: {line}")


def _where(text, line):
    where = {}
    for word in text.split():
        name, value = word.split("=", 1)
        try:
            where[name] = spice_value(value)
        except LongFormError as error:
            raise LongFormError(f"the condition {word!r} does not parse: {line}") from error
    if sorted(where) != ["fin", "irms"]:
        raise LongFormError(f"the line names {', '.join(sorted(where)) or 'no condition'}, not fin and irms: {line}")
    return where


def collect(output, bench, figures, levels, frequencies, corner=CORNER):
    """Every figure that signoff printed for a bench, by level and frequency.

    A run that failed, a line that does not parse, a point of the sweep with no
    run, and a figure that a run left out or printed more than once each raise.
    """
    found = {}
    for line in output.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = HEADER.fullmatch(line)
        if not match:
            raise LongFormError(f"a line of {bench} does not parse: {line}")
        if match["corner"] != corner:
            raise LongFormError(f"a run of {bench} is at {match['corner']}, not {corner}: {line}")
        where = _where(match["where"], line)
        pieces = match["text"].split(", ")
        if not FIGURE.fullmatch(pieces[0]):
            raise LongFormError(f"the run of {bench} at{match['where']} failed: {match['text']}")
        key = (_point(where["irms"], levels, "irms", line), _point(where["fin"], frequencies, "fin", line))

        values = {}
        for piece in pieces:
            figure = FIGURE.fullmatch(piece)
            if not figure or figure[1] in values:
                raise LongFormError(f"the figure {piece!r} of {bench} at{match['where']} does not parse")
            try:
                values[figure[1]] = _figure_value(figure[2])
            except LongFormError as error:
                raise LongFormError(f"the figure {piece!r} of {bench} at{match['where']} does not parse") from error
        if key in found:
            raise LongFormError(f"{bench} has two runs at{match['where']}")
        found[key] = values

    collected = {}
    for level in levels:
        for frequency in frequencies:
            where = f"irms={spice_text(level)} fin={spice_text(frequency)}"
            if (level, frequency) not in found:
                raise LongFormError(f"signoff printed no run of {bench} at {where}")
            values = found[(level, frequency)]
            missing = [name for name in figures if name not in values]
            if missing:
                raise LongFormError(f"the run of {bench} at {where} printed no {', '.join(missing)}")
            repeated = [name for name in figures if isinstance(values[name], tuple)]
            if repeated:
                raise LongFormError(f"the run of {bench} at {where} printed {', '.join(repeated)} more than once")
            collected[(level, frequency)] = values
    return collected


# rows

def ideal_figures(waveform, level, frequency):
    """Gain and ripple of the ideal detector for the same waveform and reading window."""
    figures = ideal.steady(ideal.named_waveform(waveform, level, frequency))
    return figures["gain_db"], figures["ripple_pct"]


def rows(waveform, collected):
    table = []
    for (level, frequency), values in collected.items():
        table.append(Row(level, frequency, values[GAIN], values[RIPPLE], *ideal_figures(waveform, level, frequency)))
    return table


def worst_gains(table):
    """The row whose gain lies farthest from 0 dB at each frequency, lowest frequency first."""
    worst = {}
    for row in table:
        if row.frequency not in worst or abs(row.gain_db) > abs(worst[row.frequency].gain_db):
            worst[row.frequency] = row
    return [worst[frequency] for frequency in sorted(worst)]


def short_windows(waveform, frequencies):
    """The frequencies at which the reading window holds less than one period of the input, with the share it holds."""
    shares = []
    for frequency in sorted(frequencies):
        share = WINDOW * frequency / PERIODS[waveform]
        if share < 1 - 1e-9:
            shares.append((frequency, share))
    return shares


# table

def _list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def document(waveform, table, command, date):
    window_us = f"{WINDOW * 1e6:g} us"
    lines = [
        f"<!-- Generated by {command}. Do not edit. -->",
        "",
        f"# {TITLES[waveform]}",
        "",
        f"We ran the long {waveform} bench on the detector's schematics at {CORNER} through signoff sim, "
        f"with `{command}` on {date}. Its input is {INPUTS[waveform]} of irms at fin. "
        f"The reading is the mean of I(OUT) over the sixth {window_us} window, and the gain is 20 log10(reading / irms). "
        "The ripple is the peak-to-peak I(OUT) over the same window as a share of the reading. "
        "The ideal columns are the ODE model of the ideal detector for the same waveform and window.",
        "",
        "## Worst gain",
        "",
        "| frequency (kHz) | level (nA) | gain (dB) | ideal gain (dB) |",
        "|---|---|---|---|",
    ]
    for row in worst_gains(table):
        lines.append(f"| {row.frequency / 1e3:g} | {row.level * 1e9:g} | {row.gain_db:+.3f} | {row.ideal_gain_db:+.3f} |")
    lines += [
        "",
        "## Readings",
        "",
        "| level (nA) | frequency (kHz) | gain (dB) | ripple (%) | ideal gain (dB) | ideal ripple (%) |",
        "|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(
            f"| {row.level * 1e9:g} | {row.frequency / 1e3:g} | {row.gain_db:+.3f} | {row.ripple_pct:.2f} "
            f"| {row.ideal_gain_db:+.3f} | {row.ideal_ripple_pct:.2f} |"
        )

    short = short_windows(waveform, {row.frequency for row in table})
    if short:
        frequencies = _list([f"{frequency / 1e3:g}" for frequency, _ in short])
        shares = _list([f"{share:.2g}" for _, share in short])
        lines += [
            "",
            "## Short windows",
            "",
            f"At {frequencies} kHz the {window_us} window holds {shares} of the input's period, "
            "so the reading depends on where the window falls in the period. "
            "The run and the model keep the reading's definition there, and both read over the same stretch of the input.",
        ]
    return "\n".join(lines) + "\n"


# plot

def _axis_step(low, high):
    for step in STEPS:
        if (math.ceil(high / step - 1e-9) - math.floor(low / step + 1e-9)) <= MOST_TICKS:
            return step
    raise LongFormError(f"gains from {low:g} dB to {high:g} dB are too far apart to plot")


def gain_range(gains):
    """The plot's gain axis, from a whole step below the least gain to one above the greatest, and its step."""
    low, high = min(gains), max(gains)
    step = _axis_step(low, high)
    bottom = math.floor(low / step + 1e-9) * step
    top = math.ceil(high / step - 1e-9) * step
    if top <= bottom:
        top = bottom + step
    return bottom, top, step


def svg_opening(title, command, date):
    """The first elements of a plot, with the line that says it is generated, a white page and the title."""
    return [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- Generated by {escape(command)} from the run of {date}. Do not edit. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}" '
        'font-family="sans-serif" font-size="12">',
        f'<rect x="0" y="0" width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
        f'<text x="{LEFT}" y="22" font-size="14">{escape(title)}</text>',
    ]


def plot(waveform, table, command, date):
    """Gain against level on a log axis, a line for each frequency."""
    if not table:
        raise LongFormError("there is nothing to plot")
    for row in table:
        if not (math.isfinite(row.gain_db) and row.level > 0):
            raise LongFormError(f"the row at {row.level:g} A and {row.frequency:g} Hz can't be plotted")
    levels = sorted({row.level for row in table})
    if len(levels) < 2:
        raise LongFormError("a plot against level needs at least two levels")
    bottom, top, step = gain_range([row.gain_db for row in table])

    span = math.log10(levels[-1] / levels[0])

    def x(level):
        return LEFT + (RIGHT - LEFT) * math.log10(level / levels[0]) / span

    def y(gain):
        return BOTTOM - (BOTTOM - TOP) * (gain - bottom) / (top - bottom)

    parts = svg_opening(f"{TITLES[waveform]}, gain against level at {CORNER}, run of {date}", command, date)

    # grid and ticks
    count = round((top - bottom) / step)
    for index in range(count + 1):
        gain = bottom + index * step
        parts.append(f'<line x1="{LEFT}" y1="{y(gain):.1f}" x2="{RIGHT}" y2="{y(gain):.1f}" stroke="#dddddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{y(gain) + 4:.1f}" text-anchor="end">{gain:g}</text>')
    for level in levels:
        parts.append(f'<line x1="{x(level):.1f}" y1="{TOP}" x2="{x(level):.1f}" y2="{BOTTOM}" stroke="#dddddd"/>')
        parts.append(f'<text x="{x(level):.1f}" y="{BOTTOM + 16}" text-anchor="middle">{level * 1e9:g}</text>')

    # axes
    parts += [
        f'<rect x="{LEFT}" y="{TOP}" width="{RIGHT - LEFT}" height="{BOTTOM - TOP}" fill="none" stroke="black"/>',
        f'<text x="{(LEFT + RIGHT) / 2:g}" y="{BOTTOM + 36}" text-anchor="middle">level (nA rms, log scale)</text>',
        f'<text x="18" y="{(TOP + BOTTOM) / 2:g}" text-anchor="middle" transform="rotate(-90 18 {(TOP + BOTTOM) / 2:g})">gain (dB)</text>',
    ]

    # a line for each frequency
    frequencies = sorted({row.frequency for row in table})
    for index, frequency in enumerate(frequencies):
        colour = COLOURS[index % len(COLOURS)]
        points = sorted((row.level, row.gain_db) for row in table if row.frequency == frequency)
        coordinates = " ".join(f"{x(level):.1f},{y(gain):.1f}" for level, gain in points)
        label = f"{frequency / 1e3:g} kHz"
        parts.append(f'<polyline data-frequency="{frequency:g}" points="{coordinates}" fill="none" stroke="{colour}" stroke-width="2"/>')
        for level, gain in points:
            parts.append(f'<circle cx="{x(level):.1f}" cy="{y(gain):.1f}" r="3" fill="{colour}"/>')
        legend = TOP + 10 + 20 * index
        parts.append(f'<line x1="{RIGHT + 20}" y1="{legend}" x2="{RIGHT + 44}" y2="{legend}" stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{RIGHT + 50}" y="{legend + 4}">{label}</text>')

    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# run

def sim_command(out, benches, levels, frequencies):
    """signoff sim of long benches at tt on the schematics, at every level and frequency."""
    return [
        "signoff", "sim", CONFIG, *benches,
        "--schematic", "--corner", CORNER, "--samples", "0", "-j", str(CORES), "--out", str(out),
        "--at", "irms=" + ",".join(spice_text(level) for level in levels),
        "--at", "fin=" + ",".join(spice_text(frequency) for frequency in frequencies),
    ]


def signoff_command(out):
    return sim_command(out, BENCHES.values(), LEVELS, FREQUENCIES)


def simulate(command, log, reader):
    """Runs signoff sim from the project's root, keeps its output in log, and gives what reader takes from it with the seconds it took.

    A figure that reader cannot find is reported before a failed exit, since it names the run that failed.
    """
    if shutil.which("signoff") is None:
        raise LongFormError("signoff is not on PATH")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    log.write_text(output)

    try:
        found = reader(output)
    except LongFormError as error:
        raise LongFormError(f"{error} (signoff's output is in {log})") from error
    if result.returncode != 0:
        raise LongFormError(f"signoff sim exited with {result.returncode}, see {log}")
    return found, seconds


def run(build, results, command, date=None):
    """Runs both long benches through signoff and writes their tables and plots."""
    date = date or datetime.date.today().isoformat()
    decks = bench_decks(ROOT / CONFIG)
    figures = {bench: printed(ROOT / deck) for bench, deck in decks.items()}
    build = pathlib.Path(build).resolve()
    results = pathlib.Path(results).resolve()

    # signoff empties its folder first, so it gets one of its own.
    out = build / "signoff"
    build.mkdir(parents=True, exist_ok=True)
    log = build / "signoff.log"
    collected, seconds = simulate(signoff_command(out), log, lambda output: {
        waveform: collect(output, bench, figures[bench], LEVELS, FREQUENCIES) for waveform, bench in BENCHES.items()
    })

    tables = {waveform: rows(waveform, values) for waveform, values in collected.items()}
    results.mkdir(parents=True, exist_ok=True)
    for waveform, table in tables.items():
        (results / f"{waveform}.md").write_text(document(waveform, table, command, date))
        (results / f"{waveform}.svg").write_text(plot(waveform, table, command, date))
    return tables, seconds


def summary(tables, seconds):
    lines = [f"signoff sim took {seconds:.0f} s"]
    for waveform, table in tables.items():
        for row in worst_gains(table):
            lines.append(f"{waveform} worst gain at {row.frequency / 1e3:g} kHz: {row.gain_db:+.3f} dB at {row.level * 1e9:g} nA")
        for row in table:
            if math.isclose(row.level, 100e-9) and math.isclose(row.frequency, 20e3):
                lines.append(f"{waveform} ripple at 20 kHz and 100 nA: {row.ripple_pct:.2f} % (ideal {row.ideal_ripple_pct:.2f} %)")
    return "\n".join(lines)


def command_line(module, description, runner, summary, argv=None):
    """The command line of a long form: it runs the module's runner into a build and a results folder and prints its summary."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("build", help="folder for signoff's runs, for example build/long")
    parser.add_argument("results", help="folder for the tables and plots, for example results")
    args = parser.parse_args(argv)
    name = module.rsplit(".", 1)[-1]
    try:
        found, seconds = runner(args.build, args.results, f"python -m {module} {args.build} {args.results}")
    except (LongFormError, ideal.IdealError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(summary(found, seconds))
    return 0


def main(argv=None):
    return command_line(
        "rastercells.long_forms", "Runs the long sine and square benches at tt and writes their tables and plots.", run, summary, argv
    )


if __name__ == "__main__":
    sys.exit(main())
