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


def island_holds(layout, drawn, box):
    """Whether a keep-out box holds every shape of a drawn nfet and its well spacings."""
    keep_out = kdb.Region(kdb.Box(*(um(value) for value in box)))
    grown = [
        region(layout, "diff").sized(um(tech.HV_NDIFF_NWELL_SPACING)),
        region(layout, "tap").sized(um(tech.HV_PTAP_NWELL_SPACING)),
        region(layout, "poly").sized(um(tech.HV_POLY_NWELL_SPACING)),
    ]
    (x0, y0), (x1, y1) = drawn.cell.bounding_box()
    grown.append(kdb.Region(kdb.Box(um(x0), um(y0), um(x1), um(y1))))
    return all((shapes - keep_out).is_empty() for shapes in grown)
