"""The filter with one of its capacitors opened, in the log-domain node model."""

import argparse
import datetime
import math
import pathlib
import sys

import numpy as np

from rastercells import ideal, sizing
from rastercells.averaging import WINDOW, averaging

OUTPUT = sizing.ROOT / "docs" / "filter_cap_open.md"

# A node at a rail, as a multiple of the state's steady value. The floor is a
# node some 0.6 V below its operating point (e^(-0.6 / n·UT)), and the ceiling
# is where the coupling device's current leaves the exponential law.
FLOOR = 1e-4
CEILING = 1e3
RAIL_MARGIN = 1e-6

# ω0 row of the lowpass2 bench
OMEGA0_TOLERANCE = 0.10
STEP_LEVEL = 100e-9

# spec rows that the faults aim at
ROWS = ("ripple", "settling_sine", "settling_pulse")
CASES = (None, "C1", "C2")


class StudyError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise StudyError(f"{name} = {value!r} is not a number")
    if math.isnan(value):
        raise StudyError(f"{name} is not a number")
    return float(value)


def time_constants(opened, capacitors, wiring=sizing.WIRING):
    """T1 and T2 with one capacitor opened down to the wiring that its node keeps."""
    t1, t2 = ideal.time_constants(*averaging())
    if opened is None:
        return t1, t2
    if opened not in ("C1", "C2"):
        raise StudyError(f"opened = {opened!r} is not C1 or C2")
    name = opened.lower()
    if name not in capacitors:
        raise StudyError(f"the capacitors give no {name}")
    capacitor = _number(name, capacitors[name])
    node = {"C1": "S1", "C2": "S2"}[opened]
    if not isinstance(wiring, dict) or node not in wiring:
        raise StudyError(f"the wiring gives no figure for node {node}")
    wiring = _number("wiring", wiring[node])
    if not 0 < wiring < capacitor < math.inf:
        raise StudyError(f"{name} = {capacitor:g} F does not exceed its node's wiring of {wiring:g} F")
    kept = wiring / capacitor
    return (t1 * kept, t2) if opened == "C1" else (t1, t2 * kept)


def limits(rows):
    """The maxima of the spec rows that the faults aim at, from the locked limits."""
    maxima = {}
    for name in ROWS:
        if name not in rows or "max" not in rows[name]:
            raise StudyError(f"the limits have no row {name} with a max")
        maxima[name] = _number(f"{name} max", rows[name]["max"])
        if not 0 < maxima[name] < math.inf:
            raise StudyError(f"{name} max = {maxima[name]:g} is not a positive limit")
    return maxima


# model runs

def rise_time(t1, t2, level=STEP_LEVEL):
    """10% to 90% rise of the output's mean square after a step from a small input."""
    step = ideal.Burst(ideal.dc(level), 0.0, 50 * WINDOW)
    floor = FLOOR * level**2
    trace = ideal.simulate_log(step, 20 * WINDOW, (floor, floor), t1=t1, t2=t2, floor=floor, ceiling=CEILING * level**2)
    share = trace.x1 / level**2
    return _crossing(trace.time, share, 0.9) - _crossing(trace.time, share, 0.1)


def _crossing(time, values, level):
    """First time that the samples reach the level, interpolated between samples, or infinity if they never do."""
    above = np.flatnonzero(values >= level)
    if not above.size:
        return math.inf
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def omega0_share(t1, t2):
    """ω0 read from the step's rise time through the ideal biquad, against the design's."""
    nominal = rise_time(*ideal.time_constants(*averaging()))
    measured = rise_time(t1, t2)
    if not 0 < nominal < math.inf:
        raise StudyError(f"the design's step gives a rise time of {nominal:g} s")
    if measured <= 0:
        raise StudyError(f"the step gives a rise time of {measured:g} s, shorter than the sampling resolves")
    return nominal / measured


def at_rail(trace, floor, ceiling, after=0.0, until=math.inf):
    """Whether a node state lies at its floor or ceiling at a sample after one time and up to another."""
    inside = (trace.time > after) & (trace.time <= until)
    states = np.concatenate((trace.x1[inside], trace.x2[inside]))
    if not states.size:
        raise StudyError(f"the trace holds no sample after {after:g} s and up to {until:g} s")
    return bool(states.min() <= floor * (1 + RAIL_MARGIN) or states.max() >= ceiling * (1 - RAIL_MARGIN))


