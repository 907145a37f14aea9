import json
import math

import numpy as np
import pytest
from scipy.linalg import expm

from rastercells import ideal
from rastercells.averaging import WINDOW, averaging

OMEGA0, Q = averaging()
LOW = 10 ** (-1 / 20)
HIGH = 10 ** (1 / 20)


def sample(trace, name, time):
    index = np.argmin(np.abs(trace.time - time))
    assert trace.time[index] == pytest.approx(time, rel=1e-12)
    return getattr(trace, name)[index]


# filter

def test_time_constants():
    # X1/U = 1 / (T1·T2·s² + T2·s + 1), so T1·T2 = 1/ω0² and T2 = 1/(Q·ω0).
    t1, t2 = ideal.time_constants(OMEGA0, Q)
    assert t1 * t2 == pytest.approx(1 / OMEGA0**2, rel=1e-12)
    assert t2 == pytest.approx(1 / (Q * OMEGA0), rel=1e-12)
    assert t1 / t2 == pytest.approx(Q**2, rel=1e-12)
    t1, t2 = ideal.time_constants(OMEGA0, 0.5774)
    assert t2 / t1 == pytest.approx(3.0, abs=0.005)
    assert t2 == pytest.approx(100e-6, rel=1e-3)


def test_node_equations_by_hand():
    # From X1 = 2·U² and X2 = U², the states follow exp(A·t) towards U² at
    # both nodes, with A the matrix of T1·dX1/dt = X2 − X1 and T2·dX2/dt = U − X1.
    irms = 100e-9
    t1, t2 = ideal.time_constants(OMEGA0, Q)
    trace = ideal.simulate(ideal.dc(irms), 50e-6, initial=(2 * irms**2, irms**2))
    matrix = np.array([[-1 / t1, 1 / t1], [-1 / t2, 0.0]])
    for time in (5e-6, 20e-6, 50e-6):
        expected = irms**2 * (1 + expm(matrix * time) @ np.array([1.0, 0.0]))
        assert sample(trace, "x1", time) == pytest.approx(expected[0], rel=1e-6)
        assert sample(trace, "x2", time) == pytest.approx(expected[1], rel=1e-6)


def test_dc_reading_equals_input():
    assert ideal.steady(ideal.dc(100e-9))["reading"] == pytest.approx(100e-9, rel=1e-4)


def test_step_response_is_second_order():
    at = 100e-6
    irms = 100e-9
    trace = ideal.simulate(ideal.dc(irms), at)
    assert trace.time[-1] == at

    damping = 1 / (2 * Q)
    ringing = OMEGA0 * math.sqrt(1 - damping**2)
    expected = 1 - math.exp(-damping * OMEGA0 * at) * (
        math.cos(ringing * at) + damping / math.sqrt(1 - damping**2) * math.sin(ringing * at)
    )
    assert trace.x1[-1] / irms**2 == pytest.approx(expected, rel=1e-4)


def test_time_constants_given_directly():
    t1, t2 = ideal.time_constants(OMEGA0, Q)
    waveform = ideal.sine(30e-9, 20e3)
    given = ideal.simulate(waveform, WINDOW, t1=t1, t2=t2)
    design = ideal.simulate(waveform, WINDOW)
    np.testing.assert_allclose(given.x1, design.x1, rtol=1e-9, atol=1e-24)


def test_opened_capacitor_is_stiff_but_runs():
    t1, t2 = ideal.time_constants(OMEGA0, Q)
    waveform = ideal.pulse(100e-9, 20e3)
    trace = ideal.simulate(waveform, 2 * WINDOW, t1=waveform.period / 1000, t2=t2)
    assert np.all(np.isfinite(trace.x1))
    assert trace.x1[-1] / trace.x2[-1] == pytest.approx(1, abs=0.01)


# log-domain form

