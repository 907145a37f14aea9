"""Matched pair of thick-oxide devices with a common source.

The two devices are whole numbers of equal units in a common-centroid grid
with a dummy at both ends of each row. One row interdigitates them A B B A.
With more rows the same sequence runs on from row to row, and the slot
opposite each unit through the grid's centre holds the same device. The array
is the mirror's, with a gate and a drain net for each device.
"""

import numbers

from rastercells import tech
from rastercells.draw import Drawn
from rastercells.netlist import Subcircuit
from rastercells.primitives.mirror import BODY, array, check, check_rows

PORTS = ["D1", "G1", "D2", "G2", "S"]
NETS = [("D1", "G1"), ("D2", "G2")]


def cell_name(device, w, l, fingers=1, units=1, rows=1):
    name = f"matched_pair_{device}_w{_text(w)}_l{_text(l)}_f{fingers}_u{units}"
    return name if rows == 1 else f"{name}_rows{rows}"


def matched_pair(device, w, l, fingers=1, units=1, rows=1, kit=tech.KIT, body=BODY, name=None):
    """Draw a matched pair and return it with its netlist and pins.

    Each device is units units of the given fingers. Where units is odd, every
    unit is drawn as two halves, which needs an even number of fingers.
    """
    entry = check(device, w, l, fingers, kit, body)
    check_units(units)
    grid = _array(device, w, l, fingers, units, rows)
    if name is None:
        name = cell_name(device, w, l, fingers, units, rows)

    cell, pins = grid.draw(name)
    netlist = Subcircuit(name, PORTS)
    for index, (drain, gate) in enumerate(NETS, start=1):
        netlist.add(f"M{index}", entry["model"], [drain, gate, "S", "S"], W=w, L=l, m=units * fingers)
    return Drawn(cell, netlist, pins)


def footprint(device, w, l, fingers=1, units=1, rows=1, kit=tech.KIT, body=BODY):
    """The bounding box of everything the pair draws, in its own coordinates."""
    check(device, w, l, fingers, kit, body)
    check_units(units)
    return _array(device, w, l, fingers, units, rows).footprint()


def island(device, w, l, fingers=1, units=1, rows=1, kit=tech.KIT, body=BODY):
    """The box that an isolating n-well must stay out of around an nfet pair."""
    check(device, w, l, fingers, kit, body)
    check_units(units)
    return _array(device, w, l, fingers, units, rows).island()


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, numbers.Integral) or units < 1:
        raise tech.TechError(f"units = {units!r} is not a whole number of at least 1")


def _array(device, w, l, fingers, units, rows):
    check_rows(rows)
    return array(device, w, l, (units, units), fingers, rows, NETS, f"units = {units}", f"an even number of units such as {units + 1}")


def _text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")
