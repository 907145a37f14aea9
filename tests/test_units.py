import pytest

from rastercells import sizing
from rastercells.units import UnitError, spice_number


@pytest.mark.parametrize("text, value", [
    ("21.5n", 21.5e-9), ("1k", 1e3), ("10K", 1e4), ("2meg", 2e6), ("3m", 3e-3), ("0.0", 0.0), ("1e-7", 1e-7), ("7.768e-08", 7.768e-8), (" 10n ", 1e-8),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "1x", "1.2.3", "nan", "inf", "1_0n", "10 n"])
def test_spice_number_refuses_garbled_numbers(text):
    with pytest.raises(UnitError, match="is not a number"):
        spice_number(text)


def test_sizing_reads_the_limits_prefixes():
    assert sizing.frequency({"at": {"fin": "20k"}}) == pytest.approx(2e4)


def test_sizing_refuses_a_garbled_prefix():
    with pytest.raises(sizing.SizingError, match="is not a number with an SI prefix"):
        sizing.frequency({"at": {"fin": "20 kHz"}})
