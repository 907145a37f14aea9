"""The log-and-square stage: two stacks of two body-tied nfets and the reference mirror.

The interior of the deep n-well holds three columns of isolated p-wells. The
input stack sits on the left, the nfet mirror in the middle and the reference
stack on the right, each stack with its lower device at the bottom. The pfet
mirror runs along the top in the interior's n-well. Local wiring is met1, and
every net that leaves a column is met2.
"""

import gdstk

from rastercells import tech
from rastercells.cells.wiring import VIA_PAD, WIRE, Placed, enclose, end as wire_end, port_pins, size, via, via_array, wire
from rastercells.draw import Drawn, rect
from rastercells.netlist import Subcircuit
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

# Straps stay under 3 um wide so that the wide-metal spacing never applies.
STRAP = 2.5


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
    stack_width, stack_height = size(stack_island)
    mirror_width, mirror_height = size(nmirror_island)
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
    pfet_width, pfet_height = size(pmirror_box)
    inner_width = tech.snap(max(columns[2] + stack_width, columns[2] + pfet_width))
    inner_height = tech.snap(top_row + pfet_height)

    for placed in devices.values():
        cell.add(gdstk.Reference(placed.drawn.cell, origin=(placed.x, placed.y)))

    # rings
    rings = enclose(cell, inner_width, inner_height, islands)
    ring_sides, guard_sides = rings.ring_sides, rings.guard_sides
    left_edge, right_edge = rings.left_edge, rings.right_edge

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
        via_array(cell, source)
    for source in (bottom_sources[0], bottom_sources[-1]):
        drop = (source[0], guard_sides["bottom"][1], source[0] + 1.0, bus[3])
        rect(cell, "met2", *drop)
        via_array(cell, (drop[0], guard_sides["bottom"][1], drop[2], guard_sides["bottom"][3]))
    source = devices["MB2"].pin("S")
    riser_x = tech.snap(columns[2] - GAP / 2)
    via(cell, source[2] - VIA_PAD / 2, (source[1] + source[3]) / 2)
    wire(cell, [(source[2] - VIA_PAD / 2, (source[1] + source[3]) / 2), (riser_x, (source[1] + source[3]) / 2), (riser_x, bus[1] + WIRE / 2)])

    # IBIAS
    strap = devices["MB1"].pin("G")
    gate = devices["MB2"].pin("G")
    column_x = tech.snap(gate[0] + VIA_PAD / 2)
    strap_y = tech.snap((strap[1] + devices["MB1"].pin("D")[3]) / 2)
    gate_y = tech.snap((gate[1] + gate[3]) / 2)
    via(cell, column_x, strap_y)
    via(cell, column_x, gate_y)
    wire(cell, [(column_x, strap_y), (column_x, gate_y)])
    ibias = wire(cell, [(column_x, strap_y), (left_edge, strap_y)])

    # PBIAS
    drain = devices["MB2"].pin("D")
    strap = devices["MP1"].pin("D")
    start = (tech.snap((drain[0] + drain[2]) / 2), tech.snap((drain[1] + drain[3]) / 2))
    end = (tech.snap((strap[0] + strap[2]) / 2), tech.snap((strap[1] + strap[3]) / 2))
    via(cell, *start)
    via(cell, *end)
    wire(cell, [start, (start[0], end[1]), end])
    gate = devices["MP2"].pin("G")
    rect(cell, "met1", strap[2] - WIRE, gate[1], gate[2], gate[3])

    # REF
    drain = devices["MP2"].pin("D")
    bus = devices["MR1"].pin("D")
    start = (tech.snap((drain[0] + drain[2]) / 2), tech.snap((drain[1] + drain[3]) / 2))
    end = (tech.snap(bus[2] - VIA_PAD / 2), tech.snap((bus[1] + bus[3]) / 2))
    via(cell, *start)
    via(cell, *end)
    wire(cell, [start, (start[0], end[1]), end])
    ref = wire(cell, [(start[0], end[1]), (right_edge, end[1])])

    # IN
    bus = devices["MI1"].pin("D")
    start = (tech.snap(bus[0] + VIA_PAD / 2), tech.snap((bus[1] + bus[3]) / 2))
    via(cell, *start)
    entry = wire(cell, [start, (left_edge, start[1])])

    # ports
    # The hand-written schematic is the cell's LVS reference, so the generator
    # gives only the ports.
    cell.flatten()
    signals = {
        "IN": ("met2", wire_end(entry, "left")),
        "IBIAS": ("met2", wire_end(ibias, "left")),
        "REF": ("met2", wire_end(ref, "right")),
    }
    pins = port_pins(cell, signals, ring_sides, guard_sides)
    netlist = Subcircuit(NAME, PORTS)
    return Drawn(cell, netlist, pins)
