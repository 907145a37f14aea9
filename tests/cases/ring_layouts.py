"""Small layouts for the ring check, a cell in closed rings and copies of it with one damage each."""

import pathlib
import sys
from dataclasses import dataclass

import gdstk

from rastercells import tech
from rastercells.draw import cuts, rect, write_gds
from rastercells.primitives.dnw_ring import dnw_ring
from rastercells.primitives.guard_ring import guard_ring
from rastercells.primitives.mos import footprint, island, mos

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
SIZE = {"w": 1, "l": 0.5, "body": "source"}

# Room inside the guard ring right of the deep n-well ring, for what sits outside it.
ROOM = 4.0
CAP = 1.0

# Cuts fall this far along a side, off its middle and off the contact pitch.
ALONG = 0.37

# Length of the n-well cut back at the deep n-well edge
CUT_BACK = 1.0

# Room between two guarded blocks, and the length of a tap strip outside the ring
BLOCK_SPACING = 2.0
STRIP_LENGTH = 400.0

RING_LAYERS = ("tap", "psdm", "licon", "li", "mcon", "met1")


@dataclass
class Ringed:
    """A cell in its rings, with the boxes that the cases damage or place against.

    guard holds the guard ring's tap sides in the order bottom, right, top and
    left, and ntap the deep n-well ring's n-tap sides in the same order.
    devices holds the boxes of the nfet and the pfet.
    """

    cell: gdstk.Cell
    guard: list
    hole: tuple
    interior: tuple
    ntap: list
    room: tuple
    devices: list


@dataclass
class Case:
    """A written case, with the box or the list of boxes where its damage lies."""

    path: pathlib.Path
    place: object = None


def ringed(name, guarded=True, devices=True, room=ROOM):
    """An nfet in an isolated p-well and a pfet in the n-well, in a deep n-well ring and a guard ring."""
    cell = gdstk.Cell(name)
    nfet_island = island(NFET, **SIZE)
    pfet_box = footprint(PFET, **SIZE)
    island_width, island_height = size(nfet_island)
    pfet_width, pfet_height = size(pfet_box)
    pfet_left = tech.snap(island_width + tech.NWELL_WIDTH)
    interior = (0.0, 0.0, tech.snap(pfet_left + pfet_width), max(island_height, pfet_height))
    islands = [(0.0, 0.0, island_width, island_height)]
    nfet_origin = (-nfet_island[0], -nfet_island[1])
    pfet_origin = (tech.snap(pfet_left - pfet_box[0]), -pfet_box[1])
    device_boxes = [shift(footprint(NFET, **SIZE), *nfet_origin), shift(pfet_box, *pfet_origin)]

    if devices:
        nfet = mos(NFET, **SIZE, labels=False)
        pfet = mos(PFET, **SIZE, labels=False)
        cell.add(gdstk.Reference(nfet.cell, origin=nfet_origin))
        cell.add(gdstk.Reference(pfet.cell, origin=pfet_origin))
    ring = dnw_ring(interior[2], interior[3], islands=islands)
    cell.add(gdstk.Reference(ring.cell))
    (x0, y0), (x1, y1) = ring.cell.bounding_box()
    x0, y0, x1, y1 = (tech.snap(value) for value in (x0, y0, x1, y1))
    ntap = [side for _, side in ring.pins["VDD"]]

    guard_sides = []
    hole = None
    if guarded:
        guard = guard_ring(tech.snap(x1 - x0 + room), tech.snap(y1 - y0), kind="p")
        cell.add(gdstk.Reference(guard.cell, origin=(x0, y0)))
        guard_sides = [shift(side, x0, y0) for _, side in guard.pins["VSS"]]
        bottom, right, top, left = guard_sides
        hole = (left[2], bottom[3], right[0], top[1])
    cell.flatten()
    return Ringed(cell, guard_sides, hole, interior, ntap, (x1, y0, tech.snap(x1 + room), y1), device_boxes)


# damage

def cut(cell, layer_name, box):
    """Remove a box from every polygon on a layer."""
    clip(cell, layer_name, box, "not")


def keep(cell, layer_name, box):
    """Keep only the part of a layer that lies in a box."""
    clip(cell, layer_name, box, "and")


def clip(cell, layer_name, box, operation):
    layer, datatype = tech.layer(layer_name)
    hit = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    cell.remove(*hit)
    window = gdstk.rectangle(box[:2], box[2:])
    cell.add(*gdstk.boolean(hit, window, operation, layer=layer, datatype=datatype))


