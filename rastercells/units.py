"""Numbers with SPICE scale prefixes, as the limits and signoff's values and printed lines give them."""

import re

PREFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPICE_NUMBER = re.compile(rf"({NUMBER.pattern})(meg|[tgkmunpf])?", re.I)


class UnitError(ValueError):
    pass


def spice_number(text):
    """A number with or without a SPICE prefix, such as 21.5n, 10K or 2meg."""
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if not match:
        raise UnitError(f"{text!r} is not a number")
    return float(match[1]) * PREFIXES.get((match[2] or "").lower(), 1.0)
