"""An array of square MiM capacitor units on one met3 bottom plate.

The units of up to two capacitors share the plate in a point-symmetric pattern,
inside a ring of dummy units. Every unit's top plate is contacted by via3 to a
small met4 pad at its centre. The channels between the rows carry met4 buses,
those of the first capacitor and of the second in turn, and a stub joins each
pad to the bus of its capacitor in the channel above or below. The first
capacitor's buses run left to a met4 spine and the second's run right to
another. A dummy's pad reaches into the gap beside it and ties to the bottom
plate with one via3.
"""

import math
import numbers

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, cuts, label, rect
from rastercells.netlist import Subcircuit

DEVICE = "cap_mim_m3_1"

# Two capacitors are the most whose top plates can be joined on met4 alone.
CAPACITORS_MOST = 2

# Without columns given, the grid keeps its longer side within this factor of the shorter.
ASPECT_MOST = 3

# Width of the buses and stubs, and of the spines that are the top plate ports.
BUS_WIDTH = 0.30
SPINE_WIDTH = 0.50

# Each top plate is contacted through a met4 pad at its centre, no wider than
# this. Magic counts met4 over capm as met4 to met3 overlap capacitance, which
# the top plate in fact shields, so a pad over the whole plate would add some
# 4 % of false wiring capacitance to every capacitor.
PAD_SIDE = 2.0


def cell_name(side, units, columns=None):
    counts = _counts(units)
    name = f"mim_array_s{_text(side)}_u{'_'.join(str(count) for count in counts)}"
    return name if columns is None else f"{name}_c{columns}"


def mim_array(side, units, columns=None, kit=tech.KIT, name=None):
    """Draw the array and return it with its netlist, the met4 spines and the met3 plate as pins."""
    entry = check(side, units, columns, kit)
    counts = _counts(units)
    plan = _plan(side, counts, columns)
    if name is None:
        name = cell_name(side, units, columns)

    cell = gdstk.Cell(name)
    for unit in plan["units"]:
        rect(cell, "capm", *unit["capm"])
        rect(cell, "met4", *unit["pad"])
        cuts(cell, "via3", unit["pad"], tech.VIA3_SIZE, tech.VIA3_SPACING, tech.MET4_VIA3_ENCLOSURE)
    for layer_name, box in plan["shapes"]:
        rect(cell, layer_name, *box)

    tops = top_ports(len(counts))
    pins = {}
    for top, spine in zip(tops, plan["spines"]):
        label(cell, "met4", top, spine)
        pins[top] = [("met4", spine)]
    label(cell, "met3", "BOTTOM", plan["bottom_label"])
    pins["BOTTOM"] = [("met3", plan["plate"])]

    netlist = Subcircuit(name, [*tops, "BOTTOM"])
    for index, (top, count) in enumerate(zip(tops, counts), start=1):
        netlist.add(f"C{index}", entry["model"], [top, "BOTTOM"], W=side, L=side, m=count)
    return Drawn(cell, netlist, pins)


def footprint(side, units, columns=None, kit=tech.KIT):
    """The bounding box of everything the array draws, in its own coordinates."""
    check(side, units, columns, kit)
    plan = _plan(side, _counts(units), columns)
    return _bounds([plan["plate"], *plan["spines"]])


def top_ports(capacitors):
    return ["TOP"] if capacitors == 1 else [f"TOP{index}" for index in range(1, capacitors + 1)]


def grid(units, columns=None):
    """Rows and columns of the array inside the dummy ring.

    Without columns, one capacitor takes the grid nearest to square. Two take
    the grid of fewest positions, and of those the squarest, that keeps both
    centroids at the centre and its longer side within ASPECT_MOST of its
    shorter one. Where no grid does, they take the grid nearest to square.
    """
    counts = _counts(units)
    total = sum(counts)
    if columns is not None:
        return math.ceil(total / columns), columns
    square = math.ceil(math.sqrt(total))
    odd = sum(count % 2 for count in counts)
    if len(counts) > 1 and odd < 2:
        shapes = []
        for columns in range(1, total + 1):
            for rows in range(math.ceil(total / columns), total + 1):
                size = rows * columns
                if max(rows, columns) > ASPECT_MOST * min(rows, columns) or (odd and size % 2 == 0):
                    continue
                shapes.append((size, abs(rows - columns), columns, rows))
        if shapes:
            _, _, columns, rows = min(shapes)
            return rows, columns
    return math.ceil(total / square), square