def drop(cell, layer_names, box):
    """Remove the polygons on the layers that lie wholly in a box, and return their boxes."""
    wanted = {tech.layer(name) for name in layer_names}
    hit = [
        polygon for polygon in cell.polygons
        if (polygon.layer, polygon.datatype) in wanted and within(bounds(polygon), box)
    ]
    cell.remove(*hit)
    return [bounds(polygon) for polygon in hit]


def gap(cell, side, horizontal, layer_name="tap", reach=0.0):
    """Cut a layer across a guard ring side, one grid wide, and return the cut on the side.

    The cut reaches past both edges of the side by reach.
    """
    x0, y0, x1, y1 = side
    if horizontal:
        x = tech.snap(x0 + ALONG * (x1 - x0))
        box = (x, y0, tech.snap(x + tech.GRID), y1)
        window = (box[0], tech.snap(y0 - reach), box[2], tech.snap(y1 + reach))
    else:
        y = tech.snap(y0 + ALONG * (y1 - y0))
        box = (x0, y, x1, tech.snap(y + tech.GRID))
        window = (tech.snap(x0 - reach), box[1], tech.snap(x1 + reach), box[3])
    cut(cell, layer_name, window)
    return box


def replace(cell, layer_name, new_layer_name, box):
    """Move the polygons of a layer that lie wholly in a box to another layer."""
    for placed in drop(cell, [layer_name], box):
        rect(cell, new_layer_name, *placed)


def place_device(cell, device, x, y):
    """Place a device with its footprint's lower left corner at (x, y), and return the footprint."""
    device_box = footprint(device, **SIZE)
    origin = (tech.snap(x - device_box[0]), tech.snap(y - device_box[1]))
    cell.add(gdstk.Reference(mos(device, **SIZE, labels=False).cell, origin=origin))
    cell.flatten()
    return shift(device_box, *origin)


def tap_strip(cell, x0, y0, length):
    """A p+ tap strip of guard ring width, contacted to li and met1 along its length."""
    width = tech.snap(tech.LICON_SIZE + 2 * tech.TAP_LICON_ENCLOSURE)
    strip = box(x0, y0, x0 + length, y0 + width)
    for layer_name in ("tap", "li", "met1"):
        rect(cell, layer_name, *strip)
    reach = tech.IMPLANT_TAP_ENCLOSURE
    rect(cell, "psdm", strip[0] - reach, strip[1] - reach, strip[2] + reach, strip[3] + reach)
    cuts(cell, "licon", strip, tech.LICON_SIZE, tech.LICON_SPACING, tech.TAP_LICON_ENCLOSURE)
    cuts(cell, "mcon", strip, tech.MCON_SIZE, tech.MCON_SPACING, tech.MET1_MCON_ENCLOSURE_ADJACENT)
    return strip


def capacitor(cell, box):
    rect(cell, "met3", *box)
    rect(cell, "capm", *box)
    return box


# cases

def closed(name):
    return ringed(name).cell, None


def gap_case(index):
    def make(name):
        rings = ringed(name)
        return rings.cell, gap(rings.cell, rings.guard[index], index % 2 == 0)

    return make


def psdm_gap(name):
    rings = ringed(name)
    return rings.cell, gap(rings.cell, rings.guard[0], True, "psdm", tech.IMPLANT_TAP_ENCLOSURE)


def metal_gap(layer_name):
    def make(name):
        rings = ringed(name)
        return rings.cell, gap(rings.cell, rings.guard[3], False, layer_name)

    return make


def corner_kissing(name):
    """The guard ring's bottom right corner square of tap removed, so the ring closes only at a point."""
    rings = ringed(name)
    bottom, right = rings.guard[0], rings.guard[1]
    corner = (right[0], bottom[1], right[2], bottom[3])
    cut(rings.cell, "tap", corner)
    return rings.cell, corner


def pfet_straddles_guard_ring(name):
    """A pfet across the right side of the guard ring, whose n-well cuts the p+ tap."""
    rings = ringed(name)
    right = rings.guard[1]
    left = tech.snap(right[0] - tech.HV_NWELL_PDIFF_ENCLOSURE)
    placed = place_device(rings.cell, PFET, left, tech.snap(rings.hole[1] + 1.0))
    return rings.cell, (right[0], placed[1], right[2], placed[3])


def side_missing(name):
    rings = ringed(name)
    left = rings.guard[3]
    reach = tech.IMPLANT_TAP_ENCLOSURE
    drop(rings.cell, RING_LAYERS, (left[0] - reach, left[1], left[2] + reach, left[3]))
    return rings.cell, left


