import math

import numpy as np
import pytest

from rastercells import capacitor_study as study
from rastercells import ideal, sizing

CAPACITORS = {"c1": 3.705e-12, "c2": 11.116e-12}
MAXIMA = {"ripple": 2.0, "settling_sine": 1.5, "settling_pulse": 1.5}
DESIGN = ideal.time_constants(*sizing.averaging())


def made_up(omega0_share=1.0, ripple_pct=0.5, settling=0.7, rail=False, **rows):
    """A case with every figure inside its limit unless given."""
    case = {"t1": DESIGN[0], "t2": DESIGN[1], "omega0_share": omega0_share, "ripple_pct": ripple_pct, "rail": rail}
    for kind in ("sine", "pulse"):
        for level in ideal.BURST_LEVELS:
            key = f"{kind}_{level * 1e9:g}n"
            case[key] = {"settle_windows": rows.get(key, settling), "gain_db": 0.0}
    return case


# time constants

@pytest.mark.parametrize("opened, node", [("C1", 0), ("C2", 1)])
def test_opening_scales_only_its_own_node(opened, node):
    wiring = {"S1": 50e-15, "S2": 80e-15}
    opened_constants = study.time_constants(opened, CAPACITORS, wiring=wiring)
    kept = wiring[f"S{node + 1}"] / CAPACITORS[opened.lower()]
    assert opened_constants[node] == pytest.approx(DESIGN[node] * kept, rel=1e-12)
    assert opened_constants[1 - node] == DESIGN[1 - node]


@pytest.mark.parametrize("wiring", [{"S1": 50e-15}, 50e-15, {"S1": 50e-15, "S2": "wide"}])
def test_missing_or_garbled_wiring_fails(wiring):
    with pytest.raises(study.StudyError):
        study.time_constants("C2", CAPACITORS, wiring=wiring)


def test_nothing_opened_is_the_design():
    assert study.time_constants(None, CAPACITORS) == DESIGN


@pytest.mark.parametrize("opened, capacitors, message", [
    ("C3", CAPACITORS, "C1 or C2"),
    ("c1", CAPACITORS, "C1 or C2"),
    ("C1", {"c2": 11e-12}, "no c1"),
    ("C2", {"c1": 3.7e-12, "c2": "11p"}, "c2"),
    ("C2", {"c1": 3.7e-12, "c2": math.nan}, "c2"),
    ("C1", {"c1": 40e-15, "c2": 11e-12}, "does not exceed"),
    ("C1", {"c1": -3.7e-12, "c2": 11e-12}, "does not exceed"),
])
def test_bad_opening_raises(opened, capacitors, message):
    with pytest.raises(study.StudyError, match=message):
        study.time_constants(opened, capacitors)


# ω0 from the rise time

def test_omega0_share_of_the_design_is_one():
    assert study.omega0_share(*DESIGN) == pytest.approx(1.0, abs=1e-9)


def test_halving_both_time_constants_doubles_omega0():
    # ω0 goes as 1 / sqrt(T1 T2) and Q keeps its value, so the rise halves.
    t1, t2 = DESIGN
    assert study.omega0_share(t1 / 2, t2 / 2) == pytest.approx(2.0, rel=0.01)


# verdicts

@pytest.mark.parametrize("share, broken", [(1.101, True), (1.099, False), (0.899, True), (0.901, False)])
def test_omega0_row_above_and_below(share, broken):
    assert ("lowpass2 ω0" in study.verdicts(made_up(omega0_share=share), MAXIMA)) is broken


@pytest.mark.parametrize("ripple, broken", [(2.001, True), (1.999, False)])
def test_ripple_row(ripple, broken):
    assert study.verdicts(made_up(ripple_pct=ripple), MAXIMA) == (["ripple"] if broken else [])


