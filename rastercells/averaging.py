"""The averaging function of the detector, scaled to its window."""

import math

WINDOW = 200e-6

# averaging function of the thesis' Section 2.1, for a one second window
NUMERATOR = (12.0,)
DENOMINATOR = (1.0, 6.0, 12.0)


class AveragingError(ValueError):
    pass


def averaging(numerator=NUMERATOR, denominator=DENOMINATOR, window=WINDOW):
    """ω0 in rad/s and Q of a second-order lowpass scaled from a one second window.

    The polynomials are in descending powers of s. Substituting s·window for s
    turns a2·s² + a1·s + a0 into a2·window²·s² + a1·window·s + a0.
    """
    if len(denominator) != 3:
        raise AveragingError(f"the averaging denominator {denominator} is not of second order")
    if len(numerator) != 1:
        raise AveragingError(f"the averaging numerator {numerator} is not a constant, so the filter is no lowpass")
    values = [*numerator, *denominator, window]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise AveragingError(f"the averaging function {numerator}/{denominator} or window {window} holds a value that is not a number")
    a2, a1, a0 = denominator
    if window <= 0 or min(a2, a1, a0) <= 0:
        raise AveragingError(f"the averaging denominator {denominator} with window {window} s is not a stable lowpass")
    if not math.isclose(numerator[0], a0, rel_tol=1e-9):
        raise AveragingError(f"the averaging function has a DC gain of {numerator[0] / a0:.6g}, not 1")
    omega0 = math.sqrt(a0 / a2) / window
    q = math.sqrt(a0 * a2) / a1
    return omega0, q