def test_log_form_matches_linear_form():
    irms = 30e-9
    initial = (0.5 * irms**2, 2 * irms**2)
    waveform = ideal.sine(irms, 20e3)
    linear = ideal.simulate(waveform, 3 * WINDOW, initial=initial)
    logarithmic = ideal.simulate_log(waveform, 3 * WINDOW, initial)
    np.testing.assert_array_equal(linear.time, logarithmic.time)
    np.testing.assert_allclose(logarithmic.x1, linear.x1, rtol=1e-5)
    np.testing.assert_allclose(logarithmic.x2, linear.x2, rtol=1e-5)


def test_floor_holds_states_up_and_lets_them_go():
    irms = 100e-9
    floor = 1e-3 * irms**2
    waveform = ideal.pulse(irms, 1e3)
    linear = ideal.simulate(waveform, 2e-3, initial=(irms**2, irms**2))
    held = ideal.simulate_log(waveform, 2e-3, (irms**2, irms**2), floor=floor)
    fresh = ideal.simulate(waveform, 0.1e-3, initial=(floor, floor))

    assert sample(linear, "x1", 1e-3) < floor / 10
    assert min(held.x1.min(), held.x2.min()) >= floor
    assert sample(held, "x2", 1e-3) == pytest.approx(floor, rel=1e-12)
    assert sample(held, "x1", 1e-3) == pytest.approx(floor, rel=1e-6)
    before = held.time <= 0.2e-3
    np.testing.assert_allclose(held.x1[before], linear.x1[before], rtol=1e-5)

    # The second pulse starts from the floor.
    assert sample(held, "x1", 1.1e-3) == pytest.approx(fresh.x1[-1], rel=1e-5)
    assert sample(held, "x2", 1.1e-3) == pytest.approx(fresh.x2[-1], rel=1e-5)


def test_ceiling_holds_states_down_and_lets_them_go():
    irms = 100e-9
    ceiling = 2 * irms**2
    waveform = ideal.pulse(irms, 1e3)
    trace = ideal.simulate_log(waveform, 1e-3, (0.1 * irms**2, 0.1 * irms**2), floor=1e-6 * irms**2, ceiling=ceiling)
    free = ideal.simulate(waveform, 1e-3, initial=(0.1 * irms**2, 0.1 * irms**2))

    assert free.x2.max() > 2 * ceiling
    assert max(trace.x1.max(), trace.x2.max()) == pytest.approx(ceiling, rel=1e-12)
    assert sample(trace, "x2", 0.1e-3) == pytest.approx(ceiling, rel=1e-12)
    assert trace.x2[-1] < ceiling / 100


def test_log_form_runs_with_an_opened_capacitor():
    # With T2 opened the pair is fast and lightly damped, and the log form
    # swings between its floor and ceiling.
    irms = 100e-9
    floor, ceiling = 1e-4 * irms**2, 100 * irms**2
    t1, _ = ideal.time_constants(OMEGA0, Q)
    waveform = ideal.sine(irms, 20e3)
    trace = ideal.simulate_log(waveform, 2 * WINDOW, (floor, floor), t1=t1, t2=waveform.period / 1000, floor=floor, ceiling=ceiling)
    assert trace.x2.min() == pytest.approx(floor, rel=1e-12)
    assert trace.x2.max() == pytest.approx(ceiling, rel=1e-12)
    assert floor <= trace.x1.min() and trace.x1.max() <= ceiling


def test_log_form_releases_a_fast_node_at_a_burst_edge():
    # Both states rest at the floor when the burst starts, and node 1 is fast,
    # as with C1 opened. The release of node 1 lies within rounding of the
    # burst edge.
    irms = 100e-9
    floor, ceiling = 1e-4 * irms**2, 1e3 * irms**2
    _, t2 = ideal.time_constants(OMEGA0, Q)
    t1 = t2 / 300
    start, _, _ = ideal.burst_timing()
    burst = ideal.Burst(ideal.pulse(irms, 20e3), start, start + WINDOW)
    held = ideal.simulate_log(burst, start + WINDOW, (floor, floor), t1=t1, t2=t2, floor=floor, ceiling=ceiling)
    free = ideal.simulate(ideal.pulse(irms, 20e3), WINDOW, t1=t1, t2=t2, initial=(floor, floor))

    before = held.time < start
    np.testing.assert_allclose(held.x1[before], floor, rtol=1e-12)
    np.testing.assert_allclose(held.x2[before], floor, rtol=1e-12)
    assert held.x1[-1] == pytest.approx(free.x1[-1], rel=1e-5)
    assert held.x2[-1] == pytest.approx(free.x2[-1], rel=1e-5)