@pytest.mark.parametrize("kind", ["sine", "pulse"])
@pytest.mark.parametrize("low, high, broken", [(1.501, 1.499, True), (1.499, 1.501, True), (1.499, 1.2, False), (1.2, 1.499, False)])
def test_settling_rows_take_the_worse_level(kind, low, high, broken):
    small, large = (f"{kind}_{level * 1e9:g}n" for level in ideal.BURST_LEVELS)
    verdict = study.verdicts(made_up(**{small: low, large: high}), MAXIMA)
    assert verdict == ([f"settling_{kind}"] if broken else [])


@pytest.mark.parametrize("case, message", [
    ({key: value for key, value in made_up().items() if key != "ripple_pct"}, "no ripple_pct"),
    ({**made_up(), "sine_10n": {"gain_db": 0.0}}, "sine_10n.settle_windows"),
    (made_up(omega0_share=math.nan), "omega0_share"),
    (made_up(ripple_pct="0.5"), "ripple_pct"),
    (made_up(settling=None), "settle_windows"),
])
def test_garbled_case_raises(case, message):
    with pytest.raises(study.StudyError, match=message):
        study.verdicts(case, MAXIMA)


def test_limits_come_from_the_rows():
    _, rows = sizing.read_limits()
    maxima = study.limits(rows)
    assert set(maxima) == set(MAXIMA)
    assert all(maxima[name] == rows[name]["max"] for name in MAXIMA)


@pytest.mark.parametrize("rows, message", [
    ({"ripple": {"max": 2.0}, "settling_sine": {"max": 1.5}}, "settling_pulse"),
    ({"ripple": {}, "settling_sine": {"max": 1.5}, "settling_pulse": {"max": 1.5}}, "ripple"),
    ({"ripple": {"max": "2%"}, "settling_sine": {"max": 1.5}, "settling_pulse": {"max": 1.5}}, "ripple"),
    ({"ripple": {"max": 2.0}, "settling_sine": {"max": 0.0}, "settling_pulse": {"max": 1.5}}, "settling_sine"),
])
def test_missing_or_garbled_limits_raise(rows, message):
    with pytest.raises(study.StudyError, match=message):
        study.limits(rows)


# the capacitor the faults open

FIRST_ORDER = made_up(omega0_share=0.72, ripple_pct=4.0, pulse_10n=2.7, pulse_300n=2.7)
SWINGING = made_up(omega0_share=38.0, ripple_pct=23.0, pulse_10n=6.0, pulse_300n=6.0, rail=True)


@pytest.mark.parametrize("cases, named", [
    ({"none": made_up(), "C1": FIRST_ORDER, "C2": SWINGING}, "C1"),
    ({"none": made_up(), "C1": SWINGING, "C2": FIRST_ORDER}, "C2"),
])
def test_fault_capacitor_in_both_orders(cases, named):
    assert study.fault_capacitor(cases, MAXIMA) == named


@pytest.mark.parametrize("first, second, message", [
    (FIRST_ORDER, {**SWINGING, "rail": False}, "C1 and C2 breaks"),
    (SWINGING, {**FIRST_ORDER, "ripple_pct": 1.999}, "neither capacitor"),
    (made_up(omega0_share=0.899, ripple_pct=2.001), SWINGING, "neither capacitor"),
    (FIRST_ORDER, {key: value for key, value in SWINGING.items() if key != "rail"}, "C2 opened does not say"),
    (FIRST_ORDER, {**SWINGING, "rail": 1}, "C2 opened does not say"),
])
def test_fault_capacitor_needs_exactly_one(first, second, message):
    with pytest.raises(study.StudyError, match=message):
        study.fault_capacitor({"none": made_up(), "C1": first, "C2": second}, MAXIMA)


def test_fault_capacitor_without_a_case_fails():
    with pytest.raises(study.StudyError, match="no case with C2"):
        study.fault_capacitor({"none": made_up(), "C1": FIRST_ORDER}, MAXIMA)


# rails

def rail_trace(least, most):
    time = [0.0, 1.0, 2.0, 3.0]
    return ideal.Trace(np.array(time), np.zeros(4), np.array([1e-4, least, 1.0, 1.0]), np.array([1e-4, 1.0, most, 1e3]))