def burst(kind, level, t1, t2):
    start, stop, end = ideal.burst_timing()
    shape = ideal.sine if kind == "sine" else ideal.pulse
    waveform = ideal.Burst(shape(level, ideal.BURST_FREQUENCY), start, stop)
    floor, ceiling = FLOOR * level**2, CEILING * level**2
    trace = ideal.simulate_log(waveform, end, (floor, floor), t1=t1, t2=t2, floor=floor, ceiling=ceiling)
    own = ideal.reading(trace.time, trace.output, stop - WINDOW, WINDOW, stimulus_start=start)

    # Look for a rail only while the burst lasts. Once the input stops, node 2
    # of the design itself falls onto its floor, and no figure here reads that.
    return {
        "settle_windows": ideal.settle_windows(trace.time, trace.output, start, stop, own),
        "gain_db": ideal.gain_db(own, level),
        "rail": at_rail(trace, floor, ceiling, after=start, until=stop),
    }


def ripple(t1, t2, level=ideal.RIPPLE_LEVEL):
    """Ripple in percent of a steady sine from the steady state, and whether a node reached a rail."""
    waveform = ideal.sine(level, ideal.BURST_FREQUENCY)
    end = (ideal.STIMULUS_WINDOWS + 1) * WINDOW
    floor, ceiling = FLOOR * level**2, CEILING * level**2
    trace = ideal.simulate_log(waveform, end, (level**2, level**2), t1=t1, t2=t2, floor=floor, ceiling=ceiling)
    return ideal.ripple_pct(trace.time, trace.output, end - WINDOW), at_rail(trace, floor, ceiling)


def _key(kind, level):
    return f"{kind}_{level * 1e9:g}n"


def measure(t1, t2):
    """Every figure of one filter."""
    percent, rail = ripple(t1, t2)
    case = {"t1": t1, "t2": t2, "omega0_share": omega0_share(t1, t2), "ripple_pct": percent}
    for kind in ("sine", "pulse"):
        for level in ideal.BURST_LEVELS:
            case[_key(kind, level)] = burst(kind, level, t1, t2)
            rail = rail or case[_key(kind, level)]["rail"]
    case["rail"] = rail
    return case


def study(capacitors):
    return {opened or "none": measure(*time_constants(opened, capacitors)) for opened in CASES}


# verdicts

def _figure(case, *keys):
    value = case
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise StudyError(f"the case has no {'.'.join(keys)}")
        value = value[key]
    return _number(".".join(keys), value)


def verdicts(case, maxima):
    """Which target rows a case breaks."""
    broken = []
    if abs(_figure(case, "omega0_share") - 1) > OMEGA0_TOLERANCE:
        broken.append("lowpass2 ω0")
    if _figure(case, "ripple_pct") > maxima["ripple"]:
        broken.append("ripple")
    for kind in ("sine", "pulse"):
        row = f"settling_{kind}"
        settling = [_figure(case, _key(kind, level), "settle_windows") for level in ideal.BURST_LEVELS]
        if max(settling) > maxima[row]:
            broken.append(row)
    return broken


def fault_capacitor(cases, maxima):
    """The capacitor to open for the faults.

    Its opening must break the ω0 row, the ripple row and a settling row while
    its nodes stay off the rails, so that the figures do not rest on where we
    put the rails. Exactly one capacitor must qualify.
    """
    named = []
    for opened in ("C1", "C2"):
        if opened not in cases:
            raise StudyError(f"the study has no case with {opened} opened")
        rail = cases[opened].get("rail") if isinstance(cases[opened], dict) else None
        if not isinstance(rail, bool):
            raise StudyError(f"the case with {opened} opened does not say whether a node reached a rail")
        broken = verdicts(cases[opened], maxima)
        settling = any(row.startswith("settling_") for row in broken)
        if "lowpass2 ω0" in broken and "ripple" in broken and settling and not rail:
            named.append(opened)
    if len(named) != 1:
        raise StudyError(f"{' and '.join(named) or 'neither capacitor'} breaks the ω0, ripple and a settling row "
                         "with its nodes off the rails, so the study names no single capacitor")
    return named[0]


# docs/filter_cap_open.md

