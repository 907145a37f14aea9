"""ODE model of the ideal explicit RMS detector, and the figures that hold ngspice to it."""

import argparse
import json
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from rastercells.averaging import WINDOW, averaging

# figure definitions
BAND_DB = 1.0
STIMULUS_WINDOWS = 5
BURST_WINDOWS = (5, 6, 2)
ENVELOPE_WINDOWS = (0.25, 0.5, 1.0, 1.5)

# The model comparison reads the envelope between the samples from a curve
# taken every hundredth of a window, from the edge to the end of the bench.
ENVELOPE_CURVE_WINDOWS = tuple(step / 100 for step in range(100 * BURST_WINDOWS[2] + 1))

# integration and sampling
STEPS_PER_PERIOD = 20
POINTS_PER_PERIOD = 200
RTOL = 1e-8
ATOL = 1e-12
SWITCHES = 10000

# bench conditions
SINE_LEVELS = (10e-9, 30e-9, 100e-9, 300e-9)
CREST_LEVELS = (30e-9, 300e-9)
BURST_LEVELS = (10e-9, 300e-9)
READING_FREQUENCY = 10e3
RIPPLE_LEVEL = 100e-9
BURST_FREQUENCY = 20e3
STARTUP_LEVEL = 100e-9


class IdealError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise IdealError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise IdealError(f"{name} = {value!r} is not a finite number")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise IdealError(f"{name} = {value:g} is not positive")
    return value


def time_constants(omega0, q):
    """The biquad's node time constants T1 and T2 in s, for ω0 in rad/s and Q."""
    omega0 = _positive("omega0", omega0)
    q = _positive("q", q)
    return q / omega0, 1 / (q * omega0)


def _filter(omega0, q, t1, t2):
    if t1 is None and t2 is None:
        design_omega0, design_q = averaging()
        return time_constants(design_omega0 if omega0 is None else omega0, design_q if q is None else q)
    if omega0 is not None or q is not None:
        raise IdealError("give the filter either as omega0 and q or as t1 and t2, not both")
    if t1 is None or t2 is None:
        raise IdealError(f"t1 = {t1!r} and t2 = {t2!r} must be given together")
    return _positive("t1", t1), _positive("t2", t2)


# waveforms

class Waveform:
    """An input current in A as a function of time in s, with its rms in A."""

    name = None
    irms = None
    period = None

    def __call__(self, time):
        raise NotImplementedError

    def edges(self, start, stop):
        """Times strictly between start and stop at which the input jumps."""
        return np.empty(0)


class Periodic(Waveform):
    def __init__(self, irms, frequency):
        self.irms = _positive("irms", irms)
        self.frequency = _positive("frequency", frequency)
        self.period = 1 / self.frequency


class RectifiedSine(Periodic):
    """Full-wave rectified sine. Its square is smooth, so it has no edges."""

    name = "sine"

    def __call__(self, time):
        return np.abs(math.sqrt(2) * self.irms * np.sin(2 * math.pi * self.frequency * np.asarray(time, float)))


class Pulse(Periodic):
    """Unipolar pulse train, high for the first duty share of each period."""

    def __init__(self, irms, frequency, duty, name):
        super().__init__(irms, frequency)
        self.duty = _finite("duty", duty)
        if not 0 < self.duty < 1:
            raise IdealError(f"duty = {self.duty:g} is not between 0 and 1")
        self.peak = self.irms / math.sqrt(self.duty)
        self.name = name

    def __call__(self, time):
        phase = np.mod(np.asarray(time, float) * self.frequency, 1.0)
        return np.where(phase < self.duty, self.peak, 0.0)

    def edges(self, start, stop):
        first = math.floor(start * self.frequency) - 1
        last = math.ceil(stop * self.frequency) + 1
        cycles = np.arange(first, last + 1)
        times = np.concatenate((cycles, cycles + self.duty)) / self.frequency
        return np.sort(times[(times > start) & (times < stop)])


