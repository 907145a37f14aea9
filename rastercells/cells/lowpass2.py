"""The second-order log-domain lowpass: five body-tied nfets in their own islands, four mirrors, the cascodes and the MiM array.

The deep n-well ring holds three bands. The bias mirror fills the bottom band.
The middle band holds the sink mirror on the left and the level shift mirror
on the right. The top band holds the feedback copy mirror on the left and the
single devices in three rows on its right, the cascodes at the bottom, the
level shift diodes in the middle and the translinear islands with the cascode
bias diodes at the top. The MiM array sits right of the deep n-well ring,
inside the same guard ring.

Nets run on met1 along horizontal channels between the rows and on met2 where
they drop into a channel from a device. Between the channels they rise on met1
beside the mirrors, whose own tracks are met2, and switch to met2 wherever they
cross a channel.
"""

import gdstk

from rastercells import tech
from rastercells.cells.wiring import STUB, VIA_PAD, WIRE, shift, sides, size, via
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives import mirror as current_mirror
from rastercells.primitives import mos as transistor
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mim_array import mim_array
from rastercells.sizing import SizingError, load

NAME = "lowpass2"
PORTS = ["IN", "OUT", "IBIAS", "VDD", "VSS"]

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
    "bias": (("MN0", "MN1", "MN2", "MN3", "MNT1", "MNT2"), True, ("IBIAS", "PB", "PK", "PL", "S1", "S2"), "IBIAS", "VSS"),
    "level": (("MP0", "MP1", "MP2"), False, ("A0", "A1", "A2"), "PB", "VDD"),
    "copy": (("MPC0", "MPC1"), False, ("AC0", "AC1"), "FB", "VDD"),
    "sink": (("MNC0", "MNC1"), True, ("NC", "S2"), "NC", "VSS"),
}

# drain, gate and source of each single pfet, and whether its body is a tap tied to VDD
SINGLES = {
    "MK0": ("PB", "PL", "A0", True),
    "MK1": ("E1", "PL", "A1", True),
    "MK2": ("E2", "PL", "A2", True),
    "MKC0": ("FB", "PK", "AC0", True),
    "MKC1": ("NC", "PK", "AC1", True),
    "MD1": ("OUT", "OUT", "E1", True),
    "MD2": ("G2", "G2", "E2", True),
    "MKL": ("PL", "PL", "VDD", False),
    "MKB": ("PK", "PK", "VDD", False),
}

# single devices and islands in the rows of the top band, from the left
ROWS = (
    ("MKC1", "MKC0", "MK0", "MK1"),
    ("MK2", "MD1", "MD2"),
    ("MKL", "MKB", "MU", "ML2", "MC", "MA", "ML1"),
)

# channel wiring
PITCH = 0.6
MARGIN = 0.6
ROW_GAP = 1.0
ISLAND_GAP = 1.2


