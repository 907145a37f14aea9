"""The second-order log-domain lowpass: five body-tied nfets in their own islands, four mirrors, the cascodes and the MiM array.

The deep n-well ring holds three bands. The bias mirror fills the bottom band.
The middle band holds, from the left, the level shift mirror, the feedback copy
mirror, the two cascode bias diodes one above the other and the sink mirror.
The top band is one row of single devices. From the left it holds MX and MKN
side by side, each in an island on VSS, then the cascodes and level shift
diodes, and the translinear islands on the right, next to the MiM array.
The array sits right of the deep n-well ring, inside the same guard ring.

Nets run on met1 along horizontal channels between the bands and on met2 where
they drop into a channel from a device. Between the channels they rise in
columns left of the mirrors, whose own tracks are met2, on met1 within a band
and on met2 across a channel. S1 and S2 rise in a column of their own at the
right, where they meet the array. VSS rises from the lower channel to the upper
one for the taps of MX and MKN and on to the top one, where it runs beside IN.
IN's drop crosses the top channel on met3, so that IN meets OUT on no adjacent
metal, and IBIAS leaves with the other signal ports above the top channel.
"""

import gdstk

from rastercells import tech
from rastercells.cells.wiring import STUB, VIA_PAD, WIRE, port_pins, shift, sides, size, via
from rastercells.draw import Drawn, cuts, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives import mirror as current_mirror
from rastercells.primitives import mos as transistor
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mim_array import mim_array
from rastercells.sizing import SizingError, load, mirror_sizes, sized_capacitors

NAME = "lowpass2"
PORTS = ["IN", "OUT", "SHIFTED", "IBIAS", "VDD", "VSS"]

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# drain, gate and source of each translinear nfet, whose body is its source
TRANSLINEAR = {
    "MU": ("VDD", "IN", "S2"),
    "ML2": ("G2", "G2", "S2"),
    "MC": ("FB", "OUT", "S2"),
    "MA": ("VDD", "G2", "S1"),
    "ML1": ("OUT", "OUT", "S1"),
}

# devices with the reference first, whether the reference is a diode, and the drain, gate and source nets
MIRRORS = {
    "bias": (("MN0", "MN1", "MN2", "MN3", "MNT1", "MNT2"), True, ("IB0", "NB", "PK", "PL", "S1", "S2"), "IB0", "VSS"),
    "level": (("MP0", "MP1", "MP2"), False, ("A0", "A1", "A2"), "PB", "VDD"),
    "copy": (("MPC0", "MPC1"), False, ("AC0", "AC1"), "FB", "VDD"),
    "sink": (("MNC0", "MNC1"), True, ("NC", "S2"), "NC", "VSS"),
}

# drain, gate and source of each single pfet, and whether its body is a tap tied to VDD
SINGLES = {
    "MK0": ("PB", "PL", "A0", True),
    "MK1": ("SHIFTED", "PL", "A1", True),
    "MK2": ("E2", "PL", "A2", True),
    "MKC0": ("FB", "PK", "AC0", True),
    "MKC1": ("NC", "PK", "AC1", True),
    "MD1": ("OUT", "OUT", "SHIFTED", True),
    "MD2": ("G2", "G2", "E2", True),
    "MKL": ("PL", "PL", "VDD", False),
    "MKB": ("PK", "PK", "VDD", False),
}

# drain, gate and source of each single nfet, whose body is a tap on VSS in an island of its own
NFET_SINGLES = {
    "MX": ("IBIAS", "IBIAS", "IB0"),
    "MKN": ("PB", "IBIAS", "NB"),
}

# the middle band from the left, with the cascode bias diodes stacked from the bottom
MIDDLE = ("level", "copy", "stack", "sink")
STACK = ("MKL", "MKB")

# the top row from the left
ROW = ("MX", "MKN", "MK0", "MK1", "MK2", "MD1", "MD2", "MKC0", "MKC1", "MU", "ML2", "MC", "MA", "ML1")

# channel trunks from the bottom
# Nets that rise into the upper channel from below come first, so that their
# risers end below the trunks that the top row drops onto. IN runs last in the
# top channel, over a VSS trunk that reaches as far as IN's own. The shield is
# VSS rather than VDD, so that it brings no supply ripple onto the log node.
TRUNKS = {
    "lower": ("VSS", "VDD"),
    "upper": ("PK", "PL", "FB", "NC", "AC1", "AC0", "S2", "S1", "A0", "A1", "A2", "IB0", "NB", "VSS", "SHIFTED", "E2", "VDD"),
    "top": ("PB", "PL", "SHIFTED", "E2", "FB", "PK", "NC", "OUT", "G2", "VDD", "IBIAS", "VSS", "IN"),
}

