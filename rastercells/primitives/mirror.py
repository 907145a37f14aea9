"""Current mirror of thick-oxide units in a common-centroid grid.

A unit is one body-tied mos instance, and every device of the mirror is a whole
number of equal units, all drawn whole or all as two halves of half the
fingers. The units sit in rows, each with a dummy at both ends, and each
device's units lie point-symmetric about the grid's centre. Gates and drains
meet on met2 tracks in a channel above each row, and the tracks of one net
join on a met1 spine left of the array. Sources join on met1 along the
bottom of each row and on a spine right of the array. The array shares one
thick-oxide marker, and for pfets one n-well.
"""

import numbers
from fractions import Fraction

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit
from rastercells.primitives import mos as transistor

BODY = "source"

# track width and pitch
TRACK = tech.snap(tech.VIA_SIZE + 2 * tech.MET1_VIA_ENCLOSURE_ADJACENT)
TRACK_PITCH = tech.snap(TRACK + max(tech.MET1_SPACING, tech.MET2_SPACING))

# Without rows given, the array keeps its longer side within this factor of the shorter.
ASPECT_MOST = 3.0

# dummy drain tie length
TIE = 0.3

# unit gap in a row
UNIT_GAP = tech.snap(max(
    2 * tech.IMPLANT_DIFF_ENCLOSURE + tech.IMPLANT_SPACING,
    2 * tech.IMPLANT_TAP_ENCLOSURE + tech.IMPLANT_SPACING,
    tech.HV_DIFF_SPACING,
    tech.HV_DIFF_TAP_SPACING,
))


def cell_name(device, w, l, ratios, fingers=1, rows=None, diode=True):
    name = f"mirror_{device}_w{_text(w)}_l{_text(l)}_f{fingers}_{'x'.join(str(ratio) for ratio in ratios)}"
    if rows is not None:
        name += f"_rows{rows}"
    return name if diode else name + "_gate"


def mirror(device, w, l, ratios, fingers=1, rows=None, diode=True, kit=tech.KIT, body=BODY, name=None):
    """Draw a current mirror and return it with its netlist and pins.

    The first device is the reference. With diode set its drain is the common
    gate, and the ports are D1, D2 and so on and S. Without it the gate is the
    port G.
    """
    entry = check(device, w, l, fingers, kit, body)
    ratios = check_ratios(ratios)
    check_diode(diode)
    grid = _array(device, w, l, ratios, fingers, rows, diode)
    if name is None:
        name = cell_name(device, w, l, ratios, fingers, rows, diode)

    cell, pins = grid.draw(name)
    drains = [f"D{index}" for index in range(1, len(ratios) + 1)]
    netlist = Subcircuit(name, drains + (["S"] if diode else ["G", "S"]))
    for index, ((drain, gate), count) in enumerate(zip(_nets(ratios, diode), ratios), start=1):
        netlist.add(f"M{index}", entry["model"], [drain, gate, "S", "S"], W=w, L=l, m=count * fingers)
    return Drawn(cell, netlist, pins)


def footprint(device, w, l, ratios, fingers=1, rows=None, diode=True, kit=tech.KIT, body=BODY):
    """The bounding box of everything the mirror draws, in its own coordinates."""
    check(device, w, l, fingers, kit, body)
    ratios = check_ratios(ratios)
    check_diode(diode)
    return _array(device, w, l, ratios, fingers, rows, diode).footprint()


def island(device, w, l, ratios, fingers=1, rows=None, diode=True, kit=tech.KIT, body=BODY):
    """The box that an isolating n-well must stay out of around an nfet mirror.

    It keeps each unit's island, as mos.island gives it, and holds every shape
    of the mirror.
    """
    check(device, w, l, fingers, kit, body)
    ratios = check_ratios(ratios)
    check_diode(diode)
    return _array(device, w, l, ratios, fingers, rows, diode).island()


# argument checks

def check(device, w, l, fingers, kit, body):
    """Check the unit's arguments and the body, and return the device table entry."""
    tech.check_kit(kit)
    if body != BODY:
        raise tech.TechError(f"body = {body!r} is not supported, the units tie their bodies to the source (body = {BODY!r})")
    return transistor.check(device, w, l, fingers, BODY, kit)


def check_ratios(ratios):
    if isinstance(ratios, (str, bytes)) or not isinstance(ratios, (list, tuple)):
        raise tech.TechError(f"ratios = {ratios!r} is not a sequence of unit counts")
    for index, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or ratio < 1:
            raise tech.TechError(f"ratios[{index}] = {ratio!r} is not a whole number of units of at least 1")
    if len(ratios) < 2:
        raise tech.TechError(f"ratios = {_tuple(ratios)} gives {len(ratios)} of the at least 2 devices of a mirror")
    return tuple(int(ratio) for ratio in ratios)


