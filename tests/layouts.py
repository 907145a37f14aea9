"""Layout helpers shared by the tests: write a drawn cell and read its layers back."""

import klayout.db as kdb

from rastercells import tech
from rastercells.draw import write_gds


def um(value):
    return int(round(value * 1000))


def written(drawn, folder):
    path = folder / f"{drawn.cell.name}.gds"
    write_gds(drawn.cell, path)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, name, merged=True):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    shapes = kdb.Region(layout.top_cell().begin_shapes_rec(index))
    return shapes.merged() if merged else shapes
