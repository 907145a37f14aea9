import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from rastercells import ideal, sizing
from rastercells.averaging import WINDOW

from decks import BENCHES, FIGURE, SCHEMATICS, bench_devices, run_bench, schematics, simulate, typical
from spice import statements

DETECTOR = ("log_square", "lowpass2", "root_exp")
FILTER_DEVICE = "XFILTER drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=7 L=2 m=1"

# A diode of emission coefficient 2 in place of the filter device, its
# current drawn from the drain by a copy of the gate voltage
IDEAL_FILTER_DEVICE = """Ecopy copy 0 gate 0 1
Vdiode copy anode 0
Dfilter anode 0 filter
.model filter D(IS=1e-15 N={n})
Ffilter drain 0 Vdiode 1"""


def on_instance(name, params):
    """An edit that gives one cell instance of a deck its parameters."""
    def edit(body):
        return re.sub(rf"^({name} .*)$", rf"\1 {params}", body, count=1, flags=re.M)
    return edit


def instances(lines):
    return [line.lower().split() for line in lines if line.lower().startswith("x")]


@pytest.mark.parametrize("deck", ["dc_transfer.sp", "exponent.sp", "ripple.sp", "square.sp"])
def test_detector_deck_wires_the_cells_as_the_schematic(deck):
    schematic = [line for line in statements(SCHEMATICS / "rms_detector.spice") if not line.startswith(".")]
    cells = [words for words in instances(statements(BENCHES / deck)) if words[-1] in DETECTOR]

    assert cells == instances(schematic)
    assert len(cells) == 3


# The schematics give mult beside m only because the kit's mismatch terms
# divide by the square root of W·L·mult, and m leaves mult at 1.
@pytest.mark.parametrize("model, library", [
    ("sky130_fd_pr__nfet_g5v0d10v5", "models_fet.spice"),
    ("sky130_fd_pr__pfet_g5v0d10v5", "models_fet.spice"),
    ("sky130_fd_pr__cap_mim_m3_1", "models_capacitors.spice"),
])
def test_kit_scales_its_mismatch_by_mult(model, library):
    lines = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / library).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", model])
    stop = next(index for index, line in enumerate(lines[start:], start) if line.startswith(".ends"))
    body = [line for line in lines[start:stop] if not line.startswith("*")]

    assert "mult=1" in body[0].split()
    assert any("AGAUSS" in line and "mult)" in line for line in body)


# dc bench

@pytest.mark.parametrize("decibels", [0.0, 0.51, -0.51, 3.0])
def test_dc_bench_reads_a_detector_of_known_gain(tmp_path, decibels):
    gain = 10 ** (decibels / 20)
    figures = run_bench(tmp_path, "dc_transfer.sp", "detector_gain.spice", params="idc=100n", edit=on_instance("x3", f"gain={gain}"))

    assert figures["dc_gain_db"] == pytest.approx(decibels, abs=1e-4)
    assert figures["dc_error_db"] == pytest.approx(abs(decibels), abs=1e-4)


def test_dc_bench_supply_matches_a_hand_calculation(tmp_path):
    # 2 uA drawn inside, the output's 1.5 times 100 nA from VDD, and IBIAS
    figures = run_bench(tmp_path, "dc_transfer.sp", "detector_gain.spice", params="idc=100n", edit=on_instance("x3", "gain=1.5 supply=2u"))

    assert figures["supply_ua"] == pytest.approx(2 + 0.15 + typical().ibias * 1e6, rel=1e-4)


def test_dc_bench_prints_a_dead_output(tmp_path):
    figures = run_bench(tmp_path, "dc_transfer.sp", "detector_gain.spice", params="idc=100n", edit=on_instance("x3", "gain=0"))

    assert figures["dc_error_db"] == pytest.approx(160, abs=0.01)


def test_dc_bench_without_the_cells_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no detector\n")
    code, log = simulate(tmp_path, "dc_transfer.sp", [empty], params="idc=100n")

    assert code != 0 or "rror" in log
    assert "dc_error_db = " not in log


def test_dc_bench_without_its_input_level_fails(tmp_path):
    code, log = simulate(tmp_path, "dc_transfer.sp", ["detector_gain.spice"])

    assert code != 0 or "rror" in log
    assert "dc_error_db = " not in log


# exponent bench