# nets whose drops from the top row reach their trunk on met3
# IN is the log node, which collapses at every zero crossing of the input, and
# OUT and G2 are nodes of several MΩ. IN's drop therefore crosses their trunks
# on met3, off the adjacent metals, and its riser and exit keep two columns and
# two exits from OUT's.
BRIDGED = ("IN",)

# riser columns from the left, each named after the block on its right
COLUMNS = {
    "level": ("VSS", "IB0", "NB", "PB", "PK", "PL", "A0", "A1", "A2", "FB", "NC", "E2", "OUT", "SHIFTED", "IBIAS", "IN"),
    "copy": ("FB", "AC0", "AC1"),
    "sink": ("NC",),
    "right": ("S2", "S1"),
}

# port exits above the top trunks, from the bottom
# An exit's riser passes the exits below it, so its column lies right of theirs.
EXITS = ("OUT", "SHIFTED", "IBIAS", "IN")

# channel wiring
PITCH = 0.6
MARGIN = 0.6
ROW_GAP = 1.0
ISLAND_GAP = 1.2

# A band keeps this far from a channel, so that a met2 track leaving a mirror
# stays clear of the vias where a riser enters the channel.
CLEARANCE = 0.6

# The MiM array keeps this far from the deep n-well ring, whose n-well it must not cross.
MIM_GAP = 1.0

# met2 and met3 of a via2
VIA2_PAD = tech.snap(tech.VIA2_SIZE + 2 * tech.MET2_VIA2_ENCLOSURE_ADJACENT)


def sizes(cells=None):
    """The sizes that the sizing gives every device the layout draws.

    The translinear nfets share one w, l and fingers and have one unit each.
    A single device takes its units as fingers. A sizing that gives any other
    device, or leaves one out, is refused.
    """
    devices = (load() if cells is None else cells).get(NAME, {})
    drawn = set(TRANSLINEAR) | set(SINGLES) | set(NFET_SINGLES) | {name for group in MIRRORS.values() for name in group[0]}
    extra = sorted(set(devices) - drawn)
    if extra:
        raise SizingError(f"the sizing gives {', '.join(extra)} for {NAME}, which the layout does not draw")
    missing = sorted(drawn - set(devices))
    if missing:
        raise SizingError(f"the sizing gives no {', '.join(missing)} for {NAME}")

    shapes = set()
    for name in TRANSLINEAR:
        entry = _entry(devices, name, NFET)
        if entry["units"] != 1:
            raise SizingError(f"the sizing gives {name} of {NAME} {entry['units']} units, and its island holds one")
        shapes.add((entry["w"], entry["l"], entry["fingers"]))
    if len(shapes) != 1:
        raise SizingError(f"the sizing gives the translinear nfets of {NAME} unequal sizes {sorted(shapes)}")
    w, l, fingers = shapes.pop()

    singles = {}
    for names, polarity in ((SINGLES, PFET), (NFET_SINGLES, NFET)):
        for name in names:
            entry = _entry(devices, name, polarity)
            singles[name] = {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"] * entry["units"]}

    mirrors = {}
    for key, (group, _, _, _, _) in MIRRORS.items():
        mirrors[key] = mirror_sizes(NAME, group, {NAME: devices})
    for key, polarity in (("bias", NFET), ("sink", NFET), ("level", PFET), ("copy", PFET)):
        if mirrors[key]["device"] != polarity:
            raise SizingError(f"the sizing gives the {key} mirror of {NAME} as {mirrors[key]['device']}, not {polarity}")
    return {"translinear": {"w": w, "l": l, "fingers": fingers}, "singles": singles, "mirrors": mirrors}


def _entry(devices, name, device):
    entry = devices[name]
    try:
        found = {key: entry[key] for key in ("device", "w", "l", "fingers", "units")}
    except (KeyError, TypeError) as error:
        raise SizingError(f"the sizing gives {name} of {NAME} without {error}") from None
    if found["device"] != device:
        raise SizingError(f"the sizing gives {name} of {NAME} as {found['device']}, and the layout draws {device}")
    return found


def islands(cells=None):
    """Each isolated p-well that the cell draws, as device names, net and box in um."""
    return _floorplan(sizes(cells))["islands"]


class Part:
    """A drawn primitive placed in the cell, with its pins moved to the cell's coordinates."""

    def __init__(self, drawn, x, y):
        self.drawn = drawn
        self.x = tech.snap(x)
        self.y = tech.snap(y)

    def pins(self, terminal, layer):
        return [shift(box, self.x, self.y) for pin_layer, box in self.drawn.pins[terminal] if pin_layer == layer]

    def pin(self, terminal, layer="met1"):
        return self.pins(terminal, layer)[0]



class Channel:
    """A horizontal band of met1 trunks, one level for each net, that met2 branches drop into."""

    def __init__(self, nets, exits=0):
        self.nets = list(nets)
        self.exits = exits
        self.bottom = None
        self.reach = {}

    @property
    def height(self):
        return tech.snap(2 * MARGIN + (len(self.nets) + self.exits - 1) * PITCH + WIRE)

    @property
    def top(self):
        return tech.snap(self.bottom + self.height)

    def level(self, net):
        if net not in self.nets:
            raise ValueError(f"net {net} has no trunk in this channel")
        return tech.snap(self.bottom + MARGIN + WIRE / 2 + self.nets.index(net) * PITCH)

    def exit_level(self, index):
        return tech.snap(self.bottom + MARGIN + WIRE / 2 + (len(self.nets) + index) * PITCH)

    def connect(self, net, x):
        self.level(net)
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, cell):
        for net, (low, high) in self.reach.items():
            y = self.level(net)
            rect(cell, "met1", low - VIA_PAD / 2, y - WIRE / 2, high + VIA_PAD / 2, y + WIRE / 2)


