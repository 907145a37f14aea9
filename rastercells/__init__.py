"""Layout primitives for SKY130 thick-oxide analog, drawn with gdstk."""

__version__ = "0.1.0"