class Constant(Waveform):
    name = "dc"

    def __init__(self, irms):
        self.irms = _positive("irms", irms)

    def __call__(self, time):
        return np.full(np.shape(time), self.irms)


class Burst(Waveform):
    """A waveform switched on at start and off at stop, 0 A outside."""

    def __init__(self, waveform, start, stop):
        if not isinstance(waveform, Waveform) or isinstance(waveform, Burst):
            raise IdealError(f"waveform = {waveform!r} is not a steady waveform")
        self.waveform = waveform
        self.start = _finite("start", start)
        self.stop = _finite("stop", stop)
        if self.start < 0:
            raise IdealError(f"start = {self.start:g} s is before 0 s")
        if self.stop <= self.start:
            raise IdealError(f"stop = {self.stop:g} s is not after start = {self.start:g} s")
        self.name = f"{waveform.name} burst"
        self.irms = waveform.irms
        self.period = waveform.period

    def __call__(self, time):
        time = np.asarray(time, float)
        return np.where((time >= self.start) & (time < self.stop), self.waveform(time), 0.0)

    def edges(self, start, stop):
        inner = self.waveform.edges(max(start, self.start), min(stop, self.stop))
        switches = [time for time in (self.start, self.stop) if start < time < stop]
        return np.sort(np.concatenate((inner, switches)))


def sine(irms, frequency):
    return RectifiedSine(irms, frequency)


def pulse(irms, frequency):
    return Pulse(irms, frequency, 0.1, "pulse")


def square(irms, frequency):
    return Pulse(irms, frequency, 0.5, "square")


def dc(irms):
    return Constant(irms)


PERIODIC = {"sine": sine, "pulse": pulse, "square": square}


def named_waveform(name, irms, frequency=None):
    """A waveform by name, sine, pulse, square or dc."""
    if not isinstance(name, str):
        raise IdealError(f"name = {name!r} is not a waveform name")
    if name == "dc":
        if frequency is not None:
            raise IdealError(f"frequency = {frequency!r} is given for a dc input")
        return dc(irms)
    if name not in PERIODIC:
        known = ", ".join([*PERIODIC, "dc"])
        raise IdealError(f"name = {name!r} is no waveform, the waveforms are {known}")
    if frequency is None:
        raise IdealError(f"frequency is missing for the {name} input")
    return PERIODIC[name](irms, frequency)


# simulation

@dataclass
class Trace:
    """Sampled input square and node states in A², with the output in A."""

    time: np.ndarray
    square: np.ndarray
    x1: np.ndarray
    x2: np.ndarray

    @property
    def output(self):
        return np.sqrt(np.maximum(self.x1, 0.0))


def _pieces(waveform, t_end):
    """Piece boundaries from 0 to t_end at the input's edges."""
    # Drop an edge that lies within rounding of the one before it, so that a
    # burst starting on a pulse edge does not leave a piece of a few attoseconds.
    tolerance = 1e-9 * t_end
    bounds = [0.0]
    for edge in waveform.edges(0.0, t_end):
        if edge - bounds[-1] > tolerance and t_end - edge > tolerance:
            bounds.append(float(edge))
    bounds.append(t_end)
    return np.array(bounds)


def _outward(state, derivative, low, high):
    return ((state <= low) & (derivative <= 0)) | ((state >= high) & (derivative >= 0))


def _guard(function):
    """The event function, giving at each time the value it first gave there."""
    # Give back the value first taken at a time, so that brentq keeps the
    # bracket that solve_ivp found from the step's states. brentq evaluates
    # LSODA's interpolant instead, which misses the state at the step's start
    # by some 1e-11 in ln units. That flips the sign of an event resting at
    # zero, such as the release of a fast node at a burst edge. Two times
    # suffice, because brentq evaluates the step's ends first.
    seen = {}

    def event(time, x):
        if time not in seen:
            if len(seen) == 2:
                del seen[next(iter(seen))]
            seen[time] = function(time, x)
        return seen[time]

    return event


