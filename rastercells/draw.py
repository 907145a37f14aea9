"""Drawing helpers shared by the primitives and cells."""

from dataclasses import dataclass, field

import gdstk

from rastercells import tech
from rastercells.netlist import Subcircuit


@dataclass
class Drawn:
    """A drawn cell, its SPICE subcircuit and where its terminals can be reached.

    pins maps a terminal name to a list of (layer name, (x0, y0, x1, y1)) in the
    cell's own coordinates.
    """

    cell: gdstk.Cell
    netlist: Subcircuit
    pins: dict = field(default_factory=dict)

    def pin(self, name, layer=None):
        for pin_layer, box in self.pins.get(name, []):
            if layer is None or pin_layer == layer:
                return box
        raise KeyError(f"{self.cell.name} has no pin {name} on {layer or 'any layer'}")


def rect(cell, layer_name, x0, y0, x1, y1):
    """Add a rectangle snapped to the manufacturing grid, and return its box."""
    layer, datatype = tech.layer(layer_name)
    box = (tech.snap(min(x0, x1)), tech.snap(min(y0, y1)), tech.snap(max(x0, x1)), tech.snap(max(y0, y1)))
    if box[2] <= box[0] or box[3] <= box[1]:
        raise ValueError(f"empty {layer_name} rectangle {box} in {cell.name}")
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=datatype))
    return box


def cut_count(extent, size, spacing, enclosure):
    """How many cuts of a pitch fit along an extent with the enclosure at both ends."""
    room = tech.snap(extent - 2 * enclosure)
    if room < size - 1e-9:
        return 0
    return int((room - size) / (size + spacing) + 1e-6) + 1


def cuts(cell, layer_name, box, size, spacing, enclosure):
    """Fill a box with a centred array of square cuts and return the cut boxes.

    enclosure is one value or an (x, y) pair. The array is the largest that
    keeps the enclosure on every side. A box too small for one cut is an error.
    """
    enclosure_x, enclosure_y = enclosure if isinstance(enclosure, (tuple, list)) else (enclosure, enclosure)
    x0, y0, x1, y1 = box
    columns = cut_count(x1 - x0, size, spacing, enclosure_x)
    rows = cut_count(y1 - y0, size, spacing, enclosure_y)
    if columns < 1 or rows < 1:
        raise ValueError(f"{layer_name} box {box} in {cell.name} is too small for one cut")

    # Round the centring margin down to the grid so an odd leftover never puts
    # a cut off the grid; the near side keeps at least the enclosure.
    span_x = columns * size + (columns - 1) * spacing
    span_y = rows * size + (rows - 1) * spacing
    start_x = x0 + _floor_grid((x1 - x0 - span_x) / 2)
    start_y = y0 + _floor_grid((y1 - y0 - span_y) / 2)
    placed = []
    for row in range(rows):
        for column in range(columns):
            left = start_x + column * (size + spacing)
            bottom = start_y + row * (size + spacing)
            placed.append(rect(cell, layer_name, left, bottom, left + size, bottom + size))
    return placed


def _floor_grid(value):
    return tech.snap(int(value / tech.GRID + 1e-6) * tech.GRID)


def label(cell, layer_name, text, box):
    """Label a port on metal: text on the label purpose and a pin shape over the box."""
    layer, datatype = tech.layer(f"{layer_name}_label")
    x = tech.snap((box[0] + box[2]) / 2)
    y = tech.snap((box[1] + box[3]) / 2)
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
    pin_layer, pin_datatype = tech.layer(f"{layer_name}_pin")
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=pin_layer, datatype=pin_datatype))


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(path))