def test_exponent_bench_filter_device_follows_the_sizing():
    entry = sizing.load()["lowpass2"]["MU"]
    nets, model, params = bench_devices("exponent.sp")["XFILTER"]
    assert model == f"sky130_fd_pr__{entry['device']}"
    assert params == {"W": entry["w"], "L": entry["l"], "m": entry["fingers"] * entry["units"]}
    assert nets[0] == "drain" and nets[2] == nets[3], "the filter device must have its drain held and its body on its source"
    assert FILTER_DEVICE in (BENCHES / "exponent.sp").read_text()


def test_exponent_bench_divides_ibias_by_the_bias_units():
    text = (BENCHES / "exponent.sp").read_text()
    divisor = re.search(r"^let i0 = @Ibias\[dc\] / (\d+)$", text, re.M)
    assert divisor and int(divisor[1]) == sizing.BIAS_UNITS


@pytest.mark.parametrize("stack, filter_n", [(2.2, 2.0), (2.0, 2.2), (2.1, 2.1)])
def test_exponent_bench_reads_ideal_junctions(tmp_path, stack, filter_n):
    def ideal(body):
        body = on_instance("x1", f"n={stack}")(body)
        return body.replace(FILTER_DEVICE, IDEAL_FILTER_DEVICE.replace("{n}", str(filter_n)))

    figures = run_bench(tmp_path, "exponent.sp", "detector_slopes.spice", edit=ideal)

    assert figures["stack_n"] == pytest.approx(stack, rel=0.003)
    assert figures["filter_n"] == pytest.approx(filter_n, rel=0.003)
    assert figures["exponent"] == pytest.approx(2 * stack / filter_n, rel=0.005)


def test_exponent_of_the_detector_schematic(tmp_path):
    figures = run_bench(tmp_path, "exponent.sp", schematics(*DETECTOR))

    assert 1.98 <= figures["exponent"] <= 2.02


def test_exponent_fails_with_a_filter_device_of_another_length(tmp_path):
    figures = run_bench(tmp_path, "exponent.sp", schematics(*DETECTOR), edit=lambda body: body.replace("W=7 L=2 m=1", "W=7 L=1 m=1"))

    assert figures["exponent"] > 2.02


def test_exponent_fails_with_a_stack_of_another_length(tmp_path):
    # At W = 2 um the exponent barely moves between L = 1 um and 4 um
    # (2.002 and 1.997 at tt), so the case takes L = 0.5 um.
    stack = tmp_path / "log_square.spice"
    stack.write_text((SCHEMATICS / "log_square.spice").read_text().replace("W=2 L=1.5 m=13 mult=13", "W=2 L=0.5 m=13 mult=13"))
    figures = run_bench(tmp_path, "exponent.sp", [stack, *schematics(*DETECTOR[1:])])

    assert figures["exponent"] < 1.98


def test_exponent_fails_with_the_first_stack(tmp_path):
    stack = tmp_path / "log_square.spice"
    stack.write_text((SCHEMATICS / "log_square.spice").read_text().replace("W=2 L=1.5 m=13 mult=13", "W=10 L=1 m=3 mult=3"))
    figures = run_bench(tmp_path, "exponent.sp", [stack, *schematics(*DETECTOR[1:])])

    assert figures["exponent"] < 1.98


def test_exponent_bench_without_the_cells_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no detector\n")
    code, log = simulate(tmp_path, "exponent.sp", [empty])

    assert code != 0 or "rror" in log
    assert "exponent = " not in log


# sine bench
# The stand-ins pass the input straight to the output, so the reading is gain
# times the mean of the rectified sine, 2·√2/π of its rms, and the output
# swings from 0 to gain times the peak.

RECTIFIED_MEAN = 2 * math.sqrt(2) / math.pi
STAND_IN = "detector_stand_in.spice"

# With steps of up to 1 us, the sampled minimum misses the cusp at 0 A by up
# to 4% of the peak at 20 kHz.
RIPPLE_TOLERANCE = 0.05


def test_sine_bench_holds_the_detector():
    detectors = [words for words in instances(statements(BENCHES / "sine.sp")) if words[-1] == "rms_detector"]

    assert detectors == [["xdut", "in", "out", "ibias", "vdd", "vss", "rms_detector"]]


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_sine_bench_matches_a_hand_calculation(tmp_path, gain):
    figures = run_bench(tmp_path, "sine.sp", STAND_IN, instance_params=f"gain={gain} supply=2u", params="irms=100n fin=10k")

    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain * RECTIFIED_MEAN), abs=0.01)
    assert figures["error_db"] == pytest.approx(abs(figures["gain_db"]), abs=1e-5)
    assert figures["ripple_pct"] == pytest.approx(100 * math.sqrt(2) / RECTIFIED_MEAN, rel=RIPPLE_TOLERANCE)
    assert figures["supply_ua"] == pytest.approx(2 + gain * RECTIFIED_MEAN * 0.1 + typical().ibias * 1e6, rel=0.002)


