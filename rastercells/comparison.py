"""Holds the sign-off's tt sine readings, ripple and burst envelopes to the ODE model of the ideal detector."""

import argparse
import bisect
import csv
import json
import math
import pathlib
import sys
from dataclasses import dataclass

from rastercells.units import spice_number

# bands
READING_BAND_DB = 1.0

# The ripple band is that of an ideal filter between half and 1.1 times the
# model's ω0, as the ripple goes with ω0 squared. It is lopsided because the
# detector's input feeds through to OUT and takes about 0.2 points off the
# model's ripple at 20 kHz.
RIPPLE_OMEGA0_LOW = 0.5
RIPPLE_OMEGA0_HIGH = 1.1

# The envelope band is a band in time. A sample passes when the model's
# envelope on its edge comes within ENVELOPE_BAND_SHARE of the measured share
# at some time within ENVELOPE_BAND_WINDOWS of the sample's. The time band sits
# by ratio midway between the detector's farthest sample, 0.29 windows off,
# and the farthest sample of the model at twice its ω0, 0.90 windows off. The
# share tolerance holds the 1.009 peak of a filter at the top of lowpass2's Q
# row against the model's 1.002, where the envelope is flat and time says
# nothing.
ENVELOPE_BAND_WINDOWS = 0.5
ENVELOPE_BAND_SHARE = 0.01

CORNER = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    records: tuple
    edge: str = None
    windows: float = None


# envelope rows
ENVELOPE_SAMPLES = (0.25, 0.5, 1.0, 1.5)
ENVELOPE_EDGES = {"rise": "rising", "fall": "falling"}

ENVELOPE_ROWS = tuple(
    Row(
        f"envelope_{shape}_{edge}_{round(100 * windows):03d}",
        "envelope_share",
        "",
        (f"burst_{shape}_20k_10n", f"burst_{shape}_20k_300n"),
        ENVELOPE_EDGES[edge],
        windows,
    )
    for shape in ("sine", "pulse")
    for edge in ENVELOPE_EDGES
    for windows in ENVELOPE_SAMPLES
)

ROWS = (
    Row("reading_error", "error_db", "dB", ("sine_10k_10n", "sine_10k_30n", "sine_10k_100n", "sine_10k_300n")),
    Row("ripple", "ripple_pct", "%", ("sine_20k_100n",)),
    *ENVELOPE_ROWS,
)


class ComparisonError(ValueError):
    pass


@dataclass
class Model:
    records: dict
    envelope_windows: list
    curve_windows: list


@dataclass
class Value:
    row: Row
    where: str
    conditions: dict
    value: float
    netlist: str
    line: int


@dataclass
class Verdict:
    row: Row
    where: str
    model: float
    low: float
    high: float
    worst: Value
    count: int

    @property
    def inside(self):
        return self.low <= self.worst.value <= self.high


# band arithmetic

def band(figure, model):
    """Lowest and highest measured value that agrees with the model's."""
    if figure == "error_db":
        return model - READING_BAND_DB, model + READING_BAND_DB
    if figure == "ripple_pct":
        return model * RIPPLE_OMEGA0_LOW**2, model * RIPPLE_OMEGA0_HIGH**2
    raise ComparisonError(f"{figure} is no figure that the comparison holds to the model")


def share(figure, measured, model):
    """How far a value lies from the model's, as a share of the way to the band's edge on its side."""
    if figure == "error_db":
        return abs(measured - model) / READING_BAND_DB
    if figure == "ripple_pct":
        edge = RIPPLE_OMEGA0_HIGH if measured >= model else RIPPLE_OMEGA0_LOW
        return math.log(measured / model) / math.log(edge**2)
    raise ComparisonError(f"{figure} is no figure that the comparison holds to the model")


def curve_at(windows, curve, time):
    """The curve at a time, linear between its points and held at its first point before it."""
    if time <= windows[0]:
        return curve[0]
    index = min(bisect.bisect_right(windows, time), len(windows) - 1)
    t0, t1 = windows[index - 1], windows[index]
    return curve[index - 1] + (time - t0) / (t1 - t0) * (curve[index] - curve[index - 1])


def envelope_band(windows, curve, at):
    """Lowest and highest measured share that agrees with the model's envelope curve at a sample time.

    windows and at are in windows after the edge.
    """
    start, stop = at - ENVELOPE_BAND_WINDOWS, at + ENVELOPE_BAND_WINDOWS
    shares = [share for time, share in zip(windows, curve) if start < time < stop]
    shares += [curve_at(windows, curve, start), curve_at(windows, curve, stop)]
    return min(shares) - ENVELOPE_BAND_SHARE, max(shares) + ENVELOPE_BAND_SHARE