def check_diode(diode):
    if not isinstance(diode, bool):
        raise tech.TechError(f"diode = {diode!r} is neither True nor False")


def check_rows(rows):
    if isinstance(rows, bool) or not isinstance(rows, numbers.Integral) or rows < 1:
        raise tech.TechError(f"rows = {rows!r} is not a whole number of at least 1")


# unit placement

class Placement:
    """Where each device's units sit.

    grid holds the rows from the bottom up, and each row's slots from the left.
    A slot holds the index of a device, or None for a spare that is drawn as a
    dummy. The end dummies of each row are not in the grid.
    """

    def __init__(self, grid, fingers, halves):
        self.grid = grid
        self.fingers = fingers
        self.halves = halves

    @property
    def rows(self):
        return len(self.grid)

    @property
    def columns(self):
        return len(self.grid[0])


class Split:
    """One way to draw the counts, as whole or half units with their counts, fingers and centre device."""

    def __init__(self, halves, counts, fingers, centre):
        self.halves = halves
        self.counts = counts
        self.fingers = fingers
        self.centre = centre

    def fit(self, rows):
        """The grid of the given rows, or None where the units do not fill it.

        An odd count needs an odd number of rows, the rows are at most the
        units, and every row holds at least one unit that is not a dummy.
        """
        if self.centre is not None and rows % 2 == 0:
            return None
        if rows > sum(self.counts):
            return None
        grid = place(self.counts, rows, self.centre)
        if any(_spare(row) for row in grid):
            return None
        return grid


