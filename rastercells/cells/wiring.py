"""Placement and met1/met2 wiring shared by the cell generators."""

from dataclasses import dataclass
from typing import NamedTuple

import gdstk

from rastercells import tech
from rastercells.draw import cuts, label, rect
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring

WIRE = 0.3
VIA_PAD = tech.snap(tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE_ADJACENT)
STUB = 0.6


class Placed:
    """A device placed in the cell, with its met1 pins moved to the cell's coordinates."""

    def __init__(self, drawn, x, y):
        self.drawn = drawn
        self.x = tech.snap(x)
        self.y = tech.snap(y)

    def pin(self, terminal):
        x0, y0, x1, y1 = self.drawn.pin(terminal, "met1")
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


class Island(NamedTuple):
    """An isolated p-well, the device that it holds and the well's net."""

    device: str
    net: str
    box: tuple


@dataclass
class Rings:
    """The met1 sides of a cell's deep n-well ring and guard ring, and the x of its port ends."""

    ring_sides: dict
    guard_sides: dict
    left_edge: float
    right_edge: float


def enclose(cell, inner_width, inner_height, islands):
    """Put a deep n-well ring on VDD round the interior and a p-tap guard ring on VSS round that."""
    ring = dnw_ring(inner_width, inner_height, islands=islands, net="VDD")
    (ring_x0, ring_y0), (ring_x1, ring_y1) = ring.cell.bounding_box()
    guard = guard_ring(tech.snap(ring_x1 - ring_x0), tech.snap(ring_y1 - ring_y0), kind="p", net="VSS")
    cell.add(gdstk.Reference(ring.cell))
    cell.add(gdstk.Reference(guard.cell, origin=(tech.snap(ring_x0), tech.snap(ring_y0))))
    (outer_x0, _), (outer_x1, _) = guard.cell.bounding_box()
    return Rings(
        ring_sides=sides(ring.pins["VDD"]),
        guard_sides=sides([(layer_name, shift(box, ring_x0, ring_y0)) for layer_name, box in guard.pins["VSS"]]),
        left_edge=tech.snap(ring_x0 + outer_x0 - STUB),
        right_edge=tech.snap(ring_x0 + outer_x1 + STUB),
    )


def port_pins(cell, signals, ring_sides, guard_sides, vss="bottom"):
    """Label each port on metal and return the pins.

    signals maps each signal port to its layer and box. VDD is labelled on the
    top of the deep n-well ring and VSS on one side of the guard ring, and both
    give every side of their ring as pins.
    """
    ports = dict(signals)
    ports["VDD"] = ("met1", ring_sides["top"])
    ports["VSS"] = ("met1", guard_sides[vss])
    for port, (layer_name, box) in ports.items():
        label(cell, layer_name, port, box)
    pins = {port: [(layer_name, box)] for port, (layer_name, box) in signals.items()}
    pins["VDD"] = [("met1", box) for box in ring_sides.values()]
    pins["VSS"] = [("met1", box) for box in guard_sides.values()]
    return pins


def size(box):
    return tech.snap(box[2] - box[0]), tech.snap(box[3] - box[1])


def shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def sides(pins):
    """The four sides of a ring from its met1 pins.

    The corners of a ring belong to two sides, so a tie on the outer edge goes
    to the longer box, the upright one for left and right.
    """
    boxes = [box for _, box in pins]
    return {
        "left": min(boxes, key=lambda box: (box[0], box[1] - box[3])),
        "right": max(boxes, key=lambda box: (box[2], box[3] - box[1])),
        "bottom": min(boxes, key=lambda box: (box[1], box[0] - box[2])),
        "top": max(boxes, key=lambda box: (box[3], box[2] - box[0])),
    }


def via(cell, x, y):
    half = VIA_PAD / 2
    box = (tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))
    rect(cell, "met1", *box)
    rect(cell, "met2", *box)
    cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)


def via_array(cell, box):
    rect(cell, "met2", *box)
    cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)


def wire(cell, points, layer="met2"):
    """Draw an orthogonal path of the wire width and return its segments."""
    half = WIRE / 2
    segments = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        segments.append(rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return segments


def end(segments, side):
    box = segments[-1]
    if side == "left":
        return (box[0], box[1], tech.snap(box[0] + STUB), box[3])
    return (tech.snap(box[2] - STUB), box[1], box[2], box[3])