def sizes(cells=None):
    """The sizes that the sizing gives every device the layout draws.

    The translinear nfets share one w, l and fingers and have one unit each.
    A single pfet takes its units as fingers. A sizing that gives any other
    device, or leaves one out, is refused.
    """
    devices = (load() if cells is None else cells).get(NAME, {})
    drawn = set(TRANSLINEAR) | set(SINGLES) | {name for group in MIRRORS.values() for name in group[0]}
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
    for name in SINGLES:
        entry = _entry(devices, name, PFET)
        singles[name] = {"w": entry["w"], "l": entry["l"], "fingers": entry["fingers"] * entry["units"]}

    mirrors = {}
    for key, (group, _, _, _, _) in MIRRORS.items():
        mirrors[key] = current_mirror.sizes(NAME, group, {NAME: devices})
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
        self.left = None
        self.reach = {}

    @property
    def height(self):
        return tech.snap(2 * MARGIN + (len(self.nets) + self.exits - 1) * PITCH + WIRE)

    @property
    def top(self):
        return tech.snap(self.bottom + self.height)

    def level(self, net):
        return tech.snap(self.bottom + MARGIN + WIRE / 2 + self.nets.index(net) * PITCH)

    def exit_level(self, index):
        return tech.snap(self.bottom + MARGIN + WIRE / 2 + (len(self.nets) + index) * PITCH)

    def connect(self, net, x):
        if net not in self.nets:
            raise ValueError(f"net {net} has no trunk in this channel")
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

    def _vertical(self, net, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        apart = VIA_PAD + tech.MET2_SPACING
        for other, other_x, other_low, other_high in self.verticals:
            if other != net and abs(other_x - x) < apart and other_low < high + apart and low < other_high + apart:
                raise ValueError(f"met2 of {net} at x = {x} crosses met2 of {other} at x = {other_x}")
        self.verticals.append((net, x, low, high))
        rect(self.cell, "met2", x - WIRE / 2, low - VIA_PAD / 2, x + WIRE / 2, high + VIA_PAD / 2)

    def branch(self, net, channel, x, pin):
        """A via on a device pin and a met2 drop from it to the net's trunk."""
        x = tech.snap(x)
        y = tech.snap((pin[1] + pin[3]) / 2)
        pin_via(self.cell, pin, x)
        level = channel.level(net)
        self._vertical(net, x, y, level)
        via(self.cell, x, level)
        channel.connect(net, x)

    def riser(self, net, x, y0, y1, join=()):
        """A vertical from y0 to y1, met1 outside the channels and met2 across them.

        It joins the trunks of the channels in join. An end outside a channel
        takes a via, for a met2 track or exit that meets it there.
        """
        x = tech.snap(x)
        low, high = sorted((tech.snap(y0), tech.snap(y1)))
        crossed = []
        for channel in self.channels:
            if channel.bottom < high and low < channel.top and (channel.left is None or x > channel.left):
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
        for end in (low, high):
            if not any(bottom <= end <= top for bottom, top in crossed):
                near = [channel for channel in self.channels if min(abs(end - channel.bottom), abs(end - channel.top)) < VIA_PAD + tech.MET2_SPACING]
                if near and any(channel.left is None or x > channel.left for channel in near):
                    raise ValueError(f"riser of {net} ends at {end}, too near the edge of a channel")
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


def track_exit(cell, part, net, side, x, which):
    """Run one met2 track of a mirror's net out to x on the given side and return its centre line."""
    tracks = sorted(part.pins(net, "met2"), key=lambda box: box[1])
    track = tracks[0] if which == "low" else tracks[-1]
    if side == "left":
        rect(cell, "met2", x - VIA_PAD / 2, track[1], track[0] + VIA_PAD, track[3])
    else:
        rect(cell, "met2", track[2] - VIA_PAD, track[1], x + VIA_PAD / 2, track[3])
    return tech.snap((track[1] + track[3]) / 2)


def _floorplan(sized):
    """Where every primitive goes, in the coordinates of the deep n-well's interior."""
    translinear = sized["translinear"]
    plan = {"mirrors": {}, "singles": {}, "islands": []}

    # mirrors
    boxes = {}
    for key, (_, diode, _, _, _) in MIRRORS.items():
        group = sized["mirrors"][key]
        arguments = (group["device"], group["w"], group["l"], group["ratios"], group["fingers"])
        box = current_mirror.island(*arguments, diode=diode) if group["device"] == NFET else current_mirror.footprint(*arguments, diode=diode)
        boxes[key] = box
    single_boxes = {}
    for name, entry in sized["singles"].items():
        body = "tap" if SINGLES[name][3] else "source"
        single_boxes[name] = transistor.footprint(PFET, entry["w"], entry["l"], entry["fingers"], body=body)
    island_box = transistor.island(NFET, translinear["w"], translinear["l"], translinear["fingers"], body="source")
    for name in TRANSLINEAR:
        single_boxes[name] = island_box

    channels = {
        "H1": Channel(["VSS", "VDD"]),
        "H2": Channel(["AC1", "AC0", "A0", "A1", "A2", "PB", "PK", "PL", "NC", "S2", "VDD"]),
        "H4": Channel(["VDD", "A2", "E1", "E2", "FB", "NC", "PK", "PL", "PB"]),
        "H6": Channel(["VDD", "S1", "S2", "E2", "PL", "OUT", "G2"]),
        "H5": Channel(["VDD", "FB", "PK", "PL", "G2", "OUT", "IN"], exits=2),
    }
    plan["channels"] = channels

    # columns
    left = tech.snap(MARGIN + 7 * PITCH)
    middle_gap = tech.snap(2 * MARGIN + 5 * PITCH)
    riser_width = tech.snap(2 * MARGIN + 9 * PITCH)

    # bottom band
    bias = boxes["bias"]
    plan["mirrors"]["bias"] = (left - bias[0], -bias[1])
    bias_top = tech.snap(bias[3] - bias[1])
    channels["H1"].bottom = bias_top

    # middle band
    middle = channels["H1"].top
    sink = boxes["sink"]
    plan["mirrors"]["sink"] = (left - sink[0], middle - sink[1])
    sink_right = tech.snap(left + sink[2] - sink[0])
    level = boxes["level"]
    level_left = tech.snap(sink_right + middle_gap)
    plan["mirrors"]["level"] = (level_left - level[0], middle - level[1])
    level_right = tech.snap(level_left + level[2] - level[0])
    middle_top = tech.snap(middle + max(sink[3] - sink[1], level[3] - level[1]))
    channels["H2"].bottom = middle_top

    # top band
    top = channels["H2"].top
    copy = boxes["copy"]
    plan["mirrors"]["copy"] = (left - copy[0], top - copy[1])
    copy_right = tech.snap(left + copy[2] - copy[0])
    plan["risers"] = tech.snap(copy_right + MARGIN)
    channels["H4"].left = channels["H6"].left = plan["risers"]
    row_left = tech.snap(copy_right + riser_width)
    y = top
    right = max(tech.snap(left + bias[2] - bias[0]), level_right)
    for index, row in enumerate(ROWS):
        x = row_left
        height = max(size(single_boxes[name])[1] for name in row)
        for name in row:
            box = single_boxes[name]
            width, box_height = size(box)
            if name in TRANSLINEAR:
                island = (x, y, tech.snap(x + width), tech.snap(y + box_height))
                plan["islands"].append({"devices": (name,), "net": TRANSLINEAR[name][2], "box": island})
                plan["singles"][name] = (x - box[0], y - box[1])
                x = tech.snap(x + width + ISLAND_GAP)
            else:
                plan["singles"][name] = (x - box[0], y - box[1])
                x = tech.snap(x + width + ROW_GAP)
        right = max(right, x)
        y = tech.snap(y + height)
        if index < len(ROWS) - 1:
            channel = channels[("H4", "H6")[index]]
            channel.bottom = y
            y = channel.top
    copy_top = tech.snap(top + copy[3] - copy[1])
    channels["H5"].bottom = max(y, copy_top)

    plan["right_risers"] = tech.snap(right + MARGIN)
    plan["width"] = tech.snap(right + 2 * MARGIN + 2 * PITCH)
    plan["height"] = channels["H5"].top
    plan["middle_risers"] = tech.snap(sink_right + MARGIN)

    # mirror islands
    for key in ("bias", "sink"):
        x, y = plan["mirrors"][key]
        box = boxes[key]
        group = MIRRORS[key][0]
        plan["islands"].append({"devices": group, "net": "VSS", "box": shift(box, x, y)})
    return plan


def lowpass2(kit=tech.KIT, cells=None, capacitors=None):
    """Draw the cell from the sizing's cells part and capacitors, the unit side and the two unit counts."""
    tech.check_kit(kit)
    sized = sizes(cells)
    if capacitors is None:
        # The variants module imports this one, so take it only when drawing.
        from rastercells.variants import sized_capacitors

        capacitors = sized_capacitors()
    side, units = capacitors
    plan = _floorplan(sized)
    channels = plan["channels"]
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
        body = "tap" if SINGLES[name][3] else "source"
        drawn = transistor.mos(PFET, entry["w"], entry["l"], entry["fingers"], body=body, labels=False)
        parts[name] = Part(drawn, *plan["singles"][name])
    for part in parts.values():
        cell.add(gdstk.Reference(part.drawn.cell, origin=(part.x, part.y)))

    router = Router(cell, list(channels.values()))
    h1, h2, h4, h6, h5 = (channels[key] for key in ("H1", "H2", "H4", "H6", "H5"))

    # diode straps
    for name in ("MKL", "MKB", "MD1", "MD2", "ML2", "ML1"):
        gate = parts[name].pin("G")
        drain = parts[name].pin("D")
        rect(cell, "met1", gate[0], gate[1], max(drain[0] + WIRE, gate[2]), drain[3])

    # left risers
    left_x = {net: tech.snap(MARGIN + WIRE / 2 + index * PITCH) for index, net in enumerate(("FB", "AC1", "AC0", "NC", "PL", "PK", "PB"))}
    bias, sink, level, copy = (parts[key] for key in ("bias", "sink", "level", "copy"))
    for net, terminal in (("PB", "D2"), ("PK", "D3"), ("PL", "D4")):
        y = track_exit(cell, bias, terminal, "left", left_x[net], "high")
        router.riser(net, left_x[net], y, h2.level(net), join=[h2])
    y = track_exit(cell, sink, "D1", "left", left_x["NC"], "low")
    router.riser("NC", left_x["NC"], y, h2.level("NC"), join=[h2])
    for net, terminal in (("AC0", "D1"), ("AC1", "D2")):
        y = track_exit(cell, copy, terminal, "left", left_x[net], "low")
        router.riser(net, left_x[net], y, h2.level(net), join=[h2])
    y = track_exit(cell, copy, "G", "left", left_x["FB"], "high")
    router.riser("FB", left_x["FB"], y, h5.level("FB"), join=[h5])

    # middle risers
    middle_x = {net: tech.snap(plan["middle_risers"] + WIRE / 2 + index * PITCH) for index, net in enumerate(("S2", "A2", "A1", "A0", "PB"))}
    y = track_exit(cell, sink, "D2", "right", middle_x["S2"], "high")
    router.riser("S2", middle_x["S2"], y, h2.level("S2"), join=[h2])
    for net, terminal in (("PB", "G"), ("A0", "D1"), ("A1", "D2"), ("A2", "D3")):
        y = track_exit(cell, level, terminal, "left", middle_x[net], "high")
        router.riser(net, middle_x[net], y, h2.level(net), join=[h2])

    # supplies of the mirrors
    router.branch("VSS", h1, _middle(sink.pin("S")), _bottom_bar(sink))
    spine = bias.pin("S")
    rect(cell, "met1", spine[0], spine[3] - 1.0, spine[2], h1.bottom)
    router.riser("VSS", (spine[0] + spine[2]) / 2, tech.snap(h1.bottom - 0.5), h1.level("VSS"), join=[h1])
    router.branch("VDD", h1, _middle(level.pin("S")), _bottom_bar(level))
    router.branch("VDD", h2, _middle(copy.pin("S")), _bottom_bar(copy))

    # single devices
    below = {0: h2, 1: h4, 2: h6}
    above = {0: h4, 1: h6, 2: h5}
    for index, row in enumerate(ROWS):
        for name in row:
            part = parts[name]
            if name in TRANSLINEAR:
                drain_net, gate_net, source_net = TRANSLINEAR[name]
                tapped = False
            else:
                drain_net, gate_net, source_net, tapped = SINGLES[name]
            drain = part.pin("D")
            gate = part.pin("G")
            source = part.pin("S")
            gate_x = tech.snap((gate[0] + gate[2]) / 2)
            if drain_net == gate_net:
                router.branch(drain_net, above[index], tech.snap(drain[2] - 0.3), drain)
            else:
                router.branch(gate_net, above[index], gate_x, gate)
                router.branch(drain_net, above[index], tech.snap(drain[2] - 0.3), drain)
            router.branch(source_net, below[index], tech.snap(source[0] + 0.9), source)
            if tapped:
                tap = part.pin("B")
                router.branch("VDD", below[index], tech.snap(tap[2] - 1.5), tap)

    # risers beside the copy mirror
    riser_x = {net: tech.snap(plan["risers"] + WIRE / 2 + index * PITCH) for index, net in enumerate(("PB", "NC", "A2", "PK", "PL", "FB", "E2", "G2", "OUT"))}
    router.riser("PB", riser_x["PB"], h2.level("PB"), h4.level("PB"), join=[h2, h4])
    router.riser("NC", riser_x["NC"], h2.level("NC"), h4.level("NC"), join=[h2, h4])
    router.riser("A2", riser_x["A2"], h2.level("A2"), h4.level("A2"), join=[h2, h4])
    router.riser("PK", riser_x["PK"], h2.level("PK"), h5.level("PK"), join=[h2, h4, h5])
    router.riser("PL", riser_x["PL"], h2.level("PL"), h5.level("PL"), join=[h2, h4, h6, h5])
    router.riser("FB", riser_x["FB"], h4.level("FB"), h5.level("FB"), join=[h4, h5])
    router.riser("E2", riser_x["E2"], h4.level("E2"), h6.level("E2"), join=[h4, h6])
    router.riser("G2", riser_x["G2"], h6.level("G2"), h5.level("G2"), join=[h6, h5])
    out_exit = h5.exit_level(0)
    router.riser("OUT", riser_x["OUT"], h6.level("OUT"), out_exit, join=[h6, h5])

    # right risers and capacitor exits
    right_x = {net: tech.snap(plan["right_risers"] + WIRE / 2 + index * PITCH) for index, net in enumerate(("S1", "S2"))}
    s1_exit = track_exit(cell, bias, "D5", "right", right_x["S1"], "low")
    router.riser("S1", right_x["S1"], s1_exit, h6.level("S1"), join=[h6])
    s2_exit = track_exit(cell, bias, "D6", "right", right_x["S2"], "high")
    router.riser("S2", right_x["S2"], s2_exit, h6.level("S2"), join=[h2, h6])

    # IN
    gate = parts["MU"].pin("G")
    in_x = tech.snap((gate[0] + gate[2]) / 2)
    in_exit = h5.exit_level(1)
    router.riser("IN", in_x, h5.level("IN"), in_exit)

    # supply trunks
    ring_inner = -tech.HV_NWELL_NTAP_ENCLOSURE
    ring_right = tech.snap(plan["width"] + tech.HV_NWELL_NTAP_ENCLOSURE)
    for channel in (h1, h2, h4, h6, h5):
        if "VDD" in channel.reach:
            channel.connect("VDD", ring_right + VIA_PAD / 2)
    for channel in channels.values():
        channel.draw(cell)

    # rings
    boxes = [entry["box"] for entry in plan["islands"]]
    ring = dnw_ring(plan["width"], plan["height"], islands=boxes, net="VDD", name=f"{NAME}_dnw_ring")
    cell.add(gdstk.Reference(ring.cell))
    (ring_x0, ring_y0), (ring_x1, ring_y1) = ring.cell.bounding_box()

    # capacitors
    array = mim_array(side, units, name=f"{NAME}_mim_array")
    (array_x0, array_y0), (array_x1, array_y1) = array.cell.bounding_box()
    landing = tech.snap(2 * tech.MET3_CAPM_SPACING + 2.0)
    mim_x = tech.snap(ring_x1 + landing + 1.0 - array_x0)
    mim_y = tech.snap(ring_y0 - array_y0 + 2.0)
    cell.add(gdstk.Reference(array.cell, origin=(mim_x, mim_y)))
    top1 = shift(array.pins["TOP1"][0][1], mim_x, mim_y)
    top2 = shift(array.pins["TOP2"][0][1], mim_x, mim_y)
    plate = shift(array.pins["BOTTOM"][0][1], mim_x, mim_y)
    capm_left = tech.snap(plate[0] + tech.MET3_CAPM_ENCLOSURE)

    # S1 to TOP1
    pad_right = tech.snap(capm_left - tech.MET3_CAPM_SPACING - 0.6)
    _landing(cell, pad_right, s1_exit)
    rect(cell, "met2", right_x["S1"], s1_exit - WIRE / 2, pad_right - 1.0, s1_exit + WIRE / 2)
    rect(cell, "met4", pad_right - 0.6, s1_exit - 0.25, top1[2], s1_exit + 0.25)

    # S2 to TOP2, over the top of the array
    leg = tech.snap(top1[0] - tech.MET4_SPACING - 2.0)
    strap = tech.snap(top2[3] + tech.MET4_SPACING)
    rect(cell, "met4", leg, strap, top2[2], strap + 0.5)
    rect(cell, "met4", top2[0], top2[3] - 0.5, top2[2], strap + 0.5)
    rect(cell, "met4", leg, s2_exit - 0.25, leg + 0.5, strap + 0.5)
    pad_right = tech.snap(leg + 0.5)
    _landing(cell, pad_right, s2_exit)
    rect(cell, "met2", right_x["S2"], s2_exit - WIRE / 2, pad_right - 1.0, s2_exit + WIRE / 2)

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

    # IBIAS
    ibias = track_exit(cell, bias, "D1", "left", left_edge, "low")

    # IN and OUT
    rect(cell, "met2", left_edge, out_exit - WIRE / 2, riser_x["OUT"], out_exit + WIRE / 2)
    rect(cell, "met2", left_edge, in_exit - WIRE / 2, in_x, in_exit + WIRE / 2)

    # ports
    cell.flatten()
    for text in list(cell.labels):
        cell.remove(text)
    for layer_name in ("met1_pin", "met2_pin", "met3_pin", "met4_pin"):
        layer, datatype = tech.layer(layer_name)
        cell.filter([(layer, datatype)], remove=True)
    ports = {
        "IN": ("met2", (left_edge, in_exit - WIRE / 2, left_edge + STUB, in_exit + WIRE / 2)),
        "OUT": ("met2", (left_edge, out_exit - WIRE / 2, left_edge + STUB, out_exit + WIRE / 2)),
        "IBIAS": ("met2", (left_edge, ibias - VIA_PAD / 2, left_edge + STUB, ibias + VIA_PAD / 2)),
        "VDD": ("met1", ring_sides["top"]),
        "VSS": ("met1", guard_sides["top"]),
    }
    for port, (layer_name, box) in ports.items():
        label(cell, layer_name, port, box)

    # The hand-written schematic is the cell's LVS reference, so the generator
    # gives only the ports.
    pins = {port: [(layer_name, box)] for port, (layer_name, box) in ports.items()}
    pins["VDD"] = [("met1", box) for box in ring_sides.values()]
    pins["VSS"] = [("met1", box) for box in guard_sides.values()]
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