def test_guarded_event_keeps_its_first_value_at_a_time():
    values = iter([-1.0, 2.0, 3.0, 4.0])
    event = ideal._guard(lambda time, x: next(values))
    assert event(0.0, None) == -1.0
    assert event(1.0, None) == 2.0
    assert event(0.0, None) == -1.0
    assert event(1.0, None) == 2.0
    assert event(0.5, None) == 3.0


def test_opened_node_two_rings_but_stays_finite():
    t1, _ = ideal.time_constants(OMEGA0, Q)
    trace = ideal.simulate(ideal.sine(100e-9, 20e3), WINDOW, t1=t1, t2=50e-9)
    assert np.all(np.isfinite(trace.x1)) and np.all(np.isfinite(trace.x2))
    assert trace.x2.min() < 0


def test_diverging_state_raises():
    # The node form is stable for any positive T1 and T2, so the thesis' form,
    # T2·dX2/dt = U − 2·X1 + X2, stands in with T2 far below T1.
    t1, _ = ideal.time_constants(OMEGA0, Q)
    matrix = np.array([[-1 / t1, 1 / t1], [-2 / 50e-9, 1 / 50e-9]])
    with pytest.raises(ideal.IdealError, match="diverge"):
        ideal._integrate(ideal.sine(100e-9, 20e3), WINDOW, lambda x, u: matrix @ x, lambda x, u: matrix.copy(), np.ones(2))


# inputs

def test_waveforms():
    time = np.linspace(0, 1e-3, 100001)
    for name in ("sine", "pulse", "square"):
        current = ideal.named_waveform(name, 300e-9, 10e3)(time)
        assert math.sqrt(np.trapezoid(current**2, time) / time[-1]) == pytest.approx(300e-9, rel=1e-3)
    assert ideal.pulse(300e-9, 10e3).peak == pytest.approx(948.7e-9, abs=0.1e-9)
    assert ideal.pulse(300e-9, 10e3)([0.0, 9.9e-6, 10.1e-6]).tolist() == pytest.approx([948.7e-9, 948.7e-9, 0.0], abs=0.1e-9)


def test_burst_edges():
    waveform = ideal.Burst(ideal.pulse(100e-9, 20e3), 1e-3, 1.1e-3)
    np.testing.assert_allclose(waveform.edges(0.0, 2e-3), [1e-3, 1.005e-3, 1.05e-3, 1.055e-3, 1.1e-3], rtol=1e-12)
    assert waveform([0.999e-3, 1.001e-3, 1.1e-3]).tolist() == pytest.approx([0.0, 316.2e-9, 0.0], abs=0.1e-9)


# figures on made-up traces

def test_settle_windows_outside_at_the_end_gives_the_burst_length():
    time = np.linspace(0, 6 * WINDOW, 601)
    output = 1 + 0.2 * np.cos(2 * math.pi * time / 50e-6)
    assert output[-1] == pytest.approx(1.2)
    assert ideal.settle_windows(time, output, 0.0, 6 * WINDOW, 1.0) == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("last, bound", [(10 ** (-0.999 / 20), LOW), (10 ** (0.999 / 20), HIGH)])
def test_settle_windows_just_inside_at_the_end(last, bound):
    time = np.array([0.0, 100e-6, 200e-6, 300e-6])
    before = 0.88 if bound == LOW else 1.2
    output = np.array([0.0, 0.5, before, last])
    crossing = 200e-6 + (bound - before) / (last - before) * 100e-6
    assert ideal.settle_windows(time, output, 0.0, 300e-6, 1.0) == pytest.approx(crossing / WINDOW, rel=1e-12)
    assert crossing / WINDOW < 1.5