class Router:
    """Draws branches, risers and trunks, and keeps the met2 verticals of different nets apart."""

    def __init__(self, cell, channels):
        self.cell = cell
        self.channels = channels
        self.verticals = []

    def _clear(self, net, x, low, high, half=VIA_PAD / 2):
        for other, other_x, other_low, other_high, other_half in self.verticals:
            apart = half + other_half + tech.MET2_SPACING - 1e-9
            if other != net and abs(other_x - x) < apart and other_low < high + apart and low < other_high + apart:
                return other, other_x
        return None

    def _vertical(self, net, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        blocked = self._clear(net, x, low, high)
        if blocked:
            raise ValueError(f"met2 of {net} at x = {x} crosses met2 of {blocked[0]} at x = {blocked[1]}")
        self.verticals.append((net, x, low, high, VIA_PAD / 2))
        rect(self.cell, "met2", x - WIRE / 2, low - VIA_PAD / 2, x + WIRE / 2, high + VIA_PAD / 2)

    def _place(self, net, pin, x, spans, half=VIA_PAD / 2):
        first = tech.snap(pin[0] + VIA_PAD / 2)
        last = tech.snap(pin[2] - VIA_PAD / 2)
        if last < first:
            first = last = tech.snap((pin[0] + pin[2]) / 2)
        wanted = tech.snap((pin[0] + pin[2]) / 2 if x is None else min(max(x, first), last))
        steps = int(round((last - first) / tech.GRID))
        places = sorted((tech.snap(first + step * tech.GRID) for step in range(steps + 1)), key=lambda place: abs(place - wanted))
        for place in places:
            if not any(self._clear(net, place, low, high, half) for low, high in spans):
                return place
        raise ValueError(f"branch of {net} finds no free place along its pin {pin}")

    def branch(self, net, channel, pin, x=None):
        """A via on a device pin and a met2 drop from it to the net's trunk.

        The drop takes the free place along the pin nearest to x, which is the
        pin's middle unless given.
        """
        y = tech.snap((pin[1] + pin[3]) / 2)
        level = channel.level(net)
        place = self._place(net, pin, x, [(min(y, level), max(y, level))])
        pin_via(self.cell, pin, place)
        self._vertical(net, place, y, level)
        via(self.cell, place, level)
        channel.connect(net, place)
        return place

    def bridge(self, net, channel, pin, x=None):
        """A branch whose drop is met3, so that it crosses the met1 trunks below its own with met2 between.

        Only its two via stacks take met2, and the place along the pin is
        chosen as a branch's is.
        """
        y = tech.snap((pin[1] + pin[3]) / 2)
        level = channel.level(net)
        place = self._place(net, pin, x, [(y, y), (level, level)], VIA2_PAD / 2)
        pin_via(self.cell, pin, place)
        via(self.cell, place, level)
        for end in (y, level):
            via2(self.cell, place, end)
            self.verticals.append((net, place, end, end, VIA2_PAD / 2))
        rect(self.cell, "met3", place - VIA2_PAD / 2, y - VIA2_PAD / 2, place + VIA2_PAD / 2, level + VIA2_PAD / 2)
        channel.connect(net, place)
        return place

    def riser(self, net, x, y0, y1, join=(), taps=()):
        """A vertical from y0 to y1, met1 outside the channels and met2 across them.

        It joins the trunks of the channels in join. An end outside a channel,
        and each height in taps, takes a via for a met2 track that meets the
        riser there.
        """
        x = tech.snap(x)
        low, high = sorted((tech.snap(y0), tech.snap(y1)))
        crossed = []
        for channel in self.channels:
            if channel.bottom < high and low < channel.top:
                crossed.append((max(low, channel.bottom), min(high, channel.top)))
        crossed.sort()
        y = low
        for bottom, top in crossed:
            if bottom > y:
                rect(self.cell, "met1", x - WIRE / 2, y - VIA_PAD / 2, x + WIRE / 2, bottom + VIA_PAD / 2)
                via(self.cell, x, bottom)
            self._vertical(net, x, bottom, top)
            if top < high:
                via(self.cell, x, top)
            y = top
        if y < high:
            rect(self.cell, "met1", x - WIRE / 2, y - VIA_PAD / 2, x + WIRE / 2, high + VIA_PAD / 2)
        ends = [end for end in (low, high) if not any(bottom <= end <= top for bottom, top in crossed)]
        for end in ends + [tech.snap(tap) for tap in taps]:
            if not low <= end <= high:
                raise ValueError(f"riser of {net} from {low} to {high} misses its tap at {end}")
            if any(channel.bottom - VIA_PAD - tech.MET2_SPACING < end < channel.top + VIA_PAD + tech.MET2_SPACING for channel in self.channels):
                raise ValueError(f"riser of {net} meets a track at {end}, in or too near a channel")
            via(self.cell, x, end)
        for channel in join:
            level = channel.level(net)
            if not low <= level <= high:
                raise ValueError(f"riser of {net} from {low} to {high} misses its trunk at {level}")
            via(self.cell, x, level)
            channel.connect(net, x)


def pin_via(cell, pin, x):
    """A via onto a met1 pin at least 0.26 um tall, with met1 no wider than the pin across it."""
    y = (pin[1] + pin[3]) / 2
    half = VIA_PAD / 2
    height = pin[3] - pin[1]
    if height < tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE - 1e-9:
        raise ValueError(f"pin {pin} is too narrow for a via")
    bottom = tech.snap(max(pin[1], y - half))
    top = tech.snap(min(pin[3], y + half))
    box = (tech.snap(x - half), bottom, tech.snap(x + half), top)
    rect(cell, "met1", *box)
    rect(cell, "met2", x - half, y - half, x + half, y + half)
    across = max(tech.MET1_VIA_ENCLOSURE, int((top - bottom - tech.VIA_SIZE) / 2 / tech.GRID) * tech.GRID)
    cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, (tech.MET1_VIA_ENCLOSURE_ADJACENT, tech.snap(across)))


