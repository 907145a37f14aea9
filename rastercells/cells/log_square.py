"""The log-and-square stage: two stacks of two body-tied nfets and the reference mirror.

The interior of the deep n-well holds three columns of isolated p-wells. The
input stack sits on the left, the nfet mirror in the middle and the reference
stack on the right, each stack with its lower device at the bottom. The pfet
mirror runs along the top in the interior's n-well. Local wiring is met1, and
every net that leaves a column is met2.
"""

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mos import footprint, island, mos
from rastercells.sizing import SizingError, load

NAME = "log_square"
PORTS = ["IN", "REF", "IBIAS", "VDD", "VSS"]

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
STACKS = ("MI1", "MI2", "MR1", "MR2")
MIRRORS = ("MB1", "MB2", "MP1", "MP2")

# Columns keep more than the n-well width apart to leave room for met2.
GAP = 1.6
WIRE = 0.3
VIA_PAD = tech.snap(tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE_ADJACENT)
STUB = 0.6

# Straps stay under 3 um wide so that the wide-metal spacing never applies.
STRAP = 2.5


class Placed:
    """A device placed in the cell, with its met1 pins moved to the cell's coordinates."""

    def __init__(self, drawn, x, y):
        self.drawn = drawn
        self.x = tech.snap(x)
        self.y = tech.snap(y)

    def pin(self, terminal):
        x0, y0, x1, y1 = self.drawn.pin(terminal, "met1")
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


def sizes(cells=None):
    """The stack and mirror sizes that the sizing gives, each as w, l and fingers."""
    devices = (load() if cells is None else cells).get(NAME, {})
    found = []
    for group in (STACKS, MIRRORS):
        shapes = set()
        for name in group:
            if name not in devices:
                raise SizingError(f"the sizing gives no {name} for {NAME}")
            entry = devices[name]
            if entry.get("units", 1) != 1:
                raise SizingError(f"the sizing gives {name} of {NAME} {entry['units']} units, and the layout draws one")
            shapes.add((entry["w"], entry["l"], entry["fingers"]))
        if len(shapes) != 1:
            raise SizingError(f"the sizing gives {', '.join(group)} of {NAME} unequal sizes {sorted(shapes)}")
        w, l, fingers = shapes.pop()
        found.append({"w": w, "l": l, "fingers": fingers})
    return tuple(found)


