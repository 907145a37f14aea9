import math

import pytest

from rastercells.averaging import AveragingError, averaging


def test_averaging_by_hand():
    omega0, q = averaging()

    assert omega0 == pytest.approx(math.sqrt(12) / 200e-6, rel=1e-12)
    assert omega0 == pytest.approx(17321, abs=0.5)
    assert q == pytest.approx(0.5774, abs=5e-5)


@pytest.mark.parametrize("numerator, denominator, window, message", [
    ((12.0,), (1.0, 6.0, 12.0, 4.0), 200e-6, "not of second order"),
    ((12.0,), (6.0, 12.0), 200e-6, "not of second order"),
    ((2.0, 12.0), (1.0, 6.0, 12.0), 200e-6, "no lowpass"),
    ((12.0,), (1.0, "6", 12.0), 200e-6, "not a number"),
    ((12.0,), (1.0, 6.0, math.nan), 200e-6, "not a number"),
    ((12.0,), (1.0, -6.0, 12.0), 200e-6, "not a stable lowpass"),
    ((12.0,), (1.0, 6.0, 12.0), 0.0, "not a stable lowpass"),
    ((10.0,), (1.0, 6.0, 12.0), 200e-6, "DC gain"),
])
def test_bad_averaging_function_fails(numerator, denominator, window, message):
    with pytest.raises(AveragingError, match=message):
        averaging(numerator, denominator, window)