def via2(cell, x, y):
    """A met2 to met3 via of one cut, centred on a point."""
    box = (tech.snap(x - VIA2_PAD / 2), tech.snap(y - VIA2_PAD / 2), tech.snap(x + VIA2_PAD / 2), tech.snap(y + VIA2_PAD / 2))
    rect(cell, "met2", *box)
    rect(cell, "met3", *box)
    cuts(cell, "via2", box, tech.VIA2_SIZE, tech.VIA2_SPACING, tech.MET2_VIA2_ENCLOSURE_ADJACENT)


def track_exit(cell, part, net, side, x, which):
    """Run one met2 track of a mirror's net out to x on the given side and return its centre line."""
    tracks = sorted(part.pins(net, "met2"), key=lambda box: box[1])
    track = tracks[0] if which == "low" else tracks[-1]
    if side == "left":
        rect(cell, "met2", x - VIA_PAD / 2, track[1], track[0] + VIA_PAD, track[3])
    else:
        rect(cell, "met2", track[2] - VIA_PAD, track[1], x + VIA_PAD / 2, track[3])
    return tech.snap((track[1] + track[3]) / 2)


def zone(nets):
    """The width of a column of risers."""
    return tech.snap(2 * MARGIN + (len(nets) - 1) * PITCH + WIRE)


