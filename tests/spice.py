"""SPICE reading shared by the tests that hold a figure to the kit's own parameters."""

import re
from pathlib import Path

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def statements(path):
    """The file's SPICE statements, with continuation lines joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


class Parameters(dict):
    """SPICE parameters by lower-case name, each expression evaluated when looked up."""

    def __getitem__(self, name):
        return self.evaluate(super().__getitem__(name.lower()))

    def evaluate(self, expression):
        return float(eval(expression.strip("{}"), {"__builtins__": {}}, self))

    def assign(self, statement):
        self.update((name.lower(), value) for name, value in ASSIGNMENT.findall(statement))