def _events(derivative, square, state, held, low, high, threshold):
    """Terminal events of a segment, each with the state index and what it does."""
    events = []

    def add(function, direction, index, kind):
        function = _guard(function)
        function.terminal = True
        function.direction = direction
        events.append((function, index, kind))

    # A held state is let go once its derivative points inward by more than a
    # part in 1e9 of the input period. An event at exactly zero would fire at
    # once on a state that rests at its bound.
    for index in range(state.size):
        if held[index]:
            inward = 1.0 if state[index] <= low[index] else -1.0

            def release(time, x, index=index, inward=inward):
                return inward * derivative(x, square(time))[index] - threshold

            add(release, 1, index, "release")
            continue
        if math.isfinite(low[index]):
            add(lambda time, x, index=index: x[index] - low[index], -1, index, "low")
        if math.isfinite(high[index]):
            add(lambda time, x, index=index: x[index] - high[index], 1, index, "high")
    return events


def _integrate(waveform, t_end, derivative, jacobian, state, low=-math.inf, high=math.inf):
    """Samples of the states from 0 to t_end, each held while it sits at a bound and is driven outward."""
    period = waveform.period or WINDOW
    bounds = _pieces(waveform, t_end)
    grid = np.unique(np.concatenate((np.arange(0.0, t_end, period / POINTS_PER_PERIOD), bounds)))
    states = np.empty((state.size, grid.size))
    low = np.full(state.size, low)
    high = np.full(state.size, high)

    for start, stop in zip(bounds[:-1], bounds[1:]):
        # Evaluate the input just inside the piece, so that a pulse edge at
        # either end takes this piece's level and not the neighbour's.
        margin = 1e-9 * (stop - start)

        def square(time, start=start, stop=stop, margin=margin):
            inside = min(max(time, start + margin), stop - margin)
            return float(waveform(inside)) ** 2 / waveform.irms**2

        state = np.clip(state, low, high)
        held = _outward(state, derivative(state, square(start)), low, high)
        now = start
        for _ in range(SWITCHES):
            # A held state is taken out of the integration rather than given a
            # zero derivative near its bound, which would chatter across it.
            def right_side(time, x, held=held):
                result = derivative(x, square(time))
                result[held] = 0.0
                return result

            def matrix(time, x, held=held):
                result = jacobian(x, square(time))
                result[held] = 0.0
                return result

            events = _events(derivative, square, state, held, low, high, 1e-9 / period)
            # Silence the overflow of a diverging state, because the check
            # below raises and names the time at which it diverged.
            with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
                solution = solve_ivp(
                    right_side,
                    (now, stop),
                    state,
                    method="LSODA",
                    jac=matrix,
                    max_step=period / STEPS_PER_PERIOD,
                    rtol=RTOL,
                    atol=ATOL,
                    dense_output=True,
                    events=[event for event, _, _ in events] or None,
                )
            if not solution.success:
                raise IdealError(
                    f"the solver stopped at {solution.t[-1]:.6g} s of the {waveform.name} input: {solution.message}"
                )
            finite = np.isfinite(solution.y).all(axis=0)
            if not finite.all():
                diverged = solution.t[np.argmin(finite)]
                raise IdealError(f"the node states diverge at {diverged:.6g} s of the {waveform.name} input")
            inside = (grid >= now) & (grid <= solution.t[-1])
            if inside.any():
                states[:, inside] = solution.sol(grid[inside])
            state = solution.y[:, -1].copy()
            if solution.status == 0:
                break

            now = solution.t[-1]
            released = np.zeros(state.size, dtype=bool)
            for (_, index, kind), times in zip(events, solution.t_events):
                if len(times) and kind == "release":
                    released[index] = True
                elif len(times):
                    state[index] = low[index] if kind == "low" else high[index]
            held = _outward(state, derivative(state, square(now)), low, high) & ~released
        else:
            raise IdealError(
                f"a node state switched at its bound more than {SWITCHES} times between {start:.6g} s and {stop:.6g} s"
            )

    return grid, states


