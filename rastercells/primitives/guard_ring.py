"""A closed tap ring, contacted to li and met1 all the way round."""

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit

IMPLANTS = {"p": "psdm", "n": "nsdm"}


def guard_ring(inner_width, inner_height, kind="p", net="VSS", kit=tech.KIT, name=None):
    """Draw a thick-oxide p+ or n+ tap ring around the inner area (0, 0) to (inner_width, inner_height).

    What the ring encloses may reach the edge of the inner area. The tap keeps
    the spacing of a p+ tap to a thick-oxide n-well from it, and so does the
    n-well of an n ring. The thick-oxide marker covers the inner area as well as
    the ring, so that it merges with the marker of the devices inside.
    """
    tech.check_kit(kit)
    if kind not in IMPLANTS:
        raise tech.TechError(f"guard ring kind {kind!r} is neither 'p' nor 'n'")
    width = tech.snap(tech.LICON_SIZE + 2 * tech.TAP_LICON_ENCLOSURE)
    if kind == "p":
        clearance = tech.HV_PTAP_NWELL_SPACING
        smallest = tech.GRID
        limit = "a positive size"
    else:
        clearance = tech.snap(tech.HV_PTAP_NWELL_SPACING + tech.HV_NWELL_NTAP_ENCLOSURE)
        smallest = tech.snap(tech.HV_NWELL_SPACING - 2 * tech.HV_PTAP_NWELL_SPACING)
        limit = (
            f"{smallest} um, so that the hole in the n-well keeps the thick-oxide"
            f" n-well spacing of {tech.HV_NWELL_SPACING} um (hvnwell.8)"
        )
    for argument, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        check_size(argument, value, smallest, limit)
    if name is None:
        name = f"guard_ring_{kind}_{_nanometres(inner_width)}x{_nanometres(inner_height)}"

    cell = gdstk.Cell(name)
    inner = (-clearance, -clearance, inner_width + clearance, inner_height + clearance)
    sides = tap_ring(cell, inner, width, IMPLANTS[kind])

    # wells and thick-oxide marker
    outer = grow(inner, width)
    marker = grow(outer, tech.HVI_DIFF_ENCLOSURE)
    if kind == "n":
        well_inner = grow(inner, -tech.HV_NWELL_NTAP_ENCLOSURE)
        well_width = tech.snap(width + 2 * tech.HV_NWELL_NTAP_ENCLOSURE)
        for side in ring_sides(well_inner, well_width):
            rect(cell, "nwell", *side)
        marker = _bounds(marker, grow(well_inner, well_width))
    rect(cell, "hvi", *marker)

    label(cell, "met1", net, sides[0])
    return Drawn(cell, Subcircuit(name, [net]), {net: [("met1", side) for side in sides]})


def tap_ring(cell, inner, width, implant):
    """Draw a contacted tap ring around the inner box and return its four met1 sides.

    The ring carries its implant, licons, li, mcons and met1. The sides run
    bottom, right, top and left. The bottom and top sides span the corners,
    and the left and right sides fill the gaps between them.
    """
    sides = ring_sides(inner, width)
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "li", *side)
        rect(cell, "met1", *side)
    implant_width = tech.snap(width + 2 * tech.IMPLANT_TAP_ENCLOSURE)
    for side in ring_sides(grow(inner, -tech.IMPLANT_TAP_ENCLOSURE), implant_width):
        rect(cell, implant, *side)

    # Keep half an mcon spacing at each end of a side, so that the arrays of two
    # sides that meet at a corner keep the full spacing between them.
    mcon_end = _ceil_grid(max(tech.MET1_MCON_ENCLOSURE_ADJACENT, tech.MCON_SPACING / 2))
    mcon_across = tech.MET1_MCON_ENCLOSURE_ADJACENT
    for index, side in enumerate(sides):
        horizontal = index % 2 == 0
        cuts(cell, "licon", side, tech.LICON_SIZE, tech.LICON_SPACING, tech.TAP_LICON_ENCLOSURE)
        enclosure = (mcon_end, mcon_across) if horizontal else (mcon_across, mcon_end)
        cuts(cell, "mcon", side, tech.MCON_SIZE, tech.MCON_SPACING, enclosure)
    return sides


def ring_sides(inner, width):
    x0, y0, x1, y1 = inner
    return [
        (x0 - width, y0 - width, x1 + width, y0),
        (x1, y0, x1 + width, y1),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
    ]


def check_size(argument, value, smallest, limit):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise tech.TechError(f"{argument} {value!r} is not a number")
    if abs(value - tech.snap(value)) > 1e-9:
        raise tech.TechError(f"{argument} {value} is off the {tech.GRID} um grid")
    if value < smallest - 1e-9:
        raise tech.TechError(f"{argument} {value} is below {limit}")


def grow(box, amount):
    return tuple(tech.snap(value) for value in (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount))


def _bounds(first, second):
    return (min(first[0], second[0]), min(first[1], second[1]), max(first[2], second[2]), max(first[3], second[3]))


def _ceil_grid(value):
    steps = value / tech.GRID
    whole = round(steps) if abs(steps - round(steps)) < 1e-6 else int(steps) + 1
    return tech.snap(whole * tech.GRID)


def _nanometres(value):
    return int(round(value * 1000))
