"""The root-and-exponentiate stage: a body-tied nfet stack with its cascode, and the cascoded pfet mirror that copies its current to OUT.

The devices that the stack and the cascode bias need sit in a band along the
bottom of the deep n-well's interior. On the left the nfets sit in two rows of
isolated p-wells, MQ2 and MQB below and MQ1 and its cascode MQC above, with
MKB over the stack in the interior's n-well. The output cascodes MKO0 and MKO1
follow on the right. The output mirror fills the top. Local wiring is met1.
The nets that join the band to the mirror run on met2 tracks in a channel
between them, and met1 risers climb to the tracks from the band and from the
mirror's spines.
"""

from typing import NamedTuple

import gdstk

from rastercells import tech
from rastercells.cells.wiring import VIA_PAD, WIRE, Island, Placed, enclose, end as wire_end, port_pins, shift, via, via_array, wire
from rastercells.draw import Drawn, cuts, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives import mirror as current_mirror
from rastercells.primitives.mos import footprint, island, mos
from rastercells.sizing import SizingError, load, mirror_sizes

NAME = "root_exp"
PORTS = ["IN", "CASCODE", "OUT", "VDD", "VSS"]

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# device, body and body net of each single device
SINGLES = {
    "MQ1": (NFET, "source", "MID"),
    "MQ2": (NFET, "source", "VSS"),
    "MQC": (NFET, "tap", "VSS"),
    "MQB": (NFET, "source", "VSS"),
    "MKB": (PFET, "source", "VDD"),
    "MKO0": (PFET, "tap", "VDD"),
    "MKO1": (PFET, "tap", "VDD"),
}
MATCHED = (("MQ1", "MQ2"), ("MKO0", "MKO1"))
OUTPUT_MIRROR = ("MPO0", "MPO1")

# Channel tracks from the bottom up. A0 and A1 climb on met2 over their
# cascodes, so they take the lowest tracks, and no track above them reaches
# that far right.
TRACKS = ("A0", "A1", "PO", "PK", "CASCODE")
TRACK_PITCH = 0.5

# width of the VSS drop to the guard ring
DROP = 1.0

# Straps stay under 3 um wide so that the wide-metal spacing never applies.
STRAP = 2.5


class Band(NamedTuple):
    """The bottom band's devices, each as its name, drawing, box in the cell and origin, and the x where PK climbs."""

    devices: list
    climb: float