def document(cases, capacitors, maxima):
    names = {"none": "neither (the design)", "C1": "C1, the output node's", "C2": "C2, the input node's"}
    low, high = (f"{level * 1e9:g} nA" for level in ideal.BURST_LEVELS)
    resolution = WINDOW / ideal.POINTS_PER_PERIOD
    wiring = f"{sizing.WIRING['S1'] * 1e15:g} fF and {sizing.WIRING['S2'] * 1e15:g} fF"
    span = ideal.BURST_WINDOWS[1]
    named = fault_capacitor(cases, maxima)
    design = cases["none"]
    lines = [
        "<!-- Generated by python -m rastercells.capacitor_study. Do not edit. -->",
        "",
        "# The filter with a capacitor opened",
        "",
        "The filter_cap_open faults open one of lowpass2's two capacitors in the schematic and the layout.",
        f"We ran the log-domain node model of the filter with each capacitor in turn replaced by the {wiring} of",
        f"wiring that nodes S1 and S2 keep, against C1 = {capacitors['c1'] * 1e12:.3f} pF and C2 = {capacitors['c2'] * 1e12:.3f} pF.",
        f"A node that would leave its rails is held at {FLOOR:g} or {CEILING:g} times its steady state.",
        f"The model run is `python -m rastercells.capacitor_study` of {datetime.date.today().isoformat()},",
        "on the sizing of the same day.",
        "",
        "## Results",
        "",
        "| opened | T1 (us) | T2 (us) | ω0 from the rise time | ripple at "
        f"{ideal.RIPPLE_LEVEL * 1e9:g} nA, {ideal.BURST_FREQUENCY * 1e-3:g} kHz (%) "
        f"| sine burst settling, {low} / {high} (windows) | pulse burst settling, {low} / {high} (windows) "
        f"| sine burst gain, {high} (dB) | a node at a rail | rows broken |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for opened, case in cases.items():
        broken = verdicts(case, maxima)
        sine_low, sine_high = (case[_key("sine", level)] for level in ideal.BURST_LEVELS)
        pulse_low, pulse_high = (case[_key("pulse", level)] for level in ideal.BURST_LEVELS)
        lines.append(
            f"| {names[opened]} | {case['t1'] * 1e6:.3f} | {case['t2'] * 1e6:.3f} | {case['omega0_share']:.3f} "
            f"| {case['ripple_pct']:.2f} "
            f"| {sine_low['settle_windows']:.2f} / {sine_high['settle_windows']:.2f} "
            f"| {pulse_low['settle_windows']:.2f} / {pulse_high['settle_windows']:.2f} "
            f"| {sine_high['gain_db']:+.2f} | {'yes' if case['rail'] else 'no'} | {', '.join(broken) or 'none'} |"
        )
    fast = cases["C2"]
    speed = math.sqrt(design["t1"] * design["t2"] / (fast["t1"] * fast["t2"]))
    lines += [
        "",
        f"The ω0 row holds the filter within {OMEGA0_TOLERANCE:.0%} of its design, and the ripple row holds the ripple",
        f"to {maxima['ripple']:g}%. The settling rows hold a sine burst to {maxima['settling_sine']:g} windows and a pulse",
        f"burst to {maxima['settling_pulse']:g} windows, and a burst that never settles shows its whole {span:g} windows.",
        "",
        "## Reading the figures",
        "",
        "The floor and ceiling scale with the input, so the model gives the same figures at every level.",
        f"Opening C1 leaves a first-order lowpass with time constant T2 = {cases['C1']['t2'] * 1e6:.0f} us, which rises more",
        "slowly and passes more ripple than the design. Opening C2 leaves a pair of poles",
        f"{speed:.1f} times faster than the design's with Q = {math.sqrt(fast['t1'] / fast['t2']):.1f}, and node 2 is driven",
        "onto its floor. For a case that reaches a rail the ω0, ripple and gain figures are set by the",
        f"rails that we assume and by the model's {resolution * 1e6:g} us sampling of the rise, so only the verdicts",
        "carry over to the circuit.",
        "",
        f"The faults open {named}, the only capacitor whose opening breaks the ω0 row, the ripple row and a",
        "settling row while its nodes stay off the rails.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the filter model with each capacitor opened.")
    parser.add_argument("output", nargs="?", default=str(OUTPUT), help="markdown table to write")
    args = parser.parse_args(argv)
    try:
        design = sizing.Sizing()
        capacitors = design.capacitors()
        maxima = limits(design.rows)
        cases = study(capacitors)
        text = document(cases, capacitors, maxima)
    except (sizing.SizingError, ideal.IdealError, StudyError) as error:
        print(f"capacitor_study: {error}", file=sys.stderr)
        return 2
    pathlib.Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