def _floorplan(sized):
    """Where every primitive, channel and riser goes, in the coordinates of the deep n-well's interior."""
    translinear = sized["translinear"]
    plan = {"mirrors": {}, "singles": {}, "islands": [], "columns": {}}

    # footprints
    boxes = {}
    for key, (_, diode, _, _, _) in MIRRORS.items():
        group = sized["mirrors"][key]
        arguments = (group["device"], group["w"], group["l"], group["ratios"], group["fingers"])
        boxes[key] = current_mirror.island(*arguments, diode=diode) if group["device"] == NFET else current_mirror.footprint(*arguments, diode=diode)
    for name, entry in sized["singles"].items():
        if name in NFET_SINGLES:
            boxes[name] = transistor.island(NFET, entry["w"], entry["l"], entry["fingers"], body="tap")
        else:
            body = "tap" if SINGLES[name][3] else "source"
            boxes[name] = transistor.footprint(PFET, entry["w"], entry["l"], entry["fingers"], body=body)
    island_box = transistor.island(NFET, translinear["w"], translinear["l"], translinear["fingers"], body="source")
    for name in TRANSLINEAR:
        boxes[name] = island_box
    stack_width = max(size(boxes[name])[0] for name in STACK)
    stack_height = tech.snap(sum(size(boxes[name])[1] for name in STACK) + (len(STACK) - 1) * ROW_GAP)

    # columns
    columns = {}

    def column(key, left):
        columns[key] = {net: tech.snap(left + MARGIN + WIRE / 2 + index * PITCH) for index, net in enumerate(COLUMNS[key])}
        return tech.snap(left + zone(COLUMNS[key]))

    # bottom band, from the left edge
    start = column("level", 0.0)
    bias = boxes["bias"]
    plan["mirrors"]["bias"] = (start - bias[0], -bias[1])
    bias_width, bias_height = size(bias)

    # middle band, x only
    x = start
    middle_x = {}
    for key in MIDDLE:
        if key in COLUMNS and key != "level":
            x = column(key, x)
        elif key != MIDDLE[0]:
            x = tech.snap(x + ROW_GAP)
        middle_x[key] = x
        x = tech.snap(x + (stack_width if key == "stack" else size(boxes[key])[0]))
    middle_right = x

    # top row, x only, placed against the right columns
    widths = [size(boxes[name])[0] for name in ROW]
    islanded = set(TRANSLINEAR) | set(NFET_SINGLES)
    gaps = [ISLAND_GAP if first in islanded or second in islanded else ROW_GAP for first, second in zip(ROW, ROW[1:])]
    row_width = tech.snap(sum(widths) + sum(gaps))
    right = max(tech.snap(start + bias_width), middle_right, tech.snap(start + row_width))
    row_x = {}
    x = tech.snap(right - row_width)
    for index, name in enumerate(ROW):
        row_x[name] = x
        x = tech.snap(x + widths[index] + (gaps[index] if index < len(gaps) else 0))
    plan["width"] = column("right", right)
    plan["columns"] = columns

    # channels and bands from the bottom
    channels = {key: Channel(nets, exits=len(EXITS) if key == "top" else 0) for key, nets in TRUNKS.items()}
    plan["channels"] = channels
    channels["lower"].bottom = tech.snap(bias_height + CLEARANCE)
    middle = tech.snap(channels["lower"].top + CLEARANCE)
    band = max([size(boxes[key])[1] for key in MIDDLE if key != "stack"] + [stack_height])
    channels["upper"].bottom = tech.snap(middle + band + CLEARANCE)
    row = tech.snap(channels["upper"].top + CLEARANCE)
    row_height = max(size(boxes[name])[1] for name in ROW)
    channels["top"].bottom = tech.snap(row + row_height + CLEARANCE)
    plan["height"] = channels["top"].top

    # placements
    for key in MIDDLE:
        if key == "stack":
            y = middle
            for name in STACK:
                box = boxes[name]
                plan["singles"][name] = (middle_x[key] - box[0], y - box[1])
                y = tech.snap(y + size(box)[1] + ROW_GAP)
        else:
            box = boxes[key]
            plan["mirrors"][key] = (middle_x[key] - box[0], middle - box[1])
    for name in ROW:
        box = boxes[name]
        plan["singles"][name] = (row_x[name] - box[0], row - box[1])
        if name in islanded:
            island = shift(box, *plan["singles"][name])
            net = TRANSLINEAR[name][2] if name in TRANSLINEAR else "VSS"
            plan["islands"].append({"devices": (name,), "net": net, "box": island})

    # mirror islands
    for key in ("bias", "sink"):
        plan["islands"].append({"devices": MIRRORS[key][0], "net": "VSS", "box": shift(boxes[key], *plan["mirrors"][key])})
    return plan


