"""A deep n-well with its n-well ring and n-taps, and isolated p-well islands inside."""

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives.guard_ring import check_size, grow, tap_ring


def dnw_ring(inner_width, inner_height, islands=(), net="VDD", kit=tech.KIT, name=None):
    """Draw a deep n-well under the interior (0, 0) to (inner_width, inner_height).

    The interior is n-well except for the island boxes, each an isolated p-well
    over the deep n-well. An island may reach the edge of the interior, and two
    islands keep at least the n-well width between them along x or y. The
    n-well ring outside the interior overlaps the deep n-well edge on both
    sides and holds the n-taps, which are contacted to met1 all round. The
    thick-oxide marker covers the ring and the interior.

    Magic's latchup rules (LU.3) want an n-tap within 15 um of every pfet, so a
    wide interior needs n-taps of its own besides the ring's.

    Pins give the met1 sides under the net's name, and each island's box on
    "pwell" under island1, island2 and so on in the order given.
    """
    tech.check_kit(kit)
    smallest = tech.snap(tech.DNWELL_WIDTH - 2 * tech.DNWELL_NWELL_HOLE_ENCLOSURE)
    limit = f"{smallest} um, so that the deep n-well keeps its width of {tech.DNWELL_WIDTH} um (dnwell.2)"
    for argument, value in (("inner_width", inner_width), ("inner_height", inner_height)):
        check_size(argument, value, smallest, limit)
    interior = (0.0, 0.0, tech.snap(inner_width), tech.snap(inner_height))
    boxes = _check_islands(islands, interior)
    if name is None:
        name = f"dnw_ring_{round(inner_width * 1000)}x{round(inner_height * 1000)}_{len(boxes)}"

    # The n-well ring reaches from the hole enclosure inside the deep n-well edge
    # to the n-well enclosure outside it, and the n-tap fills the ring less the
    # tap's n-well enclosure on both sides.
    deep_edge = tech.DNWELL_NWELL_HOLE_ENCLOSURE
    well_edge = tech.snap(deep_edge + tech.NWELL_DNWELL_ENCLOSURE)
    tap_inner = tech.HV_NWELL_NTAP_ENCLOSURE
    tap_width = tech.snap(well_edge - 2 * tech.HV_NWELL_NTAP_ENCLOSURE)

    cell = gdstk.Cell(name)
    rect(cell, "dnwell", *grow(interior, deep_edge))
    for box in _cover(grow(interior, well_edge), boxes):
        rect(cell, "nwell", *box)
    marker = max(well_edge, tech.snap(tap_inner + tap_width + tech.HVI_DIFF_ENCLOSURE))
    rect(cell, "hvi", *grow(interior, marker))
    sides = tap_ring(cell, grow(interior, tap_inner), tap_width, "nsdm")

    label(cell, "met1", net, sides[0])
    pins = {net: [("met1", side) for side in sides]}
    for index, box in enumerate(boxes, start=1):
        pins[f"island{index}"] = [("pwell", box)]
    return Drawn(cell, Subcircuit(name, [net]), pins)


def _check_islands(islands, interior):
    boxes = []
    for index, island in enumerate(islands):
        argument = f"islands[{index}]"
        if not isinstance(island, (tuple, list)) or len(island) != 4:
            raise tech.TechError(f"{argument} {island!r} is not a box (x0, y0, x1, y1)")
        for value in island:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise tech.TechError(f"{argument} {island!r} holds {value!r}, not a number")
            if abs(value - tech.snap(value)) > 1e-9:
                raise tech.TechError(f"{argument} {island!r} is off the {tech.GRID} um grid")
        box = tuple(tech.snap(value) for value in island)
        # Magic holds the thick-oxide n-well to its own spacing across an island.
        if box[2] - box[0] < tech.HV_NWELL_SPACING - 1e-9 or box[3] - box[1] < tech.HV_NWELL_SPACING - 1e-9:
            raise tech.TechError(
                f"{argument} {box} is narrower than the thick-oxide n-well spacing of"
                f" {tech.HV_NWELL_SPACING} um (hvnwell.8)"
            )
        if not _inside(box, interior):
            raise tech.TechError(
                f"{argument} {box} leaves the interior {interior}, whose edge keeps an island"
                f" {tech.DNWELL_NWELL_HOLE_ENCLOSURE} um inside the deep n-well (nwell.6)"
            )
        for other_index, other in enumerate(boxes):
            gap = _gap(box, other)
            if gap < tech.NWELL_WIDTH - 1e-9:
                raise tech.TechError(
                    f"{argument} {box} keeps {gap:.3f} um from islands[{other_index}] {other} along x and y,"
                    f" less than the n-well width of {tech.NWELL_WIDTH} um (nwell.1)"
                )
        boxes.append(box)
    return boxes


def _inside(box, outer):
    x0, y0, x1, y1 = outer
    return box[0] >= x0 - 1e-9 and box[1] >= y0 - 1e-9 and box[2] <= x1 + 1e-9 and box[3] <= y1 + 1e-9


def _gap(first, second):
    """The n-well between two islands, along x or y, whichever is wider.

    Magic widens a diagonal neck of thick-oxide n-well to the n-well width,
    which cuts into both islands, so two islands keep the width along an axis.
    """
    return max(first[0] - second[2], second[0] - first[2], first[1] - second[3], second[1] - first[3], 0.0)


def _cover(outer, holes):
    """Rectangles that cover the outer box less the holes, merged down columns."""
    x0, y0, x1, y1 = outer
    levels = sorted({y0, y1, *(box[1] for box in holes), *(box[3] for box in holes)})
    pieces = []
    open_pieces = {}
    for bottom, top in zip(levels, levels[1:]):
        blocked = sorted((box[0], box[2]) for box in holes if box[1] < top and box[3] > bottom)
        spans = []
        x = x0
        for left, right in blocked:
            if left > x:
                spans.append((x, left))
            x = max(x, right)
        if x < x1:
            spans.append((x, x1))
        still_open = {}
        for span in spans:
            start = open_pieces.pop(span, bottom)
            still_open[span] = start
        for (left, right), start in open_pieces.items():
            pieces.append((left, start, right, bottom))
        open_pieces = still_open
    for (left, right), start in open_pieces.items():
        pieces.append((left, start, right, y1))
    return pieces