@pytest.mark.parametrize("last", [10 ** (-1.001 / 20), 10 ** (1.001 / 20)])
def test_settle_windows_just_outside_at_the_end(last):
    time = np.array([0.0, 100e-6, 200e-6, 300e-6])
    output = np.array([0.0, 0.5, 1.0, last])
    assert ideal.settle_windows(time, output, 0.0, 300e-6, 1.0) == pytest.approx(1.5, rel=1e-12)


def test_settle_windows_takes_the_last_excursion():
    time = np.array([0.0, 100e-6, 200e-6, 300e-6, 400e-6])
    assert ideal.settle_windows(time, [0.0, 1.0, 1.5, 1.0, 1.0], 0.0, 400e-6, 1.0) > 1.0
    assert ideal.settle_windows(time, [1.5, 1.0, 0.0, 1.0, 1.0], 0.0, 400e-6, 1.0) > 1.0
    assert ideal.settle_windows(time, [1.0, 1.0, 1.0, 1.0, 1.0], 0.0, 400e-6, 1.0) == 0.0


def test_envelope_is_the_mean_over_one_period():
    time = np.array([0.0, 10e-6, 20e-6, 30e-6])
    output = np.array([0.0, 1.0, 3.0, 3.0])
    # from 5 us to 25 us, (0.5 + 1) / 2 * 5 + (1 + 3) / 2 * 10 + 3 * 5 = 38.75 over 20
    assert ideal.envelope(time, output, 25e-6, 20e-6) == pytest.approx(1.9375, rel=1e-12)


