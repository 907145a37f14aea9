"""SPICE reading shared by the tests that hold a figure to the kit's own parameters."""

import os
import re
from pathlib import Path

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"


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


# kit junction

def combined_library():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"


def diode_model(corner):
    """The p-well to deep n-well junction's parameters as the kit's library section for the corner sets them."""
    combined = combined_library()
    library = statements(combined / "sky130.lib.spice")
    section = library[library.index(f".lib {corner}") + 1:library.index(f".endl {corner}")]

    # Only the braced part of a corner value is kept. The Monte Carlo term after
    # it is multiplied by MC_PR_SWITCH, which the section sets to 0.
    parameters = Parameters()
    models = []
    for statement in section:
        words = statement.split()
        if words[0] == ".param":
            parameters.assign(statement)
        elif words[0] == ".include":
            included = statements(combined / words[1])
            models += included
            for line in included:
                if line.split()[0] == ".param":
                    parameters.assign(line)
    assert parameters["mc_pr_switch"] == 0

    start = next(index for index, line in enumerate(models) if line.split()[:2] == [".subckt", PW2DN])
    model = next(line for line in models[start:] if line.startswith(".model"))
    values = Parameters(parameters.items())
    values.assign(model)
    return {name: values[name] for name in ("cj", "mj", "pb", "cjsw", "mjsw", "php")}


def junction_capacitance(model, voltage, area, perimeter):
    """Depletion capacitance in fF at a forward voltage. The kit's cj is per um2 and cjsw per um, as elements give area and perimeter."""
    bottom = model["cj"] * area * (1 - voltage / model["pb"]) ** -model["mj"]
    sidewall = model["cjsw"] * perimeter * (1 - voltage / model["php"]) ** -model["mjsw"]
    return (bottom + sidewall) * 1e15