def _waveform_and_end(waveform, t_end):
    if not isinstance(waveform, Waveform):
        raise IdealError(f"waveform = {waveform!r} is not a waveform")
    return _positive("t_end", t_end)


def simulate(waveform, t_end, *, omega0=None, q=None, t1=None, t2=None, initial=(0.0, 0.0)):
    """The linear node form from 0 to t_end, at the design's filter unless given."""
    t_end = _waveform_and_end(waveform, t_end)
    t1, t2 = _filter(omega0, q, t1, t2)
    scale = waveform.irms**2
    state = np.array([_finite("initial", value) for value in initial]) / scale
    if state.shape != (2,):
        raise IdealError(f"initial = {initial!r} does not hold two node states")
    matrix = np.array([[-1 / t1, 1 / t1], [-1 / t2, 0.0]])

    def derivative(x, u):
        return np.array([(x[1] - x[0]) / t1, (u - x[0]) / t2])

    time, states = _integrate(waveform, t_end, derivative, lambda x, u: matrix.copy(), state)
    return Trace(time, waveform(time) ** 2, states[0] * scale, states[1] * scale)


def simulate_log(waveform, t_end, initial, *, omega0=None, q=None, t1=None, t2=None, floor=0.0, ceiling=math.inf):
    """The node form in the log domain, each state held at a floor or ceiling current squared.

    floor and ceiling are in A², like the states. A state at its bound whose
    derivative points outward stays there, as a node that has reached a rail.
    """
    t_end = _waveform_and_end(waveform, t_end)
    t1, t2 = _filter(omega0, q, t1, t2)
    floor = _finite("floor", floor)
    if floor < 0:
        raise IdealError(f"floor = {floor:g} A² is negative")
    if isinstance(ceiling, (int, float)) and ceiling == math.inf:
        ceiling = math.inf
    else:
        ceiling = _finite("ceiling", ceiling)
    if ceiling <= floor:
        raise IdealError(f"ceiling = {ceiling:g} A² is not above floor = {floor:g} A²")
    values = np.array([_positive("initial", value) for value in initial])
    if values.shape != (2,):
        raise IdealError(f"initial = {initial!r} does not hold two node states")
    if values.min() < floor or values.max() > ceiling:
        raise IdealError(f"initial = {initial!r} lies outside the floor and ceiling")

    scale = waveform.irms**2
    low = math.log(floor / scale) if floor > 0 else -math.inf
    high = math.log(ceiling / scale)

    def derivative(x, u):
        ratio = np.exp(x[1] - x[0])
        return np.array([(ratio - 1) / t1, (u * np.exp(-x[1]) - 1 / ratio) / t2])

    def jacobian(x, u):
        ratio = np.exp(x[1] - x[0])
        return np.array([
            [-ratio / t1, ratio / t1],
            [-1 / (ratio * t2), (1 / ratio - u * np.exp(-x[1])) / t2],
        ])

    time, states = _integrate(waveform, t_end, derivative, jacobian, np.log(values / scale), low, high)
    x1, x2 = scale * np.exp(np.clip(states, low, high))
    return Trace(time, waveform(time) ** 2, x1, x2)


# figures

def _trace(time, values, name="output"):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise IdealError(f"time holds {time.size} samples, a trace needs at least two")
    if values.shape != time.shape:
        raise IdealError(f"{name} holds {values.size} samples against {time.size} times")
    if not np.all(np.isfinite(time)):
        raise IdealError("time holds a value that is not finite")
    if not np.all(np.isfinite(values)):
        raise IdealError(f"{name} holds a value that is not finite")
    if not np.all(np.diff(time) > 0):
        raise IdealError("time does not rise from sample to sample")
    return time, values