def test_sine_bench_prints_a_dead_output(tmp_path):
    figures = run_bench(tmp_path, "sine.sp", STAND_IN, instance_params="gain=0", params="irms=100n fin=10k")

    assert figures["error_db"] == pytest.approx(160, abs=0.01)


def test_sine_bench_without_its_input_level_fails(tmp_path):
    code, log = simulate(tmp_path, "sine.sp", [STAND_IN], params="fin=10k")

    assert code != 0 or "rror" in log
    assert "error_db = " not in log


def test_sine_bench_without_the_detector_fails(tmp_path):
    code, log = simulate(tmp_path, "sine.sp", ["detector_gain.spice"], params="irms=100n fin=10k")

    assert code != 0 or "rror" in log
    assert "error_db = " not in log


# ripple bench

def test_ripple_bench_matches_a_hand_calculation(tmp_path):
    figures = run_bench(tmp_path, "ripple.sp", "detector_gain.spice", params="irms=100n fin=20k")

    assert figures["ripple_pct"] == pytest.approx(100 * math.sqrt(2) / RECTIFIED_MEAN, rel=RIPPLE_TOLERANCE)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(RECTIFIED_MEAN), abs=0.01)


# square bench
# Through the stand-ins the reading is gain times half the square's peak, and
# the output swings from 0 to twice the reading.

@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_square_bench_matches_a_hand_calculation(tmp_path, gain):
    figures = run_bench(tmp_path, "square.sp", "detector_gain.spice", params="irms=100n fin=10k", edit=on_instance("x3", f"gain={gain}"))

    assert figures["gain_db"] == pytest.approx(20 * math.log10(gain / math.sqrt(2)), abs=0.01)
    assert figures["error_db"] == pytest.approx(abs(figures["gain_db"]), abs=1e-5)
    assert figures["ripple_pct"] == pytest.approx(200, rel=0.005)


def test_square_bench_without_its_input_level_fails(tmp_path):
    code, log = simulate(tmp_path, "square.sp", ["detector_gain.spice"], params="fin=10k")

    assert code != 0 or "rror" in log
    assert "error_db = " not in log


# pulse bench
# At equal rms the pulse edges of 0.1 us add a third of an edge to each
# pulse's charge. Through the stand-in that lifts the pulse reading by 0.03 dB
# at 10 kHz, so crest_db is -9.060 dB and not the -9.088 dB of square pulses.

PULSE_EDGE = 0.1e-6


def pulse_mean(frequency):
    """Mean of the decks' 10% pulse train as a share of its rms."""
    return (0.1 + PULSE_EDGE * frequency / 3) / math.sqrt(0.1)


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_pulse_bench_matches_a_hand_calculation(tmp_path, gain):
    figures = run_bench(tmp_path, "pulse.sp", STAND_IN, instance_params=f"gain={gain}", params="irms=100n fin=10k")
    crest = 20 * math.log10(pulse_mean(10e3) / RECTIFIED_MEAN)

    assert figures["pulse_gain_db"] == pytest.approx(20 * math.log10(gain * pulse_mean(10e3)), abs=0.01)
    assert figures["sine_gain_db"] == pytest.approx(20 * math.log10(gain * RECTIFIED_MEAN), abs=0.01)
    assert figures["crest_db"] == pytest.approx(crest, abs=0.01)
    assert figures["crest_error_db"] == pytest.approx(abs(figures["crest_db"]), abs=1e-5)


@pytest.mark.parametrize("deck, frequency", [("pulse.sp", "10k"), ("burst.sp", "20k")])
def test_pulse_and_burst_benches_without_their_input_level_fail(tmp_path, deck, frequency):
    code, log = simulate(tmp_path, deck, [STAND_IN], params=f"fin={frequency}")

    assert code != 0 or "rror" in log
    assert not FIGURE.findall(log)