def placement(units, columns=None):
    """The array inside the dummy ring, bottom row first.

    Each position holds the index of its capacitor or None for a dummy. A
    capacitor's units come in pairs that are point-symmetric about the centre,
    and a capacitor with an odd count takes the centre position where there is
    one. Dummy pairs fill the bottom row from its left end and the top row
    from its right end, and the capacitors take the other pairs in even turns,
    so that each spreads through the array.
    """
    counts = _counts(units)
    rows, columns = grid(counts, columns)
    size = rows * columns
    dummy = len(counts)
    remaining = [*counts, size - sum(counts)]
    slots = [None] * size

    def place(position, owner):
        slots[position] = owner
        remaining[owner] -= 1

    # odd counts
    # The smallest capacitor takes the centre first, since its centroid moves
    # furthest for one unit off it. Dummies come last.
    odd = [owner for owner, count in enumerate(remaining) if count % 2]
    odd.sort(key=lambda owner: remaining[owner] if owner < dummy else size + 1)
    if size % 2 and odd:
        place(size // 2, odd.pop(0))
    nearest = sorted(range(size // 2), key=lambda position: (_distance(position, rows, columns), position))
    for first, second in zip(odd[0::2], odd[1::2]):
        position = nearest.pop(0)
        place(position, first)
        place(size - 1 - position, second)

    # pairs
    free = [position for position in range(size // 2) if slots[position] is None]
    dummy_pairs = remaining[dummy] // 2
    for position in free[:dummy_pairs]:
        place(position, dummy)
        place(size - 1 - position, dummy)
    free = free[dummy_pairs:]
    shares = [remaining[owner] // 2 for owner in range(dummy)]
    given = [0] * dummy
    for turn, position in enumerate(free, start=1):
        owner = max(range(dummy), key=lambda index: (shares[index] * turn / len(free) - given[index], -index))
        given[owner] += 1
        place(position, owner)
        place(size - 1 - position, owner)

    return [[None if slot == dummy else slot for slot in slots[row * columns:(row + 1) * columns]] for row in range(rows)]


def check(side, units, columns, kit):
    """Check the arguments against the rules and the model, and return the device table entry."""
    entry = tech.device(DEVICE, kit)
    if isinstance(side, bool) or not isinstance(side, numbers.Real):
        raise tech.TechError(f"side = {side!r} is not a number of um")
    if side < tech.CAPM_WIDTH - 1e-9:
        raise tech.TechError(f"side = {side} um is below the capm minimum width of {tech.CAPM_WIDTH} um (capm.1)")
    if side < tech.MIM_SIDE_MIN - 1e-9 or side > tech.MIM_SIDE_MAX + 1e-9:
        raise tech.TechError(
            f"side = {side} um is outside the range of {entry['model']}, "
            f"{tech.MIM_SIDE_MIN} um to {tech.MIM_SIDE_MAX} um"
        )
    if abs(tech.snap(side) - side) > 1e-9:
        raise tech.TechError(f"side = {side} um is off the {tech.GRID} um grid")
    counts = units if isinstance(units, (list, tuple)) else [units]
    if not counts:
        raise tech.TechError("units lists no capacitor")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise tech.TechError(f"units = {units!r} holds {count!r}, not a whole number of at least 1")
    if len(counts) > CAPACITORS_MOST:
        raise tech.TechError(
            f"units = {units!r} lists {len(counts)} capacitors, and the array joins the top plates"
            f" of at most {CAPACITORS_MOST} on met4"
        )
    if columns is not None and (isinstance(columns, bool) or not isinstance(columns, numbers.Integral) or columns < 1):
        raise tech.TechError(f"columns = {columns!r} is not a whole number of at least 1")
    return entry


def _plan(side, counts, columns):
    side = tech.snap(side)
    owners = placement(counts, columns)
    rows, columns = len(owners), len(owners[0])
    ring_rows, ring_columns = rows + 2, columns + 2

    # pitch
    inset = tech.snap(tech.CAPM_VIA3_ENCLOSURE - tech.MET4_VIA3_ENCLOSURE)
    pad_side = tech.snap(min(PAD_SIDE, side - 2 * inset))
    reach = tech.snap(tech.CAPM_VIA3_SPACING + tech.VIA3_SIZE + tech.MET4_VIA3_ENCLOSURE)
    tab_height = tech.snap(tech.VIA3_SIZE + 2 * tech.MET4_VIA3_ENCLOSURE)
    gap_x = tech.snap(max(
        tech.CAPM_SPACING,
        2 * tech.CAPM_VIA3_SPACING + tech.VIA3_SIZE,
        reach + tech.MET4_SPACING - inset,
    ))
    gap_y = tech.snap(max(tech.CAPM_SPACING, BUS_WIDTH + 2 * (tech.MET4_SPACING - inset)))
    offset = tech.snap((gap_y - BUS_WIDTH) / 2)
    pitch_x = tech.snap(side + gap_x)
    pitch_y = tech.snap(side + gap_y)
    right = tech.snap((ring_columns - 1) * pitch_x + side)
    top = tech.snap((ring_rows - 1) * pitch_y + side)

    # spines
    spines = [_box(-offset - SPINE_WIDTH, 0, -offset, top)]
    if len(counts) > 1:
        spines.append(_box(right + offset, 0, right + offset + SPINE_WIDTH, top))

    units = []
    shapes = [("met4", spine) for spine in spines]
    ends = {}
    for row in range(ring_rows):
        for column in range(ring_columns):
            x0, y0 = column * pitch_x, row * pitch_y
            capm = _box(x0, y0, x0 + side, y0 + side)
            pad_x = tech.snap(x0 + (side - pad_side) / 2)
            pad_y = tech.snap(y0 + (side - pad_side) / 2)
            pad = _box(pad_x, pad_y, pad_x + pad_side, pad_y + pad_side)
            inner = 0 < row < ring_rows - 1 and 0 < column < ring_columns - 1
            owner = owners[row - 1][column - 1] if inner else None
            units.append({"capm": capm, "pad": pad, "owner": owner})

            # dummy tie to the bottom plate
            # Ties that point right sit at the top of the pad and ties that
            # point left at its bottom, so that two ties reaching into one gap
            # from both sides lie at opposite ends of it.
            if owner is None:
                if column < ring_columns / 2:
                    tab = _box(pad[2], pad[3] - tab_height, capm[2] + reach, pad[3])
                    via_x = capm[2] + tech.CAPM_VIA3_SPACING
                else:
                    tab = _box(capm[0] - reach, pad[1], pad[0], pad[1] + tab_height)
                    via_x = capm[0] - tech.CAPM_VIA3_SPACING - tech.VIA3_SIZE
                via_y = tab[1] + tech.MET4_VIA3_ENCLOSURE
                shapes.append(("met4", tab))
                shapes.append(("via3", _box(via_x, via_y, via_x + tech.VIA3_SIZE, via_y + tech.VIA3_SIZE)))
                continue

            # stub to the capacitor's bus
            # The channels take the first capacitor's buses and the second's in
            # turn, so a row reaches one capacitor's bus above and the other's below.
            stub_left = tech.snap(x0 + (side - BUS_WIDTH) / 2)
            if (row + owner) % 2 == 0:
                bus = tech.snap(capm[3] + offset)
                stub = _box(stub_left, pad[3], stub_left + BUS_WIDTH, bus + BUS_WIDTH)
            else:
                bus = tech.snap(capm[1] - offset - BUS_WIDTH)
                stub = _box(stub_left, bus, stub_left + BUS_WIDTH, pad[1])
            shapes.append(("met4", stub))
            reached = ends.setdefault((owner, bus), [stub[0], stub[2]])
            reached[0] = min(reached[0], stub[0])
            reached[1] = max(reached[1], stub[2])

    # buses
    for (owner, bottom), (first, last) in sorted(ends.items()):
        if owner == 0:
            shapes.append(("met4", _box(spines[0][0], bottom, last, bottom + BUS_WIDTH)))
        else:
            shapes.append(("met4", _box(first, bottom, spines[1][2], bottom + BUS_WIDTH)))

    # bottom plate
    enclosure = tech.MET3_CAPM_ENCLOSURE
    plate = _box(-enclosure, -enclosure, right + enclosure, top + enclosure)
    shapes.append(("met3", plate))
    return {
        "units": units,
        "shapes": shapes,
        "spines": spines,
        "plate": plate,
        "bottom_label": _box(plate[0], plate[1], plate[2], 0),
    }


def _counts(units):
    return list(units) if isinstance(units, (list, tuple)) else [units]


def _distance(position, rows, columns):
    row, column = divmod(position, columns)
    return (2 * row - rows + 1) ** 2 + (2 * column - columns + 1) ** 2


def _box(x0, y0, x1, y1):
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _bounds(boxes):
    return _box(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")