def log_square(kit=tech.KIT, cells=None):
    tech.check_kit(kit)
    cell = gdstk.Cell(NAME)
    stack_size, mirror_size = sizes(cells)

    stack = mos(NFET, stack_size["w"], stack_size["l"], stack_size["fingers"], body="source", labels=False)
    stack_island = island(NFET, stack_size["w"], stack_size["l"], stack_size["fingers"], body="source")
    nmirror = mos(NFET, mirror_size["w"], mirror_size["l"], mirror_size["fingers"], body="source", labels=False)
    nmirror_island = island(NFET, mirror_size["w"], mirror_size["l"], mirror_size["fingers"], body="source")
    pmirror = mos(PFET, mirror_size["w"], mirror_size["l"], mirror_size["fingers"], body="source", labels=False)
    pmirror_box = footprint(PFET, mirror_size["w"], mirror_size["l"], mirror_size["fingers"], body="source")

    # floorplan
    stack_width, stack_height = _size(stack_island)
    mirror_width, mirror_height = _size(nmirror_island)
    columns = [0.0, tech.snap(stack_width + GAP), tech.snap(stack_width + mirror_width + 2 * GAP)]
    widths = [stack_width, mirror_width, stack_width]
    heights = [stack_height, mirror_height, stack_height]
    islands = []
    devices = {}
    names = [("MI2", "MI1"), ("MB1", "MB2"), ("MR2", "MR1")]
    for column, (left, width, height, (lower, upper)) in enumerate(zip(columns, widths, heights, names)):
        drawn, box = (nmirror, nmirror_island) if column == 1 else (stack, stack_island)
        for row, device in enumerate((lower, upper)):
            bottom = tech.snap(row * (height + GAP))
            islands.append((left, bottom, tech.snap(left + width), tech.snap(bottom + height)))
            devices[device] = Placed(drawn, left - box[0], bottom - box[1])
    top_row = tech.snap(2 * stack_height + GAP + GAP)
    for device, left in (("MP1", columns[1]), ("MP2", columns[2])):
        devices[device] = Placed(pmirror, left - pmirror_box[0], top_row - pmirror_box[1])
    pfet_width, pfet_height = _size(pmirror_box)
    inner_width = tech.snap(max(columns[2] + stack_width, columns[2] + pfet_width))
    inner_height = tech.snap(top_row + pfet_height)

    for placed in devices.values():
        cell.add(gdstk.Reference(placed.drawn.cell, origin=(placed.x, placed.y)))

    # rings
    ring = dnw_ring(inner_width, inner_height, islands=islands, net="VDD")
    (ring_x0, ring_y0), (ring_x1, ring_y1) = ring.cell.bounding_box()
    guard = guard_ring(tech.snap(ring_x1 - ring_x0), tech.snap(ring_y1 - ring_y0), kind="p", net="VSS")
    cell.add(gdstk.Reference(ring.cell))
    cell.add(gdstk.Reference(guard.cell, origin=(tech.snap(ring_x0), tech.snap(ring_y0))))
    ring_sides = _sides(ring.pins["VDD"])
    guard_sides = _sides([(layer_name, _shift(box, ring_x0, ring_y0)) for layer_name, box in guard.pins["VSS"]])
    (outer_x0, _), (outer_x1, _) = guard.cell.bounding_box()
    left_edge = tech.snap(ring_x0 + outer_x0 - STUB)
    right_edge = tech.snap(ring_x0 + outer_x1 + STUB)

    # diode connections
    for device in ("MI1", "MI2", "MR1", "MR2", "MB1", "MP1"):
        gate = devices[device].pin("G")
        drain = devices[device].pin("D")
        rect(cell, "met1", gate[0], gate[1], max(drain[0] + WIRE, gate[2]), drain[3])

    # stack midpoints
    for upper, lower in (("MI1", "MI2"), ("MR1", "MR2")):
        drain = devices[lower].pin("D")
        source = devices[upper].pin("S")
        rect(cell, "met1", drain[0], drain[1], min(drain[2], drain[0] + STRAP), source[3])

    # supply to the pfet sources
    source = devices["MP1"].pin("S")
    rect(cell, "met1", ring_sides["left"][0], source[1], source[2], source[3])
    source = devices["MP2"].pin("S")
    rect(cell, "met1", source[0], source[1], ring_sides["right"][2], source[3])

    # ground bus along the bottom row
    bottom_sources = [devices[device].pin("S") for device in ("MI2", "MB1", "MR2")]
    bus = (bottom_sources[0][0], bottom_sources[0][1], bottom_sources[-1][2], bottom_sources[0][3])
    rect(cell, "met2", *bus)
    for source in bottom_sources:
        _via_array(cell, source)
    for source in (bottom_sources[0], bottom_sources[-1]):
        drop = (source[0], guard_sides["bottom"][1], source[0] + 1.0, bus[3])
        rect(cell, "met2", *drop)
        _via_array(cell, (drop[0], guard_sides["bottom"][1], drop[2], guard_sides["bottom"][3]))
    source = devices["MB2"].pin("S")
    riser_x = tech.snap(columns[2] - GAP / 2)
    _via(cell, source[2] - VIA_PAD / 2, (source[1] + source[3]) / 2)
    _wire(cell, [(source[2] - VIA_PAD / 2, (source[1] + source[3]) / 2), (riser_x, (source[1] + source[3]) / 2), (riser_x, bus[1] + WIRE / 2)])

    # IBIAS
    strap = devices["MB1"].pin("G")
    gate = devices["MB2"].pin("G")
    column_x = tech.snap(gate[0] + VIA_PAD / 2)
    strap_y = tech.snap((strap[1] + devices["MB1"].pin("D")[3]) / 2)
    gate_y = tech.snap((gate[1] + gate[3]) / 2)
    _via(cell, column_x, strap_y)
    _via(cell, column_x, gate_y)
    _wire(cell, [(column_x, strap_y), (column_x, gate_y)])
    ibias = _wire(cell, [(column_x, strap_y), (left_edge, strap_y)])

    # PBIAS
    drain = devices["MB2"].pin("D")
    strap = devices["MP1"].pin("D")
    start = (tech.snap((drain[0] + drain[2]) / 2), tech.snap((drain[1] + drain[3]) / 2))
    end = (tech.snap((strap[0] + strap[2]) / 2), tech.snap((strap[1] + strap[3]) / 2))
    _via(cell, *start)
    _via(cell, *end)
    _wire(cell, [start, (start[0], end[1]), end])
    gate = devices["MP2"].pin("G")
    rect(cell, "met1", strap[2] - WIRE, gate[1], gate[2], gate[3])

    # REF
    drain = devices["MP2"].pin("D")
    bus = devices["MR1"].pin("D")
    start = (tech.snap((drain[0] + drain[2]) / 2), tech.snap((drain[1] + drain[3]) / 2))
    end = (tech.snap(bus[2] - VIA_PAD / 2), tech.snap((bus[1] + bus[3]) / 2))
    _via(cell, *start)
    _via(cell, *end)
    _wire(cell, [start, (start[0], end[1]), end])
    ref = _wire(cell, [(start[0], end[1]), (right_edge, end[1])])

    # IN
    bus = devices["MI1"].pin("D")
    start = (tech.snap(bus[0] + VIA_PAD / 2), tech.snap((bus[1] + bus[3]) / 2))
    _via(cell, *start)
    entry = _wire(cell, [start, (left_edge, start[1])])

    # ports
    label(cell, "met2", "IN", _end(entry, "left"))
    label(cell, "met2", "IBIAS", _end(ibias, "left"))
    label(cell, "met2", "REF", _end(ref, "right"))
    label(cell, "met1", "VDD", ring_sides["top"])
    label(cell, "met1", "VSS", _shift(guard.pin("VSS", "met1"), ring_x0, ring_y0))

    # The hand-written schematic is the cell's LVS reference, so the generator
    # gives only the ports.
    cell.flatten()
    netlist = Subcircuit(NAME, PORTS)
    pins = {
        "IN": [("met2", _end(entry, "left"))],
        "IBIAS": [("met2", _end(ibias, "left"))],
        "REF": [("met2", _end(ref, "right"))],
        "VDD": [("met1", box) for box in ring_sides.values()],
        "VSS": [("met1", box) for box in guard_sides.values()],
    }
    return Drawn(cell, netlist, pins)


def _size(box):
    return tech.snap(box[2] - box[0]), tech.snap(box[3] - box[1])


def _shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def _sides(pins):
    boxes = [box for _, box in pins]
    return {
        "left": min(boxes, key=lambda box: box[0]),
        "right": max(boxes, key=lambda box: box[2]),
        "bottom": min(boxes, key=lambda box: box[1]),
        "top": max(boxes, key=lambda box: box[3]),
    }


def _via(cell, x, y):
    half = VIA_PAD / 2
    box = (tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half))
    rect(cell, "met1", *box)
    rect(cell, "met2", *box)
    cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)


def _via_array(cell, box):
    rect(cell, "met2", *box)
    cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)


def _wire(cell, points, layer="met2"):
    """Draw an orthogonal path of the wire width and return its segments."""
    half = WIRE / 2
    segments = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        segments.append(rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))
    return segments


def _end(segments, side):
    box = segments[-1]
    if side == "left":
        return (box[0], box[1], tech.snap(box[0] + STUB), box[3])
    return (tech.snap(box[2] - STUB), box[1], box[2], box[3])
