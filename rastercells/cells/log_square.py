"""The log-and-square stage: two stacks of two body-tied nfets and the reference mirror.

The interior of the deep n-well holds three columns. The stacks' long narrow
devices lie one above the other in the left column, the input stack at the
bottom and each stack with its lower device below, every device in an isolated
p-well of its own. The nfet mirror fills the middle column in two more islands,
and the pfet mirror the right column in the interior's n-well. Local wiring is
met1, and every net that leaves a column is met2, except IBIAS and PBIAS, which
climb on met1 in the gaps either side of the nfet mirror.
"""

import gdstk

from rastercells import tech
from rastercells.cells.wiring import VIA_PAD, WIRE, Island, Placed, enclose, end as wire_end, port_pins, size, via, via_array, wire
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

# columns from the left, each with its devices from the bottom
COLUMNS = (("MI2", "MI1", "MR2", "MR1"), ("MB1", "MB2"), ("MP1", "MP2"))

# each nfet's island and its net, the nfet's source
ISLAND_NETS = {"MI2": "VSS", "MI1": "MID", "MR2": "VSS", "MR1": "RMID", "MB1": "VSS", "MB2": "VSS"}

# Columns and rows keep more than the n-well width apart to leave room for risers.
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


def islands(cells=None):
    """Every isolated p-well that the cell draws, as its device, its net and its box in um."""
    return _islands(_floorplan(*sizes(cells)))


def _islands(plan):
    return [Island(name, ISLAND_NETS[name], box) for name, (_, box, _) in plan.items() if name in ISLAND_NETS]


def _floorplan(stack_size, mirror_size):
    """Each device's drawing, box in the cell and origin, by name.

    An nfet's box is its island and a pfet's its footprint.
    """
    drawings = []
    for device, entry in ((NFET, stack_size), (NFET, mirror_size), (PFET, mirror_size)):
        arguments = (device, entry["w"], entry["l"], entry["fingers"])
        outline = island(*arguments, body="source") if device == NFET else footprint(*arguments, body="source")
        drawings.append((mos(*arguments, body="source", labels=False), outline))

    plan = {}
    left = 0.0
    for names, (drawn, outline) in zip(COLUMNS, drawings):
        width, height = size(outline)
        for row, name in enumerate(names):
            bottom = tech.snap(row * (height + GAP))
            box = (left, bottom, tech.snap(left + width), tech.snap(bottom + height))
            plan[name] = (drawn, box, (tech.snap(left - outline[0]), tech.snap(bottom - outline[1])))
        left = tech.snap(left + width + GAP)
    return plan


def log_square(kit=tech.KIT, cells=None):
    tech.check_kit(kit)
    cell = gdstk.Cell(NAME)

    # floorplan
    plan = _floorplan(*sizes(cells))
    devices = {name: Placed(drawn, *origin) for name, (drawn, _, origin) in plan.items()}
    boxes = {name: box for name, (_, box, _) in plan.items()}
    island_boxes = [entry.box for entry in _islands(plan)]
    inner_width = max(box[2] for box in boxes.values())
    inner_height = max(box[3] for box in boxes.values())

    for placed in devices.values():
        cell.add(gdstk.Reference(placed.drawn.cell, origin=(placed.x, placed.y)))

    # rings
    rings = enclose(cell, inner_width, inner_height, island_boxes)
    ring_sides, guard_sides = rings.ring_sides, rings.guard_sides
    left_edge, right_edge = rings.left_edge, rings.right_edge

    # gaps beside the nfet mirror
    vss_x = tech.snap(boxes["MB1"][0] - 2 * GAP / 3)
    ibias_x = tech.snap(boxes["MB1"][0] - GAP / 3)
    pbias_x = tech.snap(boxes["MP1"][0] - GAP / 2)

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
    for device in ("MP1", "MP2"):
        source = devices[device].pin("S")
        rect(cell, "met1", source[0], source[1], ring_sides["right"][2], source[3])

    # ground bus along the bottom row
    bottom_sources = [devices[device].pin("S") for device in ("MI2", "MB1")]
    bus = (bottom_sources[0][0], bottom_sources[0][1], bottom_sources[-1][2], bottom_sources[0][3])
    rect(cell, "met2", *bus)
    for source in bottom_sources:
        via_array(cell, source)
        drop = (source[0], guard_sides["bottom"][1], source[0] + 1.0, bus[3])
        rect(cell, "met2", *drop)
        via_array(cell, (drop[0], guard_sides["bottom"][1], drop[2], guard_sides["bottom"][3]))

    # ground of MR2 and MB2 down the gap left of the nfet mirror
    source = devices["MR2"].pin("S")
    lower = (tech.snap(source[2] - VIA_PAD / 2), tech.snap((source[1] + source[3]) / 2))
    source = devices["MB2"].pin("S")
    upper = (tech.snap(source[0] + VIA_PAD / 2), tech.snap((source[1] + source[3]) / 2))
    via(cell, *lower)
    via(cell, *upper)
    wire(cell, [lower, (vss_x, lower[1])])
    wire(cell, [upper, (vss_x, upper[1]), (vss_x, tech.snap((bus[1] + bus[3]) / 2))])

    # IBIAS up the same gap
    # IBIAS leaves between the two reference stack devices, above the ground.
    strap = devices["MB1"].pin("G")
    gate = devices["MB2"].pin("G")
    rect(cell, "met1", ibias_x - WIRE / 2, strap[1], ibias_x + WIRE / 2, gate[3])
    for pad in (strap, gate):
        rect(cell, "met1", ibias_x - WIRE / 2, pad[1], pad[2], pad[3])
    ibias_y = tech.snap((boxes["MR2"][3] + boxes["MR1"][1]) / 2)
    via(cell, ibias_x, ibias_y)
    ibias = wire(cell, [(ibias_x, ibias_y), (left_edge, ibias_y)])

    # PBIAS up the gap right of the nfet mirror
    drain = devices["MB2"].pin("D")
    strap = devices["MP1"].pin("G")
    gate = devices["MP2"].pin("G")
    rect(cell, "met1", drain[0], drain[1], pbias_x + WIRE / 2, drain[3])
    rect(cell, "met1", pbias_x - WIRE / 2, strap[1], pbias_x + WIRE / 2, max(drain[3], gate[3]))
    for pad in (strap, gate):
        rect(cell, "met1", pbias_x - WIRE / 2, pad[1], pad[2], pad[3])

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