def envelope_share(measured, windows, curve, at):
    """How far in time a measured share lies from the model's envelope, as a share of ENVELOPE_BAND_WINDOWS.

    The distance runs from the sample to the nearest point at which the curve
    lies within ENVELOPE_BAND_SHARE of the measured share, and is infinite
    when the curve never comes that close.
    """
    low, high = measured - ENVELOPE_BAND_SHARE, measured + ENVELOPE_BAND_SHARE
    nearest = math.inf
    if low <= curve[0] <= high and at <= windows[0]:
        nearest = 0.0
    for t0, t1, e0, e1 in zip(windows, windows[1:], curve, curve[1:]):
        if e0 == e1:
            if not low <= e0 <= high:
                continue
            first, last = t0, t1
        else:
            crossings = [t0 + (bound - e0) / (e1 - e0) * (t1 - t0) for bound in (low, high)]
            first, last = max(t0, min(crossings)), min(t1, max(crossings))
            if first > last:
                continue
        nearest = min(nearest, max(first - at, at - last, 0.0))
    return nearest / ENVELOPE_BAND_WINDOWS


# values.csv

def _number(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"the value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"the value {text!r} is not a finite number")
    return value


def _where(text):
    words = text.split()
    if not words:
        raise ValueError("the where field is empty")
    corner, conditions = words[0], {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"{word!r} in the where field is no NAME=VALUE")
        if name in conditions:
            raise ValueError(f"{name} is given twice in the where field")
        conditions[name] = spice_number(value)
    return corner, conditions


def read_values(path):
    """Every tt value of the compared rows, with the rows that appear at all."""
    path = pathlib.Path(path)
    try:
        with path.open(newline="", encoding="utf-8") as file:
            lines = list(csv.reader(file))
    except FileNotFoundError:
        raise ComparisonError(f"{path} is missing, so the sign-off left no values") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ComparisonError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ComparisonError(f"{path} does not begin with the header {','.join(HEADER)}")

    rows = {row.name: row for row in ROWS}
    values, seen = [], set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ComparisonError(f"{path} line {number} has {len(fields)} fields, a line needs {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            continue
        row = rows[name]
        seen.add(name)
        try:
            corner, conditions = _where(where)
            value = _number(text)
        except ValueError as error:
            raise ComparisonError(f"{path} line {number}: {error}") from None
        if unit != row.unit:
            expected = f"not in {row.unit}" if row.unit else "and the row has no unit"
            raise ComparisonError(f"{path} line {number} gives {name} in {unit!r}, {expected}")
        if not netlist.strip():
            raise ComparisonError(f"{path} line {number} names no netlist")
        if value < 0 and row.edge:
            raise ComparisonError(
                f"{path} line {number} gives {name} as {text}, and a share of the burst's reading is not negative"
            )
        if value < 0 or (row.figure == "ripple_pct" and value == 0):
            raise ComparisonError(f"{path} line {number} gives {name} as {text}, and {row.figure} is a positive magnitude")
        if corner == CORNER:
            values.append(Value(row, where, conditions, value, netlist, number))
    for row in ROWS:
        if row.name not in seen:
            raise ComparisonError(f"{path} has no line of the row {row.name}")
    return values


# ideal.json

def _numbers(path, name, value, length=None):
    if (
        not isinstance(value, list)
        or not value
        or any(isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) for item in value)
    ):
        raise ComparisonError(f"{path}: {name} is not a list of finite numbers")
    if length is not None and len(value) != length:
        raise ComparisonError(f"{path}: {name} holds {len(value)} numbers, not {length}")
    return value


def _envelope_windows(path, result):
    samples = _numbers(path, "envelope_windows", result.get("envelope_windows"))
    for row in ENVELOPE_ROWS:
        if not any(_same(sample, row.windows) for sample in samples):
            raise ComparisonError(f"{path}: envelope_windows holds no sample at {row.windows:g} windows")

    times = _numbers(path, "envelope_curve_windows", result.get("envelope_curve_windows"))
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ComparisonError(f"{path}: envelope_curve_windows does not rise from point to point")
    latest = max(ENVELOPE_SAMPLES) + ENVELOPE_BAND_WINDOWS
    if times[0] > 0 or times[-1] < latest * (1 - 1e-9):
        raise ComparisonError(
            f"{path}: envelope_curve_windows runs from {times[0]:g} to {times[-1]:g} windows, "
            f"and the envelope band needs 0 to {latest:g}"
        )
    return samples, times


def read_model(path):
    """The model's records of the compared conditions, by name, with its envelope times."""
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ComparisonError(f"{path} is missing, so there is no model to compare with") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ComparisonError(f"{path} cannot be read: {error}") from None
    conditions = result.get("conditions") if isinstance(result, dict) else None
    if not isinstance(conditions, list):
        raise ComparisonError(f"{path} holds no list of conditions")

    names = {}
    for record in conditions:
        if isinstance(record, dict) and "name" in record:
            if record["name"] in names:
                raise ComparisonError(f"{path} holds the record {record['name']} twice")
            names[record["name"]] = record

    samples, times = _envelope_windows(path, result)
    records = {}
    for row in ROWS:
        for name in row.records:
            if name not in names:
                raise ComparisonError(f"{path} has no record {name}")
            record = names[name]
            fields = ("irms", "frequency") if row.edge else (row.figure, "irms", "frequency")
            for field in fields:
                value = record.get(field)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ComparisonError(f"{path}: {name}.{field} = {value!r} is not a finite number")
            if row.edge:
                _numbers(path, f"{name}.{row.edge}_share", record.get(f"{row.edge}_share"), len(samples))
                _numbers(path, f"{name}.{row.edge}_curve", record.get(f"{row.edge}_curve"), len(times))
            elif record[row.figure] < 0 or (row.figure == "ripple_pct" and record[row.figure] == 0):
                raise ComparisonError(f"{path}: {name}.{row.figure} = {record[row.figure]!r} is not a positive magnitude")
            records[name] = record
    return Model(records, samples, times)


# comparison

def _same(a, b):
    return math.isclose(a, b, rel_tol=1e-6)


def _record_of(value, records):
    if set(value.conditions) != {"fin", "irms"}:
        raise ComparisonError(
            f"values.csv line {value.line}: {value.row.name} at {value.where!r} is no condition of fin and irms"
        )
    for name in value.row.records:
        record = records[name]
        if _same(record["frequency"], value.conditions["fin"]) and _same(record["irms"], value.conditions["irms"]):
            return name
    raise ComparisonError(f"values.csv line {value.line}: the model has no record for {value.row.name} at {value.where!r}")


def _judge(row, record, model):
    """The model's figure, the band's edges and the measure of a value's distance from the model."""
    if not row.edge:
        figure = record[row.figure]
        return (figure, *band(row.figure, figure), lambda value: share(row.figure, value, figure))
    index = next(index for index, sample in enumerate(model.envelope_windows) if _same(sample, row.windows))
    curve = record[f"{row.edge}_curve"]
    low, high = envelope_band(model.curve_windows, curve, row.windows)
    return (
        record[f"{row.edge}_share"][index],
        low,
        high,
        lambda value: envelope_share(value, model.curve_windows, curve, row.windows),
    )


def compare(values, model):
    """One verdict for each compared condition, on the worst of its values."""
    records = model.records
    groups = {}
    for value in values:
        groups.setdefault((value.row.name, _record_of(value, records)), []).append(value)

    verdicts = []
    for row in ROWS:
        for name in row.records:
            group = groups.get((row.name, name))
            if not group:
                record = records[name]
                raise ComparisonError(
                    f"values.csv has no {row.name} value at {CORNER} with fin = {record['frequency']:g} Hz "
                    f"and irms = {record['irms']:g} A"
                )
            figure, low, high, measure = _judge(row, records[name], model)
            worst = max(group, key=lambda value: measure(value.value))
            verdicts.append(Verdict(row, group[0].where, figure, low, high, worst, len(group)))
    return verdicts


def table(verdicts):
    lines = [f"{'condition':46} {'netlist':22} {'measured':>11} {'model':>11} {'band':>22}  verdict"]
    for verdict in verdicts:
        unit = verdict.row.unit
        netlist = verdict.worst.netlist
        if verdict.count > 1:
            netlist += f", worst of {verdict.count}"
        measured = f"{verdict.worst.value:.4f} {unit}".rstrip()
        model = f"{verdict.model:.4f} {unit}".rstrip()
        band_text = f"{verdict.low:.4f} to {verdict.high:.4f} {unit}".rstrip()
        lines.append(
            f"{verdict.row.name + ' ' + verdict.where:46} {netlist:22} {measured:>11} {model:>11} {band_text:>22}  "
            f"{'pass' if verdict.inside else 'FAIL'}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="the sign-off's spec/values.csv")
    parser.add_argument("ideal", help="the model's ideal.json")
    args = parser.parse_args(argv)

    try:
        verdicts = compare(read_values(args.values), read_model(args.ideal))
    except ComparisonError as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 2
    print(table(verdicts))

    outside = [verdict for verdict in verdicts if not verdict.inside]
    if outside:
        print(f"comparison: {len(outside)} of {len(verdicts)} conditions lie outside their band")
        return 1
    print(f"comparison: all {len(verdicts)} conditions lie inside their band")
    return 0


if __name__ == "__main__":
    sys.exit(main())