def splits(counts, fingers, what, even):
    """The ways to draw the counts, whole units first.

    A point-symmetric grid holds at most one odd count, in the centre slot of a
    grid of an odd number of rows and columns, so whole units need at most one
    odd count. Where a count is odd and the fingers are even, every unit may
    also be drawn as two halves of half the fingers, which makes every count even.
    """
    odd = [index for index, count in enumerate(counts) if count % 2]
    found = []
    if len(odd) <= 1:
        found.append(Split(False, tuple(counts), fingers, odd[0] if odd else None))
    if odd and fingers % 2 == 0:
        found.append(Split(True, tuple(2 * count for count in counts), fingers // 2, None))
    if not found:
        raise tech.TechError(
            f"{what} with fingers = {fingers} has no common-centroid placement: it has {len(odd)} odd counts, "
            f"and a point-symmetric grid holds at most one, in its centre slot; use {even}, "
            f"or an even number of fingers so that every unit splits in two halves"
        )
    return found


def place(counts, rows, centre):
    """Fill a grid of the given rows point-symmetrically, and return its rows.

    The spare slots come in symmetric pairs from the grid's corners, and the
    devices' pairs of slots are interleaved in proportion to their counts.
    """
    total = sum(counts)
    columns = -(-total // rows)
    if centre is not None and columns % 2 == 0:
        columns += 1
    slots = rows * columns
    grid = [None] * slots
    if slots % 2:
        grid[slots // 2] = centre
    sequence = [None] * ((slots - total) // 2) + _interleave([count // 2 for count in counts])
    for index, device in enumerate(sequence):
        grid[index] = device
        grid[slots - 1 - index] = device
    return tuple(tuple(grid[row * columns:(row + 1) * columns]) for row in range(rows))


def _interleave(pairs):
    """Spread each device's pairs evenly, alternating the order of devices that tie.

    The alternation gives two equal devices the pattern A B B A.
    """
    places = {}
    for device, count in enumerate(pairs):
        for index in range(count):
            places.setdefault(Fraction(2 * index + 1, 2 * count), []).append(device)
    sequence = []
    for rank, position in enumerate(sorted(places)):
        sequence += places[position] if rank % 2 == 0 else places[position][::-1]
    return sequence


# array layout

def array(device, w, l, counts, fingers, rows, nets, what, even):
    """Place and route the units of devices with the given unit counts.

    nets gives each device's drain and gate net. what names the counts in an
    error, and even names counts that would place.

    With rows given, the array takes whole units where they fill that many rows
    and half units otherwise. Without rows, the candidates are whole units in
    every number of rows that they fill, and, where a count is odd and the
    fingers are even, half units in every number of rows that they fill. The
    array takes the candidate of least area whose longer side is within
    ASPECT_MOST of its shorter, and on a tie of area whole units before half
    units and then the fewer rows. When no candidate keeps its sides that
    close, it takes the squarest, with the same order on a tie.
    """
    if rows is not None:
        check_rows(rows)
    options = splits(counts, fingers, what, even)
    if rows is not None:
        for option in options:
            grid = option.fit(rows)
            if grid is not None:
                return Array(Unit(device, w, l, option.fingers), Placement(grid, option.fingers, option.halves), nets)
        raise tech.TechError(_refusal(options, rows, what))

    best = None
    for order, option in enumerate(options):
        unit = Unit(device, w, l, option.fingers)
        for count in range(1, sum(option.counts) + 1):
            grid = option.fit(count)
            if grid is None:
                continue
            candidate = Array(unit, Placement(grid, option.fingers, option.halves), nets)
            x0, y0, x1, y1 = candidate.footprint()
            width, height = x1 - x0, y1 - y0
            aspect = max(width, height) / min(width, height)
            if aspect <= ASPECT_MOST:
                key = (0, round(width * height, 3), order, count)
            else:
                key = (1, round(aspect, 6), order, count)
            if best is None or key < best[0]:
                best = (key, candidate)
    return best[1]


def _refusal(options, rows, what):
    """Why the last way to draw the counts does not fill the given rows."""
    option = options[-1]
    total = sum(option.counts)
    if option.centre is not None and rows % 2 == 0:
        return (
            f"{what} with fingers = {option.fingers} has no common-centroid placement: its one odd count needs "
            f"the centre slot of an odd number of rows, and rows = {rows}; use an odd number of rows, or an even "
            f"number of fingers so that every unit splits in two halves"
        )
    if rows > total:
        noun = "half units" if option.halves else "units"
        return f"rows = {rows} is more than the {total} {noun} of the grid"
    empty = sum(1 for row in place(option.counts, rows, option.centre) if _spare(row))
    most = max(sum(each.counts) for each in options)
    filled = [count for count in range(1, most + 1) if any(each.fit(count) is not None for each in options)]
    return (
        f"rows = {rows} leaves {empty} rows of the grid with dummies only; "
        f"every row holds a unit with rows = {_spans(filled)}"
    )


def _spare(row):
    return all(slot is None for slot in row)


class Unit:
    """One drawn unit and the boxes of its layers, in its own coordinates."""

    def __init__(self, device, w, l, fingers):
        self.device = device
        self.polarity = tech.DEVICES[device]["polarity"]
        self.drawn = transistor.mos(device, w, l, fingers, body=BODY, labels=False)
        self.footprint = transistor.footprint(device, w, l, fingers, body=BODY)
        self.island = transistor.island(device, w, l, fingers, body=BODY) if self.polarity == "n" else None
        self.diff = _bounds(self.boxes("diff"))
        # A pfet unit draws its marker equal to its n-well, so the array's n-well takes the marker's box.
        self.marker = _bounds(self.boxes("hvi"))

        # source column for dummy ties
        gate = self.drawn.pin("G")
        columns = [box for box in self.boxes("met1") if box[3] < gate[1] and box[3] - box[1] > box[2] - box[0]]
        left = min(box[0] for box in columns)
        self.source_column = max((box for box in columns if box[0] == left), key=lambda box: box[3])

    def boxes(self, layer_name):
        layer, datatype = tech.layer(layer_name)
        found = []
        for polygon in self.drawn.cell.get_polygons(layer=layer, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(_box(x0, y0, x1, y1))
        return found


class Array:
    """The placed units and the routing of an array, in the array's own coordinates.

    The left end dummy of the bottom row has its unit origin at (0, 0).
    """

    def __init__(self, unit, placement, nets):
        self.unit = unit
        self.placement = placement
        self.nets = nets
        self.order = []
        for drain, gate in nets:
            for net in (gate, drain):
                if net not in self.order:
                    self.order.append(net)
        self.shapes = []
        self.vias = []
        self.units = []
        self.pins = {}
        self._layout()

    def _layout(self):
        unit = self.unit
        fp = unit.footprint
        pitch_x = tech.snap(unit.diff[2] - unit.diff[0] + UNIT_GAP)
        present = []
        for row in self.placement.grid:
            nets = {net for slot in row if slot is not None for net in self.nets[slot]}
            present.append([net for net in self.order if net in nets])
        tracks = max(len(nets) for nets in present)
        channel = tech.snap(fp[3] + tech.MET1_SPACING)
        channel_top = tech.snap(channel + (tracks - 1) * TRACK_PITCH + TRACK)
        pitch_y = tech.snap(channel_top + tech.MET1_SPACING - fp[1])
        gate, drain, source = (unit.drawn.pin(terminal) for terminal in ("G", "D", "S"))
        last = self.placement.columns + 1

        # units, dummies and stubs
        track_boxes = {net: [] for net in self.order}
        for row, slots in enumerate(self.placement.grid):
            y = tech.snap(row * pitch_y)
            levels = {net: tech.snap(y + channel + index * TRACK_PITCH) for index, net in enumerate(present[row])}
            reach = {}
            for column, slot in enumerate((None, *slots, None)):
                x = tech.snap(column * pitch_x)
                self.units.append((x, y, slot))
                if slot is None:
                    self._dummy(x, y)
                    continue
                drain_net, gate_net = self.nets[slot]
                for pin, net in ((gate, gate_net), (drain, drain_net)):
                    left = tech.snap(x + pin[0])
                    level = levels[net]
                    self.shapes.append(("met1", _box(left, y + pin[1], left + TRACK, level + TRACK)))
                    self._via((left, level, left + TRACK, level + TRACK))
                    reach[net] = max(reach.get(net, left + TRACK), left + TRACK)
            for net, level in levels.items():
                track_boxes[net].append((level, reach[net]))

        # gate and drain spines
        right = tech.snap(fp[0] - tech.MET1_SPACING)
        for index, net in enumerate(self.order):
            x1 = tech.snap(right - index * TRACK_PITCH)
            x0 = tech.snap(x1 - TRACK)
            levels = [level for level, _ in track_boxes[net]]
            spine = _box(x0, min(levels), x1, max(levels) + TRACK)
            self.shapes.append(("met1", spine))
            pins = [("met1", spine)]
            for level, end in track_boxes[net]:
                track = _box(x0, level, end, level + TRACK)
                self.shapes.append(("met2", track))
                self._via((x0, level, x1, level + TRACK))
                pins.append(("met2", track))
            self.pins[net] = pins

        # source bars and spine
        x0 = tech.snap(last * pitch_x + fp[2] + tech.MET1_SPACING)
        top = tech.snap((self.placement.rows - 1) * pitch_y)
        spine = _box(x0, source[1], x0 + TRACK, top + source[3])
        self.shapes.append(("met1", spine))
        pins = [("met1", spine)]
        for row in range(self.placement.rows):
            y = tech.snap(row * pitch_y)
            bar = _box(source[0], y + source[1], spine[2], y + source[3])
            self.shapes.append(("met1", bar))
            pins.append(("met1", bar))
        self.pins["S"] = pins

        # array marker and n-well
        marker = _box(unit.marker[0], unit.marker[1], last * pitch_x + unit.marker[2], top + unit.marker[3])
        self.shapes.append(("hvi", marker))
        if unit.polarity == "p":
            self.shapes.append(("nwell", marker))

    def _dummy(self, x, y):
        gate = _shift(self.unit.drawn.pin("G"), x, y)
        drain = _shift(self.unit.drawn.pin("D"), x, y)
        column = _shift(self.unit.source_column, x, y)
        self.shapes.append(("met1", _box(column[0], column[1], column[2], gate[3])))
        self.shapes.append(("met1", _box(gate[0], gate[1], max(drain[0] + TIE, gate[2]), drain[3])))

    def _via(self, box):
        self.shapes.append(("met2", box))
        self.vias.append(box)

    def footprint(self):
        boxes = [box for _, box in self.shapes]
        boxes += [_shift(self.unit.footprint, x, y) for x, y, _ in self.units]
        return _bounds(boxes)

    def island(self):
        if self.unit.island is None:
            raise tech.TechError(f"device {self.unit.device!r} draws its own n-well and sits in no p-well island")
        return _bounds([self.footprint()] + [_shift(self.unit.island, x, y) for x, y, _ in self.units])

    def draw(self, name):
        """Draw the array as a flat cell with its ports labelled, and return it with its pins."""
        cell = gdstk.Cell(name)
        for x, y, _ in self.units:
            cell.add(gdstk.Reference(self.unit.drawn.cell, origin=(x, y)))
        cell.flatten()
        for layer_name, box in self.shapes:
            rect(cell, layer_name, *box)
        for box in self.vias:
            cuts(cell, "via", box, tech.VIA_SIZE, tech.VIA_SPACING, tech.MET1_VIA_ENCLOSURE_ADJACENT)
        for net, pins in self.pins.items():
            label(cell, "met1", net, pins[0][1])
        return cell, {net: list(pins) for net, pins in self.pins.items()}


def _array(device, w, l, ratios, fingers, rows, diode):
    doubled = _tuple(2 * ratio for ratio in ratios)
    return array(device, w, l, ratios, fingers, rows, _nets(ratios, diode), f"ratios {_tuple(ratios)}", f"even counts such as {doubled}")


def _nets(ratios, diode):
    gate = "D1" if diode else "G"
    return [(f"D{index}", gate) for index in range(1, len(ratios) + 1)]


def _spans(values):
    """Sorted whole numbers as text, runs of three or more as "1 to 4"."""
    runs = []
    for value in values:
        if runs and value == runs[-1][1] + 1:
            runs[-1][1] = value
        else:
            runs.append([value, value])
    words = []
    for first, last in runs:
        if last - first >= 2:
            words.append(f"{first} to {last}")
        else:
            words += [str(value) for value in range(first, last + 1)]
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " or " + words[-1]


def _tuple(values):
    return "(" + ", ".join(str(value) for value in values) + ")"


def _box(x0, y0, x1, y1):
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _shift(box, dx, dy):
    return _box(box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def _bounds(boxes):
    return _box(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")
