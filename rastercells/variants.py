"""The drawn variants that make builds and that signoff judges."""

from rastercells.build import variant  # noqa: F401