def _segment(time, values, start, stop):
    """The samples from start to stop, with the ends interpolated."""
    start = _finite("start", start)
    stop = _finite("stop", stop)
    if stop <= start:
        raise IdealError(f"start = {start:g} s is not before stop = {stop:g} s")
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise IdealError(f"the trace from {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s to {stop:g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate((ends[:1], values[inside], ends[1:])),
    )


def _mean(time, values):
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def reading(time, output, start, window=WINDOW, stimulus_start=0.0):
    """Mean output over one whole window from start, five windows into the stimulus."""
    time, output = _trace(time, output)
    window = _positive("window", window)
    start = _finite("start", start)
    stimulus_start = _finite("stimulus_start", stimulus_start)
    if start - stimulus_start < (STIMULUS_WINDOWS - 1e-9) * window:
        raise IdealError(
            f"start = {start:g} s is less than {STIMULUS_WINDOWS} windows after the stimulus starts at {stimulus_start:g} s"
        )
    return _mean(*_segment(time, output, start, start + window))


def error_db(value, irms):
    return abs(gain_db(value, irms))


def gain_db(value, irms):
    value = _positive("reading", value)
    irms = _positive("irms", irms)
    return 20 * math.log10(value / irms)


def ripple_pct(time, output, start, window=WINDOW, stimulus_start=0.0):
    """Peak-to-peak output over the reading window, in percent of the reading."""
    mean = reading(time, output, start, window, stimulus_start)
    _, values = _segment(*_trace(time, output), start, start + window)
    return 100 * float(values.max() - values.min()) / mean


def crest_error_db(pulse_reading, sine_reading):
    """A pulse train's reading against a rectified sine's of equal rms."""
    pulse_reading = _positive("pulse_reading", pulse_reading)
    sine_reading = _positive("sine_reading", sine_reading)
    return abs(20 * math.log10(pulse_reading / sine_reading))