def test_reading_and_ripple():
    time = np.linspace(0, 6 * WINDOW, 6001)
    output = 2.0 + 0.1 * np.sin(2 * math.pi * time / 20e-6)
    assert ideal.reading(time, output, 5 * WINDOW) == pytest.approx(2.0, rel=1e-9)
    assert ideal.ripple_pct(time, output, 5 * WINDOW) == pytest.approx(10.0, rel=1e-3)
    assert ideal.error_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert ideal.gain_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-4)
    assert ideal.crest_error_db(1.0, 0.5) == ideal.crest_error_db(0.5, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_band_excursion_takes_the_larger_side():
    time = np.array([0.0, 100e-6, 200e-6])
    dip = ideal.band_excursion_db(time, [1.0, 10 ** (-0.5 / 20), 10 ** (0.2 / 20)], 0.0, 200e-6, 1.0)
    peak = ideal.band_excursion_db(time, [1.0, 10 ** (-0.2 / 20), 10 ** (0.5 / 20)], 0.0, 200e-6, 1.0)
    assert dip == pytest.approx(0.5, rel=1e-12)
    assert peak == pytest.approx(0.5, rel=1e-12)


def test_current_ratios_take_the_largest_and_smallest():
    time = np.array([0.0, 1.0, 2.0])
    trace = ideal.Trace(time, np.array([0.0, 3.0, 0.0]), np.array([1.0, 2.0, 3.0]), np.array([2.0, 2.0, 1.0]))
    ratios = ideal.current_ratios(trace, 0.0, 2.0)
    assert ratios["square_over_x2"] == 1.5
    assert ratios["x2_over_x1"] == 2.0
    assert ratios["x1_over_x2"] == 3.0
    assert ratios["x1_high"] == 1.5
    assert ratios["x1_low"] == 0.5
    assert ratios["x2_high"] == pytest.approx(2 / 1.75)
    assert ratios["x2_low"] == pytest.approx(1 / 1.75)


# envelope against ω0 and against a swapped rise and fall

@pytest.fixture(scope="module")
def nominal_burst():
    return ideal.burst(ideal.sine(100e-9, 20e3))


def test_factor_of_two_in_omega0_moves_the_rising_envelope(nominal_burst):
    # The share at 0.25 windows is 0.249 at ω0, 0.427 at 2 ω0 and 0.135 at ω0 / 2.
    nominal = nominal_burst["rising_share"][0]
    faster = ideal.burst(ideal.sine(100e-9, 20e3), omega0=2 * OMEGA0)["rising_share"][0]
    slower = ideal.burst(ideal.sine(100e-9, 20e3), omega0=OMEGA0 / 2)["rising_share"][0]
    assert nominal == pytest.approx(0.249, abs=0.002)
    assert faster - nominal > 0.1
    assert nominal - slower > 0.1


def test_envelope_curve_runs_through_the_samples(nominal_burst):
    curve_windows = list(ideal.ENVELOPE_CURVE_WINDOWS)
    assert curve_windows[0] == 0.0
    assert curve_windows[-1] == ideal.BURST_WINDOWS[2]
    assert np.allclose(np.diff(curve_windows), 0.01)
    for edge in ("rising", "falling"):
        curve = nominal_burst[f"{edge}_curve"]
        assert len(curve) == len(curve_windows)
        for offset, share in zip(ideal.ENVELOPE_WINDOWS, nominal_burst[f"{edge}_share"]):
            assert curve[curve_windows.index(offset)] == pytest.approx(share, rel=1e-12)
    assert nominal_burst["rising_curve"][0] == pytest.approx(0.0, abs=1e-9)
    assert nominal_burst["falling_curve"][0] == pytest.approx(1.0, abs=1e-3)
    assert nominal_burst["rising_curve"][-1] == pytest.approx(1.0, abs=0.005)
    assert nominal_burst["falling_curve"][-1] == pytest.approx(0.0, abs=0.005)


def test_swapped_rise_and_fall_does_not_match(nominal_burst):
    rising = np.array(nominal_burst["rising_share"])
    falling = np.array(nominal_burst["falling_share"])
    assert np.abs(rising - falling).max() > 0.5
    assert nominal_burst["settle_windows"] < 1.5


# bad inputs

@pytest.mark.parametrize("call, argument", [
    (lambda: ideal.sine(-10e-9, 10e3), "irms"),
    (lambda: ideal.sine(0.0, 10e3), "irms"),
    (lambda: ideal.pulse(10e-9, 0.0), "frequency"),
    (lambda: ideal.square(10e-9, -10e3), "frequency"),
    (lambda: ideal.steady(ideal.dc(10e-9), window=0.0), "window"),
    (lambda: ideal.burst(ideal.sine(10e-9, 20e3), window=-WINDOW), "window"),
    (lambda: ideal.named_waveform("triangle", 10e-9, 10e3), "name"),
    (lambda: ideal.named_waveform("sine", 10e-9), "frequency"),
    (lambda: ideal.named_waveform("dc", 10e-9, 10e3), "frequency"),
    (lambda: ideal.simulate(ideal.dc(10e-9), WINDOW, initial=(0.0, 0.0, 0.0)), "initial"),
    (lambda: ideal.simulate(ideal.dc(10e-9), WINDOW, omega0=OMEGA0, t1=1e-5, t2=1e-4), "omega0"),
    (lambda: ideal.simulate("sine", WINDOW), "waveform"),
    (lambda: ideal.steady(ideal.sine(10e-9, 10e3), t_end=5.99 * WINDOW), "t_end"),
    (lambda: ideal.simulate(ideal.sine(10e-9, 10e3), -1e-3), "t_end"),
    (lambda: ideal.sine(math.nan, 10e3), "irms"),
    (lambda: ideal.pulse(10e-9, math.inf), "frequency"),
    (lambda: ideal.time_constants(math.nan, Q), "omega0"),
    (lambda: ideal.time_constants(OMEGA0, -Q), "q"),
    (lambda: ideal.simulate(ideal.dc(10e-9), WINDOW, t1=1e-5), "t2"),
    (lambda: ideal.simulate_log(ideal.dc(10e-9), WINDOW, (1e-16, 1e-16), ceiling=math.nan), "ceiling"),
    (lambda: ideal.simulate_log(ideal.dc(10e-9), WINDOW, (0.0, 1e-16)), "initial"),
    (lambda: ideal.Burst(ideal.dc(10e-9), 1e-3, 1e-3), "stop"),
    (lambda: ideal.reading([0.0, 1.0], [1.0, 1.0], 0.99 * 5 * WINDOW), "start"),
    (lambda: ideal.reading([0.0, 1.0], [1.0, 1.0, 1.0], 5 * WINDOW), "output"),
    (lambda: ideal.reading([0.0, 1.0, 0.5], [1.0, 1.0, 1.0], 5 * WINDOW), "time"),
    (lambda: ideal.reading([0.0, 1.0], [1.0, math.nan], 5 * WINDOW), "output"),
    (lambda: ideal.reading([0.0, 1.1e-3], [1.0, 1.0], 5 * WINDOW), "does not cover"),
    (lambda: ideal.envelope([0.0, 1.0], [1.0, 1.0], 0.5, 0.0), "period"),
])
def test_bad_input_raises(call, argument):
    with pytest.raises(ideal.IdealError, match=argument):
        call()


def test_reading_at_exactly_five_windows_and_six_window_end():
    time = np.linspace(0, 6 * WINDOW, 61)
    assert ideal.reading(time, np.ones_like(time), 5 * WINDOW) == pytest.approx(1.0)
    assert ideal.steady(ideal.dc(10e-9), t_end=6 * WINDOW)["reading"] == pytest.approx(10e-9, rel=1e-4)


# ideal.json

NAMES = {
    "sine_10k_10n", "sine_10k_30n", "sine_10k_100n", "sine_10k_300n", "sine_20k_100n",
    "pulse_10k_30n", "pulse_10k_300n", "square_10k_30n", "square_10k_300n",
    "burst_sine_20k_10n", "burst_sine_20k_300n", "burst_pulse_20k_10n", "burst_pulse_20k_300n",
    "startup_10k_100n",
}


def numbers(value):
    if isinstance(value, dict):
        return [number for item in value.values() for number in numbers(item)]
    if isinstance(value, list):
        return [number for item in value for number in numbers(item)]
    return [value] if isinstance(value, (int, float)) else []


def test_writer(tmp_path, capsys):
    path = tmp_path / "build" / "ideal.json"
    assert ideal.main([str(path)]) == 0
    result = json.loads(path.read_text())
    assert "sine_10k_100n" in capsys.readouterr().out

    assert result["omega0"] == pytest.approx(17320.5, abs=0.1)
    assert result["q"] == pytest.approx(0.57735, abs=1e-5)
    assert result["t1"] * result["t2"] == pytest.approx(1 / result["omega0"] ** 2)
    assert result["window"] == WINDOW
    assert result["burst"] == pytest.approx({"start": 5 * WINDOW, "stop": 11 * WINDOW, "end": 13 * WINDOW})
    assert result["envelope_curve_windows"] == list(ideal.ENVELOPE_CURVE_WINDOWS)

    records = {record["name"]: record for record in result["conditions"]}
    assert set(records) == NAMES
    assert len(result["conditions"]) == len(NAMES)
    assert all(math.isfinite(number) for number in numbers(result))

    for name in NAMES:
        record = records[name]
        figures = {
            "sine": ["reading", "error_db", "gain_db", "ripple_pct"],
            "pulse": ["pulse_reading", "sine_reading", "crest_error_db"],
            "square": ["reading", "error_db"],
            "burst": [
                "reading", "settle_windows", "rising", "rising_share", "rising_curve", "falling", "falling_share", "falling_curve",
                "band_excursion_db", "ratios",
            ],
            "startup": ["reading", "settle_windows"],
        }[record["bench"]]
        assert set(figures) <= set(record), name
    for irms in ("10n", "30n", "100n", "300n"):
        assert records[f"sine_10k_{irms}"]["error_db"] < 0.1