@pytest.mark.parametrize("least, most, reached", [
    (1e-4 * (1 + 2e-6), 1e3 * (1 - 2e-6), False),
    (1e-4 * (1 + 0.5e-6), 1e3 * (1 - 2e-6), True),
    (1e-4 * (1 + 2e-6), 1e3 * (1 - 0.5e-6), True),
])
def test_rail_just_inside_and_just_past(least, most, reached):
    assert study.at_rail(rail_trace(least, most), 1e-4, 1e3, after=0.0, until=2.0) is reached


def test_rail_outside_the_span_does_not_count():
    trace = rail_trace(1.0, 1.0)
    assert study.at_rail(trace, 1e-4, 1e3, after=0.0, until=2.0) is False
    assert study.at_rail(trace, 1e-4, 1e3, after=0.0) is True
    assert study.at_rail(trace, 1e-4, 1e3) is True


def test_rail_of_an_empty_span_fails():
    with pytest.raises(study.StudyError, match="no sample"):
        study.at_rail(rail_trace(1.0, 1.0), 1e-4, 1e3, after=3.0)


# document

def test_document_lists_every_case_and_its_rows():
    cases = {"none": made_up(), "C1": FIRST_ORDER, "C2": {**SWINGING, "t1": DESIGN[0], "t2": DESIGN[1] / 200}}
    text = study.document(cases, CAPACITORS, MAXIMA)
    assert text.startswith("<!-- Generated by python -m rastercells.capacitor_study")
    rows = {line.split(" | ")[0]: line for line in text.splitlines() if line.startswith("| ") and "(us)" not in line}
    assert set(rows) == {"| neither (the design)", "| C1, the output node's", "| C2, the input node's"}
    assert rows["| neither (the design)"].endswith("| no | none |")
    assert rows["| C1, the output node's"].endswith("| no | lowpass2 ω0, ripple, settling_pulse |")
    assert rows["| C2, the input node's"].endswith("| yes | lowpass2 ω0, ripple, settling_pulse |")
    assert "The faults open C1," in text

    # The opened pair is sqrt(200) times faster with Q = sqrt(200 T1 / T2).
    assert f"{math.sqrt(200):.1f} times faster" in text
    assert f"Q = {math.sqrt(200 * DESIGN[0] / DESIGN[1]):.1f}" in text


# model runs

@pytest.fixture(scope="module")
def design():
    return study.measure(*DESIGN)


def test_design_breaks_no_row(design):
    assert study.verdicts(design, MAXIMA) == []
    assert design["rail"] is False
    assert design["omega0_share"] == pytest.approx(1.0, abs=1e-9)
    assert design["ripple_pct"] == pytest.approx(0.474, abs=0.005)
    assert design["sine_300n"]["settle_windows"] == pytest.approx(0.74, abs=0.01)


def test_opened_capacitors_run_and_break_their_rows():
    # With C1 opened down to 50 fF the filter is first order in
    # T2 = sqrt(3) / ω0, and the ripple at twice 20 kHz is
    # 100 / sqrt(1 + (2 ω T2)²) percent.
    t1, t2 = study.time_constants("C1", CAPACITORS, wiring={"S1": 50e-15, "S2": 50e-15})
    assert t2 == pytest.approx(math.sqrt(3) / sizing.averaging()[0], rel=1e-3)
    first_order = study.measure(t1, t2)
    assert first_order["ripple_pct"] == pytest.approx(100 / math.hypot(1, 4 * math.pi * 20e3 * t2), rel=0.01)
    assert study.verdicts(first_order, MAXIMA) == ["lowpass2 ω0", "ripple", "settling_pulse"]
    assert first_order["rail"] is False

    swinging = study.measure(*study.time_constants("C2", CAPACITORS))
    assert study.verdicts(swinging, MAXIMA) == ["lowpass2 ω0", "ripple", "settling_pulse"]
    assert swinging["rail"] is True
    assert study.fault_capacitor({"none": made_up(), "C1": first_order, "C2": swinging}, MAXIMA) == "C1"