def settle_windows(time, output, start, stop, reference, window=WINDOW, band_db=BAND_DB):
    """Last time from start to stop that the output lies outside the band around the reference, in windows after start.

    An output still outside the band at stop gives the whole span, stop - start.
    """
    time, output = _trace(time, output)
    window = _positive("window", window)
    reference = _positive("reference", reference)
    band_db = _positive("band_db", band_db)
    times, values = _segment(time, output, start, stop)
    low = reference * 10 ** (-band_db / 20)
    high = reference * 10 ** (band_db / 20)
    outside = (values < low) | (values > high)

    if outside[-1]:
        return float(times[-1] - times[0]) / window
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    bound = low if values[last] < low else high
    share = (bound - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + share * (times[last + 1] - times[last])
    return float(crossing - times[0]) / window


def envelope(time, output, at, period):
    """Mean output over the one input period that ends at the sample time."""
    time, output = _trace(time, output)
    period = _positive("period", period)
    at = _finite("at", at)
    return _mean(*_segment(time, output, at - period, at))


def band_excursion_db(time, output, start, stop, reference):
    """Largest distance of the output from the reference between start and stop, in dB.

    An output that touches 0 A is infinitely far from any reference.
    """
    time, output = _trace(time, output)
    reference = _positive("reference", reference)
    _, values = _segment(time, output, start, stop)
    if values.min() <= 0:
        return math.inf
    return float(np.abs(20 * np.log10(values / reference)).max())


def current_ratios(trace, start, stop):
    """Ratios of the node form's device currents between start and stop."""
    states = {}
    for name in ("square", "x1", "x2"):
        times, states[name] = _segment(*_trace(trace.time, getattr(trace, name), name), start, stop)
    square, x1, x2 = states["square"], states["x1"], states["x2"]
    for name in ("x1", "x2"):
        if states[name].min() <= 0:
            least = states[name].min()
            raise IdealError(f"{name} falls to {least:g} A² between {start:g} s and {stop:g} s, so it gives no ratio")
    mean1, mean2 = _mean(times, x1), _mean(times, x2)
    return {
        "square_over_x2": float((square / x2).max()),
        "x2_over_x1": float((x2 / x1).max()),
        "x1_over_x2": float((x1 / x2).max()),
        "x1_high": float(x1.max() / mean1),
        "x1_low": float(x1.min() / mean1),
        "x2_high": float(x2.max() / mean2),
        "x2_low": float(x2.min() / mean2),
    }


# benches

def burst_timing(window=WINDOW):
    """Start, stop and end of the burst bench in s."""
    window = _positive("window", window)
    before, length, after = BURST_WINDOWS
    return before * window, (before + length) * window, (before + length + after) * window


def steady(waveform, t_end=None, window=WINDOW, *, omega0=None, q=None, t1=None, t2=None):
    """Reading, error, gain and ripple over the last window up to t_end."""
    window = _positive("window", window)
    least = (STIMULUS_WINDOWS + 1) * window
    t_end = least if t_end is None else _finite("t_end", t_end)
    if t_end < least * (1 - 1e-9):
        raise IdealError(f"t_end = {t_end:g} s is shorter than the {least:g} s that a reading needs")
    trace = simulate(waveform, t_end, omega0=omega0, q=q, t1=t1, t2=t2)
    start = t_end - window
    value = reading(trace.time, trace.output, start, window)
    return {
        "reading": value,
        "error_db": error_db(value, waveform.irms),
        "gain_db": gain_db(value, waveform.irms),
        "ripple_pct": ripple_pct(trace.time, trace.output, start, window),
    }


def crest(irms, frequency, window=WINDOW, *, omega0=None, q=None, t1=None, t2=None):
    """A 10% pulse train read against a rectified sine of equal rms."""
    constants = {"omega0": omega0, "q": q, "t1": t1, "t2": t2}
    pulse_reading = steady(pulse(irms, frequency), window=window, **constants)["reading"]
    sine_reading = steady(sine(irms, frequency), window=window, **constants)["reading"]
    return {
        "pulse_reading": pulse_reading,
        "sine_reading": sine_reading,
        "crest_error_db": crest_error_db(pulse_reading, sine_reading),
    }


def burst(waveform, window=WINDOW, *, omega0=None, q=None, t1=None, t2=None):
    """Settling, envelope and band figures of a burst of a periodic waveform."""
    start, stop, end = burst_timing(window)
    if not isinstance(waveform, Periodic):
        raise IdealError(f"waveform = {waveform!r} is not a periodic waveform")
    trace = simulate(Burst(waveform, start, stop), end, omega0=omega0, q=q, t1=t1, t2=t2)
    time, output = trace.time, trace.output

    own = reading(time, output, stop - window, window, stimulus_start=start)
    figures = {"reading": own, "settle_windows": settle_windows(time, output, start, stop, own, window)}
    for edge, at in (("rising", start), ("falling", stop)):
        values = [envelope(time, output, at + offset * window, waveform.period) for offset in ENVELOPE_WINDOWS]
        curve = [envelope(time, output, at + offset * window, waveform.period) for offset in ENVELOPE_CURVE_WINDOWS]
        figures[edge] = values
        figures[f"{edge}_share"] = [value / own for value in values]
        figures[f"{edge}_curve"] = [value / own for value in curve]
    return {
        **figures,
        "band_excursion_db": band_excursion_db(time, output, stop - window, stop, own),
        "ratios": current_ratios(trace, stop - window, stop),
    }


def startup(waveform, window=WINDOW, *, omega0=None, q=None, t1=None, t2=None):
    """Settling from a filter at zero with the input present from 0 s."""
    window = _positive("window", window)
    t_end = (STIMULUS_WINDOWS + 1) * window
    trace = simulate(waveform, t_end, omega0=omega0, q=q, t1=t1, t2=t2)
    final = reading(trace.time, trace.output, t_end - window, window)
    return {
        "reading": final,
        "settle_windows": settle_windows(trace.time, trace.output, 0.0, t_end, final, window),
    }


# ideal.json

def _label(value):
    for factor, prefix in ((1e3, "k"), (1.0, ""), (1e-9, "n")):
        if value >= factor * 0.999:
            return f"{value / factor:.4g}{prefix}"
    return f"{value:g}"


def _record(bench, waveform, figures):
    words = [bench, waveform.name] if bench == "burst" else [bench]
    name = "_".join([*words, _label(waveform.frequency), _label(waveform.irms)])
    return {
        "name": name,
        "bench": bench,
        "waveform": waveform.name,
        "irms": waveform.irms,
        "frequency": waveform.frequency,
        **figures,
    }


def conditions(window=WINDOW):
    """Every bench condition at the design's ω0 and Q."""
    records = []
    for irms in SINE_LEVELS:
        waveform = sine(irms, READING_FREQUENCY)
        records.append(_record("sine", waveform, steady(waveform, window=window)))
    waveform = sine(RIPPLE_LEVEL, BURST_FREQUENCY)
    records.append(_record("sine", waveform, steady(waveform, window=window)))

    for irms in CREST_LEVELS:
        records.append(_record("pulse", pulse(irms, READING_FREQUENCY), crest(irms, READING_FREQUENCY, window)))
    for irms in CREST_LEVELS:
        waveform = square(irms, READING_FREQUENCY)
        records.append(_record("square", waveform, steady(waveform, window=window)))

    for shape in (sine, pulse):
        for irms in BURST_LEVELS:
            waveform = shape(irms, BURST_FREQUENCY)
            records.append(_record("burst", waveform, burst(waveform, window)))

    waveform = sine(STARTUP_LEVEL, READING_FREQUENCY)
    records.append(_record("startup", waveform, startup(waveform, window)))
    return records


def model(window=WINDOW):
    omega0, q = averaging(window=window)
    t1, t2 = time_constants(omega0, q)
    start, stop, end = burst_timing(window)
    return {
        "omega0": omega0,
        "q": q,
        "t1": t1,
        "t2": t2,
        "window": window,
        "burst": {"start": start, "stop": stop, "end": end},
        "envelope_windows": list(ENVELOPE_WINDOWS),
        "envelope_curve_windows": list(ENVELOPE_CURVE_WINDOWS),
        "conditions": conditions(window),
    }


def _cell(record, key, form="{:.4f}"):
    return form.format(record[key]) if key in record else "-"


def table(result):
    lines = [f"{'condition':24} {'reading/nA':>10} {'error/dB':>9} {'ripple/%':>9} {'crest/dB':>9} {'settle/W':>9}"]
    for record in result["conditions"]:
        value = record.get("reading", record.get("pulse_reading"))
        lines.append(
            f"{record['name']:24} {value * 1e9:10.3f} {_cell(record, 'error_db'):>9} "
            f"{_cell(record, 'ripple_pct', form='{:.3f}'):>9} {_cell(record, 'crest_error_db'):>9} "
            f"{_cell(record, 'settle_windows', form='{:.3f}'):>9}"
        )
    offsets = " ".join(f"{offset:>6g}" for offset in result["envelope_windows"])
    lines += ["", f"{'envelope share':24} {'':7} {offsets}"]
    for record in result["conditions"]:
        for edge in ("rising", "falling"):
            if f"{edge}_share" in record:
                shares = " ".join(f"{share:6.3f}" for share in record[f"{edge}_share"])
                lines.append(f"{record['name']:24} {edge:7} {shares}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("path", help="JSON file to write, for example build/ideal.json")
    args = parser.parse_args(argv)
    try:
        result = model()
    except IdealError as error:
        print(error, file=sys.stderr)
        return 1
    path = pathlib.Path(args.path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=2) + "\n")
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