@pytest.mark.parametrize("deck, frequency", [("pulse.sp", "10k"), ("burst.sp", "20k")])
def test_pulse_and_burst_benches_without_the_detector_fail(tmp_path, deck, frequency):
    code, log = simulate(tmp_path, deck, ["detector_gain.spice"], params=f"irms=100n fin={frequency}")

    assert code != 0 or "rror" in log
    assert not FIGURE.findall(log)


# burst bench
# burst.sp holds the burst from 1 ms to 2.2 ms and runs to 2.6 ms, as
# ideal.burst_timing gives, and signoff runs it at 20 kHz.

BURST_START, BURST_STOP, BURST_END = ideal.burst_timing()
BURST_LENGTH = ideal.BURST_WINDOWS[1]
BURST_LEVEL = 100e-9
BURST_FREQUENCY = 20e3
BURST_PARAMS = f"irms={BURST_LEVEL:g} fin={BURST_FREQUENCY:g}"
SHAPES = ("sine", "pulse")
OFFSETS = [f"{round(100 * offset):03d}" for offset in ideal.ENVELOPE_WINDOWS]
LOWPASS = "detector_lowpass_stand_in.spice"
RESONANT = "detector_resonant_stand_in.spice"

# The deck takes the last sample outside the band, up to one 1 us step before
# the crossing that the ideal module interpolates.
SETTLE_TOLERANCE = 1.2e-6 / WINDOW
ENVELOPE_TOLERANCE = 1e-3


def lowpass(tau):
    return [1], [tau, 1]


def resonant(omega, quality):
    return [1], [1 / omega**2, 1 / (quality * omega), 1]


def deck_bursts():
    """The sine and pulse bursts as burst.sp drives them, on a grid that holds every pulse corner."""
    step = PULSE_EDGE / 3
    time = np.arange(round(BURST_END / step) + 1) * step
    period = 1 / BURST_FREQUENCY
    on = (time >= BURST_START) & (time < BURST_STOP)
    sine = math.sqrt(2) * BURST_LEVEL * np.abs(np.sin(2 * math.pi * BURST_FREQUENCY * time)) * on
    corners = [0, PULSE_EDGE, 0.1 * period + PULSE_EDGE / 3, 0.1 * period + 4 * PULSE_EDGE / 3, period]
    pulse = BURST_LEVEL / math.sqrt(0.1) * np.interp(np.mod(time - BURST_START, period), corners, [0, 1, 1, 0, 0]) * on
    return time, {"sine": sine, "pulse": pulse}


def burst_output(system, shape):
    """Output of a filter for one of the deck's bursts, with the burst's own reading."""
    time, currents = deck_bursts()
    # The first-order hold is exact for an input that is linear between samples.
    numerator, denominator, _ = signal.cont2discrete(system, time[1] - time[0], method="foh")
    output = signal.lfilter(np.ravel(numerator), denominator, currents[shape])
    return time, output, ideal.reading(time, output, BURST_STOP - WINDOW, stimulus_start=BURST_START)


def burst_figures(system, shape):
    """The deck's settling and envelope figures for a burst through a filter, by the ideal module's definitions."""
    time, output, own = burst_output(system, shape)
    figures = {f"settle_{shape}_windows": ideal.settle_windows(time, output, BURST_START, BURST_STOP, own)}
    for offset, label in zip(ideal.ENVELOPE_WINDOWS, OFFSETS):
        for edge, at in (("rise", BURST_START), ("fall", BURST_STOP)):
            figures[f"{shape}_{edge}_{label}"] = ideal.envelope(time, output, at + offset * WINDOW, 1 / BURST_FREQUENCY) / own
    return figures


def last_excursion(system, shape):
    """The side of the band on which a burst's output last lies outside it."""
    time, output, own = burst_output(system, shape)
    band = 10 ** (ideal.BAND_DB / 20)
    during = (time >= BURST_START) & (time <= BURST_STOP)
    outside = np.flatnonzero(during & ((output > own * band) | (output < own / band)))
    return "high" if output[outside[-1]] > own else "low"


def assert_burst_figures(figures, expected):
    for name, value in expected.items():
        tolerance = SETTLE_TOLERANCE if name.startswith("settle") else ENVELOPE_TOLERANCE
        assert figures[name] == pytest.approx(value, abs=tolerance), name


# The sine touches 0 A every half period, so the straight output never stays
# in the band. The first envelope period at 20 kHz ends 0.25 windows after the
# start, so every rising share is 1 and every falling one 0.