def lowpass2(kit=tech.KIT, cells=None, capacitors=None):
    """Draw the cell from the sizing's cells part and capacitors, the unit side and the two unit counts."""
    tech.check_kit(kit)
    sized = sizes(cells)
    if capacitors is None:
        capacitors = sized_capacitors()
    side, units = capacitors
    plan = _floorplan(sized)
    channels = plan["channels"]
    lower, upper, top = (channels[key] for key in ("lower", "upper", "top"))
    columns = plan["columns"]
    cell = gdstk.Cell(NAME)

    # primitives
    parts = {}
    for key, (_, diode, _, _, _) in MIRRORS.items():
        group = sized["mirrors"][key]
        drawn = current_mirror.mirror(group["device"], group["w"], group["l"], group["ratios"], group["fingers"], diode=diode, name=f"{NAME}_{key}")
        parts[key] = Part(drawn, *plan["mirrors"][key])
    translinear = sized["translinear"]
    island_device = transistor.mos(NFET, translinear["w"], translinear["l"], translinear["fingers"], body="source", labels=False)
    for name in TRANSLINEAR:
        parts[name] = Part(island_device, *plan["singles"][name])
    for name, entry in sized["singles"].items():
        if name in NFET_SINGLES:
            device, body = NFET, "tap"
        else:
            device, body = PFET, "tap" if SINGLES[name][3] else "source"
        drawn = transistor.mos(device, entry["w"], entry["l"], entry["fingers"], body=body, labels=False)
        parts[name] = Part(drawn, *plan["singles"][name])
    for part in parts.values():
        cell.add(gdstk.Reference(part.drawn.cell, origin=(part.x, part.y)))

    router = Router(cell, list(channels.values()))
    bias, level, copy, sink = (parts[key] for key in ("bias", "level", "copy", "sink"))

    # diode straps
    straps = {}
    for name in ("MX", "MKL", "MKB", "MD1", "MD2", "ML2", "ML1"):
        gate = parts[name].pin("G")
        drain = parts[name].pin("D")
        straps[name] = rect(cell, "met1", gate[0], gate[1], max(drain[0] + WIRE, gate[2]), drain[3])

    # left risers
    left = columns["level"]
    exits = {}
    for net, terminal in (("IB0", "D1"), ("NB", "D2"), ("PK", "D3"), ("PL", "D4")):
        exits[net] = track_exit(cell, bias, terminal, "left", left[net], "high")
    for net, terminal in (("A0", "D1"), ("A1", "D2"), ("A2", "D3")):
        exits[net] = track_exit(cell, level, terminal, "left", left[net], "high")
    level_gate = track_exit(cell, level, "G", "left", left["PB"], "high")
    router.riser("VSS", left["VSS"], lower.level("VSS"), top.level("VSS"), join=[lower, upper, top])
    router.riser("PB", left["PB"], level_gate, top.level("PB"), join=[top])
    for net in ("PK", "PL"):
        router.riser(net, left[net], exits[net], top.level(net), join=[upper, top])
    for net in ("IB0", "NB", "A0", "A1", "A2"):
        router.riser(net, left[net], exits[net], upper.level(net), join=[upper])
    for net in ("FB", "NC", "E2"):
        router.riser(net, left[net], upper.level(net), top.level(net), join=[upper, top])
    for index, net in enumerate(EXITS):
        joined = [channel for channel in (upper, top) if net in channel.nets]
        router.riser(net, left[net], joined[0].level(net), top.exit_level(index), join=joined)

    # copy and sink risers
    for net, terminal in (("FB", "G"), ("AC0", "D1"), ("AC1", "D2")):
        y = track_exit(cell, copy, terminal, "left", columns["copy"][net], "high")
        router.riser(net, columns["copy"][net], y, upper.level(net), join=[upper])
    y = track_exit(cell, sink, "D1", "left", columns["sink"]["NC"], "high")
    router.riser("NC", columns["sink"]["NC"], y, upper.level("NC"), join=[upper])

    # right risers
    right = columns["right"]
    s1_exit = track_exit(cell, bias, "D5", "right", right["S1"], "high")
    router.riser("S1", right["S1"], s1_exit, upper.level("S1"), join=[upper])
    s2_exit = track_exit(cell, bias, "D6", "right", right["S2"], "high")
    sink_exit = track_exit(cell, sink, "D2", "right", right["S2"], "high")
    router.riser("S2", right["S2"], s2_exit, upper.level("S2"), join=[upper], taps=[sink_exit])

    # supplies of the mirrors
    spine = bias.pin("S")
    rect(cell, "met1", spine[0], spine[3] - 1.0, spine[2], lower.level("VSS") + WIRE / 2)
    lower.connect("VSS", _middle(spine))
    router.branch("VSS", lower, _bottom_bar(sink))
    router.branch("VDD", lower, _bottom_bar(level))
    router.branch("VDD", lower, _bottom_bar(copy))

    # cascode bias diodes
    for index, name in enumerate(STACK):
        part = parts[name]
        drain_net, _, source_net, _ = SINGLES[name]
        strap = straps[name]
        source = part.pin("S")
        router.branch(drain_net, upper, strap, strap[2 - 2 * (index % 2)])
        router.branch(source_net, lower, source, source[2 * (index % 2)])

    # top row
    for name in ROW:
        part = parts[name]
        if name in TRANSLINEAR:
            drain_net, gate_net, source_net = TRANSLINEAR[name]
            body_net = None
        elif name in NFET_SINGLES:
            drain_net, gate_net, source_net = NFET_SINGLES[name]
            body_net = "VSS"
        else:
            drain_net, gate_net, source_net, tapped = SINGLES[name]
            body_net = "VDD" if tapped else None
        drain = straps.get(name, part.pin("D"))
        if drain_net != gate_net:
            drop = router.bridge if gate_net in BRIDGED else router.branch
            drop(gate_net, top, part.pin("G"))
        router.branch(drain_net, top, drain, drain[2])
        source = part.pin("S")
        router.branch(source_net, upper, source, source[0])
        if body_net:
            tap = part.pin("B")
            router.branch(body_net, upper, tap, tap[2])

    # VSS beside IN
    top.connect("VSS", top.reach["IN"][1])

    # supply trunks
    ring_right = tech.snap(plan["width"] + tech.HV_NWELL_NTAP_ENCLOSURE)
    for channel in channels.values():
        if "VDD" in channel.reach:
            channel.connect("VDD", ring_right + VIA_PAD / 2)
        channel.draw(cell)

    # rings
    boxes = [entry["box"] for entry in plan["islands"]]
    ring = dnw_ring(plan["width"], plan["height"], islands=boxes, net="VDD", name=f"{NAME}_dnw_ring")
    cell.add(gdstk.Reference(ring.cell))
    (ring_x0, ring_y0), (ring_x1, ring_y1) = ring.cell.bounding_box()

    # capacitors
    array = mim_array(side, units, name=f"{NAME}_mim_array")
    (array_x0, array_y0), (array_x1, array_y1) = array.cell.bounding_box()
    plate = array.pins["BOTTOM"][0][1]
    mim_x = tech.snap(ring_x1 + MIM_GAP - plate[0] - tech.MET3_CAPM_ENCLOSURE)
    mim_y = tech.snap(ring_y0 - array_y0)
    cell.add(gdstk.Reference(array.cell, origin=(mim_x, mim_y)))
    top1 = shift(array.pins["TOP1"][0][1], mim_x, mim_y)
    top2 = shift(array.pins["TOP2"][0][1], mim_x, mim_y)
    plate = shift(plate, mim_x, mim_y)
    capm_left = tech.snap(plate[0] + tech.MET3_CAPM_ENCLOSURE)

    # S1 to TOP1
    pad_right = tech.snap(capm_left - tech.MET3_CAPM_SPACING - 0.6)
    _landing(cell, pad_right, s1_exit)
    rect(cell, "met2", right["S1"], s1_exit - WIRE / 2, pad_right - 1.0, s1_exit + WIRE / 2)
    rect(cell, "met4", pad_right - 0.6, s1_exit - 0.25, top1[2], s1_exit + 0.25)

    # S2 to TOP2, over the top of the array
    # S2 leaves the sink's track above S1's landing, so that its met4 leg up
    # the side of the array never crosses S1's met4.
    leg = tech.snap(top1[0] - tech.MET4_SPACING - 2.0)
    strap = tech.snap(top2[3] + tech.MET4_SPACING)
    rect(cell, "met4", leg, strap, top2[2], strap + 0.5)
    rect(cell, "met4", top2[0], top2[3] - 0.5, top2[2], strap + 0.5)
    rect(cell, "met4", leg, sink_exit - 0.25, leg + 0.5, strap + 0.5)
    pad_right = tech.snap(leg + 0.5)
    _landing(cell, pad_right, sink_exit)
    rect(cell, "met2", right["S2"], sink_exit - WIRE / 2, pad_right - 1.0, sink_exit + WIRE / 2)

    # guard ring
    inner_x0 = ring_x0
    inner_y0 = ring_y0
    inner_x1 = max(ring_x1, mim_x + array_x1)
    inner_y1 = max(ring_y1, strap + 0.5)
    guard = guard_ring(tech.snap(inner_x1 - inner_x0), tech.snap(inner_y1 - inner_y0), kind="p", net="VSS", name=f"{NAME}_guard_ring")
    cell.add(gdstk.Reference(guard.cell, origin=(tech.snap(inner_x0), tech.snap(inner_y0))))
    guard_sides = sides([(layer_name, shift(box, inner_x0, inner_y0)) for layer_name, box in guard.pins["VSS"]])
    ring_sides = sides(ring.pins["VDD"])
    (outer_x0, _), (outer_x1, _) = guard.cell.bounding_box()
    left_edge = tech.snap(inner_x0 + outer_x0 - STUB)

    # VSS of the bias mirror and the capacitor plate
    bar = _bottom_bar(bias)
    for x in (bar[0], bar[2] - 1.0):
        drop = (tech.snap(x), guard_sides["bottom"][1], tech.snap(x + 1.0), bar[3])
        rect(cell, "met2", *drop)
        cuts(cell, "via", (drop[0], bar[1], drop[2], bar[3]), tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)
        cuts(cell, "via", (drop[0], guard_sides["bottom"][1], drop[2], guard_sides["bottom"][3]), tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)
    middle = tech.snap((plate[0] + plate[2]) / 2)
    tab = (tech.snap(middle - 2.0), guard_sides["bottom"][1], tech.snap(middle + 2.0), plate[1] + 0.1)
    rect(cell, "met3", *tab)
    stack = (tab[0], guard_sides["bottom"][1], tab[2], guard_sides["bottom"][3])
    rect(cell, "met2", *stack)
    cuts(cell, "via", stack, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)
    cuts(cell, "via2", stack, tech.VIA2_SIZE, tech.VIA2_SPACING, tech.MET2_VIA2_ENCLOSURE_ADJACENT)

    # ports that leave the top channel
    signals = {}
    for index, net in enumerate(EXITS):
        y = top.exit_level(index)
        rect(cell, "met2", left_edge, y - WIRE / 2, left[net], y + WIRE / 2)
        signals[net] = ("met2", (left_edge, y - WIRE / 2, left_edge + STUB, y + WIRE / 2))

    # ports
    cell.flatten()
    for text in list(cell.labels):
        cell.remove(text)
    for layer_name in ("met1_pin", "met2_pin", "met3_pin", "met4_pin"):
        layer, datatype = tech.layer(layer_name)
        cell.filter([(layer, datatype)], remove=True)
    # The hand-written schematic is the cell's LVS reference, so the generator
    # gives only the ports.
    pins = port_pins(cell, signals, ring_sides, guard_sides, vss="top")
    return Drawn(cell, Subcircuit(NAME, PORTS), pins)


def _middle(box):
    return tech.snap((box[0] + box[2]) / 2)


def _bottom_bar(part):
    bars = [box for box in part.pins("S", "met1") if box[2] - box[0] > box[3] - box[1]]
    return min(bars, key=lambda box: box[1])


def _landing(cell, right, y):
    """A met2 to met4 stack left of the array: via2 on the left half of a met3 pad and via3 on the right."""
    pad = (tech.snap(right - 1.6), tech.snap(y - 0.4), right, tech.snap(y + 0.4))
    rect(cell, "met3", *pad)
    lower = (pad[0], pad[1], tech.snap(pad[0] + 0.8), pad[3])
    upper = (tech.snap(pad[2] - 0.8), pad[1], pad[2], pad[3])
    rect(cell, "met2", *lower)
    cuts(cell, "via2", lower, tech.VIA2_SIZE, tech.VIA2_SPACING, tech.MET2_VIA2_ENCLOSURE_ADJACENT)
    rect(cell, "met4", *upper)
    cuts(cell, "via3", upper, tech.VIA3_SIZE, tech.VIA3_SPACING, tech.MET3_VIA3_ENCLOSURE_ADJACENT)
