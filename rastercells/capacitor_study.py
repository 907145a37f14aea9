"""The filter with one of its capacitors opened, in the log-domain node model."""

import argparse
import datetime
import math
import pathlib
import sys

import numpy as np

from rastercells import ideal, sizing

OUTPUT = sizing.ROOT / "docs" / "filter_cap_open.md"

# A node at a rail, as a multiple of the state's steady value. The floor is a
# node some 0.6 V below its operating point (e^(-0.6 / n·UT)), and the ceiling
# is where the coupling device's current leaves the exponential law.
FLOOR = 1e-4
CEILING = 1e3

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
    t1, t2 = ideal.time_constants(*sizing.averaging())
    if opened is None:
        return t1, t2
    if opened not in ("C1", "C2"):
        raise StudyError(f"opened = {opened!r} is not C1 or C2")
    name = opened.lower()
    if name not in capacitors:
        raise StudyError(f"the capacitors give no {name}")
    capacitor = _number(name, capacitors[name])
    wiring = _number("wiring", wiring)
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
    step = ideal.Burst(ideal.dc(level), 0.0, 50 * sizing.WINDOW)
    floor = FLOOR * level**2
    trace = ideal.simulate_log(step, 20 * sizing.WINDOW, (floor, floor), t1=t1, t2=t2, floor=floor, ceiling=CEILING * level**2)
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
    nominal = rise_time(*ideal.time_constants(*sizing.averaging()))
    measured = rise_time(t1, t2)
    if not 0 < nominal < math.inf:
        raise StudyError(f"the design's step gives a rise time of {nominal:g} s")
    if measured <= 0:
        raise StudyError(f"the step gives a rise time of {measured:g} s, shorter than the sampling resolves")
    return nominal / measured


def burst(kind, level, t1, t2):
    start, stop, end = ideal.burst_timing()
    shape = ideal.sine if kind == "sine" else ideal.pulse
    waveform = ideal.Burst(shape(level, ideal.BURST_FREQUENCY), start, stop)
    floor = FLOOR * level**2
    trace = ideal.simulate_log(waveform, end, (floor, floor), t1=t1, t2=t2, floor=floor, ceiling=CEILING * level**2)
    own = ideal.reading(trace.time, trace.output, stop - sizing.WINDOW, sizing.WINDOW, stimulus_start=start)
    return {
        "settle_windows": ideal.settle_windows(trace.time, trace.output, start, stop, own),
        "gain_db": ideal.gain_db(own, level),
    }


def ripple(t1, t2, level=ideal.RIPPLE_LEVEL):
    waveform = ideal.sine(level, ideal.BURST_FREQUENCY)
    end = (ideal.STIMULUS_WINDOWS + 1) * sizing.WINDOW
    floor = FLOOR * level**2
    trace = ideal.simulate_log(waveform, end, (level**2, level**2), t1=t1, t2=t2, floor=floor, ceiling=CEILING * level**2)
    return ideal.ripple_pct(trace.time, trace.output, end - sizing.WINDOW)


def _key(kind, level):
    return f"{kind}_{level * 1e9:g}n"


def measure(t1, t2):
    """Every figure of one filter."""
    case = {"t1": t1, "t2": t2, "omega0_share": omega0_share(t1, t2), "ripple_pct": ripple(t1, t2)}
    for kind in ("sine", "pulse"):
        for level in ideal.BURST_LEVELS:
            case[_key(kind, level)] = burst(kind, level, t1, t2)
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


# docs/filter_cap_open.md

def document(cases, capacitors, maxima):
    names = {"none": "neither (the design)", "C1": "C1, the output node's", "C2": "C2, the input node's"}
    low, high = (f"{level * 1e9:g} nA" for level in ideal.BURST_LEVELS)
    resolution = sizing.WINDOW / ideal.POINTS_PER_PERIOD
    wiring = f"{sizing.WIRING * 1e15:g} fF"
    span = ideal.BURST_WINDOWS[1]
    lines = [
        "<!-- Generated by python -m rastercells.capacitor_study. Do not edit. -->",
        "",
        "# The filter with a capacitor opened",
        "",
        "The filter_cap_open faults open one of lowpass2's two capacitors in the schematic and the layout.",
        f"We ran the log-domain node model of the filter with each capacitor in turn replaced by the {wiring} of",
        f"wiring that its node keeps, against C1 = {capacitors['c1'] * 1e12:.3f} pF and C2 = {capacitors['c2'] * 1e12:.3f} pF.",
        f"A node that would leave its rails is held at {FLOOR:g} or {CEILING:g} times its steady state.",
        f"The model run is `python -m rastercells.capacitor_study` of {datetime.date.today().isoformat()},",
        "on the sizing of the same day.",
        "",
        "## Results",
        "",
        "| opened | T1 (us) | T2 (us) | ω0 from the rise time | ripple at "
        f"{ideal.RIPPLE_LEVEL * 1e9:g} nA, {ideal.BURST_FREQUENCY * 1e-3:g} kHz (%) "
        f"| sine burst settling, {low} / {high} (windows) | pulse burst settling, {low} / {high} (windows) "
        f"| sine burst gain, {high} (dB) | rows broken |",
        "|---|---|---|---|---|---|---|---|---|",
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
            f"| {sine_high['gain_db']:+.2f} | {', '.join(broken) or 'none'} |"
        )
    lines += [
        "",
        f"The ω0 row holds the filter within {OMEGA0_TOLERANCE:.0%} of its design, and the ripple row holds the ripple",
        f"to {maxima['ripple']:g}%. The settling rows hold a sine burst to {maxima['settling_sine']:g} windows and a pulse",
        f"burst to {maxima['settling_pulse']:g} windows, and a burst that never settles shows its whole {span:g} windows.",
        "",
        "## Reading the figures",
        "",
        "The floor and ceiling scale with the input, so the model gives the same figures at every level.",
        "The filter is stable only while T2 exceeds T1. Opening C1 leaves a first-order lowpass with",
        "time constant T2, which rises more slowly and passes more ripple than the design.",
        "Opening C2 lets node 2 feed itself faster than node 1 can hold it back, and node 2 then swings",
        "between its floor and ceiling. For such a case the ω0, ripple and gain figures are set by the",
        f"ceiling that we assume and by the model's {resolution * 1e6:g} us sampling of the rise, so only the verdicts",
        "carry over to the circuit.",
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