def test_burst_bench_on_the_straight_stand_in(tmp_path):
    figures = run_bench(tmp_path, "burst.sp", STAND_IN, params=BURST_PARAMS)

    assert figures["sine_burst_gain_db"] == pytest.approx(20 * math.log10(RECTIFIED_MEAN), abs=0.01)
    assert figures["pulse_burst_gain_db"] == pytest.approx(20 * math.log10(pulse_mean(BURST_FREQUENCY)), abs=0.01)
    for shape in SHAPES:
        assert figures[f"settle_{shape}_windows"] == pytest.approx(BURST_LENGTH, abs=1e-4)
        for offset in OFFSETS:
            assert figures[f"{shape}_rise_{offset}"] == pytest.approx(1, abs=ENVELOPE_TOLERANCE)
            assert figures[f"{shape}_fall_{offset}"] == pytest.approx(0, abs=ENVELOPE_TOLERANCE)


def test_burst_bench_prints_a_dead_output(tmp_path):
    figures = run_bench(tmp_path, "burst.sp", STAND_IN, instance_params="gain=0", params=BURST_PARAMS)

    for shape in SHAPES:
        assert figures[f"{shape}_burst_gain_db"] == pytest.approx(-160, abs=0.01)
        assert figures[f"settle_{shape}_windows"] == pytest.approx(BURST_LENGTH, abs=1e-4)
        assert figures[f"{shape}_rise_150"] == 0


def test_burst_tolerances_tell_a_doubled_time_constant_and_swapped_edges():
    nominal = burst_figures(lowpass(40e-6), "sine")
    doubled = burst_figures(lowpass(80e-6), "sine")

    assert doubled["settle_sine_windows"] - nominal["settle_sine_windows"] > SETTLE_TOLERANCE
    assert nominal["sine_rise_025"] - doubled["sine_rise_025"] > ENVELOPE_TOLERANCE
    for offset in OFFSETS:
        assert abs(nominal[f"sine_rise_{offset}"] - nominal[f"sine_fall_{offset}"]) > ENVELOPE_TOLERANCE


# At 40 us the pulse burst's ripple stays outside the band, and at 300 us both
# bursts settle.

@pytest.mark.parametrize("tau", [40e-6, 300e-6])
def test_burst_bench_matches_a_first_order_lowpass(tmp_path, tau):
    figures = run_bench(tmp_path, "burst.sp", LOWPASS, instance_params=f"tau={tau:g}", params=BURST_PARAMS)

    for shape in SHAPES:
        assert_burst_figures(figures, burst_figures(lowpass(tau), shape))


@pytest.mark.parametrize("frequency, quality, sides", [
    (2e3, 1.5, {"sine": "high", "pulse": "low"}),
    (3e3, 2.0, {"sine": "low", "pulse": "high"}),
])
def test_burst_bench_matches_a_ringing_lowpass(tmp_path, frequency, quality, sides):
    system = resonant(2 * math.pi * frequency, quality)
    figures = run_bench(tmp_path, "burst.sp", RESONANT, instance_params=f"omega={2 * math.pi * frequency:.8g} quality={quality}", params=BURST_PARAMS)

    for shape in SHAPES:
        assert last_excursion(system, shape) == sides[shape]
        assert_burst_figures(figures, burst_figures(system, shape))


# Through a lowpass of about 200 us the pulse burst's output decays through
# each period and ends the burst at its lowest. At 180 us it ends 0.1 dB
# outside the band, and at 220 us it ends 0.1 dB inside and settles in 4.25
# windows.

@pytest.mark.parametrize("tau, outside", [(180e-6, True), (220e-6, False)])
def test_burst_bench_settling_just_past_the_band(tmp_path, tau, outside):
    time, output, own = burst_output(lowpass(tau), "pulse")
    margin = abs(20 * math.log10(np.interp(BURST_STOP, time, output) / own)) - ideal.BAND_DB
    figures = run_bench(tmp_path, "burst.sp", LOWPASS, instance_params=f"tau={tau:g}", params=BURST_PARAMS)

    assert 0.05 < (margin if outside else -margin) < 0.2
    if outside:
        assert figures["settle_pulse_windows"] == pytest.approx(BURST_LENGTH, abs=1e-4)
    else:
        settle = burst_figures(lowpass(tau), "pulse")["settle_pulse_windows"]
        assert figures["settle_pulse_windows"] == pytest.approx(settle, abs=SETTLE_TOLERANCE)
        assert settle < BURST_LENGTH - 1