def gap_with_closed_ring_inside(name):
    rings = ringed(name)
    place = gap(rings.cell, rings.guard[3], False)
    small = guard_ring(1.0, 1.0, kind="p")
    (x0, y0), (x1, y1) = small.cell.bounding_box()
    room = rings.room
    x = tech.snap((room[0] + room[2] - (x1 - x0)) / 2 - x0)
    y = tech.snap((room[1] + room[3] - (y1 - y0)) / 2 - y0)
    rings.cell.add(gdstk.Reference(small.cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, place


def cap_inside(name):
    rings = ringed(name)
    edge = rings.hole[2]
    middle = (rings.hole[1] + rings.hole[3]) / 2
    capacitor(rings.cell, box(edge - CAP, middle - CAP / 2, edge, middle + CAP / 2))
    return rings.cell, None


def cap_over_ring(name):
    rings = ringed(name)
    edge = tech.snap(rings.hole[2] + tech.GRID)
    middle = (rings.hole[1] + rings.hole[3]) / 2
    placed = capacitor(rings.cell, box(edge - CAP, middle - CAP / 2, edge, middle + CAP / 2))
    return rings.cell, (rings.hole[2], placed[1], edge, placed[3])


def cap_outside(name):
    rings = ringed(name)
    edge = tech.snap(rings.guard[1][2] + tech.GRID)
    middle = (rings.hole[1] + rings.hole[3]) / 2
    return rings.cell, capacitor(rings.cell, box(edge, middle - CAP / 2, edge + CAP, middle + CAP / 2))


def pfet_outside(name):
    rings = ringed(name)
    pfet_box = footprint(PFET, **SIZE)
    x = tech.snap(rings.guard[1][2] + tech.HV_PTAP_NWELL_SPACING - pfet_box[0])
    y = tech.snap(rings.hole[1] - pfet_box[1])
    rings.cell.add(gdstk.Reference(mos(PFET, **SIZE, labels=False).cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, shift(pfet_box, x, y)


def nfet_outside_deep_nwell(name):
    rings = ringed(name)
    nfet_box = footprint(NFET, **SIZE)
    width, height = size(nfet_box)
    room = rings.room
    x = tech.snap((room[0] + room[2] - width) / 2 - nfet_box[0])
    y = tech.snap((room[1] + room[3] - height) / 2 - nfet_box[1])
    rings.cell.add(gdstk.Reference(mos(NFET, **SIZE, labels=False).cell, origin=(x, y)))
    rings.cell.flatten()
    return rings.cell, shift(nfet_box, x, y)


def no_nwell_ring(name):
    rings = ringed(name)
    keep(rings.cell, "nwell", rings.interior)
    return rings.cell, None


def nwell_cut(name):
    rings = ringed(name)
    reach = tech.snap(tech.DNWELL_NWELL_HOLE_ENCLOSURE + tech.NWELL_DNWELL_ENCLOSURE)
    y = tech.snap(rings.interior[3] * ALONG)
    place = (tech.snap(rings.interior[0] - reach), y, rings.interior[0], tech.snap(y + tech.GRID))
    cut(rings.cell, "nwell", place)
    return rings.cell, place


def contacts_removed(name):
    rings = ringed(name)
    for side in rings.guard:
        drop(rings.cell, ["licon"], side)
    return rings.cell, None


def contacts_missing(count, layer_name="licon"):
    def make(name):
        rings = ringed(name)
        bottom = rings.guard[0]
        layer = tech.layer(layer_name)
        contacts = sorted(bounds(polygon) for polygon in rings.cell.polygons
                          if (polygon.layer, polygon.datatype) == layer and within(bounds(polygon), bottom))
        first = len(contacts) // 2
        gone = contacts[first:first + count]
        for contact in gone:
            drop(rings.cell, [layer_name], contact)
        return rings.cell, (gone[0][0], gone[0][1], gone[-1][2], gone[-1][3])

    return make


def side_uncontacted(name):
    """The right side of the guard ring without licons and mcons, the other sides keeping theirs."""
    rings = ringed(name)
    right = rings.guard[1]
    drop(rings.cell, ["licon", "mcon"], right)
    return rings.cell, right


def ntap_without(layer_names):
    def make(name):
        rings = ringed(name)
        for side in rings.ntap:
            drop(rings.cell, layer_names, side)
        return rings.cell, rings.ntap

    return make


def ntap_psdm(name):
    """The n-taps of the deep n-well ring implanted p+ instead of n+."""
    rings = ringed(name)
    reach = tech.IMPLANT_TAP_ENCLOSURE
    for side in rings.ntap:
        replace(rings.cell, "nsdm", "psdm", box(side[0] - reach, side[1] - reach, side[2] + reach, side[3] + reach))
    return rings.cell, rings.ntap


def nwell_cut_back(side, past):
    """The n-well ring on the left cut back towards the deep n-well edge from inside or outside.

    The n-well keeps past grids beyond the edge on the side it is cut from, so
    one grid passes and none leaves that half of the edge bare.
    """

    def make(name):
        rings = ringed(name)
        deep_edge = tech.snap(rings.interior[0] - tech.DNWELL_NWELL_HOLE_ENCLOSURE)
        well_edge = tech.snap(deep_edge - tech.NWELL_DNWELL_ENCLOSURE)
        y = tech.snap(rings.interior[3] * ALONG)
        top = tech.snap(y + CUT_BACK)
        if side == "inside":
            cut(rings.cell, "nwell", (tech.snap(deep_edge + past * tech.GRID), y, rings.interior[0], top))
            bare = (deep_edge, y, tech.snap(deep_edge + tech.GRID), top)
        else:
            cut(rings.cell, "nwell", (well_edge, y, tech.snap(deep_edge - past * tech.GRID), top))
            bare = (tech.snap(deep_edge - tech.GRID), y, deep_edge, top)
        return rings.cell, None if past else bare

    return make


def pfet_in_room(rings):
    """Place a pfet at the right of the room, and return its footprint."""
    room = rings.room
    width, height = size(footprint(PFET, **SIZE))
    return place_device(rings.cell, PFET, tech.snap(room[2] - width), tech.snap((room[1] + room[3] - height) / 2))


def pfet_beside(name):
    """A pfet in its own n-well inside the guard ring, beside the deep n-well ring."""
    rings = ringed(name)
    pfet_in_room(rings)
    return rings.cell, None


def pgate_out_of_nwell(name):
    """A pfet beside the deep n-well ring that lost its n-well.

    A gate over p+ diff is never taken for an nfet, so the ring check passes it.
    """
    rings = ringed(name)
    cut(rings.cell, "nwell", pfet_in_room(rings))
    return rings.cell, None


def two_blocks(first_room, second_room, uncontacted=None):
    """Two guarded blocks side by side in one top cell, of the given rooms.

    uncontacted names the block, "first" or "second", whose guard ring loses its licons.
    """

    def make(name):
        cell = gdstk.Cell(name)
        x = 0.0
        place = None
        for which, room in (("first", first_room), ("second", second_room)):
            block = ringed(f"{name}_{which}", room=room)
            (x0, _), (x1, _) = block.cell.bounding_box()
            origin = tech.snap(x - x0)
            if which == uncontacted:
                for side in block.guard:
                    drop(block.cell, ["licon"], side)
                place = [shift(side, origin, 0) for side in block.guard]
            cell.add(gdstk.Reference(block.cell, origin=(origin, 0)))
            x = tech.snap(x + x1 - x0 + BLOCK_SPACING)
        cell.flatten()
        return cell, place

    return make


def long_tap_strip(name):
    """A contacted p+ tap strip below the guard ring and far longer than it."""
    rings = ringed(name)
    (x0, y0), (x1, _) = rings.cell.bounding_box()
    middle = (x0 + x1) / 2
    tap_strip(rings.cell, tech.snap(middle - STRIP_LENGTH / 2), tech.snap(y0 - BLOCK_SPACING), STRIP_LENGTH)
    return rings.cell, None


def second_deep_nwell_outside(name):
    rings = ringed(name)
    other = dnw_ring(1.0, 1.0)
    (x0, _), _ = other.cell.bounding_box()
    x = tech.snap(rings.guard[1][2] + tech.HV_PTAP_NWELL_SPACING - x0)
    rings.cell.add(gdstk.Reference(other.cell, origin=(x, rings.hole[1])))
    rings.cell.flatten()
    return rings.cell, None


def no_guard_ring(name):
    rings = ringed(name, guarded=False)
    return rings.cell, rings.devices


def no_devices(name):
    return ringed(name, devices=False).cell, None


def no_ptap(name):
    """The deep n-well ring without a guard ring, and the nfet's body tap without its p+ implant."""
    rings = ringed(name, guarded=False)
    (x0, y0), (x1, y1) = rings.cell.bounding_box()
    cut(rings.cell, "psdm", (x0, y0, x1, y1))
    return rings.cell, rings.devices


def no_deep_nwell(name):
    device = mos(PFET, **SIZE, labels=False)
    x0, y0, x1, y1 = footprint(PFET, **SIZE)
    guard = guard_ring(tech.snap(x1 - x0), tech.snap(y1 - y0), kind="p")
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device.cell, origin=(-x0, -y0)))
    cell.add(gdstk.Reference(guard.cell))
    cell.flatten()
    return cell, shift((x0, y0, x1, y1), -x0, -y0)


def caps_only(name):
    """A MiM cap alone in a guard ring, with no deep n-well."""
    side = tech.MIM_SIDE_MIN
    cell = gdstk.Cell(name)
    placed = capacitor(cell, (0.0, 0.0, side, side))
    cell.add(gdstk.Reference(guard_ring(side, side, kind="p").cell))
    cell.flatten()
    return cell, placed


CASES = {
    "closed": closed,
    "gap_bottom": gap_case(0),
    "gap_right": gap_case(1),
    "gap_top": gap_case(2),
    "gap_left": gap_case(3),
    "side_missing": side_missing,
    "gap_with_closed_ring_inside": gap_with_closed_ring_inside,
    "cap_inside": cap_inside,
    "cap_over_ring": cap_over_ring,
    "cap_outside": cap_outside,
    "pfet_outside": pfet_outside,
    "nfet_outside_deep_nwell": nfet_outside_deep_nwell,
    "no_nwell_ring": no_nwell_ring,
    "nwell_cut": nwell_cut,
    "contacts_removed": contacts_removed,
    "one_contact_missing": contacts_missing(1),
    "two_contacts_missing": contacts_missing(2),
    "ntap_uncontacted": ntap_without(["licon"]),
    "second_deep_nwell_outside": second_deep_nwell_outside,
    "no_guard_ring": no_guard_ring,
    "no_devices": no_devices,
    "no_deep_nwell": no_deep_nwell,
    "psdm_gap": psdm_gap,
    "li_gap": metal_gap("li"),
    "met1_gap": metal_gap("met1"),
    "one_mcon_missing": contacts_missing(1, "mcon"),
    "two_mcons_missing": contacts_missing(2, "mcon"),
    "side_uncontacted": side_uncontacted,
    "corner_kissing": corner_kissing,
    "pfet_straddles_guard_ring": pfet_straddles_guard_ring,
    "ntap_without_mcon": ntap_without(["mcon"]),
    "ntap_without_met1": ntap_without(["met1"]),
    "ntap_psdm": ntap_psdm,
    "nwell_inside_one_grid": nwell_cut_back("inside", 1),
    "nwell_inside_to_edge": nwell_cut_back("inside", 0),
    "nwell_outside_one_grid": nwell_cut_back("outside", 1),
    "nwell_outside_to_edge": nwell_cut_back("outside", 0),
    "pfet_beside_deep_nwell": pfet_beside,
    "pgate_out_of_nwell": pgate_out_of_nwell,
    "two_blocks_larger_first": two_blocks(2 * ROOM, ROOM),
    "two_blocks_smaller_first": two_blocks(ROOM, 2 * ROOM),
    "smaller_block_first_uncontacted": two_blocks(ROOM, 2 * ROOM, "first"),
    "smaller_block_second_uncontacted": two_blocks(2 * ROOM, ROOM, "second"),
    "long_tap_strip": long_tap_strip,
    "no_ptap": no_ptap,
    "caps_only": caps_only,
}


def write(folder, names=None):
    """Write the cases as GDS files named after their cells, and return them by name."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names or CASES:
        cell, place = CASES[name](name)
        path = folder / f"{name}.gds"
        write_gds(cell, path)
        written[name] = Case(path, place)
    return written


# geometry

def size(box):
    return tech.snap(box[2] - box[0]), tech.snap(box[3] - box[1])


def box(x0, y0, x1, y1):
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def shift(box, dx, dy):
    return (tech.snap(box[0] + dx), tech.snap(box[1] + dy), tech.snap(box[2] + dx), tech.snap(box[3] + dy))


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def within(inner, outer):
    return (inner[0] >= outer[0] - 1e-9 and inner[1] >= outer[1] - 1e-9
            and inner[2] <= outer[2] + 1e-9 and inner[3] <= outer[3] + 1e-9)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python {sys.argv[0]} FOLDER")
    for case in write(sys.argv[1]).values():
        print(f"wrote {case.path}")