def sizes(cells=None):
    """The w, l and fingers of each single device, and the output mirror's sizes under "output"."""
    all_cells = load() if cells is None else cells
    devices = all_cells.get(NAME, {})
    unknown = sorted(set(devices) - set(SINGLES) - set(OUTPUT_MIRROR))
    if unknown:
        raise SizingError(f"the sizing gives {', '.join(unknown)} for {NAME}, which the layout does not draw")

    found = {}
    for name, (device, _, _) in SINGLES.items():
        if name not in devices:
            raise SizingError(f"the sizing gives no {name} for {NAME}")
        entry = devices[name]
        if not isinstance(entry, dict):
            raise SizingError(f"the sizing gives {name} of {NAME} as {entry!r}, not a table of device, w, l and fingers")
        try:
            given = entry["device"]
            units = entry.get("units", 1)
            found[name] = {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"]}
        except KeyError as error:
            raise SizingError(f"the sizing gives {name} of {NAME} without {error}") from None
        if given != device:
            raise SizingError(f"the sizing gives {name} of {NAME} as {given}, and the layout draws {device}")
        if units != 1:
            raise SizingError(f"the sizing gives {name} of {NAME} {units} units, and the layout draws one")

    for group in MATCHED:
        shapes = {tuple(found[name].values()) for name in group}
        if len(shapes) != 1:
            raise SizingError(f"the sizing gives {', '.join(group)} of {NAME} unequal sizes {sorted(shapes)}")

    output = mirror_sizes(NAME, OUTPUT_MIRROR, all_cells)
    if output["device"] != PFET:
        raise SizingError(f"the sizing gives {', '.join(OUTPUT_MIRROR)} of {NAME} as {output['device']}, and the layout draws {PFET}")
    found["output"] = output
    return found


def islands(cells=None):
    """Every isolated p-well that the cell draws, as its device, its net and its box in um."""
    return _islands(_band(sizes(cells)))


def _islands(band):
    return [Island(name, SINGLES[name][2], box) for name, _, box, _ in band.devices if SINGLES[name][0] == NFET]


def _band(size):
    """Where each device of the bottom band goes, and where PK climbs from MQB's drain.

    An nfet's box is its island. A pfet's is its footprint, whose n-well already
    keeps the thick-oxide spacings to an island, so a pfet may abut an island.
    Two islands keep the n-well width between them. PK climbs at the right end
    of MQB's drain bus, or right of MQC where MQC reaches further.
    """
    outlines = {}
    drawings = {}
    for name, (device, body, _) in SINGLES.items():
        entry = size[name]
        arguments = (device, entry["w"], entry["l"], entry["fingers"])
        outlines[name] = island(*arguments, body=body) if device == NFET else footprint(*arguments, body=body)
        drawings[name] = mos(*arguments, body=body, labels=False)

    def width(name):
        return tech.snap(outlines[name][2] - outlines[name][0])

    def height(name):
        return tech.snap(outlines[name][3] - outlines[name][1])

    def origin(name):
        left, bottom = corners[name]
        return tech.snap(left - outlines[name][0]), tech.snap(bottom - outlines[name][1])

    # nfet rows, with MKB over the stack
    right_column = tech.snap(max(width("MQ2"), width("MQ1"), width("MKB")) + tech.NWELL_WIDTH)
    upper_row = tech.snap(max(height("MQ2"), height("MQB")) + tech.NWELL_WIDTH)
    stack_top = tech.snap(upper_row + max(height("MQ1"), height("MQC")))
    corners = {
        "MQ2": (0.0, 0.0),
        "MQB": (right_column, 0.0),
        "MQ1": (0.0, upper_row),
        "MQC": (right_column, upper_row),
        "MKB": (0.0, stack_top),
    }

    # PK's climb
    drain = shift(drawings["MQB"].pin("D"), *origin("MQB"))
    cascode_right = tech.snap(right_column + width("MQC"))
    climb = max(tech.snap(drain[2] - WIRE / 2), tech.snap(cascode_right + tech.MET1_SPACING + WIRE / 2))

    # output cascodes
    x = tech.snap(max(right_column + width("MQB"), cascode_right, climb + WIRE / 2 + tech.MET1_SPACING))
    for name in ("MKO0", "MKO1"):
        corners[name] = (x, 0.0)
        x = tech.snap(x + width(name))

    placed = []
    for name in SINGLES:
        left, bottom = corners[name]
        box = (left, bottom, tech.snap(left + width(name)), tech.snap(bottom + height(name)))
        placed.append((name, drawings[name], box, origin(name)))
    return Band(placed, climb)


def root_exp(kit=tech.KIT, cells=None):
    tech.check_kit(kit)
    size = sizes(cells)
    cell = gdstk.Cell(NAME)

    # bottom band
    band = _band(size)
    devices = {name: Placed(drawn, *origin) for name, drawn, _, origin in band.devices}
    island_boxes = [entry.box for entry in _islands(band)]
    band_right = max(box[2] for _, _, box, _ in band.devices)
    band_top = max(box[3] for _, _, box, _ in band.devices)

    # channel tracks
    first = tech.snap(max(placed.pin("D")[3] for placed in devices.values()) + tech.MET1_SPACING + VIA_PAD / 2)
    levels = {net: tech.snap(first + index * TRACK_PITCH) for index, net in enumerate(TRACKS)}

    # output mirror above the channel
    output = size["output"]
    arguments = (output["device"], output["w"], output["l"], output["ratios"])
    mirrored = _unlabelled(current_mirror.mirror(*arguments, fingers=output["fingers"], diode=False))
    mirror_box = current_mirror.footprint(*arguments, fingers=output["fingers"], diode=False)
    lowest = min(box[1] for pins in mirrored.pins.values() for _, box in pins)

    # The mirror's lowest metal clears the top track's vias, and its n-well stays above the islands.
    mirror_x = tech.snap(-mirror_box[0])
    mirror_y = tech.snap(max(levels[TRACKS[-1]] + VIA_PAD / 2 + tech.MET1_SPACING - lowest, band_top - mirror_box[1]))
    inner_width = tech.snap(max(band_right, mirror_box[2] - mirror_box[0]))
    inner_height = tech.snap(mirror_y + mirror_box[3])

    for placed in devices.values():
        cell.add(gdstk.Reference(placed.drawn.cell, origin=(placed.x, placed.y)))
    cell.add(gdstk.Reference(mirrored.cell, origin=(mirror_x, mirror_y)))

    def mirror_pin(terminal, index=0):
        return shift(mirrored.pins[terminal][index][1], mirror_x, mirror_y)

    # rings
    rings = enclose(cell, inner_width, inner_height, island_boxes)
    ring_sides, guard_sides = rings.ring_sides, rings.guard_sides
    left_edge, right_edge = rings.left_edge, rings.right_edge

    # diode connections
    for name in ("MQ2", "MKB"):
        gate = devices[name].pin("G")
        drain = devices[name].pin("D")
        rect(cell, "met1", gate[0], gate[1], max(drain[0] + WIRE, gate[2]), drain[3])

    # MID from MQ2's drain up to the foot of MQ1
    drain = devices["MQ2"].pin("D")
    source = devices["MQ1"].pin("S")
    rect(cell, "met1", drain[0], drain[1], min(drain[2], drain[0] + STRAP), source[3])

    # The crossing to MQB's gate runs at the height of MQ2's drain bus or of
    # MQB's gate pad, whichever is higher, so that it passes over the shorter device.
    drain = devices["MQ2"].pin("D")
    gate = devices["MQB"].pin("G")
    low, high = max((drain[1], drain[3]), (gate[1], gate[3]), key=lambda band: band[1])
    rect(cell, "met1", drain[2] - WIRE, drain[1], drain[2], high)
    rect(cell, "met1", drain[2] - WIRE, low, gate[2], high)
    rect(cell, "met1", gate[0], gate[1], gate[2], high)

    # D1 from MQ1's drain down the gap to MQC's source
    drain = devices["MQ1"].pin("D")
    source = devices["MQC"].pin("S")
    gate = devices["MQC"].pin("G")
    x = tech.snap((drain[2] + min(source[0], gate[0])) / 2)
    rect(cell, "met1", drain[0], drain[1], x + WIRE / 2, drain[3])
    rect(cell, "met1", x - WIRE / 2, source[1], x + WIRE / 2, drain[3])
    rect(cell, "met1", x - WIRE / 2, source[1], source[2], source[3])

    # VSS from MQ2 and MQB down to the guard ring
    left = devices["MQ2"].pin("S")
    right = devices["MQB"].pin("S")
    bridge = rect(cell, "met1", left[2], left[1], right[0], left[3])
    via_array(cell, bridge)
    bottom = guard_sides["bottom"]
    rect(cell, "met2", bridge[0], bottom[1], bridge[0] + DROP, bridge[3])
    via_array(cell, (bridge[0], bottom[1], bridge[0] + DROP, bottom[3]))

    # MQC's body tap down to MQB's source on met2
    tap = devices["MQC"].pin("B")
    x = tech.snap((tap[0] + tap[2]) / 2)
    _bus_via(cell, tap, x)
    source_y = tech.snap((right[1] + right[3]) / 2)
    via(cell, x, source_y)
    wire(cell, [(x, tech.snap((tap[1] + tap[3]) / 2)), (x, source_y)])

    # VDD from the pfets to the deep n-well ring
    source = devices["MKB"].pin("S")
    rect(cell, "met1", ring_sides["left"][0], source[1], source[2], source[3])
    for name in ("MKO0", "MKO1"):
        tap = devices[name].pin("B")
        rect(cell, "met1", tap[0], ring_sides["bottom"][1], tap[2], tap[3])
    spine = mirror_pin("S")
    for index in range(1, len(mirrored.pins["S"])):
        bar = mirror_pin("S", index)
        rect(cell, "met1", spine[0], bar[1], ring_sides["right"][2], bar[3])

    # mirror spines down to their tracks
    starts = {}
    for terminal, net in (("G", "PO"), ("D1", "A0"), ("D2", "A1")):
        spine = mirror_pin(terminal)
        centre = tech.snap((spine[0] + spine[2]) / 2)
        rect(cell, "met1", spine[0], levels[net], spine[2], spine[1])
        via(cell, centre, levels[net])
        starts[net] = centre

    # A0 and A1 on met2 over the cascodes, from the middle of each source bus
    for name, net in (("MKO0", "A0"), ("MKO1", "A1")):
        bus = devices[name].pin("S")
        x = tech.snap((bus[0] + bus[2]) / 2)
        _bus_via(cell, bus, x)
        wire(cell, [(x, tech.snap((bus[1] + bus[3]) / 2)), (x, levels[net]), (starts[net], levels[net])])

    # PO
    risers = [_riser_at_left(cell, devices[name].pin("D"), levels["PO"]) for name in ("MQC", "MKO0")]
    wire(cell, [(starts["PO"], levels["PO"]), (max(risers), levels["PO"])])

    # PK
    drain = devices["MQB"].pin("D")
    rect(cell, "met1", drain[0], drain[1], band.climb + WIRE / 2, drain[3])
    risers = [_riser(cell, band.climb, drain[1], levels["PK"])]
    diode = devices["MKB"].pin("D")
    risers.append(_riser(cell, tech.snap(diode[0] + WIRE / 2), diode[3], levels["PK"]))
    risers += [_riser_at_centre(cell, devices[name].pin("G"), levels["PK"]) for name in ("MKO0", "MKO1")]
    wire(cell, [(min(risers), levels["PK"]), (max(risers), levels["PK"])])

    # OUT shares the track of PK, which ends at MKO1's gate, left of its drain bus.
    drain = devices["MKO1"].pin("D")
    x = _riser(cell, tech.snap(drain[2] - WIRE / 2), drain[3], levels["PK"])
    exit_wire = wire(cell, [(x, levels["PK"]), (right_edge, levels["PK"])])

    # CASCODE
    x = _riser_at_centre(cell, devices["MQC"].pin("G"), levels["CASCODE"])
    cascode = wire(cell, [(x, levels["CASCODE"]), (left_edge, levels["CASCODE"])])

    # IN
    gate = devices["MQ1"].pin("G")
    start = (tech.snap((gate[0] + gate[2]) / 2), tech.snap((gate[1] + gate[3]) / 2))
    via(cell, *start)
    entry = wire(cell, [start, (left_edge, start[1])])

    # ports
    # The hand-written schematic is the cell's LVS reference, so the generator
    # gives only the ports.
    cell.flatten()
    signals = {
        "IN": ("met2", wire_end(entry, "left")),
        "CASCODE": ("met2", wire_end(cascode, "left")),
        "OUT": ("met2", wire_end(exit_wire, "right")),
    }
    pins = port_pins(cell, signals, ring_sides, guard_sides)
    netlist = Subcircuit(NAME, PORTS)
    return Drawn(cell, netlist, pins)


def _unlabelled(drawn):
    """Take the mirror's own port labels and pin shapes out, so that only the cell's ports are labelled."""
    pin_layers = {tech.layer(f"{metal}_pin") for metal in ("li", "met1", "met2")}
    drawn.cell.remove(*drawn.cell.labels)
    drawn.cell.remove(*[polygon for polygon in drawn.cell.polygons if (polygon.layer, polygon.datatype) in pin_layers])
    return drawn


def _bus_via(cell, bus, x):
    """A via onto a met1 bus too low for a square via pad.

    The via takes the wider enclosure along the bus and the narrower one across it.
    """
    pad = (tech.snap(x - VIA_PAD / 2), bus[1], tech.snap(x + VIA_PAD / 2), bus[3])
    rect(cell, "met2", *pad)
    cuts(cell, "via", pad, tech.VIA_SIZE, tech.VIA_SPACING, (tech.MET1_VIA_ENCLOSURE_ADJACENT, tech.MET1_VIA_ENCLOSURE))


def _riser(cell, x, bottom, level):
    rect(cell, "met1", x - WIRE / 2, bottom, x + WIRE / 2, level)
    via(cell, x, level)
    return x


def _riser_at_left(cell, box, level):
    return _riser(cell, tech.snap(box[0] + WIRE / 2), box[1], level)


def _riser_at_centre(cell, box, level):
    return _riser(cell, tech.snap((box[0] + box[2]) / 2), box[1], level)
